v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trimdac: typed out by spice2sch.tcl from src/trimdac.cir} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 -100 0 0 {name=p_ibn_b lab=ibn_b}
C {iopin.sym} -300 -60 0 0 {name=p_t0 lab=t0}
C {iopin.sym} -300 -20 0 0 {name=p_t1 lab=t1}
C {iopin.sym} -300 20 0 0 {name=p_t2 lab=t2}
C {iopin.sym} -300 60 0 0 {name=p_t3 lab=t3}
C {iopin.sym} -300 100 0 0 {name=p_t4 lab=t4}
C {iopin.sym} -300 140 0 0 {name=p_t5 lab=t5}
C {iopin.sym} -300 180 0 0 {name=p_pd lab=pd}
C {iopin.sym} -300 220 0 0 {name=p_pd_b lab=pd_b}
C {iopin.sym} -300 260 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -300 300 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 20 -30 0 0 {name=l_XM1_D lab=gn}
C {lab_pin.sym} -20 0 0 0 {name=l_XM1_G lab=gn}
C {lab_pin.sym} 20 30 0 0 {name=l_XM1_S lab=dg}
C {lab_pin.sym} 20 0 0 0 {name=l_XM1_B lab=vss}
T {stage B pair device at a quarter of its current} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 0 0 0 {name=R1 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 30 0 0 {name=l_XR1_M lab=dg}
C {lab_pin.sym} 500 -30 0 0 {name=l_XR1_P lab=dg1}
C {lab_pin.sym} 480 0 0 0 {name=l_XR1_B lab=vss}
T {offsets the moderate-inversion droop of gm R} 560 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=R2 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 30 0 0 {name=l_XR2_M lab=dg1}
C {lab_pin.sym} 1000 -30 0 0 {name=l_XR2_P lab=dg2}
C {lab_pin.sym} 980 0 0 0 {name=l_XR2_B lab=vss}
T {offsets the moderate-inversion droop of gm R} 1060 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 0 0 0 {name=R3 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 30 0 0 {name=l_XR3_M lab=dg2}
C {lab_pin.sym} 1500 -30 0 0 {name=l_XR3_P lab=dg3}
C {lab_pin.sym} 1480 0 0 0 {name=l_XR3_B lab=vss}
T {offsets the moderate-inversion droop of gm R} 1560 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 250 0 0 {name=R4 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 280 0 0 {name=l_XR4_M lab=dg3}
C {lab_pin.sym} 0 220 0 0 {name=l_XR4_P lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l_XR4_B lab=vss}
T {offsets the moderate-inversion droop of gm R} 60 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 250 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 520 220 0 0 {name=l_XM2_D lab=kd}
C {lab_pin.sym} 480 250 0 0 {name=l_XM2_G lab=gn}
C {lab_pin.sym} 520 280 0 0 {name=l_XM2_S lab=sk}
C {lab_pin.sym} 520 250 0 0 {name=l_XM2_B lab=vss}
T {K = 4 as repeated units} 560 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 250 0 0 {name=M3 model=nfet_01v8_lvt spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1020 220 0 0 {name=l_XM3_D lab=kd}
C {lab_pin.sym} 980 250 0 0 {name=l_XM3_G lab=gn}
C {lab_pin.sym} 1020 280 0 0 {name=l_XM3_S lab=sk}
C {lab_pin.sym} 1020 250 0 0 {name=l_XM3_B lab=vss}
T {K = 4 as repeated units} 1060 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 250 0 0 {name=M4 model=nfet_01v8_lvt spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1520 220 0 0 {name=l_XM4_D lab=kd}
C {lab_pin.sym} 1480 250 0 0 {name=l_XM4_G lab=gn}
C {lab_pin.sym} 1520 280 0 0 {name=l_XM4_S lab=sk}
C {lab_pin.sym} 1520 250 0 0 {name=l_XM4_B lab=vss}
T {K = 4 as repeated units} 1560 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=M5 model=nfet_01v8_lvt spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 20 470 0 0 {name=l_XM5_D lab=kd}
C {lab_pin.sym} -20 500 0 0 {name=l_XM5_G lab=gn}
C {lab_pin.sym} 20 530 0 0 {name=l_XM5_S lab=sk}
C {lab_pin.sym} 20 500 0 0 {name=l_XM5_B lab=vss}
T {K = 4 as repeated units} 60 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 500 0 0 {name=M6 model=nfet_01v8_lvt spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 520 470 0 0 {name=l_XM6_D lab=gc}
C {lab_pin.sym} 480 500 0 0 {name=l_XM6_G lab=gc}
C {lab_pin.sym} 520 530 0 0 {name=l_XM6_S lab=gn}
C {lab_pin.sym} 520 500 0 0 {name=l_XM6_B lab=vss}
T {unit size, cascode gate one VGS above gn} 560 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 500 0 0 {name=M7 model=nfet_01v8_lvt spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1020 470 0 0 {name=l_XM7_D lab=pg}
C {lab_pin.sym} 980 500 0 0 {name=l_XM7_G lab=gc}
C {lab_pin.sym} 1020 530 0 0 {name=l_XM7_S lab=kd}
C {lab_pin.sym} 1020 500 0 0 {name=l_XM7_B lab=vss}
T {unit size, holds the K drains at gn against DIBL} 1060 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 500 0 0 {name=M8 model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=1}
C {lab_pin.sym} 1520 530 0 0 {name=l_XM8_D lab=gc}
C {lab_pin.sym} 1480 500 0 0 {name=l_XM8_G lab=pg}
C {lab_pin.sym} 1520 470 0 0 {name=l_XM8_S lab=vp}
C {lab_pin.sym} 1520 500 0 0 {name=l_XM8_B lab=vdda}
T {1:1, LVT for headroom at 1.62 V, L=4 to match} 1560 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 750 0 0 {name=M9 model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=1}
C {lab_pin.sym} 20 780 0 0 {name=l_XM9_D lab=pg}
C {lab_pin.sym} -20 750 0 0 {name=l_XM9_G lab=pg}
C {lab_pin.sym} 20 720 0 0 {name=l_XM9_S lab=vp}
C {lab_pin.sym} 20 750 0 0 {name=l_XM9_B lab=vdda}
T {matches XM8} 60 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 750 0 0 {name=R5 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 780 0 0 {name=l_XR5_M lab=sk}
C {lab_pin.sym} 500 720 0 0 {name=l_XR5_P lab=f1}
C {lab_pin.sym} 480 750 0 0 {name=l_XR5_B lab=vss}
T {unit, 23 squares for ratio matching} 560 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 750 0 0 {name=R6 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 780 0 0 {name=l_XR6_M lab=f1}
C {lab_pin.sym} 1000 720 0 0 {name=l_XR6_P lab=f2}
C {lab_pin.sym} 980 750 0 0 {name=l_XR6_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 750 0 0 {name=R7 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 780 0 0 {name=l_XR7_M lab=f2}
C {lab_pin.sym} 1500 720 0 0 {name=l_XR7_P lab=f3}
C {lab_pin.sym} 1480 750 0 0 {name=l_XR7_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1000 0 0 {name=R8 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 1030 0 0 {name=l_XR8_M lab=f3}
C {lab_pin.sym} 0 970 0 0 {name=l_XR8_P lab=f4}
C {lab_pin.sym} -20 1000 0 0 {name=l_XR8_B lab=vss}
T {unit, 23 squares for ratio matching} 60 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1000 0 0 {name=R9 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 1030 0 0 {name=l_XR9_M lab=f4}
C {lab_pin.sym} 500 970 0 0 {name=l_XR9_P lab=f5}
C {lab_pin.sym} 480 1000 0 0 {name=l_XR9_B lab=vss}
T {unit, 23 squares for ratio matching} 560 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1000 0 0 {name=R10 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 1030 0 0 {name=l_XR10_M lab=f5}
C {lab_pin.sym} 1000 970 0 0 {name=l_XR10_P lab=f6}
C {lab_pin.sym} 980 1000 0 0 {name=l_XR10_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1000 0 0 {name=R11 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 1030 0 0 {name=l_XR11_M lab=f6}
C {lab_pin.sym} 1500 970 0 0 {name=l_XR11_P lab=f7}
C {lab_pin.sym} 1480 1000 0 0 {name=l_XR11_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1250 0 0 {name=R12 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 1280 0 0 {name=l_XR12_M lab=f7}
C {lab_pin.sym} 0 1220 0 0 {name=l_XR12_P lab=f8}
C {lab_pin.sym} -20 1250 0 0 {name=l_XR12_B lab=vss}
T {unit, 23 squares for ratio matching} 60 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1250 0 0 {name=R13 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 1280 0 0 {name=l_XR13_M lab=f8}
C {lab_pin.sym} 500 1220 0 0 {name=l_XR13_P lab=f9}
C {lab_pin.sym} 480 1250 0 0 {name=l_XR13_B lab=vss}
T {unit, 23 squares for ratio matching} 560 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1250 0 0 {name=R14 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 1280 0 0 {name=l_XR14_M lab=f9}
C {lab_pin.sym} 1000 1220 0 0 {name=l_XR14_P lab=f10}
C {lab_pin.sym} 980 1250 0 0 {name=l_XR14_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1250 0 0 {name=R15 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 1280 0 0 {name=l_XR15_M lab=f10}
C {lab_pin.sym} 1500 1220 0 0 {name=l_XR15_P lab=f11}
C {lab_pin.sym} 1480 1250 0 0 {name=l_XR15_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1500 0 0 {name=R16 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 1530 0 0 {name=l_XR16_M lab=f11}
C {lab_pin.sym} 0 1470 0 0 {name=l_XR16_P lab=f12}
C {lab_pin.sym} -20 1500 0 0 {name=l_XR16_B lab=vss}
T {unit, 23 squares for ratio matching} 60 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1500 0 0 {name=R17 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 1530 0 0 {name=l_XR17_M lab=f12}
C {lab_pin.sym} 500 1470 0 0 {name=l_XR17_P lab=f13}
C {lab_pin.sym} 480 1500 0 0 {name=l_XR17_B lab=vss}
T {unit, 23 squares for ratio matching} 560 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1500 0 0 {name=R18 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 1530 0 0 {name=l_XR18_M lab=f13}
C {lab_pin.sym} 1000 1470 0 0 {name=l_XR18_P lab=f14}
C {lab_pin.sym} 980 1500 0 0 {name=l_XR18_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1500 0 0 {name=R19 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 1530 0 0 {name=l_XR19_M lab=f14}
C {lab_pin.sym} 1500 1470 0 0 {name=l_XR19_P lab=f15}
C {lab_pin.sym} 1480 1500 0 0 {name=l_XR19_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1750 0 0 {name=R20 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 1780 0 0 {name=l_XR20_M lab=f15}
C {lab_pin.sym} 0 1720 0 0 {name=l_XR20_P lab=f16}
C {lab_pin.sym} -20 1750 0 0 {name=l_XR20_B lab=vss}
T {unit, 23 squares for ratio matching} 60 1730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1750 0 0 {name=R21 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 1780 0 0 {name=l_XR21_M lab=f16}
C {lab_pin.sym} 500 1720 0 0 {name=l_XR21_P lab=f17}
C {lab_pin.sym} 480 1750 0 0 {name=l_XR21_B lab=vss}
T {unit, 23 squares for ratio matching} 560 1730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1750 0 0 {name=R22 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 1780 0 0 {name=l_XR22_M lab=f17}
C {lab_pin.sym} 1000 1720 0 0 {name=l_XR22_P lab=f18}
C {lab_pin.sym} 980 1750 0 0 {name=l_XR22_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 1730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1750 0 0 {name=R23 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 1780 0 0 {name=l_XR23_M lab=f18}
C {lab_pin.sym} 1500 1720 0 0 {name=l_XR23_P lab=f19}
C {lab_pin.sym} 1480 1750 0 0 {name=l_XR23_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 1730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2000 0 0 {name=R24 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 2030 0 0 {name=l_XR24_M lab=f19}
C {lab_pin.sym} 0 1970 0 0 {name=l_XR24_P lab=f20}
C {lab_pin.sym} -20 2000 0 0 {name=l_XR24_B lab=vss}
T {unit, 23 squares for ratio matching} 60 1980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 2000 0 0 {name=R25 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 2030 0 0 {name=l_XR25_M lab=f20}
C {lab_pin.sym} 500 1970 0 0 {name=l_XR25_P lab=f21}
C {lab_pin.sym} 480 2000 0 0 {name=l_XR25_B lab=vss}
T {unit, 23 squares for ratio matching} 560 1980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2000 0 0 {name=R26 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 2030 0 0 {name=l_XR26_M lab=f21}
C {lab_pin.sym} 1000 1970 0 0 {name=l_XR26_P lab=f22}
C {lab_pin.sym} 980 2000 0 0 {name=l_XR26_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 1980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 2000 0 0 {name=R27 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 2030 0 0 {name=l_XR27_M lab=f22}
C {lab_pin.sym} 1500 1970 0 0 {name=l_XR27_P lab=f23}
C {lab_pin.sym} 1480 2000 0 0 {name=l_XR27_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 1980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2250 0 0 {name=R28 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 2280 0 0 {name=l_XR28_M lab=f23}
C {lab_pin.sym} 0 2220 0 0 {name=l_XR28_P lab=f24}
C {lab_pin.sym} -20 2250 0 0 {name=l_XR28_B lab=vss}
T {unit, 23 squares for ratio matching} 60 2230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 2250 0 0 {name=R29 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 2280 0 0 {name=l_XR29_M lab=f24}
C {lab_pin.sym} 500 2220 0 0 {name=l_XR29_P lab=s0}
C {lab_pin.sym} 480 2250 0 0 {name=l_XR29_B lab=vss}
T {unit, 23 squares for ratio matching} 560 2230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2250 0 0 {name=R30 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 2280 0 0 {name=l_XR30_M lab=s0}
C {lab_pin.sym} 1000 2220 0 0 {name=l_XR30_P lab=s1}
C {lab_pin.sym} 980 2250 0 0 {name=l_XR30_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 2230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2250 0 0 {name=M10 model=nfet_01v8 spiceprefix=X W=8 L=0.15 nf=2}
C {lab_pin.sym} 1520 2220 0 0 {name=l_XM10_D lab=s0}
C {lab_pin.sym} 1480 2250 0 0 {name=l_XM10_G lab=t0}
C {lab_pin.sym} 1520 2280 0 0 {name=l_XM10_S lab=s1}
C {lab_pin.sym} 1520 2250 0 0 {name=l_XM10_B lab=vss}
T {on-resistance under 2% of a unit} 1560 2230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2500 0 0 {name=R31 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 2530 0 0 {name=l_XR31_M lab=s1}
C {lab_pin.sym} 0 2470 0 0 {name=l_XR31_P lab=s1_1}
C {lab_pin.sym} -20 2500 0 0 {name=l_XR31_B lab=vss}
T {unit, 23 squares for ratio matching} 60 2480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 2500 0 0 {name=R32 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 2530 0 0 {name=l_XR32_M lab=s1_1}
C {lab_pin.sym} 500 2470 0 0 {name=l_XR32_P lab=s2}
C {lab_pin.sym} 480 2500 0 0 {name=l_XR32_B lab=vss}
T {unit, 23 squares for ratio matching} 560 2480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2500 0 0 {name=M11 model=nfet_01v8 spiceprefix=X W=8 L=0.15 nf=2}
C {lab_pin.sym} 1020 2470 0 0 {name=l_XM11_D lab=s1}
C {lab_pin.sym} 980 2500 0 0 {name=l_XM11_G lab=t1}
C {lab_pin.sym} 1020 2530 0 0 {name=l_XM11_S lab=s2}
C {lab_pin.sym} 1020 2500 0 0 {name=l_XM11_B lab=vss}
T {on-resistance under 2% of a unit} 1060 2480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 2500 0 0 {name=R33 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 2530 0 0 {name=l_XR33_M lab=s2}
C {lab_pin.sym} 1500 2470 0 0 {name=l_XR33_P lab=s2_1}
C {lab_pin.sym} 1480 2500 0 0 {name=l_XR33_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 2480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2750 0 0 {name=R34 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 2780 0 0 {name=l_XR34_M lab=s2_1}
C {lab_pin.sym} 0 2720 0 0 {name=l_XR34_P lab=s2_2}
C {lab_pin.sym} -20 2750 0 0 {name=l_XR34_B lab=vss}
T {unit, 23 squares for ratio matching} 60 2730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 2750 0 0 {name=R35 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 2780 0 0 {name=l_XR35_M lab=s2_2}
C {lab_pin.sym} 500 2720 0 0 {name=l_XR35_P lab=s2_3}
C {lab_pin.sym} 480 2750 0 0 {name=l_XR35_B lab=vss}
T {unit, 23 squares for ratio matching} 560 2730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2750 0 0 {name=R36 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 2780 0 0 {name=l_XR36_M lab=s2_3}
C {lab_pin.sym} 1000 2720 0 0 {name=l_XR36_P lab=s3}
C {lab_pin.sym} 980 2750 0 0 {name=l_XR36_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 2730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2750 0 0 {name=M12 model=nfet_01v8 spiceprefix=X W=8 L=0.15 nf=2}
C {lab_pin.sym} 1520 2720 0 0 {name=l_XM12_D lab=s2}
C {lab_pin.sym} 1480 2750 0 0 {name=l_XM12_G lab=t2}
C {lab_pin.sym} 1520 2780 0 0 {name=l_XM12_S lab=s3}
C {lab_pin.sym} 1520 2750 0 0 {name=l_XM12_B lab=vss}
T {on-resistance under 2% of a unit} 1560 2730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3000 0 0 {name=R37 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 3030 0 0 {name=l_XR37_M lab=s3}
C {lab_pin.sym} 0 2970 0 0 {name=l_XR37_P lab=s3_1}
C {lab_pin.sym} -20 3000 0 0 {name=l_XR37_B lab=vss}
T {unit, 23 squares for ratio matching} 60 2980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 3000 0 0 {name=R38 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 3030 0 0 {name=l_XR38_M lab=s3_1}
C {lab_pin.sym} 500 2970 0 0 {name=l_XR38_P lab=s3_2}
C {lab_pin.sym} 480 3000 0 0 {name=l_XR38_B lab=vss}
T {unit, 23 squares for ratio matching} 560 2980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 3000 0 0 {name=R39 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 3030 0 0 {name=l_XR39_M lab=s3_2}
C {lab_pin.sym} 1000 2970 0 0 {name=l_XR39_P lab=s3_3}
C {lab_pin.sym} 980 3000 0 0 {name=l_XR39_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 2980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 3000 0 0 {name=R40 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 3030 0 0 {name=l_XR40_M lab=s3_3}
C {lab_pin.sym} 1500 2970 0 0 {name=l_XR40_P lab=s3_4}
C {lab_pin.sym} 1480 3000 0 0 {name=l_XR40_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 2980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3250 0 0 {name=R41 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 3280 0 0 {name=l_XR41_M lab=s3_4}
C {lab_pin.sym} 0 3220 0 0 {name=l_XR41_P lab=s3_5}
C {lab_pin.sym} -20 3250 0 0 {name=l_XR41_B lab=vss}
T {unit, 23 squares for ratio matching} 60 3230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 3250 0 0 {name=R42 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 3280 0 0 {name=l_XR42_M lab=s3_5}
C {lab_pin.sym} 500 3220 0 0 {name=l_XR42_P lab=s3_6}
C {lab_pin.sym} 480 3250 0 0 {name=l_XR42_B lab=vss}
T {unit, 23 squares for ratio matching} 560 3230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 3250 0 0 {name=R43 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 3280 0 0 {name=l_XR43_M lab=s3_6}
C {lab_pin.sym} 1000 3220 0 0 {name=l_XR43_P lab=s3_7}
C {lab_pin.sym} 980 3250 0 0 {name=l_XR43_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 3230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 3250 0 0 {name=R44 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 3280 0 0 {name=l_XR44_M lab=s3_7}
C {lab_pin.sym} 1500 3220 0 0 {name=l_XR44_P lab=s4}
C {lab_pin.sym} 1480 3250 0 0 {name=l_XR44_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 3230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3500 0 0 {name=M13 model=nfet_01v8 spiceprefix=X W=8 L=0.15 nf=2}
C {lab_pin.sym} 20 3470 0 0 {name=l_XM13_D lab=s3}
C {lab_pin.sym} -20 3500 0 0 {name=l_XM13_G lab=t3}
C {lab_pin.sym} 20 3530 0 0 {name=l_XM13_S lab=s4}
C {lab_pin.sym} 20 3500 0 0 {name=l_XM13_B lab=vss}
T {on-resistance under 2% of a unit} 60 3480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 3500 0 0 {name=R45 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 3530 0 0 {name=l_XR45_M lab=s4}
C {lab_pin.sym} 500 3470 0 0 {name=l_XR45_P lab=s4_1}
C {lab_pin.sym} 480 3500 0 0 {name=l_XR45_B lab=vss}
T {unit, 23 squares for ratio matching} 560 3480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 3500 0 0 {name=R46 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 3530 0 0 {name=l_XR46_M lab=s4_1}
C {lab_pin.sym} 1000 3470 0 0 {name=l_XR46_P lab=s4_2}
C {lab_pin.sym} 980 3500 0 0 {name=l_XR46_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 3480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 3500 0 0 {name=R47 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 3530 0 0 {name=l_XR47_M lab=s4_2}
C {lab_pin.sym} 1500 3470 0 0 {name=l_XR47_P lab=s4_3}
C {lab_pin.sym} 1480 3500 0 0 {name=l_XR47_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 3480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3750 0 0 {name=R48 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 3780 0 0 {name=l_XR48_M lab=s4_3}
C {lab_pin.sym} 0 3720 0 0 {name=l_XR48_P lab=s4_4}
C {lab_pin.sym} -20 3750 0 0 {name=l_XR48_B lab=vss}
T {unit, 23 squares for ratio matching} 60 3730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 3750 0 0 {name=R49 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 3780 0 0 {name=l_XR49_M lab=s4_4}
C {lab_pin.sym} 500 3720 0 0 {name=l_XR49_P lab=s4_5}
C {lab_pin.sym} 480 3750 0 0 {name=l_XR49_B lab=vss}
T {unit, 23 squares for ratio matching} 560 3730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 3750 0 0 {name=R50 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 3780 0 0 {name=l_XR50_M lab=s4_5}
C {lab_pin.sym} 1000 3720 0 0 {name=l_XR50_P lab=s4_6}
C {lab_pin.sym} 980 3750 0 0 {name=l_XR50_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 3730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 3750 0 0 {name=R51 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 3780 0 0 {name=l_XR51_M lab=s4_6}
C {lab_pin.sym} 1500 3720 0 0 {name=l_XR51_P lab=s4_7}
C {lab_pin.sym} 1480 3750 0 0 {name=l_XR51_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 3730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 4000 0 0 {name=R52 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 4030 0 0 {name=l_XR52_M lab=s4_7}
C {lab_pin.sym} 0 3970 0 0 {name=l_XR52_P lab=s4_8}
C {lab_pin.sym} -20 4000 0 0 {name=l_XR52_B lab=vss}
T {unit, 23 squares for ratio matching} 60 3980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 4000 0 0 {name=R53 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 4030 0 0 {name=l_XR53_M lab=s4_8}
C {lab_pin.sym} 500 3970 0 0 {name=l_XR53_P lab=s4_9}
C {lab_pin.sym} 480 4000 0 0 {name=l_XR53_B lab=vss}
T {unit, 23 squares for ratio matching} 560 3980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 4000 0 0 {name=R54 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 4030 0 0 {name=l_XR54_M lab=s4_9}
C {lab_pin.sym} 1000 3970 0 0 {name=l_XR54_P lab=s4_10}
C {lab_pin.sym} 980 4000 0 0 {name=l_XR54_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 3980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 4000 0 0 {name=R55 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 4030 0 0 {name=l_XR55_M lab=s4_10}
C {lab_pin.sym} 1500 3970 0 0 {name=l_XR55_P lab=s4_11}
C {lab_pin.sym} 1480 4000 0 0 {name=l_XR55_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 3980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 4250 0 0 {name=R56 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 4280 0 0 {name=l_XR56_M lab=s4_11}
C {lab_pin.sym} 0 4220 0 0 {name=l_XR56_P lab=s4_12}
C {lab_pin.sym} -20 4250 0 0 {name=l_XR56_B lab=vss}
T {unit, 23 squares for ratio matching} 60 4230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 4250 0 0 {name=R57 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 4280 0 0 {name=l_XR57_M lab=s4_12}
C {lab_pin.sym} 500 4220 0 0 {name=l_XR57_P lab=s4_13}
C {lab_pin.sym} 480 4250 0 0 {name=l_XR57_B lab=vss}
T {unit, 23 squares for ratio matching} 560 4230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 4250 0 0 {name=R58 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 4280 0 0 {name=l_XR58_M lab=s4_13}
C {lab_pin.sym} 1000 4220 0 0 {name=l_XR58_P lab=s4_14}
C {lab_pin.sym} 980 4250 0 0 {name=l_XR58_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 4230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 4250 0 0 {name=R59 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 4280 0 0 {name=l_XR59_M lab=s4_14}
C {lab_pin.sym} 1500 4220 0 0 {name=l_XR59_P lab=s4_15}
C {lab_pin.sym} 1480 4250 0 0 {name=l_XR59_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 4230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 4500 0 0 {name=R60 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 4530 0 0 {name=l_XR60_M lab=s4_15}
C {lab_pin.sym} 0 4470 0 0 {name=l_XR60_P lab=s5}
C {lab_pin.sym} -20 4500 0 0 {name=l_XR60_B lab=vss}
T {unit, 23 squares for ratio matching} 60 4480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 4500 0 0 {name=M14 model=nfet_01v8 spiceprefix=X W=8 L=0.15 nf=2}
C {lab_pin.sym} 520 4470 0 0 {name=l_XM14_D lab=s4}
C {lab_pin.sym} 480 4500 0 0 {name=l_XM14_G lab=t4}
C {lab_pin.sym} 520 4530 0 0 {name=l_XM14_S lab=s5}
C {lab_pin.sym} 520 4500 0 0 {name=l_XM14_B lab=vss}
T {on-resistance under 2% of a unit} 560 4480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 4500 0 0 {name=R61 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 4530 0 0 {name=l_XR61_M lab=s5}
C {lab_pin.sym} 1000 4470 0 0 {name=l_XR61_P lab=s5_1}
C {lab_pin.sym} 980 4500 0 0 {name=l_XR61_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 4480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 4500 0 0 {name=R62 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 4530 0 0 {name=l_XR62_M lab=s5_1}
C {lab_pin.sym} 1500 4470 0 0 {name=l_XR62_P lab=s5_2}
C {lab_pin.sym} 1480 4500 0 0 {name=l_XR62_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 4480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 4750 0 0 {name=R63 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 4780 0 0 {name=l_XR63_M lab=s5_2}
C {lab_pin.sym} 0 4720 0 0 {name=l_XR63_P lab=s5_3}
C {lab_pin.sym} -20 4750 0 0 {name=l_XR63_B lab=vss}
T {unit, 23 squares for ratio matching} 60 4730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 4750 0 0 {name=R64 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 4780 0 0 {name=l_XR64_M lab=s5_3}
C {lab_pin.sym} 500 4720 0 0 {name=l_XR64_P lab=s5_4}
C {lab_pin.sym} 480 4750 0 0 {name=l_XR64_B lab=vss}
T {unit, 23 squares for ratio matching} 560 4730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 4750 0 0 {name=R65 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 4780 0 0 {name=l_XR65_M lab=s5_4}
C {lab_pin.sym} 1000 4720 0 0 {name=l_XR65_P lab=s5_5}
C {lab_pin.sym} 980 4750 0 0 {name=l_XR65_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 4730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 4750 0 0 {name=R66 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 4780 0 0 {name=l_XR66_M lab=s5_5}
C {lab_pin.sym} 1500 4720 0 0 {name=l_XR66_P lab=s5_6}
C {lab_pin.sym} 1480 4750 0 0 {name=l_XR66_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 4730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 5000 0 0 {name=R67 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 5030 0 0 {name=l_XR67_M lab=s5_6}
C {lab_pin.sym} 0 4970 0 0 {name=l_XR67_P lab=s5_7}
C {lab_pin.sym} -20 5000 0 0 {name=l_XR67_B lab=vss}
T {unit, 23 squares for ratio matching} 60 4980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 5000 0 0 {name=R68 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 5030 0 0 {name=l_XR68_M lab=s5_7}
C {lab_pin.sym} 500 4970 0 0 {name=l_XR68_P lab=s5_8}
C {lab_pin.sym} 480 5000 0 0 {name=l_XR68_B lab=vss}
T {unit, 23 squares for ratio matching} 560 4980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 5000 0 0 {name=R69 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 5030 0 0 {name=l_XR69_M lab=s5_8}
C {lab_pin.sym} 1000 4970 0 0 {name=l_XR69_P lab=s5_9}
C {lab_pin.sym} 980 5000 0 0 {name=l_XR69_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 4980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 5000 0 0 {name=R70 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 5030 0 0 {name=l_XR70_M lab=s5_9}
C {lab_pin.sym} 1500 4970 0 0 {name=l_XR70_P lab=s5_10}
C {lab_pin.sym} 1480 5000 0 0 {name=l_XR70_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 4980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 5250 0 0 {name=R71 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 5280 0 0 {name=l_XR71_M lab=s5_10}
C {lab_pin.sym} 0 5220 0 0 {name=l_XR71_P lab=s5_11}
C {lab_pin.sym} -20 5250 0 0 {name=l_XR71_B lab=vss}
T {unit, 23 squares for ratio matching} 60 5230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 5250 0 0 {name=R72 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 5280 0 0 {name=l_XR72_M lab=s5_11}
C {lab_pin.sym} 500 5220 0 0 {name=l_XR72_P lab=s5_12}
C {lab_pin.sym} 480 5250 0 0 {name=l_XR72_B lab=vss}
T {unit, 23 squares for ratio matching} 560 5230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 5250 0 0 {name=R73 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 5280 0 0 {name=l_XR73_M lab=s5_12}
C {lab_pin.sym} 1000 5220 0 0 {name=l_XR73_P lab=s5_13}
C {lab_pin.sym} 980 5250 0 0 {name=l_XR73_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 5230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 5250 0 0 {name=R74 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 5280 0 0 {name=l_XR74_M lab=s5_13}
C {lab_pin.sym} 1500 5220 0 0 {name=l_XR74_P lab=s5_14}
C {lab_pin.sym} 1480 5250 0 0 {name=l_XR74_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 5230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 5500 0 0 {name=R75 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 5530 0 0 {name=l_XR75_M lab=s5_14}
C {lab_pin.sym} 0 5470 0 0 {name=l_XR75_P lab=s5_15}
C {lab_pin.sym} -20 5500 0 0 {name=l_XR75_B lab=vss}
T {unit, 23 squares for ratio matching} 60 5480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 5500 0 0 {name=R76 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 5530 0 0 {name=l_XR76_M lab=s5_15}
C {lab_pin.sym} 500 5470 0 0 {name=l_XR76_P lab=s5_16}
C {lab_pin.sym} 480 5500 0 0 {name=l_XR76_B lab=vss}
T {unit, 23 squares for ratio matching} 560 5480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 5500 0 0 {name=R77 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 5530 0 0 {name=l_XR77_M lab=s5_16}
C {lab_pin.sym} 1000 5470 0 0 {name=l_XR77_P lab=s5_17}
C {lab_pin.sym} 980 5500 0 0 {name=l_XR77_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 5480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 5500 0 0 {name=R78 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 5530 0 0 {name=l_XR78_M lab=s5_17}
C {lab_pin.sym} 1500 5470 0 0 {name=l_XR78_P lab=s5_18}
C {lab_pin.sym} 1480 5500 0 0 {name=l_XR78_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 5480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 5750 0 0 {name=R79 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 5780 0 0 {name=l_XR79_M lab=s5_18}
C {lab_pin.sym} 0 5720 0 0 {name=l_XR79_P lab=s5_19}
C {lab_pin.sym} -20 5750 0 0 {name=l_XR79_B lab=vss}
T {unit, 23 squares for ratio matching} 60 5730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 5750 0 0 {name=R80 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 5780 0 0 {name=l_XR80_M lab=s5_19}
C {lab_pin.sym} 500 5720 0 0 {name=l_XR80_P lab=s5_20}
C {lab_pin.sym} 480 5750 0 0 {name=l_XR80_B lab=vss}
T {unit, 23 squares for ratio matching} 560 5730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 5750 0 0 {name=R81 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 5780 0 0 {name=l_XR81_M lab=s5_20}
C {lab_pin.sym} 1000 5720 0 0 {name=l_XR81_P lab=s5_21}
C {lab_pin.sym} 980 5750 0 0 {name=l_XR81_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 5730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 5750 0 0 {name=R82 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 5780 0 0 {name=l_XR82_M lab=s5_21}
C {lab_pin.sym} 1500 5720 0 0 {name=l_XR82_P lab=s5_22}
C {lab_pin.sym} 1480 5750 0 0 {name=l_XR82_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 5730 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 6000 0 0 {name=R83 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 6030 0 0 {name=l_XR83_M lab=s5_22}
C {lab_pin.sym} 0 5970 0 0 {name=l_XR83_P lab=s5_23}
C {lab_pin.sym} -20 6000 0 0 {name=l_XR83_B lab=vss}
T {unit, 23 squares for ratio matching} 60 5980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 6000 0 0 {name=R84 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 6030 0 0 {name=l_XR84_M lab=s5_23}
C {lab_pin.sym} 500 5970 0 0 {name=l_XR84_P lab=s5_24}
C {lab_pin.sym} 480 6000 0 0 {name=l_XR84_B lab=vss}
T {unit, 23 squares for ratio matching} 560 5980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 6000 0 0 {name=R85 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 6030 0 0 {name=l_XR85_M lab=s5_24}
C {lab_pin.sym} 1000 5970 0 0 {name=l_XR85_P lab=s5_25}
C {lab_pin.sym} 980 6000 0 0 {name=l_XR85_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 5980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 6000 0 0 {name=R86 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 6030 0 0 {name=l_XR86_M lab=s5_25}
C {lab_pin.sym} 1500 5970 0 0 {name=l_XR86_P lab=s5_26}
C {lab_pin.sym} 1480 6000 0 0 {name=l_XR86_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 5980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 6250 0 0 {name=R87 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 6280 0 0 {name=l_XR87_M lab=s5_26}
C {lab_pin.sym} 0 6220 0 0 {name=l_XR87_P lab=s5_27}
C {lab_pin.sym} -20 6250 0 0 {name=l_XR87_B lab=vss}
T {unit, 23 squares for ratio matching} 60 6230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 6250 0 0 {name=R88 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 6280 0 0 {name=l_XR88_M lab=s5_27}
C {lab_pin.sym} 500 6220 0 0 {name=l_XR88_P lab=s5_28}
C {lab_pin.sym} 480 6250 0 0 {name=l_XR88_B lab=vss}
T {unit, 23 squares for ratio matching} 560 6230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 6250 0 0 {name=R89 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1000 6280 0 0 {name=l_XR89_M lab=s5_28}
C {lab_pin.sym} 1000 6220 0 0 {name=l_XR89_P lab=s5_29}
C {lab_pin.sym} 980 6250 0 0 {name=l_XR89_B lab=vss}
T {unit, 23 squares for ratio matching} 1060 6230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 6250 0 0 {name=R90 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 1500 6280 0 0 {name=l_XR90_M lab=s5_29}
C {lab_pin.sym} 1500 6220 0 0 {name=l_XR90_P lab=s5_30}
C {lab_pin.sym} 1480 6250 0 0 {name=l_XR90_B lab=vss}
T {unit, 23 squares for ratio matching} 1560 6230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 6500 0 0 {name=R91 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 0 6530 0 0 {name=l_XR91_M lab=s5_30}
C {lab_pin.sym} 0 6470 0 0 {name=l_XR91_P lab=s5_31}
C {lab_pin.sym} -20 6500 0 0 {name=l_XR91_B lab=vss}
T {unit, 23 squares for ratio matching} 60 6480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 6500 0 0 {name=R92 model=res_high_po_0p35 spiceprefix=X L=8.2}
C {lab_pin.sym} 500 6530 0 0 {name=l_XR92_M lab=s5_31}
C {lab_pin.sym} 500 6470 0 0 {name=l_XR92_P lab=foot}
C {lab_pin.sym} 480 6500 0 0 {name=l_XR92_B lab=vss}
T {unit, 23 squares for ratio matching} 560 6480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 6500 0 0 {name=M15 model=nfet_01v8 spiceprefix=X W=8 L=0.15 nf=2}
C {lab_pin.sym} 1020 6470 0 0 {name=l_XM15_D lab=s5}
C {lab_pin.sym} 980 6500 0 0 {name=l_XM15_G lab=t5}
C {lab_pin.sym} 1020 6530 0 0 {name=l_XM15_S lab=foot}
C {lab_pin.sym} 1020 6500 0 0 {name=l_XM15_B lab=vss}
T {on-resistance under 2% of a unit} 1060 6480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 6500 0 0 {name=M16 model=nfet_01v8 spiceprefix=X W=8 L=0.15 nf=2}
C {lab_pin.sym} 1520 6470 0 0 {name=l_XM16_D lab=foot}
C {lab_pin.sym} 1480 6500 0 0 {name=l_XM16_G lab=pd_b}
C {lab_pin.sym} 1520 6530 0 0 {name=l_XM16_S lab=vss}
C {lab_pin.sym} 1520 6500 0 0 {name=l_XM16_B lab=vss}
T {as a switch, opens the DAC in power-down} 1560 6480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6750 0 0 {name=M17 model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 20 6780 0 0 {name=l_XM17_D lab=su}
C {lab_pin.sym} -20 6750 0 0 {name=l_XM17_G lab=pd_b}
C {lab_pin.sym} 20 6720 0 0 {name=l_XM17_S lab=vdda}
C {lab_pin.sym} 20 6750 0 0 {name=l_XM17_B lab=vdda}
T {minimum, charges the kick gate in power-down} 60 6730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 6750 0 0 {name=M18 model=nfet_01v8 spiceprefix=X W=0.42 L=4 nf=1}
C {lab_pin.sym} 520 6720 0 0 {name=l_XM18_D lab=pg}
C {lab_pin.sym} 480 6750 0 0 {name=l_XM18_G lab=su}
C {lab_pin.sym} 520 6780 0 0 {name=l_XM18_S lab=ka}
C {lab_pin.sym} 520 6750 0 0 {name=l_XM18_B lab=vss}
T {kick, L=4 limits the overshoot} 560 6730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 6750 0 0 {name=M19 model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1020 6720 0 0 {name=l_XM19_D lab=ka}
C {lab_pin.sym} 980 6750 0 0 {name=l_XM19_G lab=pd_b}
C {lab_pin.sym} 1020 6780 0 0 {name=l_XM19_S lab=vss}
C {lab_pin.sym} 1020 6750 0 0 {name=l_XM19_B lab=vss}
T {minimum, no kick in power-down} 1060 6730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 6750 0 0 {name=M20 model=nfet_01v8 spiceprefix=X W=2 L=1 nf=1}
C {lab_pin.sym} 1520 6720 0 0 {name=l_XM20_D lab=su}
C {lab_pin.sym} 1480 6750 0 0 {name=l_XM20_G lab=gn}
C {lab_pin.sym} 1520 6780 0 0 {name=l_XM20_S lab=vss}
C {lab_pin.sym} 1520 6750 0 0 {name=l_XM20_B lab=vss}
T {wide, ends the kick at the lowest gn} 1560 6730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 7000 0 0 {name=M21 model=pfet_01v8 spiceprefix=X W=4 L=0.5 nf=1}
C {lab_pin.sym} 20 7030 0 0 {name=l_XM21_D lab=vp}
C {lab_pin.sym} -20 7000 0 0 {name=l_XM21_G lab=pd}
C {lab_pin.sym} 20 6970 0 0 {name=l_XM21_S lab=vdda}
C {lab_pin.sym} 20 7000 0 0 {name=l_XM21_B lab=vdda}
T {header, few mV drop, off above every LVT path} 60 6980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 7000 0 0 {name=M22 model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 520 7030 0 0 {name=l_XM22_D lab=pg}
C {lab_pin.sym} 480 7000 0 0 {name=l_XM22_G lab=pd_b}
C {lab_pin.sym} 520 6970 0 0 {name=l_XM22_S lab=vdda}
C {lab_pin.sym} 520 7000 0 0 {name=l_XM22_B lab=vdda}
T {PMOS gates to VDDA} 560 6980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 7000 0 0 {name=M23 model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1020 6970 0 0 {name=l_XM23_D lab=gn}
C {lab_pin.sym} 980 7000 0 0 {name=l_XM23_G lab=pd}
C {lab_pin.sym} 1020 7030 0 0 {name=l_XM23_S lab=vss}
C {lab_pin.sym} 1020 7000 0 0 {name=l_XM23_B lab=vss}
T {NMOS gates to VSS} 1060 6980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 7000 0 0 {name=M24 model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1520 6970 0 0 {name=l_XM24_D lab=gc}
C {lab_pin.sym} 1480 7000 0 0 {name=l_XM24_G lab=pd}
C {lab_pin.sym} 1520 7030 0 0 {name=l_XM24_S lab=vss}
C {lab_pin.sym} 1520 7000 0 0 {name=l_XM24_B lab=vss}
T {cascode gates to VSS} 1560 6980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 7250 0 0 {name=M25 model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=1}
C {lab_pin.sym} 20 7280 0 0 {name=l_XM25_D lab=ibn_b}
C {lab_pin.sym} -20 7250 0 0 {name=l_XM25_G lab=pg}
C {lab_pin.sym} 20 7220 0 0 {name=l_XM25_S lab=vp}
C {lab_pin.sym} 20 7250 0 0 {name=l_XM25_B lab=vdda}
T {8 units give 1.36 uA at the default code} 60 7230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 7250 0 0 {name=M26 model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=1}
C {lab_pin.sym} 520 7280 0 0 {name=l_XM26_D lab=ibn_b}
C {lab_pin.sym} 480 7250 0 0 {name=l_XM26_G lab=pg}
C {lab_pin.sym} 520 7220 0 0 {name=l_XM26_S lab=vp}
C {lab_pin.sym} 520 7250 0 0 {name=l_XM26_B lab=vdda}
T {8 units give 1.36 uA at the default code} 560 7230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 7250 0 0 {name=M27 model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=1}
C {lab_pin.sym} 1020 7280 0 0 {name=l_XM27_D lab=ibn_b}
C {lab_pin.sym} 980 7250 0 0 {name=l_XM27_G lab=pg}
C {lab_pin.sym} 1020 7220 0 0 {name=l_XM27_S lab=vp}
C {lab_pin.sym} 1020 7250 0 0 {name=l_XM27_B lab=vdda}
T {8 units give 1.36 uA at the default code} 1060 7230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 7250 0 0 {name=M28 model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=1}
C {lab_pin.sym} 1520 7280 0 0 {name=l_XM28_D lab=ibn_b}
C {lab_pin.sym} 1480 7250 0 0 {name=l_XM28_G lab=pg}
C {lab_pin.sym} 1520 7220 0 0 {name=l_XM28_S lab=vp}
C {lab_pin.sym} 1520 7250 0 0 {name=l_XM28_B lab=vdda}
T {8 units give 1.36 uA at the default code} 1560 7230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 7500 0 0 {name=M29 model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=1}
C {lab_pin.sym} 20 7530 0 0 {name=l_XM29_D lab=ibn_b}
C {lab_pin.sym} -20 7500 0 0 {name=l_XM29_G lab=pg}
C {lab_pin.sym} 20 7470 0 0 {name=l_XM29_S lab=vp}
C {lab_pin.sym} 20 7500 0 0 {name=l_XM29_B lab=vdda}
T {8 units give 1.36 uA at the default code} 60 7480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 7500 0 0 {name=M30 model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=1}
C {lab_pin.sym} 520 7530 0 0 {name=l_XM30_D lab=ibn_b}
C {lab_pin.sym} 480 7500 0 0 {name=l_XM30_G lab=pg}
C {lab_pin.sym} 520 7470 0 0 {name=l_XM30_S lab=vp}
C {lab_pin.sym} 520 7500 0 0 {name=l_XM30_B lab=vdda}
T {8 units give 1.36 uA at the default code} 560 7480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 7500 0 0 {name=M31 model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=1}
C {lab_pin.sym} 1020 7530 0 0 {name=l_XM31_D lab=ibn_b}
C {lab_pin.sym} 980 7500 0 0 {name=l_XM31_G lab=pg}
C {lab_pin.sym} 1020 7470 0 0 {name=l_XM31_S lab=vp}
C {lab_pin.sym} 1020 7500 0 0 {name=l_XM31_B lab=vdda}
T {8 units give 1.36 uA at the default code} 1060 7480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 7500 0 0 {name=M32 model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=1}
C {lab_pin.sym} 1520 7530 0 0 {name=l_XM32_D lab=ibn_b}
C {lab_pin.sym} 1480 7500 0 0 {name=l_XM32_G lab=pg}
C {lab_pin.sym} 1520 7470 0 0 {name=l_XM32_S lab=vp}
C {lab_pin.sym} 1520 7500 0 0 {name=l_XM32_B lab=vdda}
T {8 units give 1.36 uA at the default code} 1560 7480 0 0 0.25 0.25 {}
C {capa.sym} 0 7750 0 0 {name=Cw1 value=5f}
C {lab_pin.sym} 0 7720 0 0 {name=l_Cw1_p lab=gn}
C {lab_pin.sym} 0 7780 0 0 {name=l_Cw1_m lab=vss}
C {capa.sym} 500 7750 0 0 {name=Cw2 value=2f}
C {lab_pin.sym} 500 7720 0 0 {name=l_Cw2_p lab=gc}
C {lab_pin.sym} 500 7780 0 0 {name=l_Cw2_m lab=vss}
C {capa.sym} 1000 7750 0 0 {name=Cw3 value=10f}
C {lab_pin.sym} 1000 7720 0 0 {name=l_Cw3_p lab=pg}
C {lab_pin.sym} 1000 7780 0 0 {name=l_Cw3_m lab=vss}
C {capa.sym} 1500 7750 0 0 {name=Cw4 value=5f}
C {lab_pin.sym} 1500 7720 0 0 {name=l_Cw4_p lab=sk}
C {lab_pin.sym} 1500 7780 0 0 {name=l_Cw4_m lab=vss}
C {capa.sym} 0 8000 0 0 {name=Cw5 value=2f}
C {lab_pin.sym} 0 7970 0 0 {name=l_Cw5_p lab=su}
C {lab_pin.sym} 0 8030 0 0 {name=l_Cw5_m lab=vss}
C {capa.sym} 500 8000 0 0 {name=Cw6 value=10f}
C {lab_pin.sym} 500 7970 0 0 {name=l_Cw6_p lab=ibn_b}
C {lab_pin.sym} 500 8030 0 0 {name=l_Cw6_m lab=vss}
