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
C {lab_pin.sym} 20 -30 0 0 {name=l_XM1_D lab=gn}
C {lab_pin.sym} -20 0 0 0 {name=l_XM1_G lab=gn}
C {lab_pin.sym} 20 30 0 0 {name=l_XM1_S lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_XM1_B lab=vss}
T {unit, weak inversion at 1 uA} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 520 -30 0 0 {name=l_XM2_D lab=pg}
C {lab_pin.sym} 480 0 0 0 {name=l_XM2_G lab=gn}
C {lab_pin.sym} 520 30 0 0 {name=l_XM2_S lab=s2}
C {lab_pin.sym} 520 0 0 0 {name=l_XM2_B lab=vss}
T {K = 4 as four equal devices} 560 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M3 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l_XM3_D lab=pg}
C {lab_pin.sym} 980 0 0 0 {name=l_XM3_G lab=gn}
C {lab_pin.sym} 1020 30 0 0 {name=l_XM3_S lab=s2}
C {lab_pin.sym} 1020 0 0 0 {name=l_XM3_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M4 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l_XM4_D lab=pg}
C {lab_pin.sym} 1480 0 0 0 {name=l_XM4_G lab=gn}
C {lab_pin.sym} 1520 30 0 0 {name=l_XM4_S lab=s2}
C {lab_pin.sym} 1520 0 0 0 {name=l_XM4_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M5 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 20 220 0 0 {name=l_XM5_D lab=pg}
C {lab_pin.sym} -20 250 0 0 {name=l_XM5_G lab=gn}
C {lab_pin.sym} 20 280 0 0 {name=l_XM5_S lab=s2}
C {lab_pin.sym} 20 250 0 0 {name=l_XM5_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 250 0 0 {name=R1 model=res_high_po_0p35 spiceprefix=X L=30}
C {lab_pin.sym} 500 280 0 0 {name=l_XR1_M lab=s2}
C {lab_pin.sym} 500 220 0 0 {name=l_XR1_P lab=r1}
C {lab_pin.sym} 480 250 0 0 {name=l_XR1_B lab=vss}
T {Rb in two legs, same material as R} 560 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 250 0 0 {name=R2 model=res_high_po_0p35 spiceprefix=X L=30}
C {lab_pin.sym} 1000 280 0 0 {name=l_XR2_M lab=r1}
C {lab_pin.sym} 1000 220 0 0 {name=l_XR2_P lab=vss}
C {lab_pin.sym} 980 250 0 0 {name=l_XR2_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=M6 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1520 280 0 0 {name=l_XM6_D lab=gn}
C {lab_pin.sym} 1480 250 0 0 {name=l_XM6_G lab=pg}
C {lab_pin.sym} 1520 220 0 0 {name=l_XM6_S lab=vdda}
C {lab_pin.sym} 1520 250 0 0 {name=l_XM6_B lab=vdda}
T {1:1 PMOS mirror} 1560 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M7 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 20 530 0 0 {name=l_XM7_D lab=pg}
C {lab_pin.sym} -20 500 0 0 {name=l_XM7_G lab=pg}
C {lab_pin.sym} 20 470 0 0 {name=l_XM7_S lab=vdda}
C {lab_pin.sym} 20 500 0 0 {name=l_XM7_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=M8 model=pfet_01v8 spiceprefix=X W=0.42 L=8 nf=1}
C {lab_pin.sym} 520 530 0 0 {name=l_XM8_D lab=su}
C {lab_pin.sym} 480 500 0 0 {name=l_XM8_G lab=pd}
C {lab_pin.sym} 520 470 0 0 {name=l_XM8_S lab=vdda}
C {lab_pin.sym} 520 500 0 0 {name=l_XM8_B lab=vdda}
T {weak pull-up, L=8 is the longest that the ss model accepts} 560 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=M9 model=nfet_01v8 spiceprefix=X W=2 L=1 nf=1}
C {lab_pin.sym} 1020 470 0 0 {name=l_XM9_D lab=su}
C {lab_pin.sym} 980 500 0 0 {name=l_XM9_G lab=gn}
C {lab_pin.sym} 1020 530 0 0 {name=l_XM9_S lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l_XM9_B lab=vss}
T {wins once gn reaches about 0.4 V} 1060 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M10 model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1}
C {lab_pin.sym} 1520 470 0 0 {name=l_XM10_D lab=pg}
C {lab_pin.sym} 1480 500 0 0 {name=l_XM10_G lab=su}
C {lab_pin.sym} 1520 530 0 0 {name=l_XM10_S lab=sk}
C {lab_pin.sym} 1520 500 0 0 {name=l_XM10_B lab=vss}
T {pulls the PMOS gates down} 1560 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M11 model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 20 720 0 0 {name=l_XM11_D lab=sk}
C {lab_pin.sym} -20 750 0 0 {name=l_XM11_G lab=pd_b}
C {lab_pin.sym} 20 780 0 0 {name=l_XM11_S lab=vss}
C {lab_pin.sym} 20 750 0 0 {name=l_XM11_B lab=vss}
T {no start-up kick in power-down} 60 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 750 0 0 {name=M12 model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 520 780 0 0 {name=l_XM12_D lab=pg}
C {lab_pin.sym} 480 750 0 0 {name=l_XM12_G lab=pd_b}
C {lab_pin.sym} 520 720 0 0 {name=l_XM12_S lab=vdda}
C {lab_pin.sym} 520 750 0 0 {name=l_XM12_B lab=vdda}
T {PMOS gates to VDDA} 560 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=M13 model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1020 720 0 0 {name=l_XM13_D lab=gn}
C {lab_pin.sym} 980 750 0 0 {name=l_XM13_G lab=pd}
C {lab_pin.sym} 1020 780 0 0 {name=l_XM13_S lab=vss}
C {lab_pin.sym} 1020 750 0 0 {name=l_XM13_B lab=vss}
T {NMOS gate to VSS} 1060 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=M14 model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1520 720 0 0 {name=l_XM14_D lab=su}
C {lab_pin.sym} 1480 750 0 0 {name=l_XM14_G lab=pd}
C {lab_pin.sym} 1520 780 0 0 {name=l_XM14_S lab=vss}
C {lab_pin.sym} 1520 750 0 0 {name=l_XM14_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M15 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 20 1030 0 0 {name=l_XM15_D lab=ibn_a0}
C {lab_pin.sym} -20 1000 0 0 {name=l_XM15_G lab=pg}
C {lab_pin.sym} 20 970 0 0 {name=l_XM15_S lab=vdda}
C {lab_pin.sym} 20 1000 0 0 {name=l_XM15_B lab=vdda}
T {stage A0} 60 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=M16 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 520 1030 0 0 {name=l_XM16_D lab=ibn_c}
C {lab_pin.sym} 480 1000 0 0 {name=l_XM16_G lab=pgc}
C {lab_pin.sym} 520 970 0 0 {name=l_XM16_S lab=vdda}
C {lab_pin.sym} 520 1000 0 0 {name=l_XM16_B lab=vdda}
T {stage C, delayed} 560 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=M17 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1020 1030 0 0 {name=l_XM17_D lab=ibn_om}
C {lab_pin.sym} 980 1000 0 0 {name=l_XM17_G lab=pg}
C {lab_pin.sym} 1020 970 0 0 {name=l_XM17_S lab=vdda}
C {lab_pin.sym} 1020 1000 0 0 {name=l_XM17_B lab=vdda}
T {mirror cascodes} 1060 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=M18 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1520 1030 0 0 {name=l_XM18_D lab=ibn_agc}
C {lab_pin.sym} 1480 1000 0 0 {name=l_XM18_G lab=pg}
C {lab_pin.sym} 1520 970 0 0 {name=l_XM18_S lab=vdda}
C {lab_pin.sym} 1520 1000 0 0 {name=l_XM18_B lab=vdda}
T {amplitude loop} 1560 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=M19 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 20 1280 0 0 {name=l_XM19_D lab=ibn_buf1}
C {lab_pin.sym} -20 1250 0 0 {name=l_XM19_G lab=pg}
C {lab_pin.sym} 20 1220 0 0 {name=l_XM19_S lab=vdda}
C {lab_pin.sym} 20 1250 0 0 {name=l_XM19_B lab=vdda}
T {buffers} 60 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1250 0 0 {name=M20 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 520 1280 0 0 {name=l_XM20_D lab=ibn_buf2}
C {lab_pin.sym} 480 1250 0 0 {name=l_XM20_G lab=pg}
C {lab_pin.sym} 520 1220 0 0 {name=l_XM20_S lab=vdda}
C {lab_pin.sym} 520 1250 0 0 {name=l_XM20_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1250 0 0 {name=M26 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1}
C {lab_pin.sym} 1020 1280 0 0 {name=l_XM26_D lab=ibn_vref}
C {lab_pin.sym} 980 1250 0 0 {name=l_XM26_G lab=pg}
C {lab_pin.sym} 1020 1220 0 0 {name=l_XM26_S lab=vdda}
C {lab_pin.sym} 1020 1250 0 0 {name=l_XM26_B lab=vdda}
T {quiet reference} 1060 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1250 0 0 {name=R3 model=res_high_po_0p35 spiceprefix=X L=140}
C {lab_pin.sym} 1500 1280 0 0 {name=l_XR3_M lab=pg}
C {lab_pin.sym} 1500 1220 0 0 {name=l_XR3_P lab=r3}
C {lab_pin.sym} 1480 1250 0 0 {name=l_XR3_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1500 0 0 {name=R4 model=res_high_po_0p35 spiceprefix=X L=140}
C {lab_pin.sym} 0 1530 0 0 {name=l_XR4_M lab=r3}
C {lab_pin.sym} 0 1470 0 0 {name=l_XR4_P lab=r4}
C {lab_pin.sym} -20 1500 0 0 {name=l_XR4_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1500 0 0 {name=R5 model=res_high_po_0p35 spiceprefix=X L=140}
C {lab_pin.sym} 500 1530 0 0 {name=l_XR5_M lab=r4}
C {lab_pin.sym} 500 1470 0 0 {name=l_XR5_P lab=r5}
C {lab_pin.sym} 480 1500 0 0 {name=l_XR5_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1500 0 0 {name=R6 model=res_high_po_0p35 spiceprefix=X L=140}
C {lab_pin.sym} 1000 1530 0 0 {name=l_XR6_M lab=r5}
C {lab_pin.sym} 1000 1470 0 0 {name=l_XR6_P lab=pgc}
C {lab_pin.sym} 980 1500 0 0 {name=l_XR6_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=M23 model=pfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1520 1530 0 0 {name=l_XM23_D lab=vdda}
C {lab_pin.sym} 1480 1500 0 0 {name=l_XM23_G lab=pgc}
C {lab_pin.sym} 1520 1470 0 0 {name=l_XM23_S lab=vdda}
C {lab_pin.sym} 1520 1500 0 0 {name=l_XM23_B lab=vdda}
T {MOS capacitors, 7 pF} 1560 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=M24 model=pfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 20 1780 0 0 {name=l_XM24_D lab=vdda}
C {lab_pin.sym} -20 1750 0 0 {name=l_XM24_G lab=pgc}
C {lab_pin.sym} 20 1720 0 0 {name=l_XM24_S lab=vdda}
C {lab_pin.sym} 20 1750 0 0 {name=l_XM24_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 1750 0 0 {name=M25 model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 520 1780 0 0 {name=l_XM25_D lab=pgc}
C {lab_pin.sym} 480 1750 0 0 {name=l_XM25_G lab=pd_b}
C {lab_pin.sym} 520 1720 0 0 {name=l_XM25_S lab=vdda}
C {lab_pin.sym} 520 1750 0 0 {name=l_XM25_B lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1750 0 0 {name=M21 model=nfet_01v8 spiceprefix=X W=20 L=8 nf=5}
C {lab_pin.sym} 1020 1720 0 0 {name=l_XM21_D lab=iref}
C {lab_pin.sym} 980 1750 0 0 {name=l_XM21_G lab=iref}
C {lab_pin.sym} 1020 1780 0 0 {name=l_XM21_S lab=vss}
C {lab_pin.sym} 1020 1750 0 0 {name=l_XM21_B lab=vss}
T {five 0.2 uA units, W=4 L=8 each for matching, copied by the amplitude loop} 1060 1730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1750 0 0 {name=M22 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} 1520 1720 0 0 {name=l_XM22_D lab=iref}
C {lab_pin.sym} 1480 1750 0 0 {name=l_XM22_G lab=pd}
C {lab_pin.sym} 1520 1780 0 0 {name=l_XM22_S lab=vss}
C {lab_pin.sym} 1520 1750 0 0 {name=l_XM22_B lab=vss}
C {capa.sym} 0 2000 0 0 {name=Cw1 value=10f}
C {lab_pin.sym} 0 1970 0 0 {name=l_Cw1_p lab=gn}
C {lab_pin.sym} 0 2030 0 0 {name=l_Cw1_m lab=vss}
C {capa.sym} 500 2000 0 0 {name=Cw2 value=20f}
C {lab_pin.sym} 500 1970 0 0 {name=l_Cw2_p lab=pg}
C {lab_pin.sym} 500 2030 0 0 {name=l_Cw2_m lab=vss}
C {capa.sym} 1000 2000 0 0 {name=Cw3 value=20f}
C {lab_pin.sym} 1000 1970 0 0 {name=l_Cw3_p lab=iref}
C {lab_pin.sym} 1000 2030 0 0 {name=l_Cw3_m lab=vss}
C {capa.sym} 1500 2000 0 0 {name=Cw4 value=5f}
C {lab_pin.sym} 1500 1970 0 0 {name=l_Cw4_p lab=s2}
C {lab_pin.sym} 1500 2030 0 0 {name=l_Cw4_m lab=vss}
C {capa.sym} 0 2250 0 0 {name=Cw5 value=5f}
C {lab_pin.sym} 0 2220 0 0 {name=l_Cw5_p lab=pgc}
C {lab_pin.sym} 0 2280 0 0 {name=l_Cw5_m lab=vss}
