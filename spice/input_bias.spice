* buttrack input bias: tail, the adapter's currents and the input returns
.subckt input_bias vdd vss vbp inp inn cs rs nm vbd vcp regp_amp regp_gate regn_amp regn_gate

* local bias
* vbp copy gives 5 uA; vbt is a low-density PMOS diode so every source below keeps 0.15 V of headroom
xb0 nbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1 nbn nbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2 vbt nbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3 vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
cwbt vbt vdd 50f

* degenerated diode for the gate sources
xb6 vbd nbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb7 vbd vbd nbd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xrb7 vdd nbd vss sky130_fd_pr__res_high_po_2p85 l=524
cwbd vbd vdd 30f

* cascode bias for the gate sources, 0.55 V below vdd plus one VSG
xb4 vcp nbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcp vdd ncp vss sky130_fd_pr__res_high_po_1p41 l=477
xb5 vcp vcp ncp vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
cwcp vcp vdd 30f

* tail, 6 x 5 uA
xt1 cs vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xt2 cs vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xt3 cs vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xt4 cs vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xt5 cs vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xt6 cs vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
* cs also carries the n-well to substrate junction of the pair
cwcs cs vss 150f

* I_MAX, 30 uA, set by the top of the range at slow_cold, where the sinks need all of it
xm1 rs vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xm2 rs vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xm3 rs vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xm4 rs vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xm5 rs vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xm6 rs vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
cwrs rs vss 40f

* sink mirror from an undegenerated diode, to keep its pole far above the loop's crossover
* The diode is narrow, so that I_MAX into it still drives the sinks past the top of the range.
xnd nm nm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwnm nm vss 20f

* returns
* Each side gets I_N from PMOS returns and gives I_P to NMOS returns, both less one 5 uA share
* (below), so neither vin's source nor vout carries the adapter's current. Every return is a unit device under its own cascode.
* Replica units with their cascodes are held at inp's voltage by a small regulator, which keeps
* the returns' current right with 0.1 V across them. inn shares inp's gates, because an error
* there flows from vout.

* regulator references
* The PMOS regulator follows inp down to 0.8 vdd and the NMOS one up to 0.2 vdd. Beyond
* those levels the returns are saturated, and the replica's cascode needs the room.
xrf1 vdd vfp vss sky130_fd_pr__res_high_po_0p35 l=200
xrf2 vfp vfn vss sky130_fd_pr__res_high_po_0p35 l=600
xrf3 vfn vss vss sky130_fd_pr__res_high_po_0p35 l=200
cwfp vfp vss 30f
cwfn vfn vss 30f

* fold cascode gates, 0.15 V on the fold devices
xgp0 vcgp nbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp1 vcgp vcgp ngp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrgp vdd ngp vss sky130_fd_pr__res_high_po_0p35 l=65
xgn0 vcgn vbt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgn1 vcgn vcgn ngn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrgn ngn vss vss sky130_fd_pr__res_high_po_0p35 l=65
cwcgp vcgp vdd 30f
cwcgn vcgn vss 30f

* PMOS returns and their replica
* four units a side, each a return under its own cascode
xpra1 npa gpr vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.7 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xpca1 inp vqp npa vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpra2 npa gpr vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.7 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xpca2 inp vqp npa vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpra3 npa gpr vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.7 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xpca3 inp vqp npa vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpra4 npa gpr vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.7 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xpca4 inp vqp npa vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xprb1 npb gpr vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.7 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xpcb1 inn vqp npb vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xprb2 npb gpr vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.7 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xpcb2 inn vqp npb vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xprb3 npb gpr vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.7 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xpcb3 inn vqp npb vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xprb4 npb gpr vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.7 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xpcb4 inn vqp npb vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* The replica copies the return and its cascode, so the two match whether the cascode is
* saturated (inputs below vfp) or in triode near vdd.
xprr1 npq gpr vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.7 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xprq1 npr vqp npq vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xprr2 npq gpr vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.7 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xprq2 npr vqp npq vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xprc gpr regp_gate npr npr sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* A second cascode from vpk keeps npr a few tens of mV below vdd, so an input at the rail
* does not starve the replica and pull gpr to vss.
xprk gpr vpk npr npr sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* I_N / 2, one unit of the level-shift sinks, so that gpr recovers quickly after a step
xprs gpr nm nprs vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=7 as=7 pd=52 ps=52
xrprs nprs vss vss sky130_fd_pr__res_high_po_5p73 l=262
* a 1.25 uA unit less through every return
* Near vdd the PMOS returns run in triode, where their error follows the current they carry,
* so both replicas pass one unit less per return unit. The PMOS unit is mirrored from an nbn
* copy that matches xnrx, so what the returns give inp still equals what R_LS takes.
xprx1 gpr vpx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprx2 gpr vpx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprxd vpx vpx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprxs vpx nbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwgpr gpr vdd 30f

