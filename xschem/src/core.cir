* ============================================================================
* core.cir : oscillator passives and kick-start switches
* ============================================================================
.subckt core z x vmid vmidf kick kick_b vss

* integrating capacitors, 2 fF/um2
XC1  z vmid sky130_fd_pr__cap_mim_m3_1 W=98 L=98 MF=1               ; C1 = 20 pF at 2.06 fF/um2
XC2  x vmid sky130_fd_pr__cap_mim_m3_1 W=98 L=98 MF=1               ; C2 = 20 pF

* loss resistor
XR1  x r1 vss sky130_fd_pr__res_high_po_0p35 L=36 ; R = 80 kohm in two legs, 1.09 kohm/um
XR2  r1 vmid vss sky130_fd_pr__res_high_po_0p35 L=36

* kick: both integrators held at VMID, then a fixed charge step into z on release
XM1  z kick vmid vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1  ; LVT so that it conducts at VMID and 1.62 V
XM2  x kick vmid vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1
XR3  kick_b kr vss sky130_fd_pr__res_high_po_0p35 L=46                 ; 50 kohm, spreads the kick over 15 ns
XC3  kr z sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1                 ; about 0.3 pF, so the kick starts z+ near its final 25 mV

* quiet VMID for stage A's reference input. The electrode current returns
* through VMID's source resistance, and 1 mV of it at stage A's p input
* turned the quadrature 2.5 deg, so p takes VMID through an 8 kHz low-pass.
* The filter carries no DC current. It is shorted while kicked, so that it
* starts at VMID.
XR4  vmid f1 vss sky130_fd_pr__res_high_po_0p35 L=90                   ; 1 Mohm in ten legs of 100 kohm
XR5  f1 f2 vss sky130_fd_pr__res_high_po_0p35 L=90
XR6  f2 f3 vss sky130_fd_pr__res_high_po_0p35 L=90
XR7  f3 f4 vss sky130_fd_pr__res_high_po_0p35 L=90
XR8  f4 f5 vss sky130_fd_pr__res_high_po_0p35 L=90
XR9  f5 f6 vss sky130_fd_pr__res_high_po_0p35 L=90
XR10 f6 f7 vss sky130_fd_pr__res_high_po_0p35 L=90
XR11 f7 f8 vss sky130_fd_pr__res_high_po_0p35 L=90
XR12 f8 f9 vss sky130_fd_pr__res_high_po_0p35 L=90
XR13 f9 vmidf vss sky130_fd_pr__res_high_po_0p35 L=90
XM3  vss vmidf vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1        ; six MOS capacitors, about 20 pF, inverted at VMID
XM4  vss vmidf vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM5  vss vmidf vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM6  vss vmidf vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM7  vss vmidf vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM8  vss vmidf vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM9  vmidf kick vmid vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1   ; bypass while kicked

* wiring
Cw1 z vss 10f
Cw2 x vss 10f
Cw3 vmidf vss 5f
.ends
