v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer: typed out by spice2sch.tcl from src/buffer.cir} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 -100 0 0 {name=p_inp lab=inp}
C {iopin.sym} -300 -60 0 0 {name=p_inn lab=inn}
C {iopin.sym} -300 -20 0 0 {name=p_out lab=out}
C {iopin.sym} -300 20 0 0 {name=p_ibn lab=ibn}
C {iopin.sym} -300 60 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -300 100 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 20 -30 0 0 {name=l_XM0_D lab=ibn}
C {lab_pin.sym} -20 0 0 0 {name=l_XM0_G lab=ibn}
C {lab_pin.sym} 20 30 0 0 {name=l_XM0_S lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_XM0_B lab=vss}
T {unit finger, L=2 for mirror accuracy} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M5 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 520 -30 0 0 {name=l_XM5_D lab=tail}
C {lab_pin.sym} 480 0 0 0 {name=l_XM5_G lab=ibn}
C {lab_pin.sym} 520 30 0 0 {name=l_XM5_S lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l_XM5_B lab=vss}
T {five units for 5 uA, Vdsat 0.1 V} 560 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M6 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l_XM6_D lab=tail}
C {lab_pin.sym} 980 0 0 0 {name=l_XM6_G lab=ibn}
C {lab_pin.sym} 1020 30 0 0 {name=l_XM6_S lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l_XM6_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M7 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l_XM7_D lab=tail}
C {lab_pin.sym} 1480 0 0 0 {name=l_XM7_G lab=ibn}
C {lab_pin.sym} 1520 30 0 0 {name=l_XM7_S lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l_XM7_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M8 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 20 220 0 0 {name=l_XM8_D lab=tail}
C {lab_pin.sym} -20 250 0 0 {name=l_XM8_G lab=ibn}
C {lab_pin.sym} 20 280 0 0 {name=l_XM8_S lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l_XM8_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=M9 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 520 220 0 0 {name=l_XM9_D lab=tail}
C {lab_pin.sym} 480 250 0 0 {name=l_XM9_G lab=ibn}
C {lab_pin.sym} 520 280 0 0 {name=l_XM9_S lab=vss}
C {lab_pin.sym} 520 250 0 0 {name=l_XM9_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 250 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=20 L=2 nf=4}
C {lab_pin.sym} 1020 220 0 0 {name=l_XM1_D lab=mir}
C {lab_pin.sym} 980 250 0 0 {name=l_XM1_G lab=inp}
C {lab_pin.sym} 1020 280 0 0 {name=l_XM1_S lab=tail}
C {lab_pin.sym} 1020 250 0 0 {name=l_XM1_B lab=vss}
T {weak inversion, gm/Id 23, L=2 for gain} 1060 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 250 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X W=20 L=2 nf=4}
C {lab_pin.sym} 1520 220 0 0 {name=l_XM2_D lab=out}
C {lab_pin.sym} 1480 250 0 0 {name=l_XM2_G lab=inn}
C {lab_pin.sym} 1520 280 0 0 {name=l_XM2_S lab=tail}
C {lab_pin.sym} 1520 250 0 0 {name=l_XM2_B lab=vss}
T {matches XM1} 1560 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=M3 model=pfet_01v8_lvt spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 20 530 0 0 {name=l_XM3_D lab=mir}
C {lab_pin.sym} -20 500 0 0 {name=l_XM3_G lab=mir}
C {lab_pin.sym} 20 470 0 0 {name=l_XM3_S lab=vdda}
C {lab_pin.sym} 20 500 0 0 {name=l_XM3_B lab=vdda}
T {LVT keeps the pair out of triode at 1.62 V} 60 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 500 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 520 530 0 0 {name=l_XM4_D lab=out}
C {lab_pin.sym} 480 500 0 0 {name=l_XM4_G lab=mir}
C {lab_pin.sym} 520 470 0 0 {name=l_XM4_S lab=vdda}
C {lab_pin.sym} 520 500 0 0 {name=l_XM4_B lab=vdda}
T {matches XM3} 560 480 0 0 0.25 0.25 {}
C {capa.sym} 1000 500 0 0 {name=Cw1 value=2f}
C {lab_pin.sym} 1000 470 0 0 {name=l_Cw1_p lab=out}
C {lab_pin.sym} 1000 530 0 0 {name=l_Cw1_m lab=vss}
C {capa.sym} 1500 500 0 0 {name=Cw2 value=2f}
C {lab_pin.sym} 1500 470 0 0 {name=l_Cw2_p lab=mir}
C {lab_pin.sym} 1500 530 0 0 {name=l_Cw2_m lab=vss}
C {capa.sym} 0 750 0 0 {name=Cw3 value=2f}
C {lab_pin.sym} 0 720 0 0 {name=l_Cw3_p lab=tail}
C {lab_pin.sym} 0 780 0 0 {name=l_Cw3_m lab=vss}
C {capa.sym} 500 750 0 0 {name=Cw4 value=2f}
C {lab_pin.sym} 500 720 0 0 {name=l_Cw4_p lab=ibn}
C {lab_pin.sym} 500 780 0 0 {name=l_Cw4_m lab=vss}
