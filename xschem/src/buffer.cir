* ============================================================================
* buffer.cir : unity-gain output buffer
* ============================================================================
.subckt buffer inp inn out ibn vdda vss

* bias
XM0 ibn ibn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ; unit finger, L=2 for mirror accuracy
XM5 tail ibn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ; five units for 5 uA, Vdsat 0.1 V
XM6 tail ibn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XM7 tail ibn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XM8 tail ibn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XM9 tail ibn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1

* input pair
XM1 mir inp tail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 nf=4 ; weak inversion, gm/Id 23, L=2 for gain
XM2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 nf=4 ; matches XM1

* mirror load
XM3 mir mir vdda vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; LVT keeps the pair out of triode at 1.62 V
XM4 out mir vdda vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; matches XM3

Cw1 out vss 2f
Cw2 mir vss 2f
Cw3 tail vss 2f
Cw4 ibn vss 2f
.ends
