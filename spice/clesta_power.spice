*------------------------------------------------------------------
* clesta_power.spice  driver, cascoded switch and tuning bank
*------------------------------------------------------------------
.subckt clesta_power vdd vaux vss rf_in sw rst_cells code3 code2 code1 code0

* drive, cascode bias, switch and bank
Xdriver   rf_in gate vdd vss                        pa_driver
Xbias     vaux vcasc vss                            casc_bias
Xstage    sw gate vcasc g3 g2 g1 g0 vss             pa_stage

* bank gate drivers
Xshift3   code3 rst_cells g3 vdd vaux vss           level_shift
Xshift2   code2 rst_cells g2 vdd vaux vss           level_shift
Xshift1   code1 rst_cells g1 vdd vaux vss           level_shift
Xshift0   code0 rst_cells g0 vdd vaux vss           level_shift

* estimated wire loads
* The stage is drawn, so its sw bus and gate fingers come with its extraction,
* and these estimates cover only the routes between blocks.
Cw_sw     sw          vss  120f                     $ pad and its route
Cw_gate   gate        vss  60f                      $ driver to the stage
Cw_g3     g3          vss  15f
Cw_g2     g2          vss  15f
Cw_g1     g1          vss  15f
Cw_g0     g0          vss  15f
.ends
