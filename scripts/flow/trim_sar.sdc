# trim_sar constraints for the stock flow and its corner reports
current_design trim_sar

set trim_period  500.0
set track_period 1000.0
set track_high   250.0
set io_delay     100.0
set sample_budget 5.0

# Clocks
create_clock -name clk -period $trim_period [get_ports clk]
create_clock -name trk -period $track_period -waveform [list 0 $track_high] [get_ports trk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ready enters the trk domain with no synchroniser on purpose. A trk edge that lands
# on a change of ready only moves the first sample, which the RTL allows for, so the
# two domains are cut.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks trk]

# On-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# Inputs
set pin_inputs [get_ports {en bias_ok start cmp}]
set_input_delay -clock clk -max $io_delay $pin_inputs
set_input_delay -clock clk -min 0.0 $pin_inputs

# en and bias_ok only clear the reset synchroniser asynchronously, so we cut them.
# Recovery and removal of the synchronised reset (reset_sync[1]) stay timed.
set_false_path -from [get_ports {en bias_ok}]

# start and cmp reach nothing but the first stage of their two-flop synchronisers.
# start may instead clock an edge-capture register, which then has no clock in STA,
# so its output into the synchroniser is untimed as well.
set_false_path -from [get_ports {start cmp}]

# Outputs to the analog blocks
set clk_outputs [get_ports {trim[*] cal fb ready}]
set_output_delay -clock clk -max $io_delay $clk_outputs
set_output_delay -clock clk -min 0.0 $clk_outputs

# sample gates the switch straight from trk, so it gets a delay bound from the
# launching edge in place of an output delay. This covers trk itself and the
# registers behind the gate. By default OpenSTA does not follow the asynchronous
# clear of a register, so a clear of armed is not bounded here.
set_max_delay $sample_budget -to [get_ports sample]
