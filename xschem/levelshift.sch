v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {levelshift: typed out by spice2sch.tcl from src/levelshift.cir} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 -100 0 0 {name=p_in lab=in}
C {iopin.sym} -300 -60 0 0 {name=p_out lab=out}
C {iopin.sym} -300 -20 0 0 {name=p_out_b lab=out_b}
C {iopin.sym} -300 20 0 0 {name=p_vddd lab=vddd}
C {iopin.sym} -300 60 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -300 100 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 20 -30 0 0 {name=l_XM1_D lab=in_b}
C {lab_pin.sym} -20 0 0 0 {name=l_XM1_G lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l_XM1_S lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_XM1_B lab=vss}
T {L=0.5 for leakage} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M2 model=pfet_01v8 spiceprefix=X W=0.84 L=0.5 nf=1}
C {lab_pin.sym} 520 30 0 0 {name=l_XM2_D lab=in_b}
C {lab_pin.sym} 480 0 0 0 {name=l_XM2_G lab=in}
C {lab_pin.sym} 520 -30 0 0 {name=l_XM2_S lab=vddd}
C {lab_pin.sym} 520 0 0 0 {name=l_XM2_B lab=vddd}
T {L=0.5 for leakage} 560 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M3 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l_XM3_D lab=q_b}
C {lab_pin.sym} 980 0 0 0 {name=l_XM3_G lab=in}
C {lab_pin.sym} 1020 30 0 0 {name=l_XM3_S lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l_XM3_B lab=vss}
T {beats XM5 with VDDD 1.62 and VDDA 1.98} 1060 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M4 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l_XM4_D lab=q}
C {lab_pin.sym} 1480 0 0 0 {name=l_XM4_G lab=in_b}
C {lab_pin.sym} 1520 30 0 0 {name=l_XM4_S lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l_XM4_B lab=vss}
T {matches XM3} 1560 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M5 model=pfet_01v8 spiceprefix=X W=0.42 L=1 nf=1}
C {lab_pin.sym} 20 280 0 0 {name=l_XM5_D lab=q_b}
C {lab_pin.sym} -20 250 0 0 {name=l_XM5_G lab=q}
C {lab_pin.sym} 20 220 0 0 {name=l_XM5_S lab=vdda}
C {lab_pin.sym} 20 250 0 0 {name=l_XM5_B lab=vdda}
T {weak against XM3} 60 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 250 0 0 {name=M6 model=pfet_01v8 spiceprefix=X W=0.42 L=1 nf=1}
C {lab_pin.sym} 520 280 0 0 {name=l_XM6_D lab=q}
C {lab_pin.sym} 480 250 0 0 {name=l_XM6_G lab=q_b}
C {lab_pin.sym} 520 220 0 0 {name=l_XM6_S lab=vdda}
C {lab_pin.sym} 520 250 0 0 {name=l_XM6_B lab=vdda}
T {matches XM5} 560 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=M7 model=pfet_01v8 spiceprefix=X W=0.42 L=4 nf=1}
C {lab_pin.sym} 1020 280 0 0 {name=l_XM7_D lab=absent}
C {lab_pin.sym} 980 250 0 0 {name=l_XM7_G lab=vddd}
C {lab_pin.sym} 1020 220 0 0 {name=l_XM7_S lab=vdda}
C {lab_pin.sym} 1020 250 0 0 {name=l_XM7_B lab=vdda}
T {long, off with VDDD present} 1060 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=M8 model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1}
C {lab_pin.sym} 1520 220 0 0 {name=l_XM8_D lab=absent}
C {lab_pin.sym} 1480 250 0 0 {name=l_XM8_G lab=vddd}
C {lab_pin.sym} 1520 280 0 0 {name=l_XM8_S lab=vss}
C {lab_pin.sym} 1520 250 0 0 {name=l_XM8_B lab=vss}
T {holds absent low} 1560 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M9 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} 20 470 0 0 {name=l_XM9_D lab=q_b}
C {lab_pin.sym} -20 500 0 0 {name=l_XM9_G lab=absent}
C {lab_pin.sym} 20 530 0 0 {name=l_XM9_S lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l_XM9_B lab=vss}
T {forces q_b low, so out is high} 60 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=M10 model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 520 470 0 0 {name=l_XM10_D lab=in_b}
C {lab_pin.sym} 480 500 0 0 {name=l_XM10_G lab=absent}
C {lab_pin.sym} 520 530 0 0 {name=l_XM10_S lab=vss}
C {lab_pin.sym} 520 500 0 0 {name=l_XM10_B lab=vss}
T {clears in_b left charged when VDDD falls} 560 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=M11 model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1020 470 0 0 {name=l_XM11_D lab=out}
C {lab_pin.sym} 980 500 0 0 {name=l_XM11_G lab=q_b}
C {lab_pin.sym} 1020 530 0 0 {name=l_XM11_S lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l_XM11_B lab=vss}
T {L=0.5 for leakage} 1060 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=M12 model=pfet_01v8 spiceprefix=X W=0.84 L=0.5 nf=1}
C {lab_pin.sym} 1520 530 0 0 {name=l_XM12_D lab=out}
C {lab_pin.sym} 1480 500 0 0 {name=l_XM12_G lab=q_b}
C {lab_pin.sym} 1520 470 0 0 {name=l_XM12_S lab=vdda}
C {lab_pin.sym} 1520 500 0 0 {name=l_XM12_B lab=vdda}
T {L=0.5 for leakage} 1560 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M13 model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 20 720 0 0 {name=l_XM13_D lab=out_b}
C {lab_pin.sym} -20 750 0 0 {name=l_XM13_G lab=q}
C {lab_pin.sym} 20 780 0 0 {name=l_XM13_S lab=vss}
C {lab_pin.sym} 20 750 0 0 {name=l_XM13_B lab=vss}
T {L=0.5 for leakage} 60 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 750 0 0 {name=M14 model=pfet_01v8 spiceprefix=X W=0.84 L=0.5 nf=1}
C {lab_pin.sym} 520 780 0 0 {name=l_XM14_D lab=out_b}
C {lab_pin.sym} 480 750 0 0 {name=l_XM14_G lab=q}
C {lab_pin.sym} 520 720 0 0 {name=l_XM14_S lab=vdda}
C {lab_pin.sym} 520 750 0 0 {name=l_XM14_B lab=vdda}
T {L=0.5 for leakage} 560 730 0 0 0.25 0.25 {}
C {capa.sym} 1000 750 0 0 {name=Cw1 value=2f}
C {lab_pin.sym} 1000 720 0 0 {name=l_Cw1_p lab=q_b}
C {lab_pin.sym} 1000 780 0 0 {name=l_Cw1_m lab=vss}
C {capa.sym} 1500 750 0 0 {name=Cw2 value=2f}
C {lab_pin.sym} 1500 720 0 0 {name=l_Cw2_p lab=q}
C {lab_pin.sym} 1500 780 0 0 {name=l_Cw2_m lab=vss}
C {capa.sym} 0 1000 0 0 {name=Cw3 value=2f}
C {lab_pin.sym} 0 970 0 0 {name=l_Cw3_p lab=in_b}
C {lab_pin.sym} 0 1030 0 0 {name=l_Cw3_m lab=vss}
C {capa.sym} 500 1000 0 0 {name=Cw4 value=2f}
C {lab_pin.sym} 500 970 0 0 {name=l_Cw4_p lab=absent}
C {lab_pin.sym} 500 1030 0 0 {name=l_Cw4_m lab=vss}
