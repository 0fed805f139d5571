* ============================================================================
* gm_b.cir : transconductor B, tail from the trim loop
* ============================================================================
.subckt gm_b p n zp zm ibn vdda vss

* tails
XM1  ibn ibn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1        ; tail reference, weak inversion for low Vdsat
XM2  tn ibn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1         ; NMOS tail, 1:1
XM3  rp ibn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM4  rp rp vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2       ; PMOS tail reference, wide for low Vdsat at code 63
XM5  tp rp vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2

* pairs, moderate inversion for HD3 at the lowest code
XM6  zm p tn vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1        ; gm/Id about 15 at 1 uA
XM7  zp n tn vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
XM8  zm p tp vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2      ; wide to keep the PMOS tail out of triode at code 63, ss, 1.62 V, -20 C
XM9  zp n tp vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2

* wiring
Cw1 zp vss 5f
Cw2 zm vss 5f
Cw3 tn vss 2f
Cw4 tp vss 2f
.ends
