osc : untrimmed frequency of the whole quadsrc at the default code
* ============================================================================
* osc.sp : start from power-down, oscillate, frequency from VOUT_I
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
.include bench/fixture.spice

.control
set num_threads=1
save v(vout_i) v(vmid) v(vfi) v(ready) v(fault)
* The amplitude is within a few percent of final by 200 us at every
* corner, so the count starts at 250 us. Nine crossings, eight periods after
* the first, fit in 160 us down to 60 kHz.
tran 20n 410u 0 50n
let vi = v(vfi)
* crossings of the mean, so an offset larger than the swing still counts
meas tran vi_mean avg vi from=250u to=410u
let vi = vi - vi_mean
meas tran t_first when vi=0 rise=1 td=250u
meas tran t_last when vi=0 rise=9 td=250u
if t_last > t_first
  let freq_khz = 8 / (t_last - t_first) / 1e3
  echo "freq_khz = $&freq_khz"
else
  echo "no oscillation between 250 us and 410 us"
end
.endc
.end
