vmid : frequency and phase against the controller's VMID source
* ============================================================================
* vmid.sp : VMID source of 0 and 1 kohm, counted with the clock stopped
* ============================================================================
.include spice/trimcode.spice
.param code = trim_default
.param t_en = 2u
.param t_dis = 1
.param t_off = 1
.param t_hold = 30u
.param clk_pulses = 60
.include bench/fixture.spice

* Both outputs against VSS, as the tone bench takes their phase, through
* equal probe poles so that the delays cancel. Against VMID they would carry
* the electrode current's voltage on the source resistance.
Bpi1  pi1s 0 v = v(vout_i)
Rpi1  pi1s pi1 1k
Cpi1  pi1 0 100p
Bpi2  pi2s 0 v = v(pi1)
Rpi2  pi2s vpi 1k
Cpi2  vpi 0 100p
Bpq1  pq1s 0 v = v(vout_q)
Rpq1  pq1s pq1 1k
Cpq1  pq1 0 100p
Bpq2  pq2s 0 v = v(pq1)
Rpq2  pq2s vpq 1k
Cpq2  vpq 0 100p

.control
set num_threads=1
save v(vpi) v(vpq)

* a stiff source first (1 mohm stands for 0 ohm), then 1 kohm
let sources = vector(2)
let sources[0] = 1m
let sources[1] = 1k
let freq = vector(2)
let lag = vector(2)
let run = 0
while run < 2
  alter rmid = sources[run]
  tran 20n 410u 0 50n
  let vi = v(vpi)
  let vq = v(vpq)
  meas tran vi_mean avg vi from=250u to=410u
  meas tran vq_mean avg vq from=250u to=410u
  let vi = vi - vi_mean
  let vq = vq - vq_mean
  let t_first = 0
  let t_last = 0
  meas tran t_first when vi=0 rise=1 td=250u
  meas tran t_last when vi=0 rise=9 td=250u
  if t_last <= t_first
    echo "no oscillation between 250 us and 410 us"
    quit 1
  end
  let period = (t_last - t_first) / 8
  meas tran tq_first when vq=0 rise=1 td=t_first
  meas tran tq_last when vq=0 rise=1 td=t_last
  let freq[run] = 1 / period
  let lag[run] = 360 * ((tq_first - t_first) + (tq_last - t_last)) / 2 / period
  let run = run + 1
end

let freq_stiff_khz = freq[0] / 1e3
let freq_1k_khz = freq[1] / 1e3
let phase_stiff_deg = lag[0]
let phase_1k_deg = lag[1]
let freq_shift_pct = abs(freq[1] - freq[0]) / freq[0] * 100
let phase_shift_deg = abs(lag[1] - lag[0])
echo "freq_stiff_khz = $&freq_stiff_khz"
echo "freq_1k_khz = $&freq_1k_khz"
echo "phase_stiff_deg = $&phase_stiff_deg"
echo "phase_1k_deg = $&phase_1k_deg"
echo "freq_shift_pct = $&freq_shift_pct"
echo "phase_shift_deg = $&phase_shift_deg"
.endc
.end
