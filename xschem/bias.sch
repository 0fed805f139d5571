v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: typed out by spice2sch.tcl from src/bias.cir} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 -100 0 0 {name=p_iref lab=iref}
C {iopin.sym} -300 -60 0 0 {name=p_ibn_a0 lab=ibn_a0}
C {iopin.sym} -300 -20 0 0 {name=p_ibn_c lab=ibn_c}
C {iopin.sym} -300 20 0 0 {name=p_ibn_om lab=ibn_om}
C {iopin.sym} -300 60 0 0 {name=p_ibn_agc lab=ibn_agc}
C {iopin.sym} -300 100 0 0 {name=p_ibn_buf1 lab=ibn_buf1}
C {iopin.sym} -300 140 0 0 {name=p_ibn_buf2 lab=ibn_buf2}
C {iopin.sym} -300 180 0 0 {name=p_ibn_vref lab=ibn_vref}
C {iopin.sym} -300 220 0 0 {name=p_pd lab=pd}
C {iopin.sym} -300 260 0 0 {name=p_pd_b lab=pd_b}
C {iopin.sym} -300 300 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -300 340 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 20 -30 0 0 {name=l_XM1_D lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l_XM1_G lab=gn}
C {lab_pin.sym} 20 30 0 0 {name=l_XM1_S lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_XM1_B lab=vss}
T {unit, weak inversion at 1 uA} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M27 model=nfet_01v8_lvt spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 520 -30 0 0 {name=l_XM27_D lab=gn}
C {lab_pin.sym} 480 0 0 0 {name=l_XM27_G lab=gn}
C {lab_pin.sym} 520 30 0 0 {name=l_XM27_S lab=d1}
C {lab_pin.sym} 520 0 0 0 {name=l_XM27_B lab=vss}
T {cascode of the unit} 560 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M2 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l_XM2_D lab=d2}
C {lab_pin.sym} 980 0 0 0 {name=l_XM2_G lab=gn}
C {lab_pin.sym} 1020 30 0 0 {name=l_XM2_S lab=s2}
C {lab_pin.sym} 1020 0 0 0 {name=l_XM2_B lab=vss}
T {K = 4 as four equal devices} 1060 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M3 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l_XM3_D lab=d2}
C {lab_pin.sym} 1480 0 0 0 {name=l_XM3_G lab=gn}
C {lab_pin.sym} 1520 30 0 0 {name=l_XM3_S lab=s2}
C {lab_pin.sym} 1520 0 0 0 {name=l_XM3_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M4 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 20 220 0 0 {name=l_XM4_D lab=d2}
C {lab_pin.sym} -20 250 0 0 {name=l_XM4_G lab=gn}
C {lab_pin.sym} 20 280 0 0 {name=l_XM4_S lab=s2}
C {lab_pin.sym} 20 250 0 0 {name=l_XM4_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=M5 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 520 220 0 0 {name=l_XM5_D lab=d2}
C {lab_pin.sym} 480 250 0 0 {name=l_XM5_G lab=gn}
C {lab_pin.sym} 520 280 0 0 {name=l_XM5_S lab=s2}
C {lab_pin.sym} 520 250 0 0 {name=l_XM5_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 250 0 0 {name=M28 model=nfet_01v8_lvt spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1020 220 0 0 {name=l_XM28_D lab=pg}
C {lab_pin.sym} 980 250 0 0 {name=l_XM28_G lab=gn}
C {lab_pin.sym} 1020 280 0 0 {name=l_XM28_S lab=d2}
C {lab_pin.sym} 1020 250 0 0 {name=l_XM28_B lab=vss}
T {same cascode, same current, so d2 sits at d1} 1060 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 250 0 0 {name=R1 model=res_high_po_0p35 spiceprefix=X L=30}
C {lab_pin.sym} 1500 280 0 0 {name=l_XR1_M lab=s2}
C {lab_pin.sym} 1500 220 0 0 {name=l_XR1_P lab=r1}
C {lab_pin.sym} 1480 250 0 0 {name=l_XR1_B lab=vss}
T {Rb in two legs, same material as R} 1560 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 500 0 0 {name=R2 model=res_high_po_0p35 spiceprefix=X L=30}
C {lab_pin.sym} 0 530 0 0 {name=l_XR2_M lab=r1}
C {lab_pin.sym} 0 470 0 0 {name=l_XR2_P lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l_XR2_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=M6 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 520 530 0 0 {name=l_XM6_D lab=p6}
C {lab_pin.sym} 480 500 0 0 {name=l_XM6_G lab=pg}
C {lab_pin.sym} 520 470 0 0 {name=l_XM6_S lab=vdda}
C {lab_pin.sym} 520 500 0 0 {name=l_XM6_B lab=vdda}
T {1:1 PMOS mirror} 560 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 500 0 0 {name=M29 model=pfet_01v8_lvt spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1020 530 0 0 {name=l_XM29_D lab=gn}
C {lab_pin.sym} 980 500 0 0 {name=l_XM29_G lab=pg}
C {lab_pin.sym} 1020 470 0 0 {name=l_XM29_S lab=p6}
C {lab_pin.sym} 1020 500 0 0 {name=l_XM29_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=M7 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1520 530 0 0 {name=l_XM7_D lab=p7}
C {lab_pin.sym} 1480 500 0 0 {name=l_XM7_G lab=pg}
C {lab_pin.sym} 1520 470 0 0 {name=l_XM7_S lab=vdda}
C {lab_pin.sym} 1520 500 0 0 {name=l_XM7_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 750 0 0 {name=M30 model=pfet_01v8_lvt spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 20 780 0 0 {name=l_XM30_D lab=pg}
C {lab_pin.sym} -20 750 0 0 {name=l_XM30_G lab=pg}
C {lab_pin.sym} 20 720 0 0 {name=l_XM30_S lab=p7}
C {lab_pin.sym} 20 750 0 0 {name=l_XM30_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 750 0 0 {name=M8 model=pfet_01v8 spiceprefix=X W=0.42 L=8 nf=1}
C {lab_pin.sym} 520 780 0 0 {name=l_XM8_D lab=su}
C {lab_pin.sym} 480 750 0 0 {name=l_XM8_G lab=pd}
C {lab_pin.sym} 520 720 0 0 {name=l_XM8_S lab=u1}
C {lab_pin.sym} 520 750 0 0 {name=l_XM8_B lab=vdda}
T {four in series, L=8 is the longest that the ss model accepts} 560 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 750 0 0 {name=M31 model=pfet_01v8 spiceprefix=X W=0.42 L=8 nf=1}
C {lab_pin.sym} 1020 780 0 0 {name=l_XM31_D lab=u1}
C {lab_pin.sym} 980 750 0 0 {name=l_XM31_G lab=pd}
C {lab_pin.sym} 1020 720 0 0 {name=l_XM31_S lab=u2}
C {lab_pin.sym} 1020 750 0 0 {name=l_XM31_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 750 0 0 {name=M32 model=pfet_01v8 spiceprefix=X W=0.42 L=8 nf=1}
C {lab_pin.sym} 1520 780 0 0 {name=l_XM32_D lab=u2}
C {lab_pin.sym} 1480 750 0 0 {name=l_XM32_G lab=pd}
C {lab_pin.sym} 1520 720 0 0 {name=l_XM32_S lab=u3}
C {lab_pin.sym} 1520 750 0 0 {name=l_XM32_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M33 model=pfet_01v8 spiceprefix=X W=0.42 L=8 nf=1}
C {lab_pin.sym} 20 1030 0 0 {name=l_XM33_D lab=u3}
C {lab_pin.sym} -20 1000 0 0 {name=l_XM33_G lab=pd}
C {lab_pin.sym} 20 970 0 0 {name=l_XM33_S lab=vdda}
C {lab_pin.sym} 20 1000 0 0 {name=l_XM33_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=M9 model=nfet_01v8 spiceprefix=X W=16 L=2 nf=1}
C {lab_pin.sym} 520 970 0 0 {name=l_XM9_D lab=su}
C {lab_pin.sym} 480 1000 0 0 {name=l_XM9_G lab=gn}
C {lab_pin.sym} 520 1030 0 0 {name=l_XM9_S lab=vss}
C {lab_pin.sym} 520 1000 0 0 {name=l_XM9_B lab=vss}
T {eight units of XM1} 560 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=M10 model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1}
C {lab_pin.sym} 1020 970 0 0 {name=l_XM10_D lab=pg}
C {lab_pin.sym} 980 1000 0 0 {name=l_XM10_G lab=su}
C {lab_pin.sym} 1020 1030 0 0 {name=l_XM10_S lab=sk}
C {lab_pin.sym} 1020 1000 0 0 {name=l_XM10_B lab=vss}
T {pulls the PMOS gates down} 1060 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=M11 model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1520 970 0 0 {name=l_XM11_D lab=sk}
C {lab_pin.sym} 1480 1000 0 0 {name=l_XM11_G lab=pd_b}
C {lab_pin.sym} 1520 1030 0 0 {name=l_XM11_S lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l_XM11_B lab=vss}
T {no start-up kick in power-down} 1560 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=M12 model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 20 1280 0 0 {name=l_XM12_D lab=pg}
C {lab_pin.sym} -20 1250 0 0 {name=l_XM12_G lab=pd_b}
C {lab_pin.sym} 20 1220 0 0 {name=l_XM12_S lab=vdda}
C {lab_pin.sym} 20 1250 0 0 {name=l_XM12_B lab=vdda}
T {PMOS gates to VDDA} 60 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1250 0 0 {name=M13 model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 520 1220 0 0 {name=l_XM13_D lab=gn}
C {lab_pin.sym} 480 1250 0 0 {name=l_XM13_G lab=pd}
C {lab_pin.sym} 520 1280 0 0 {name=l_XM13_S lab=vss}
C {lab_pin.sym} 520 1250 0 0 {name=l_XM13_B lab=vss}
T {NMOS gate to VSS} 560 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1250 0 0 {name=M14 model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1020 1220 0 0 {name=l_XM14_D lab=su}
C {lab_pin.sym} 980 1250 0 0 {name=l_XM14_G lab=pd}
C {lab_pin.sym} 1020 1280 0 0 {name=l_XM14_S lab=vss}
C {lab_pin.sym} 1020 1250 0 0 {name=l_XM14_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1250 0 0 {name=M15 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1520 1280 0 0 {name=l_XM15_D lab=o1}
C {lab_pin.sym} 1480 1250 0 0 {name=l_XM15_G lab=pg}
C {lab_pin.sym} 1520 1220 0 0 {name=l_XM15_S lab=vdda}
C {lab_pin.sym} 1520 1250 0 0 {name=l_XM15_B lab=vdda}
T {stage A0} 1560 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=M34 model=pfet_01v8_lvt spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 20 1530 0 0 {name=l_XM34_D lab=ibn_a0}
C {lab_pin.sym} -20 1500 0 0 {name=l_XM34_G lab=pg}
C {lab_pin.sym} 20 1470 0 0 {name=l_XM34_S lab=o1}
C {lab_pin.sym} 20 1500 0 0 {name=l_XM34_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 1500 0 0 {name=M16 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 520 1530 0 0 {name=l_XM16_D lab=o2}
C {lab_pin.sym} 480 1500 0 0 {name=l_XM16_G lab=pgc}
C {lab_pin.sym} 520 1470 0 0 {name=l_XM16_S lab=vdda}
C {lab_pin.sym} 520 1500 0 0 {name=l_XM16_B lab=vdda}
T {stage C, delayed} 560 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1500 0 0 {name=M35 model=pfet_01v8_lvt spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1020 1530 0 0 {name=l_XM35_D lab=ibn_c}
C {lab_pin.sym} 980 1500 0 0 {name=l_XM35_G lab=pgc}
C {lab_pin.sym} 1020 1470 0 0 {name=l_XM35_S lab=o2}
C {lab_pin.sym} 1020 1500 0 0 {name=l_XM35_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=M17 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1520 1530 0 0 {name=l_XM17_D lab=o3}
C {lab_pin.sym} 1480 1500 0 0 {name=l_XM17_G lab=pg}
C {lab_pin.sym} 1520 1470 0 0 {name=l_XM17_S lab=vdda}
C {lab_pin.sym} 1520 1500 0 0 {name=l_XM17_B lab=vdda}
T {mirror cascodes} 1560 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1750 0 0 {name=M36 model=pfet_01v8_lvt spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 20 1780 0 0 {name=l_XM36_D lab=ibn_om}
C {lab_pin.sym} -20 1750 0 0 {name=l_XM36_G lab=pg}
C {lab_pin.sym} 20 1720 0 0 {name=l_XM36_S lab=o3}
C {lab_pin.sym} 20 1750 0 0 {name=l_XM36_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 1750 0 0 {name=M18 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 520 1780 0 0 {name=l_XM18_D lab=o4}
C {lab_pin.sym} 480 1750 0 0 {name=l_XM18_G lab=pg}
C {lab_pin.sym} 520 1720 0 0 {name=l_XM18_S lab=vdda}
C {lab_pin.sym} 520 1750 0 0 {name=l_XM18_B lab=vdda}
T {amplitude loop} 560 1730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1750 0 0 {name=M37 model=pfet_01v8_lvt spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1020 1780 0 0 {name=l_XM37_D lab=ibn_agc}
C {lab_pin.sym} 980 1750 0 0 {name=l_XM37_G lab=pg}
C {lab_pin.sym} 1020 1720 0 0 {name=l_XM37_S lab=o4}
C {lab_pin.sym} 1020 1750 0 0 {name=l_XM37_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1750 0 0 {name=M19 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1520 1780 0 0 {name=l_XM19_D lab=o5}
C {lab_pin.sym} 1480 1750 0 0 {name=l_XM19_G lab=pg}
C {lab_pin.sym} 1520 1720 0 0 {name=l_XM19_S lab=vdda}
C {lab_pin.sym} 1520 1750 0 0 {name=l_XM19_B lab=vdda}
T {buffers} 1560 1730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=M38 model=pfet_01v8_lvt spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 20 2030 0 0 {name=l_XM38_D lab=ibn_buf1}
C {lab_pin.sym} -20 2000 0 0 {name=l_XM38_G lab=pg}
C {lab_pin.sym} 20 1970 0 0 {name=l_XM38_S lab=o5}
C {lab_pin.sym} 20 2000 0 0 {name=l_XM38_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 2000 0 0 {name=M20 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 520 2030 0 0 {name=l_XM20_D lab=o6}
C {lab_pin.sym} 480 2000 0 0 {name=l_XM20_G lab=pg}
C {lab_pin.sym} 520 1970 0 0 {name=l_XM20_S lab=vdda}
C {lab_pin.sym} 520 2000 0 0 {name=l_XM20_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2000 0 0 {name=M39 model=pfet_01v8_lvt spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 1020 2030 0 0 {name=l_XM39_D lab=ibn_buf2}
C {lab_pin.sym} 980 2000 0 0 {name=l_XM39_G lab=pg}
C {lab_pin.sym} 1020 1970 0 0 {name=l_XM39_S lab=o6}
C {lab_pin.sym} 1020 2000 0 0 {name=l_XM39_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2000 0 0 {name=M26 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1520 2030 0 0 {name=l_XM26_D lab=o7}
C {lab_pin.sym} 1480 2000 0 0 {name=l_XM26_G lab=pg}
C {lab_pin.sym} 1520 1970 0 0 {name=l_XM26_S lab=vdda}
C {lab_pin.sym} 1520 2000 0 0 {name=l_XM26_B lab=vdda}
T {quiet reference} 1560 1980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2250 0 0 {name=M40 model=pfet_01v8_lvt spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 20 2280 0 0 {name=l_XM40_D lab=ibn_vref}
C {lab_pin.sym} -20 2250 0 0 {name=l_XM40_G lab=pg}
C {lab_pin.sym} 20 2220 0 0 {name=l_XM40_S lab=o7}
C {lab_pin.sym} 20 2250 0 0 {name=l_XM40_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 500 2250 0 0 {name=M45 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 520 2220 0 0 {name=l_XM45_D lab=d3}
C {lab_pin.sym} 480 2250 0 0 {name=l_XM45_G lab=gn}
C {lab_pin.sym} 520 2280 0 0 {name=l_XM45_S lab=vss}
C {lab_pin.sym} 520 2250 0 0 {name=l_XM45_B lab=vss}
T {replica of the unit} 560 2230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2250 0 0 {name=M46 model=nfet_01v8_lvt spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1020 2220 0 0 {name=l_XM46_D lab=pr}
C {lab_pin.sym} 980 2250 0 0 {name=l_XM46_G lab=gn}
C {lab_pin.sym} 1020 2280 0 0 {name=l_XM46_S lab=d3}
C {lab_pin.sym} 1020 2250 0 0 {name=l_XM46_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2250 0 0 {name=M47 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1520 2280 0 0 {name=l_XM47_D lab=p8}
C {lab_pin.sym} 1480 2250 0 0 {name=l_XM47_G lab=pr}
C {lab_pin.sym} 1520 2220 0 0 {name=l_XM47_S lab=vdda}
C {lab_pin.sym} 1520 2250 0 0 {name=l_XM47_B lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2500 0 0 {name=M48 model=pfet_01v8_lvt spiceprefix=X W=8 L=1 nf=1}
C {lab_pin.sym} 20 2530 0 0 {name=l_XM48_D lab=pr}
C {lab_pin.sym} -20 2500 0 0 {name=l_XM48_G lab=pr}
C {lab_pin.sym} 20 2470 0 0 {name=l_XM48_S lab=p8}
C {lab_pin.sym} 20 2500 0 0 {name=l_XM48_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 2500 0 0 {name=M49 model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 520 2530 0 0 {name=l_XM49_D lab=pr}
C {lab_pin.sym} 480 2500 0 0 {name=l_XM49_G lab=pd_b}
C {lab_pin.sym} 520 2470 0 0 {name=l_XM49_S lab=vdda}
C {lab_pin.sym} 520 2500 0 0 {name=l_XM49_B lab=vdda}
T {replica's gates to VDDA} 560 2480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2500 0 0 {name=R3 model=res_high_po_0p35 spiceprefix=X L=140}
C {lab_pin.sym} 1000 2530 0 0 {name=l_XR3_M lab=pr}
C {lab_pin.sym} 1000 2470 0 0 {name=l_XR3_P lab=r3}
C {lab_pin.sym} 980 2500 0 0 {name=l_XR3_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 2500 0 0 {name=R4 model=res_high_po_0p35 spiceprefix=X L=140}
C {lab_pin.sym} 1500 2530 0 0 {name=l_XR4_M lab=r3}
C {lab_pin.sym} 1500 2470 0 0 {name=l_XR4_P lab=r4}
C {lab_pin.sym} 1480 2500 0 0 {name=l_XR4_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2750 0 0 {name=R5 model=res_high_po_0p35 spiceprefix=X L=140}
C {lab_pin.sym} 0 2780 0 0 {name=l_XR5_M lab=r4}
C {lab_pin.sym} 0 2720 0 0 {name=l_XR5_P lab=r5}
C {lab_pin.sym} -20 2750 0 0 {name=l_XR5_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 2750 0 0 {name=R6 model=res_high_po_0p35 spiceprefix=X L=140}
C {lab_pin.sym} 500 2780 0 0 {name=l_XR6_M lab=r5}
C {lab_pin.sym} 500 2720 0 0 {name=l_XR6_P lab=pgc}
C {lab_pin.sym} 480 2750 0 0 {name=l_XR6_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2750 0 0 {name=M23 model=pfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1020 2780 0 0 {name=l_XM23_D lab=vdda}
C {lab_pin.sym} 980 2750 0 0 {name=l_XM23_G lab=pgc}
C {lab_pin.sym} 1020 2720 0 0 {name=l_XM23_S lab=vdda}
C {lab_pin.sym} 1020 2750 0 0 {name=l_XM23_B lab=vdda}
T {MOS capacitors, 7 pF} 1060 2730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2750 0 0 {name=M24 model=pfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1520 2780 0 0 {name=l_XM24_D lab=vdda}
C {lab_pin.sym} 1480 2750 0 0 {name=l_XM24_G lab=pgc}
C {lab_pin.sym} 1520 2720 0 0 {name=l_XM24_S lab=vdda}
C {lab_pin.sym} 1520 2750 0 0 {name=l_XM24_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=M25 model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 20 3030 0 0 {name=l_XM25_D lab=pgc}
C {lab_pin.sym} -20 3000 0 0 {name=l_XM25_G lab=pd_b}
C {lab_pin.sym} 20 2970 0 0 {name=l_XM25_S lab=vdda}
C {lab_pin.sym} 20 3000 0 0 {name=l_XM25_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 500 3000 0 0 {name=M21 model=nfet_01v8 spiceprefix=X W=4 L=8 nf=1}
C {lab_pin.sym} 520 2970 0 0 {name=l_XM21_D lab=iref}
C {lab_pin.sym} 480 3000 0 0 {name=l_XM21_G lab=iref}
C {lab_pin.sym} 520 3030 0 0 {name=l_XM21_S lab=vss}
C {lab_pin.sym} 520 3000 0 0 {name=l_XM21_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3000 0 0 {name=M41 model=nfet_01v8 spiceprefix=X W=4 L=8 nf=1}
C {lab_pin.sym} 1020 2970 0 0 {name=l_XM41_D lab=iref}
C {lab_pin.sym} 980 3000 0 0 {name=l_XM41_G lab=iref}
C {lab_pin.sym} 1020 3030 0 0 {name=l_XM41_S lab=vss}
C {lab_pin.sym} 1020 3000 0 0 {name=l_XM41_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3000 0 0 {name=M42 model=nfet_01v8 spiceprefix=X W=4 L=8 nf=1}
C {lab_pin.sym} 1520 2970 0 0 {name=l_XM42_D lab=iref}
C {lab_pin.sym} 1480 3000 0 0 {name=l_XM42_G lab=iref}
C {lab_pin.sym} 1520 3030 0 0 {name=l_XM42_S lab=vss}
C {lab_pin.sym} 1520 3000 0 0 {name=l_XM42_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3250 0 0 {name=M43 model=nfet_01v8 spiceprefix=X W=4 L=8 nf=1}
C {lab_pin.sym} 20 3220 0 0 {name=l_XM43_D lab=iref}
C {lab_pin.sym} -20 3250 0 0 {name=l_XM43_G lab=iref}
C {lab_pin.sym} 20 3280 0 0 {name=l_XM43_S lab=vss}
C {lab_pin.sym} 20 3250 0 0 {name=l_XM43_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 3250 0 0 {name=M44 model=nfet_01v8 spiceprefix=X W=4 L=8 nf=1}
C {lab_pin.sym} 520 3220 0 0 {name=l_XM44_D lab=iref}
C {lab_pin.sym} 480 3250 0 0 {name=l_XM44_G lab=iref}
C {lab_pin.sym} 520 3280 0 0 {name=l_XM44_S lab=vss}
C {lab_pin.sym} 520 3250 0 0 {name=l_XM44_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3250 0 0 {name=M22 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} 1020 3220 0 0 {name=l_XM22_D lab=iref}
C {lab_pin.sym} 980 3250 0 0 {name=l_XM22_G lab=pd}
C {lab_pin.sym} 1020 3280 0 0 {name=l_XM22_S lab=vss}
C {lab_pin.sym} 1020 3250 0 0 {name=l_XM22_B lab=vss}
T {shunt in power-down} 1060 3230 0 0 0.25 0.25 {}
C {capa.sym} 1500 3250 0 0 {name=Cw1 value=10f}
C {lab_pin.sym} 1500 3220 0 0 {name=l_Cw1_p lab=gn}
C {lab_pin.sym} 1500 3280 0 0 {name=l_Cw1_m lab=vss}
C {capa.sym} 0 3500 0 0 {name=Cw2 value=20f}
C {lab_pin.sym} 0 3470 0 0 {name=l_Cw2_p lab=pg}
C {lab_pin.sym} 0 3530 0 0 {name=l_Cw2_m lab=vss}
C {capa.sym} 500 3500 0 0 {name=Cw3 value=20f}
C {lab_pin.sym} 500 3470 0 0 {name=l_Cw3_p lab=iref}
C {lab_pin.sym} 500 3530 0 0 {name=l_Cw3_m lab=vss}
C {capa.sym} 1000 3500 0 0 {name=Cw4 value=5f}
C {lab_pin.sym} 1000 3470 0 0 {name=l_Cw4_p lab=s2}
C {lab_pin.sym} 1000 3530 0 0 {name=l_Cw4_m lab=vss}
C {capa.sym} 1500 3500 0 0 {name=Cw5 value=5f}
C {lab_pin.sym} 1500 3470 0 0 {name=l_Cw5_p lab=pgc}
C {lab_pin.sym} 1500 3530 0 0 {name=l_Cw5_m lab=vss}
C {capa.sym} 0 3750 0 0 {name=Cw6 value=2f}
C {lab_pin.sym} 0 3720 0 0 {name=l_Cw6_p lab=d1}
C {lab_pin.sym} 0 3780 0 0 {name=l_Cw6_m lab=vss}
C {capa.sym} 500 3750 0 0 {name=Cw7 value=2f}
C {lab_pin.sym} 500 3720 0 0 {name=l_Cw7_p lab=d2}
C {lab_pin.sym} 500 3780 0 0 {name=l_Cw7_m lab=vss}
C {capa.sym} 1000 3750 0 0 {name=Cw8 value=2f}
C {lab_pin.sym} 1000 3720 0 0 {name=l_Cw8_p lab=su}
C {lab_pin.sym} 1000 3780 0 0 {name=l_Cw8_m lab=vss}
C {capa.sym} 1500 3750 0 0 {name=Cw9 value=5f}
C {lab_pin.sym} 1500 3720 0 0 {name=l_Cw9_p lab=pr}
C {lab_pin.sym} 1500 3780 0 0 {name=l_Cw9_m lab=vss}
C {capa.sym} 0 4000 0 0 {name=Cw10 value=2f}
C {lab_pin.sym} 0 3970 0 0 {name=l_Cw10_p lab=d3}
C {lab_pin.sym} 0 4030 0 0 {name=l_Cw10_m lab=vss}
