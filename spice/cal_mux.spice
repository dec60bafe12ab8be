* cal_mux: input and feedback selection for the power-up offset trim

.subckt cal_mux vdd vss vin vout cal fb inp inn cmp

* local inverters
xcalb_n cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcalb_p cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbb_n fb_b fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfbb_p fb_b fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* follow select, nand(cal, fb_b): high in normal use and in follow
xself_n1 follow cal self_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xself_n2 self_mid fb_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xself_p1 follow cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xself_p2 follow fb_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp_n compare follow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp_p compare follow vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mid-supply divider, powered only in cal
xdiv_en_p div_top cal_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdiv_top div_top vmid vss sky130_fd_pr__res_high_po_0p35 l=188.3
xrdiv_bottom vmid div_bottom vss sky130_fd_pr__res_high_po_0p35 l=188.3
xdiv_en_n div_bottom cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* source resistance for the trim
* The returns' mismatch leaves a current on inp that the 1 kOhm source turns into offset in
* normal use. The same 1 kOhm in front of inp in cal puts that offset into the comparison,
* so the search trims it out at mid-supply.
xrcal vmid vmid_src vss sky130_fd_pr__res_high_po_2p85 l=7.7

* inp: vin in normal use, vmid in cal
* The returns' input current flows through this gate, whose resistance changes over the
* input range, so its drop bends the follower error. The gates are wide to keep it small,
* and the inn side copies them.
xinp_vin_n vin cal_b inp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
xinp_vin_p vin cal inp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=21.16 ps=26.74
xinp_mid_n vmid_src cal inp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
xinp_mid_p vmid_src cal_b inp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=21.16 ps=26.74

* inn: vout in normal use and in follow, vmid in compare
xinn_out_n vout follow inn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
xinn_out_p vout compare inn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=21.16 ps=26.74
xinn_mid_n vmid compare inn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
xinn_mid_p vmid follow inn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=21.16 ps=26.74

* cmp = nand(vout, cal), with cal at the bottom of the stack
xcmp_n1 cmp vout cmp_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcmp_n2 cmp_mid cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcmp_p1 cmp vout vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xcmp_p2 cmp cal vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

* wire loads
cw_vmid vmid vss 5f
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_cal cal_b vss 2f

.ends cal_mux
