* buttrack follower loop gain by Tian's method, in track (hold = 0) or hold (hold = 1)
.param hold=0
.param level=0.5
.param vin_dc={0.1+level*(vdd-0.2)}
.param sample_level={vdd*(1-hold)}
.include $ROOT/benches/drivers.spice

* supply, pins and the input
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vsample sample_in 0 {sample_level}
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

* Tian probe: voltage source from the driving side to the rest, current into the driving side
vprobe vamp vout dc 0 ac 1
iprobe 0 vamp dc 0 ac 0

.control
set num_threads=1
op
let unit_ua = abs(@m.xbias.xm3.msky130_fd_pr__pfet_01v8[id])*1e6
echo "bias_branch_ua = $&unit_ua"
if unit_ua < 1
  echo "error: the reference did not start in the operating point"
  quit 1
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
