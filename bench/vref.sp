vref : quiet reference against VMID ripple, into the oscillator's load
* ============================================================================
* vref.sp : quiet reference filter, output impedance and margin
* ============================================================================

* supplies and VMID through 1 kohm
vdda   vdda   0      {vdd}
vmid   mid_s  0      dc {vdd/2} ac 0
rmid   mid_s  vmid   1k

* 1 uA into ibn from a 10 Mohm source, zero until the bias starts at 20 us
ibias  0      ibn    dc 1u pwl(0 0 20u 0 22u 1u)
rbias  ibn    0      10meg

* Running at DC. The transient releases power-down at 2 us and kick at 38 us.
vpdb   pd_b   0      dc {vdd} pwl(0 0 2u 0 2.005u {vdd})
vkick  kick   0      dc 0 pwl(0 {vdd} 38u {vdd} 38.005u 0)

* VQ load: R to x with C2, gates of stages A, B and C, the loop's gates
rload  vq     x      80k
cx     x      0      20p
cz     z      0      20p
cgate  vq     0      1p
cmisc  vq     0      200f

* the core's kick switches, which hang C1 and C2 on VQ while kick is high
xkickz z      kick   vq     0      sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1
xkickx x      kick   vq     0      sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1

* test currents into VQ and into the buffer's filtered input
iout   0      vq      dc 0 ac 0
iinj   0      xdut.fc dc 0 ac 0

xdut   vmid   vq     kick   pd_b   ibn    vdda   0      vref

.control
set num_threads=1
save v(vq) v(vmid) v(xdut.fc) i(vdda)

* offset and supply current, kick released
op
let offset_mv = (v(vq) - v(vmid)) * 1e3
let idd_ua = -i(vdda) * 1e6
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"

* attenuation from VMID to VQ
alter vmid acmag = 1
ac dec 40 1k 100meg
let atten = -db(v(vq) / v(vmid))
meas ac atten_100k_db find atten at=100k
meas ac atten_50k_db find atten at=50k

* output impedance, 1 A into VQ
alter vmid acmag = 0
alter iout acmag = 1
ac dec 40 1k 100meg
let zout = mag(v(vq))
let xout = imag(v(vq))
meas ac zout_100k_ohm find zout at=100k
meas ac xout_100k_ohm find xout at=100k

* The buffer's feedback closes on VQ inside the cell, so the loop cannot be
* broken from here. With a current into the filtered input, H = v(vq)/v(fc)
* is A/(1 + A), and the loop gain A is H/(1 - H).
alter iout acmag = 0
alter iinj acmag = 1
ac dec 50 1k 1g
let closed = v(vq) / v(xdut.fc)
let loop   = closed / (1 - closed)
let mag    = db(loop)
let phase  = 180/pi*cph(loop)
meas ac ugf when mag=0 fall=1
meas ac phase_ugf find phase when mag=0 fall=1

if ( length(ugf) = 1 )
  let pm_deg  = 180 + phase_ugf
  let ugf_mhz = ugf / 1e6
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
else
  echo "vref: loop gain never crosses 0 dB"
end

* power-down, bias start and kick release
tran 20n 60u 0 50n
let error = v(vq) - v(vmid)
meas tran ipd avg i(vdda) from=0.5u to=2u
meas tran kick_error find error at=38u
meas tran late_error find error at=60u
let ipd_na        = -ipd * 1e9
let kick_error_mv = kick_error * 1e3
let kick_step_mv  = (late_error - kick_error) * 1e3
echo "ipd_na = $&ipd_na"
echo "kick_error_mv = $&kick_error_mv"
echo "kick_step_mv = $&kick_step_mv"
.endc
.end
