wake : amplitude settling of quadsrc after power-down release, and restart
* ============================================================================
* wake.sp : EN rises, the amplitude settles, EN drops for 3 us and rises again
* ============================================================================
.include spice/trimcode.spice
.param code = trim_default
.param t_en = 2u
.param t_dis = 420u
.param t_off = 3u
.param t_hold = 30u
.param clk_pulses = 1e6

.include bench/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(viout) v(xdut.pd) v(xdut.kick) v(ready) v(fault) v(en) v(vdda)
tran 20n 830u 0 50n
linearize i(viout) v(xdut.pd) v(xdut.kick) v(ready) v(en) v(vdda)
wrdata wake.dat i(viout) v(xdut.pd) v(xdut.kick) v(ready) v(en) v(vdda)
.endc
.end
