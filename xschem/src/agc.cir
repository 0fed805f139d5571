* ============================================================================
* agc.cir : amplitude loop, rectifier, PI control and window
* ============================================================================
.subckt agc isense vref vq ibn ibn_a1 amp_ok kick kick_b w vdda vss

* The bias and preset mirrors are counts of equal single-finger units. The
* kit scales its corner Vth shift with an instance's total width, and from
* the 1 uA diode of four fingers a single unit copied 5 to 7% less at ss and
* 6 to 7% more at ff than at tt.

* bias, 1 uA in
XM1  ibn ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1          ; four 0.25 uA units
XM140 ibn ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
XM141 ibn ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
XM142 ibn ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
XM2  ta ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1           ; rectifier amplifier tail, 0.25 uA
XM3  pb ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1           ; 1 uA into the PMOS bias diode
XM143 pb ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
XM144 pb ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
XM145 pb ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
XM4  pb pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1          ; four 0.25 uA PMOS units
XM146 pb pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM147 pb pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM148 pb pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1

* preset current from IREF, not the bias, so it does not fall at the slow corner
XM81 pp vref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1          ; seventeen 0.2 uA units of the IREF diode
XM149 pp vref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM150 pp vref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM151 pp vref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM152 pp vref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM153 pp vref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM154 pp vref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM155 pp vref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM156 pp vref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM157 pp vref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM158 pp vref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM159 pp vref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM160 pp vref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM161 pp vref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM162 pp vref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM163 pp vref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM164 pp vref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XM82 pp pp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
XM165 pp pp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
XM5  vpre pp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1        ; 3.4 uA times 5/2, 8.5 uA into the preset replicas
XM166 vpre pp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
XM167 vpre pp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
XM168 vpre pp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
XM169 vpre pp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1

* The loop's steady integral current falls from the slow to the fast corner
* as the bias, which sets stage A0, rises. The preset follows it as IREF
* less a share of the bias, set 15% of the proportional sink low, so that
* the amplitude starts below its settled level and the integrator brings it
* up. Stage A0's mismatch moves the settled integral current by more than
* that, and a preset at the settled level overshot in some samples. The
* thirteenth unit lowers the preset by 31 nA of A1 tail, for room below
* the 12 uA rating at the wake-up's first peak in the mismatch samples.
XM111 vpre ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1        ; 3.25 uA of bias out of the replicas
XM170 vpre ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
XM171 vpre ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
XM172 vpre ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
XM173 vpre ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
XM174 vpre ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
XM175 vpre ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
XM176 vpre ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
XM177 vpre ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
XM178 vpre ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
XM179 vpre ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
XM180 vpre ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
XM181 vpre ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1

* rectifier amplifier, holds isense at VQ
XM6  da vq ta vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1
XM7  g isense ta vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1      ; inverting input
XM8  da da vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
XM9  g da vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1

* class-B rectifier, LVT to narrow the dead band
XM10 dp g isense vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1    ; negative half, from the PMOS diode
XM11 dn gp isense vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1  ; positive half, into the NMOS diode
XM62 vdda g gp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1         ; follower, so the amplifier's low limit still turns XM11 on
XM63 gp ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1            ; 0.25 uA
XM12 dp dp vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=2 nf=10        ; ten PMOS units
XM13 dn2 dp vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=2 nf=10       ; folds the negative half down
XM14 dn dn vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=10          ; ten NMOS units, ripple pole below
XM15 dn2 dn2 vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=10

* Ripple poles, about 25 kHz at the regulated level. The capacitors are MIM
* to VSS. PMOS capacitors to VDDA coupled a 30 mV step of VDDA onto the
* diodes and moved the amplitude by 14%.
XC4  dn vss sky130_fd_pr__cap_mim_m3_1 W=64 L=64 MF=1               ; 8.3 pF, as the PMOS capacitors gave at tt
XC5  dn2 vss sky130_fd_pr__cap_mim_m3_1 W=64 L=64 MF=1

* While kicked, 0.25 uA into each diode holds the ripple poles a little
* above their settled level. Left empty, their capacitors took 40 us to
* charge after the kick, and with no proportional sink meanwhile the
* amplitude overshot.
* From above, each diode discharges to its level within a few us.
XM107 q7 pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1          ; one 0.25 uA unit
XM108 dn kick_b q7 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
XM109 q8 pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM110 dn2 kick_b q8 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1

* reference, 0.2 IREF in ten PMOS units of 20 nA
XM22 pr vref vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1          ; one unit of the IREF diode, 0.2 uA
XM23 pr pr vdda vdda sky130_fd_pr__pfet_01v8 W=44.4 L=4 nf=10       ; fingers 11% wider than the copies, so the output settles at 9 uA and its offset stays within the 12 uA rating

* Integral path, error scaled 4:10. The reference and the sinks are four
* units each, because one unit's mismatch against the window's units moved
* the settled level outside the window in some samples.
XM24 c pr vdda vdda sky130_fd_pr__pfet_01v8 W=18.4 L=4 nf=4         ; four reference units, 92 nA
XM25 c dn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4             ; 4|i|/10
XM26 c dn2 vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4
XM27 vss c vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1          ; Cint, sixteen MOS capacitors, inverted above 0.6 V
XM28 vss c vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM29 vss c vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM30 vss c vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM123 vss c vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM124 vss c vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM125 vss c vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM126 vss c vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM127 vss c vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM128 vss c vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM129 vss c vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM130 vss c vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM131 vss c vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM132 vss c vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM133 vss c vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM134 vss c vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XM57 pa c vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=20 nf=1           ; V-to-I, long for about 3 uS, large so that it matches its preset replicas
XM58 pa pa lima vdda sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1
XM59 ibn_a1 pa limb vdda sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1       ; integral share of the A1 tail
XM60 lima pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1        ; both legs clamped at 2.5 uA, so gmA reaches 1.3/R at ss, -20 C, 1.62 V with the proportional sink at its share
XM182 lima pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM183 lima pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM184 lima pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM185 lima pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM186 lima pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM194 lima pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM195 lima pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM196 lima pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM197 lima pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM61 limb pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1        ; equal drops keep the copy 1:1
XM187 limb pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM188 limb pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM189 limb pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM190 limb pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM191 limb pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM198 limb pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM199 limb pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM200 limb pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM201 limb pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1

