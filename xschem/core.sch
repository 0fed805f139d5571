v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core: typed out by spice2sch.tcl from src/core.cir} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 -100 0 0 {name=p_z lab=z}
C {iopin.sym} -300 -60 0 0 {name=p_x lab=x}
C {iopin.sym} -300 -20 0 0 {name=p_vmid lab=vmid}
C {iopin.sym} -300 20 0 0 {name=p_vmidf lab=vmidf}
C {iopin.sym} -300 60 0 0 {name=p_kick lab=kick}
C {iopin.sym} -300 100 0 0 {name=p_kick_b lab=kick_b}
C {iopin.sym} -300 140 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=98 L=98 MF=1}
C {lab_pin.sym} 0 -30 0 0 {name=l_XC1_c0 lab=z}
C {lab_pin.sym} 0 30 0 0 {name=l_XC1_c1 lab=vmid}
T {C1 = 20 pF at 2.06 fF/um2} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=98 L=98 MF=1}
C {lab_pin.sym} 500 -30 0 0 {name=l_XC2_c0 lab=x}
C {lab_pin.sym} 500 30 0 0 {name=l_XC2_c1 lab=vmid}
T {C2 = 20 pF} 560 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=R1 model=res_high_po_0p35 spiceprefix=X L=36}
C {lab_pin.sym} 1000 30 0 0 {name=l_XR1_M lab=x}
C {lab_pin.sym} 1000 -30 0 0 {name=l_XR1_P lab=r1}
C {lab_pin.sym} 980 0 0 0 {name=l_XR1_B lab=vss}
T {R = 80 kohm in two legs, 1.09 kohm/um} 1060 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 0 0 0 {name=R2 model=res_high_po_0p35 spiceprefix=X L=36}
C {lab_pin.sym} 1500 30 0 0 {name=l_XR2_M lab=r1}
C {lab_pin.sym} 1500 -30 0 0 {name=l_XR2_P lab=vmid}
C {lab_pin.sym} 1480 0 0 0 {name=l_XR2_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} 20 220 0 0 {name=l_XM1_D lab=z}
C {lab_pin.sym} -20 250 0 0 {name=l_XM1_G lab=kick}
C {lab_pin.sym} 20 280 0 0 {name=l_XM1_S lab=vmid}
C {lab_pin.sym} 20 250 0 0 {name=l_XM1_B lab=vss}
T {LVT so that it conducts at VMID and 1.62 V} 60 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 250 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} 520 220 0 0 {name=l_XM2_D lab=x}
C {lab_pin.sym} 480 250 0 0 {name=l_XM2_G lab=kick}
C {lab_pin.sym} 520 280 0 0 {name=l_XM2_S lab=vmid}
C {lab_pin.sym} 520 250 0 0 {name=l_XM2_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 250 0 0 {name=R3 model=res_high_po_0p35 spiceprefix=X L=46}
C {lab_pin.sym} 1000 280 0 0 {name=l_XR3_M lab=kick_b}
C {lab_pin.sym} 1000 220 0 0 {name=l_XR3_P lab=kr}
C {lab_pin.sym} 980 250 0 0 {name=l_XR3_B lab=vss}
T {50 kohm, spreads the kick over 15 ns} 1060 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 250 0 0 {name=C3 model=cap_mim_m3_1 spiceprefix=X W=12 L=12 MF=1}
C {lab_pin.sym} 1500 220 0 0 {name=l_XC3_c0 lab=kr}
C {lab_pin.sym} 1500 280 0 0 {name=l_XC3_c1 lab=z}
T {about 0.3 pF, so the kick starts z+ near its final 25 mV} 1560 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 500 0 0 {name=R4 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 0 530 0 0 {name=l_XR4_M lab=vmid}
C {lab_pin.sym} 0 470 0 0 {name=l_XR4_P lab=f1}
C {lab_pin.sym} -20 500 0 0 {name=l_XR4_B lab=vss}
T {1 Mohm in ten legs of 100 kohm} 60 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 500 0 0 {name=R5 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 500 530 0 0 {name=l_XR5_M lab=f1}
C {lab_pin.sym} 500 470 0 0 {name=l_XR5_P lab=f2}
C {lab_pin.sym} 480 500 0 0 {name=l_XR5_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 500 0 0 {name=R6 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 1000 530 0 0 {name=l_XR6_M lab=f2}
C {lab_pin.sym} 1000 470 0 0 {name=l_XR6_P lab=f3}
C {lab_pin.sym} 980 500 0 0 {name=l_XR6_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 500 0 0 {name=R7 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 1500 530 0 0 {name=l_XR7_M lab=f3}
C {lab_pin.sym} 1500 470 0 0 {name=l_XR7_P lab=f4}
C {lab_pin.sym} 1480 500 0 0 {name=l_XR7_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 750 0 0 {name=R8 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 0 780 0 0 {name=l_XR8_M lab=f4}
C {lab_pin.sym} 0 720 0 0 {name=l_XR8_P lab=f5}
C {lab_pin.sym} -20 750 0 0 {name=l_XR8_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 750 0 0 {name=R9 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 500 780 0 0 {name=l_XR9_M lab=f5}
C {lab_pin.sym} 500 720 0 0 {name=l_XR9_P lab=f6}
C {lab_pin.sym} 480 750 0 0 {name=l_XR9_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 750 0 0 {name=R10 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 1000 780 0 0 {name=l_XR10_M lab=f6}
C {lab_pin.sym} 1000 720 0 0 {name=l_XR10_P lab=f7}
C {lab_pin.sym} 980 750 0 0 {name=l_XR10_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 750 0 0 {name=R11 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 1500 780 0 0 {name=l_XR11_M lab=f7}
C {lab_pin.sym} 1500 720 0 0 {name=l_XR11_P lab=f8}
C {lab_pin.sym} 1480 750 0 0 {name=l_XR11_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1000 0 0 {name=R12 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 0 1030 0 0 {name=l_XR12_M lab=f8}
C {lab_pin.sym} 0 970 0 0 {name=l_XR12_P lab=f9}
C {lab_pin.sym} -20 1000 0 0 {name=l_XR12_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1000 0 0 {name=R13 model=res_high_po_0p35 spiceprefix=X L=90}
C {lab_pin.sym} 500 1030 0 0 {name=l_XR13_M lab=f9}
C {lab_pin.sym} 500 970 0 0 {name=l_XR13_P lab=vmidf}
C {lab_pin.sym} 480 1000 0 0 {name=l_XR13_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=M3 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1020 970 0 0 {name=l_XM3_D lab=vss}
C {lab_pin.sym} 980 1000 0 0 {name=l_XM3_G lab=vmidf}
C {lab_pin.sym} 1020 1030 0 0 {name=l_XM3_S lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l_XM3_B lab=vss}
T {six MOS capacitors, about 20 pF, inverted at VMID} 1060 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=M4 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1520 970 0 0 {name=l_XM4_D lab=vss}
C {lab_pin.sym} 1480 1000 0 0 {name=l_XM4_G lab=vmidf}
C {lab_pin.sym} 1520 1030 0 0 {name=l_XM4_S lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l_XM4_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=M5 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 20 1220 0 0 {name=l_XM5_D lab=vss}
C {lab_pin.sym} -20 1250 0 0 {name=l_XM5_G lab=vmidf}
C {lab_pin.sym} 20 1280 0 0 {name=l_XM5_S lab=vss}
C {lab_pin.sym} 20 1250 0 0 {name=l_XM5_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1250 0 0 {name=M6 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 520 1220 0 0 {name=l_XM6_D lab=vss}
C {lab_pin.sym} 480 1250 0 0 {name=l_XM6_G lab=vmidf}
C {lab_pin.sym} 520 1280 0 0 {name=l_XM6_S lab=vss}
C {lab_pin.sym} 520 1250 0 0 {name=l_XM6_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1250 0 0 {name=M7 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1020 1220 0 0 {name=l_XM7_D lab=vss}
C {lab_pin.sym} 980 1250 0 0 {name=l_XM7_G lab=vmidf}
C {lab_pin.sym} 1020 1280 0 0 {name=l_XM7_S lab=vss}
C {lab_pin.sym} 1020 1250 0 0 {name=l_XM7_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1250 0 0 {name=M8 model=nfet_01v8 spiceprefix=X W=20 L=20 nf=1}
C {lab_pin.sym} 1520 1220 0 0 {name=l_XM8_D lab=vss}
C {lab_pin.sym} 1480 1250 0 0 {name=l_XM8_G lab=vmidf}
C {lab_pin.sym} 1520 1280 0 0 {name=l_XM8_S lab=vss}
C {lab_pin.sym} 1520 1250 0 0 {name=l_XM8_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=M9 model=nfet_01v8_lvt spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} 20 1470 0 0 {name=l_XM9_D lab=vmidf}
C {lab_pin.sym} -20 1500 0 0 {name=l_XM9_G lab=kick}
C {lab_pin.sym} 20 1530 0 0 {name=l_XM9_S lab=vmid}
C {lab_pin.sym} 20 1500 0 0 {name=l_XM9_B lab=vss}
T {bypass while kicked} 60 1480 0 0 0.25 0.25 {}
C {capa.sym} 500 1500 0 0 {name=Cw1 value=10f}
C {lab_pin.sym} 500 1470 0 0 {name=l_Cw1_p lab=z}
C {lab_pin.sym} 500 1530 0 0 {name=l_Cw1_m lab=vss}
C {capa.sym} 1000 1500 0 0 {name=Cw2 value=10f}
C {lab_pin.sym} 1000 1470 0 0 {name=l_Cw2_p lab=x}
C {lab_pin.sym} 1000 1530 0 0 {name=l_Cw2_m lab=vss}
C {capa.sym} 1500 1500 0 0 {name=Cw3 value=5f}
C {lab_pin.sym} 1500 1470 0 0 {name=l_Cw3_p lab=vmidf}
C {lab_pin.sym} 1500 1530 0 0 {name=l_Cw3_m lab=vss}
