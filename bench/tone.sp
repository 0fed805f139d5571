tone : quadrature phase, output THD, peak, active current and supply step of quadsrc
* ============================================================================
* tone.sp : untrimmed tone, load precharged, then a supply step
* ============================================================================
.include spice/trimcode.spice
.param code = trim_default
.param t_en = 2u
.param t_dis = 1
.param t_off = 1
.param t_hold = 350u
* CLK stops after 60 pulses, once the kick is released (36 us after EN):
* this bench does not read READY, and the clock's edges took half of its
* CPU time.
.param clk_pulses = 60
.include bench/fixture.spice

* VDDA steps up 30 mV once the tone is measured, and back 80 us later. The
* loop's own overshoot peaks about 70 us after each edge, so the hold and
* the 83 us after the return take it in.
.param t_supply      = 625u
.param dv_supply     = 30m
.param t_supply_hold = 80u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout_i) v(vout_q) v(vmid) v(vdda) v(el) v(pf3) i(viout) i(vdda)
+ @m.xdut.xbias.xm15.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xagc.xm59.msky130_fd_pr__pfet_01v8[id] @m.xdut.xagc.xm32.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xagc.xm33.msky130_fd_pr__nfet_01v8[id] @m.xdut.xagc.xm34.msky130_fd_pr__nfet_01v8[id]

tran 20n 790u 0 50n

* settled DC, from the fixture's filtered copy of the output current, so that
* a part period of the tone does not enter it
meas tran vload avg v(pf3) from=370u to=620u

* load drift over the measurement
let vel = v(el) - v(vmid)
meas tran vel_start avg vel from=370u to=395u
meas tran vel_end avg vel from=595u to=620u
meas tran vel_hold find vel at=352u
let load_dc_mv = vload * 1e3
let load_error_mv = (vel_hold - vload) * 1e3
echo "load_error_mv = $&load_error_mv"
let load_error_abs_mv = abs(load_error_mv)
echo "load_error_abs_mv = $&load_error_abs_mv"
let load_drift_mv = abs(vel_end - vel_start) * 1e3
echo "load_dc_mv = $&load_dc_mv"
echo "load_drift_mv = $&load_drift_mv"

* active current
meas tran ivdda avg i(vdda) from=370u to=620u
let iactive_ua = -ivdda * 1e6
echo "iactive_ua = $&iactive_ua"

* waveforms for the post script. gmA follows stage A's tails, 1.2 times the
* A0 reference and once the A1 reference. gm_a may be extracted, with its
* devices renumbered, so the references are read where they are made.
let ia0 = 1.2 * abs(@m.xdut.xbias.xm15.msky130_fd_pr__pfet_01v8[id])
let ia1 = abs(@m.xdut.xagc.xm59.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xagc.xm32.msky130_fd_pr__pfet_01v8[id])
let ia1 = ia1 - abs(@m.xdut.xagc.xm33.msky130_fd_pr__nfet_01v8[id]) - abs(@m.xdut.xagc.xm34.msky130_fd_pr__nfet_01v8[id])
let ia = ia0 + ia1
linearize v(vout_i) v(vout_q) i(viout) ia v(vmid) v(vdda)
wrdata tone.dat v(vout_i) v(vout_q) i(viout) ia v(vmid) v(vdda)
.endc
.end
