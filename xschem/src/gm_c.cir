* ============================================================================
* gm_c.cir : transconductor C, split output to the mirror
* ============================================================================
.subckt gm_c p n zp om_n om_p ibn vdda vss

* tails
XM1  ibn ibn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1        ; tail reference
XM2  tn ibn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM3  rp ibn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM4  rp rp vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=2 nf=1
XM5  tp rp vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=2 nf=1

* pairs; the minus output stays split so that each half feeds its own mirror
XM6  om_n p tn vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1      ; 0.5 uA each, so 16 uA at the mirror output
XM7  zp n tn vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
XM8  om_p p tp vdda sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1
XM9  zp n tp vdda sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1

* wiring
Cw1 zp vss 5f
Cw2 om_n vss 5f
Cw3 om_p vss 5f
Cw4 tn vss 2f
Cw5 tp vss 2f
.ends
