* buttrack settling 250 ns after a 1.4 V step, tracking into 2 pF through the switch
.param edge=1
.param step_low={vdd/2-0.7*edge}
.param step_high={vdd/2+0.7*edge}
.include $ROOT/spice/buttrack.spice
.include $ROOT/benches/drivers.spice

* supply ramp, then en and the control lines follow it
vdd vdd 0 pwl(0 0 1u {vdd})
vhigh high 0 pwl(0 0 1u {vdd})
xlines vdd 0 high sample_in 0 high 0 0 0 0 0 high en sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 drivers

* The switch holds until 4 us, as the logic keeps sample low through reset and the search
vsample sample_in 0 pwl(0 0 4u 0 4.001u {vdd})

* 1.4 V step from a 1 kOhm source, 1 ns edge
vsrc src 0 pwl(0 {step_low} 15u {step_low} 15.001u {step_high})
rsrc src vin 1k

xdut vdd 0 en vin vhold sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 cmp bias_ok buttrack_analog
xhold vhold 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set num_threads=1
save v(vhold) v(vin) v(xdut.gp) v(xdut.gn) v(xdut.cs) v(xdut.rs) v(xdut.xcore.nsa) v(xdut.xcore.nsb) v(xdut.nm) v(xdut.xcore.npp) v(xdut.xcore.npn) v(xdut.vcp) v(xdut.sum_p) v(xdut.sum_n) v(xdut.xgain.o1) v(vdd)
tran 0.5n 17u 0 2n
wrdata settle_wave.txt v(vhold) v(vin)

* settled error
meas tran v_250 find v(vhold) at=15.2505u
meas tran v_final find v(vhold) at=17u
let error_mv = abs(v_250 - v_final)*1000
echo "error_mv = $&error_mv"

* largest voltage across the input devices (pair, replica, sinks, gate sources)
define mx(a, b) (a + b + abs(a - b))/2
let vpair = mx(abs(v(xdut.gp)-v(xdut.cs)), abs(v(xdut.gn)-v(xdut.cs)))
let vpd = mx(abs(v(xdut.gp)-v(xdut.sum_p)), abs(v(xdut.gn)-v(xdut.sum_n)))
let vpds = mx(abs(v(xdut.cs)-v(xdut.sum_p)), abs(v(xdut.cs)-v(xdut.sum_n)))
let vrep = mx(abs(v(xdut.gp)-v(xdut.rs)), abs(v(xdut.gn)-v(xdut.rs)))
let vrepd = mx(abs(v(xdut.gp)), abs(v(xdut.gn)))
let vsink = mx(abs(v(xdut.gp)-v(xdut.xcore.nsa)), abs(v(xdut.gn)-v(xdut.xcore.nsb)))
let vsinkg = mx(abs(v(xdut.nm)-v(xdut.gp)), abs(v(xdut.nm)-v(xdut.gn)))
let vcasc = mx(abs(v(xdut.xcore.npp)-v(xdut.gp)), abs(v(xdut.xcore.npn)-v(xdut.gn)))
let vcascg = mx(abs(v(xdut.vcp)-v(xdut.gp)), abs(v(xdut.vcp)-v(xdut.gn)))
let vcascb = mx(abs(v(vdd)-v(xdut.gp)), abs(v(vdd)-v(xdut.gn)))
let vall = mx(mx(mx(vpair, vpd), mx(vpds, vrep)), mx(mx(vrepd, vsink), mx(mx(vsinkg, vcasc), mx(vcascg, vcascb))))
meas tran max_device_v max vall from=14u to=17u
meas tran gate_min min v(xdut.gp) from=14u to=17u
meas tran gate_max max v(xdut.gp) from=14u to=17u

* first stage during the step: lowest summing node and o1, and the overshoot past the final value
let sum_low = (v(xdut.sum_p) + v(xdut.sum_n) - abs(v(xdut.sum_p) - v(xdut.sum_n)))/2
meas tran sum_min_v min sum_low from=15u to=15.5u
meas tran o1_min_v min v(xdut.xgain.o1) from=15u to=15.5u
meas tran o1_max_v max v(xdut.xgain.o1) from=15u to=15.5u
meas tran vhold_max max v(vhold) from=15u to=15.5u
meas tran vhold_min min v(vhold) from=15u to=15.5u
meas tran v_before find v(vhold) at=14.9u
let overshoot_mv = (vhold_max - v_final)*1000
if v_final < v_before
  let overshoot_mv = (v_final - vhold_min)*1000
end
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