* PMOS return cascode gate, 0.2 V on the returns at the top of their current
xrqp vdd nqp vss sky130_fd_pr__res_high_po_0p35 l=43
xqpd vqp vqp nqp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqps vqp nbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwqp vqp vdd 30f

* PMOS clamp level, one cascode drop under 14 kOhm at I_N / 16
* At 20 kOhm xprk already took part of the replica's current at VDD-0.1 V at fast_hot,
* which left the regulator up to 2 mV off inp at the top of the range.
xrpk vdd npk vss sky130_fd_pr__res_high_po_0p35 l=15
xpkd vpk vpk npk npk sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58
xpks vpk nm npks vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrpks npks vss vss sky130_fd_pr__res_high_po_1p41 l=524

* PMOS regulator: NMOS pair folded onto an NMOS mirror, output on the replica's side
* The target side takes the higher of inp and vfp.
xpt ntp nbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf dpf npr ntp vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpi dpi inp ntp vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpv dpi vfp ntp vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xplf dpf vbt vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.6 ps=65.2
xpli dpi vbt vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.6 ps=65.2
xpcf regp_amp vcgp dpf vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpci mpd vcgp dpi vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The mirror is cascoded, because the output moves by 0.6 V over the range and its offset would follow.
xpmd mpe mpd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpme mpd vcgn mpe vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpmo mpo mpd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmk regp_amp vcgn mpo vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 11 kOhm in series with the MIM puts a zero near 20 MHz, which takes back the phase that the
* fold, mirror and replica nodes lose at ff, -40 C. A larger MIM slowed recovery from a rail.
xccp nzp vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xrzp regp_amp nzp vss sky130_fd_pr__res_high_po_0p35 l=10
* While npr is clamped the amplifier would run its output up to vdd and need 300 ns to come
* back. xpwc stops it about 0.3 V above its highest working level, set by a low-density copy
* of xprc from vdd.
xpwa vpw1 vpw1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
xpwb vpw2 vpw2 vpw1 vpw1 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpws vpw2 nbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwc vss vpw2 regp_amp regp_amp sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS returns and their replica
xnra1 nna gnr vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xnca1 inp vqn nna vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=20.58
xnra2 nna gnr vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xnca2 inp vqn nna vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=20.58
xnra3 nna gnr vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xnca3 inp vqn nna vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=20.58
xnra4 nna gnr vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xnca4 inp vqn nna vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=20.58
xnrb1 nnb gnr vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xncb1 inn vqn nnb vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=20.58
xnrb2 nnb gnr vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xncb2 inn vqn nnb vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=20.58
xnrb3 nnb gnr vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xncb3 inn vqn nnb vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=20.58
xnrb4 nnb gnr vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xncb4 inn vqn nnb vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=20.58
xnrr nnq gnr vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xnrq nnr vqn nnq vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=20.58
xnrc gnr regn_gate nnr vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnrk gnr vnk nnr vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* I_P / 4, one gate-source unit with its cascode
xnrs nnrs vbd nnrd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.3 as=2.3 pd=16.6 ps=16.6
xrnrs vdd nnrd vss sky130_fd_pr__res_high_po_2p85 l=524
xnrk2 gnr vcp nnrs vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
* the matching unit out of gnr
xnrx gnr nbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwgnr gnr vss 30f

* NMOS return cascode gate, 0.2 V on the returns
xqns vqn vbt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xqnd vqn vqn nqn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrqn nqn vss vss sky130_fd_pr__res_high_po_0p35 l=86
cwqn vqn vss 30f

* NMOS clamp level, one cascode drop over 40 kOhm at I_P / 16
xnks nnks vbd nnkd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnks vdd nnkd vss sky130_fd_pr__res_high_po_0p69 l=524
xnkk vnk vcp nnks vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnkd vnk vnk nnk vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xrnk nnk vss vss sky130_fd_pr__res_high_po_0p35 l=43

* NMOS regulator: PMOS pair folded onto a PMOS mirror, output on the replica's side
* The target side takes the lower of inp and vfn.
xnt ntn vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xnf dnf nnr ntn ntn sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xni dni inp ntn ntn sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xnv dni vfn ntn ntn sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xnlf dnf nbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnli dni nbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncf regn_amp vcgn dnf vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnci mnd vcgn dni vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnmd mne mnd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnme mnd vcgp mne vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnmo mno mnd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnmk regn_amp vcgp mno vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xccn regn_amp vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19
* the same stop for the NMOS amplifier's output, a low-density copy of xnrc above vss
xnwa vnw1 vnw1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xnwb vnw2 vnw2 vnw1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnws vnw2 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnwc vdd vnw2 regn_amp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends input_bias
