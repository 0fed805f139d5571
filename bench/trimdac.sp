trim loop driving stage B at codes 0, default and 63
* ============================================================================
* trimdac.sp : trim loop gm span, start-up and power-down current
* ============================================================================

.include spice/trimcode.spice

* trapezoidal ringing on the probe currents would spoil the settling time
.option method=gear

* The code changes between instances, not between runs, because alterparam
* and reset break the kit models. The power-down sources carry a dc value of
* 0 for op and ac, and start high in the transient, which releases them at 0.

* ---------------------------------------------------------------- supplies
vdda   vdda   0      {vdd}
vmid   mid    0      {vdd/2}
rmid   mid    vm     100

* trim loop supplies, one each so that their currents can be read
vsup0  sup0   0      {vdd}
vsupd  supd   0      {vdd}
vsup63 sup63  0      {vdd}
vsuppd suppd  0      {vdd}

* ---------------------------------------------------------------- power-down
vpd    pds    0      dc 0 pwl(0 {vdd} 10n 0)
rpd    pds    pd     1k
vpdb   pdbs   0      dc {vdd} pwl(0 0 10n {vdd})
rpdb   pdbs   pd_b   1k

* held in power-down throughout
vpdh   pdhs   0      {vdd}
rpdh   pdhs   pdh    1k
rpdhb  0      pdh_b  1k

* ---------------------------------------------------------------- default code
.param bit0 = {trim_default - 2*floor(trim_default/2)}
.param bit1 = {floor(trim_default/2) - 2*floor(trim_default/4)}
.param bit2 = {floor(trim_default/4) - 2*floor(trim_default/8)}
.param bit3 = {floor(trim_default/8) - 2*floor(trim_default/16)}
.param bit4 = {floor(trim_default/16) - 2*floor(trim_default/32)}
.param bit5 = {floor(trim_default/32) - 2*floor(trim_default/64)}
vb0    b0s    0      {vdd*bit0}
vb1    b1s    0      {vdd*bit1}
vb2    b2s    0      {vdd*bit2}
vb3    b3s    0      {vdd*bit3}
vb4    b4s    0      {vdd*bit4}
vb5    b5s    0      {vdd*bit5}
rb0    b0s    b0     1k
rb1    b1s    b1     1k
rb2    b2s    b2     1k
rb3    b3s    b3     1k
rb4    b4s    b4     1k
rb5    b5s    b5     1k

* ---------------------------------------------------------------- trim loops
x0     ibn0   0  0  0  0  0  0              pd  pd_b  sup0  0  trimdac
xd     ibnd   b0 b1 b2 b3 b4 b5             pd  pd_b  supd  0  trimdac
x63    ibn63  vdda vdda vdda vdda vdda vdda pd  pd_b  sup63 0  trimdac
xpd    ibnpd  b0 b1 b2 b3 b4 b5             pdh pdh_b suppd 0  trimdac

* current probes, 0 V
vi0    ibn0   ib0    0
vid    ibnd   ibd    0
vi63   ibn63  ib63   0
vipd   ibnpd  ibpd   0

* ---------------------------------------------------------------- stage B loads
* inputs at VMID, n carries the ac drive, outputs held at VMID
vn0    n0     vm     dc 0 ac 1
vnd    nd     vm     dc 0 ac 1
vn63   n63    vm     dc 0 ac 1
vzp0   zp0    vm     0
vzm0   zm0    vm     0
vzpd   zpd    vm     0
vzmd   zmd    vm     0
vzp63  zp63   vm     0
vzm63  zm63   vm     0
vzppd  zppd   vm     0
vzmpd  zmpd   vm     0

xb0    vm  n0   zp0   zm0   ib0   vdda 0 gm_b
xbd    vm  nd   zpd   zmd   ibd   vdda 0 gm_b
xb63   vm  n63  zp63  zm63  ib63  vdda 0 gm_b
xbpd   vm  vm   zppd  zmpd  ibpd  vdda 0 gm_b

.control
set num_threads=1

