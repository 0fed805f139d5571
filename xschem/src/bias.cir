* ============================================================================
* bias.cir : constant-gm bias with start-up and power-down
* ============================================================================
.subckt bias iref ibn_a0 ibn_c ibn_om ibn_agc ibn_buf1 ibn_buf2 ibn_vref pd pd_b vdda vss

* constant-gm core, I = n UT ln(K) / Rb
* Every device has an LVT cascode on the same gate, wider so that it holds
* the drain of the one below about 0.2 V from its source. The core's current
* then no longer follows VDDA through the drains of the K devices and the
* PMOS mirror.
XM1  d1 gn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1            ; unit, weak inversion at 1 uA
XM27 gn gn d1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1         ; cascode of the unit
XM2  d2 gn s2 vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1             ; K = 4 as four equal devices
XM3  d2 gn s2 vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XM4  d2 gn s2 vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XM5  d2 gn s2 vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XM28 pg gn d2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1         ; same cascode, same current, so d2 sits at d1
XR1  s2 r1 vss sky130_fd_pr__res_high_po_0p35 L=30                 ; Rb in two legs, same material as R
XR2  r1 vss vss sky130_fd_pr__res_high_po_0p35 L=30
XM6  p6 pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1          ; 1:1 PMOS mirror
XM29 gn pg p6 vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1
XM7  p7 pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
XM30 pg pg p7 vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1

* Start-up. XM9 copies the core's current eight times against a pull-up
* of 0.2 to 0.5 uA, so su falls once the core carries a few percent of its
* final current, and XM10 is then fully off.
XM8  su pd u1 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1         ; four in series, L=8 is the longest that the ss model accepts
XM31 u1 pd u2 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1
XM32 u2 pd u3 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1
XM33 u3 pd vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1
XM9  su gn vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=1           ; eight units of XM1
XM10 pg su sk vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1          ; pulls the PMOS gates down
XM11 sk pd_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1     ; no start-up kick in power-down

* power-down
XM12 pg pd_b vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1   ; PMOS gates to VDDA
XM13 gn pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1       ; NMOS gate to VSS
XM14 su pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1

* outputs, sourced into each block's NMOS diode, cascoded as the mirror
XM15 o1 pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1          ; stage A0
XM34 ibn_a0 pg o1 vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1
XM16 o2 pgc vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1         ; stage C, delayed
XM35 ibn_c pgc o2 vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1
XM17 o3 pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1          ; mirror cascodes
XM36 ibn_om pg o3 vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1
XM18 o4 pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1          ; amplitude loop
XM37 ibn_agc pg o4 vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1
XM19 o5 pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1          ; buffers
XM38 ibn_buf1 pg o5 vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1
XM20 o6 pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
XM39 ibn_buf2 pg o6 vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1
XM26 o7 pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1          ; quiet reference
XM40 ibn_vref pg o7 vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1

* Stage C starts over about 15 us, after the mirror cascodes have settled.
* Both halves of the output mirror then follow one rising tail current, so
* IOUT carries only the scaled offset while they come up. The delay hangs on
* a replica of the PMOS diode: on pg, the charge of its capacitors held the
* core below its final current for 15 us after the release.
XM45 d3 gn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1            ; replica of the unit
XM46 pr gn d3 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1
XM47 p8 pr vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
XM48 pr pr p8 vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1
XM49 pr pd_b vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1   ; replica's gates to VDDA
XR3  pr r3 vss sky130_fd_pr__res_high_po_0p35 L=140
XR4  r3 r4 vss sky130_fd_pr__res_high_po_0p35 L=140
XR5  r4 r5 vss sky130_fd_pr__res_high_po_0p35 L=140
XR6  r5 pgc vss sky130_fd_pr__res_high_po_0p35 L=140
XM23 vdda pgc vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1     ; MOS capacitors, 7 pF
XM24 vdda pgc vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1
XM25 pgc pd_b vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1

* reference input, five 0.2 uA units copied by the amplitude loop
XM21 iref iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM41 iref iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM42 iref iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM43 iref iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM44 iref iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM22 iref pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1        ; shunt in power-down

* wiring
Cw1 gn vss 10f
Cw2 pg vss 20f
Cw3 iref vss 20f
Cw4 s2 vss 5f
Cw5 pgc vss 5f
Cw6 d1 vss 2f
Cw7 d2 vss 2f
Cw8 su vss 2f
Cw9 pr vss 5f
Cw10 d3 vss 2f
.ends
