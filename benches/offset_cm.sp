* buttrack follower error over the input range, 17 levels from 0.1 V to VDD-0.1 V
.param span={vdd-0.2}
.include $ROOT/spice/buttrack.spice
.include $ROOT/benches/drivers.spice

* supply ramp, then en and the control lines follow it
vdd vdd 0 pwl(0 0 1u {vdd})
vhigh high 0 pwl(0 0 1u {vdd})
xlines vdd 0 high high 0 high 0 0 0 0 0 high en sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 drivers

* staircase from a 1 kOhm source, 2 us a level after 110 us of start-up
* The trim DAC's reference reaches its full current 60 to 90 us after power-up, and the
* offset at code 32 moves with it, so the staircase waits until it has settled.
vsrc src 0 pwl(0 0.1 110u {0.1+0*span/16} 112u {0.1+0*span/16} 112.001u {0.1+1*span/16} 114u {0.1+1*span/16} 114.001u {0.1+2*span/16} 116u {0.1+2*span/16} 116.001u {0.1+3*span/16} 118u {0.1+3*span/16} 118.001u {0.1+4*span/16} 120u {0.1+4*span/16} 120.001u {0.1+5*span/16} 122u {0.1+5*span/16} 122.001u {0.1+6*span/16} 124u {0.1+6*span/16} 124.001u {0.1+7*span/16} 126u {0.1+7*span/16} 126.001u {0.1+8*span/16} 128u {0.1+8*span/16} 128.001u {0.1+9*span/16} 130u {0.1+9*span/16} 130.001u {0.1+10*span/16} 132u {0.1+10*span/16} 132.001u {0.1+11*span/16} 134u {0.1+11*span/16} 134.001u {0.1+12*span/16} 136u {0.1+12*span/16} 136.001u {0.1+13*span/16} 138u {0.1+13*span/16} 138.001u {0.1+14*span/16} 140u {0.1+14*span/16} 140.001u {0.1+15*span/16} 142u {0.1+15*span/16} 142.001u {0.1+16*span/16})
rsrc src vin 1k

xdut vdd 0 en vin vhold sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 cmp bias_ok buttrack_analog
xhold vhold 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set num_threads=1
save v(vhold) v(src)
tran 2n 144u 0 20n

* error at the end of every level
let level_v = vector(17)
let error_mv = vector(17)
let k = 0
while k < 17
  let t_end = 111.9e-6 + 2e-6*k
  meas tran v_hold find v(vhold) at=$&t_end
  meas tran v_src find v(src) at=$&t_end
  let level_v[k] = v_src
  let error_mv[k] = (v_hold - v_src)*1000
  let k = k + 1
end
setscale level_v
wrdata offset_cm.txt error_mv
.endc
.end
