v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agc: typed out by spice2sch.tcl from src/agc.cir} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 -100 0 0 {name=p_isense lab=isense}
C {iopin.sym} -300 -60 0 0 {name=p_vref lab=vref}
C {iopin.sym} -300 -20 0 0 {name=p_vq lab=vq}
C {iopin.sym} -300 20 0 0 {name=p_ibn lab=ibn}
C {iopin.sym} -300 60 0 0 {name=p_ibn_a1 lab=ibn_a1}
C {iopin.sym} -300 100 0 0 {name=p_amp_ok lab=amp_ok}
C {iopin.sym} -300 140 0 0 {name=p_kick lab=kick}
C {iopin.sym} -300 180 0 0 {name=p_kick_b lab=kick_b}
C {iopin.sym} -300 220 0 0 {name=p_x lab=x}
C {iopin.sym} -300 260 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -300 300 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=4}
C {lab_pin.sym} 20 -30 0 0 {name=l_XM1_D lab=ibn}
C {lab_pin.sym} -20 0 0 0 {name=l_XM1_G lab=ibn}
C {lab_pin.sym} 20 30 0 0 {name=l_XM1_S lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_XM1_B lab=vss}
T {four 0.25 uA units} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 model=nfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 520 -30 0 0 {name=l_XM2_D lab=ta}
C {lab_pin.sym} 480 0 0 0 {name=l_XM2_G lab=ibn}
C {lab_pin.sym} 520 30 0 0 {name=l_XM2_S lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l_XM2_B lab=vss}
T {rectifier amplifier tail, 0.25 uA} 560 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M3 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=4}
C {lab_pin.sym} 1020 -30 0 0 {name=l_XM3_D lab=pb}
C {lab_pin.sym} 980 0 0 0 {name=l_XM3_G lab=ibn}
C {lab_pin.sym} 1020 30 0 0 {name=l_XM3_S lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l_XM3_B lab=vss}
T {1 uA into the PMOS bias diode} 1060 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M4 model=pfet_01v8 spiceprefix=X W=8 L=2 nf=4}
C {lab_pin.sym} 1520 30 0 0 {name=l_XM4_D lab=pb}
C {lab_pin.sym} 1480 0 0 0 {name=l_XM4_G lab=pb}
C {lab_pin.sym} 1520 -30 0 0 {name=l_XM4_S lab=vdda}
C {lab_pin.sym} 1520 0 0 0 {name=l_XM4_B lab=vdda}
T {four 0.25 uA PMOS units} 1560 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M81 model=nfet_01v8 spiceprefix=X W=72 L=8 nf=18}
C {lab_pin.sym} 20 220 0 0 {name=l_XM81_D lab=pp}
C {lab_pin.sym} -20 250 0 0 {name=l_XM81_G lab=vref}
C {lab_pin.sym} 20 280 0 0 {name=l_XM81_S lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l_XM81_B lab=vss}
T {eighteen 0.2 uA units of the IREF diode} 60 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 250 0 0 {name=M82 model=pfet_01v8 spiceprefix=X W=8 L=2 nf=4}
C {lab_pin.sym} 520 280 0 0 {name=l_XM82_D lab=pp}
C {lab_pin.sym} 480 250 0 0 {name=l_XM82_G lab=pp}
C {lab_pin.sym} 520 220 0 0 {name=l_XM82_S lab=vdda}
C {lab_pin.sym} 520 250 0 0 {name=l_XM82_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=M5 model=pfet_01v8 spiceprefix=X W=18.8 L=2 nf=10}
C {lab_pin.sym} 1020 280 0 0 {name=l_XM5_D lab=vpre}
C {lab_pin.sym} 980 250 0 0 {name=l_XM5_G lab=pp}
C {lab_pin.sym} 1020 220 0 0 {name=l_XM5_S lab=vdda}
C {lab_pin.sym} 1020 250 0 0 {name=l_XM5_B lab=vdda}
T {8.5 uA from IREF into the preset replicas} 1060 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=M111 model=nfet_01v8 spiceprefix=X W=12 L=2 nf=12}
C {lab_pin.sym} 1520 220 0 0 {name=l_XM111_D lab=vpre}
C {lab_pin.sym} 1480 250 0 0 {name=l_XM111_G lab=ibn}
C {lab_pin.sym} 1520 280 0 0 {name=l_XM111_S lab=vss}
C {lab_pin.sym} 1520 250 0 0 {name=l_XM111_B lab=vss}
T {three bias units out of the replicas} 1560 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=M6 model=nfet_01v8_lvt spiceprefix=X W=2 L=1 nf=1}
C {lab_pin.sym} 20 470 0 0 {name=l_XM6_D lab=da}
C {lab_pin.sym} -20 500 0 0 {name=l_XM6_G lab=vq}
C {lab_pin.sym} 20 530 0 0 {name=l_XM6_S lab=ta}
C {lab_pin.sym} 20 500 0 0 {name=l_XM6_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 500 0 0 {name=M7 model=nfet_01v8_lvt spiceprefix=X W=2 L=1 nf=1}
C {lab_pin.sym} 520 470 0 0 {name=l_XM7_D lab=g}
C {lab_pin.sym} 480 500 0 0 {name=l_XM7_G lab=isense}
C {lab_pin.sym} 520 530 0 0 {name=l_XM7_S lab=ta}
C {lab_pin.sym} 520 500 0 0 {name=l_XM7_B lab=vss}
T {inverting input} 560 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=M8 model=pfet_01v8 spiceprefix=X W=1 L=1 nf=1}
C {lab_pin.sym} 1020 530 0 0 {name=l_XM8_D lab=da}
C {lab_pin.sym} 980 500 0 0 {name=l_XM8_G lab=da}
C {lab_pin.sym} 1020 470 0 0 {name=l_XM8_S lab=vdda}
C {lab_pin.sym} 1020 500 0 0 {name=l_XM8_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=M9 model=pfet_01v8 spiceprefix=X W=1 L=1 nf=1}
C {lab_pin.sym} 1520 530 0 0 {name=l_XM9_D lab=g}
C {lab_pin.sym} 1480 500 0 0 {name=l_XM9_G lab=da}
C {lab_pin.sym} 1520 470 0 0 {name=l_XM9_S lab=vdda}
C {lab_pin.sym} 1520 500 0 0 {name=l_XM9_B lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=M10 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.5 nf=1}
C {lab_pin.sym} 20 720 0 0 {name=l_XM10_D lab=dp}
C {lab_pin.sym} -20 750 0 0 {name=l_XM10_G lab=g}
C {lab_pin.sym} 20 780 0 0 {name=l_XM10_S lab=isense}
C {lab_pin.sym} 20 750 0 0 {name=l_XM10_B lab=vss}
T {negative half, from the PMOS diode} 60 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 750 0 0 {name=M11 model=pfet_01v8_lvt spiceprefix=X W=4 L=0.5 nf=1}
C {lab_pin.sym} 520 780 0 0 {name=l_XM11_D lab=dn}
C {lab_pin.sym} 480 750 0 0 {name=l_XM11_G lab=gp}
C {lab_pin.sym} 520 720 0 0 {name=l_XM11_S lab=isense}
C {lab_pin.sym} 520 750 0 0 {name=l_XM11_B lab=vdda}
T {positive half, into the NMOS diode} 560 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 750 0 0 {name=M62 model=nfet_01v8_lvt spiceprefix=X W=1 L=1 nf=1}
C {lab_pin.sym} 1020 720 0 0 {name=l_XM62_D lab=vdda}
C {lab_pin.sym} 980 750 0 0 {name=l_XM62_G lab=g}
C {lab_pin.sym} 1020 780 0 0 {name=l_XM62_S lab=gp}
C {lab_pin.sym} 1020 750 0 0 {name=l_XM62_B lab=vss}
T {follower, so the amplifier's low limit still turns XM11 on} 1060 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=M63 model=nfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1520 720 0 0 {name=l_XM63_D lab=gp}
C {lab_pin.sym} 1480 750 0 0 {name=l_XM63_G lab=ibn}
C {lab_pin.sym} 1520 780 0 0 {name=l_XM63_S lab=vss}
C {lab_pin.sym} 1520 750 0 0 {name=l_XM63_B lab=vss}
T {0.25 uA} 1560 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M12 model=pfet_01v8 spiceprefix=X W=20 L=2 nf=10}
C {lab_pin.sym} 20 1030 0 0 {name=l_XM12_D lab=dp}
C {lab_pin.sym} -20 1000 0 0 {name=l_XM12_G lab=dp}
C {lab_pin.sym} 20 970 0 0 {name=l_XM12_S lab=vdda}
C {lab_pin.sym} 20 1000 0 0 {name=l_XM12_B lab=vdda}
T {ten PMOS units} 60 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=M13 model=pfet_01v8 spiceprefix=X W=20 L=2 nf=10}
C {lab_pin.sym} 520 1030 0 0 {name=l_XM13_D lab=dn2}
C {lab_pin.sym} 480 1000 0 0 {name=l_XM13_G lab=dp}
C {lab_pin.sym} 520 970 0 0 {name=l_XM13_S lab=vdda}
C {lab_pin.sym} 520 1000 0 0 {name=l_XM13_B lab=vdda}
T {folds the negative half down} 560 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=M14 model=nfet_01v8 spiceprefix=X W=20 L=4 nf=10}
C {lab_pin.sym} 1020 970 0 0 {name=l_XM14_D lab=dn}
C {lab_pin.sym} 980 1000 0 0 {name=l_XM14_G lab=dn}
C {lab_pin.sym} 1020 1030 0 0 {name=l_XM14_S lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l_XM14_B lab=vss}
T {ten NMOS units, ripple pole below} 1060 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=M15 model=nfet_01v8 spiceprefix=X W=20 L=4 nf=10}
C {lab_pin.sym} 1520 970 0 0 {name=l_XM15_D lab=dn2}
C {lab_pin.sym} 1480 1000 0 0 {name=l_XM15_G lab=dn2}
C {lab_pin.sym} 1520 1030 0 0 {name=l_XM15_S lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l_XM15_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=M16 model=pfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 20 1280 0 0 {name=l_XM16_D lab=vdda}
C {lab_pin.sym} -20 1250 0 0 {name=l_XM16_G lab=dn}
C {lab_pin.sym} 20 1220 0 0 {name=l_XM16_S lab=vdda}
C {lab_pin.sym} 20 1250 0 0 {name=l_XM16_B lab=vdda}
T {MOS capacitor, inverted at 0.5 V} 60 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1250 0 0 {name=M17 model=pfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 520 1280 0 0 {name=l_XM17_D lab=vdda}
C {lab_pin.sym} 480 1250 0 0 {name=l_XM17_G lab=dn}
C {lab_pin.sym} 520 1220 0 0 {name=l_XM17_S lab=vdda}
C {lab_pin.sym} 520 1250 0 0 {name=l_XM17_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1250 0 0 {name=M18 model=pfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1020 1280 0 0 {name=l_XM18_D lab=vdda}
C {lab_pin.sym} 980 1250 0 0 {name=l_XM18_G lab=dn}
C {lab_pin.sym} 1020 1220 0 0 {name=l_XM18_S lab=vdda}
C {lab_pin.sym} 1020 1250 0 0 {name=l_XM18_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1250 0 0 {name=M19 model=pfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1520 1280 0 0 {name=l_XM19_D lab=vdda}
C {lab_pin.sym} 1480 1250 0 0 {name=l_XM19_G lab=dn2}
C {lab_pin.sym} 1520 1220 0 0 {name=l_XM19_S lab=vdda}
C {lab_pin.sym} 1520 1250 0 0 {name=l_XM19_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M20 model=pfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 20 1530 0 0 {name=l_XM20_D lab=vdda}
C {lab_pin.sym} -20 1500 0 0 {name=l_XM20_G lab=dn2}
C {lab_pin.sym} 20 1470 0 0 {name=l_XM20_S lab=vdda}
C {lab_pin.sym} 20 1500 0 0 {name=l_XM20_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 1500 0 0 {name=M21 model=pfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 520 1530 0 0 {name=l_XM21_D lab=vdda}
C {lab_pin.sym} 480 1500 0 0 {name=l_XM21_G lab=dn2}
C {lab_pin.sym} 520 1470 0 0 {name=l_XM21_S lab=vdda}
C {lab_pin.sym} 520 1500 0 0 {name=l_XM21_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=M107 model=pfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 1020 1530 0 0 {name=l_XM107_D lab=q7}
C {lab_pin.sym} 980 1500 0 0 {name=l_XM107_G lab=pb}
C {lab_pin.sym} 1020 1470 0 0 {name=l_XM107_S lab=vdda}
C {lab_pin.sym} 1020 1500 0 0 {name=l_XM107_B lab=vdda}
T {one 0.25 uA unit} 1060 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=M108 model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1520 1530 0 0 {name=l_XM108_D lab=dn}
C {lab_pin.sym} 1480 1500 0 0 {name=l_XM108_G lab=kick_b}
C {lab_pin.sym} 1520 1470 0 0 {name=l_XM108_S lab=q7}
C {lab_pin.sym} 1520 1500 0 0 {name=l_XM108_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=M109 model=pfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 20 1780 0 0 {name=l_XM109_D lab=q8}
C {lab_pin.sym} -20 1750 0 0 {name=l_XM109_G lab=pb}
C {lab_pin.sym} 20 1720 0 0 {name=l_XM109_S lab=vdda}
C {lab_pin.sym} 20 1750 0 0 {name=l_XM109_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 1750 0 0 {name=M110 model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 520 1780 0 0 {name=l_XM110_D lab=dn2}
C {lab_pin.sym} 480 1750 0 0 {name=l_XM110_G lab=kick_b}
C {lab_pin.sym} 520 1720 0 0 {name=l_XM110_S lab=q8}
C {lab_pin.sym} 520 1750 0 0 {name=l_XM110_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1750 0 0 {name=M22 model=nfet_01v8 spiceprefix=X W=4 L=8 nf=1}
C {lab_pin.sym} 1020 1720 0 0 {name=l_XM22_D lab=pr}
C {lab_pin.sym} 980 1750 0 0 {name=l_XM22_G lab=vref}
C {lab_pin.sym} 1020 1780 0 0 {name=l_XM22_S lab=vss}
C {lab_pin.sym} 1020 1750 0 0 {name=l_XM22_B lab=vss}
T {one unit of the IREF diode, 0.2 uA} 1060 1730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1750 0 0 {name=M23 model=pfet_01v8 spiceprefix=X W=44.4 L=4 nf=10}
C {lab_pin.sym} 1520 1780 0 0 {name=l_XM23_D lab=pr}
C {lab_pin.sym} 1480 1750 0 0 {name=l_XM23_G lab=pr}
C {lab_pin.sym} 1520 1720 0 0 {name=l_XM23_S lab=vdda}
C {lab_pin.sym} 1520 1750 0 0 {name=l_XM23_B lab=vdda}
T {fingers 11% wider than the copies, so the output settles at 9 uA and its offset stays within the 12 uA rating} 1560 1730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M24 model=pfet_01v8 spiceprefix=X W=18.4 L=4 nf=4}
C {lab_pin.sym} 20 2030 0 0 {name=l_XM24_D lab=c}
C {lab_pin.sym} -20 2000 0 0 {name=l_XM24_G lab=pr}
C {lab_pin.sym} 20 1970 0 0 {name=l_XM24_S lab=vdda}
C {lab_pin.sym} 20 2000 0 0 {name=l_XM24_B lab=vdda}
T {four reference units, 92 nA} 60 1980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2000 0 0 {name=M25 model=nfet_01v8 spiceprefix=X W=8 L=4 nf=4}
C {lab_pin.sym} 520 1970 0 0 {name=l_XM25_D lab=c}
C {lab_pin.sym} 480 2000 0 0 {name=l_XM25_G lab=dn}
C {lab_pin.sym} 520 2030 0 0 {name=l_XM25_S lab=vss}
C {lab_pin.sym} 520 2000 0 0 {name=l_XM25_B lab=vss}
T {4|i|/10} 560 1980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2000 0 0 {name=M26 model=nfet_01v8 spiceprefix=X W=8 L=4 nf=4}
C {lab_pin.sym} 1020 1970 0 0 {name=l_XM26_D lab=c}
C {lab_pin.sym} 980 2000 0 0 {name=l_XM26_G lab=dn2}
C {lab_pin.sym} 1020 2030 0 0 {name=l_XM26_S lab=vss}
C {lab_pin.sym} 1020 2000 0 0 {name=l_XM26_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=M27 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1520 1970 0 0 {name=l_XM27_D lab=vss}
C {lab_pin.sym} 1480 2000 0 0 {name=l_XM27_G lab=c}
C {lab_pin.sym} 1520 2030 0 0 {name=l_XM27_S lab=vss}
C {lab_pin.sym} 1520 2000 0 0 {name=l_XM27_B lab=vss}
T {Cint, sixteen MOS capacitors, inverted above 0.6 V} 1560 1980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2250 0 0 {name=M28 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 20 2220 0 0 {name=l_XM28_D lab=vss}
C {lab_pin.sym} -20 2250 0 0 {name=l_XM28_G lab=c}
C {lab_pin.sym} 20 2280 0 0 {name=l_XM28_S lab=vss}
C {lab_pin.sym} 20 2250 0 0 {name=l_XM28_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2250 0 0 {name=M29 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 520 2220 0 0 {name=l_XM29_D lab=vss}
C {lab_pin.sym} 480 2250 0 0 {name=l_XM29_G lab=c}
C {lab_pin.sym} 520 2280 0 0 {name=l_XM29_S lab=vss}
C {lab_pin.sym} 520 2250 0 0 {name=l_XM29_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2250 0 0 {name=M30 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1020 2220 0 0 {name=l_XM30_D lab=vss}
C {lab_pin.sym} 980 2250 0 0 {name=l_XM30_G lab=c}
C {lab_pin.sym} 1020 2280 0 0 {name=l_XM30_S lab=vss}
C {lab_pin.sym} 1020 2250 0 0 {name=l_XM30_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2250 0 0 {name=M123 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1520 2220 0 0 {name=l_XM123_D lab=vss}
C {lab_pin.sym} 1480 2250 0 0 {name=l_XM123_G lab=c}
C {lab_pin.sym} 1520 2280 0 0 {name=l_XM123_S lab=vss}
C {lab_pin.sym} 1520 2250 0 0 {name=l_XM123_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=M124 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 20 2470 0 0 {name=l_XM124_D lab=vss}
C {lab_pin.sym} -20 2500 0 0 {name=l_XM124_G lab=c}
C {lab_pin.sym} 20 2530 0 0 {name=l_XM124_S lab=vss}
C {lab_pin.sym} 20 2500 0 0 {name=l_XM124_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2500 0 0 {name=M125 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 520 2470 0 0 {name=l_XM125_D lab=vss}
C {lab_pin.sym} 480 2500 0 0 {name=l_XM125_G lab=c}
C {lab_pin.sym} 520 2530 0 0 {name=l_XM125_S lab=vss}
C {lab_pin.sym} 520 2500 0 0 {name=l_XM125_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2500 0 0 {name=M126 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1020 2470 0 0 {name=l_XM126_D lab=vss}
C {lab_pin.sym} 980 2500 0 0 {name=l_XM126_G lab=c}
C {lab_pin.sym} 1020 2530 0 0 {name=l_XM126_S lab=vss}
C {lab_pin.sym} 1020 2500 0 0 {name=l_XM126_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2500 0 0 {name=M127 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1520 2470 0 0 {name=l_XM127_D lab=vss}
C {lab_pin.sym} 1480 2500 0 0 {name=l_XM127_G lab=c}
C {lab_pin.sym} 1520 2530 0 0 {name=l_XM127_S lab=vss}
C {lab_pin.sym} 1520 2500 0 0 {name=l_XM127_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2750 0 0 {name=M128 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 20 2720 0 0 {name=l_XM128_D lab=vss}
C {lab_pin.sym} -20 2750 0 0 {name=l_XM128_G lab=c}
C {lab_pin.sym} 20 2780 0 0 {name=l_XM128_S lab=vss}
C {lab_pin.sym} 20 2750 0 0 {name=l_XM128_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2750 0 0 {name=M129 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 520 2720 0 0 {name=l_XM129_D lab=vss}
C {lab_pin.sym} 480 2750 0 0 {name=l_XM129_G lab=c}
C {lab_pin.sym} 520 2780 0 0 {name=l_XM129_S lab=vss}
C {lab_pin.sym} 520 2750 0 0 {name=l_XM129_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2750 0 0 {name=M130 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1020 2720 0 0 {name=l_XM130_D lab=vss}
C {lab_pin.sym} 980 2750 0 0 {name=l_XM130_G lab=c}
C {lab_pin.sym} 1020 2780 0 0 {name=l_XM130_S lab=vss}
C {lab_pin.sym} 1020 2750 0 0 {name=l_XM130_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2750 0 0 {name=M131 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1520 2720 0 0 {name=l_XM131_D lab=vss}
C {lab_pin.sym} 1480 2750 0 0 {name=l_XM131_G lab=c}
C {lab_pin.sym} 1520 2780 0 0 {name=l_XM131_S lab=vss}
C {lab_pin.sym} 1520 2750 0 0 {name=l_XM131_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=M132 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 20 2970 0 0 {name=l_XM132_D lab=vss}
C {lab_pin.sym} -20 3000 0 0 {name=l_XM132_G lab=c}
C {lab_pin.sym} 20 3030 0 0 {name=l_XM132_S lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l_XM132_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 3000 0 0 {name=M133 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 520 2970 0 0 {name=l_XM133_D lab=vss}
C {lab_pin.sym} 480 3000 0 0 {name=l_XM133_G lab=c}
C {lab_pin.sym} 520 3030 0 0 {name=l_XM133_S lab=vss}
C {lab_pin.sym} 520 3000 0 0 {name=l_XM133_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3000 0 0 {name=M134 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1020 2970 0 0 {name=l_XM134_D lab=vss}
C {lab_pin.sym} 980 3000 0 0 {name=l_XM134_G lab=c}
C {lab_pin.sym} 1020 3030 0 0 {name=l_XM134_S lab=vss}
C {lab_pin.sym} 1020 3000 0 0 {name=l_XM134_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3000 0 0 {name=M57 model=nfet_01v8 spiceprefix=X W=0.84 L=20 nf=1}
C {lab_pin.sym} 1520 2970 0 0 {name=l_XM57_D lab=pa}
C {lab_pin.sym} 1480 3000 0 0 {name=l_XM57_G lab=c}
C {lab_pin.sym} 1520 3030 0 0 {name=l_XM57_S lab=vss}
C {lab_pin.sym} 1520 3000 0 0 {name=l_XM57_B lab=vss}
T {V-to-I, long for about 3 uS, large so that it matches its preset replicas} 1560 2980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3250 0 0 {name=M58 model=pfet_01v8 spiceprefix=X W=4 L=4 nf=1}
C {lab_pin.sym} 20 3280 0 0 {name=l_XM58_D lab=pa}
C {lab_pin.sym} -20 3250 0 0 {name=l_XM58_G lab=pa}
C {lab_pin.sym} 20 3220 0 0 {name=l_XM58_S lab=lima}
C {lab_pin.sym} 20 3250 0 0 {name=l_XM58_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 3250 0 0 {name=M59 model=pfet_01v8 spiceprefix=X W=4 L=4 nf=1}
C {lab_pin.sym} 520 3280 0 0 {name=l_XM59_D lab=ibn_a1}
C {lab_pin.sym} 480 3250 0 0 {name=l_XM59_G lab=pa}
C {lab_pin.sym} 520 3220 0 0 {name=l_XM59_S lab=limb}
C {lab_pin.sym} 520 3250 0 0 {name=l_XM59_B lab=vdda}
T {integral share of the A1 tail} 560 3230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3250 0 0 {name=M60 model=pfet_01v8 spiceprefix=X W=10 L=2 nf=5}
C {lab_pin.sym} 1020 3280 0 0 {name=l_XM60_D lab=lima}
C {lab_pin.sym} 980 3250 0 0 {name=l_XM60_G lab=pb}
C {lab_pin.sym} 1020 3220 0 0 {name=l_XM60_S lab=vdda}
C {lab_pin.sym} 1020 3250 0 0 {name=l_XM60_B lab=vdda}
T {both legs clamped at 1.25 uA, so gmA reaches 1.1/R at ss, -20 C} 1060 3230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3250 0 0 {name=M61 model=pfet_01v8 spiceprefix=X W=10 L=2 nf=5}
C {lab_pin.sym} 1520 3280 0 0 {name=l_XM61_D lab=limb}
C {lab_pin.sym} 1480 3250 0 0 {name=l_XM61_G lab=pb}
C {lab_pin.sym} 1520 3220 0 0 {name=l_XM61_S lab=vdda}
C {lab_pin.sym} 1520 3250 0 0 {name=l_XM61_B lab=vdda}
T {equal drops keep the copy 1:1} 1560 3230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3500 0 0 {name=M32 model=pfet_01v8 spiceprefix=X W=2 L=3 nf=1}
C {lab_pin.sym} 20 3530 0 0 {name=l_XM32_D lab=ibn_a1}
C {lab_pin.sym} -20 3500 0 0 {name=l_XM32_G lab=pb}
C {lab_pin.sym} 20 3470 0 0 {name=l_XM32_S lab=vdda}
C {lab_pin.sym} 20 3500 0 0 {name=l_XM32_B lab=vdda}
T {startup boost of about 0.17 uA from the bias, not IREF, so a step of IREF reaches only the integral path} 60 3480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 3500 0 0 {name=M33 model=nfet_01v8 spiceprefix=X W=20 L=4 nf=10}
C {lab_pin.sym} 520 3470 0 0 {name=l_XM33_D lab=ibn_a1}
C {lab_pin.sym} 480 3500 0 0 {name=l_XM33_G lab=dn}
C {lab_pin.sym} 520 3530 0 0 {name=l_XM33_S lab=vss}
C {lab_pin.sym} 520 3500 0 0 {name=l_XM33_B lab=vss}
T {2|i|, so a startup overshoot is pulled back at once} 560 3480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3500 0 0 {name=M112 model=nfet_01v8 spiceprefix=X W=20 L=4 nf=10}
C {lab_pin.sym} 1020 3470 0 0 {name=l_XM112_D lab=ibn_a1}
C {lab_pin.sym} 980 3500 0 0 {name=l_XM112_G lab=dn}
C {lab_pin.sym} 1020 3530 0 0 {name=l_XM112_S lab=vss}
C {lab_pin.sym} 1020 3500 0 0 {name=l_XM112_B lab=vss}
T {twice the sense, so the preset's error moves the start-up level half as far} 1060 3480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3500 0 0 {name=M34 model=nfet_01v8 spiceprefix=X W=20 L=4 nf=10}
C {lab_pin.sym} 1520 3470 0 0 {name=l_XM34_D lab=ibn_a1}
C {lab_pin.sym} 1480 3500 0 0 {name=l_XM34_G lab=dn2}
C {lab_pin.sym} 1520 3530 0 0 {name=l_XM34_S lab=vss}
C {lab_pin.sym} 1520 3500 0 0 {name=l_XM34_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3750 0 0 {name=M113 model=nfet_01v8 spiceprefix=X W=20 L=4 nf=10}
C {lab_pin.sym} 20 3720 0 0 {name=l_XM113_D lab=ibn_a1}
C {lab_pin.sym} -20 3750 0 0 {name=l_XM113_G lab=dn2}
C {lab_pin.sym} 20 3780 0 0 {name=l_XM113_S lab=vss}
C {lab_pin.sym} 20 3750 0 0 {name=l_XM113_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 3750 0 0 {name=M35 model=nfet_01v8 spiceprefix=X W=0.84 L=20 nf=1}
C {lab_pin.sym} 520 3720 0 0 {name=l_XM35_D lab=vpre}
C {lab_pin.sym} 480 3750 0 0 {name=l_XM35_G lab=vpre}
C {lab_pin.sym} 520 3780 0 0 {name=l_XM35_S lab=vss}
C {lab_pin.sym} 520 3750 0 0 {name=l_XM35_B lab=vss}
T {eight replicas of the V-to-I device} 560 3730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3750 0 0 {name=M64 model=nfet_01v8 spiceprefix=X W=0.84 L=20 nf=1}
C {lab_pin.sym} 1020 3720 0 0 {name=l_XM64_D lab=vpre}
C {lab_pin.sym} 980 3750 0 0 {name=l_XM64_G lab=vpre}
C {lab_pin.sym} 1020 3780 0 0 {name=l_XM64_S lab=vss}
C {lab_pin.sym} 1020 3750 0 0 {name=l_XM64_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3750 0 0 {name=M65 model=nfet_01v8 spiceprefix=X W=0.84 L=20 nf=1}
C {lab_pin.sym} 1520 3720 0 0 {name=l_XM65_D lab=vpre}
C {lab_pin.sym} 1480 3750 0 0 {name=l_XM65_G lab=vpre}
C {lab_pin.sym} 1520 3780 0 0 {name=l_XM65_S lab=vss}
C {lab_pin.sym} 1520 3750 0 0 {name=l_XM65_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 4000 0 0 {name=M66 model=nfet_01v8 spiceprefix=X W=0.84 L=20 nf=1}
C {lab_pin.sym} 20 3970 0 0 {name=l_XM66_D lab=vpre}
C {lab_pin.sym} -20 4000 0 0 {name=l_XM66_G lab=vpre}
C {lab_pin.sym} 20 4030 0 0 {name=l_XM66_S lab=vss}
C {lab_pin.sym} 20 4000 0 0 {name=l_XM66_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 4000 0 0 {name=M77 model=nfet_01v8 spiceprefix=X W=0.84 L=20 nf=1}
C {lab_pin.sym} 520 3970 0 0 {name=l_XM77_D lab=vpre}
C {lab_pin.sym} 480 4000 0 0 {name=l_XM77_G lab=vpre}
C {lab_pin.sym} 520 4030 0 0 {name=l_XM77_S lab=vss}
C {lab_pin.sym} 520 4000 0 0 {name=l_XM77_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4000 0 0 {name=M78 model=nfet_01v8 spiceprefix=X W=0.84 L=20 nf=1}
C {lab_pin.sym} 1020 3970 0 0 {name=l_XM78_D lab=vpre}
C {lab_pin.sym} 980 4000 0 0 {name=l_XM78_G lab=vpre}
C {lab_pin.sym} 1020 4030 0 0 {name=l_XM78_S lab=vss}
C {lab_pin.sym} 1020 4000 0 0 {name=l_XM78_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 4000 0 0 {name=M79 model=nfet_01v8 spiceprefix=X W=0.84 L=20 nf=1}
C {lab_pin.sym} 1520 3970 0 0 {name=l_XM79_D lab=vpre}
C {lab_pin.sym} 1480 4000 0 0 {name=l_XM79_G lab=vpre}
C {lab_pin.sym} 1520 4030 0 0 {name=l_XM79_S lab=vss}
C {lab_pin.sym} 1520 4000 0 0 {name=l_XM79_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 4250 0 0 {name=M80 model=nfet_01v8 spiceprefix=X W=0.84 L=20 nf=1}
C {lab_pin.sym} 20 4220 0 0 {name=l_XM80_D lab=vpre}
C {lab_pin.sym} -20 4250 0 0 {name=l_XM80_G lab=vpre}
C {lab_pin.sym} 20 4280 0 0 {name=l_XM80_S lab=vss}
C {lab_pin.sym} 20 4250 0 0 {name=l_XM80_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 4250 0 0 {name=M36 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.5 nf=1}
C {lab_pin.sym} 520 4220 0 0 {name=l_XM36_D lab=c}
C {lab_pin.sym} 480 4250 0 0 {name=l_XM36_G lab=kick}
C {lab_pin.sym} 520 4280 0 0 {name=l_XM36_S lab=vpre}
C {lab_pin.sym} 520 4250 0 0 {name=l_XM36_B lab=vss}
T {LVT and wide, so that the integrator's current leaves no drop at ss, -20 C} 560 4230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 4250 0 0 {name=M37 model=pfet_01v8_lvt spiceprefix=X W=2 L=0.5 nf=1}
C {lab_pin.sym} 1020 4280 0 0 {name=l_XM37_D lab=c}
C {lab_pin.sym} 980 4250 0 0 {name=l_XM37_G lab=kick_b}
C {lab_pin.sym} 1020 4220 0 0 {name=l_XM37_S lab=vpre}
C {lab_pin.sym} 1020 4250 0 0 {name=l_XM37_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 4250 0 0 {name=M83 model=nfet_01v8 spiceprefix=X W=1 L=4 nf=1}
C {lab_pin.sym} 1520 4220 0 0 {name=l_XM83_D lab=s}
C {lab_pin.sym} 1480 4250 0 0 {name=l_XM83_G lab=dn}
C {lab_pin.sym} 1520 4280 0 0 {name=l_XM83_S lab=vss}
C {lab_pin.sym} 1520 4250 0 0 {name=l_XM83_B lab=vss}
T {positive half over 20} 1560 4230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4500 0 0 {name=M84 model=nfet_01v8 spiceprefix=X W=1 L=4 nf=1}
C {lab_pin.sym} 20 4470 0 0 {name=l_XM84_D lab=sm}
C {lab_pin.sym} -20 4500 0 0 {name=l_XM84_G lab=dn2}
C {lab_pin.sym} 20 4530 0 0 {name=l_XM84_S lab=vss}
C {lab_pin.sym} 20 4500 0 0 {name=l_XM84_B lab=vss}
T {negative half over 20} 60 4480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 4500 0 0 {name=M85 model=pfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 520 4530 0 0 {name=l_XM85_D lab=sm}
C {lab_pin.sym} 480 4500 0 0 {name=l_XM85_G lab=sm}
C {lab_pin.sym} 520 4470 0 0 {name=l_XM85_S lab=vdda}
C {lab_pin.sym} 520 4500 0 0 {name=l_XM85_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4500 0 0 {name=M86 model=pfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 1020 4530 0 0 {name=l_XM86_D lab=s}
C {lab_pin.sym} 980 4500 0 0 {name=l_XM86_G lab=sm}
C {lab_pin.sym} 1020 4470 0 0 {name=l_XM86_S lab=vdda}
C {lab_pin.sym} 1020 4500 0 0 {name=l_XM86_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 4500 0 0 {name=M87 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1520 4470 0 0 {name=l_XM87_D lab=vss}
C {lab_pin.sym} 1480 4500 0 0 {name=l_XM87_G lab=s}
C {lab_pin.sym} 1520 4530 0 0 {name=l_XM87_S lab=vss}
C {lab_pin.sym} 1520 4500 0 0 {name=l_XM87_B lab=vss}
T {Cs, one MOS capacitor, about 8 kHz with the pair} 1560 4480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4750 0 0 {name=M91 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 20 4720 0 0 {name=l_XM91_D lab=s}
C {lab_pin.sym} -20 4750 0 0 {name=l_XM91_G lab=kick}
C {lab_pin.sym} 20 4780 0 0 {name=l_XM91_S lab=vq}
C {lab_pin.sym} 20 4750 0 0 {name=l_XM91_B lab=vss}
T {reset while kicked} 60 4730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 4750 0 0 {name=M92 model=nfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 520 4720 0 0 {name=l_XM92_D lab=ts}
C {lab_pin.sym} 480 4750 0 0 {name=l_XM92_G lab=ibn}
C {lab_pin.sym} 520 4780 0 0 {name=l_XM92_S lab=vss}
C {lab_pin.sym} 520 4750 0 0 {name=l_XM92_B lab=vss}
T {0.25 uA tail, the servo's range} 560 4730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 4750 0 0 {name=M93 model=nfet_01v8_lvt spiceprefix=X W=1 L=4 nf=1}
C {lab_pin.sym} 1020 4720 0 0 {name=l_XM93_D lab=sd}
C {lab_pin.sym} 980 4750 0 0 {name=l_XM93_G lab=vq}
C {lab_pin.sym} 1020 4780 0 0 {name=l_XM93_S lab=ts}
C {lab_pin.sym} 1020 4750 0 0 {name=l_XM93_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 4750 0 0 {name=M94 model=nfet_01v8_lvt spiceprefix=X W=1 L=4 nf=1}
C {lab_pin.sym} 1520 4720 0 0 {name=l_XM94_D lab=x}
C {lab_pin.sym} 1480 4750 0 0 {name=l_XM94_G lab=s}
C {lab_pin.sym} 1520 4780 0 0 {name=l_XM94_S lab=ts}
C {lab_pin.sym} 1520 4750 0 0 {name=l_XM94_B lab=vss}
T {sinks from x as s rises} 1560 4730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5000 0 0 {name=M95 model=pfet_01v8 spiceprefix=X W=2 L=4 nf=1}
C {lab_pin.sym} 20 5030 0 0 {name=l_XM95_D lab=sd}
C {lab_pin.sym} -20 5000 0 0 {name=l_XM95_G lab=sd}
C {lab_pin.sym} 20 4970 0 0 {name=l_XM95_S lab=vdda}
C {lab_pin.sym} 20 5000 0 0 {name=l_XM95_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 5000 0 0 {name=M96 model=pfet_01v8 spiceprefix=X W=2 L=4 nf=1}
C {lab_pin.sym} 520 5030 0 0 {name=l_XM96_D lab=x}
C {lab_pin.sym} 480 5000 0 0 {name=l_XM96_G lab=sd}
C {lab_pin.sym} 520 4970 0 0 {name=l_XM96_S lab=vdda}
C {lab_pin.sym} 520 5000 0 0 {name=l_XM96_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 5000 0 0 {name=M38 model=pfet_01v8 spiceprefix=X W=36.8 L=4 nf=8}
C {lab_pin.sym} 1020 5030 0 0 {name=l_XM38_D lab=kl}
C {lab_pin.sym} 980 5000 0 0 {name=l_XM38_G lab=pr}
C {lab_pin.sym} 1020 4970 0 0 {name=l_XM38_S lab=vdda}
C {lab_pin.sym} 1020 5000 0 0 {name=l_XM38_B lab=vdda}
T {0.8} 1060 4980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 5000 0 0 {name=M97 model=pfet_01v8 spiceprefix=X W=4.6 L=4 nf=1}
C {lab_pin.sym} 1520 5030 0 0 {name=l_XM97_D lab=kl1}
C {lab_pin.sym} 1480 5000 0 0 {name=l_XM97_G lab=pr}
C {lab_pin.sym} 1520 4970 0 0 {name=l_XM97_S lab=vdda}
C {lab_pin.sym} 1520 5000 0 0 {name=l_XM97_B lab=vdda}
T {0.05} 1560 4980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5250 0 0 {name=M98 model=pfet_01v8 spiceprefix=X W=4.6 L=4 nf=1}
C {lab_pin.sym} 20 5280 0 0 {name=l_XM98_D lab=kl}
C {lab_pin.sym} -20 5250 0 0 {name=l_XM98_G lab=pr}
C {lab_pin.sym} 20 5220 0 0 {name=l_XM98_S lab=kl1}
C {lab_pin.sym} 20 5250 0 0 {name=l_XM98_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 5250 0 0 {name=M99 model=pfet_01v8 spiceprefix=X W=4.6 L=4 nf=1}
C {lab_pin.sym} 520 5280 0 0 {name=l_XM99_D lab=kl2}
C {lab_pin.sym} 480 5250 0 0 {name=l_XM99_G lab=pr}
C {lab_pin.sym} 520 5220 0 0 {name=l_XM99_S lab=vdda}
C {lab_pin.sym} 520 5250 0 0 {name=l_XM99_B lab=vdda}
T {0.05 while amp_ok is low} 560 5230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 5250 0 0 {name=M100 model=pfet_01v8 spiceprefix=X W=4.6 L=4 nf=1}
C {lab_pin.sym} 1020 5280 0 0 {name=l_XM100_D lab=kl3}
C {lab_pin.sym} 980 5250 0 0 {name=l_XM100_G lab=pr}
C {lab_pin.sym} 1020 5220 0 0 {name=l_XM100_S lab=kl2}
C {lab_pin.sym} 1020 5250 0 0 {name=l_XM100_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 5250 0 0 {name=M101 model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1520 5280 0 0 {name=l_XM101_D lab=kl}
C {lab_pin.sym} 1480 5250 0 0 {name=l_XM101_G lab=amp_ok}
C {lab_pin.sym} 1520 5220 0 0 {name=l_XM101_S lab=kl3}
C {lab_pin.sym} 1520 5250 0 0 {name=l_XM101_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 5500 0 0 {name=M39 model=nfet_01v8 spiceprefix=X W=20 L=4 nf=10}
C {lab_pin.sym} 20 5470 0 0 {name=l_XM39_D lab=kl}
C {lab_pin.sym} -20 5500 0 0 {name=l_XM39_G lab=dn}
C {lab_pin.sym} 20 5530 0 0 {name=l_XM39_S lab=vss}
C {lab_pin.sym} 20 5500 0 0 {name=l_XM39_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 5500 0 0 {name=M40 model=nfet_01v8 spiceprefix=X W=20 L=4 nf=10}
C {lab_pin.sym} 520 5470 0 0 {name=l_XM40_D lab=kl}
C {lab_pin.sym} 480 5500 0 0 {name=l_XM40_G lab=dn2}
C {lab_pin.sym} 520 5530 0 0 {name=l_XM40_S lab=vss}
C {lab_pin.sym} 520 5500 0 0 {name=l_XM40_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 5500 0 0 {name=M41 model=pfet_01v8 spiceprefix=X W=50.6 L=4 nf=11}
C {lab_pin.sym} 1020 5530 0 0 {name=l_XM41_D lab=kh}
C {lab_pin.sym} 980 5500 0 0 {name=l_XM41_G lab=pr}
C {lab_pin.sym} 1020 5470 0 0 {name=l_XM41_S lab=vdda}
C {lab_pin.sym} 1020 5500 0 0 {name=l_XM41_B lab=vdda}
T {1.1} 1060 5480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 5500 0 0 {name=M102 model=pfet_01v8 spiceprefix=X W=4.6 L=4 nf=1}
C {lab_pin.sym} 1520 5530 0 0 {name=l_XM102_D lab=kh1}
C {lab_pin.sym} 1480 5500 0 0 {name=l_XM102_G lab=pr}
C {lab_pin.sym} 1520 5470 0 0 {name=l_XM102_S lab=vdda}
C {lab_pin.sym} 1520 5500 0 0 {name=l_XM102_B lab=vdda}
T {0.05 while amp_ok is high} 1560 5480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5750 0 0 {name=M103 model=pfet_01v8 spiceprefix=X W=4.6 L=4 nf=1}
C {lab_pin.sym} 20 5780 0 0 {name=l_XM103_D lab=kh2}
C {lab_pin.sym} -20 5750 0 0 {name=l_XM103_G lab=pr}
C {lab_pin.sym} 20 5720 0 0 {name=l_XM103_S lab=kh1}
C {lab_pin.sym} 20 5750 0 0 {name=l_XM103_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 5750 0 0 {name=M104 model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 520 5780 0 0 {name=l_XM104_D lab=kh}
C {lab_pin.sym} 480 5750 0 0 {name=l_XM104_G lab=okb}
C {lab_pin.sym} 520 5720 0 0 {name=l_XM104_S lab=kh2}
C {lab_pin.sym} 520 5750 0 0 {name=l_XM104_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 5750 0 0 {name=M42 model=nfet_01v8 spiceprefix=X W=20 L=4 nf=10}
C {lab_pin.sym} 1020 5720 0 0 {name=l_XM42_D lab=kh}
C {lab_pin.sym} 980 5750 0 0 {name=l_XM42_G lab=dn}
C {lab_pin.sym} 1020 5780 0 0 {name=l_XM42_S lab=vss}
C {lab_pin.sym} 1020 5750 0 0 {name=l_XM42_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 5750 0 0 {name=M43 model=nfet_01v8 spiceprefix=X W=20 L=4 nf=10}
C {lab_pin.sym} 1520 5720 0 0 {name=l_XM43_D lab=kh}
C {lab_pin.sym} 1480 5750 0 0 {name=l_XM43_G lab=dn2}
C {lab_pin.sym} 1520 5780 0 0 {name=l_XM43_S lab=vss}
C {lab_pin.sym} 1520 5750 0 0 {name=l_XM43_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 6000 0 0 {name=M44 model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 20 5970 0 0 {name=l_XM44_D lab=kl}
C {lab_pin.sym} -20 6000 0 0 {name=l_XM44_G lab=kick}
C {lab_pin.sym} 20 6030 0 0 {name=l_XM44_S lab=vss}
C {lab_pin.sym} 20 6000 0 0 {name=l_XM44_B lab=vss}
T {both low while kicked, so no gate sits mid-rail} 60 5980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 6000 0 0 {name=M45 model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 520 5970 0 0 {name=l_XM45_D lab=kh}
C {lab_pin.sym} 480 6000 0 0 {name=l_XM45_G lab=kick}
C {lab_pin.sym} 520 6030 0 0 {name=l_XM45_S lab=vss}
C {lab_pin.sym} 520 6000 0 0 {name=l_XM45_B lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 6000 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=20 L=20 MF=1}
C {lab_pin.sym} 1000 5970 0 0 {name=l_XC2_c0 lab=kl}
C {lab_pin.sym} 1000 6030 0 0 {name=l_XC2_c1 lab=vss}
T {averages the ripple, 0.8 pF} 1060 5980 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 6000 0 0 {name=C3 model=cap_mim_m3_1 spiceprefix=X W=20 L=20 MF=1}
C {lab_pin.sym} 1500 5970 0 0 {name=l_XC3_c0 lab=kh}
C {lab_pin.sym} 1500 6030 0 0 {name=l_XC3_c1 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 6250 0 0 {name=M46 model=pfet_01v8 spiceprefix=X W=0.42 L=1 nf=1}
C {lab_pin.sym} 20 6280 0 0 {name=l_XM46_D lab=khb}
C {lab_pin.sym} -20 6250 0 0 {name=l_XM46_G lab=kh}
C {lab_pin.sym} 20 6220 0 0 {name=l_XM46_S lab=vdda}
C {lab_pin.sym} 20 6250 0 0 {name=l_XM46_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 500 6250 0 0 {name=M47 model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1}
C {lab_pin.sym} 520 6220 0 0 {name=l_XM47_D lab=khb}
C {lab_pin.sym} 480 6250 0 0 {name=l_XM47_G lab=kh}
C {lab_pin.sym} 520 6280 0 0 {name=l_XM47_S lab=vss}
C {lab_pin.sym} 520 6250 0 0 {name=l_XM47_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 6250 0 0 {name=M48 model=pfet_01v8 spiceprefix=X W=0.84 L=1 nf=1}
C {lab_pin.sym} 1020 6280 0 0 {name=l_XM48_D lab=nor1}
C {lab_pin.sym} 980 6250 0 0 {name=l_XM48_G lab=kl}
C {lab_pin.sym} 1020 6220 0 0 {name=l_XM48_S lab=vdda}
C {lab_pin.sym} 1020 6250 0 0 {name=l_XM48_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 6250 0 0 {name=M49 model=pfet_01v8 spiceprefix=X W=0.84 L=1 nf=1}
C {lab_pin.sym} 1520 6280 0 0 {name=l_XM49_D lab=amp_ok}
C {lab_pin.sym} 1480 6250 0 0 {name=l_XM49_G lab=khb}
C {lab_pin.sym} 1520 6220 0 0 {name=l_XM49_S lab=nor1}
C {lab_pin.sym} 1520 6250 0 0 {name=l_XM49_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 6500 0 0 {name=M50 model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1}
C {lab_pin.sym} 20 6470 0 0 {name=l_XM50_D lab=amp_ok}
C {lab_pin.sym} -20 6500 0 0 {name=l_XM50_G lab=kl}
C {lab_pin.sym} 20 6530 0 0 {name=l_XM50_S lab=vss}
C {lab_pin.sym} 20 6500 0 0 {name=l_XM50_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 6500 0 0 {name=M51 model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1}
C {lab_pin.sym} 520 6470 0 0 {name=l_XM51_D lab=amp_ok}
C {lab_pin.sym} 480 6500 0 0 {name=l_XM51_G lab=khb}
C {lab_pin.sym} 520 6530 0 0 {name=l_XM51_S lab=vss}
C {lab_pin.sym} 520 6500 0 0 {name=l_XM51_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 6500 0 0 {name=M105 model=pfet_01v8 spiceprefix=X W=0.42 L=1 nf=1}
C {lab_pin.sym} 1020 6530 0 0 {name=l_XM105_D lab=okb}
C {lab_pin.sym} 980 6500 0 0 {name=l_XM105_G lab=amp_ok}
C {lab_pin.sym} 1020 6470 0 0 {name=l_XM105_S lab=vdda}
C {lab_pin.sym} 1020 6500 0 0 {name=l_XM105_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 6500 0 0 {name=M106 model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1}
C {lab_pin.sym} 1520 6470 0 0 {name=l_XM106_D lab=okb}
C {lab_pin.sym} 1480 6500 0 0 {name=l_XM106_G lab=amp_ok}
C {lab_pin.sym} 1520 6530 0 0 {name=l_XM106_S lab=vss}
C {lab_pin.sym} 1520 6500 0 0 {name=l_XM106_B lab=vss}
C {capa.sym} 0 6750 0 0 {name=Cw1 value=20f}
C {lab_pin.sym} 0 6720 0 0 {name=l_Cw1_p lab=isense}
C {lab_pin.sym} 0 6780 0 0 {name=l_Cw1_m lab=vss}
C {capa.sym} 500 6750 0 0 {name=Cw2 value=5f}
C {lab_pin.sym} 500 6720 0 0 {name=l_Cw2_p lab=g}
C {lab_pin.sym} 500 6780 0 0 {name=l_Cw2_m lab=vss}
C {capa.sym} 1000 6750 0 0 {name=Cw3 value=10f}
C {lab_pin.sym} 1000 6720 0 0 {name=l_Cw3_p lab=ibn_a1}
C {lab_pin.sym} 1000 6780 0 0 {name=l_Cw3_m lab=vss}
C {capa.sym} 1500 6750 0 0 {name=Cw4 value=10f}
C {lab_pin.sym} 1500 6720 0 0 {name=l_Cw4_p lab=amp_ok}
C {lab_pin.sym} 1500 6780 0 0 {name=l_Cw4_m lab=vss}
C {capa.sym} 0 7000 0 0 {name=Cw5 value=5f}
C {lab_pin.sym} 0 6970 0 0 {name=l_Cw5_p lab=pp}
C {lab_pin.sym} 0 7030 0 0 {name=l_Cw5_m lab=vss}
C {capa.sym} 500 7000 0 0 {name=Cw6 value=5f}
C {lab_pin.sym} 500 6970 0 0 {name=l_Cw6_p lab=s}
C {lab_pin.sym} 500 7030 0 0 {name=l_Cw6_m lab=vss}
C {capa.sym} 1000 7000 0 0 {name=Cw7 value=2f}
C {lab_pin.sym} 1000 6970 0 0 {name=l_Cw7_p lab=sm}
C {lab_pin.sym} 1000 7030 0 0 {name=l_Cw7_m lab=vss}
C {capa.sym} 1500 7000 0 0 {name=Cw8 value=2f}
C {lab_pin.sym} 1500 6970 0 0 {name=l_Cw8_p lab=sd}
C {lab_pin.sym} 1500 7030 0 0 {name=l_Cw8_m lab=vss}
C {capa.sym} 0 7250 0 0 {name=Cw9 value=2f}
C {lab_pin.sym} 0 7220 0 0 {name=l_Cw9_p lab=kl3}
C {lab_pin.sym} 0 7280 0 0 {name=l_Cw9_m lab=vss}
C {capa.sym} 500 7250 0 0 {name=Cw12 value=2f}
C {lab_pin.sym} 500 7220 0 0 {name=l_Cw12_p lab=kl1}
C {lab_pin.sym} 500 7280 0 0 {name=l_Cw12_m lab=vss}
C {capa.sym} 1000 7250 0 0 {name=Cw13 value=2f}
C {lab_pin.sym} 1000 7220 0 0 {name=l_Cw13_p lab=q7}
C {lab_pin.sym} 1000 7280 0 0 {name=l_Cw13_m lab=vss}
C {capa.sym} 1500 7250 0 0 {name=Cw14 value=2f}
C {lab_pin.sym} 1500 7220 0 0 {name=l_Cw14_p lab=q8}
C {lab_pin.sym} 1500 7280 0 0 {name=l_Cw14_m lab=vss}
C {capa.sym} 0 7500 0 0 {name=Cw10 value=2f}
C {lab_pin.sym} 0 7470 0 0 {name=l_Cw10_p lab=kh2}
C {lab_pin.sym} 0 7530 0 0 {name=l_Cw10_m lab=vss}
C {capa.sym} 500 7500 0 0 {name=Cw11 value=2f}
C {lab_pin.sym} 500 7470 0 0 {name=l_Cw11_p lab=okb}
C {lab_pin.sym} 500 7530 0 0 {name=l_Cw11_m lab=vss}
