v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref: quiet reference VQ, VMID through a three-section RC low-pass and a buffer} -1500 -860 0 0 0.6 0.6 {}
T {VQ follows the DC of VMID but not the 100 kHz that the electrode current leaves on VMID's source resistance.} -1500 -810 0 0 0.4 0.4 {}
T {kick holds the filter and VQ at VMID from power-down until the oscillator is started.} -1500 -780 0 0 0.4 0.4 {}

C {ipin.sym} -1480 -620 0 0 {name=p1 lab=vmid}
C {opin.sym} -1400 -580 0 0 {name=p2 lab=vq}
C {ipin.sym} -1480 -540 0 0 {name=p3 lab=kick}
C {ipin.sym} -1480 -500 0 0 {name=p4 lab=pd_b}
C {ipin.sym} -1480 -460 0 0 {name=p5 lab=ibn}
C {iopin.sym} -1480 -420 0 0 {name=p6 lab=vdda}
C {iopin.sym} -1480 -380 0 0 {name=p7 lab=vss}

T {filter} -1150 -700 0 0 0.5 0.5 {}

N -1150 -450 -800 -450 {lab=vmid}
N -800 -450 -400 -450 {lab=vmid}
N -400 -450 0 -450 {lab=vmid}
N 0 -450 150 -450 {lab=vmid}
C {lab_pin.sym} -1150 -450 0 0 {name=l1 lab=vmid}
T {LVT bypass switches, on while kick is high,
so the filter starts at VMID} -1130 -530 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po_0p35.sym} -1000 -300 1 0 {name=R1[17:0] model=res_high_po_0p35 spiceprefix=X L=90 mult=1}
C {lab_pin.sym} -1030 -300 0 0 {name=l2 lab=ra[17:1],vmid}
C {lab_pin.sym} -970 -300 0 1 {name=l3 lab=fa,ra[17:1]}
N -1000 -320 -1000 -350 {lab=vss}
C {lab_pin.sym} -1000 -350 0 1 {name=l4 lab=vss}
T {eighteen 90 um units a section,
1.63 Mohm at tt} -1110 -260 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -820 -380 0 0 {name=MS1 model=nfet_01v8_lvt spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} -840 -380 0 0 {name=l5 lab=kick}
C {lab_pin.sym} -800 -380 0 1 {name=l6 lab=vss}
N -800 -450 -800 -410 {lab=vmid}
N -800 -350 -800 -180 {lab=fa}
C {lab_wire.sym} -800 -260 0 1 {name=l7 lab=fa}
C {sky130_fd_pr/nfet_01v8.sym} -780 -180 0 0 {name=MC1[3:0] model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
N -760 -210 -760 -180 {lab=vss}
N -760 -180 -760 -150 {lab=vss}
N -760 -150 -760 -80 {lab=vss}
T {four 3 pF MOS capacitors a section;
46 dB at 50 kHz at the fast corner} -730 -230 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po_0p35.sym} -600 -300 1 0 {name=R2[17:0] model=res_high_po_0p35 spiceprefix=X L=90 mult=1}
C {lab_pin.sym} -630 -300 0 0 {name=l8 lab=rb[17:1],fa}
C {lab_pin.sym} -570 -300 0 1 {name=l9 lab=fb,rb[17:1]}
N -600 -320 -600 -350 {lab=vss}
C {lab_pin.sym} -600 -350 0 1 {name=l10 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 -380 0 0 {name=MS2 model=nfet_01v8_lvt spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} -440 -380 0 0 {name=l11 lab=kick}
C {lab_pin.sym} -400 -380 0 1 {name=l12 lab=vss}
N -400 -450 -400 -410 {lab=vmid}
N -400 -350 -400 -180 {lab=fb}
C {lab_wire.sym} -400 -260 0 1 {name=l13 lab=fb}
C {sky130_fd_pr/nfet_01v8.sym} -380 -180 0 0 {name=MC2[3:0] model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
N -360 -210 -360 -180 {lab=vss}
N -360 -180 -360 -150 {lab=vss}
N -360 -150 -360 -80 {lab=vss}

C {sky130_fd_pr/res_high_po_0p35.sym} -200 -300 1 0 {name=R3[17:0] model=res_high_po_0p35 spiceprefix=X L=90 mult=1}
C {lab_pin.sym} -230 -300 0 0 {name=l14 lab=rc[17:1],fb}
C {lab_pin.sym} -170 -300 0 1 {name=l15 lab=fc,rc[17:1]}
N -200 -320 -200 -350 {lab=vss}
C {lab_pin.sym} -200 -350 0 1 {name=l16 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -380 0 0 {name=MS3 model=nfet_01v8_lvt spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} -40 -380 0 0 {name=l17 lab=kick}
C {lab_pin.sym} 0 -380 0 1 {name=l18 lab=vss}
N 0 -450 0 -410 {lab=vmid}
N 0 -350 0 -180 {lab=fc}
C {lab_wire.sym} 0 -260 0 1 {name=l19 lab=fc}
C {sky130_fd_pr/nfet_01v8.sym} 20 -180 0 0 {name=MC3[3:0] model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
N 40 -210 40 -180 {lab=vss}
N 40 -180 40 -150 {lab=vss}
N 40 -150 40 -80 {lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 130 -380 0 0 {name=MS4 model=nfet_01v8_lvt spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} 110 -380 0 0 {name=l20 lab=kick}
C {lab_pin.sym} 150 -380 0 1 {name=l21 lab=vss}
N 150 -450 150 -410 {lab=vmid}
N 150 -350 150 -300 {lab=vq}
C {lab_pin.sym} 150 -300 0 1 {name=l22 lab=vq}

N -1150 -80 -760 -80 {lab=vss}
N -760 -80 -360 -80 {lab=vss}
N -360 -80 40 -80 {lab=vss}
N 40 -80 580 -80 {lab=vss}
N 580 -80 740 -80 {lab=vss}
N 740 -80 1240 -80 {lab=vss}
C {lab_pin.sym} -1150 -80 0 0 {name=l23 lab=vss}

T {buffer, two stages with Miller compensation} 560 -700 0 0 0.5 0.5 {}

N 640 -540 680 -540 {lab=vdda}
N 680 -540 800 -540 {lab=vdda}
N 800 -540 960 -540 {lab=vdda}
N 960 -540 1240 -540 {lab=vdda}
C {lab_pin.sym} 640 -540 0 0 {name=l24 lab=vdda}

C {sky130_fd_pr/pfet_01v8.sym} 700 -460 0 1 {name=M5[1:0] model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 680 -460 0 0 {name=l25 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 780 -460 0 0 {name=M6[1:0] model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 800 -460 0 1 {name=l26 lab=vdda}
N 680 -490 680 -540 {lab=vdda}
N 800 -490 800 -540 {lab=vdda}
N 720 -460 740 -460 {lab=d1}
N 740 -460 760 -460 {lab=d1}
N 740 -460 740 -400 {lab=d1}
N 740 -400 680 -400 {lab=d1}
N 680 -430 680 -400 {lab=d1}
N 680 -400 680 -330 {lab=d1}
C {lab_wire.sym} 680 -370 0 0 {name=l27 lab=d1}
T {mirror load, two units a side
for matching} 440 -500 0 0 0.25 0.25 {}

C {capa.sym} 620 -370 0 0 {name=Cw3 value=5f}
N 620 -400 680 -400 {lab=d1}
C {lab_pin.sym} 620 -340 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -370 0 0 {name=C2 model=cap_mim_m3_1 W=12.5 L=12.5 MF=1 spiceprefix=X}
N 540 -400 620 -400 {lab=d1}
C {lab_pin.sym} 540 -340 0 0 {name=l48 lab=vss}
T {C2 equals C1. Its charging current
through M5, copied by M6, carries o1
with a VDDA step, so VQ holds} 300 -330 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 660 -300 0 0 {name=M3 model=nfet_01v8 spiceprefix=X W=8 L=4 nf=1}
C {lab_pin.sym} 640 -300 0 0 {name=l29 lab=vq}
C {lab_pin.sym} 680 -300 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 -300 0 1 {name=M4 model=nfet_01v8 spiceprefix=X W=8 L=4 nf=1}
C {lab_pin.sym} 840 -300 0 1 {name=l31 lab=fc}
C {lab_pin.sym} 800 -300 0 0 {name=l32 lab=vss}
N 800 -430 800 -400 {lab=o1}
N 800 -400 800 -330 {lab=o1}
T {standard NMOS pair, which matches
better than LVT; L=4 for gain} 860 -240 0 0 0.25 0.25 {}

N 680 -270 680 -240 {lab=tail}
N 680 -240 740 -240 {lab=tail}
N 740 -240 800 -240 {lab=tail}
N 800 -240 800 -270 {lab=tail}
N 740 -240 740 -180 {lab=tail}
C {lab_wire.sym} 740 -210 0 1 {name=l33 lab=tail}

C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 1 {name=M1 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 580 -150 0 0 {name=l34 lab=vss}
N 580 -180 580 -210 {lab=ibn}
N 580 -210 580 -240 {lab=ibn}
N 580 -210 640 -210 {lab=ibn}
N 640 -210 640 -150 {lab=ibn}
N 620 -150 640 -150 {lab=ibn}
N 640 -150 700 -150 {lab=ibn}
C {lab_pin.sym} 580 -240 0 0 {name=l35 lab=ibn}
N 580 -120 580 -80 {lab=vss}
T {1 uA from the bias} 440 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -150 0 0 {name=M2[1:0] model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 740 -150 0 1 {name=l36 lab=vss}
N 740 -120 740 -80 {lab=vss}
T {2 uA tail} 760 -120 0 0 0.25 0.25 {}

N 800 -400 880 -400 {lab=o1}
N 880 -400 960 -400 {lab=o1}
N 960 -400 1000 -400 {lab=o1}
N 1000 -400 1180 -400 {lab=o1}
N 1180 -400 1180 -460 {lab=o1}
N 1180 -460 1200 -460 {lab=o1}
C {lab_wire.sym} 1100 -400 0 1 {name=l37 lab=o1}
C {capa.sym} 880 -370 0 0 {name=Cw2 value=5f}
C {lab_pin.sym} 880 -340 0 1 {name=l38 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 940 -460 0 0 {name=M9 model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 920 -460 0 0 {name=l39 lab=pd_b}
C {lab_pin.sym} 960 -460 0 1 {name=l40 lab=vdda}
N 960 -490 960 -540 {lab=vdda}
N 960 -430 960 -400 {lab=o1}
T {o1 to VDDA in power-down,
so that M7 is off} 860 -620 0 0 0.25 0.25 {}

N 1000 -400 1000 -340 {lab=o1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1030 -340 1 0 {name=R4 model=res_high_po_0p35 spiceprefix=X L=70 mult=1}
N 1030 -360 1030 -380 {lab=vss}
C {lab_pin.sym} 1030 -380 0 1 {name=l41 lab=vss}
N 1060 -340 1090 -340 {lab=cz}
C {lab_wire.sym} 1075 -340 0 1 {name=l42 lab=cz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -340 3 0 {name=C1 model=cap_mim_m3_1 W=12.5 L=12.5 MF=1 spiceprefix=X}
N 1150 -340 1240 -340 {lab=vq}
T {0.33 pF and 70 kohm: the zero sits
near the output pole, 65 deg or more} 960 -300 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1220 -460 0 0 {name=M7[15:0] model=pfet_01v8 spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} 1240 -460 0 1 {name=l43 lab=vdda}
N 1240 -490 1240 -540 {lab=vdda}
T {sixteen units near weak inversion;
8 uA keeps |Zout| near 120 ohm} 1270 -520 0 0 0.25 0.25 {}

N 1240 -430 1240 -340 {lab=vq}
N 1240 -340 1240 -300 {lab=vq}
N 1240 -300 1240 -180 {lab=vq}
N 1240 -300 1320 -300 {lab=vq}
N 1320 -300 1400 -300 {lab=vq}
C {lab_pin.sym} 1400 -300 0 1 {name=l44 lab=vq}
C {capa.sym} 1320 -270 0 0 {name=Cw1 value=50f}
C {lab_pin.sym} 1320 -240 0 1 {name=l45 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1220 -150 0 0 {name=M8[7:0] model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 1200 -150 0 0 {name=l46 lab=ibn}
C {lab_pin.sym} 1240 -150 0 1 {name=l47 lab=vss}
N 1240 -120 1240 -80 {lab=vss}
T {eight units of the 1 uA diode} 1270 -120 0 0 0.25 0.25 {}
