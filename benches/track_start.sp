* buttrack track start after the input moved by 1.4 V during the hold, sampled at 1 MS/s into 2 pF
.param edge=1
.param level_before={vdd/2-0.7*edge}
.param level_after={vdd/2+0.7*edge}
.include $ROOT/spice/buttrack.spice
.include $ROOT/benches/drivers.spice

* supply ramp, then en and the control lines follow it
vdd vdd 0 pwl(0 0 1u {vdd})
vhigh high 0 pwl(0 0 1u {vdd})
xlines vdd 0 high sample_in 0 high 0 0 0 0 0 high en sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 drivers

* Hold until 4 us as the logic does, then 500 ns tracks at 1 MS/s.
* The track after the move (13 to 15 us) is stretched to 2 us so that vhold's settled value
* can be read late in the same track. The loop cannot tell a long track from a short one
* 250 ns in, so the early reading is the one the ADC would get.
vsample sample_in 0 pwl(0 0 4u 0 4.001u {vdd} 4.5u {vdd} 4.501u 0
+ 5u 0 5.001u {vdd} 5.5u {vdd} 5.501u 0 6u 0 6.001u {vdd} 6.5u {vdd} 6.501u 0
+ 7u 0 7.001u {vdd} 7.5u {vdd} 7.501u 0 8u 0 8.001u {vdd} 8.5u {vdd} 8.501u 0
+ 9u 0 9.001u {vdd} 9.5u {vdd} 9.501u 0 10u 0 10.001u {vdd} 10.5u {vdd} 10.501u 0
+ 11u 0 11.001u {vdd} 11.5u {vdd} 11.501u 0 12u 0 12.001u {vdd} 12.5u {vdd} 12.501u 0
+ 13u 0 13.001u {vdd} 15u {vdd} 15.001u 0)

* input moves by 1.4 V at 12.75 us, mid-hold, from a 1 kOhm source with a 1 ns edge
vsrc src 0 pwl(0 {level_before} 12.75u {level_before} 12.751u {level_after})
rsrc src vin 1k

xdut vdd 0 en vin vhold sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 cmp bias_ok buttrack_analog
xhold vhold 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set num_threads=1
save v(vhold) v(vin) v(sample) v(vdd) v(xdut.vout)
+ v(xdut.xswitch.sin) v(xdut.xswitch.sb) v(xdut.xswitch.sd) v(xdut.xswitch.sb2) v(xdut.xswitch.sd2)
+ v(xdut.xswitch.gate) v(xdut.xswitch.ct) v(xdut.xswitch.cb) v(xdut.xswitch.x) v(xdut.xswitch.mid)
tran 0.5n 15.5u 0 2n

* track start after the move
meas tran supply find v(vdd) at=12.9u
let half = supply/2
meas tran track_at when v(sample)=$&half rise=1 from=12.9u
let t_early = track_at + 250n
let t_late = track_at + 1.9u
let t_check = track_at + 1.4u
meas tran v_early find v(vhold) at=$&t_early
meas tran v_late find v(vhold) at=$&t_late
meas tran v_check find v(vhold) at=$&t_check

* The settled value must not move late in the track, or the error would include a slow node.
let drift_mv = abs(v_late - v_check)*1000
echo "late_drift_mv = $&drift_mv"
if drift_mv > 0.05
  echo "error: vhold still moves late in the stretched track"
  quit 1
end
let error_mv = abs(v_early - v_late)*1000
echo "error_mv = $&error_mv"

* 1.8 V devices of boot_switch
define mx(p, q) (p + q + abs(p - q))/2
define dev(d, g, s, b) mx(mx(mx(abs(d - g), abs(d - s)), mx(abs(d - b), abs(g - s))), mx(abs(g - b), abs(s - b)))
let sin = v(xdut.xswitch.sin)
let sb = v(xdut.xswitch.sb)
let sd = v(xdut.xswitch.sd)
let sb2 = v(xdut.xswitch.sb2)
let sd2 = v(xdut.xswitch.sd2)
let gate = v(xdut.xswitch.gate)
let ct = v(xdut.xswitch.ct)
let cb = v(xdut.xswitch.cb)
let x = v(xdut.xswitch.x)
let mid = v(xdut.xswitch.mid)
let out = v(xdut.vout)
let hold = v(vhold)
let rail = v(vdd)
let switch_v = dev(hold, gate, out, cb)
let top_in_v = dev(out, gate, cb, cb)
let drv_n_v = dev(gate, x, cb, cb)
let chg_ct_v = dev(rail, gate, ct, ct)
let chg_cb_v = dev(cb, sb2, 0, 0)
let mid_n_v = dev(mid, sin, cb, 0)
let mid_p_v = dev(mid, sin, rail, rail)
let inv1n_v = dev(sb, sin, 0, 0)
let inv1p_v = dev(sb, sin, rail, rail)
let inv2n_v = dev(sd, sb, 0, 0)
let inv2p_v = dev(sd, sb, rail, rail)
let inv3n_v = dev(sb2, sd, 0, 0)
let inv3p_v = dev(sb2, sd, rail, rail)
let inv4n_v = dev(sd2, sb2, 0, 0)
let inv4p_v = dev(sd2, sb2, rail, rail)
let aux_n_v = dev(hold, sd2, hold, 0)
let aux_p_v = dev(hold, sb2, hold, rail)
let across = mx(mx(mx(switch_v, top_in_v), mx(drv_n_v, chg_ct_v)), mx(mx(chg_cb_v, mid_n_v), mid_p_v))
let across = mx(across, mx(mx(mx(inv1n_v, inv1p_v), mx(inv2n_v, inv2p_v)), mx(mx(inv3n_v, inv3p_v), mx(inv4n_v, inv4p_v))))
let across = mx(across, mx(aux_n_v, aux_p_v))

* from the last hold before the move through the hold that ends the stretched track
meas tran max_device_v max across from=12.45u to=15.3u
.endc
.end
