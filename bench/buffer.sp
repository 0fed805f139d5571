buffer loop gain into the demodulator load
* ============================================================================
* buffer.sp : buffer loop gain and phase margin
* ============================================================================

* supplies and mid-rail
vdda   vdda  0     {vdd}
vmid   mid   0     {vdd/2}
rmid   mid   inp   100

* bias, 1 uA into ibn from a 10 Mohm source
ibias  0     ibn   dc 1u
rbias  ibn   0     10meg

* loop break
lbreak out   inn   1g
cbreak inn   drive 1
vdrive drive 0     dc 0 ac 1

* demodulator pin and route estimate
cload  out   0     1p
cwire  out   0     200f

xbuf   inp   inn   out   ibn   vdda  0     buffer

.control
set num_threads=1
ac dec 50 1 1g

* loop gain
let loop  = -v(out)/v(inn)
let mag   = db(loop)
let phase = 180/pi*cph(loop)
meas ac gain_1hz find mag at=1
meas ac ugf when mag=0 fall=1
meas ac phase_ugf find phase when mag=0 fall=1

if ( length(ugf) = 1 )
  let pm  = 180 + phase_ugf
  let gbw = ugf/1e6
  echo "dc_gain_db = $&gain_1hz"
  echo "gbw_mhz = $&gbw"
  echo "pm_deg = $&pm"
else
  echo "buffer: loop gain never crosses 0 dB"
end
.endc
.end
