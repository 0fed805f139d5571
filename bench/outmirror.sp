output mirror gain, distortion, offset and compliance into the electrode load
* ============================================================================
* outmirror.sp : output mirror gain, THD, offset and compliance
* ============================================================================


.param q=0.5u ipk=0.31u fsig=100k
.csparam ipk='ipk'

* ---------------------------------------------------------------- supplies
vdda   vdda   0      {vdd}
vcell  vdda   vddc   0
vmid   mid    0      {vdd/2}
rmid   mid    ret    100

* ---------------------------------------------------------------- bias
ibias  0      ibn    dc 1u
rbias  ibn    0      10meg

* ---------------------------------------------------------------- stage C drains
* The 10 Mohm shunts return to a copy of each input's own operating point,
* set after the first op, so that they load the signal but add no DC.
iomp   0      om_p   dc {q} sin({q} {-ipk/2} {fsig})
romp   om_p   refp   10meg
vrefp  refp   0      0.55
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

xdut   om_n   om_p   iout   isense ibn    vddc   0      outmirror

.control
set num_threads=1
let period = 1/100k

* input operating points for the shunt returns
op
let vp = v(om_p)
let vn = v(om_n)
alter vrefp dc = vp
alter vrefn dc = vn

* quiescent point
op
let iq = i(vcell)*1e6
echo "iq_ua = $&iq"
let mn_vds  = @m.xdut.xm200.msky130_fd_pr__nfet_01v8[vds]
let mn_sat  = @m.xdut.xm200.msky130_fd_pr__nfet_01v8[vdsat]
let mp_vds  = @m.xdut.xm400.msky130_fd_pr__pfet_01v8[vds]
let mp_sat  = @m.xdut.xm400.msky130_fd_pr__pfet_01v8[vdsat]
print mn_vds mn_sat mp_vds mp_sat v(xdut.n1) v(xdut.n2) v(xdut.p1) v(xdut.p2) v(om_p) v(om_n) v(ibn) v(xdut.vcp) v(iout)
print @m.xdut.xm4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm100.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm8.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm300.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm10.msky130_fd_pr__pfet_01v8_lvt[id] i(vrefp) i(vrefn)

* ten periods, the last five analysed
tran 5n 100u 50u
linearize i(vprobe) i(vsense)
let npts = length(time) - 1
let tw   = time[0,npts-1] - time[0]
let iout = i(vprobe)[0,npts-1]
let isen = i(vsense)[0,npts-1]
let w    = 2*pi*100k*tw
let a1 = 2*mean(iout*sin(w))
let b1 = 2*mean(iout*cos(w))
let h1 = sqrt(a1^2 + b1^2)
let hsum = 0
let k = 2
while k <= 10
  let ak = 2*mean(iout*sin(k*w))
  let bk = 2*mean(iout*cos(k*w))
  let hk = sqrt(ak^2+bk^2)/h1*100
  echo "h$&k = $&hk"
  let hsum = hsum + ak^2 + bk^2
  let k = k + 1
end
let s1 = 2*mean(isen*sin(w))
let c1 = 2*mean(isen*cos(w))
let gain  = h1/ipk
let thd   = 100*sqrt(hsum)/h1
let offs  = mean(iout)*1e6
let sgain = sqrt(s1^2 + c1^2)/ipk
echo "mirror_gain = $&gain"
echo "mirror_thd_pct = $&thd"
echo "mirror_offset_ua = $&offs"
echo "sense_gain = $&sgain"
.endc
.end
