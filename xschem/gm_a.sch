v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_a: transconductor A, fixed slice A0 (left) and loop-controlled slice A1 (right)} -420 -820 0 0 0.6 0.6 {}
T {Drains are crossed so that the tails cancel at the outputs.} -420 -770 0 0 0.4 0.4 {}
T {Pairs work in weak inversion, and L=4 everywhere is for output resistance and matching.} -420 -740 0 0 0.4 0.4 {}

C {ipin.sym} -380 -560 0 0 {name=p1 lab=p}
C {ipin.sym} -380 -520 0 0 {name=p2 lab=n}
C {opin.sym} -300 -480 0 0 {name=p3 lab=zp}
C {opin.sym} -300 -440 0 0 {name=p4 lab=zm}
C {ipin.sym} -380 -400 0 0 {name=p5 lab=ibn0}
C {ipin.sym} -380 -360 0 0 {name=p6 lab=ibn1}
C {iopin.sym} -380 -320 0 0 {name=p7 lab=vdda}
C {iopin.sym} -380 -280 0 0 {name=p8 lab=vss}

T {slice A0} 40 -720 0 0 0.5 0.5 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M4 model=pfet_01v8 spiceprefix=X W=8 L=4 nf=1}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=rp0}
C {lab_pin.sym} 20 -630 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 20 -600 0 1 {name=l3 lab=vdda}
T {PMOS tail reference,
wide for weak inversion} -240 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -460 0 0 {name=M19 model=pfet_01v8_lvt spiceprefix=X W=16 L=4 nf=1}
C {lab_pin.sym} -20 -460 0 0 {name=l4 lab=p}
C {lab_pin.sym} 20 -460 0 1 {name=l5 lab=vdda}
N 20 -570 20 -490 {lab=q0}
C {lab_wire.sym} 20 -530 0 1 {name=l6 lab=q0}
N 20 -430 20 -400 {lab=rp0}
C {lab_pin.sym} 20 -400 0 1 {name=l7 lab=rp0}
T {replica of the PMOS pair, so the
reference sits at the tail's drain voltage} -240 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M5 model=pfet_01v8 spiceprefix=X W=8 L=4 nf=1}
C {lab_pin.sym} 280 -600 0 0 {name=l8 lab=rp0}
C {lab_pin.sym} 320 -630 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 320 -600 0 1 {name=l10 lab=vdda}
T {PMOS tail, equal to the NMOS tail;
0.17 V is left at ss, 1.62 V, -20 C} 360 -660 0 0 0.25 0.25 {}

N 320 -570 320 -370 {lab=tp0}
N 220 -370 320 -370 {lab=tp0}
N 320 -370 440 -370 {lab=tp0}
N 220 -370 220 -330 {lab=tp0}
N 440 -370 440 -330 {lab=tp0}
C {lab_wire.sym} 320 -450 0 1 {name=l11 lab=tp0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M8 model=pfet_01v8_lvt spiceprefix=X W=8 L=4 nf=1}
C {lab_pin.sym} 180 -300 0 0 {name=l12 lab=p}
C {lab_pin.sym} 220 -300 0 1 {name=l13 lab=vdda}
T {twice the NMOS
width for similar gm} 60 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -300 0 1 {name=M9 model=pfet_01v8_lvt spiceprefix=X W=8 L=4 nf=1}
C {lab_pin.sym} 480 -300 0 1 {name=l14 lab=n}
C {lab_pin.sym} 440 -300 0 0 {name=l15 lab=vdda}

N 220 -270 220 -200 {lab=zm}
N 220 -200 220 -130 {lab=zm}
C {lab_pin.sym} 220 -200 0 0 {name=l16 lab=zm}
N 440 -270 440 -200 {lab=zp}
N 440 -200 440 -130 {lab=zp}
C {lab_pin.sym} 440 -200 0 1 {name=l17 lab=zp}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=M6 model=nfet_01v8_lvt spiceprefix=X W=4 L=4 nf=1}
C {lab_pin.sym} 180 -100 0 0 {name=l18 lab=p}
C {lab_pin.sym} 220 -100 0 1 {name=l19 lab=vss}
T {weak inversion,
L=4 for output resistance} 40 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -100 0 1 {name=M7 model=nfet_01v8_lvt spiceprefix=X W=4 L=4 nf=1}
C {lab_pin.sym} 480 -100 0 1 {name=l20 lab=n}
C {lab_pin.sym} 440 -100 0 0 {name=l21 lab=vss}

N 220 -70 220 -40 {lab=tn0}
N 440 -70 440 -40 {lab=tn0}
N 220 -40 320 -40 {lab=tn0}
N 320 -40 440 -40 {lab=tn0}
N 320 -40 320 70 {lab=tn0}
C {lab_wire.sym} 320 20 0 1 {name=l22 lab=tn0}

