* buttrack adapter common-mode loop, closed-loop response of the gates to vc
.param level=0.5
.param vin_dc={0.1+level*(vdd-0.2)}
.include $ROOT/benches/drivers.spice

* supply, pins and the input
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
xlines vdd 0 high high 0 high 0 0 0 0 0 high en sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 drivers
vsrc src 0 {vin_dc}
rsrc src vin 1k

* the analog path, wired as in buttrack_analog, with a test source in series with vc
xbias vdd 0 en vbp vc bias_ok bias_ref
xmux vdd 0 vin vout cal fb inp inn cmp cal_mux
xcore vdd 0 vcore inp inn cs rs nm vbd vcp sum_p sum_n gp gn input_core
xibias vdd 0 vbp inp inn cs rs nm vbd vcp regp regp regn regn input_bias
xgain vdd 0 vbp sum_p sum_n vout gain_stage
xdac vdd 0 en vbp vc cal trim0 trim1 trim2 trim3 trim4 trim5 gp gn vg vg trim_dac
xswitch vdd 0 sample vout vhold boot_switch
xhold vhold 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwvout vout 0 40f
cwinp inp 0 20f
cwinn inn 0 20f
cwvbp vbp vdd 60f
cwvc vc 0 30f
vtest vcore vc dc 0 ac 1

* copies of the sink and source resistors, read at this corner
xref_sink nref_sink 0 0 sky130_fd_pr__res_high_po_5p73 l=262
iref_sink 0 nref_sink dc 10u
xref_source nref_source 0 0 sky130_fd_pr__res_high_po_2p85 l=524
iref_source 0 nref_source dc 5u

.control
set num_threads=1
op
let unit_ua = abs(@m.xbias.xm3.msky130_fd_pr__pfet_01v8[id])*1e6
echo "bias_branch_ua = $&unit_ua"
if unit_ua < 1
  echo "error: the reference did not start in the operating point"
  quit 1
end

* DC terms of the adapter at this level
let gate_cm = (v(gp) + v(gn))/2
let gate_offset_mv = (gate_cm - v(vcore))*1000
let tail_vsd = v(vdd) - v(cs)
let mirror_v = v(nm)
let clamp_vsd = v(rs) - v(nm)
let r_sink = v(nref_sink)/10e-6
let r_source = v(nref_source)/5e-6
let sink_ua = (v(xcore.nsa) + v(xcore.nsa2))/r_sink*1e6
let source_ua = (4*v(vdd) - v(xcore.npp1) - v(xcore.npp2) - v(xcore.npp3) - v(xcore.npp4))/r_source*1e6
define mn(a, b) (a + b - abs(a - b))/2
let source_vsd = mn(v(xcore.npp1) - v(xcore.npp), v(xcore.npn1) - v(xcore.npn))
let cascode_vsd = mn(v(xcore.npp) - v(gp), v(xcore.npn) - v(gn))
let sink_vds = mn(v(gp) - v(xcore.nsa), v(gn) - v(xcore.nsb))
echo "gate_offset_mv = $&gate_offset_mv"
echo "mirror_v = $&mirror_v"
echo "clamp_vsd = $&clamp_vsd"
echo "sink_ua = $&sink_ua"
echo "source_ua = $&source_ua"
echo "tail_vsd = $&tail_vsd"
echo "source_vsd = $&source_vsd"
echo "cascode_vsd = $&cascode_vsd"
echo "sink_vds = $&sink_vds"

ac dec 40 1k 2g
let h = (v(gp) + v(gn))/2/(v(vcore) - v(vc))
let h_re = real(h)
let h_im = imag(h)
wrdata adapter_response.txt h_re h_im
.endc
.end