* Proportional path into the A1 diode. The startup boost of two thirds of a
* unit comes from the bias, not IREF, so a step of IREF reaches only the
* integral path.
XM32 ibn_a1 pb n32 vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1       ; one unit in series with two, 0.17 uA
XM192 n32 pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM193 n32 pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM33 ibn_a1 dn vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=10      ; 2|i|, so a startup overshoot is pulled back at once
XM112 ibn_a1 dn vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=10     ; twice the sense, so the preset's error moves the start-up level half as far
XM34 ibn_a1 dn2 vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=10
XM113 ibn_a1 dn2 vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=10

* preset while kick is asserted
XM35 vpre vpre vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=20 nf=1    ; eight replicas of the V-to-I device
XM64 vpre vpre vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=20 nf=1
XM65 vpre vpre vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=20 nf=1
XM66 vpre vpre vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=20 nf=1
XM77 vpre vpre vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=20 nf=1
XM78 vpre vpre vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=20 nf=1
XM79 vpre vpre vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=20 nf=1
XM80 vpre vpre vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=20 nf=1
XM36 c kick vpre vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1    ; LVT and wide, so that the integrator's current leaves no drop at ss, -20 C
XM37 c kick_b vpre vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1

* DC servo: the mean of the positive half less the mean of the negative half
* is the sense leg's DC, which the rectifier would read as amplitude. It is
* integrated on s and fed back as a current into w, stage C's closed node,
* which moves the output DC and leaves z centred on VQ, so stage B works
* about its own centre and adds no second harmonic. Held at VQ while
* kicked. It is fast enough that the output's offset has mostly gone by the
* time the amplitude is up.
XM83 s dn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1            ; positive half over 20
XM84 sm dn2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1          ; negative half over 20
XM85 sm sm vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM86 s sm vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
XM87 vss s vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1           ; Cs, one MOS capacitor, about 8 kHz with the pair
XM91 s kick vq vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 nf=1  ; reset while kicked
XM92 ts ibn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1            ; 0.25 uA tail, the servo's range
XM93 sd vq ts vss sky130_fd_pr__nfet_01v8_lvt W=2 L=8 nf=1        ; large, because its offset flows into w from the kick's release until s takes it up
XM94 w s ts vss sky130_fd_pr__nfet_01v8_lvt W=2 L=8 nf=1       ; sinks from w as s rises
XM95 sd sd vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1
XM96 w sd vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1

* Window with hysteresis. It is 0.85 to 1.1 of the integrator's reference
* while amp_ok is low and widens to 0.8 to 1.15 once amp_ok is high, so a
* ripple or slow drift at one edge cannot toggle amp_ok. Each 5% step is a
* stacked pair of reference units, which halves a unit without changing its
* finger width. The low edge leaves room for the settled level's spread
* under mismatch, so READY does not wait on a slow approach to the edge.
XM38 kl pr vdda vdda sky130_fd_pr__pfet_01v8 W=36.8 L=4 nf=8       ; 0.8
XM99 kl2 pr vdda vdda sky130_fd_pr__pfet_01v8 W=4.6 L=4 nf=1       ; 0.05 while amp_ok is low
XM100 kl3 pr kl2 vdda sky130_fd_pr__pfet_01v8 W=4.6 L=4 nf=1
XM101 kl amp_ok kl3 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
XM39 kl dn vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=10
XM40 kl dn2 vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=10
XM41 kh pr vdda vdda sky130_fd_pr__pfet_01v8 W=50.6 L=4 nf=11      ; 1.1
XM102 kh1 pr vdda vdda sky130_fd_pr__pfet_01v8 W=4.6 L=4 nf=1      ; 0.05 while amp_ok is high
XM103 kh2 pr kh1 vdda sky130_fd_pr__pfet_01v8 W=4.6 L=4 nf=1
XM104 kh okb kh2 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
XM42 kh dn vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=10
XM43 kh dn2 vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=10
XM44 kl kick vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1     ; both low while kicked, so no gate sits mid-rail
XM45 kh kick vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
XC2  kl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1              ; averages the ripple, 0.8 pF
XC3  kh vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* amp_ok = kl low and kh high
XM46 khb kh vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1
XM47 khb kh vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
XM48 nor1 kl vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1
XM49 amp_ok khb nor1 vdda sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1
XM50 amp_ok kl vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
XM51 amp_ok khb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
XM105 okb amp_ok vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1
XM106 okb amp_ok vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1

* wiring
Cw1 isense vss 20f
Cw2 g vss 5f
Cw3 ibn_a1 vss 10f
Cw4 amp_ok vss 10f
Cw5 pp vss 5f
Cw6 s vss 5f
Cw7 sm vss 2f
Cw8 sd vss 2f
Cw9 kl3 vss 2f
Cw13 q7 vss 2f
Cw14 q8 vss 2f
Cw10 kh2 vss 2f
Cw11 okb vss 2f
.ends
