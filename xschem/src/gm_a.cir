* ============================================================================
* gm_a.cir : transconductor A, fixed and loop-controlled slices
* ============================================================================
.subckt gm_a p n zp zm ibn0 ibn1 vdda vss

* slice A0 bias
XM1  ibn0 ibn0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1      ; tail reference, L=4 for matching
XM2  tn0 ibn0 vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=4 nf=1     ; NMOS tail, 1.2 uA for gmA0 = 0.8/R
XM3  rp0 ibn0 vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=4 nf=1     ; feeds the PMOS tail reference
XM19 rp0 p q0 vdda sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=1    ; replica of the PMOS pair, so the reference sits at the tail's drain voltage
XM4  q0 rp0 vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1       ; PMOS tail reference, wide for weak inversion
XM5  tp0 rp0 vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1      ; PMOS tail, equal to the NMOS tail; 0.17 V is left at ss, 1.62 V, -20 C

* slice A0 pairs, drains crossed so that the tails cancel at the outputs
XM6  zm p tn0 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1       ; weak inversion, L=4 for output resistance
XM7  zp n tn0 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1
XM8  zm p tp0 vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1      ; twice the NMOS width for similar gm
XM9  zp n tp0 vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1

* slice A1 bias, current from the amplitude loop
XM10 ibn1 ibn1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1
XM11 tn1 ibn1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1
XM12 rp1 ibn1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1
XM20 rp1 p q1 vdda sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=1
XM13 q1 rp1 vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1       ; as the A0 tail
XM14 tp1 rp1 vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1

* slice A1 pairs
XM15 zm p tn1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1
XM16 zp n tn1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1
XM17 zm p tp1 vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1
XM18 zp n tp1 vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1

* wiring
Cw1 zp vss 5f
Cw2 zm vss 5f
Cw3 tn0 vss 2f
Cw4 tp0 vss 2f
Cw5 tn1 vss 2f
Cw6 tp1 vss 2f
Cw7 q0 vss 2f
Cw8 q1 vss 2f
.ends
