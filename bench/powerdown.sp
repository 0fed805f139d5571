powerdown : analog supply current of quadsrc in power-down
* ============================================================================
* powerdown.sp : EN low from oscillation with CLK stopped, and VDDD absent
* ============================================================================
.include spice/trimcode.spice
.param code = trim_default
.param t_en = 2u
.param t_dis = 200u
.param t_off = 1
.param t_hold = 30u
* one pulse a microsecond, so CLK stops at EN's fall
.param clk_pulses = {t_dis*1e6}

.include bench/fixture.spice

.control
set num_threads=1
save v(vout_i) v(vmid) i(vdda) i(viout)

* EN falls while oscillating, after the amplitude has settled at every
* corner, and CLK stops at the same edge
tran 20n 310u 0 50n
let vi = v(vout_i) - v(vmid)
meas tran swing pp vi from=180u to=200u
meas tran ien avg i(vdda) from=270u to=310u
let ipd_en_na = -ien * 1e9
let swing_before_mv = swing * 1e3
echo "swing_before_mv = $&swing_before_mv"

* IOUT from EN's fall (t_dis) to the end
let iout_abs = abs(i(viout))
meas tran entry_peak max iout_abs from=200u to=310u
let iout_entry_peak_ua = entry_peak * 1e6
echo "iout_entry_peak_ua = $&iout_entry_peak_ua"

* the vector stays in the first plot: carry its value over in a variable
set ipd_en_value = "$&ipd_en_na"

* VDDD absent from the start
alter vddd dc=0
tran 20n 100u 0 50n
meas tran iabs avg i(vdda) from=60u to=100u
let ipd_vddd_na = -iabs * 1e9
let ipd_en_na = $ipd_en_value

echo "ipd_en_na = $&ipd_en_na"
echo "ipd_vddd_na = $&ipd_vddd_na"
let ipd_na = ipd_en_na
if ipd_vddd_na > ipd_en_na
  let ipd_na = ipd_vddd_na
end
echo "ipd_na = $&ipd_na"
.endc
.end
