* ============================================================================
* quadsrc.spice : 100 kHz quadrature sine source, top level
* ============================================================================
.include spice/sequencer.spice
.include spice/vdga.spice

.subckt quadsrc vdda vddd vss vmid iref clk rst_n en trim0 trim1 trim2 trim3 trim4 trim5
+ iout vout_i vout_q ready fault

* ---------------------------------------------------------------- sequencer, VDDD
xseq clk rst_n en amp_ok pd_d kick_d ready fault vddd vss sequencer

* ---------------------------------------------------------------- level shifters
xls_pd   pd_d   pd   pd_b   vddd vdda vss levelshift
xls_kick kick_d kick kick_b vddd vdda vss levelshift
xls_t0   trim0  t0   t0_b   vddd vdda vss levelshift
xls_t1   trim1  t1   t1_b   vddd vdda vss levelshift
xls_t2   trim2  t2   t2_b   vddd vdda vss levelshift
xls_t3   trim3  t3   t3_b   vddd vdda vss levelshift
xls_t4   trim4  t4   t4_b   vddd vdda vss levelshift
xls_t5   trim5  t5   t5_b   vddd vdda vss levelshift

* ---------------------------------------------------------------- bias and trim
xbias iref ibn_a0 ibn_c ibn_om ibn_agc ibn_buf1 ibn_buf2 ibn_vref pd pd_b vdda vss bias
xdac  ibn_b t0 t1 t2 t3 t4 t5 pd pd_b vdda vss trimdac

* ---------------------------------------------------------------- quiet reference
* Only the mirror's load and the electrode return through VMID. The
* oscillator and the loop refer to VQ, VMID's filtered and buffered copy.
xvref vmid vq kick pd_b ibn_vref vdda vss vref

* ---------------------------------------------------------------- oscillator
xvdga z x w om_n om_p vq ibn_a0 ibn_a1 ibn_b ibn_c vdda vss vdga
xcore z x vq kick vss core

* ---------------------------------------------------------------- output and amplitude loop
xmir om_n om_p iout isense ibn_om pd pd_b vdda vss outmirror
xagc isense iref vq ibn_agc ibn_a1 amp_ok kick kick_b w vdda vss agc

* ---------------------------------------------------------------- voltage outputs
xbuf_i z vout_i vout_i ibn_buf1 vdda vss buffer
xbuf_q x vout_q vout_q ibn_buf2 vdda vss buffer

* wiring
Cw1 iout vss 100f
Cw2 vout_i vss 50f
Cw3 vout_q vss 50f
Cw4 amp_ok vss 5f
.ends
