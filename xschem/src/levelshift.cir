* ============================================================================
* levelshift.cir : VDDD to VDDA level shifter
* ============================================================================
.subckt levelshift in out out_b vddd vdda vss

* input inverter on VDDD
XM1 in_b in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; L=0.5 for leakage
XM2 in_b in vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; L=0.5 for leakage

* cross-coupled stage
XM3 q_b in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ; beats XM5 with VDDD 1.62 and VDDA 1.98
XM4 q in_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ; matches XM3
XM5 q_b q vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; weak against XM3
XM6 q q_b vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; matches XM5

* default while VDDD is absent
XM7 absent vddd vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ; long, off with VDDD present
XM8 absent vddd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; holds absent low
XM9 q_b absent vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ; forces q_b low, so out is high
XM10 in_b absent vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; clears in_b left charged when VDDD falls

* output inverters
XM11 out q_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; L=0.5 for leakage
XM12 out q_b vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; L=0.5 for leakage
XM13 out_b q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ; L=0.5 for leakage
XM14 out_b q vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ; L=0.5 for leakage

Cw1 q_b vss 2f
Cw2 q vss 2f
Cw3 in_b vss 2f
Cw4 absent vss 2f
.ends
