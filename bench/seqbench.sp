seqbench : sequencer around the quadsrc model, every wake and sleep sequence
* ============================================================================
* seqbench.sp : sequencer sequences on the quadsrc model
* ============================================================================
.include spice/trimcode.spice
.include spice/quadsrc_model.spice
* the card quadsrc_core_model, from the block benches of the same run
.include $SIGNOFF_DIR/quadsrc_core_model.spice

* ----------------------------------------------------------------------------
* timeline
* ----------------------------------------------------------------------------
* Plain numbers in seconds, read again by seqbench_post.py. Every EN and
* CLK gate edge falls 0.3 us before a rising clock edge, which come at
* 0.5 us past every whole microsecond.
.param t_vddd  = 100e-6
.param t_rst   = 120.2e-6
.param t_wake  = 140.2e-6
.param t_step  = 740.2e-6
.param t_sleep = 1240.2e-6
.param t_stop  = 1250.2e-6
.param t_wake2 = 1260.2e-6
.param t_run   = 1280.2e-6
.param t_halt  = 2380.2e-6
.param t_end   = 2400e-6
.param i_ref   = 1e-6
.param i_step  = 1.4e-6
.param code    = trim_default

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
* VDDA comes first, and VDDD stays absent until t_vddd.
Vdda  vdda 0 pwl(0 0 10u {vdd})
Vddd  vddd 0 pwl(0 0 {t_vddd} 0 {t_vddd+5u} {vddd})

* ----------------------------------------------------------------------------
* mid-supply return and bias reference
* ----------------------------------------------------------------------------
* IREF steps up after the first READY, so that the amplitude leaves its
* window, and is absent from EN's first fall on.
Vmid  vmid_s 0 {vdd/2}
Rmid  vmid_s vmid 100
Iref  0 iref pwl(0 {i_ref} {t_step} {i_ref} {t_step+1u} {i_step}
+                {t_sleep} {i_step} {t_sleep+1u} 0)
Rref  iref 0 10meg
Cref  iref 0 1p

* ----------------------------------------------------------------------------
* controller outputs
* ----------------------------------------------------------------------------
* Unit shapes scaled by VDDD, so that they vanish with it. The clock gate
* stops CLK low at t_stop and t_halt, and lets it run again at t_run.
Vclk   clk_u  0 pulse(0 1 0.5u 5n 5n 495n 1u)
Vgate  gate_u 0 pwl(0 1 {t_stop} 1 {t_stop+5n} 0 {t_run} 0 {t_run+5n} 1
+                   {t_halt} 1 {t_halt+5n} 0)
Vrst   rst_u  0 pwl(0 0 {t_rst} 0 {t_rst+5n} 1)
Ven    en_u   0 pwl(0 0 {t_wake} 0 {t_wake+5n} 1 {t_sleep} 1 {t_sleep+5n} 0
+                   {t_wake2} 0 {t_wake2+5n} 1 {t_halt} 1 {t_halt+5n} 0)
Bclk   clk_s  0 v = v(vddd)*v(clk_u)*v(gate_u)
Brst   rst_s  0 v = v(vddd)*v(rst_u)
Ben    en_s   0 v = v(vddd)*v(en_u)
Rclk   clk_s  clk   50
Rrst   rst_s  rst_n 50
Ren    en_s   en    50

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

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------
Viout iout_p iout_l 0
Rel   iout_l el   1k
Cel   el     vmid 47n
Rsh   el     vmid 100k
Cvi   vout_i 0    1p
Cvq   vout_q 0    1p
Cready ready 0    1p
Cfault fault 0    1p

* ----------------------------------------------------------------------------
* device under test
* ----------------------------------------------------------------------------
xdut vdda vddd 0 vmid iref clk rst_n en trim0 trim1 trim2 trim3 trim4 trim5
+ iout_p vout_i vout_q ready fault quadsrc_model

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda) v(vddd) v(clk) v(en) v(xdut.pd) v(xdut.kick) v(xdut.amp_ok)
+ v(ready) v(fault) i(viout)
* to t_end
tran 50n 2400u 0 100n
wrdata seqbench.dat v(vdda) v(vddd) v(clk) v(en) v(xdut.pd) v(xdut.kick)
+ v(xdut.amp_ok) v(ready) v(fault) i(viout)
.endc
.end
