* buttrack: track-and-hold buffer, analog path and trim logic

* Analog path with the logic's lines as pins, for benches that drive cal, fb, trim and sample
.subckt buttrack_analog vdd vss en vin vhold sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 cmp bias_ok
xbias vdd vss en vbp vc bias_ok bias_ref
xmux vdd vss vin vout cal fb inp inn cmp cal_mux
xcore vdd vss vc inp inn cs rs nm vbd vcp sum_p sum_n gp gn input_core
xibias vdd vss vbp inp inn cs rs nm vbd vcp regp regp regn regn input_bias
xgain vdd vss vbp sum_p sum_n vout gain_stage
xdac vdd vss en vbp vc cal trim0 trim1 trim2 trim3 trim4 trim5 gp gn vg vg trim_dac
xswitch vdd vss sample vout vhold boot_switch

* routing between the blocks
cwvout vout vss 40f
cwinp inp vss 20f
cwinn inn vss 20f
cwvbp vbp vdd 60f
cwvc vc vss 30f
cwgp gp vss 5f
cwgn gn vss 5f
.ends buttrack_analog

* Whole buffer with the pins of the datasheet
.subckt buttrack vdd vss vin vhold trk clk en start ready
xanalog vdd vss en vin vhold sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 cmp bias_ok buttrack_analog
xlogic vdd vss clk en start bias_ok cmp trk trim0 trim1 trim2 trim3 trim4 trim5 cal fb ready sample trim_logic
.ends buttrack

.include $ROOT/spice/trim_logic.spice
