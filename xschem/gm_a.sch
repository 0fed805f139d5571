v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_a: typed out by spice2sch.tcl from src/gm_a.cir} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 -100 0 0 {name=p_p lab=p}
C {iopin.sym} -300 -60 0 0 {name=p_n lab=n}
C {iopin.sym} -300 -20 0 0 {name=p_zp lab=zp}
C {iopin.sym} -300 20 0 0 {name=p_zm lab=zm}
C {iopin.sym} -300 60 0 0 {name=p_ibn0 lab=ibn0}
C {iopin.sym} -300 100 0 0 {name=p_ibn1 lab=ibn1}
C {iopin.sym} -300 140 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -300 180 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 model=nfet_01v8 spiceprefix=X W=1 L=4 nf=1}
C {lab_pin.sym} 20 -30 0 0 {name=l_XM1_D lab=ibn0}
C {lab_pin.sym} -20 0 0 0 {name=l_XM1_G lab=ibn0}
C {lab_pin.sym} 20 30 0 0 {name=l_XM1_S lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_XM1_B lab=vss}
T {tail reference, L=4 for matching} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 model=nfet_01v8 spiceprefix=X W=1.2 L=4 nf=1}
C {lab_pin.sym} 520 -30 0 0 {name=l_XM2_D lab=tn0}
C {lab_pin.sym} 480 0 0 0 {name=l_XM2_G lab=ibn0}
C {lab_pin.sym} 520 30 0 0 {name=l_XM2_S lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l_XM2_B lab=vss}
T {NMOS tail, 1.2 uA for gmA0 = 0.8/R} 560 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M3 model=nfet_01v8 spiceprefix=X W=1.2 L=4 nf=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l_XM3_D lab=rp0}
C {lab_pin.sym} 980 0 0 0 {name=l_XM3_G lab=ibn0}
C {lab_pin.sym} 1020 30 0 0 {name=l_XM3_S lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l_XM3_B lab=vss}
T {feeds the PMOS tail reference} 1060 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M19 model=pfet_01v8_lvt spiceprefix=X W=16 L=4 nf=1}
C {lab_pin.sym} 1520 30 0 0 {name=l_XM19_D lab=rp0}
C {lab_pin.sym} 1480 0 0 0 {name=l_XM19_G lab=p}
C {lab_pin.sym} 1520 -30 0 0 {name=l_XM19_S lab=q0}
C {lab_pin.sym} 1520 0 0 0 {name=l_XM19_B lab=vdda}
T {replica of the PMOS pair, so the reference sits at the tail's drain voltage} 1560 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M4 model=pfet_01v8 spiceprefix=X W=8 L=4 nf=1}
C {lab_pin.sym} 20 280 0 0 {name=l_XM4_D lab=q0}
C {lab_pin.sym} -20 250 0 0 {name=l_XM4_G lab=rp0}
C {lab_pin.sym} 20 220 0 0 {name=l_XM4_S lab=vdda}
C {lab_pin.sym} 20 250 0 0 {name=l_XM4_B lab=vdda}
T {PMOS tail reference, wide for weak inversion} 60 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 250 0 0 {name=M5 model=pfet_01v8 spiceprefix=X W=8 L=4 nf=1}
C {lab_pin.sym} 520 280 0 0 {name=l_XM5_D lab=tp0}
C {lab_pin.sym} 480 250 0 0 {name=l_XM5_G lab=rp0}
C {lab_pin.sym} 520 220 0 0 {name=l_XM5_S lab=vdda}
C {lab_pin.sym} 520 250 0 0 {name=l_XM5_B lab=vdda}
T {PMOS tail, equal to the NMOS tail; 0.17 V is left at ss, 1.62 V, -20 C} 560 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 250 0 0 {name=M6 model=nfet_01v8_lvt spiceprefix=X W=4 L=4 nf=1}
C {lab_pin.sym} 1020 220 0 0 {name=l_XM6_D lab=zm}
C {lab_pin.sym} 980 250 0 0 {name=l_XM6_G lab=p}
C {lab_pin.sym} 1020 280 0 0 {name=l_XM6_S lab=tn0}
C {lab_pin.sym} 1020 250 0 0 {name=l_XM6_B lab=vss}
T {weak inversion, L=4 for output resistance} 1060 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 250 0 0 {name=M7 model=nfet_01v8_lvt spiceprefix=X W=4 L=4 nf=1}
C {lab_pin.sym} 1520 220 0 0 {name=l_XM7_D lab=zp}
C {lab_pin.sym} 1480 250 0 0 {name=l_XM7_G lab=n}
C {lab_pin.sym} 1520 280 0 0 {name=l_XM7_S lab=tn0}
C {lab_pin.sym} 1520 250 0 0 {name=l_XM7_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=M8 model=pfet_01v8_lvt spiceprefix=X W=8 L=4 nf=1}
C {lab_pin.sym} 20 530 0 0 {name=l_XM8_D lab=zm}
C {lab_pin.sym} -20 500 0 0 {name=l_XM8_G lab=p}
C {lab_pin.sym} 20 470 0 0 {name=l_XM8_S lab=tp0}
C {lab_pin.sym} 20 500 0 0 {name=l_XM8_B lab=vdda}
T {twice the NMOS width for similar gm} 60 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 500 0 0 {name=M9 model=pfet_01v8_lvt spiceprefix=X W=8 L=4 nf=1}
C {lab_pin.sym} 520 530 0 0 {name=l_XM9_D lab=zp}
C {lab_pin.sym} 480 500 0 0 {name=l_XM9_G lab=n}
C {lab_pin.sym} 520 470 0 0 {name=l_XM9_S lab=tp0}
C {lab_pin.sym} 520 500 0 0 {name=l_XM9_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=M10 model=nfet_01v8 spiceprefix=X W=1 L=4 nf=1}
C {lab_pin.sym} 1020 470 0 0 {name=l_XM10_D lab=ibn1}
C {lab_pin.sym} 980 500 0 0 {name=l_XM10_G lab=ibn1}
C {lab_pin.sym} 1020 530 0 0 {name=l_XM10_S lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l_XM10_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M11 model=nfet_01v8 spiceprefix=X W=1 L=4 nf=1}
C {lab_pin.sym} 1520 470 0 0 {name=l_XM11_D lab=tn1}
C {lab_pin.sym} 1480 500 0 0 {name=l_XM11_G lab=ibn1}
C {lab_pin.sym} 1520 530 0 0 {name=l_XM11_S lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l_XM11_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M12 model=nfet_01v8 spiceprefix=X W=1 L=4 nf=1}
C {lab_pin.sym} 20 720 0 0 {name=l_XM12_D lab=rp1}
C {lab_pin.sym} -20 750 0 0 {name=l_XM12_G lab=ibn1}
C {lab_pin.sym} 20 780 0 0 {name=l_XM12_S lab=vss}
C {lab_pin.sym} 20 750 0 0 {name=l_XM12_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 750 0 0 {name=M20 model=pfet_01v8_lvt spiceprefix=X W=16 L=4 nf=1}
C {lab_pin.sym} 520 780 0 0 {name=l_XM20_D lab=rp1}
C {lab_pin.sym} 480 750 0 0 {name=l_XM20_G lab=p}
C {lab_pin.sym} 520 720 0 0 {name=l_XM20_S lab=q1}
C {lab_pin.sym} 520 750 0 0 {name=l_XM20_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 750 0 0 {name=M13 model=pfet_01v8 spiceprefix=X W=8 L=4 nf=1}
C {lab_pin.sym} 1020 780 0 0 {name=l_XM13_D lab=q1}
C {lab_pin.sym} 980 750 0 0 {name=l_XM13_G lab=rp1}
C {lab_pin.sym} 1020 720 0 0 {name=l_XM13_S lab=vdda}
C {lab_pin.sym} 1020 750 0 0 {name=l_XM13_B lab=vdda}
T {as the A0 tail} 1060 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 750 0 0 {name=M14 model=pfet_01v8 spiceprefix=X W=8 L=4 nf=1}
C {lab_pin.sym} 1520 780 0 0 {name=l_XM14_D lab=tp1}
C {lab_pin.sym} 1480 750 0 0 {name=l_XM14_G lab=rp1}
C {lab_pin.sym} 1520 720 0 0 {name=l_XM14_S lab=vdda}
C {lab_pin.sym} 1520 750 0 0 {name=l_XM14_B lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=M15 model=nfet_01v8_lvt spiceprefix=X W=4 L=4 nf=1}
C {lab_pin.sym} 20 970 0 0 {name=l_XM15_D lab=zm}
C {lab_pin.sym} -20 1000 0 0 {name=l_XM15_G lab=p}
C {lab_pin.sym} 20 1030 0 0 {name=l_XM15_S lab=tn1}
C {lab_pin.sym} 20 1000 0 0 {name=l_XM15_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1000 0 0 {name=M16 model=nfet_01v8_lvt spiceprefix=X W=4 L=4 nf=1}
C {lab_pin.sym} 520 970 0 0 {name=l_XM16_D lab=zp}
C {lab_pin.sym} 480 1000 0 0 {name=l_XM16_G lab=n}
C {lab_pin.sym} 520 1030 0 0 {name=l_XM16_S lab=tn1}
C {lab_pin.sym} 520 1000 0 0 {name=l_XM16_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1000 0 0 {name=M17 model=pfet_01v8_lvt spiceprefix=X W=8 L=4 nf=1}
C {lab_pin.sym} 1020 1030 0 0 {name=l_XM17_D lab=zm}
C {lab_pin.sym} 980 1000 0 0 {name=l_XM17_G lab=p}
C {lab_pin.sym} 1020 970 0 0 {name=l_XM17_S lab=tp1}
C {lab_pin.sym} 1020 1000 0 0 {name=l_XM17_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1000 0 0 {name=M18 model=pfet_01v8_lvt spiceprefix=X W=8 L=4 nf=1}
C {lab_pin.sym} 1520 1030 0 0 {name=l_XM18_D lab=zp}
C {lab_pin.sym} 1480 1000 0 0 {name=l_XM18_G lab=n}
C {lab_pin.sym} 1520 970 0 0 {name=l_XM18_S lab=tp1}
C {lab_pin.sym} 1520 1000 0 0 {name=l_XM18_B lab=vdda}
C {capa.sym} 0 1250 0 0 {name=Cw1 value=5f}
C {lab_pin.sym} 0 1220 0 0 {name=l_Cw1_p lab=zp}
C {lab_pin.sym} 0 1280 0 0 {name=l_Cw1_m lab=vss}
C {capa.sym} 500 1250 0 0 {name=Cw2 value=5f}
C {lab_pin.sym} 500 1220 0 0 {name=l_Cw2_p lab=zm}
C {lab_pin.sym} 500 1280 0 0 {name=l_Cw2_m lab=vss}
C {capa.sym} 1000 1250 0 0 {name=Cw3 value=2f}
C {lab_pin.sym} 1000 1220 0 0 {name=l_Cw3_p lab=tn0}
C {lab_pin.sym} 1000 1280 0 0 {name=l_Cw3_m lab=vss}
C {capa.sym} 1500 1250 0 0 {name=Cw4 value=2f}
C {lab_pin.sym} 1500 1220 0 0 {name=l_Cw4_p lab=tp0}
C {lab_pin.sym} 1500 1280 0 0 {name=l_Cw4_m lab=vss}
C {capa.sym} 0 1500 0 0 {name=Cw5 value=2f}
C {lab_pin.sym} 0 1470 0 0 {name=l_Cw5_p lab=tn1}
C {lab_pin.sym} 0 1530 0 0 {name=l_Cw5_m lab=vss}
C {capa.sym} 500 1500 0 0 {name=Cw6 value=2f}
C {lab_pin.sym} 500 1470 0 0 {name=l_Cw6_p lab=tp1}
C {lab_pin.sym} 500 1530 0 0 {name=l_Cw6_m lab=vss}
C {capa.sym} 1000 1500 0 0 {name=Cw7 value=2f}
C {lab_pin.sym} 1000 1470 0 0 {name=l_Cw7_p lab=q0}
C {lab_pin.sym} 1000 1530 0 0 {name=l_Cw7_m lab=vss}
C {capa.sym} 1500 1500 0 0 {name=Cw8 value=2f}
C {lab_pin.sym} 1500 1470 0 0 {name=l_Cw8_p lab=q1}
C {lab_pin.sym} 1500 1530 0 0 {name=l_Cw8_m lab=vss}
