biasstart : bias and trim loop start-up after power-down release
* ============================================================================
* biasstart.sp : currents within 5% of final after pd falls
* ============================================================================
.include spice/trimcode.spice
.param code = trim_default
.param t_rel = 10u

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref 0 iref 1u
Rref iref 0 10meg
Cref iref 0 1p

* pd through its level shifter, as in the macro
Vpd  pd_s 0 pwl(0 {vddd} {t_rel} {vddd} {t_rel+5n} 0)
Rpd  pd_s pd_d 50
xls  pd_d pd pd_b vddd vdda 0 levelshift
* trim bits from level shifters on VDDA, so they follow it
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
Bt0  t0 0 v = v(vdda)*bit0
Bt1  t1 0 v = v(vdda)*bit1
Bt2  t2 0 v = v(vdda)*bit2
Bt3  t3 0 v = v(vdda)*bit3
Bt4  t4 0 v = v(vdda)*bit4
Bt5  t5 0 v = v(vdda)*bit5

xbias iref a0 c om agc buf1 buf2 vr pd pd_b vdda 0 bias
xdac  b t0 t1 t2 t3 t4 t5 pd pd_b vdda 0 trimdac

* next stages' input diodes
Va0  a0 a0d 0
Vb   b bd 0
XMa0 a0d a0d 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1
XMb  bd bd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMc  c c 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMo  om om 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
XMg  agc agc 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=4
XMb1 buf1 buf1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XMb2 buf2 buf2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
XMvr vr vr 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1

* Trapezoidal integration rings on the probed diode currents; gear does not
.option method=gear

.control
set num_threads=1
save i(va0) i(vb)
tran 10n 100u 0 20n
meas tran ia0_final avg i(va0) from=80u to=100u
meas tran ib_final avg i(vb) from=80u to=100u
let err_a0 = abs(i(va0) - ia0_final) / ia0_final
let err_b = abs(i(vb) - ib_final) / ib_final
let late = time * ((err_a0 gt 0.05) + (err_b gt 0.05) gt 0)
let start_us = (vecmax(late) - 10u) * 1e6

* A core that never started settles too, at zero current, so a final
* current below a quarter of 1 uA counts as not started within the run.
let started = (ia0_final gt 0.25u) * (ib_final gt 0.25u)
if started = 0
  echo "bias did not start: whole run counted"
  let start_us = (time[length(time) - 1] - 10u) * 1e6
end
let ia0_ua = ia0_final * 1e6
let ib_ua = ib_final * 1e6
echo "ia0_ua = $&ia0_ua"
echo "ib_ua = $&ib_ua"
echo "start_us = $&start_us"

* A0 and B tails at both ends of the supply range, each from power-down
alter vdda 1.62
tran 10n 60u 0 20n
meas tran ia0_low avg i(va0) from=50u to=60u
meas tran ib_low avg i(vb) from=50u to=60u
set ia0_low = "$&ia0_low"
set ib_low = "$&ib_low"
alter vdda 1.98
tran 10n 60u 0 20n
meas tran ia0_high avg i(va0) from=50u to=60u
meas tran ib_high avg i(vb) from=50u to=60u
let change_a0 = abs(ia0_high / $ia0_low - 1) * 100
let change_b = abs(ib_high / $ib_low - 1) * 100
echo "a0_supply_pct = $&change_a0"
echo "b_supply_pct = $&change_b"
let bias_supply_pct = change_a0
if change_b > change_a0
  let bias_supply_pct = change_b
end
echo "bias_supply_pct = $&bias_supply_pct"
.endc
.end
