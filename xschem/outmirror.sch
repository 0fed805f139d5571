v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outmirror: typed out by spice2sch.tcl from src/outmirror.cir} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 -100 0 0 {name=p_om_n lab=om_n}
C {iopin.sym} -300 -60 0 0 {name=p_om_p lab=om_p}
C {iopin.sym} -300 -20 0 0 {name=p_iout lab=iout}
C {iopin.sym} -300 20 0 0 {name=p_isense lab=isense}
C {iopin.sym} -300 60 0 0 {name=p_ibn lab=ibn}
C {iopin.sym} -300 100 0 0 {name=p_pd lab=pd}
C {iopin.sym} -300 140 0 0 {name=p_pd_b lab=pd_b}
C {iopin.sym} -300 180 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -300 220 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 model=nfet_01v8 spiceprefix=X W=1 L=8 nf=1}
C {lab_pin.sym} 20 -30 0 0 {name=l_XM1_D lab=ibn}
C {lab_pin.sym} -20 0 0 0 {name=l_XM1_G lab=ibn}
C {lab_pin.sym} 20 30 0 0 {name=l_XM1_S lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_XM1_B lab=vss}
T {NMOS cascode gate, NMOS units at Vds 0.2 V} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 model=nfet_01v8 spiceprefix=X W=1 L=8 nf=1}
C {lab_pin.sym} 520 -30 0 0 {name=l_XM2_D lab=vcp}
C {lab_pin.sym} 480 0 0 0 {name=l_XM2_G lab=ibn}
C {lab_pin.sym} 520 30 0 0 {name=l_XM2_S lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l_XM2_B lab=vss}
T {copies ibn into the PMOS stack} 560 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M3 model=pfet_01v8 spiceprefix=X W=0.6 L=1 nf=1}
C {lab_pin.sym} 1020 30 0 0 {name=l_XM3_D lab=x}
C {lab_pin.sym} 980 0 0 0 {name=l_XM3_G lab=vcp}
C {lab_pin.sym} 1020 -30 0 0 {name=l_XM3_S lab=vdda}
C {lab_pin.sym} 1020 0 0 0 {name=l_XM3_B lab=vdda}
T {triode, PMOS units at Vsd about 0.13 V} 1060 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M4 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1520 30 0 0 {name=l_XM4_D lab=vcp}
C {lab_pin.sym} 1480 0 0 0 {name=l_XM4_G lab=vcp}
C {lab_pin.sym} 1520 -30 0 0 {name=l_XM4_S lab=x}
C {lab_pin.sym} 1520 0 0 0 {name=l_XM4_B lab=vdda}
T {two cascode units at their own density} 1560 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M5 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 20 280 0 0 {name=l_XM5_D lab=vcp}
C {lab_pin.sym} -20 250 0 0 {name=l_XM5_G lab=vcp}
C {lab_pin.sym} 20 220 0 0 {name=l_XM5_S lab=x}
C {lab_pin.sym} 20 250 0 0 {name=l_XM5_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=M6 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 520 220 0 0 {name=l_XM6_D lab=n1}
C {lab_pin.sym} 480 250 0 0 {name=l_XM6_G lab=om_p}
C {lab_pin.sym} 520 280 0 0 {name=l_XM6_S lab=vss}
C {lab_pin.sym} 520 250 0 0 {name=l_XM6_B lab=vss}
T {unit, L=2 so that the sense unit matches the 32 output units; gate line pole near 1.5 MHz} 560 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=M7 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1020 220 0 0 {name=l_XM7_D lab=om_p}
C {lab_pin.sym} 980 250 0 0 {name=l_XM7_G lab=ibn}
C {lab_pin.sym} 1020 280 0 0 {name=l_XM7_S lab=n1}
C {lab_pin.sym} 1020 250 0 0 {name=l_XM7_B lab=vss}
T {unit cascode} 1060 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=M8 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1520 220 0 0 {name=l_XM8_D lab=n3}
C {lab_pin.sym} 1480 250 0 0 {name=l_XM8_G lab=om_p}
C {lab_pin.sym} 1520 280 0 0 {name=l_XM8_S lab=vss}
C {lab_pin.sym} 1520 250 0 0 {name=l_XM8_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M9 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 20 470 0 0 {name=l_XM9_D lab=isense}
C {lab_pin.sym} -20 500 0 0 {name=l_XM9_G lab=ibn}
C {lab_pin.sym} 20 530 0 0 {name=l_XM9_S lab=n3}
C {lab_pin.sym} 20 500 0 0 {name=l_XM9_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 500 0 0 {name=M10 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 520 530 0 0 {name=l_XM10_D lab=p1}
C {lab_pin.sym} 480 500 0 0 {name=l_XM10_G lab=om_n}
C {lab_pin.sym} 520 470 0 0 {name=l_XM10_S lab=vdda}
C {lab_pin.sym} 520 500 0 0 {name=l_XM10_B lab=vdda}
T {unit, LVT keeps om_n high at 1.62 V, L=2 for matching} 560 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=M11 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1020 530 0 0 {name=l_XM11_D lab=om_n}
C {lab_pin.sym} 980 500 0 0 {name=l_XM11_G lab=vcp}
C {lab_pin.sym} 1020 470 0 0 {name=l_XM11_S lab=p1}
C {lab_pin.sym} 1020 500 0 0 {name=l_XM11_B lab=vdda}
T {unit cascode, standard Vt for power-down} 1060 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 500 0 0 {name=M12 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 1520 530 0 0 {name=l_XM12_D lab=p3}
C {lab_pin.sym} 1480 500 0 0 {name=l_XM12_G lab=om_n}
C {lab_pin.sym} 1520 470 0 0 {name=l_XM12_S lab=vdda}
C {lab_pin.sym} 1520 500 0 0 {name=l_XM12_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M13 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 20 780 0 0 {name=l_XM13_D lab=isense}
C {lab_pin.sym} -20 750 0 0 {name=l_XM13_G lab=vcp}
C {lab_pin.sym} 20 720 0 0 {name=l_XM13_S lab=p3}
C {lab_pin.sym} 20 750 0 0 {name=l_XM13_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 750 0 0 {name=M14 model=pfet_01v8 spiceprefix=X W=2 L=0.5 nf=1}
C {lab_pin.sym} 520 780 0 0 {name=l_XM14_D lab=om_n}
C {lab_pin.sym} 480 750 0 0 {name=l_XM14_G lab=pd_b}
C {lab_pin.sym} 520 720 0 0 {name=l_XM14_S lab=vdda}
C {lab_pin.sym} 520 750 0 0 {name=l_XM14_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=M15 model=nfet_01v8 spiceprefix=X W=0.42 L=4 nf=1}
C {lab_pin.sym} 1020 720 0 0 {name=l_XM15_D lab=om_p}
C {lab_pin.sym} 980 750 0 0 {name=l_XM15_G lab=pd}
C {lab_pin.sym} 1020 780 0 0 {name=l_XM15_S lab=vss}
C {lab_pin.sym} 1020 750 0 0 {name=l_XM15_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=M100 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1520 720 0 0 {name=l_XM100_D lab=n2}
C {lab_pin.sym} 1480 750 0 0 {name=l_XM100_G lab=om_p}
C {lab_pin.sym} 1520 780 0 0 {name=l_XM100_S lab=vss}
C {lab_pin.sym} 1520 750 0 0 {name=l_XM100_B lab=vss}
T {32 units as XM6} 1560 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M101 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 20 970 0 0 {name=l_XM101_D lab=n2}
C {lab_pin.sym} -20 1000 0 0 {name=l_XM101_G lab=om_p}
C {lab_pin.sym} 20 1030 0 0 {name=l_XM101_S lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l_XM101_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=M102 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 520 970 0 0 {name=l_XM102_D lab=n2}
C {lab_pin.sym} 480 1000 0 0 {name=l_XM102_G lab=om_p}
C {lab_pin.sym} 520 1030 0 0 {name=l_XM102_S lab=vss}
C {lab_pin.sym} 520 1000 0 0 {name=l_XM102_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=M103 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1020 970 0 0 {name=l_XM103_D lab=n2}
C {lab_pin.sym} 980 1000 0 0 {name=l_XM103_G lab=om_p}
C {lab_pin.sym} 1020 1030 0 0 {name=l_XM103_S lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l_XM103_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=M104 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1520 970 0 0 {name=l_XM104_D lab=n2}
C {lab_pin.sym} 1480 1000 0 0 {name=l_XM104_G lab=om_p}
C {lab_pin.sym} 1520 1030 0 0 {name=l_XM104_S lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l_XM104_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=M105 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 20 1220 0 0 {name=l_XM105_D lab=n2}
C {lab_pin.sym} -20 1250 0 0 {name=l_XM105_G lab=om_p}
C {lab_pin.sym} 20 1280 0 0 {name=l_XM105_S lab=vss}
C {lab_pin.sym} 20 1250 0 0 {name=l_XM105_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1250 0 0 {name=M106 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 520 1220 0 0 {name=l_XM106_D lab=n2}
C {lab_pin.sym} 480 1250 0 0 {name=l_XM106_G lab=om_p}
C {lab_pin.sym} 520 1280 0 0 {name=l_XM106_S lab=vss}
C {lab_pin.sym} 520 1250 0 0 {name=l_XM106_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1250 0 0 {name=M107 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1020 1220 0 0 {name=l_XM107_D lab=n2}
C {lab_pin.sym} 980 1250 0 0 {name=l_XM107_G lab=om_p}
C {lab_pin.sym} 1020 1280 0 0 {name=l_XM107_S lab=vss}
C {lab_pin.sym} 1020 1250 0 0 {name=l_XM107_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1250 0 0 {name=M108 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1520 1220 0 0 {name=l_XM108_D lab=n2}
C {lab_pin.sym} 1480 1250 0 0 {name=l_XM108_G lab=om_p}
C {lab_pin.sym} 1520 1280 0 0 {name=l_XM108_S lab=vss}
C {lab_pin.sym} 1520 1250 0 0 {name=l_XM108_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M109 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 20 1470 0 0 {name=l_XM109_D lab=n2}
C {lab_pin.sym} -20 1500 0 0 {name=l_XM109_G lab=om_p}
C {lab_pin.sym} 20 1530 0 0 {name=l_XM109_S lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l_XM109_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=M110 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 520 1470 0 0 {name=l_XM110_D lab=n2}
C {lab_pin.sym} 480 1500 0 0 {name=l_XM110_G lab=om_p}
C {lab_pin.sym} 520 1530 0 0 {name=l_XM110_S lab=vss}
C {lab_pin.sym} 520 1500 0 0 {name=l_XM110_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=M111 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1020 1470 0 0 {name=l_XM111_D lab=n2}
C {lab_pin.sym} 980 1500 0 0 {name=l_XM111_G lab=om_p}
C {lab_pin.sym} 1020 1530 0 0 {name=l_XM111_S lab=vss}
C {lab_pin.sym} 1020 1500 0 0 {name=l_XM111_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=M112 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1520 1470 0 0 {name=l_XM112_D lab=n2}
C {lab_pin.sym} 1480 1500 0 0 {name=l_XM112_G lab=om_p}
C {lab_pin.sym} 1520 1530 0 0 {name=l_XM112_S lab=vss}
C {lab_pin.sym} 1520 1500 0 0 {name=l_XM112_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=M113 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 20 1720 0 0 {name=l_XM113_D lab=n2}
C {lab_pin.sym} -20 1750 0 0 {name=l_XM113_G lab=om_p}
C {lab_pin.sym} 20 1780 0 0 {name=l_XM113_S lab=vss}
C {lab_pin.sym} 20 1750 0 0 {name=l_XM113_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1750 0 0 {name=M114 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 520 1720 0 0 {name=l_XM114_D lab=n2}
C {lab_pin.sym} 480 1750 0 0 {name=l_XM114_G lab=om_p}
C {lab_pin.sym} 520 1780 0 0 {name=l_XM114_S lab=vss}
C {lab_pin.sym} 520 1750 0 0 {name=l_XM114_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1750 0 0 {name=M115 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1020 1720 0 0 {name=l_XM115_D lab=n2}
C {lab_pin.sym} 980 1750 0 0 {name=l_XM115_G lab=om_p}
C {lab_pin.sym} 1020 1780 0 0 {name=l_XM115_S lab=vss}
C {lab_pin.sym} 1020 1750 0 0 {name=l_XM115_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1750 0 0 {name=M116 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1520 1720 0 0 {name=l_XM116_D lab=n2}
C {lab_pin.sym} 1480 1750 0 0 {name=l_XM116_G lab=om_p}
C {lab_pin.sym} 1520 1780 0 0 {name=l_XM116_S lab=vss}
C {lab_pin.sym} 1520 1750 0 0 {name=l_XM116_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M117 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 20 1970 0 0 {name=l_XM117_D lab=n2}
C {lab_pin.sym} -20 2000 0 0 {name=l_XM117_G lab=om_p}
C {lab_pin.sym} 20 2030 0 0 {name=l_XM117_S lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l_XM117_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2000 0 0 {name=M118 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 520 1970 0 0 {name=l_XM118_D lab=n2}
C {lab_pin.sym} 480 2000 0 0 {name=l_XM118_G lab=om_p}
C {lab_pin.sym} 520 2030 0 0 {name=l_XM118_S lab=vss}
C {lab_pin.sym} 520 2000 0 0 {name=l_XM118_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2000 0 0 {name=M119 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1020 1970 0 0 {name=l_XM119_D lab=n2}
C {lab_pin.sym} 980 2000 0 0 {name=l_XM119_G lab=om_p}
C {lab_pin.sym} 1020 2030 0 0 {name=l_XM119_S lab=vss}
C {lab_pin.sym} 1020 2000 0 0 {name=l_XM119_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=M120 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1520 1970 0 0 {name=l_XM120_D lab=n2}
C {lab_pin.sym} 1480 2000 0 0 {name=l_XM120_G lab=om_p}
C {lab_pin.sym} 1520 2030 0 0 {name=l_XM120_S lab=vss}
C {lab_pin.sym} 1520 2000 0 0 {name=l_XM120_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2250 0 0 {name=M121 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 20 2220 0 0 {name=l_XM121_D lab=n2}
C {lab_pin.sym} -20 2250 0 0 {name=l_XM121_G lab=om_p}
C {lab_pin.sym} 20 2280 0 0 {name=l_XM121_S lab=vss}
C {lab_pin.sym} 20 2250 0 0 {name=l_XM121_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2250 0 0 {name=M122 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 520 2220 0 0 {name=l_XM122_D lab=n2}
C {lab_pin.sym} 480 2250 0 0 {name=l_XM122_G lab=om_p}
C {lab_pin.sym} 520 2280 0 0 {name=l_XM122_S lab=vss}
C {lab_pin.sym} 520 2250 0 0 {name=l_XM122_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2250 0 0 {name=M123 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1020 2220 0 0 {name=l_XM123_D lab=n2}
C {lab_pin.sym} 980 2250 0 0 {name=l_XM123_G lab=om_p}
C {lab_pin.sym} 1020 2280 0 0 {name=l_XM123_S lab=vss}
C {lab_pin.sym} 1020 2250 0 0 {name=l_XM123_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2250 0 0 {name=M124 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1520 2220 0 0 {name=l_XM124_D lab=n2}
C {lab_pin.sym} 1480 2250 0 0 {name=l_XM124_G lab=om_p}
C {lab_pin.sym} 1520 2280 0 0 {name=l_XM124_S lab=vss}
C {lab_pin.sym} 1520 2250 0 0 {name=l_XM124_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=M125 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 20 2470 0 0 {name=l_XM125_D lab=n2}
C {lab_pin.sym} -20 2500 0 0 {name=l_XM125_G lab=om_p}
C {lab_pin.sym} 20 2530 0 0 {name=l_XM125_S lab=vss}
C {lab_pin.sym} 20 2500 0 0 {name=l_XM125_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2500 0 0 {name=M126 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 520 2470 0 0 {name=l_XM126_D lab=n2}
C {lab_pin.sym} 480 2500 0 0 {name=l_XM126_G lab=om_p}
C {lab_pin.sym} 520 2530 0 0 {name=l_XM126_S lab=vss}
C {lab_pin.sym} 520 2500 0 0 {name=l_XM126_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2500 0 0 {name=M127 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1020 2470 0 0 {name=l_XM127_D lab=n2}
C {lab_pin.sym} 980 2500 0 0 {name=l_XM127_G lab=om_p}
C {lab_pin.sym} 1020 2530 0 0 {name=l_XM127_S lab=vss}
C {lab_pin.sym} 1020 2500 0 0 {name=l_XM127_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2500 0 0 {name=M128 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1520 2470 0 0 {name=l_XM128_D lab=n2}
C {lab_pin.sym} 1480 2500 0 0 {name=l_XM128_G lab=om_p}
C {lab_pin.sym} 1520 2530 0 0 {name=l_XM128_S lab=vss}
C {lab_pin.sym} 1520 2500 0 0 {name=l_XM128_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2750 0 0 {name=M129 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 20 2720 0 0 {name=l_XM129_D lab=n2}
C {lab_pin.sym} -20 2750 0 0 {name=l_XM129_G lab=om_p}
C {lab_pin.sym} 20 2780 0 0 {name=l_XM129_S lab=vss}
C {lab_pin.sym} 20 2750 0 0 {name=l_XM129_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2750 0 0 {name=M130 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 520 2720 0 0 {name=l_XM130_D lab=n2}
C {lab_pin.sym} 480 2750 0 0 {name=l_XM130_G lab=om_p}
C {lab_pin.sym} 520 2780 0 0 {name=l_XM130_S lab=vss}
C {lab_pin.sym} 520 2750 0 0 {name=l_XM130_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2750 0 0 {name=M131 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1020 2720 0 0 {name=l_XM131_D lab=n2}
C {lab_pin.sym} 980 2750 0 0 {name=l_XM131_G lab=om_p}
C {lab_pin.sym} 1020 2780 0 0 {name=l_XM131_S lab=vss}
C {lab_pin.sym} 1020 2750 0 0 {name=l_XM131_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2750 0 0 {name=M200 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1520 2720 0 0 {name=l_XM200_D lab=iout}
C {lab_pin.sym} 1480 2750 0 0 {name=l_XM200_G lab=ibn}
C {lab_pin.sym} 1520 2780 0 0 {name=l_XM200_S lab=n2}
C {lab_pin.sym} 1520 2750 0 0 {name=l_XM200_B lab=vss}
T {32 units as XM7} 1560 2730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=M201 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 20 2970 0 0 {name=l_XM201_D lab=iout}
C {lab_pin.sym} -20 3000 0 0 {name=l_XM201_G lab=ibn}
C {lab_pin.sym} 20 3030 0 0 {name=l_XM201_S lab=n2}
C {lab_pin.sym} 20 3000 0 0 {name=l_XM201_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 3000 0 0 {name=M202 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 520 2970 0 0 {name=l_XM202_D lab=iout}
C {lab_pin.sym} 480 3000 0 0 {name=l_XM202_G lab=ibn}
C {lab_pin.sym} 520 3030 0 0 {name=l_XM202_S lab=n2}
C {lab_pin.sym} 520 3000 0 0 {name=l_XM202_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3000 0 0 {name=M203 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1020 2970 0 0 {name=l_XM203_D lab=iout}
C {lab_pin.sym} 980 3000 0 0 {name=l_XM203_G lab=ibn}
C {lab_pin.sym} 1020 3030 0 0 {name=l_XM203_S lab=n2}
C {lab_pin.sym} 1020 3000 0 0 {name=l_XM203_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3000 0 0 {name=M204 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1520 2970 0 0 {name=l_XM204_D lab=iout}
C {lab_pin.sym} 1480 3000 0 0 {name=l_XM204_G lab=ibn}
C {lab_pin.sym} 1520 3030 0 0 {name=l_XM204_S lab=n2}
C {lab_pin.sym} 1520 3000 0 0 {name=l_XM204_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3250 0 0 {name=M205 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 20 3220 0 0 {name=l_XM205_D lab=iout}
C {lab_pin.sym} -20 3250 0 0 {name=l_XM205_G lab=ibn}
C {lab_pin.sym} 20 3280 0 0 {name=l_XM205_S lab=n2}
C {lab_pin.sym} 20 3250 0 0 {name=l_XM205_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 3250 0 0 {name=M206 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 520 3220 0 0 {name=l_XM206_D lab=iout}
C {lab_pin.sym} 480 3250 0 0 {name=l_XM206_G lab=ibn}
C {lab_pin.sym} 520 3280 0 0 {name=l_XM206_S lab=n2}
C {lab_pin.sym} 520 3250 0 0 {name=l_XM206_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3250 0 0 {name=M207 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1020 3220 0 0 {name=l_XM207_D lab=iout}
C {lab_pin.sym} 980 3250 0 0 {name=l_XM207_G lab=ibn}
C {lab_pin.sym} 1020 3280 0 0 {name=l_XM207_S lab=n2}
C {lab_pin.sym} 1020 3250 0 0 {name=l_XM207_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3250 0 0 {name=M208 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1520 3220 0 0 {name=l_XM208_D lab=iout}
C {lab_pin.sym} 1480 3250 0 0 {name=l_XM208_G lab=ibn}
C {lab_pin.sym} 1520 3280 0 0 {name=l_XM208_S lab=n2}
C {lab_pin.sym} 1520 3250 0 0 {name=l_XM208_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3500 0 0 {name=M209 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 20 3470 0 0 {name=l_XM209_D lab=iout}
C {lab_pin.sym} -20 3500 0 0 {name=l_XM209_G lab=ibn}
C {lab_pin.sym} 20 3530 0 0 {name=l_XM209_S lab=n2}
C {lab_pin.sym} 20 3500 0 0 {name=l_XM209_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 3500 0 0 {name=M210 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 520 3470 0 0 {name=l_XM210_D lab=iout}
C {lab_pin.sym} 480 3500 0 0 {name=l_XM210_G lab=ibn}
C {lab_pin.sym} 520 3530 0 0 {name=l_XM210_S lab=n2}
C {lab_pin.sym} 520 3500 0 0 {name=l_XM210_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3500 0 0 {name=M211 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1020 3470 0 0 {name=l_XM211_D lab=iout}
C {lab_pin.sym} 980 3500 0 0 {name=l_XM211_G lab=ibn}
C {lab_pin.sym} 1020 3530 0 0 {name=l_XM211_S lab=n2}
C {lab_pin.sym} 1020 3500 0 0 {name=l_XM211_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3500 0 0 {name=M212 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1520 3470 0 0 {name=l_XM212_D lab=iout}
C {lab_pin.sym} 1480 3500 0 0 {name=l_XM212_G lab=ibn}
C {lab_pin.sym} 1520 3530 0 0 {name=l_XM212_S lab=n2}
C {lab_pin.sym} 1520 3500 0 0 {name=l_XM212_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3750 0 0 {name=M213 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 20 3720 0 0 {name=l_XM213_D lab=iout}
C {lab_pin.sym} -20 3750 0 0 {name=l_XM213_G lab=ibn}
C {lab_pin.sym} 20 3780 0 0 {name=l_XM213_S lab=n2}
C {lab_pin.sym} 20 3750 0 0 {name=l_XM213_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 3750 0 0 {name=M214 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 520 3720 0 0 {name=l_XM214_D lab=iout}
C {lab_pin.sym} 480 3750 0 0 {name=l_XM214_G lab=ibn}
C {lab_pin.sym} 520 3780 0 0 {name=l_XM214_S lab=n2}
C {lab_pin.sym} 520 3750 0 0 {name=l_XM214_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3750 0 0 {name=M215 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1020 3720 0 0 {name=l_XM215_D lab=iout}
C {lab_pin.sym} 980 3750 0 0 {name=l_XM215_G lab=ibn}
C {lab_pin.sym} 1020 3780 0 0 {name=l_XM215_S lab=n2}
C {lab_pin.sym} 1020 3750 0 0 {name=l_XM215_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3750 0 0 {name=M216 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1520 3720 0 0 {name=l_XM216_D lab=iout}
C {lab_pin.sym} 1480 3750 0 0 {name=l_XM216_G lab=ibn}
C {lab_pin.sym} 1520 3780 0 0 {name=l_XM216_S lab=n2}
C {lab_pin.sym} 1520 3750 0 0 {name=l_XM216_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 4000 0 0 {name=M217 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 20 3970 0 0 {name=l_XM217_D lab=iout}
C {lab_pin.sym} -20 4000 0 0 {name=l_XM217_G lab=ibn}
C {lab_pin.sym} 20 4030 0 0 {name=l_XM217_S lab=n2}
C {lab_pin.sym} 20 4000 0 0 {name=l_XM217_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 4000 0 0 {name=M218 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 520 3970 0 0 {name=l_XM218_D lab=iout}
C {lab_pin.sym} 480 4000 0 0 {name=l_XM218_G lab=ibn}
C {lab_pin.sym} 520 4030 0 0 {name=l_XM218_S lab=n2}
C {lab_pin.sym} 520 4000 0 0 {name=l_XM218_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4000 0 0 {name=M219 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1020 3970 0 0 {name=l_XM219_D lab=iout}
C {lab_pin.sym} 980 4000 0 0 {name=l_XM219_G lab=ibn}
C {lab_pin.sym} 1020 4030 0 0 {name=l_XM219_S lab=n2}
C {lab_pin.sym} 1020 4000 0 0 {name=l_XM219_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 4000 0 0 {name=M220 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1520 3970 0 0 {name=l_XM220_D lab=iout}
C {lab_pin.sym} 1480 4000 0 0 {name=l_XM220_G lab=ibn}
C {lab_pin.sym} 1520 4030 0 0 {name=l_XM220_S lab=n2}
C {lab_pin.sym} 1520 4000 0 0 {name=l_XM220_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 4250 0 0 {name=M221 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 20 4220 0 0 {name=l_XM221_D lab=iout}
C {lab_pin.sym} -20 4250 0 0 {name=l_XM221_G lab=ibn}
C {lab_pin.sym} 20 4280 0 0 {name=l_XM221_S lab=n2}
C {lab_pin.sym} 20 4250 0 0 {name=l_XM221_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 4250 0 0 {name=M222 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 520 4220 0 0 {name=l_XM222_D lab=iout}
C {lab_pin.sym} 480 4250 0 0 {name=l_XM222_G lab=ibn}
C {lab_pin.sym} 520 4280 0 0 {name=l_XM222_S lab=n2}
C {lab_pin.sym} 520 4250 0 0 {name=l_XM222_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4250 0 0 {name=M223 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1020 4220 0 0 {name=l_XM223_D lab=iout}
C {lab_pin.sym} 980 4250 0 0 {name=l_XM223_G lab=ibn}
C {lab_pin.sym} 1020 4280 0 0 {name=l_XM223_S lab=n2}
C {lab_pin.sym} 1020 4250 0 0 {name=l_XM223_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 4250 0 0 {name=M224 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1520 4220 0 0 {name=l_XM224_D lab=iout}
C {lab_pin.sym} 1480 4250 0 0 {name=l_XM224_G lab=ibn}
C {lab_pin.sym} 1520 4280 0 0 {name=l_XM224_S lab=n2}
C {lab_pin.sym} 1520 4250 0 0 {name=l_XM224_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 4500 0 0 {name=M225 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 20 4470 0 0 {name=l_XM225_D lab=iout}
C {lab_pin.sym} -20 4500 0 0 {name=l_XM225_G lab=ibn}
C {lab_pin.sym} 20 4530 0 0 {name=l_XM225_S lab=n2}
C {lab_pin.sym} 20 4500 0 0 {name=l_XM225_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 4500 0 0 {name=M226 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 520 4470 0 0 {name=l_XM226_D lab=iout}
C {lab_pin.sym} 480 4500 0 0 {name=l_XM226_G lab=ibn}
C {lab_pin.sym} 520 4530 0 0 {name=l_XM226_S lab=n2}
C {lab_pin.sym} 520 4500 0 0 {name=l_XM226_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4500 0 0 {name=M227 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1020 4470 0 0 {name=l_XM227_D lab=iout}
C {lab_pin.sym} 980 4500 0 0 {name=l_XM227_G lab=ibn}
C {lab_pin.sym} 1020 4530 0 0 {name=l_XM227_S lab=n2}
C {lab_pin.sym} 1020 4500 0 0 {name=l_XM227_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 4500 0 0 {name=M228 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1520 4470 0 0 {name=l_XM228_D lab=iout}
C {lab_pin.sym} 1480 4500 0 0 {name=l_XM228_G lab=ibn}
C {lab_pin.sym} 1520 4530 0 0 {name=l_XM228_S lab=n2}
C {lab_pin.sym} 1520 4500 0 0 {name=l_XM228_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 4750 0 0 {name=M229 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 20 4720 0 0 {name=l_XM229_D lab=iout}
C {lab_pin.sym} -20 4750 0 0 {name=l_XM229_G lab=ibn}
C {lab_pin.sym} 20 4780 0 0 {name=l_XM229_S lab=n2}
C {lab_pin.sym} 20 4750 0 0 {name=l_XM229_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 4750 0 0 {name=M230 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 520 4720 0 0 {name=l_XM230_D lab=iout}
C {lab_pin.sym} 480 4750 0 0 {name=l_XM230_G lab=ibn}
C {lab_pin.sym} 520 4780 0 0 {name=l_XM230_S lab=n2}
C {lab_pin.sym} 520 4750 0 0 {name=l_XM230_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4750 0 0 {name=M231 model=nfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1020 4720 0 0 {name=l_XM231_D lab=iout}
C {lab_pin.sym} 980 4750 0 0 {name=l_XM231_G lab=ibn}
C {lab_pin.sym} 1020 4780 0 0 {name=l_XM231_S lab=n2}
C {lab_pin.sym} 1020 4750 0 0 {name=l_XM231_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 4750 0 0 {name=M300 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 1520 4780 0 0 {name=l_XM300_D lab=p2}
C {lab_pin.sym} 1480 4750 0 0 {name=l_XM300_G lab=om_n}
C {lab_pin.sym} 1520 4720 0 0 {name=l_XM300_S lab=vdda}
C {lab_pin.sym} 1520 4750 0 0 {name=l_XM300_B lab=vdda}
T {32 units as XM10} 1560 4730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5000 0 0 {name=M301 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 20 5030 0 0 {name=l_XM301_D lab=p2}
C {lab_pin.sym} -20 5000 0 0 {name=l_XM301_G lab=om_n}
C {lab_pin.sym} 20 4970 0 0 {name=l_XM301_S lab=vdda}
C {lab_pin.sym} 20 5000 0 0 {name=l_XM301_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 5000 0 0 {name=M302 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 520 5030 0 0 {name=l_XM302_D lab=p2}
C {lab_pin.sym} 480 5000 0 0 {name=l_XM302_G lab=om_n}
C {lab_pin.sym} 520 4970 0 0 {name=l_XM302_S lab=vdda}
C {lab_pin.sym} 520 5000 0 0 {name=l_XM302_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 5000 0 0 {name=M303 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 1020 5030 0 0 {name=l_XM303_D lab=p2}
C {lab_pin.sym} 980 5000 0 0 {name=l_XM303_G lab=om_n}
C {lab_pin.sym} 1020 4970 0 0 {name=l_XM303_S lab=vdda}
C {lab_pin.sym} 1020 5000 0 0 {name=l_XM303_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 5000 0 0 {name=M304 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 1520 5030 0 0 {name=l_XM304_D lab=p2}
C {lab_pin.sym} 1480 5000 0 0 {name=l_XM304_G lab=om_n}
C {lab_pin.sym} 1520 4970 0 0 {name=l_XM304_S lab=vdda}
C {lab_pin.sym} 1520 5000 0 0 {name=l_XM304_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5250 0 0 {name=M305 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 20 5280 0 0 {name=l_XM305_D lab=p2}
C {lab_pin.sym} -20 5250 0 0 {name=l_XM305_G lab=om_n}
C {lab_pin.sym} 20 5220 0 0 {name=l_XM305_S lab=vdda}
C {lab_pin.sym} 20 5250 0 0 {name=l_XM305_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 5250 0 0 {name=M306 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 520 5280 0 0 {name=l_XM306_D lab=p2}
C {lab_pin.sym} 480 5250 0 0 {name=l_XM306_G lab=om_n}
C {lab_pin.sym} 520 5220 0 0 {name=l_XM306_S lab=vdda}
C {lab_pin.sym} 520 5250 0 0 {name=l_XM306_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 5250 0 0 {name=M307 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 1020 5280 0 0 {name=l_XM307_D lab=p2}
C {lab_pin.sym} 980 5250 0 0 {name=l_XM307_G lab=om_n}
C {lab_pin.sym} 1020 5220 0 0 {name=l_XM307_S lab=vdda}
C {lab_pin.sym} 1020 5250 0 0 {name=l_XM307_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 5250 0 0 {name=M308 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 1520 5280 0 0 {name=l_XM308_D lab=p2}
C {lab_pin.sym} 1480 5250 0 0 {name=l_XM308_G lab=om_n}
C {lab_pin.sym} 1520 5220 0 0 {name=l_XM308_S lab=vdda}
C {lab_pin.sym} 1520 5250 0 0 {name=l_XM308_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5500 0 0 {name=M309 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 20 5530 0 0 {name=l_XM309_D lab=p2}
C {lab_pin.sym} -20 5500 0 0 {name=l_XM309_G lab=om_n}
C {lab_pin.sym} 20 5470 0 0 {name=l_XM309_S lab=vdda}
C {lab_pin.sym} 20 5500 0 0 {name=l_XM309_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 5500 0 0 {name=M310 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 520 5530 0 0 {name=l_XM310_D lab=p2}
C {lab_pin.sym} 480 5500 0 0 {name=l_XM310_G lab=om_n}
C {lab_pin.sym} 520 5470 0 0 {name=l_XM310_S lab=vdda}
C {lab_pin.sym} 520 5500 0 0 {name=l_XM310_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 5500 0 0 {name=M311 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 1020 5530 0 0 {name=l_XM311_D lab=p2}
C {lab_pin.sym} 980 5500 0 0 {name=l_XM311_G lab=om_n}
C {lab_pin.sym} 1020 5470 0 0 {name=l_XM311_S lab=vdda}
C {lab_pin.sym} 1020 5500 0 0 {name=l_XM311_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 5500 0 0 {name=M312 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 1520 5530 0 0 {name=l_XM312_D lab=p2}
C {lab_pin.sym} 1480 5500 0 0 {name=l_XM312_G lab=om_n}
C {lab_pin.sym} 1520 5470 0 0 {name=l_XM312_S lab=vdda}
C {lab_pin.sym} 1520 5500 0 0 {name=l_XM312_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5750 0 0 {name=M313 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 20 5780 0 0 {name=l_XM313_D lab=p2}
C {lab_pin.sym} -20 5750 0 0 {name=l_XM313_G lab=om_n}
C {lab_pin.sym} 20 5720 0 0 {name=l_XM313_S lab=vdda}
C {lab_pin.sym} 20 5750 0 0 {name=l_XM313_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 5750 0 0 {name=M314 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 520 5780 0 0 {name=l_XM314_D lab=p2}
C {lab_pin.sym} 480 5750 0 0 {name=l_XM314_G lab=om_n}
C {lab_pin.sym} 520 5720 0 0 {name=l_XM314_S lab=vdda}
C {lab_pin.sym} 520 5750 0 0 {name=l_XM314_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 5750 0 0 {name=M315 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 1020 5780 0 0 {name=l_XM315_D lab=p2}
C {lab_pin.sym} 980 5750 0 0 {name=l_XM315_G lab=om_n}
C {lab_pin.sym} 1020 5720 0 0 {name=l_XM315_S lab=vdda}
C {lab_pin.sym} 1020 5750 0 0 {name=l_XM315_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 5750 0 0 {name=M316 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 1520 5780 0 0 {name=l_XM316_D lab=p2}
C {lab_pin.sym} 1480 5750 0 0 {name=l_XM316_G lab=om_n}
C {lab_pin.sym} 1520 5720 0 0 {name=l_XM316_S lab=vdda}
C {lab_pin.sym} 1520 5750 0 0 {name=l_XM316_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 6000 0 0 {name=M317 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 20 6030 0 0 {name=l_XM317_D lab=p2}
C {lab_pin.sym} -20 6000 0 0 {name=l_XM317_G lab=om_n}
C {lab_pin.sym} 20 5970 0 0 {name=l_XM317_S lab=vdda}
C {lab_pin.sym} 20 6000 0 0 {name=l_XM317_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 6000 0 0 {name=M318 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 520 6030 0 0 {name=l_XM318_D lab=p2}
C {lab_pin.sym} 480 6000 0 0 {name=l_XM318_G lab=om_n}
C {lab_pin.sym} 520 5970 0 0 {name=l_XM318_S lab=vdda}
C {lab_pin.sym} 520 6000 0 0 {name=l_XM318_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 6000 0 0 {name=M319 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 1020 6030 0 0 {name=l_XM319_D lab=p2}
C {lab_pin.sym} 980 6000 0 0 {name=l_XM319_G lab=om_n}
C {lab_pin.sym} 1020 5970 0 0 {name=l_XM319_S lab=vdda}
C {lab_pin.sym} 1020 6000 0 0 {name=l_XM319_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 6000 0 0 {name=M320 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 1520 6030 0 0 {name=l_XM320_D lab=p2}
C {lab_pin.sym} 1480 6000 0 0 {name=l_XM320_G lab=om_n}
C {lab_pin.sym} 1520 5970 0 0 {name=l_XM320_S lab=vdda}
C {lab_pin.sym} 1520 6000 0 0 {name=l_XM320_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 6250 0 0 {name=M321 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 20 6280 0 0 {name=l_XM321_D lab=p2}
C {lab_pin.sym} -20 6250 0 0 {name=l_XM321_G lab=om_n}
C {lab_pin.sym} 20 6220 0 0 {name=l_XM321_S lab=vdda}
C {lab_pin.sym} 20 6250 0 0 {name=l_XM321_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 6250 0 0 {name=M322 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 520 6280 0 0 {name=l_XM322_D lab=p2}
C {lab_pin.sym} 480 6250 0 0 {name=l_XM322_G lab=om_n}
C {lab_pin.sym} 520 6220 0 0 {name=l_XM322_S lab=vdda}
C {lab_pin.sym} 520 6250 0 0 {name=l_XM322_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 6250 0 0 {name=M323 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 1020 6280 0 0 {name=l_XM323_D lab=p2}
C {lab_pin.sym} 980 6250 0 0 {name=l_XM323_G lab=om_n}
C {lab_pin.sym} 1020 6220 0 0 {name=l_XM323_S lab=vdda}
C {lab_pin.sym} 1020 6250 0 0 {name=l_XM323_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 6250 0 0 {name=M324 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 1520 6280 0 0 {name=l_XM324_D lab=p2}
C {lab_pin.sym} 1480 6250 0 0 {name=l_XM324_G lab=om_n}
C {lab_pin.sym} 1520 6220 0 0 {name=l_XM324_S lab=vdda}
C {lab_pin.sym} 1520 6250 0 0 {name=l_XM324_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 6500 0 0 {name=M325 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 20 6530 0 0 {name=l_XM325_D lab=p2}
C {lab_pin.sym} -20 6500 0 0 {name=l_XM325_G lab=om_n}
C {lab_pin.sym} 20 6470 0 0 {name=l_XM325_S lab=vdda}
C {lab_pin.sym} 20 6500 0 0 {name=l_XM325_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 6500 0 0 {name=M326 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 520 6530 0 0 {name=l_XM326_D lab=p2}
C {lab_pin.sym} 480 6500 0 0 {name=l_XM326_G lab=om_n}
C {lab_pin.sym} 520 6470 0 0 {name=l_XM326_S lab=vdda}
C {lab_pin.sym} 520 6500 0 0 {name=l_XM326_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 6500 0 0 {name=M327 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 1020 6530 0 0 {name=l_XM327_D lab=p2}
C {lab_pin.sym} 980 6500 0 0 {name=l_XM327_G lab=om_n}
C {lab_pin.sym} 1020 6470 0 0 {name=l_XM327_S lab=vdda}
C {lab_pin.sym} 1020 6500 0 0 {name=l_XM327_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 6500 0 0 {name=M328 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 1520 6530 0 0 {name=l_XM328_D lab=p2}
C {lab_pin.sym} 1480 6500 0 0 {name=l_XM328_G lab=om_n}
C {lab_pin.sym} 1520 6470 0 0 {name=l_XM328_S lab=vdda}
C {lab_pin.sym} 1520 6500 0 0 {name=l_XM328_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 6750 0 0 {name=M329 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 20 6780 0 0 {name=l_XM329_D lab=p2}
C {lab_pin.sym} -20 6750 0 0 {name=l_XM329_G lab=om_n}
C {lab_pin.sym} 20 6720 0 0 {name=l_XM329_S lab=vdda}
C {lab_pin.sym} 20 6750 0 0 {name=l_XM329_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 6750 0 0 {name=M330 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 520 6780 0 0 {name=l_XM330_D lab=p2}
C {lab_pin.sym} 480 6750 0 0 {name=l_XM330_G lab=om_n}
C {lab_pin.sym} 520 6720 0 0 {name=l_XM330_S lab=vdda}
C {lab_pin.sym} 520 6750 0 0 {name=l_XM330_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 6750 0 0 {name=M331 model=pfet_01v8_lvt spiceprefix=X W=8 L=2 nf=1}
C {lab_pin.sym} 1020 6780 0 0 {name=l_XM331_D lab=p2}
C {lab_pin.sym} 980 6750 0 0 {name=l_XM331_G lab=om_n}
C {lab_pin.sym} 1020 6720 0 0 {name=l_XM331_S lab=vdda}
C {lab_pin.sym} 1020 6750 0 0 {name=l_XM331_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 6750 0 0 {name=M400 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1520 6780 0 0 {name=l_XM400_D lab=iout}
C {lab_pin.sym} 1480 6750 0 0 {name=l_XM400_G lab=vcp}
C {lab_pin.sym} 1520 6720 0 0 {name=l_XM400_S lab=p2}
C {lab_pin.sym} 1520 6750 0 0 {name=l_XM400_B lab=vdda}
T {32 units as XM11} 1560 6730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 7000 0 0 {name=M401 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 20 7030 0 0 {name=l_XM401_D lab=iout}
C {lab_pin.sym} -20 7000 0 0 {name=l_XM401_G lab=vcp}
C {lab_pin.sym} 20 6970 0 0 {name=l_XM401_S lab=p2}
C {lab_pin.sym} 20 7000 0 0 {name=l_XM401_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 7000 0 0 {name=M402 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 520 7030 0 0 {name=l_XM402_D lab=iout}
C {lab_pin.sym} 480 7000 0 0 {name=l_XM402_G lab=vcp}
C {lab_pin.sym} 520 6970 0 0 {name=l_XM402_S lab=p2}
C {lab_pin.sym} 520 7000 0 0 {name=l_XM402_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 7000 0 0 {name=M403 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1020 7030 0 0 {name=l_XM403_D lab=iout}
C {lab_pin.sym} 980 7000 0 0 {name=l_XM403_G lab=vcp}
C {lab_pin.sym} 1020 6970 0 0 {name=l_XM403_S lab=p2}
C {lab_pin.sym} 1020 7000 0 0 {name=l_XM403_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 7000 0 0 {name=M404 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1520 7030 0 0 {name=l_XM404_D lab=iout}
C {lab_pin.sym} 1480 7000 0 0 {name=l_XM404_G lab=vcp}
C {lab_pin.sym} 1520 6970 0 0 {name=l_XM404_S lab=p2}
C {lab_pin.sym} 1520 7000 0 0 {name=l_XM404_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 7250 0 0 {name=M405 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 20 7280 0 0 {name=l_XM405_D lab=iout}
C {lab_pin.sym} -20 7250 0 0 {name=l_XM405_G lab=vcp}
C {lab_pin.sym} 20 7220 0 0 {name=l_XM405_S lab=p2}
C {lab_pin.sym} 20 7250 0 0 {name=l_XM405_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 7250 0 0 {name=M406 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 520 7280 0 0 {name=l_XM406_D lab=iout}
C {lab_pin.sym} 480 7250 0 0 {name=l_XM406_G lab=vcp}
C {lab_pin.sym} 520 7220 0 0 {name=l_XM406_S lab=p2}
C {lab_pin.sym} 520 7250 0 0 {name=l_XM406_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 7250 0 0 {name=M407 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1020 7280 0 0 {name=l_XM407_D lab=iout}
C {lab_pin.sym} 980 7250 0 0 {name=l_XM407_G lab=vcp}
C {lab_pin.sym} 1020 7220 0 0 {name=l_XM407_S lab=p2}
C {lab_pin.sym} 1020 7250 0 0 {name=l_XM407_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 7250 0 0 {name=M408 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1520 7280 0 0 {name=l_XM408_D lab=iout}
C {lab_pin.sym} 1480 7250 0 0 {name=l_XM408_G lab=vcp}
C {lab_pin.sym} 1520 7220 0 0 {name=l_XM408_S lab=p2}
C {lab_pin.sym} 1520 7250 0 0 {name=l_XM408_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 7500 0 0 {name=M409 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 20 7530 0 0 {name=l_XM409_D lab=iout}
C {lab_pin.sym} -20 7500 0 0 {name=l_XM409_G lab=vcp}
C {lab_pin.sym} 20 7470 0 0 {name=l_XM409_S lab=p2}
C {lab_pin.sym} 20 7500 0 0 {name=l_XM409_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 7500 0 0 {name=M410 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 520 7530 0 0 {name=l_XM410_D lab=iout}
C {lab_pin.sym} 480 7500 0 0 {name=l_XM410_G lab=vcp}
C {lab_pin.sym} 520 7470 0 0 {name=l_XM410_S lab=p2}
C {lab_pin.sym} 520 7500 0 0 {name=l_XM410_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 7500 0 0 {name=M411 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1020 7530 0 0 {name=l_XM411_D lab=iout}
C {lab_pin.sym} 980 7500 0 0 {name=l_XM411_G lab=vcp}
C {lab_pin.sym} 1020 7470 0 0 {name=l_XM411_S lab=p2}
C {lab_pin.sym} 1020 7500 0 0 {name=l_XM411_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 7500 0 0 {name=M412 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1520 7530 0 0 {name=l_XM412_D lab=iout}
C {lab_pin.sym} 1480 7500 0 0 {name=l_XM412_G lab=vcp}
C {lab_pin.sym} 1520 7470 0 0 {name=l_XM412_S lab=p2}
C {lab_pin.sym} 1520 7500 0 0 {name=l_XM412_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 7750 0 0 {name=M413 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 20 7780 0 0 {name=l_XM413_D lab=iout}
C {lab_pin.sym} -20 7750 0 0 {name=l_XM413_G lab=vcp}
C {lab_pin.sym} 20 7720 0 0 {name=l_XM413_S lab=p2}
C {lab_pin.sym} 20 7750 0 0 {name=l_XM413_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 7750 0 0 {name=M414 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 520 7780 0 0 {name=l_XM414_D lab=iout}
C {lab_pin.sym} 480 7750 0 0 {name=l_XM414_G lab=vcp}
C {lab_pin.sym} 520 7720 0 0 {name=l_XM414_S lab=p2}
C {lab_pin.sym} 520 7750 0 0 {name=l_XM414_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 7750 0 0 {name=M415 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1020 7780 0 0 {name=l_XM415_D lab=iout}
C {lab_pin.sym} 980 7750 0 0 {name=l_XM415_G lab=vcp}
C {lab_pin.sym} 1020 7720 0 0 {name=l_XM415_S lab=p2}
C {lab_pin.sym} 1020 7750 0 0 {name=l_XM415_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 7750 0 0 {name=M416 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1520 7780 0 0 {name=l_XM416_D lab=iout}
C {lab_pin.sym} 1480 7750 0 0 {name=l_XM416_G lab=vcp}
C {lab_pin.sym} 1520 7720 0 0 {name=l_XM416_S lab=p2}
C {lab_pin.sym} 1520 7750 0 0 {name=l_XM416_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 8000 0 0 {name=M417 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 20 8030 0 0 {name=l_XM417_D lab=iout}
C {lab_pin.sym} -20 8000 0 0 {name=l_XM417_G lab=vcp}
C {lab_pin.sym} 20 7970 0 0 {name=l_XM417_S lab=p2}
C {lab_pin.sym} 20 8000 0 0 {name=l_XM417_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 8000 0 0 {name=M418 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 520 8030 0 0 {name=l_XM418_D lab=iout}
C {lab_pin.sym} 480 8000 0 0 {name=l_XM418_G lab=vcp}
C {lab_pin.sym} 520 7970 0 0 {name=l_XM418_S lab=p2}
C {lab_pin.sym} 520 8000 0 0 {name=l_XM418_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 8000 0 0 {name=M419 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1020 8030 0 0 {name=l_XM419_D lab=iout}
C {lab_pin.sym} 980 8000 0 0 {name=l_XM419_G lab=vcp}
C {lab_pin.sym} 1020 7970 0 0 {name=l_XM419_S lab=p2}
C {lab_pin.sym} 1020 8000 0 0 {name=l_XM419_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 8000 0 0 {name=M420 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1520 8030 0 0 {name=l_XM420_D lab=iout}
C {lab_pin.sym} 1480 8000 0 0 {name=l_XM420_G lab=vcp}
C {lab_pin.sym} 1520 7970 0 0 {name=l_XM420_S lab=p2}
C {lab_pin.sym} 1520 8000 0 0 {name=l_XM420_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 8250 0 0 {name=M421 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 20 8280 0 0 {name=l_XM421_D lab=iout}
C {lab_pin.sym} -20 8250 0 0 {name=l_XM421_G lab=vcp}
C {lab_pin.sym} 20 8220 0 0 {name=l_XM421_S lab=p2}
C {lab_pin.sym} 20 8250 0 0 {name=l_XM421_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 8250 0 0 {name=M422 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 520 8280 0 0 {name=l_XM422_D lab=iout}
C {lab_pin.sym} 480 8250 0 0 {name=l_XM422_G lab=vcp}
C {lab_pin.sym} 520 8220 0 0 {name=l_XM422_S lab=p2}
C {lab_pin.sym} 520 8250 0 0 {name=l_XM422_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 8250 0 0 {name=M423 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1020 8280 0 0 {name=l_XM423_D lab=iout}
C {lab_pin.sym} 980 8250 0 0 {name=l_XM423_G lab=vcp}
C {lab_pin.sym} 1020 8220 0 0 {name=l_XM423_S lab=p2}
C {lab_pin.sym} 1020 8250 0 0 {name=l_XM423_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 8250 0 0 {name=M424 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1520 8280 0 0 {name=l_XM424_D lab=iout}
C {lab_pin.sym} 1480 8250 0 0 {name=l_XM424_G lab=vcp}
C {lab_pin.sym} 1520 8220 0 0 {name=l_XM424_S lab=p2}
C {lab_pin.sym} 1520 8250 0 0 {name=l_XM424_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 8500 0 0 {name=M425 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 20 8530 0 0 {name=l_XM425_D lab=iout}
C {lab_pin.sym} -20 8500 0 0 {name=l_XM425_G lab=vcp}
C {lab_pin.sym} 20 8470 0 0 {name=l_XM425_S lab=p2}
C {lab_pin.sym} 20 8500 0 0 {name=l_XM425_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 8500 0 0 {name=M426 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 520 8530 0 0 {name=l_XM426_D lab=iout}
C {lab_pin.sym} 480 8500 0 0 {name=l_XM426_G lab=vcp}
C {lab_pin.sym} 520 8470 0 0 {name=l_XM426_S lab=p2}
C {lab_pin.sym} 520 8500 0 0 {name=l_XM426_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 8500 0 0 {name=M427 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1020 8530 0 0 {name=l_XM427_D lab=iout}
C {lab_pin.sym} 980 8500 0 0 {name=l_XM427_G lab=vcp}
C {lab_pin.sym} 1020 8470 0 0 {name=l_XM427_S lab=p2}
C {lab_pin.sym} 1020 8500 0 0 {name=l_XM427_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 8500 0 0 {name=M428 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1520 8530 0 0 {name=l_XM428_D lab=iout}
C {lab_pin.sym} 1480 8500 0 0 {name=l_XM428_G lab=vcp}
C {lab_pin.sym} 1520 8470 0 0 {name=l_XM428_S lab=p2}
C {lab_pin.sym} 1520 8500 0 0 {name=l_XM428_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 8750 0 0 {name=M429 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 20 8780 0 0 {name=l_XM429_D lab=iout}
C {lab_pin.sym} -20 8750 0 0 {name=l_XM429_G lab=vcp}
C {lab_pin.sym} 20 8720 0 0 {name=l_XM429_S lab=p2}
C {lab_pin.sym} 20 8750 0 0 {name=l_XM429_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 8750 0 0 {name=M430 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 520 8780 0 0 {name=l_XM430_D lab=iout}
C {lab_pin.sym} 480 8750 0 0 {name=l_XM430_G lab=vcp}
C {lab_pin.sym} 520 8720 0 0 {name=l_XM430_S lab=p2}
C {lab_pin.sym} 520 8750 0 0 {name=l_XM430_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 8750 0 0 {name=M431 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1020 8780 0 0 {name=l_XM431_D lab=iout}
C {lab_pin.sym} 980 8750 0 0 {name=l_XM431_G lab=vcp}
C {lab_pin.sym} 1020 8720 0 0 {name=l_XM431_S lab=p2}
C {lab_pin.sym} 1020 8750 0 0 {name=l_XM431_B lab=vdda}
C {capa.sym} 1500 8750 0 0 {name=Cw1 value=20f}
C {lab_pin.sym} 1500 8720 0 0 {name=l_Cw1_p lab=om_p}
C {lab_pin.sym} 1500 8780 0 0 {name=l_Cw1_m lab=vss}
C {capa.sym} 0 9000 0 0 {name=Cw2 value=20f}
C {lab_pin.sym} 0 8970 0 0 {name=l_Cw2_p lab=om_n}
C {lab_pin.sym} 0 9030 0 0 {name=l_Cw2_m lab=vss}
C {capa.sym} 500 9000 0 0 {name=Cw3 value=20f}
C {lab_pin.sym} 500 8970 0 0 {name=l_Cw3_p lab=iout}
C {lab_pin.sym} 500 9030 0 0 {name=l_Cw3_m lab=vss}
C {capa.sym} 1000 9000 0 0 {name=Cw4 value=10f}
C {lab_pin.sym} 1000 8970 0 0 {name=l_Cw4_p lab=n2}
C {lab_pin.sym} 1000 9030 0 0 {name=l_Cw4_m lab=vss}
C {capa.sym} 1500 9000 0 0 {name=Cw5 value=10f}
C {lab_pin.sym} 1500 8970 0 0 {name=l_Cw5_p lab=p2}
C {lab_pin.sym} 1500 9030 0 0 {name=l_Cw5_m lab=vss}
C {capa.sym} 0 9250 0 0 {name=Cw6 value=5f}
C {lab_pin.sym} 0 9220 0 0 {name=l_Cw6_p lab=isense}
C {lab_pin.sym} 0 9280 0 0 {name=l_Cw6_m lab=vss}
C {capa.sym} 500 9250 0 0 {name=Cw7 value=10f}
C {lab_pin.sym} 500 9220 0 0 {name=l_Cw7_p lab=ibn}
C {lab_pin.sym} 500 9280 0 0 {name=l_Cw7_m lab=vss}
C {capa.sym} 1000 9250 0 0 {name=Cw8 value=10f}
C {lab_pin.sym} 1000 9220 0 0 {name=l_Cw8_p lab=vcp}
C {lab_pin.sym} 1000 9280 0 0 {name=l_Cw8_m lab=vss}
C {capa.sym} 1500 9250 0 0 {name=Cw9 value=2f}
C {lab_pin.sym} 1500 9220 0 0 {name=l_Cw9_p lab=x}
C {lab_pin.sym} 1500 9280 0 0 {name=l_Cw9_m lab=vss}
C {capa.sym} 0 9500 0 0 {name=Cw10 value=2f}
C {lab_pin.sym} 0 9470 0 0 {name=l_Cw10_p lab=n1}
C {lab_pin.sym} 0 9530 0 0 {name=l_Cw10_m lab=vss}
C {capa.sym} 500 9500 0 0 {name=Cw11 value=2f}
C {lab_pin.sym} 500 9470 0 0 {name=l_Cw11_p lab=n3}
C {lab_pin.sym} 500 9530 0 0 {name=l_Cw11_m lab=vss}
C {capa.sym} 1000 9500 0 0 {name=Cw12 value=2f}
C {lab_pin.sym} 1000 9470 0 0 {name=l_Cw12_p lab=p1}
C {lab_pin.sym} 1000 9530 0 0 {name=l_Cw12_m lab=vss}
C {capa.sym} 1500 9500 0 0 {name=Cw13 value=2f}
C {lab_pin.sym} 1500 9470 0 0 {name=l_Cw13_p lab=p3}
C {lab_pin.sym} 1500 9530 0 0 {name=l_Cw13_m lab=vss}
