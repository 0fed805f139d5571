* ============================================================================
* vdga.spice : voltage differencing gain amplifier, stages A, B and C
* ============================================================================
* z and x are the oscillator's integrating nodes, w is stage C's closed node,
* om_n and om_p are the two halves of the output current
.subckt vdga z x w om_n om_p vq ibn_a0 ibn_a1 ibn_b ibn_c vdda vss

* A senses VQ - x, so the current into z is -gmA v(x) and z- adds +gmA v(x) at x
xa vq x z x ibn_a0 ibn_a1 vdda vss gm_a

* B senses z against VQ and drives x and w
xb z vq x w ibn_b vdda vss gm_b

* C closes on w, so v(w) = -gmB/gmC v(z), and copies the same current to the split output
xc vq w w om_n om_p ibn_c vdda vss gm_c
.ends
