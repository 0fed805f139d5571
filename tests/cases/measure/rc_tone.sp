rc tone for the waveform measurement tests
* ============================================================================
* rc_tone.sp : resistor and capacitor tone with known figures
* ============================================================================

* supply, 30 mV up from 625 to 706 us with 1 us edges
vdda   vdda    0       pwl(0 1.8 625u 1.8 626u 1.83 706u 1.83 707u 1.8)

* in-phase output, 25 mV peak at 100 kHz around 0.9 V, 6% larger while
* the supply is up
bi     vout_i  0       v = 0.9 + 25m*(1 + 2*(v(vdda) - 1.8))*sin(2*pi*100k*time)

* lagging output, one RC pole at 100 kHz gives 45 degrees
rq     vout_i  vout_q  1k
cq     vout_q  0       1.591549n

* output current, 10 uA peak on 10 uA through 2.5k to 0.875 V
viout  vout_i  io      0
rio    io      ret     2.5k
vret   ret     0       0.875

* mid-supply return, 2 mV below the outputs' DC
vm     vmid    0       dc 0.898

* control current, 1 uA with 0.4% ripple at 200 kHz
va1    a1      0       dc 1 sin(1 4m 200k 0 0 0)
via1   a1      a1r     0
ra1    a1r     0       1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 0.85m 0 20n
let ia = i(via1)
wrdata tone.dat v(vout_i) v(vout_q) i(viout) ia v(vmid) v(vdda)
.endc
.end
