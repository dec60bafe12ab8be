* buttrack supply current over 1 MS/s track-and-hold cycles, input at the top of the range
.include $ROOT/spice/buttrack.spice
.include $ROOT/benches/drivers.spice

* The control lines have their own supply, so that vdd carries the buffer alone.
* Both supplies are steady, because the transient starts from the operating point.
vdd vdd 0 {vdd}
vlines lines 0 {vdd}
vtrack track 0 pulse(0 {vdd} 2u 1n 1n 499n 1u)
xlines lines 0 lines track 0 lines 0 0 0 0 0 lines en sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 drivers

* input at VDD-0.1 V from a 1 kOhm source
vsrc src 0 {vdd-0.1}
rsrc src vin 1k

xdut vdd 0 en vin vhold sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 cmp bias_ok buttrack_analog
xhold vhold 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set num_threads=1

* Start from the operating point with the switch holding, not from a supply ramp, because
* after a ramp the trim DAC's unit line (vbu) needs about 100 us to settle. The bootstrap
* capacitor starts empty, so the cycles before the window let the boost and vhold settle.
op
let bias_ua = abs(@m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8[id])*1e6
echo "bias_branch_ua = $&bias_ua"
if bias_ua < 1
  echo "error: the reference did not start in the operating point"
  quit 1
end

save i(vdd) v(vhold) v(xdut.xdac.vbu) v(xdut.xswitch.gate)
tran 1n 12u 0 5n

* four whole cycles, with the two halves and the unit line compared for settling
meas tran i_avg avg i(vdd) from=8u to=12u
meas tran i_first avg i(vdd) from=8u to=10u
meas tran i_second avg i(vdd) from=10u to=12u
meas tran unit_start find v(xdut.xdac.vbu) at=8u
meas tran unit_end find v(xdut.xdac.vbu) at=12u
meas tran gate_start find v(xdut.xswitch.gate) at=8.45u
meas tran gate_end find v(xdut.xswitch.gate) at=11.45u
meas tran hold_start find v(vhold) at=8.45u
meas tran hold_end find v(vhold) at=11.45u
let unit_drift_mv = abs(unit_end - unit_start)*1000
let cycle_drift_ua = abs(i_second - i_first)*1e6
let gate_drift_mv = abs(gate_end - gate_start)*1000
let hold_drift_mv = abs(hold_end - hold_start)*1000
echo "unit_drift_mv = $&unit_drift_mv"
echo "cycle_drift_ua = $&cycle_drift_ua"
echo "gate_drift_mv = $&gate_drift_mv"
echo "hold_drift_mv = $&hold_drift_mv"
if unit_drift_mv > 0.1
  echo "error: the trim DAC's unit line is still moving"
  quit 1
end
if cycle_drift_ua > 0.1 | gate_drift_mv > 1 | hold_drift_mv > 0.1
  echo "error: the cycles are not periodic yet"
  quit 1
end
let current_ua = -i_avg*1e6
echo "current_ua = $&current_ua"
.endc
.end
