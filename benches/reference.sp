* buttrack trim reference loop gain by Tian's method
* We break the loop between the amplifier's output (ref_amp, which carries xcg) and the driver's
* gate (ref_gate). Every path round the loop passes there, and the gate draws no DC current, so the
* probe leaves the operating point alone. We take the bottom of the reference's range to be where
* its amplifier has least headroom. For the tail that is the lowest supply (1.7 V) at -40 C, where
* VBE is highest, and for the output it is 125 C, where VBE is lowest. The deck measures at the
* corner's own supply and again at 1.7 V and reports the worse, and the corners and crossings cover
* the temperature ends.
.param vin_dc={vdd/2}
.include $ROOT/benches/drivers.spice

* supply, pins and the input
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
xlines vdd 0 high high 0 high 0 0 0 0 0 high en sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 drivers
vsrc src 0 {vin_dc}
rsrc src vin 1k

* the analog path, wired as in buttrack_analog, with the probe between vg and the driver
xbias vdd 0 en vbp vc bias_ok bias_ref
xmux vdd 0 vin vout cal fb inp inn cmp cal_mux
xcore vdd 0 vc inp inn cs rs nm vbd vcp sum_p sum_n gp gn input_core
xibias vdd 0 vbp inp inn cs rs nm vbd vcp regp regp regn regn input_bias
xgain vdd 0 vbp sum_p sum_n vout gain_stage
xdac vdd 0 en vbp vc cal trim0 trim1 trim2 trim3 trim4 trim5 gp gn ref_amp ref_gate trim_dac
xswitch vdd 0 sample vout vhold boot_switch
xhold vhold 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwvout vout 0 40f
cwinp inp 0 20f
cwinn inn 0 20f
cwvbp vbp vdd 60f
cwvc vc 0 30f
cwgp gp 0 5f
cwgn gn 0 5f

* Tian probe: voltage source from the amplifier to the driver's gate, current into the amplifier side
vprobe ref_amp ref_gate dc 0 ac 0
iprobe 0 ref_amp dc 0 ac 0

.control
set num_threads=1
foreach supply corner low

  * low supply
  strcmp differs $supply "low"
  if $differs = 0
    alter vdd dc=1.7
    alter vhigh dc=1.7
    alter vsrc dc=0.85
  end

  op
  let unit_ua = abs(@m.xbias.xm3.msky130_fd_pr__pfet_01v8[id])*1e6
  echo "bias_branch_{$supply}_ua = $&unit_ua"
  if unit_ua < 1
    echo "error: the reference did not start in the operating point"
    quit 1
  end

  * R_ref against the VBE it is held at
  let vbe_v = v(xdac.e)
  let tracking_mv = (v(xdac.r) - v(xdac.e))*1000
  let headroom_v = v(xdac.ot) - v(ref_amp)
  echo "vbe_{$supply}_v = $&vbe_v"
  echo "tracking_{$supply}_mv = $&tracking_mv"
  echo "amplifier_headroom_{$supply}_v = $&headroom_v"
  if abs(tracking_mv) > 10
    echo "error: the reference loop does not hold R_ref at VBE"
    quit 1
  end

  alter vprobe acmag=1
  ac dec 40 1 1g
  let v_re = real(v(ref_amp))
  let v_im = imag(v(ref_amp))
  let i_re = real(i(vprobe))
  let i_im = imag(i(vprobe))
  wrdata reference_{$supply}_voltage.txt v_re v_im i_re i_im

  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 1 1g
  let v_re = real(v(ref_amp))
  let v_im = imag(v(ref_amp))
  let i_re = real(i(vprobe))
  let i_im = imag(i(vprobe))
  wrdata reference_{$supply}_current.txt v_re v_im i_re i_im
  alter iprobe acmag=0
end
.endc
.end
