* boot_switch: bootstrapped NMOS sampling switch, vout to vhold

.subckt boot_switch vdd vss sample vout vhold

* sample buffer chain
* The resistor and its capacitor slow the sample edge into inv1, which otherwise kicks
* sb above vdd. cb rises by the whole input at the start of track and couples into sin
* through mid_n, so sin gets a low resistance and a large capacitor. Much less resistance
* lets the logic's own buffer set the edge, which slows it and raises the pedestal.
xrin sample sin vss sky130_fd_pr__res_high_po_0p35 L=3.3
xcsin sin vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* inv1 is wide because the x kick capacitor hangs on sb
xinv1n sb sin vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xinv1p sb sin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74
* inv2 to inv4 with loads
* At fast_hot the supply is only 50 mV below the device limit, so sd, sb2 and sd2 carry
* loads that are large against the gate-drain charge of their drivers. inv2n, inv3p and
* inv4n switch at the start of hold and are wider, so sd still crosses mid-supply about
* 0.45 ns after the sample edge. keep drains the gate into sd. An earlier sd pulls cb and
* ct down before x can follow, and a later one lets drv_n lift cb above vdd.
xinv2n sd sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* inv2p is minimum width because its gate-drain charge sets most of the kick on sd
xinv2p sd sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcsd sd vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xinv3n sb2 sd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv3p sb2 sd vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.6 ps=5.6
xcsb2 sb2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xinv4n sd2 sb2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xinv4p sd2 sb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcsd2 sd2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* bootstrap capacitor
* 400 fF against about 40 fF on gate and ct keeps the boost near 0.9 vdd
xcboot ct cb sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* bottom plate load
* About 130 fF absorbs the gate charge that drv_n puts on cb at the start of hold, which
* lifted cb above vdd, and keeps cb from being dragged around while the switch opens.
xcbottom cb vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* x kick from sb
* 55 fF against about 10 fF on x, so x is well clear of cb before the gate starts to fall
xckick x sb sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* recharge in hold
* chg_cb is weak on purpose so that cb, ct and x fall together
* chg_ct is long because it has the whole input across it in track, and at l=0.15
* its leakage emptied the capacitor within a few microseconds at the top of the range.
* It stays a 1.8 V device: a thick one left ct at 1.27 V at slow_cold in a track from
* power-up. The logic holds through reset and the search, so every track follows a hold
* that charges the capacitor; a track from power-up with the input at VDD still does
* not build the boost at slow_cold (Design failures, Recovery bench tracking from
* power-up at the top).
xchg_ct vdd gate ct ct sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchg_cb cb sb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drv_p, x_up, x_hold, x_pass and keep are thick-oxide devices. At the edges of the
* track x, ct and the gate move by vdd against each other within a few hundred ps.

* floating gate driver between ct and cb
* drv_p is slow so that vhold can follow the gate on a full-scale step
* drv_n pulls the gate down to cb in about 0.1 ns and stays a 1.8 V device for speed
xdrv_p gate x ct ct sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv_n gate x cb cb sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* x latch
* x_up lets x follow ct down at the start of hold, which keeps drv_n within 1.95 V.
* At 2 um x trailed ct by 0.38 V with the capacitors at their high corner. At 4 um it
* fought x_pass at the start of track and drained the boost.
* x_hold is weak so that it does not eat the kick at the start of hold.
xx_up x gate ct ct sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xx_hold x gate cb cb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* x to cb in track, mid parked at vdd in hold
xx_pass x vdd mid cb sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmid_n mid sin cb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mid_p is short so that it holds mid at vdd against the sin edge. A larger cmid did
* the same but drew boost, because x stays tied to mid at the start of track.
xmid_p mid sin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 20 fF so that the sample edge does not kick mid above vdd
xcmid mid vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* input to bottom plate
* lvt, because in a track from power-up without a hold top_in charges cb with a gate
* only a few hundred mV above it, and a regular device left vhold 1 V short of the input
* at slow_cold; the logic never starts that way, and after a hold the gate is boosted
xtop_in vout gate cb cb sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate keeper in hold
* long and narrow, it only holds the gate at vss after the driver has done the work
xkeep gate vdd sd cb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sampling switch
* w=5 stays below 230 Ohm at every corner, and at l=0.15 the cell leaks about 0.15 nA from vhold at fast_hot
* the body sits on cb, so the gate never sees more than vdd against the body
xswitch vhold gate vout cb sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=0.58 ps=6.16

* feedthrough compensation
* These devices are on in track and turn off after the switch. They return channel
* charge that rises with the input and cancel the gate and body feedthrough, which
* falls with it. The lvt nfet covers the lower part of the range, the pfet the upper
* part. Both were sized on the pedestal bench with the buffer driving vout.
xaux_n vhold sd2 vhold vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaux_p vhold sb2 vhold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
cw_gate gate vss 6f
cw_ct ct vss 8f
cw_cb cb vss 20f
cw_x x vss 2f
cw_hold vhold vss 2f
cw_mid mid vss 10f
cw_sin sin vss 2f
cw_sd sd vss 4f
cw_sb2 sb2 vss 8f
cw_sd2 sd2 vss 8f

.ends boot_switch
