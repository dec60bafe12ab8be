* buttrack follower loop gain by Tian's method, in track (hold = 0) or hold (hold = 1)
.param hold=0
.param level=0.5
.param vin_dc={0.1+level*(vdd-0.2)}
.param sample_level={vdd*(1-hold)}
.include $ROOT/benches/drivers.spice

* supply, pins and the input
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
* The operating point is taken in hold, where the drivers charge the bootstrap capacitor.
* In track a transient then tracks into the 2 pF, and the ac runs keep the boost it built.
vsample sample_in 0 dc 0 pwl(0 0 200n 0 201n {sample_level})
xlines vdd 0 high sample_in 0 high 0 0 0 0 0 high en sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 drivers
vsrc src 0 {vin_dc}
rsrc src vin 1k

* the analog path, wired as in buttrack_analog, with the probe at the amplifier output
xbias vdd 0 en vbp vc bias_ok bias_ref
xmux vdd 0 vin vout cal fb inp inn cmp cal_mux
xcore vdd 0 vc inp inn cs rs nm vbd vcp sum_p sum_n gp gn input_core
xibias vdd 0 vbp inp inn cs rs nm vbd vcp regp regp regn regn input_bias
xgain vdd 0 vbp sum_p sum_n vamp gain_stage
xdac vdd 0 en vbp vc cal trim0 trim1 trim2 trim3 trim4 trim5 gp gn vg vg trim_dac
xswitch vdd 0 sample vout vhold boot_switch
xhold vhold 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwvout vout 0 40f
cwinp inp 0 20f
cwinn inn 0 20f
cwvbp vbp vdd 60f
cwvc vc 0 30f

* Boost hold from the switch gate to cb, open until the transient has set it. A source
* across the capacitor is not enough at the top of the range, because cb then sits within a
* threshold of vdd, x_pass cannot pull x down, and the operating point may pick the latch's
* hold state with the gate on cb.
rboost xswitch.gate nboost 1e12
vboost nboost xswitch.cb dc 0

* Tian probe: voltage source from the driving side to the rest, current into the driving side
vprobe vamp vout dc 0 ac 1
iprobe 0 vamp dc 0 ac 0

.csparam hold_flag={hold}

.control
set num_threads=1
op
let unit_ua = abs(@m.xbias.xm3.msky130_fd_pr__pfet_01v8[id])*1e6
echo "bias_branch_ua = $&unit_ua"
if unit_ua < 1
  echo "error: the reference did not start in the operating point"
  quit 1
end

* bootstrap charged by the hold drivers
let vsupply = v(vdd)
let ct_v = v(xswitch.ct)
let cb_v = v(xswitch.cb)
if ct_v < vsupply - 0.05 | cb_v > 0.05
  echo "error: the hold did not charge the bootstrap capacitor (ct $&ct_v V, cb $&cb_v V)"
  quit 1
end

* track into the 2 pF and read the boost it builds
if hold_flag < 0.5
  save v(vdd) v(sample) v(vout) v(vhold) v(xswitch.ct) v(xswitch.cb) v(xswitch.gate) v(vamp) i(vprobe)
  tran 1n 2.2u 0 2n
  meas tran vsupply find v(vdd) at=2.2u
  let boost_wave = v(xswitch.ct) - v(xswitch.cb)
  let gate_wave = v(xswitch.gate) - v(xswitch.cb)
  meas tran sample_end find v(sample) at=2.2u
  meas tran boost_v find boost_wave at=2.2u
  meas tran boost_early find boost_wave at=1.7u
  meas tran gate_boost_v find gate_wave at=2.2u
  meas tran vout_end find v(vout) at=2.2u
  meas tran vhold_end find v(vhold) at=2.2u
  meas tran vout_early find v(vout) at=1.7u
  let track_error = abs(vhold_end - vout_end)
  let vout_drift = abs(vout_end - vout_early)
  let boost_drift = abs(boost_v - boost_early)
  if sample_end < 0.9*vsupply | track_error > 1e-3 | vout_drift > 1e-3
    echo "error: the switch did not track into the hold capacitor (sample $&sample_end V, vhold - vout $&track_error V)"
    quit 1
  end
  if boost_v < 0.7*vsupply | gate_boost_v < boost_v - 0.01 | boost_drift > 0.01
    echo "error: the boost did not build or did not settle ($&boost_v V, $&boost_drift V in the last 0.5 us)"
    quit 1
  end

  set boost_held = $&gate_boost_v
  alter vboost dc = $&gate_boost_v
  alter rboost = 1m
  alter vsample dc = $&vsupply
  op
  let gate_over_vout = v(xswitch.gate) - v(vout)
  echo "gate_over_vout_v = $&gate_over_vout"
  if gate_over_vout < 0.9*$boost_held
    echo "error: the operating point with the boost held did not turn the switch on"
    quit 1
  end
  let switch_on_ohm = 1/@m.xswitch.xswitch.msky130_fd_pr__nfet_01v8[gds]
  echo "switch_on_ohm = $&switch_on_ohm"
end
echo "vout_v = $&v(vout)"

ac dec 40 1k 2g
let v_re = real(v(vamp))
let v_im = imag(v(vamp))
let i_re = real(i(vprobe))
let i_im = imag(i(vprobe))
wrdata loop_voltage.txt v_re v_im i_re i_im

alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 2g
let v_re = real(v(vamp))
let v_im = imag(v(vamp))
let i_re = real(i(vprobe))
let i_im = imag(i(vprobe))
wrdata loop_current.txt v_re v_im i_re i_im
.endc
.end