C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 1 {name=M1 model=nfet_01v8 spiceprefix=X W=1 L=4 nf=1}
N 80 70 80 40 {lab=ibn0}
N 80 40 140 40 {lab=ibn0}
N 140 40 140 100 {lab=ibn0}
N 120 100 140 100 {lab=ibn0}
C {lab_pin.sym} 80 40 0 0 {name=l23 lab=ibn0}
C {lab_pin.sym} 80 130 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 80 100 0 0 {name=l25 lab=vss}
T {tail reference,
L=4 for matching} -120 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M2 model=nfet_01v8 spiceprefix=X W=1.2 L=4 nf=1}
C {lab_pin.sym} 280 100 0 0 {name=l26 lab=ibn0}
C {lab_pin.sym} 320 130 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l28 lab=vss}
T {NMOS tail,
1.2 uA for gmA0 = 0.8/R} 240 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 100 0 0 {name=M3 model=nfet_01v8 spiceprefix=X W=1.2 L=4 nf=1}
C {lab_pin.sym} 520 100 0 0 {name=l29 lab=ibn0}
C {lab_pin.sym} 560 130 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 560 100 0 1 {name=l31 lab=vss}
N 560 70 560 40 {lab=rp0}
C {lab_pin.sym} 560 40 0 1 {name=l32 lab=rp0}
T {feeds the PMOS
tail reference} 480 150 0 0 0.25 0.25 {}

T {slice A1, current from the amplitude loop} 940 -720 0 0 0.5 0.5 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=M13 model=pfet_01v8 spiceprefix=X W=8 L=4 nf=1}
C {lab_pin.sym} 880 -600 0 0 {name=l33 lab=rp1}
C {lab_pin.sym} 920 -630 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 920 -600 0 1 {name=l35 lab=vdda}
T {as the A0 tail} 760 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -460 0 0 {name=M20 model=pfet_01v8_lvt spiceprefix=X W=16 L=4 nf=1}
C {lab_pin.sym} 880 -460 0 0 {name=l36 lab=p}
C {lab_pin.sym} 920 -460 0 1 {name=l37 lab=vdda}
N 920 -570 920 -490 {lab=q1}
C {lab_wire.sym} 920 -530 0 1 {name=l38 lab=q1}
N 920 -430 920 -400 {lab=rp1}
C {lab_pin.sym} 920 -400 0 1 {name=l39 lab=rp1}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=M14 model=pfet_01v8 spiceprefix=X W=8 L=4 nf=1}
C {lab_pin.sym} 1180 -600 0 0 {name=l40 lab=rp1}
C {lab_pin.sym} 1220 -630 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1220 -600 0 1 {name=l42 lab=vdda}

N 1220 -570 1220 -370 {lab=tp1}
N 1120 -370 1220 -370 {lab=tp1}
N 1220 -370 1340 -370 {lab=tp1}
N 1120 -370 1120 -330 {lab=tp1}
N 1340 -370 1340 -330 {lab=tp1}
C {lab_wire.sym} 1220 -450 0 1 {name=l43 lab=tp1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=M17 model=pfet_01v8_lvt spiceprefix=X W=8 L=4 nf=1}
C {lab_pin.sym} 1080 -300 0 0 {name=l44 lab=p}
C {lab_pin.sym} 1120 -300 0 1 {name=l45 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -300 0 1 {name=M18 model=pfet_01v8_lvt spiceprefix=X W=8 L=4 nf=1}
C {lab_pin.sym} 1380 -300 0 1 {name=l46 lab=n}
C {lab_pin.sym} 1340 -300 0 0 {name=l47 lab=vdda}

N 1120 -270 1120 -200 {lab=zm}
N 1120 -200 1120 -130 {lab=zm}
C {lab_pin.sym} 1120 -200 0 0 {name=l48 lab=zm}
N 1340 -270 1340 -200 {lab=zp}
N 1340 -200 1340 -130 {lab=zp}
C {lab_pin.sym} 1340 -200 0 1 {name=l49 lab=zp}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -100 0 0 {name=M15 model=nfet_01v8_lvt spiceprefix=X W=4 L=4 nf=1}
C {lab_pin.sym} 1080 -100 0 0 {name=l50 lab=p}
C {lab_pin.sym} 1120 -100 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -100 0 1 {name=M16 model=nfet_01v8_lvt spiceprefix=X W=4 L=4 nf=1}
C {lab_pin.sym} 1380 -100 0 1 {name=l52 lab=n}
C {lab_pin.sym} 1340 -100 0 0 {name=l53 lab=vss}

N 1120 -70 1120 -40 {lab=tn1}
N 1340 -70 1340 -40 {lab=tn1}
N 1120 -40 1220 -40 {lab=tn1}
N 1220 -40 1340 -40 {lab=tn1}
N 1220 -40 1220 70 {lab=tn1}
C {lab_wire.sym} 1220 20 0 1 {name=l54 lab=tn1}

C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 1 {name=M10 model=nfet_01v8 spiceprefix=X W=1 L=4 nf=1}
N 980 70 980 40 {lab=ibn1}
N 980 40 1040 40 {lab=ibn1}
N 1040 40 1040 100 {lab=ibn1}
N 1020 100 1040 100 {lab=ibn1}
C {lab_pin.sym} 980 40 0 0 {name=l55 lab=ibn1}
C {lab_pin.sym} 980 130 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 980 100 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M11 model=nfet_01v8 spiceprefix=X W=1 L=4 nf=1}
C {lab_pin.sym} 1180 100 0 0 {name=l58 lab=ibn1}
C {lab_pin.sym} 1220 130 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 100 0 0 {name=M12 model=nfet_01v8 spiceprefix=X W=1 L=4 nf=1}
C {lab_pin.sym} 1420 100 0 0 {name=l61 lab=ibn1}
C {lab_pin.sym} 1460 130 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1460 100 0 1 {name=l63 lab=vss}
N 1460 70 1460 40 {lab=rp1}
C {lab_pin.sym} 1460 40 0 1 {name=l64 lab=rp1}
