* ============================================================================
* core.cir : oscillator passives and kick-start switches
* ============================================================================
.subckt core z x vq kick vss

* Integrating capacitors return to VSS, so the electrode current's voltage
* on VMID does not enter them
XC1  z vss sky130_fd_pr__cap_mim_m3_1 W=98 L=98 MF=1               ; C1 = 20 pF at 2.06 fF/um2
XC2  x vss sky130_fd_pr__cap_mim_m3_1 W=98 L=98 MF=1               ; C2 = 20 pF

* loss resistor
XR1  x r1 vss sky130_fd_pr__res_high_po_0p35 L=36 ; R = 80 kohm in two legs, 1.09 kohm/um
XR2  r1 vq vss sky130_fd_pr__res_high_po_0p35 L=36

* Kick: both integrators held at VQ, then a fixed charge step on release.
* The step is taken from kick's falling edge into x, so z+ swings positive
* first, and kick then rests at VSS, so a step of VDDA does not reach x.
XM1  z kick vq vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1  ; LVT so that it conducts at VQ and 1.62 V
XM2  x kick vq vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1
XR3  kick kr vss sky130_fd_pr__res_high_po_0p35 L=46                   ; 50 kohm, spreads the kick over 15 ns
XC3  kr x sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1                   ; about 0.17 pF, so the kick stays below the final amplitude at the fast corner

* wiring
Cw1 z vss 10f
Cw2 x vss 10f
.ends
