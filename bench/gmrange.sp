gmrange : stage A's transconductance times R, A0 alone and at the loop's clamp
* ============================================================================
* gmrange.sp : gmA R of stage A0 alone and at the integral clamp
* ============================================================================
* Stage A's z- output is tied to x, where its current cancels R's loss. The
* figures take that current, net of the output's own conductance, which at
* 1.62 V and -20 C is a tenth of the pair's gm.
.param vq = {vdd / 2}

* ---------------------------------------------------------------- supplies
vdda   vdda   0 {vdd}
vvq    vq     0 {vq}
vpd    pd     0 0
vpdb   pd_b   0 {vdd}
vkick  kick   0 0
vkickb kick_b 0 {vdd}

* ---------------------------------------------------------------- A0 alone
* ibn1 is left open, so slice A1 carries no tail
iref0 0 iref0 1u
rref0 iref0 0 10meg
cref0 iref0 0 1p
xbias0 iref0 a00 stc0 om0 agc0 bufa0 bufb0 ref0 pd pd_b vdda 0 bias
va00 a00 ibn00 0
xmc0  stc0 stc0 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
xmo0  om0 om0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
xmg0  agc0 agc0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
xmb10 bufa0 bufa0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
xmb20 bufb0 bufb0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
xmvr0 ref0 ref0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1

vx0  xdrive x0 dc 0
xa0  vq x0 zp0 zm0 ibn00 ibn10 vdda 0 gm_a
vzp0 zp0 vq 0
vzm0 x0 zm0 0
vr0  x0 rx0 0
xr01 rx0 r01 0 sky130_fd_pr__res_high_po_0p35 L=36
xr02 r01 vq 0 sky130_fd_pr__res_high_po_0p35 L=36

* ---------------------------------------------------------------- A0 and A1 at the clamp
* No sense current and kick low, so the integrator runs to its top
iref1 0 iref1 1u
rref1 iref1 0 10meg
cref1 iref1 0 1p
xbias1 iref1 a01 stc1 om1 agc1 bufa1 bufb1 ref1 pd pd_b vdda 0 bias
va01 a01 ibn01 0
xmc1  stc1 stc1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
xmo1  om1 om1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
xmb11 bufa1 bufa1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
xmb21 bufb1 bufb1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
xmvr1 ref1 ref1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1

* the servo's output goes to VQ, away from the driven x
xagc isense iref1 vq agc1 a11 amp_ok kick kick_b vq vdda 0 agc
va11 a11 ibn11 0

vx1  xdrive x1 dc 0
xa1  vq x1 zp1 zm1 ibn01 ibn11 vdda 0 gm_a
vzp1 zp1 vq 0
vzm1 x1 zm1 0
vr1  x1 rx1 0
xr11 rx1 r11 0 sky130_fd_pr__res_high_po_0p35 L=36
xr12 r11 vq 0 sky130_fd_pr__res_high_po_0p35 L=36

* ---------------------------------------------------------------- clamp at the working amplitude
* The sense leg carries the rectified mean of a 9 uA tone, 2/pi 9 uA / 32,
* so the proportional sink takes its settled share of A1's tail. The
* loop's reference comes from its own diode at 1.2 uA, which keeps the
* integrator running to its top over that sense current.
.param isense_dc = {2 / 3.14159265 * 9u / 32}
iref2 0 iref2 1u
rref2 iref2 0 10meg
cref2 iref2 0 1p
xbias2 iref2 a02 stc2 om2 agc2 bufa2 bufb2 ref2 pd pd_b vdda 0 bias
va02 a02 ibn02 0
xmc2  stc2 stc2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
xmo2  om2 om2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
xmb12 bufa2 bufa2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
xmb22 bufb2 bufb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
xmvr2 ref2 ref2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1

iloop 0 loopref 1.2u
xml1 loopref loopref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
xml2 loopref loopref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
xml3 loopref loopref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
xml4 loopref loopref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
xml5 loopref loopref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1

isense2 0 isense2 {isense_dc}
xagc2 isense2 loopref vq agc2 a12 amp_ok2 kick kick_b vq vdda 0 agc
va12 a12 ibn12 0

vx2  xdrive x2 dc 0
xa2  vq x2 zp2 zm2 ibn02 ibn12 vdda 0 gm_a
vzp2 zp2 vq 0
vzm2 x2 zm2 0
vr2  x2 rx2 0
xr21 rx2 r21 0 sky130_fd_pr__res_high_po_0p35 L=36
xr22 r21 vq 0 sky130_fd_pr__res_high_po_0p35 L=36

* ---------------------------------------------------------------- drive
vn xdrive vq dc 0

.control
set num_threads=1
dc vn -1m 1m 1m

* slopes over the sweep, R from its own legs
let gm0 = abs(i(vzm0)[2] - i(vzm0)[0]) / 2m
let gm1 = abs(i(vzm1)[2] - i(vzm1)[0]) / 2m
let r0 = 2m / abs(i(vr0)[2] - i(vr0)[0])
let r1 = 2m / abs(i(vr1)[2] - i(vr1)[0])
let a0_r = gm0 * r0
let range_r = gm1 * r1
echo "a0_r = $&a0_r"
echo "range_r = $&range_r"
let gm2 = abs(i(vzm2)[2] - i(vzm2)[0]) / 2m
let r2 = 2m / abs(i(vr2)[2] - i(vr2)[0])
let range_sense_r = gm2 * r2
echo "range_sense_r = $&range_sense_r"

* z+ into a held node, for comparison
let a0_zp_r = abs(i(vzp0)[2] - i(vzp0)[0]) / 2m * r0
echo "a0_zp_r = $&a0_zp_r"

* tails and the integrator at the centre point
let ia0_ua = i(va00)[1] * 1e6
let ia1_ua = i(va11)[1] * 1e6
let r_kohm = r1 / 1e3
let c_v = v(xagc.c)[1]
let clamp_drop_mv = (v(vdda)[1] - v(xagc.limb)[1]) * 1e3
echo "ia0_ua = $&ia0_ua"
echo "ia1_ua = $&ia1_ua"
echo "r_kohm = $&r_kohm"
echo "c_v = $&c_v"
echo "clamp_drop_mv = $&clamp_drop_mv"
let ia1_sense_ua = i(va12)[1] * 1e6
echo "ia1_sense_ua = $&ia1_sense_ua"
.endc
.end
