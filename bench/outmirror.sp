output mirror gain, distortion, offset and compliance into the electrode load
* ============================================================================
* outmirror.sp : output mirror gain, THD, offset and compliance
* ============================================================================

.param q=0.5u ipk=0.31u fsig=100k
.csparam ipk='ipk'
.csparam fsig='fsig'

* ---------------------------------------------------------------- supplies
vdda   vdda   0      {vdd}
vcell  vdda   vddc   0
vmid   mid    0      {vdd/2}
rmid   mid    ret    100

* ---------------------------------------------------------------- bias
ibias  0      ibn    dc 1u
rbias  ibn    0      10meg

* ---------------------------------------------------------------- stage C drains
* Each 10 Mohm shunt returns to a source that is set to its input's own
* operating point after a first op, so the shunts load the signal but add no
* DC current that would read as mirror offset.
iomp   0      om_p   dc {q} sin({q} {-ipk/2} {fsig})
romp   om_p   refp   10meg
vrefp  refp   0      0.6
iomn   om_n   0      dc {q} sin({q} {ipk/2} {fsig})
romn   om_n   refn   10meg
vrefn  refn   0      1.2

* ---------------------------------------------------------------- electrode load
vprobe iout   load   0
rser   load   elec   1k
cser   elec   ret    47n
rpar   load   ret    100k

* ---------------------------------------------------------------- rectifier node
vsense isense 0      0.9

* power-down released
xdut   om_n   om_p   iout   isense ibn    0      vddc   vddc   0      outmirror

.control
set num_threads=1

* shunt returns, found with the shunts open
alter romp = 1e15
alter romn = 1e15
op
let vp = v(om_p)
let vn = v(om_n)
alter vrefp dc = vp
alter vrefn dc = vn
alter romp = 10meg
alter romn = 10meg

* quiescent point
op
let iq    = i(vcell)*1e6
let mn    = @m.xdut.xm200.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm200.msky130_fd_pr__nfet_01v8[vdsat]
let mp    = abs(@m.xdut.xm400.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm400.msky130_fd_pr__pfet_01v8[vdsat])
let cmp   = 1000*mn
if mp < mn
  let cmp = 1000*mp
end
echo "iq_ua = $&iq"
echo "compliance_mv = $&cmp"

* ten periods, the last five analysed
* The transient starts from the operating point, which already holds the
* 47 nF at its settled voltage (mean output current times 100 kohm).
tran 5n 100u 50u
linearize i(vprobe) i(vsense)
let npts  = length(time) - 1
let wt    = 2*pi*fsig*(time[0,npts-1] - time[0])
let iout  = i(vprobe)[0,npts-1]
let isen  = i(vsense)[0,npts-1]

* fundamentals and harmonics 2 to 10
let a1    = 2*mean(iout*sin(wt))
let b1    = 2*mean(iout*cos(wt))
let h1    = sqrt(a1^2 + b1^2)
let hsum  = 0
let k     = 2
while k <= 10
  let ak   = 2*mean(iout*sin(k*wt))
  let bk   = 2*mean(iout*cos(k*wt))
  let hsum = hsum + ak^2 + bk^2
  let k    = k + 1
end
let s1    = 2*mean(isen*sin(wt))
let c1    = 2*mean(isen*cos(wt))

let gain  = h1/ipk
let thd   = 100*sqrt(hsum)/h1
let offs  = 1e6*mean(iout)
let sgain = sqrt(s1^2 + c1^2)/ipk
echo "mirror_gain = $&gain"
echo "mirror_thd_pct = $&thd"
echo "mirror_offset_ua = $&offs"
echo "sense_gain = $&sgain"

* power-down, no bias and no input current
alter ibias dc = 0
alter iomp dc = 0
alter iomn dc = 0
alter romp = 1e15
alter romn = 1e15
op
let ipd   = 1e9*i(vcell)
echo "ipd_na = $&ipd"
.endc
.end
