v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref: typed out by spice2sch.tcl from src/vref.cir} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 -100 0 0 {name=p_vmid lab=vmid}
C {iopin.sym} -300 -60 0 0 {name=p_vq lab=vq}
C {iopin.sym} -300 -20 0 0 {name=p_kick lab=kick}
C {iopin.sym} -300 20 0 0 {name=p_pd_b lab=pd_b}
C {iopin.sym} -300 60 0 0 {name=p_ibn lab=ibn}
C {iopin.sym} -300 100 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -300 140 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 0 30 0 0 {name=l_XR1_M lab=vmid}
C {lab_pin.sym} 0 -30 0 0 {name=l_XR1_P lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l_XR1_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 0 0 0 {name=R2 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 500 30 0 0 {name=l_XR2_M lab=a1}
C {lab_pin.sym} 500 -30 0 0 {name=l_XR2_P lab=a2}
C {lab_pin.sym} 480 0 0 0 {name=l_XR2_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=R3 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 1000 30 0 0 {name=l_XR3_M lab=a2}
C {lab_pin.sym} 1000 -30 0 0 {name=l_XR3_P lab=a3}
C {lab_pin.sym} 980 0 0 0 {name=l_XR3_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 0 0 0 {name=R4 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 1500 30 0 0 {name=l_XR4_M lab=a3}
C {lab_pin.sym} 1500 -30 0 0 {name=l_XR4_P lab=a4}
C {lab_pin.sym} 1480 0 0 0 {name=l_XR4_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 250 0 0 {name=R5 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 0 280 0 0 {name=l_XR5_M lab=a4}
C {lab_pin.sym} 0 220 0 0 {name=l_XR5_P lab=a5}
C {lab_pin.sym} -20 250 0 0 {name=l_XR5_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 250 0 0 {name=R6 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 500 280 0 0 {name=l_XR6_M lab=a5}
C {lab_pin.sym} 500 220 0 0 {name=l_XR6_P lab=a6}
C {lab_pin.sym} 480 250 0 0 {name=l_XR6_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 250 0 0 {name=R7 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 1000 280 0 0 {name=l_XR7_M lab=a6}
C {lab_pin.sym} 1000 220 0 0 {name=l_XR7_P lab=a7}
C {lab_pin.sym} 980 250 0 0 {name=l_XR7_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 250 0 0 {name=R8 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 1500 280 0 0 {name=l_XR8_M lab=a7}
C {lab_pin.sym} 1500 220 0 0 {name=l_XR8_P lab=a8}
C {lab_pin.sym} 1480 250 0 0 {name=l_XR8_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 500 0 0 {name=R9 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 0 530 0 0 {name=l_XR9_M lab=a8}
C {lab_pin.sym} 0 470 0 0 {name=l_XR9_P lab=a9}
C {lab_pin.sym} -20 500 0 0 {name=l_XR9_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 500 0 0 {name=R10 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 500 530 0 0 {name=l_XR10_M lab=a9}
C {lab_pin.sym} 500 470 0 0 {name=l_XR10_P lab=fa}
C {lab_pin.sym} 480 500 0 0 {name=l_XR10_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 500 0 0 {name=R11 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 1000 530 0 0 {name=l_XR11_M lab=fa}
C {lab_pin.sym} 1000 470 0 0 {name=l_XR11_P lab=b1}
C {lab_pin.sym} 980 500 0 0 {name=l_XR11_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 500 0 0 {name=R12 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 1500 530 0 0 {name=l_XR12_M lab=b1}
C {lab_pin.sym} 1500 470 0 0 {name=l_XR12_P lab=b2}
C {lab_pin.sym} 1480 500 0 0 {name=l_XR12_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 750 0 0 {name=R13 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 0 780 0 0 {name=l_XR13_M lab=b2}
C {lab_pin.sym} 0 720 0 0 {name=l_XR13_P lab=b3}
C {lab_pin.sym} -20 750 0 0 {name=l_XR13_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 750 0 0 {name=R14 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 500 780 0 0 {name=l_XR14_M lab=b3}
C {lab_pin.sym} 500 720 0 0 {name=l_XR14_P lab=b4}
C {lab_pin.sym} 480 750 0 0 {name=l_XR14_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 750 0 0 {name=R15 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 1000 780 0 0 {name=l_XR15_M lab=b4}
C {lab_pin.sym} 1000 720 0 0 {name=l_XR15_P lab=b5}
C {lab_pin.sym} 980 750 0 0 {name=l_XR15_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 750 0 0 {name=R16 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 1500 780 0 0 {name=l_XR16_M lab=b5}
C {lab_pin.sym} 1500 720 0 0 {name=l_XR16_P lab=b6}
C {lab_pin.sym} 1480 750 0 0 {name=l_XR16_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1000 0 0 {name=R17 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 0 1030 0 0 {name=l_XR17_M lab=b6}
C {lab_pin.sym} 0 970 0 0 {name=l_XR17_P lab=b7}
C {lab_pin.sym} -20 1000 0 0 {name=l_XR17_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1000 0 0 {name=R18 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 500 1030 0 0 {name=l_XR18_M lab=b7}
C {lab_pin.sym} 500 970 0 0 {name=l_XR18_P lab=b8}
C {lab_pin.sym} 480 1000 0 0 {name=l_XR18_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1000 0 0 {name=R19 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 1000 1030 0 0 {name=l_XR19_M lab=b8}
C {lab_pin.sym} 1000 970 0 0 {name=l_XR19_P lab=b9}
C {lab_pin.sym} 980 1000 0 0 {name=l_XR19_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1000 0 0 {name=R20 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 1500 1030 0 0 {name=l_XR20_M lab=b9}
C {lab_pin.sym} 1500 970 0 0 {name=l_XR20_P lab=fb}
C {lab_pin.sym} 1480 1000 0 0 {name=l_XR20_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1250 0 0 {name=R21 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 0 1280 0 0 {name=l_XR21_M lab=fb}
C {lab_pin.sym} 0 1220 0 0 {name=l_XR21_P lab=c1}
C {lab_pin.sym} -20 1250 0 0 {name=l_XR21_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1250 0 0 {name=R22 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 500 1280 0 0 {name=l_XR22_M lab=c1}
C {lab_pin.sym} 500 1220 0 0 {name=l_XR22_P lab=c2}
C {lab_pin.sym} 480 1250 0 0 {name=l_XR22_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1250 0 0 {name=R23 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 1000 1280 0 0 {name=l_XR23_M lab=c2}
C {lab_pin.sym} 1000 1220 0 0 {name=l_XR23_P lab=c3}
C {lab_pin.sym} 980 1250 0 0 {name=l_XR23_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1250 0 0 {name=R24 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 1500 1280 0 0 {name=l_XR24_M lab=c3}
C {lab_pin.sym} 1500 1220 0 0 {name=l_XR24_P lab=c4}
C {lab_pin.sym} 1480 1250 0 0 {name=l_XR24_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1500 0 0 {name=R25 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 0 1530 0 0 {name=l_XR25_M lab=c4}
C {lab_pin.sym} 0 1470 0 0 {name=l_XR25_P lab=c5}
C {lab_pin.sym} -20 1500 0 0 {name=l_XR25_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1500 0 0 {name=R26 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 500 1530 0 0 {name=l_XR26_M lab=c5}
C {lab_pin.sym} 500 1470 0 0 {name=l_XR26_P lab=c6}
C {lab_pin.sym} 480 1500 0 0 {name=l_XR26_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1500 0 0 {name=R27 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 1000 1530 0 0 {name=l_XR27_M lab=c6}
C {lab_pin.sym} 1000 1470 0 0 {name=l_XR27_P lab=c7}
C {lab_pin.sym} 980 1500 0 0 {name=l_XR27_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1500 0 0 {name=R28 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 1500 1530 0 0 {name=l_XR28_M lab=c7}
C {lab_pin.sym} 1500 1470 0 0 {name=l_XR28_P lab=c8}
C {lab_pin.sym} 1480 1500 0 0 {name=l_XR28_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1750 0 0 {name=R29 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 0 1780 0 0 {name=l_XR29_M lab=c8}
C {lab_pin.sym} 0 1720 0 0 {name=l_XR29_P lab=c9}
C {lab_pin.sym} -20 1750 0 0 {name=l_XR29_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1750 0 0 {name=R30 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 500 1780 0 0 {name=l_XR30_M lab=c9}
C {lab_pin.sym} 500 1720 0 0 {name=l_XR30_P lab=fc}
C {lab_pin.sym} 480 1750 0 0 {name=l_XR30_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1750 0 0 {name=M11 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1020 1720 0 0 {name=l_XM11_D lab=vss}
C {lab_pin.sym} 980 1750 0 0 {name=l_XM11_G lab=fa}
C {lab_pin.sym} 1020 1780 0 0 {name=l_XM11_S lab=vss}
C {lab_pin.sym} 1020 1750 0 0 {name=l_XM11_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1750 0 0 {name=M12 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1520 1720 0 0 {name=l_XM12_D lab=vss}
C {lab_pin.sym} 1480 1750 0 0 {name=l_XM12_G lab=fa}
C {lab_pin.sym} 1520 1780 0 0 {name=l_XM12_S lab=vss}
C {lab_pin.sym} 1520 1750 0 0 {name=l_XM12_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M13 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 20 1970 0 0 {name=l_XM13_D lab=vss}
C {lab_pin.sym} -20 2000 0 0 {name=l_XM13_G lab=fa}
C {lab_pin.sym} 20 2030 0 0 {name=l_XM13_S lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l_XM13_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2000 0 0 {name=M14 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 520 1970 0 0 {name=l_XM14_D lab=vss}
C {lab_pin.sym} 480 2000 0 0 {name=l_XM14_G lab=fa}
C {lab_pin.sym} 520 2030 0 0 {name=l_XM14_S lab=vss}
C {lab_pin.sym} 520 2000 0 0 {name=l_XM14_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2000 0 0 {name=M15 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1020 1970 0 0 {name=l_XM15_D lab=vss}
C {lab_pin.sym} 980 2000 0 0 {name=l_XM15_G lab=fa}
C {lab_pin.sym} 1020 2030 0 0 {name=l_XM15_S lab=vss}
C {lab_pin.sym} 1020 2000 0 0 {name=l_XM15_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=M16 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1520 1970 0 0 {name=l_XM16_D lab=vss}
C {lab_pin.sym} 1480 2000 0 0 {name=l_XM16_G lab=fa}
C {lab_pin.sym} 1520 2030 0 0 {name=l_XM16_S lab=vss}
C {lab_pin.sym} 1520 2000 0 0 {name=l_XM16_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2250 0 0 {name=M21 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 20 2220 0 0 {name=l_XM21_D lab=vss}
C {lab_pin.sym} -20 2250 0 0 {name=l_XM21_G lab=fb}
C {lab_pin.sym} 20 2280 0 0 {name=l_XM21_S lab=vss}
C {lab_pin.sym} 20 2250 0 0 {name=l_XM21_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2250 0 0 {name=M22 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 520 2220 0 0 {name=l_XM22_D lab=vss}
C {lab_pin.sym} 480 2250 0 0 {name=l_XM22_G lab=fb}
C {lab_pin.sym} 520 2280 0 0 {name=l_XM22_S lab=vss}
C {lab_pin.sym} 520 2250 0 0 {name=l_XM22_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2250 0 0 {name=M23 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1020 2220 0 0 {name=l_XM23_D lab=vss}
C {lab_pin.sym} 980 2250 0 0 {name=l_XM23_G lab=fb}
C {lab_pin.sym} 1020 2280 0 0 {name=l_XM23_S lab=vss}
C {lab_pin.sym} 1020 2250 0 0 {name=l_XM23_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2250 0 0 {name=M24 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1520 2220 0 0 {name=l_XM24_D lab=vss}
C {lab_pin.sym} 1480 2250 0 0 {name=l_XM24_G lab=fb}
C {lab_pin.sym} 1520 2280 0 0 {name=l_XM24_S lab=vss}
C {lab_pin.sym} 1520 2250 0 0 {name=l_XM24_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=M25 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 20 2470 0 0 {name=l_XM25_D lab=vss}
C {lab_pin.sym} -20 2500 0 0 {name=l_XM25_G lab=fb}
C {lab_pin.sym} 20 2530 0 0 {name=l_XM25_S lab=vss}
C {lab_pin.sym} 20 2500 0 0 {name=l_XM25_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2500 0 0 {name=M26 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 520 2470 0 0 {name=l_XM26_D lab=vss}
C {lab_pin.sym} 480 2500 0 0 {name=l_XM26_G lab=fb}
C {lab_pin.sym} 520 2530 0 0 {name=l_XM26_S lab=vss}
C {lab_pin.sym} 520 2500 0 0 {name=l_XM26_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2500 0 0 {name=M31 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1020 2470 0 0 {name=l_XM31_D lab=vss}
C {lab_pin.sym} 980 2500 0 0 {name=l_XM31_G lab=fc}
C {lab_pin.sym} 1020 2530 0 0 {name=l_XM31_S lab=vss}
C {lab_pin.sym} 1020 2500 0 0 {name=l_XM31_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2500 0 0 {name=M32 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1520 2470 0 0 {name=l_XM32_D lab=vss}
C {lab_pin.sym} 1480 2500 0 0 {name=l_XM32_G lab=fc}
C {lab_pin.sym} 1520 2530 0 0 {name=l_XM32_S lab=vss}
C {lab_pin.sym} 1520 2500 0 0 {name=l_XM32_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2750 0 0 {name=M33 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 20 2720 0 0 {name=l_XM33_D lab=vss}
C {lab_pin.sym} -20 2750 0 0 {name=l_XM33_G lab=fc}
C {lab_pin.sym} 20 2780 0 0 {name=l_XM33_S lab=vss}
C {lab_pin.sym} 20 2750 0 0 {name=l_XM33_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2750 0 0 {name=M34 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 520 2720 0 0 {name=l_XM34_D lab=vss}
C {lab_pin.sym} 480 2750 0 0 {name=l_XM34_G lab=fc}
C {lab_pin.sym} 520 2780 0 0 {name=l_XM34_S lab=vss}
C {lab_pin.sym} 520 2750 0 0 {name=l_XM34_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2750 0 0 {name=M35 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1020 2720 0 0 {name=l_XM35_D lab=vss}
C {lab_pin.sym} 980 2750 0 0 {name=l_XM35_G lab=fc}
C {lab_pin.sym} 1020 2780 0 0 {name=l_XM35_S lab=vss}
C {lab_pin.sym} 1020 2750 0 0 {name=l_XM35_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2750 0 0 {name=M36 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1520 2720 0 0 {name=l_XM36_D lab=vss}
C {lab_pin.sym} 1480 2750 0 0 {name=l_XM36_G lab=fc}
C {lab_pin.sym} 1520 2780 0 0 {name=l_XM36_S lab=vss}
C {lab_pin.sym} 1520 2750 0 0 {name=l_XM36_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3000 0 0 {name=M41 model=nfet_01v8_lvt spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} 20 2970 0 0 {name=l_XM41_D lab=fa}
C {lab_pin.sym} -20 3000 0 0 {name=l_XM41_G lab=kick}
C {lab_pin.sym} 20 3030 0 0 {name=l_XM41_S lab=vmid}
C {lab_pin.sym} 20 3000 0 0 {name=l_XM41_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 3000 0 0 {name=M42 model=nfet_01v8_lvt spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} 520 2970 0 0 {name=l_XM42_D lab=fb}
C {lab_pin.sym} 480 3000 0 0 {name=l_XM42_G lab=kick}
C {lab_pin.sym} 520 3030 0 0 {name=l_XM42_S lab=vmid}
C {lab_pin.sym} 520 3000 0 0 {name=l_XM42_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 3000 0 0 {name=M43 model=nfet_01v8_lvt spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} 1020 2970 0 0 {name=l_XM43_D lab=fc}
C {lab_pin.sym} 980 3000 0 0 {name=l_XM43_G lab=kick}
C {lab_pin.sym} 1020 3030 0 0 {name=l_XM43_S lab=vmid}
C {lab_pin.sym} 1020 3000 0 0 {name=l_XM43_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 3000 0 0 {name=M44 model=nfet_01v8_lvt spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} 1520 2970 0 0 {name=l_XM44_D lab=vq}
C {lab_pin.sym} 1480 3000 0 0 {name=l_XM44_G lab=kick}
C {lab_pin.sym} 1520 3030 0 0 {name=l_XM44_S lab=vmid}
C {lab_pin.sym} 1520 3000 0 0 {name=l_XM44_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3250 0 0 {name=M1 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 20 3220 0 0 {name=l_XM1_D lab=ibn}
C {lab_pin.sym} -20 3250 0 0 {name=l_XM1_G lab=ibn}
C {lab_pin.sym} 20 3280 0 0 {name=l_XM1_S lab=vss}
C {lab_pin.sym} 20 3250 0 0 {name=l_XM1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 3250 0 0 {name=M2 model=nfet_01v8 spiceprefix=X W=4 L=2 nf=2}
C {lab_pin.sym} 520 3220 0 0 {name=l_XM2_D lab=tail}
C {lab_pin.sym} 480 3250 0 0 {name=l_XM2_G lab=ibn}
C {lab_pin.sym} 520 3280 0 0 {name=l_XM2_S lab=vss}
C {lab_pin.sym} 520 3250 0 0 {name=l_XM2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3250 0 0 {name=M8 model=nfet_01v8 spiceprefix=X W=12 L=2 nf=6}
C {lab_pin.sym} 1020 3220 0 0 {name=l_XM8_D lab=vq}
C {lab_pin.sym} 980 3250 0 0 {name=l_XM8_G lab=ibn}
C {lab_pin.sym} 1020 3280 0 0 {name=l_XM8_S lab=vss}
C {lab_pin.sym} 1020 3250 0 0 {name=l_XM8_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 3250 0 0 {name=M3 model=nfet_01v8_lvt spiceprefix=X W=10 L=1 nf=1}
C {lab_pin.sym} 1520 3220 0 0 {name=l_XM3_D lab=d1}
C {lab_pin.sym} 1480 3250 0 0 {name=l_XM3_G lab=vq}
C {lab_pin.sym} 1520 3280 0 0 {name=l_XM3_S lab=tail}
C {lab_pin.sym} 1520 3250 0 0 {name=l_XM3_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3500 0 0 {name=M4 model=nfet_01v8_lvt spiceprefix=X W=10 L=1 nf=1}
C {lab_pin.sym} 20 3470 0 0 {name=l_XM4_D lab=o1}
C {lab_pin.sym} -20 3500 0 0 {name=l_XM4_G lab=fc}
C {lab_pin.sym} 20 3530 0 0 {name=l_XM4_S lab=tail}
C {lab_pin.sym} 20 3500 0 0 {name=l_XM4_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 3500 0 0 {name=M5 model=pfet_01v8 spiceprefix=X W=2 L=1 nf=1}
C {lab_pin.sym} 520 3530 0 0 {name=l_XM5_D lab=d1}
C {lab_pin.sym} 480 3500 0 0 {name=l_XM5_G lab=d1}
C {lab_pin.sym} 520 3470 0 0 {name=l_XM5_S lab=vdda}
C {lab_pin.sym} 520 3500 0 0 {name=l_XM5_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3500 0 0 {name=M6 model=pfet_01v8 spiceprefix=X W=2 L=1 nf=1}
C {lab_pin.sym} 1020 3530 0 0 {name=l_XM6_D lab=o1}
C {lab_pin.sym} 980 3500 0 0 {name=l_XM6_G lab=d1}
C {lab_pin.sym} 1020 3470 0 0 {name=l_XM6_S lab=vdda}
C {lab_pin.sym} 1020 3500 0 0 {name=l_XM6_B lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3500 0 0 {name=M7 model=pfet_01v8 spiceprefix=X W=12 L=1 nf=6}
C {lab_pin.sym} 1520 3530 0 0 {name=l_XM7_D lab=vq}
C {lab_pin.sym} 1480 3500 0 0 {name=l_XM7_G lab=o1}
C {lab_pin.sym} 1520 3470 0 0 {name=l_XM7_S lab=vdda}
C {lab_pin.sym} 1520 3500 0 0 {name=l_XM7_B lab=vdda}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3750 0 0 {name=R31 model=res_high_po_0p35 spiceprefix=X L=10}
C {lab_pin.sym} 0 3780 0 0 {name=l_XR31_M lab=o1}
C {lab_pin.sym} 0 3720 0 0 {name=l_XR31_P lab=cz}
C {lab_pin.sym} -20 3750 0 0 {name=l_XR31_B lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 3750 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
C {lab_pin.sym} 500 3720 0 0 {name=l_XC1_c0 lab=cz}
C {lab_pin.sym} 500 3780 0 0 {name=l_XC1_c1 lab=vq}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3750 0 0 {name=M9 model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1020 3780 0 0 {name=l_XM9_D lab=o1}
C {lab_pin.sym} 980 3750 0 0 {name=l_XM9_G lab=pd_b}
C {lab_pin.sym} 1020 3720 0 0 {name=l_XM9_S lab=vdda}
C {lab_pin.sym} 1020 3750 0 0 {name=l_XM9_B lab=vdda}
C {capa.sym} 1500 3750 0 0 {name=Cw1 value=50f}
C {lab_pin.sym} 1500 3720 0 0 {name=l_Cw1_p lab=vq}
C {lab_pin.sym} 1500 3780 0 0 {name=l_Cw1_m lab=vss}
C {capa.sym} 0 4000 0 0 {name=Cw2 value=5f}
C {lab_pin.sym} 0 3970 0 0 {name=l_Cw2_p lab=o1}
C {lab_pin.sym} 0 4030 0 0 {name=l_Cw2_m lab=vss}
C {capa.sym} 500 4000 0 0 {name=Cw3 value=5f}
C {lab_pin.sym} 500 3970 0 0 {name=l_Cw3_p lab=d1}
C {lab_pin.sym} 500 4030 0 0 {name=l_Cw3_m lab=vss}
