trim: power-up offset search with the logic's timing at a 2 MHz clock

* supply at its level from the start
vvdd vdd 0 {vdd}
vvss vss 0 0

* input at mid-supply through 1 kOhm
vsrc src vss {vdd/2}
rsrc src vin 1k
cwvin vin vss 30f

* control lines through kit buffers
* The trim, cal and fb sources are stepped by alter while the transient is stopped,
* and each buffer gives its line a real edge.
ven en_src vss {vdd}
vsample sample_src vss 0
vcal cal_src vss 0
vfb fb_src vss {vdd}
vtrim0 trim0_src vss 0
vtrim1 trim1_src vss 0
vtrim2 trim2_src vss 0
vtrim3 trim3_src vss 0
vtrim4 trim4_src vss 0
vtrim5 trim5_src vss {vdd}
ren en_src en_in 1k
rsample sample_src sample_in 1k
rcal cal_src cal_in 1k
rfb fb_src fb_in 1k
rtrim0 trim0_src trim0_in 1k
rtrim1 trim1_src trim1_in 1k
rtrim2 trim2_src trim2_in 1k
rtrim3 trim3_src trim3_in 1k
rtrim4 trim4_src trim4_in 1k
rtrim5 trim5_src trim5_in 1k
xlines vdd vss en_in sample_in cal_in fb_in trim0_in trim1_in trim2_in trim3_in trim4_in trim5_in
+ en sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 drivers

* buffer under test
xdut vdd vss en vin vhold sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 cmp bias_ok buttrack_analog

* ADC sampling capacitance, 2 pF
xchold vhold vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* logic input buffers on cmp and bias_ok
xbuf_cmp cmp vss vss vdd vdd cmp_buf sky130_fd_sc_hd__buf_2
cwcmp cmp_buf vss 5f
xbuf_bias_ok bias_ok vss vss vdd vdd bias_ok_buf sky130_fd_sc_hd__buf_2
cwbias_ok bias_ok_buf vss 5f

.include $ROOT/spice/buttrack.spice
.include $ROOT/benches/drivers.spice

.control
set num_threads=1

* Gear's method, as in the trim_drift bench, where the trapezoidal rule left vout ringing
* from one 50 ns step to the next by about 0.1 mV in one sample at -40 C, which the
* settled checks read as drift (Design failures, Trapezoidal ringing in the trim benches).
option method=gear
save v(vdd) v(src) v(xdut.vout) v(cmp_buf) v(xdut.vc)

* trim_sar timing at 2 MHz
let tclk = 500n
let follow = 8 * tclk
let read = 46 * tclk
let decision = 48 * tclk
let tpower = 40u
let tsearch = tpower + 192 * tclk
let tclose = tsearch + 6 * decision
let tcodes = tclose + 8u
let tcode = 5u
let tstop = tcodes + 8 * tcode

* Every offset is read at a stop and again 1 us before it, and a run whose two
* readings differ by more than 50 uV is voided as unsettled. The solver alone moves
* vout by up to 20 uV at a stop (reltol 1e-4 of 0.9 V), so a tighter bound voids good runs.
let settle = 1u
let drift_limit = 50u

* stop points, in the order in which the run reaches them
let stops = vector(37)
let n_stops = 0
let stops[n_stops] = tpower - settle
let n_stops = n_stops + 1
let stops[n_stops] = tpower
let n_stops = n_stops + 1
let k = 0
while k < 6
  let stops[n_stops] = tsearch + k * decision + follow
  let n_stops = n_stops + 1
  let stops[n_stops] = tsearch + k * decision + read
  let n_stops = n_stops + 1
  let stops[n_stops] = tsearch + (k + 1) * decision
  let n_stops = n_stops + 1
  let k = k + 1
end
let j = 0
while j < 8
  let stops[n_stops] = tcodes + j * tcode - settle
  let n_stops = n_stops + 1
  let stops[n_stops] = tcodes + j * tcode
  let n_stops = n_stops + 1
  let j = j + 1
end
let stops[n_stops] = tstop - settle
let n_stops = n_stops + 1

* A stop fires only within a few rounding steps of its time. After a 50 ns step that
* ended 0.3 ps short of a stop, ngspice went on as if it had reached it, the stop never
* fired, and every later stop on the same grid was missed too (Design failures, Stops
* missed by the trim benches). Each stop therefore has a guard 1 ns before it, a
* breakpoint that never fires, so the solver comes up to the stop in short steps and
* lands on it. A source changed by alter takes its new value when the run resumes, so
* every reading and edge below is at its instant, and each reading that makes a figure
* checks its time.
let i_stop = 0
while i_stop < n_stops
  let t_at = stops[i_stop]
  let tguard = t_at - 1n
  stop when time = $&t_at
  stop when time = $&tguard when time lt 0
  let i_stop = i_stop + 1
