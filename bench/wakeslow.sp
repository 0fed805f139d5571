wakeslow : READY while the amplitude creeps toward the window's edge
* ============================================================================
* wakeslow.sp : IREF ramps up slowly once READY has risen
* ============================================================================
* The window and the loop's reference both follow IREF, so only the loop's
* lag moves the amplitude within the window. A 25% ramp over 200 us holds
* the amplitude about 6% below its moving target at tt.
.include spice/trimcode.spice
.param code = trim_default
.param t_en = 2u
.param t_dis = 1
.param t_off = 1
.param t_hold = 30u
.param clk_pulses = 1e6
.param t_ramp = 250u
.param t_rise = 200u

.include bench/fixture.spice
Iramp 0 iref pwl(0 0 {t_ramp} 0 {t_ramp+t_rise} 0.25u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(viout) v(xdut.pd) v(xdut.kick) v(ready) v(fault) v(en) v(vdda)
tran 20n 600u 0 50n
linearize i(viout) v(xdut.pd) v(xdut.kick) v(ready) v(en) v(vdda)
wrdata wake.dat i(viout) v(xdut.pd) v(xdut.kick) v(ready) v(en) v(vdda)
.endc
.end
