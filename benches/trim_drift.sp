trim_drift: offset search at one temperature extreme, offset read at the other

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

* Gear's method after every reset, as in the trim bench: the trapezoidal rule left a
* point-to-point ringing of about 0.1 mV on vout at -40 C in one sample at typical
* (Design failures, Trapezoidal ringing in the trim benches).
save v(vdd) v(src) v(xdut.vout) v(cmp_buf) v(xdut.vc)

* trim_sar timing at 2 MHz
let tclk = 500n
let follow = 8 * tclk
let read = 46 * tclk
let decision = 48 * tclk
let tpower = 40u
let tsearch = tpower + 192 * tclk
let tclose = tsearch + 6 * decision
let tstop = tclose + 8u
let settle = 1u
let drift_limit = 50u
let tread_other = 20u

* Each pass searches at one extreme and reads at the other. reset undoes every alter, so
* the code found is written back to the trim sources before the second transient.
let trim_temps = vector(2)
let trim_temps[0] = -40
let trim_temps[1] = 125
let read_temps = vector(2)
let read_temps[0] = 125
let read_temps[1] = -40
let drifts_mv = vector(2)

* Every tran opens a new plot, and a vector made after it is lost with that plot, so what
* the read must see is made here first.
let code = 0
let vsup = 0
let error_trim = 0
let vc_trim = 0
let pass = 0
while pass < 2
  let trim_temp = trim_temps[pass]
  let read_temp = read_temps[pass]

  * search at the first temperature
  reset
  option temp=$&trim_temp
  option method=gear
  destroy all
  delete all
  * stop points, each with a guard 1 ns before it, a breakpoint that never fires, so
  * that the solver lands on the stop (the trim bench says why); each reading that
  * makes a figure checks its time
  let stops = vector(20)
  let n_stops = 0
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
  let tbefore = tstop - settle
  let stops[n_stops] = tbefore
  let n_stops = n_stops + 1
  let i_stop = 0
  while i_stop < n_stops
    let t_at = stops[i_stop]
    let tguard = t_at - 1n
    stop when time = $&t_at
    stop when time = $&tguard when time lt 0
    let i_stop = i_stop + 1
  end
  tran 50n $&tstop

  * 192-cycle hold-off with cal high
  let vsup = v(vdd)[length(time) - 1]
  alter vcal dc = $&vsup
  resume

  * search, bit 5 down to bit 0
  let code = 32
  let weight = 32
  let bit = 5
  while bit >= 0
    alter vfb dc = 0
    resume
    let tread = tsearch + (5 - bit) * decision + read
    if abs(time[length(time) - 1] - tread) > 1p
      echo "trim_drift: the read of bit $&bit missed its time at $&trim_temp C"
      quit 1
    end
    let keep = 0
    if v(cmp_buf)[length(time) - 1] > vsup / 2
      let keep = 1
    end
    resume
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

  * trimmed offset at the first temperature
  if abs(time[length(time) - 1] - tbefore) > 1p
    echo "trim_drift: the first read of the trimmed offset missed its time at $&trim_temp C"
    quit 1
  end
  let before = v(xdut.vout)[length(time) - 1] - v(src)[length(time) - 1]
  resume
  let error_trim = v(xdut.vout)[length(time) - 1] - v(src)[length(time) - 1]
  if abs(error_trim - before) > drift_limit
    echo "trim_drift: the trimmed offset has not settled at $&trim_temp C"
    quit 1
  end
  if abs(time[length(time) - 1] - tstop) > 1p
    echo "trim_drift: the search transient ended early"
    quit 1
  end
  let vc_trim = v(xdut.vc)[length(time) - 1]

  * same code, read at the other temperature
  reset
  option temp=$&read_temp
  option method=gear
  delete all
  let weight = 1
  let b = 0
  while b < 6
    let vbit = (floor(code / weight) - 2 * floor(code / (2 * weight))) * vsup
    alter vtrim$&b dc = $&vbit
    let weight = 2 * weight
    let b = b + 1
  end
  tran 50n $&tread_other
  let tbefore = tread_other - settle
  meas tran vout_before find v(xdut.vout) at=$&tbefore
  meas tran src_before find v(src) at=$&tbefore
  let before = vout_before - src_before
  let error_read = v(xdut.vout)[length(time) - 1] - v(src)[length(time) - 1]
  if abs(error_read - before) > drift_limit
    echo "trim_drift: the offset has not settled at $&read_temp C"
    quit 1
  end
  let vc_read = v(xdut.vc)[length(time) - 1]

  let drifts_mv[pass] = (error_read - error_trim) * 1e3
  let trim_mv = error_trim * 1e3
  let read_mv = error_read * 1e3
  let drift_pass_mv = drifts_mv[pass]
  echo "trim at $&trim_temp C: code $&code, vc $&vc_trim V, offset $&trim_mv mV"
  echo "read at $&read_temp C: vc $&vc_read V, offset $&read_mv mV, drift $&drift_pass_mv mV"
  let pass = pass + 1
end

let drift_cold_to_hot_mv = drifts_mv[0]
let drift_hot_to_cold_mv = drifts_mv[1]
let drift_mv = vecmax(abs(drifts_mv))
echo "drift_cold_to_hot_mv = $&drift_cold_to_hot_mv"
echo "drift_hot_to_cold_mv = $&drift_hot_to_cold_mv"
echo "drift_mv = $&drift_mv"
.endc

.end