end

* power-up at mid code in normal mode
tran 50n $&tstop
let before = v(xdut.vout)[length(time) - 1] - v(src)[length(time) - 1]
resume
let error_mid = v(xdut.vout)[length(time) - 1] - v(src)[length(time) - 1]
if abs(time[length(time) - 1] - tpower) > 1p
  echo "trim: the read of the untrimmed offset missed its time"
  quit 1
end
if abs(error_mid - before) > drift_limit
  echo "trim: the untrimmed offset has not settled"
  quit 1
end

* 192-cycle hold-off with cal high
let vsup = v(vdd)[length(time) - 1]
alter vcal dc = $&vsup
resume

* search, bit 5 down to bit 0
let code = 32
let weight = 32
let bit = 5
while bit >= 0
  let tread = tsearch + (5 - bit) * decision + read

  let follow_mv = (v(xdut.vout)[length(time) - 1] - v(src)[length(time) - 1]) * 1e3
  echo "follow_mv_bit$&bit = $&follow_mv"
  alter vfb dc = 0
  resume

  * cmp as the second synchroniser flop holds it at the end of the window
  if abs(time[length(time) - 1] - tread) > 1p
    echo "trim: the read of bit $&bit missed its time"
    quit 1
  end
  let keep = 0
  if v(cmp_buf)[length(time) - 1] > vsup / 2
    let keep = 1
  end
  let vread = v(xdut.vout)[length(time) - 1]
  echo "bit$&bit = $&keep"
  echo "vout_bit$&bit = $&vread"
  resume

  * decision, next trial bit and back to follow
  if keep = 0
    let code = code - weight
    alter vtrim$&bit dc = 0
  end
  let weight = weight / 2
  let bit = bit - 1
  if bit >= 0
    let code = code + weight
    alter vtrim$&bit dc = $&vsup
  end
  alter vfb dc = $&vsup
  if bit < 0
    alter vcal dc = 0
  end
  resume
end

* trimmed offset in normal mode
let before = v(xdut.vout)[length(time) - 1] - v(src)[length(time) - 1]
resume
let error_trimmed = v(xdut.vout)[length(time) - 1] - v(src)[length(time) - 1]
if abs(time[length(time) - 1] - tcodes) > 1p
  echo "trim: the read of the trimmed offset missed its time"
  quit 1
end
if abs(error_trimmed - before) > drift_limit
  echo "trim: the trimmed offset has not settled"
  quit 1
end

* the end codes, then each bit alone, from which the post script builds every code
compose codes values 0 63 1 2 4 8 16 32
let code_offsets_mv = vector(8)
let j = 0
while j < 8
  let c = codes[j]
  let weight = 1
  let b = 0
  while b < 6
    let vbit = (floor(c / weight) - 2 * floor(c / (2 * weight))) * vsup
    alter vtrim$&b dc = $&vbit
    let weight = 2 * weight
    let b = b + 1
  end
  resume
  let before = v(xdut.vout)[length(time) - 1] - v(src)[length(time) - 1]
  resume
  let error_code = v(xdut.vout)[length(time) - 1] - v(src)[length(time) - 1]
  let tread = tcodes + (j + 1) * tcode
  if abs(time[length(time) - 1] - tread) > 1p
    echo "trim: the read at code $&c missed its time"
    quit 1
  end
  if abs(error_code - before) > drift_limit
    echo "trim: the offset at code $&c has not settled"
    quit 1
  end
  let code_offsets_mv[j] = error_code * 1e3
  let j = j + 1
end

* A transient that stops short leaves every reading above at its last point.
if abs(time[length(time) - 1] - tstop) > 1p
  echo "trim: the transient ended early"
  quit 1
end

let offset_mv = error_trimmed * 1e3
let untrimmed_mv = error_mid * 1e3
let range_low_mv = code_offsets_mv[0]
let range_high_mv = code_offsets_mv[1]
let vc_v = v(xdut.vc)[length(time) - 1]

echo "offset_mv = $&offset_mv"
echo "untrimmed_mv = $&untrimmed_mv"
echo "range_low_mv = $&range_low_mv"
echo "range_high_mv = $&range_high_mv"
echo "code = $&code"
echo "vc_v = $&vc_v"

* offsets at the codes read, for the step, span and adjacent steps in the post script
setscale codes
wrdata trim_codes.txt code_offsets_mv
.endc

.end
