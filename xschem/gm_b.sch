v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_b: typed out by spice2sch.tcl from src/gm_b.cir} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 -100 0 0 {name=p_p lab=p}
C {iopin.sym} -300 -60 0 0 {name=p_n lab=n}
C {iopin.sym} -300 -20 0 0 {name=p_zp lab=zp}
C {iopin.sym} -300 20 0 0 {name=p_zm lab=zm}
C {iopin.sym} -300 60 0 0 {name=p_ibn lab=ibn}
C {iopin.sym} -300 100 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -300 140 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 20 -30 0 0 {name=l_XM1_D lab=ibn}
C {lab_pin.sym} -20 0 0 0 {name=l_XM1_G lab=ibn}
C {lab_pin.sym} 20 30 0 0 {name=l_XM1_S lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_XM1_B lab=vss}
T {tail reference, weak inversion for low Vdsat} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 520 -30 0 0 {name=l_XM2_D lab=tn}
C {lab_pin.sym} 480 0 0 0 {name=l_XM2_G lab=ibn}
C {lab_pin.sym} 520 30 0 0 {name=l_XM2_S lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l_XM2_B lab=vss}
T {NMOS tail, 1:1} 560 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M3 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l_XM3_D lab=rp}
C {lab_pin.sym} 980 0 0 0 {name=l_XM3_G lab=ibn}
C {lab_pin.sym} 1020 30 0 0 {name=l_XM3_S lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l_XM3_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M4 model=pfet_01v8 spiceprefix=X W=20 L=2 nf=2}
C {lab_pin.sym} 1520 30 0 0 {name=l_XM4_D lab=rp}
C {lab_pin.sym} 1480 0 0 0 {name=l_XM4_G lab=rp}
C {lab_pin.sym} 1520 -30 0 0 {name=l_XM4_S lab=vdda}
C {lab_pin.sym} 1520 0 0 0 {name=l_XM4_B lab=vdda}
T {PMOS tail reference, wide for low Vdsat at code 63} 1560 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M5 model=pfet_01v8 spiceprefix=X W=20 L=2 nf=2}
C {lab_pin.sym} 20 280 0 0 {name=l_XM5_D lab=tp}
C {lab_pin.sym} -20 250 0 0 {name=l_XM5_G lab=rp}
C {lab_pin.sym} 20 220 0 0 {name=l_XM5_S lab=vdda}
C {lab_pin.sym} 20 250 0 0 {name=l_XM5_B lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 250 0 0 {name=M6 model=nfet_01v8_lvt spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 520 220 0 0 {name=l_XM6_D lab=zm}
C {lab_pin.sym} 480 250 0 0 {name=l_XM6_G lab=p}
C {lab_pin.sym} 520 280 0 0 {name=l_XM6_S lab=tn}
C {lab_pin.sym} 520 250 0 0 {name=l_XM6_B lab=vss}
T {gm/Id about 15 at 1 uA} 560 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 250 0 0 {name=M7 model=nfet_01v8_lvt spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1020 220 0 0 {name=l_XM7_D lab=zp}
C {lab_pin.sym} 980 250 0 0 {name=l_XM7_G lab=n}
C {lab_pin.sym} 1020 280 0 0 {name=l_XM7_S lab=tn}
C {lab_pin.sym} 1020 250 0 0 {name=l_XM7_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 250 0 0 {name=M8 model=pfet_01v8_lvt spiceprefix=X W=20 L=2 nf=2}
C {lab_pin.sym} 1520 280 0 0 {name=l_XM8_D lab=zm}
C {lab_pin.sym} 1480 250 0 0 {name=l_XM8_G lab=p}
C {lab_pin.sym} 1520 220 0 0 {name=l_XM8_S lab=tp}
C {lab_pin.sym} 1520 250 0 0 {name=l_XM8_B lab=vdda}
T {wide to keep the PMOS tail out of triode at code 63, ss, 1.62 V, -20 C} 1560 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=M9 model=pfet_01v8_lvt spiceprefix=X W=20 L=2 nf=2}
C {lab_pin.sym} 20 530 0 0 {name=l_XM9_D lab=zp}
C {lab_pin.sym} -20 500 0 0 {name=l_XM9_G lab=n}
C {lab_pin.sym} 20 470 0 0 {name=l_XM9_S lab=tp}
C {lab_pin.sym} 20 500 0 0 {name=l_XM9_B lab=vdda}
C {capa.sym} 500 500 0 0 {name=Cw1 value=5f}
C {lab_pin.sym} 500 470 0 0 {name=l_Cw1_p lab=zp}
C {lab_pin.sym} 500 530 0 0 {name=l_Cw1_m lab=vss}
C {capa.sym} 1000 500 0 0 {name=Cw2 value=5f}
C {lab_pin.sym} 1000 470 0 0 {name=l_Cw2_p lab=zm}
C {lab_pin.sym} 1000 530 0 0 {name=l_Cw2_m lab=vss}
C {capa.sym} 1500 500 0 0 {name=Cw3 value=2f}
C {lab_pin.sym} 1500 470 0 0 {name=l_Cw3_p lab=tn}
C {lab_pin.sym} 1500 530 0 0 {name=l_Cw3_m lab=vss}
C {capa.sym} 0 750 0 0 {name=Cw4 value=2f}
C {lab_pin.sym} 0 720 0 0 {name=l_Cw4_p lab=tp}
C {lab_pin.sym} 0 780 0 0 {name=l_Cw4_m lab=vss}
