* ============================================================================
* bias.cir : constant-gm bias with start-up and power-down
* ============================================================================
.subckt bias iref ibn_a0 ibn_c ibn_om ibn_agc ibn_buf1 ibn_buf2 ibn_vref pd pd_b vdda vss

* constant-gm core, I = n UT ln(K) / Rb
XM1  gn gn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1            ; unit, weak inversion at 1 uA
XM2  pg gn s2 vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1             ; K = 4 as four equal devices
XM3  pg gn s2 vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XM4  pg gn s2 vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XM5  pg gn s2 vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XR1  s2 r1 vss sky130_fd_pr__res_high_po_0p35 L=30                 ; Rb in two legs, same material as R
XR2  r1 vss vss sky130_fd_pr__res_high_po_0p35 L=30
XM6  gn pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1          ; 1:1 PMOS mirror
XM7  pg pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1

* start-up, off once the core conducts
XM8  su pd vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1       ; weak pull-up, L=8 is the longest that the ss model accepts
XM9  su gn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1            ; wins once gn reaches about 0.4 V
XM10 pg su sk vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1          ; pulls the PMOS gates down
XM11 sk pd_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1     ; no start-up kick in power-down

* power-down
XM12 pg pd_b vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1   ; PMOS gates to VDDA
XM13 gn pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1       ; NMOS gate to VSS
XM14 su pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1

* outputs, sourced into each block's NMOS diode
XM15 ibn_a0 pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1      ; stage A0
XM16 ibn_c pgc vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1      ; stage C, delayed
XM17 ibn_om pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1      ; mirror cascodes
XM18 ibn_agc pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1     ; amplitude loop
XM19 ibn_buf1 pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1    ; buffers
XM20 ibn_buf2 pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
XM26 ibn_vref pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1     ; quiet reference

* Stage C starts over about 15 us, after the mirror cascodes have settled.
* Both halves of the output mirror then follow one rising tail current, so
* IOUT carries only the scaled offset while they come up.
XR3  pg r3 vss sky130_fd_pr__res_high_po_0p35 L=140
XR4  r3 r4 vss sky130_fd_pr__res_high_po_0p35 L=140
XR5  r4 r5 vss sky130_fd_pr__res_high_po_0p35 L=140
XR6  r5 pgc vss sky130_fd_pr__res_high_po_0p35 L=140
XM23 vdda pgc vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1     ; MOS capacitors, 7 pF
XM24 vdda pgc vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1
XM25 pgc pd_b vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1

* reference input, shunted in power-down
XM21 iref iref vss vss sky130_fd_pr__nfet_01v8 W=20 L=8 nf=5        ; five 0.2 uA units, W=4 L=8 each for matching, copied by the amplitude loop
XM22 iref pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1

* wiring
Cw1 gn vss 10f
Cw2 pg vss 20f
Cw3 iref vss 20f
Cw4 s2 vss 5f
Cw5 pgc vss 5f
.ends
