v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core: typed out by spice2sch.tcl from src/core.cir} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 -100 0 0 {name=p_z lab=z}
C {iopin.sym} -300 -60 0 0 {name=p_x lab=x}
C {iopin.sym} -300 -20 0 0 {name=p_vq lab=vq}
C {iopin.sym} -300 20 0 0 {name=p_kick lab=kick}
C {iopin.sym} -300 60 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=98 L=98 MF=1}
C {lab_pin.sym} 0 -30 0 0 {name=l_XC1_c0 lab=z}
C {lab_pin.sym} 0 30 0 0 {name=l_XC1_c1 lab=vss}
T {C1 = 20 pF at 2.06 fF/um2} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=98 L=98 MF=1}
C {lab_pin.sym} 500 -30 0 0 {name=l_XC2_c0 lab=x}
C {lab_pin.sym} 500 30 0 0 {name=l_XC2_c1 lab=vss}
T {C2 = 20 pF} 560 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=R1 model=res_high_po_0p35 spiceprefix=X L=36}
C {lab_pin.sym} 1000 30 0 0 {name=l_XR1_M lab=x}
C {lab_pin.sym} 1000 -30 0 0 {name=l_XR1_P lab=r1}
C {lab_pin.sym} 980 0 0 0 {name=l_XR1_B lab=vss}
T {R = 80 kohm in two legs, 1.09 kohm/um} 1060 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 0 0 0 {name=R2 model=res_high_po_0p35 spiceprefix=X L=36}
C {lab_pin.sym} 1500 30 0 0 {name=l_XR2_M lab=r1}
C {lab_pin.sym} 1500 -30 0 0 {name=l_XR2_P lab=vq}
C {lab_pin.sym} 1480 0 0 0 {name=l_XR2_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} 20 220 0 0 {name=l_XM1_D lab=z}
C {lab_pin.sym} -20 250 0 0 {name=l_XM1_G lab=kick}
C {lab_pin.sym} 20 280 0 0 {name=l_XM1_S lab=vq}
C {lab_pin.sym} 20 250 0 0 {name=l_XM1_B lab=vss}
T {LVT so that it conducts at VQ and 1.62 V} 60 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 250 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} 520 220 0 0 {name=l_XM2_D lab=x}
C {lab_pin.sym} 480 250 0 0 {name=l_XM2_G lab=kick}
C {lab_pin.sym} 520 280 0 0 {name=l_XM2_S lab=vq}
C {lab_pin.sym} 520 250 0 0 {name=l_XM2_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 250 0 0 {name=R3 model=res_high_po_0p35 spiceprefix=X L=46}
C {lab_pin.sym} 1000 280 0 0 {name=l_XR3_M lab=kick}
C {lab_pin.sym} 1000 220 0 0 {name=l_XR3_P lab=kr}
C {lab_pin.sym} 980 250 0 0 {name=l_XR3_B lab=vss}
T {50 kohm, spreads the kick over 15 ns} 1060 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 250 0 0 {name=C3 model=cap_mim_m3_1 spiceprefix=X W=9 L=9 MF=1}
C {lab_pin.sym} 1500 220 0 0 {name=l_XC3_c0 lab=kr}
C {lab_pin.sym} 1500 280 0 0 {name=l_XC3_c1 lab=x}
T {about 0.17 pF, so the kick stays below the final amplitude at the fast corner} 1560 230 0 0 0.25 0.25 {}
C {capa.sym} 0 500 0 0 {name=Cw1 value=10f}
C {lab_pin.sym} 0 470 0 0 {name=l_Cw1_p lab=z}
C {lab_pin.sym} 0 530 0 0 {name=l_Cw1_m lab=vss}
C {capa.sym} 500 500 0 0 {name=Cw2 value=10f}
C {lab_pin.sym} 500 470 0 0 {name=l_Cw2_p lab=x}
C {lab_pin.sym} 500 530 0 0 {name=l_Cw2_m lab=vss}
