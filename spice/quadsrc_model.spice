* ============================================================================
* quadsrc_model.spice : macro with its analog part as the Verilog-A model
* ============================================================================
* The deck supplies the card quadsrc_core_model, with the parameters of the
* corner being run. The trim code is one of those parameters (gmb), so the
* TRIM pins are not read here.
.include spice/sequencer.spice

.subckt quadsrc_model vdda vddd vss vmid iref clk rst_n en trim0 trim1 trim2 trim3 trim4 trim5
+ iout vout_i vout_q ready fault

* ---------------------------------------------------------------- sequencer, VDDD
xseq clk rst_n en amp_ok pd_d kick_d ready fault vddd vss sequencer

* ---------------------------------------------------------------- level shifters
xls_pd   pd_d   pd   pd_b   vddd vdda vss levelshift
xls_kick kick_d kick kick_b vddd vdda vss levelshift

* ---------------------------------------------------------------- analog part
ncore vdda vss vmid iref pd kick iout vout_i vout_q amp_ok quadsrc_core_model

* wiring
Cw1 iout vss 100f
Cw2 vout_i vss 50f
Cw3 vout_q vss 50f
Cw4 amp_ok vss 5f
Cw5 pd vss 5f
Cw6 kick vss 5f
Cw7 pd_b vss 2f
Cw8 kick_b vss 2f
.ends
