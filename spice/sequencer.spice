* ============================================================================
* sequencer.spice : sequencer logic in Verilator co-simulation
* ============================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt sequencer clk rst_n en amp_ok pd kick ready fault vddd vss

* ----------------------------------------------------------------------------
* amp_ok into the VDDD domain
* ----------------------------------------------------------------------------
Xamp amp_ok vss vss vddd vddd amp_ok_d sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* logic
* ----------------------------------------------------------------------------
* Thresholds hold a valid level (below 0.3 VDDD or above 0.7 VDDD) at any
* VDDD from 1.62 to 1.98 V. A level between them is unknown, which the
* co-simulation ignores, so the band acts as hysteresis on slow edges.
Ain  [clk rst_n en amp_ok_d] [clk_l rst_n_l en_l amp_ok_l] seq_in
Aseq [clk_l rst_n_l en_l amp_ok_l] [pd_n_l kick_n_l ready_l fault_l] seq_logic
Aout [pd_n_l kick_n_l ready_l fault_l] [pd_n kick_n ready_d fault_d] seq_out

.model seq_in    adc_bridge in_low=0.6 in_high=1.1 rise_delay=100p fall_delay=100p
.model seq_logic d_cosim    simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=300p
.model seq_out   dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=200p t_fall=200p

* ----------------------------------------------------------------------------
* output drivers
* ----------------------------------------------------------------------------
* pd and kick come out of the logic inverted, so they stay asserted while
* the operating point is solved.
Xpd    pd_n    vss vss vddd vddd pd    sky130_fd_sc_hd__inv_1
Xkick  kick_n  vss vss vddd vddd kick  sky130_fd_sc_hd__inv_1
Xready ready_d vss vss vddd vddd ready sky130_fd_sc_hd__buf_1
Xfault fault_d vss vss vddd vddd fault sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
Cw1  clk      vss 5f
Cw2  rst_n    vss 2f
Cw3  en       vss 2f
Cw4  amp_ok   vss 2f
Cw5  amp_ok_d vss 2f
Cw6  pd_n     vss 2f
Cw7  kick_n   vss 2f
Cw8  ready_d  vss 2f
Cw9  fault_d  vss 2f
Cw10 pd       vss 2f
Cw11 kick     vss 2f
Cw12 ready    vss 2f
Cw13 fault    vss 2f

.ends