* ---------------------------------------------------------------- operating point
op
let op_i0  = i(vi0)
let op_id  = i(vid)
let op_i63 = i(vi63)
let tn63   = v(xb63.tn)
let tp63   = v(vdda) - v(xb63.tp)
let sat_n  = @m.xb63.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let sat_p  = @m.xb63.xm5.msky130_fd_pr__pfet_01v8[vdsat]
let margin_n = tn63 - abs(sat_n)
let margin_p = tp63 - abs(sat_p)

* ---------------------------------------------------------------- small signal
ac lin 1 1k 1k
let g0  = 0.5*(abs(i(vzp0))  + abs(i(vzm0)))  / abs(v(n0)  - v(vm))
let gd  = 0.5*(abs(i(vzpd))  + abs(i(vzmd)))  / abs(v(nd)  - v(vm))
let g63 = 0.5*(abs(i(vzp63)) + abs(i(vzm63))) / abs(v(n63) - v(vm))

* ---------------------------------------------------------------- start-up
tran 10n 60u
meas tran fin0  avg i(vi0)  from=50u to=60u
meas tran find  avg i(vid)  from=50u to=60u
meas tran fin63 avg i(vi63) from=50u to=60u
let err0  = abs(i(vi0)/fin0 - 1)
let errd  = abs(i(vid)/find - 1)
let err63 = abs(i(vi63)/fin63 - 1)
meas tran start0  when err0=0.05  cross=last
meas tran startd  when errd=0.05  cross=last
meas tran start63 when err63=0.05 cross=last
meas tran ipd     avg i(vsuppd) from=10u to=60u
meas tran iqd     avg i(vsupd)  from=50u to=60u

* figures only from measures of this run
let missing = 0
foreach name start0 startd start63 fin0 find fin63 ipd iqd
  if length($name) = 1
  else
    echo "trimdac: measure $name failed"
    let missing = missing + 1
  end
end

* the op is trusted only where the transient settled to the same current
if missing = 0
  let drift = vector(3)
  let drift[0] = abs(fin0/op1.op_i0 - 1)
  let drift[1] = abs(find/op1.op_id - 1)
  let drift[2] = abs(fin63/op1.op_i63 - 1)
  if maximum(drift) > 0.01
    echo "trimdac: operating point and transient disagree"
    let missing = missing + 1
  end
end

if missing = 0
  let gmb_us_code0   = 1e6*ac1.g0
  let gmb_us_default = 1e6*ac1.gd
  let gmb_us_code63  = 1e6*ac1.g63
  let span_low       = ac1.g0/ac1.gd
  let span_high      = ac1.g63/ac1.gd
  let starts         = vector(3)
  let starts[0]      = start0
  let starts[1]      = startd
  let starts[2]      = start63
  let trim_start_us  = 1e6*maximum(starts)
  let trim_ipd_na    = 1e9*abs(ipd)
  let trim_iq_ua     = 1e6*abs(iqd)
  let ibn_ua_code0   = 1e6*op1.op_i0
  let ibn_ua_default = 1e6*op1.op_id
  let ibn_ua_code63  = 1e6*op1.op_i63
  let margins        = vector(2)
  let margins[0]     = op1.margin_n
  let margins[1]     = op1.margin_p
  let tail_margin_mv = 1e3*minimum(margins)
  let margin_n_mv    = 1e3*op1.margin_n
  let margin_p_mv    = 1e3*op1.margin_p
  echo "gmb_us_code0 = $&gmb_us_code0"
  echo "gmb_us_default = $&gmb_us_default"
  echo "gmb_us_code63 = $&gmb_us_code63"
  echo "span_low = $&span_low"
  echo "span_high = $&span_high"
  echo "ibn_ua_code0 = $&ibn_ua_code0"
  echo "ibn_ua_default = $&ibn_ua_default"
  echo "ibn_ua_code63 = $&ibn_ua_code63"
  echo "trim_start_us = $&trim_start_us"
  echo "trim_ipd_na = $&trim_ipd_na"
  echo "trim_iq_ua = $&trim_iq_ua"
  echo "tail_margin_mv = $&tail_margin_mv"
  echo "tail_margin_n_mv = $&margin_n_mv"
  echo "tail_margin_p_mv = $&margin_p_mv"
end
.endc
.end
