* ============================================================================
* fixture.spice : quadsrc test fixture, sources and electrode load
* ============================================================================
* Decks set code, t_en, t_dis and t_off (EN rises, falls, and rises again
* t_off later), t_hold (end of the load precharge) and clk_pulses (number
* of clock cycles before CLK stops).
.include spice/quadsrc.spice

* supplies
* VDDA steps by dv_supply at t_supply and returns t_supply_hold later, with
* 1 us edges. The defaults leave it flat. A deck that steps it sets these
* after the include, because ngspice keeps the last .param of a name.
.param t_supply      = 1
.param dv_supply     = 0
.param t_supply_hold = 80u
Vdda  vdda 0 pwl(0 {vdd} {t_supply} {vdd} {t_supply+1u} {vdd+dv_supply}
+                {t_supply+1u+t_supply_hold} {vdd+dv_supply}
+                {t_supply+2u+t_supply_hold} {vdd})
Vddd  vddd 0 {vddd}

* mid-supply return and bias reference
.param rmid = 100
Vmid  vmid_s 0 {vdd/2}
Rmid  vmid_s vmid {rmid}
Iref  0 iref 1u
Rref  iref 0 10meg
Cref  iref 0 1p

* controller outputs, unit shapes scaled by VDDD so that they vanish with it
Vclk  clk_u 0 pulse(0 1 0.5u 5n 5n 495n 1u {clk_pulses})
Vrst  rst_u 0 pwl(0 0 1u 0 1.005u 1)
Ven   en_u 0 pwl(0 0 {t_en} 0 {t_en+5n} 1 {t_dis} 1 {t_dis+5n} 0
+                {t_dis+t_off} 0 {t_dis+t_off+5n} 1)
Bclk  clk_s 0 v = v(vddd)*v(clk_u)
Brst  rst_s 0 v = v(vddd)*v(rst_u)
Ben   en_s 0 v = v(vddd)*v(en_u)
Rclk  clk_s clk 50
Rrst  rst_s rst_n 50
Ren   en_s en 50

* trim code, static
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
Bt0   trim0_s 0 v = v(vddd)*bit0
Bt1   trim1_s 0 v = v(vddd)*bit1
Bt2   trim2_s 0 v = v(vddd)*bit2
Bt3   trim3_s 0 v = v(vddd)*bit3
Bt4   trim4_s 0 v = v(vddd)*bit4
Bt5   trim5_s 0 v = v(vddd)*bit5
Rt0   trim0_s trim0 50
Rt1   trim1_s trim1 50
Rt2   trim2_s trim2 50
Rt3   trim3_s trim3 50
Rt4   trim4_s trim4 50
Rt5   trim5_s trim5 50

* Electrode load. Until t_hold a bench switch holds the 47 nF at the output's
* mean current times 100 kohm, so that it starts near its settled voltage
* instead of charging for 4.7 ms. The mean is a boxcar average over the
* last t_mean before t_hold, taken after three 10 us poles that bring the
* tone's ripple below 1 mV, so that the start-up and the kick do not enter
* it. A bench that holds until the amplitude has settled therefore holds the
* settled DC, including what the oscillation adds.
.param t_mean = {min(t_hold/3, 100u)}
Viout iout_p iout_l 0
Rel   iout_l el 1k
Cel   el vmid 47n
Rsh   el vmid 100k
Bpi   pi 0 v = 1e5*i(viout)
Rpf1  pi pf1 1meg
Cpf1  pf1 0 10p
Bpf1  pf1s 0 v = v(pf1)
Rpf2  pf1s pf2 1meg
Cpf2  pf2 0 10p
Bpf2  pf2s 0 v = v(pf2)
Rpf3  pf2s pf3 1meg
Cpf3  pf3 0 10p
Vwin  win 0 pwl(0 0 {t_hold-t_mean} 0 {t_hold-t_mean+1n} 1)
Bacc  0 acc i = 1e-9*v(win)*v(pf3)
Cacc  acc 0 {1e-9*t_mean}
Bpc   pc vmid v = v(acc)
Spc   el pc hold 0 precharge
Vhold hold 0 pwl(0 1 {t_hold} 1 {t_hold+1u} 0)
.model precharge sw vt=0.5 vh=0.1 ron=10 roff=1e13

* demodulator inputs
Cvi   vout_i 0 1p
Cvq   vout_q 0 1p

* Frequency probe: VOUT_I against VMID through two 1.6 MHz poles, so that the
* buffer's small ripple near 7 MHz cannot add zero crossings
Bfi   fi1s 0 v = v(vout_i) - v(vmid)
Rfi1  fi1s fi1 1k
Cfi1  fi1 0 100p
Bfi2  fi2s 0 v = v(fi1)
Rfi2  fi2s vfi 1k
Cfi2  vfi 0 100p

* device under test
xdut vdda vddd 0 vmid iref clk rst_n en trim0 trim1 trim2 trim3 trim4 trim5
+ iout_p vout_i vout_q ready fault quadsrc
