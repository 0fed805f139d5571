level shifter delay, idle current and VDDD-absent default
* ============================================================================
* levelshift.sp : level shifter switching and supply defaults
* ============================================================================

* The switching cases run at the corner supplies and at both crossed
* extremes, and the figures are the worst of the three.

* ---------------------------------------------------------------- corner supplies
vdda1  vdda1  0  {vdd}
vddd1  vddd1  0  {vddd}
vin1   in1    0  pulse(0 {vddd} 2u 1n 1n 8u 20u)
x1     in1 out1 outb1 vddd1 vdda1 0 levelshift

* ---------------------------------------------------------------- VDDD low, VDDA high
vdda2  vdda2  0  1.98
vddd2  vddd2  0  1.62
vin2   in2    0  pulse(0 1.62 2u 1n 1n 8u 20u)
x2     in2 out2 outb2 vddd2 vdda2 0 levelshift

* ---------------------------------------------------------------- VDDD high, VDDA low
vdda3  vdda3  0  1.62
vddd3  vddd3  0  1.98
vin3   in3    0  pulse(0 1.98 2u 1n 1n 8u 20u)
x3     in3 out3 outb3 vddd3 vdda3 0 levelshift

* ---------------------------------------------------------------- VDDA ramp, VDDD absent
vdda4  vdda4  0  pwl(0 0 10u {vdd})
x4     0 out4 outb4 0 vdda4 0 levelshift

* ---------------------------------------------------------------- VDDD lost, input low
vdda5  vdda5  0  {vdd}
vddd5  vddd5  0  pwl(0 {vddd} 5u {vddd} 6u 0)
x5     0 out5 outb5 vddd5 vdda5 0 levelshift

* gate and route load
cl1 out1 0 20f
cb1 outb1 0 20f
cl2 out2 0 20f
cb2 outb2 0 20f
cl3 out3 0 20f
cb3 outb3 0 20f
cl4 out4 0 20f
cb4 outb4 0 20f
cl5 out5 0 20f
cb5 outb5 0 20f

.control
set num_threads=1
tran 1n 20u

* delays at half of each supply
let inr1 = v(in1)/v(vddd1)
let inr2 = v(in2)/v(vddd2)
let inr3 = v(in3)/v(vddd3)
let outr1 = v(out1)/v(vdda1)
let outr2 = v(out2)/v(vdda2)
let outr3 = v(out3)/v(vdda3)
let outbr1 = v(outb1)/v(vdda1)
let outbr2 = v(outb2)/v(vdda2)
let outbr3 = v(outb3)/v(vdda3)
meas tran rise1 trig inr1 val=0.5 rise=1 targ outr1 val=0.5 rise=1
meas tran fall1 trig inr1 val=0.5 fall=1 targ outr1 val=0.5 fall=1
meas tran riseb1 trig inr1 val=0.5 rise=1 targ outbr1 val=0.5 fall=1
meas tran fallb1 trig inr1 val=0.5 fall=1 targ outbr1 val=0.5 rise=1
meas tran rise2 trig inr2 val=0.5 rise=1 targ outr2 val=0.5 rise=1
meas tran fall2 trig inr2 val=0.5 fall=1 targ outr2 val=0.5 fall=1
meas tran riseb2 trig inr2 val=0.5 rise=1 targ outbr2 val=0.5 fall=1
meas tran fallb2 trig inr2 val=0.5 fall=1 targ outbr2 val=0.5 rise=1
meas tran rise3 trig inr3 val=0.5 rise=1 targ outr3 val=0.5 rise=1
meas tran fall3 trig inr3 val=0.5 fall=1 targ outr3 val=0.5 fall=1
meas tran riseb3 trig inr3 val=0.5 rise=1 targ outbr3 val=0.5 fall=1
meas tran fallb3 trig inr3 val=0.5 fall=1 targ outbr3 val=0.5 rise=1

* idle VDDA current, input high then low
meas tran high1 avg i(vdda1) from=8u to=10u
meas tran low1  avg i(vdda1) from=18u to=20u
meas tran high2 avg i(vdda2) from=8u to=10u
meas tran low2  avg i(vdda2) from=18u to=20u
meas tran high3 avg i(vdda3) from=8u to=10u
meas tran low3  avg i(vdda3) from=18u to=20u

* defaults with VDDD absent
meas tran ramp_out  find v(out4) at=20u
meas tran ramp_outb find v(outb4) at=20u
meas tran ramp_vdda find v(vdda4) at=20u
meas tran lost_out  find v(out5) at=20u
meas tran lost_outb find v(outb5) at=20u
meas tran lost_vdda find v(vdda5) at=20u
meas tran ramp_idle avg i(vdda4) from=18u to=20u
meas tran lost_idle avg i(vdda5) from=18u to=20u

* figures only from measures of this run
let missing = 0
foreach name rise1 fall1 riseb1 fallb1 rise2 fall2 riseb2 fallb2 rise3 fall3 riseb3 fallb3 high1 low1 high2 low2 high3 low3 ramp_out ramp_outb ramp_vdda lost_out lost_outb lost_vdda ramp_idle lost_idle
  if length($name) = 1
  else
    echo "levelshift: measure $name failed"
    let missing = missing + 1
  end
end

if missing = 0
  let delays = vector(12)
  let delays[0] = rise1
  let delays[1] = fall1
  let delays[2] = riseb1
  let delays[3] = fallb1
  let delays[4] = rise2
  let delays[5] = fall2
  let delays[6] = riseb2
  let delays[7] = fallb2
  let delays[8] = rise3
  let delays[9] = fall3
  let delays[10] = riseb3
  let delays[11] = fallb3
  let idle = vector(6)
  let idle[0] = abs(high1)
  let idle[1] = abs(low1)
  let idle[2] = abs(high2)
  let idle[3] = abs(low2)
  let idle[4] = abs(high3)
  let idle[5] = abs(low3)
  let delay_ns  = 1e9*maximum(delays)
  let static_na = 1e9*maximum(idle)
  let absent_ok = (ramp_out gt 0.9*ramp_vdda) & (ramp_outb lt 0.1*ramp_vdda) & (lost_out gt 0.9*lost_vdda) & (lost_outb lt 0.1*lost_vdda)
  let absent_na = 1e9*max(abs(ramp_idle), abs(lost_idle))
  echo "ls_delay_ns = $&delay_ns"
  echo "ls_static_na = $&static_na"
  echo "ls_absent_ok = $&absent_ok"
  echo "ls_absent_na = $&absent_na"
end
.endc
.end
