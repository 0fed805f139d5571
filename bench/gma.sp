gma : excess phase of transconductor A at 100 kHz, with its core loads
* ============================================================================
* gma.sp : gm_a alone with its oscillator loads
* ============================================================================
* ibn1 is the A1 tail current of the whole circuit at tt: M10's mean drain
* current from 450 to 700 us of the osc deck, 0.428 uA (ripple 74 nA pp)
.param vmid = {vdd / 2}
.param ibn0 = 1u
.param ibn1 = 0.428u

* ---------------------------------------------------------------- supplies
vdda vdda 0 {vdd}
vmid vmid 0 {vmid}
iibn0 vdda ibn0 {ibn0}
iibn1 vdda ibn1 {ibn1}

* ---------------------------------------------------------------- cell
* p at VMID, z- tied to n as in the oscillator; vn drives x = n
vn xdrive vmid dc 0 ac 1
vx xdrive x dc 0
xdut vmid x zp x ibn0 ibn1 vdda 0 gm_a

* ---------------------------------------------------------------- core loads
* R = 80 kohm in two legs and C2 on x, C1 on z+ behind the current probe
xr1 x r1 0 sky130_fd_pr__res_high_po_0p35 L=36
xr2 r1 vmid 0 sky130_fd_pr__res_high_po_0p35 L=36
xc2 x vmid sky130_fd_pr__cap_mim_m3_1 W=98 L=98 MF=1
vzp zp z dc 0
xc1 z vmid sky130_fd_pr__cap_mim_m3_1 W=98 L=98 MF=1

* ---------------------------------------------------------------- DC servo
* Holds z+ at VMID at DC, where the cell's output is a current into a
* capacitor. Its integrator crosses over near 20 Hz and adds 0.01% to the
* admittance of C1 at 100 kHz.
gint 0 s z vmid 1u
xcs s 0 sky130_fd_pr__cap_mim_m3_1 W=98 L=98 MF=1
gfix z 0 s 0 10n

.control
set num_threads=1

* DC transconductance into z+, with z+ held at VMID by the servo
dc vn -1m 1m 1m
let gm_dc = (i(vzp)[2] - i(vzp)[0]) / 2m
let gm_us = abs(gm_dc) * 1e6
echo "gm_us = $&gm_us"
set gm_dc = $&gm_dc

* transconductance at 100 kHz with z+ on C1, against the DC one
ac lin 1 100k 100k
let ratio = i(vzp) / v(x) / $gm_dc
let excess_phase_deg = 180 / pi * cph(ratio)
let gain_ratio = abs(ratio)
echo "excess_phase_deg = $&excess_phase_deg"
echo "gain_ratio = $&gain_ratio"
.endc
.end
