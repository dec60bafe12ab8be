* buttrack whole circuit: power-up with en and start tied to the supply, trim search, then 1.4 V steps at 1 MS/s
.param step_low={vdd/2-0.7}
.param step_high={vdd/2+0.7}
.include $ROOT/spice/buttrack.spice

* supply ramp; en and start rise with it through 1 kOhm, as pins tied high would
vdd vdd 0 pwl(0 0 1u {vdd})
rdd_en vdd en 1k
rdd_start vdd start 1k
cpin_en en 0 50f
cpin_start start 0 50f

* 2 MHz trim clock and 1 MS/s track, 1 ns edges through 50 Ohm
vclk clk_src 0 pulse(0 {vdd} 1.25u 1n 1n 249n 500n)
rclk clk_src clk 50
vtrk trk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rtrk trk_src trk 50

* steps at the rising edges of trk from 254.5 us, up, down, up, down
vsrc src 0 pwl(0 {step_low} 254.5u {step_low} 254.501u {step_high} 255.5u {step_high} 255.501u {step_low} 256.5u {step_low} 256.501u {step_high} 257.5u {step_high} 257.501u {step_low})
rsrc src vin 1k

xdut vdd 0 vin vhold trk clk en start ready buttrack
xhold vhold 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set num_threads=1
save v(vdd) v(vhold) v(src) v(ready) v(trk) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5) v(xdut.cal) v(xdut.sample)
tran 2n 258u 0 20n

* power-up sequence
meas tran ready_s when v(ready)=0.9 rise=1
let ready_us = ready_s*1e6
echo "ready_us = $&ready_us"
if ready_us > 253
  echo "error: ready rose too late for the steps"
  quit 1
end
meas tran t5 find v(xdut.trim5) at=253u
meas tran t4 find v(xdut.trim4) at=253u
meas tran t3 find v(xdut.trim3) at=253u
meas tran t2 find v(xdut.trim2) at=253u
meas tran t1 find v(xdut.trim1) at=253u
meas tran t0 find v(xdut.trim0) at=253u
meas tran supply find v(vdd) at=253u
let half = supply/2
let code = 32*(t5 gt half) + 16*(t4 gt half) + 8*(t3 gt half) + 4*(t2 gt half) + 2*(t1 gt half) + (t0 gt half)
echo "code = $&code"

* first sample after ready: held value against the source at the end of its first track
meas tran first_track when v(xdut.sample)=0.9 rise=1
let first_end = first_track + 495n
meas tran first_hold find v(vhold) at=$&first_end
meas tran first_src find v(src) at=$&first_end
let first_sample_mv = abs(first_hold - first_src)*1000
echo "first_sample_mv = $&first_sample_mv"

* error 250 ns after each step, while tracking
meas tran hold_1 find v(vhold) at=254.7505u
meas tran src_1 find v(src) at=254.7505u
meas tran hold_2 find v(vhold) at=255.7505u
meas tran src_2 find v(src) at=255.7505u
meas tran hold_3 find v(vhold) at=256.7505u
meas tran src_3 find v(src) at=256.7505u
meas tran hold_4 find v(vhold) at=257.7505u
meas tran src_4 find v(src) at=257.7505u
let error_1 = abs(hold_1 - src_1)*1000
let error_2 = abs(hold_2 - src_2)*1000
let error_3 = abs(hold_3 - src_3)*1000
let error_4 = abs(hold_4 - src_4)*1000
echo "error_up_mv = $&error_1"
echo "error_down_mv = $&error_2"
let error_mv = error_1
if error_2 > error_mv
  let error_mv = error_2
end
if error_3 > error_mv
  let error_mv = error_3
end
if error_4 > error_mv
  let error_mv = error_4
end
echo "error_mv = $&error_mv"
.endc
.end
