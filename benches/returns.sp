* buttrack input-return regulators, loop gain of each by Tian's method
.param level=0.5
.param vin_dc={0.1+level*(vdd-0.2)}
.include $ROOT/benches/drivers.spice

* supply, pins and the input
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
xlines vdd 0 high high 0 high 0 0 0 0 0 high en sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 drivers
vsrc src 0 {vin_dc}
rsrc src vin 1k

* the analog path, wired as in buttrack_analog, with a probe in each regulator's output
xbias vdd 0 en vbp vc bias_ok bias_ref
xmux vdd 0 vin vout cal fb inp inn cmp cal_mux
xcore vdd 0 vc inp inn cs rs nm vbd vcp sum_p sum_n gp gn input_core
xibias vdd 0 vbp inp inn cs rs nm vbd vcp regp_amp regp_gate regn_amp regn_gate input_bias
xgain vdd 0 vbp sum_p sum_n vout gain_stage
xdac vdd 0 en vbp vc cal trim0 trim1 trim2 trim3 trim4 trim5 gp gn vg vg trim_dac
xswitch vdd 0 sample vout vhold boot_switch
xhold vhold 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwvout vout 0 40f
cwinp inp 0 20f
cwinn inn 0 20f
cwvbp vbp vdd 60f
cwvc vc 0 30f

* Tian probes: voltage source from the amplifier to the cascode gate, current into the amplifier side
vprobe_p regp_amp regp_gate dc 0 ac 0
iprobe_p 0 regp_amp dc 0 ac 0
vprobe_n regn_amp regn_gate dc 0 ac 0
iprobe_n 0 regn_amp dc 0 ac 0

.control
set num_threads=1
op
let unit_ua = abs(@m.xbias.xm3.msky130_fd_pr__pfet_01v8[id])*1e6
echo "bias_branch_ua = $&unit_ua"
if unit_ua < 1
  echo "error: the reference did not start in the operating point"
  quit 1
end

* replica against its target, the input or the regulator's limit beyond it
define mx(a, b) (a + b + abs(a - b))/2
define mn(a, b) (a + b - abs(a - b))/2
let tracking_p_mv = (v(xibias.npr) - mx(v(inp), v(xibias.vfp)))*1000
let tracking_n_mv = (v(xibias.nnr) - mn(v(inp), v(xibias.vfn)))*1000
echo "tracking_p_mv = $&tracking_p_mv"
echo "tracking_n_mv = $&tracking_n_mv"

* PMOS regulator
alter vprobe_p acmag=1
ac dec 40 1k 2g
let v_re = real(v(regp_amp))
let v_im = imag(v(regp_amp))
let i_re = real(i(vprobe_p))
let i_im = imag(i(vprobe_p))
wrdata returns_p_voltage.txt v_re v_im i_re i_im
alter vprobe_p acmag=0
alter iprobe_p acmag=1
ac dec 40 1k 2g
let v_re = real(v(regp_amp))
let v_im = imag(v(regp_amp))
let i_re = real(i(vprobe_p))
let i_im = imag(i(vprobe_p))
wrdata returns_p_current.txt v_re v_im i_re i_im
alter iprobe_p acmag=0

* NMOS regulator
alter vprobe_n acmag=1
ac dec 40 1k 2g
let v_re = real(v(regn_amp))
let v_im = imag(v(regn_amp))
let i_re = real(i(vprobe_n))
let i_im = imag(i(vprobe_n))
wrdata returns_n_voltage.txt v_re v_im i_re i_im
alter vprobe_n acmag=0
alter iprobe_n acmag=1
ac dec 40 1k 2g
let v_re = real(v(regn_amp))
let v_im = imag(v(regn_amp))
let i_re = real(i(vprobe_n))
let i_im = imag(i(vprobe_n))
wrdata returns_n_current.txt v_re v_im i_re i_im
.endc
.end
