* ============================================================================
* vref.cir : quiet reference VQ, VMID through a low-pass and a buffer
* ============================================================================
.subckt vref vmid vq kick pd_b ibn vdda vss

* three RC sections of 1 Mohm and about 20 pF, 8 kHz each
XR1  vmid a1 vss sky130_fd_pr__res_high_po_0p35 L=90
XR2  a1 a2 vss sky130_fd_pr__res_high_po_0p35 L=90
XR3  a2 a3 vss sky130_fd_pr__res_high_po_0p35 L=90
XR4  a3 a4 vss sky130_fd_pr__res_high_po_0p35 L=90
XR5  a4 a5 vss sky130_fd_pr__res_high_po_0p35 L=90
XR6  a5 a6 vss sky130_fd_pr__res_high_po_0p35 L=90
XR7  a6 a7 vss sky130_fd_pr__res_high_po_0p35 L=90
XR8  a7 a8 vss sky130_fd_pr__res_high_po_0p35 L=90
XR9  a8 a9 vss sky130_fd_pr__res_high_po_0p35 L=90
XR10 a9 fa vss sky130_fd_pr__res_high_po_0p35 L=90
XR11 fa b1 vss sky130_fd_pr__res_high_po_0p35 L=90
XR12 b1 b2 vss sky130_fd_pr__res_high_po_0p35 L=90
XR13 b2 b3 vss sky130_fd_pr__res_high_po_0p35 L=90
XR14 b3 b4 vss sky130_fd_pr__res_high_po_0p35 L=90
XR15 b4 b5 vss sky130_fd_pr__res_high_po_0p35 L=90
XR16 b5 b6 vss sky130_fd_pr__res_high_po_0p35 L=90
XR17 b6 b7 vss sky130_fd_pr__res_high_po_0p35 L=90
XR18 b7 b8 vss sky130_fd_pr__res_high_po_0p35 L=90
XR19 b8 b9 vss sky130_fd_pr__res_high_po_0p35 L=90
XR20 b9 fb vss sky130_fd_pr__res_high_po_0p35 L=90
XR21 fb c1 vss sky130_fd_pr__res_high_po_0p35 L=90
XR22 c1 c2 vss sky130_fd_pr__res_high_po_0p35 L=90
XR23 c2 c3 vss sky130_fd_pr__res_high_po_0p35 L=90
XR24 c3 c4 vss sky130_fd_pr__res_high_po_0p35 L=90
XR25 c4 c5 vss sky130_fd_pr__res_high_po_0p35 L=90
XR26 c5 c6 vss sky130_fd_pr__res_high_po_0p35 L=90
XR27 c6 c7 vss sky130_fd_pr__res_high_po_0p35 L=90
XR28 c7 c8 vss sky130_fd_pr__res_high_po_0p35 L=90
XR29 c8 c9 vss sky130_fd_pr__res_high_po_0p35 L=90
XR30 c9 fc vss sky130_fd_pr__res_high_po_0p35 L=90
XM11 vss fa vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM12 vss fa vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM13 vss fa vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM14 vss fa vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM15 vss fa vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM16 vss fa vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM21 vss fb vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM22 vss fb vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM23 vss fb vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM24 vss fb vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM25 vss fb vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM26 vss fb vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM31 vss fc vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM32 vss fc vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM33 vss fc vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM34 vss fc vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM35 vss fc vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM36 vss fc vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1

* bypass while kicked, so the filter starts at VMID
XM41 fa kick vmid vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1
XM42 fb kick vmid vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1
XM43 fc kick vmid vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1
XM44 vq kick vmid vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1

* buffer bias, 1 uA in
XM1  ibn ibn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XM2  tail ibn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2
XM8  vq ibn vss vss sky130_fd_pr__nfet_01v8 W=12 L=2 nf=6

* first stage, VQ on the diode side
XM3  d1 vq tail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1
XM4  o1 fc tail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1
XM5  d1 d1 vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1
XM6  o1 d1 vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1

* output stage and compensation
XM7  vq o1 vdda vdda sky130_fd_pr__pfet_01v8 W=12 L=1 nf=6
XR31 o1 cz vss sky130_fd_pr__res_high_po_0p35 L=10
XC1  cz vq sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* power-down
XM9  o1 pd_b vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1

* wiring
Cw1 vq vss 50f
Cw2 o1 vss 5f
Cw3 d1 vss 5f
.ends
