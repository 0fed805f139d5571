agcstep : amplitude-loop response to a 10% step of its reference
* ============================================================================
* agcstep.sp : IREF steps from 1.0 to 1.1 uA once the amplitude has settled
* ============================================================================
.include spice/trimcode.spice
.param code = trim_default
.param t_en = 2u
.param t_dis = 1
.param t_off = 1
.param t_hold = 30u
* CLK stops after 60 pulses, once the kick is released (36 us after EN):
* this bench does not read READY, and the clock's edges took half of its
* CPU time.
.param clk_pulses = 60
.param t_step = 400u

.include bench/fixture.spice
Istep 0 iref pwl(0 0 {t_step} 0 {t_step+1u} 0.1u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(viout)
tran 20n 950u 0 50n
linearize i(viout)
wrdata agcstep.dat i(viout)
.endc
.end
