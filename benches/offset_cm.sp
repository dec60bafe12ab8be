* buttrack follower error over the input range, 86 levels from 0.1 V to VDD-0.1 V
.param span={vdd-0.2}
.param step={span/85}
.include $ROOT/spice/buttrack.spice
.include $ROOT/benches/drivers.spice

* The run starts from the operating point at full supply, so the trim DAC's reference
* is already at its current and the staircase does not wait the 90 us that it takes to
* rise after a supply ramp.
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
xlines vdd 0 high sample_in 0 high 0 0 0 0 0 high en sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 drivers

* hold for 1 us to charge the bootstrap capacitor, then track
vsample sample_in 0 pwl(0 0 1u 0 1.001u {vdd})

* staircase from a 1 kOhm source, at most 20 mV a level
.include $ROOT/benches/offset_staircase.spice
rsrc src vin 1k

xdut vdd 0 en vin vhold sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 cmp bias_ok buttrack_analog
xhold vhold 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set num_threads=1
save v(vhold) v(src) v(xdut.xswitch.gate)
* The source's corners are breakpoints, so the step may grow to 100 ns on each level.
tran 2n 45.5u 0 100n

* error at the end of every level, 0.38 us after its edge
let levels = 86
let level_v = vector(levels)
let error_mv = vector(levels)
let k = 0
while k < levels
  let t_end = 2.9e-6 + 0.5e-6*k
  meas tran v_hold find v(vhold) at=$&t_end
  meas tran v_src find v(src) at=$&t_end
  let level_v[k] = v_src
  let error_mv[k] = (v_hold - v_src)*1000
  let k = k + 1
end

* the switch is on at the top level
let boost = v(xdut.xswitch.gate) - v(vhold)
meas tran boost_top_v find boost at=45.4u

setscale level_v
wrdata offset_cm.txt error_mv
.endc
.end
