Design failures
===============

Each entry is a failure that a simulation showed while the first whole circuit was built, with its cause and the fix that went into the netlists. Figures are schematic simulations at the typical corner unless a corner is named. Figures of the circuit as it now stands come from CI's ``signoff run signoff/buttrack.toml``. Figures of earlier versions come from the project's benches run alone (``signoff sim``) and from working decks around ``buttrack_analog`` (operating points, DC sweeps over the input and transients at fixed trim codes), which are not kept in the project.

Fold nodes in triode
--------------------
The first gain stage put the folded cascode's summing nodes at 0.16 V, so the degenerated fold sinks had almost no drain voltage. The cascode gate resistor had been sized as if res_high_po were 1 kOhm a square; at 325 Ohm a square the 90 um strip was 29 kOhm. The cascode gate is now made by a diode at the cascodes' current density over 70 kOhm, which puts the summing nodes at 0.35 V.

Return currents too large at R_LS of 40 kOhm
---------------------------------------------
With R_LS at 40 kOhm the level-shift current reached 27 uA a side, the unregulated returns left 4 to 6 uA flowing from the source (4 to 6 mV through 1 kOhm) and the adapter took most of 300 uA. R_LS is now 100 kOhm (1230 um2 of res_high_po a side), which cuts every shift current by 2.5 and keeps the supply near 280 uA.

Adapter loop out of range
-------------------------
With sinks degenerated and driven from a wide diode, the sinks could not carry the current needed above an input of 1.1 V. The replica steered all of I_MAX, the loop gain collapsed and the gates rose to 1.5 V. Later, at slow_cold, the same saturation at the top of the range left the gates 290 mV above vc and 0.18 V across the tail, and the adapter bench found no crossover there. The sink diode is now a narrow undegenerated device (W/L 1/1.5) and I_MAX is 30 uA, so the sinks reach the top of the range at every corner. The loop's DC gain is only 1.9 to 4.5, so the gates move about 0.3 V over the input range, and the tail keeps 0.42 V at slow_cold.

Slow tail after a falling step
------------------------------
With Cb at 0.6 pF (R_LS Cb of 60 ns) the output still held 4.9 mV 250 ns after a falling 1.4 V step and 0.77 mV after a rising one. The step drives g+ below ground, where the sink leaves saturation and conducts in reverse, while the gate source runs out of headroom on a rising step. Both leave a charge difference between the two Cb that decays only with R_LS Cb. Cb is now 0.25 pF (25 ns) and Rd is 330 kOhm, and the settle bench reads 0.014 to 0.064 mV at typical and 0.84 mV at slow_cold on the rising step.

Untrimmed offset of 25 mV sigma
-------------------------------
The first gate sources were plain PMOS copies. Every 1 % of mismatch between the two I_P is 9.5 mV of offset through R_LS, and the offset_cm bench showed a spread of 25 mV sigma at the ends of the range, far beyond the trim's 16 mV. The gate sources are now long devices on 0.3 V of res_high_po, the sinks have 80 um2 and 15 kOhm, and the spread is 8.0 mV sigma (30 samples at typical). That is still above the 2.4 mV of the offset budget (buttrack architecture, Budgets) and the 3 mV of the stretch row.

Input current from the NMOS returns
-----------------------------------
After the gate sources were degenerated, the NMOS returns were still set from a plain unit, so they sank 1.06 uA more than I_P. That flowed from the source and shifted the normal-mode offset by 1.5 mV against the offset seen in calibration, and the system bench missed its row. The returns are now set from a copy of one degenerated gate-source unit, cascoded like the gate sources, and the input current at mid-supply is 0.01 to 0.08 uA.

Returns at the top of the range
-------------------------------
The plain PMOS returns lost 0.44 uA against their mirror with 0.2 V across them, which put the follower error at 1.6 V 0.55 mV below the error at mid-supply. Longer returns (L = 3 um) cut that by a quarter but slowed the mirror node, and the rising-step residual grew to 0.6 mV. The PMOS and NMOS returns are now cascoded with 0.1 V left on the device below, which keeps the error at 1.6 V within 0.46 mV of mid-supply. The cascodes need 0.2 V, so with 0.1 V at the ends of the input range the returns fall into triode. The follower error then jumps by 0.7 mV at 0.1 V and by 1.5 mV at VDD-0.1 V, and offset_cm reads 1.5 mV before mismatch. The regulated returns that would hold 0.1 V are not built yet.

Trim search truncates
---------------------
The search keeps each bit while vout reads low, so it stops at the highest code that still reads low and leaves a residual between one step and zero. At typical that put the system bench's error at 1.016 mV. The trim DAC now moves half a unit from one summing node to the other while cal is high, so the residual in normal use lies within half a step of the null.

Half-size dummy on the held side
--------------------------------
The half-size dummy of the architecture (buttrack architecture, Sampling switch) made the pedestal worse. With the switch's gate and body both bootstrapped, its channel charge hardly changes with the input, and what is left is overlap and junction feedthrough that falls with the input. A dummy switched from 0 to vdd adds an input-dependent charge of its own and has no channel above about vdd-Vt. Against a 100 Ohm source the pedestal varied by 2.5 mV without a dummy and 3.9 mV with it. A small NMOS and PMOS pair on vhold, on in track and off after the switch opens, returned a charge that rises with the input, and the variation was 0.32 to 0.57 mV against that source (``benches/switch.sp``). With the PMOS later resized for the buffer (below), the same bench reads 1.0 mV at typical.

Switch on in hold
-----------------
An early booster left its floating inverter's input without a DC path in hold, so the operating point put the switch gate at 0.94 V with sample low. The switch and the bottom-plate device then pulled vout toward ground, and the follower broke into a 2 MHz oscillation in the trim bench. The inverter's input is now tied to the bottom plate in track through a device whose gate is on vdd, and it is kicked at the hold edge by a 34 fF capacitor.

Pedestal with the buffer in front
---------------------------------
With the buffer driving the switch, the pedestal varied by 1.07 mV at typical, 1.16 mV at slow_cold and 1.48 mV at fast_hot, against 0.32 to 0.57 mV from a 100 Ohm source. The buffer's output is not a 100 Ohm source at the hold edge, and more feedthrough is left at the top of the range. Doubling the compensating PMOS to 0.84 um brought typical to 0.69 mV and slow_cold to 0.62 mV, but fast_hot rose to 1.67 mV. There the pedestal is 1.4 to 1.7 mV more negative in the middle of the range than at its ends, which neither compensating device reaches. Wider or longer NMOS devices overcorrected the bottom of the range (1.25 mV and 0.95 mV at typical). The row stayed open at fast_hot until the bottom plate was loaded (see Pedestal dip in the middle of the range).

Overshoot after slewing at slow_cold
------------------------------------
At slow_cold a rising 1.4 V step overshot by 140 mV at 150 ns and still held 0.85 mV at 250 ns, so the whole circuit missed its row there with 1.27 mV. The output stage is class A, so on a rising step it slews with its own 62 uA into 2.7 pF, more slowly than the first stage could drive the Miller capacitor. The mirror side of the fold then carries nothing, xcp pulls o1 and sum_p down to 0.1 V, and they need about 60 ns to recover after vout reaches the input. Raising the gate sources' cascode gate by 0.1 V changed nothing (0.85 mV). We now clamp o1: a fifth-size copy of xcs senses o1 against 2 uA, and when xcs falls to about a tenth of its current a follower feeds xcp in place of the mirror. On the settle bench at slow_cold o1 now stays above 0.52 V and both summing nodes above 0.21 V, the overshoot is 68 mV, and the error at 250 ns is 0.375 mV rising and 0.096 mV falling. The system bench at slow_cold reads 0.365 mV.

Clamp follower loading o1
-------------------------
The first clamp was a plain NMOS follower on o1, biased by a stack of replicas to sit 0.1 V below o1's working level. Even its 45 nA of standing current gave a transconductance of about 1 uS, which is a 0.9 MOhm load on o1, and the loop's DC gain at mid-range fell from 81 to 71 dB at typical. Its standing current also shifted the offset by 0.3 mV at the gate. The follower is now driven by the sense device above, so its gate sits near vss in normal use.

Fold load headroom
------------------
The cascoded load was first drawn with a 0.3 V degeneration. Regular PMOS devices need about 1.3 V of gate voltage at slow_cold, so the cascode gate bias sat at 0.15 V, the load devices were in triode, and xcn had almost no drain voltage. The degeneration is now 0.15 V, the cascodes are lvt devices, and the cascode gate comes from an lvt diode under 90 kOhm. xcn keeps 0.08 V at slow_cold, which is still the tightest device of the stage.

Boost lost in a long track
--------------------------
The switch could open by itself in a long track at the top of the range. With the switch driven from a 100 Ohm source at fast_hot and the input at VDD-0.1 V, the gate stood 1.32 V above vout 1 us into the track and only 0.12 V above it after 20 us. The recharge device chg_ct (w=2, l=0.15) has the whole input across it in track with its gate on ct, and its subthreshold leakage to vdd was most of the loss. At l=1 the same deck keeps the gate 1.58 V above vout after 20 us, and the long_track bench reads a boost of 1.45 V at fast_hot 20 us after a step from 0.1 V to the top. The recharge is slower, which also cut the pedestal variation at fast_hot from 1.67 mV to 1.24 mV (pedestal bench).

Boost never built up from power-up at the top
---------------------------------------------
When the switch tracks from power-up with the input already at the top, the bootstrap capacitor is never charged. The buffer's output, and so cb, rises with the supply, while ct is charged only through chg_ct acting as a diode from vdd. The long_track bench (stepped = 0) reads the gate 0.16 V below vout after 20 us at typical and 0.29 V below it at slow_cold, and vhold is 0.50 V and 0.72 V short of the input. At fast_hot the figure is 0.8 mV only because the weakly conducting switch has 20 us to follow a constant input. Once a hold has charged the capacitor the boost builds up from any input. The logic keeps sample low through reset and the trim search, so in the product every track follows a hold, and the long_track bench now does the same: the switch holds until 4 us after the supply starts and then tracks for 21 us. It then reads a boost of 1.54 to 1.60 V and a held error of 0.59 to 0.73 mV at the three corners, with and without the step from the bottom. A controller that drives sample high before the first hold cannot do so through buttrack's pins.

Device voltage at the edges of the track
----------------------------------------
The switch bench read 2.01 V at typical and slow_cold and 2.07 V at fast_hot across the booster's 1.8 V devices. At the edges of the track ct, x and the gate move by vdd against each other within a few hundred ps, and a fix at one edge broke the other. Working decks tried a weaker chg_cb, a second path that drains mid to vss at the start of track, a later mid_n and a stronger x_hold (2.03 to 2.30 V). The devices that have x on one side and ct, the gate or a rail on the other (drv_p, x_up, x_hold, x_pass and keep) are now nfet_g5v0d10v5 and pfet_g5v0d10v5 devices, and their own row holds them to the 5.5 V limit of the kit's models. They read 2.05, 2.03 and 2.04 V at typical, slow_cold and fast_hot. drv_n stays a 1.8 V device, because it sets the gate fall time.

Miller kicks on the sample chain
--------------------------------
With the thick-oxide devices in, the 1.8 V figure still read 1.97 V at fast_hot (switch bench, 1.89 V at typical). Every inverter output of the sample chain, and mid, rose 53 to 59 mV above the 1.9 V supply when its input switched, through the gate-drain capacitance of its own devices. The bench's 0.1 ns sample edge through 500 Ohm did this to sb, and each fast inverter did it to the next node. We put about 9 kOhm of res_high_po in front of inv1, made inv2 to inv4 minimum size and put 20 fF on mid. The kicks are now 34 mV at most, and the switch bench reads 1.86, 1.83 and 1.93 V at typical, slow_cold and fast_hot. The largest is sin itself, lifted through mid_n while cb charges at the start of track. Note that 1.95 V leaves only 50 mV above the fast_hot supply, so every node of the chain needs a load that is large against the gate-drain capacitance of its driver.

Bottom plate lifted above vdd at the start of hold
--------------------------------------------------
With the slower chain, chg_cb turned on later, and the gate charge that drv_n puts on cb at the start of hold lifted cb to 1.98 V at the top of the range at fast_hot (working deck on the switch bench, across chg_cb and mid_n). A 100 fF capacitor from cb to vss now takes that charge, and cb stays within 1.92 V. It does not cost boost, because cb is driven from vout in track.

Pedestal dip in the middle of the range
---------------------------------------
At fast_hot the pedestal bench read 1.41 mV on the first circuit and 1.64 mV with the thick-oxide devices, with the middle of the range about 0.9 mV below a line through its ends. With both compensating devices removed, the pedestal of the thick-oxide version fell by 3.5 mV over the range at fast_hot (-0.15 mV at 0.1 V to -3.66 mV at 1.8 V). aux_n's channel charge fades out above about 1.2 V and aux_p, whose body is on vdd, turns on only above about 0.8 V, so the sum sagged in the middle. Two other orders did not help. A series device that turns chg_cb on late, with the keeper and the compensation switched from a later stage, gave 1.84 and 1.92 mV at fast_hot. A strong keeper that pulls the gate straight to vss made chg_ct drag ct, and through the capacitor cb, down while top_in was still on (about -5 mV on the switch bench). What worked is the bottom plate capacitor above, together with a weaker x_hold and a 55 fF kick capacitor, which let x rise quickly and the gate fall in about 0.12 ns. With cb held, little of the gate charge reaches vout before the switch opens, and the uncompensated pedestal falls almost linearly (-1.5 to -3.7 mV at typical). Smaller compensating devices then flatten it (an lvt nfet of 0.42/0.7 um and a pfet of 0.42/0.4 um, chosen from a fit of each device's share at the three corners). The pedestal bench reads 0.34, 0.53 and 0.46 mV at typical, slow_cold and fast_hot.

Recharge device that did not open from power-up
-----------------------------------------------
The settle bench tracks from power-up with sample high, so the bootstrap capacitor is charged only as the supply and the buffer come up. With chg_ct as a thick-oxide device, its higher threshold left ct at 1.27 V and the gate at 1.10 V with the input at 1.55 V. vhold stopped at 0.60 V, and the falling step read 250 mV at 250 ns (settle bench, slow_cold, edge -1). chg_ct is a pfet_01v8 again (w=2, l=1), whose worst voltage is 1.92 V from gate to ct at the start of track at fast_hot. The settle bench reads 0.25 and 0.53 mV at slow_cold on the rising and falling steps.

Switch left open from power-up at the top
-----------------------------------------
The recovery bench also tracks from power-up, with the input at VDD. With the thick-oxide devices in, drv_p could not lift the gate to ct, and top_in, with its gate only about 0.5 V above cb, charged cb and the 55 fF kick capacitor behind it very slowly. At slow_cold vhold stood at 0.67 V against an input of 1.68 V just before the step (recovery bench, edge -1, working deck), where the first circuit tracked the input. A 4 um drv_p, or no bottom plate capacitor at all, still left vhold near 0.65 V. top_in is now an lvt device, and vhold follows the input with the gate 0.84 V above it before the step. The recovery bench then reads 1.47 and 1.24 mV at slow_cold (1.36 and 1.28 mV on the first circuit), both set by the returns, which are not regulated yet.

Boost drained by x_up at the start of track
-------------------------------------------
A 4 um wide x_up fights x_pass and the kick at the start of track, because the gate is still low and x_up is fully on. The crowbar current from ct drains the capacitor, and the switch bench read a gate of 2.40 V at mid-range against 2.59 V before the thick-oxide devices, with 234 Ohm at the top of the range at fast_hot. At 2 um it reads 207 Ohm there. A 1 um x_up no longer lets x follow ct down at the start of hold, and the 1.8 V figure rose to 2.13 V.

x trailing ct with the passives high
------------------------------------
The crossings of the specification's ranges include fast_passives_high (ff, 1.9 V, 125 C, resistors and capacitors high). There the switch bench read 2.01 V across the 1.8 V devices, against 1.93 V at fast_hot. The largest pair was drv_n from x to the gate and to cb, 1.3 ns into the hold at the top of the range. chg_ct pulls ct down to vdd at about 1 V/ns and cb and the gate follow it, while x trails ct through x_up. With the capacitors high the boost before the hold is 1.63 V against 1.57 V at fast_hot, and the lag of x behind ct is 0.38 V against 0.36 V, so drv_n saw the sum. On working decks at the top of the range a weaker chg_cb barely helped (1.98 V), because ct sets the fall rate, and a weaker chg_ct made it worse (2.03 V). A 4.5 um kick capacitor gave 1.96 V and a 2.5 um x_up 1.94 V, too close to the limit. x_up is now 3 um wide, and x follows ct closely enough that the largest pair is sin at the start of the track. The switch bench reads 1.84, 1.79 and 1.93 V at typical, slow_cold and fast_hot and 1.94 V at fast_passives_high. The crowbar at the start of track costs a little boost. The largest on-resistance at fast_hot rose from 207 to 218 Ohm, and the long_track bench's boost at fast_hot fell from 1.54 to 1.47 V. The pedestal bench reads 0.33, 0.53 and 0.44 mV.

Level-shift resistors loading the gates
---------------------------------------
When R_LS was redrawn at 2.85 um to suit the kit's generator (876 um long, 2500 um2), settling at slow_cold read 6.0 mV on the rising step (settle bench). The kit models the poly's capacitance to the substrate as half at each end, so every gate carried 132 fF of its own R_LS on top of about 150 fF from the pair, the replica and the wiring. Rd of 330 kOhm was then far from the value that compensates the divider, and the gate lagged its input while the output slewed. R_LS is now 1.41 um wide (32 fF at the gate), and Rd is 0.35 um wide for the same reason. With only that change the same bench read 0.45 mV.

Divider left uncompensated
--------------------------
Every error referred to the gates (the pair, the fold load, the trim step) is larger at the input by the DC divider that Rd makes, so raising Rd looked like a cheap cut in the untrimmed offset. With Rd at 1 MOhm (a factor of 1.1 in place of 1.6) the rising step at slow_cold overshot by 145 mV and left 14.1 mV at 250 ns (settle bench). While the output slews, g+ relaxes from its capacitive jump with the divider's slow time constant and g- lags vout, so the pair keeps driving the output after it has reached the input. With Cb at 0.5 pF and R_LS at 50 kOhm the same bench read 0.22, 0.06, 0.23, 0.73 and 1.83 mV at slow_cold for Rd of 124, 145, 165, 206 and 290 kOhm. Rd is 155 kOhm (0.11 mV), which leaves the divider at 1.72 (offset_terms bench, typical).

Recovery bench tracking from power-up at the top
------------------------------------------------
With x_up at 3 um, CI read 346.6 mV on the recovery bench at slow_cold on the step from VDD to the bottom of the range, where the single-corner runs before it had read about 1 mV. The buffer was not the cause. On a working deck of the same bench, vout reached 0.1 V within 0.2 us of the step, but vhold had stood at 0.58 V against a vout of 1.68 V for the whole 15 us before it: the bootstrap capacitor was left at 0.65 V, the gate at 1.06 V and ct at 1.31 V, and the thick-oxide drv_p cannot turn on with 0.66 V of boost. The same start as in Boost never built up from power-up at the top; four changes of Cc and Rz and the versions before them read 354 to 364 mV at the same corner. The logic keeps sample low through reset and the search, so the recovery and settle benches now hold until 4 us, as the long_track bench does. The recovery bench then reads 0.43 mV (edge 1) and 0.72 mV (edge -1) at slow_cold, and the settle bench 0.29 and 0.45 mV. A switch that starts to track with no hold before it while the input sits at VDD stays a known limit of the design; buttrack's pins give a controller no way to make that start. With the input at VDD-0.1 V the same start works at slow_cold: the droop bench, whose switch tracks as the supply comes up, holds the top of the range 0.35 mV from the input there.

Returns at the rails with twice the shift current
-------------------------------------------------
To bring the untrimmed offset from 8.0 to 4.7 mV sigma, the level shift now runs at twice the current (Cb 0.5 pF on 50 kOhm). The returns carry twice as much as well, and within 0.1 V of a rail, where their cascoded stacks are in triode, they lose twice as much current to the 1 kOhm source. Without mismatch the offset_cm bench at typical read 3.94 mV after the line (1.79 mV before), with a jump of 3.7 mV between 1.6 V and 1.7 V. Returns twice as wide, which keep their former current density and cascode bias, brought that to 3.32 mV (3.07 to 3.58 mV over 20 samples). Returns four times as wide read 2.09 mV, but their mirror then settled so slowly that the settle bench read 1.07 mV at typical on the rising step, so they were not kept. The row stays missed until the returns hold their current with 0.1 V across them.

Divider detuned by the drawn core
---------------------------------
The first extraction of the drawn core put about 120 fF of wiring on each gate (m4 trunks, m3 tracks and m2 risers to 16 pair, 16 sink and 16 cascode units), against the 20 fF that the schematic had estimated. With Rd still at 155 kOhm, set on the schematic, the settle bench at slow_cold read 1.39 mV on the rising step, and the core bench found the differential gate response 16 to 35 % off its DC value below 20 MHz. The trunks of gp and gn were moved next to quiet ones with 2 um gaps, and the gp and gn tracks of each row are drawn to the same length, which made the coupling symmetric (gp-gn 52 fF down to 10 fF). Rd was then set again on the extracted core: 130, 115, 110, 105 and 100 um of the 0.35 um resistor gave 1.00, 0.67, 0.59, 0.58 and 0.61 mV at slow_cold, and only 100 um (about 103 kOhm) keeps the gate response within 25 % at fast_hot. The DC divider is now 0.48 to 0.49, a factor of 2.06 on every gate-referred error, against 1.72 on the schematic.

Trim step following the bias
----------------------------
The first trim DAC steered units that were a fixed fraction of the PTAT bias between the fold's summing nodes. Its step was the unit over the pair's gm, so it followed the pair's overdrive: 0.344 mV at slow_cold, 0.547 mV at typical and 0.857 mV at fast_hot, with a range of only 11.0 mV at slow_cold. The units now go to the pair's gates, where one unit moved from gn to gp shifts the input by 2 unit R_LS whatever the pair does. The unit is a fixed fraction of the current in R_ref, a res_high_po drawn exactly like one R_LS, so the resistor corner cancels too.

Holding vc across R_ref was not enough, because vc is PTAT (0.47 V at slow_cold, 0.77 V at fast_hot). With R_ref on the 80 um2 core's R_LS the trim bench (no mismatch) read a step of 0.421, 0.527 and 0.679 mV at slow_cold, typical and fast_hot, and a span of 13.5 mV at slow_cold. R_ref is now held at the VBE of a vertical PNP, and a PTAT current of about 0.3 of the bias cell is added in the divider, which cancels the fall of VBE. The same bench now reads a step of 0.515, 0.517 and 0.515 mV and a span of 16.47, 16.55 and 16.48 mV. The units are repeated instances, so their own mismatch is simulated. Over 20 samples at each corner the step lies between 0.489 and 0.544 mV, and the largest step between adjacent codes is 0.674 mV at typical, 0.719 mV at slow_cold and 0.651 mV at fast_hot, each at the major carry (code 31 to 32).

The switches now load the gates. On the settle bench at slow_cold the error at 250 ns is 0.531 mV rising and 0.640 mV falling, against 0.301 and 0.590 mV with the DAC on the summing nodes. The likely cause is that near the top of a rising step the gate is too high for an NMOS switch to stay on at ss and -40 C, so the units' drains catch up afterwards. A cascode on vc behind each bit's switches gave 0.359 and 0.748 mV, so it was not kept. Typical and fast_hot hardly change (0.239 mV at most).

Trimmed offset and the input current
------------------------------------
With the flat step, offset_trimmed (trim bench, 20 samples) reads -0.33 to 0.62 mV at slow_cold, but one sample reaches 1.010 mV at typical and 1.292 mV at fast_hot. That sample sends 0.70 uA out of the input at mid-supply after the trim at typical. The 1 kOhm source turns it into 0.70 mV in normal use, while in cal both inputs sit on vmid and the comparison never sees it. With the source at 0 Ohm the same sample trims to 0.19 mV. Note that the trim's own differential current now reaches the input through R_LS too, 0.12 uA of the 0.70 uA at code 55, and at most 0.17 uA at either end code. The rest is the mismatch between the returns and the level-shift currents, so the row stays open until the regulated returns are built.

Trapezoidal ringing in the trim benches
---------------------------------------
CI's trim and trim_drift runs each lost one sample. In trim_drift (typical, sample 4) vout had rung from one 50 ns step to the next by 0.11 mV for microseconds after the search at -40 C, around a mean of -0.341 mV. The reading 1 us before the end caught one phase of it (-0.290 mV) and the check for a settled offset voided the run. The ringing does not decay and has exactly the period of the step, so it comes from the trapezoidal rule on a stiff node and not from the circuit. Both benches now integrate with Gear's method, and on the same deck sample 4 reads a drift of 0.26 mV. That deck, and those in the next entry, run under the spiceinit that signoff writes. Its ngspice compatibility mode changes the mismatch draws, so only such runs reproduce CI's samples.

Stops missed by the trim benches
--------------------------------
The trim benches stop the transient at each decision of the search to read cmp and alter the trim sources. In CI's trim run (fast_hot, sample 7) the read of bit 4 was lost: the transient ran from 96 us to its end. The time points showed a 50 ns step that ended 0.3 ps short of the 100 us stop. A stop fires only within a few rounding steps of its time, but ngspice went on as if the breakpoint had been reached (its breakpoint handling treats points within 5e-5 of the largest step, 2.5 ps here, as one). The next step went past the stop, and every later stop, on the same 50 ns grid, was missed in the same way. With Gear's method (previous entry) the same sample passed, but the next CI run lost slow_cold sample 17 the same way, 1.7 ps short of its 223 us stop. That time there was no check, so the eight code reads that followed all read the last point and the sample's DAC figures came out as zero. Each stop now has a guard 1 ns before it, a breakpoint that never fires, so the solver comes up to the stop in steps shorter than 1 ns and lands on it. Every reading that makes a figure now checks its time. With the guards, sample 7's deck with the trapezoidal rule and sample 17's deck with Gear's method fire all 37 stops. Sample 7 finds code 26 with a trimmed offset of 0.29 mV. Sample 17 reads a trimmed offset of -0.517 mV, and -13.6 mV at code 0 and 19.5 mV at code 63.

Trim drift over temperature
---------------------------
The trim_drift bench searches at -40 C and reads the offset at 125 C, then the reverse. Without mismatch the offset moves by 0.20 mV. Over 20 samples at typical, 3 move by more than 1 mV (worst 1.35 mV). One of them was trimmed at code 30, where the units on the two gates nearly cancel, and still moved by 1.22 mV, so this is the untrimmed offset's own temperature change and not the trim's. The row stays open. On the circuit as it now stands CI reads 2 of 20 samples above 1 mV: 1.23 mV for sample 7, trimmed at code 27 at -40 C and at code 25 at 125 C, and 1.12 mV for sample 2 (codes 25 and 23). Without mismatch the bench alone now reads 0.148 mV. The changes to the return regulator and the trim reference drew the mismatch samples anew, and CI now reads 1.41 mV for sample 7 (codes 31 and 29) and 1.04 mV for sample 9 (codes 35 and 34), and 0.147 mV without mismatch.

The offset_terms bench, run alone at -40 C and 125 C on the same 20 samples, shows where the drift comes from. The untrimmed offset moves by 0.46 mV on average with a spread of 0.42 mV, and the trimmed drift follows it closely (correlation 0.98). What the DAC adds at the trimmed code is 0.007 mV a code away from code 33, at most 0.2 mV. In the bench's sigma budget of the untrimmed offset, the level-shift resistors' term changes most with temperature, from 0.84 to 0.63 mV sigma, because the shift voltage I_N R_LS falls by a quarter from -40 C to 125 C. The gate sources (1.26 to 1.14 mV), the sink resistors (0.42 to 0.51 mV) and the source resistors (0.14 to 0.20 mV) follow. A trim whose step followed any one of these would leave the others, and the step is held flat for the trim_step and trim_range rows. The levers left are the areas of R_LS and of the degeneration resistors, or a shift current set through a replica res_high_po so that I_N R_LS holds over temperature. Both change the drawn core and the adapter's bias, and neither has been tried.

Regulated returns
-----------------
Each kind of return is now a set of unit devices under their own cascodes, and a replica unit with its cascode is held at inp's voltage by a small folded regulator. Below 0.8 vdd (PMOS) and above 0.2 vdd (NMOS) the regulator holds its replica at that level instead, where the cascodes keep the returns saturated. The runs below are ``signoff sim`` runs of the benches named, without mismatch unless samples are given.

The first cut drove the return gates straight from the regulator, with the replica's drain as the second high-impedance node of the loop. It oscillated, and offset_cm read 213 mV at typical. The regulator now drives the gate of a cascode between the replica's drain and the replica's gate node, so that loop has one high-impedance node, and offset_cm read 0.66 mV at typical.

With plain returns beyond the regulators' levels, the NMOS return carried 18.6 % more than its replica at 1.6 V (drain-induced barrier lowering at L = 1 um), and the follower error bent near the bottom of the range. The returns got their own cascodes and the replica a copy of one, so return and replica see the same voltages at every input. The regulator's mirror also moved by 0.6 V over the range, which put 1.7 mV of offset on the replica at the top, so the mirror is cascoded. offset_cm then read 0.056 mV at typical and 0.043 mV at slow_cold.

The clamp that keeps the replica off vdd while the input sits at a rail limited the replica at the top of the range at fast_hot, because its short lvt device clamped 40 mV lower than its bias diode. offset_cm read 1.80 mV at fast_hot with the top level 1.46 mV off the line. The clamp devices are now 2 um long on their own wells, and fast_hot reads 0.12 mV.

The regulators' loops had 27 degrees at the bottom of the range with 0.45 pF of compensation (returns bench, typical). The mirror pole and the replica node set the margin, so the mirrors were made smaller and the compensation 0.72 pF. The worst margin is now 55.3 degrees (slow_cold, level 0).

Returns of the same finger width but a different total width or finger count do not match in the kit's models. Two NMOS of 2.5 um fingers, one of 8 fingers and one of 2, differed by 20 % at the same bias. Returns and replicas are now repeated instances of one unit.

When the input sits at a rail the regulator saturates. Recovery from VDD to 0.1 V read 29.7 mV at slow_cold and 6.3 mV at typical (recovery bench, edge -1), because the amplifier's output had 1.3 V to slew back while the returns' gate was pulled far from its working level. Each amplifier's output is now stopped about 0.3 V beyond its working range by a device biased from a low-density copy of the regulator's cascode, the replicas run at a half (PMOS) and a quarter (NMOS) of one side's return, and the PMOS regulator's level was raised to 0.8 vdd so its output travels less after a step. A faster amplifier with a strong-inversion pair was tried and dropped, because its target pair then conducts on both inputs well inside the range and the NMOS regulator lost its loop at fast_hot. Recovery now reads 0.035 and 0.11 mV at typical, 0.62 and 0.65 mV at slow_cold, and 0.08 and 0.08 mV at fast_hot (edges 1 and -1).

The row's 20 samples at typical were run once on the design before the last two changes and read 0.18 to 2.96 mV, with two samples above 2 mV. In those two the error at VDD-0.1 V set the figure, from the PMOS regulator's offset (2.5 and 5.1 mV) and from the mismatch between a return unit and its replica, which the triode return turns into 0.5 to 1 uA per mV. The regulator's fold sources were the largest offset term, so they are now four times the area, and the PMOS return units are twice the area. A DC sweep of the follower with the same 20 mismatch seeds, which reproduced the bench's figures for seeds 1, 2, 3 and 18 to 0.001 mV, reads 0.16 to 1.59 mV on the design as it stands. The bench with samples has not been run again on this design.

Supply current over the limit with the trim reference and the regulated returns
-------------------------------------------------------------------------------
With the new trim reference and the regulated returns together, the supply bench at typical read 406.2 uA against 400 uA. R_ref, a single R_LS segment held at VBE, drew 13 uA on its own. R_ref is now four segments in series, fed by 14 cells of 0.23 uA, and four cells feed the divider, so the unit and the step are unchanged. With the driver's diode left at two cells the reference loop oscillated (0.68 to 0.76 V on vbr at typical, in a deck of the DAC and bias_ref alone), because the driver's current had fallen by four. Eight diode cells keep the driver's current, and 1.8 pF on vg, in place of 0.8 pF, stops a smaller ringing at ff, -40 C, 1.7 V that the 200 kOhm of R_ref put inside the loop. The supply bench now reads 395.7 uA, and the trim bench a step of 0.5171, 0.5145 and 0.5153 mV and a span of 16.55, 16.46 and 16.49 mV at typical, slow_cold and fast_hot.

Trimmed offset left by the returns' input current
-------------------------------------------------
With the regulated returns, offset_trimmed at fast_hot read -1.22 to 2.48 mV over 20 samples, 8 of them outside 1 mV (trim bench). The returns and their replicas are small units, so their mismatch leaves a current of about 1 uA sigma on inp at mid-supply, and the 1 kOhm source turns it into offset in normal use. In cal inp sat on vmid through a switch only, so the search never saw that offset. A 1 kOhm res_high_po now sits between vmid and inp's cal switch, so the comparison sees the same drop and the search trims it out. The same bench then read -0.41 to 0.78 mV at fast_hot. The correction holds for the 1 kOhm source of the specification, within the resistor's spread over the corners, and a different source resistance leaves its difference times the input current.

Phase margin at the crossings with the passives low
---------------------------------------------------
The crossings run (make crossings) read 52.7 deg in track at mid-range at ff, 125 C, 1.7 V with the passives low, and 54.6 deg at the bottom of the range at ss, -40 C, 1.7 V with the passives low (loop bench). Both corners have the smallest Cc and Rz. A sweep on the loop bench over these two crossings and the three corners gave a worst margin of 52.7, 53.7 and 54.7 deg for Rz of 11.9, 14 and 16 um with Cc at 18 um, and 55.4 and 57.4 deg for Rz of 11.9 and 16 um with Cc at 19 um. Rz is now 16 um and Cc 19 um, and the settle bench reads 0.29 and 0.48 mV at slow_cold (edges 1 and -1). Cc at 20 um with 14 um of Rz gave 58.9 deg, but on the settle bench at slow_cold the output stood at 0.84 V with the input at the top before the falling step, so the step read 335 mV. That state was not seen with Cc at 18 or 19 um at any corner or crossing run, and its cause was not found.

Settling no longer sensitive to Rd
----------------------------------
The planted fault first chosen for the settling row put Rd back at 150 um, its length before the drawn core, which had read 1.39 mV at slow_cold. With the trim switches on the gates and Cc at 19 um the same fault reads 0.36 mV at slow_cold (settle bench, typical and fast_hot below it), against 0.48 mV with Rd at 100 um, so it no longer fails the row. Rd stays at 100 um, which keeps the core's gate response within 25 % (core_divider row), and the fault was replaced by both Cb drawn at the plan's 1 pF, which reads 20.6 mV at slow_cold.

Trim reference slower than the hold-off
---------------------------------------
The model bench's first block run read the offset at codes 0 and 63 at 48 and 50 us after a supply ramp and found a span of 8.6 mV, against 32.6 mV on the trim bench. The trim DAC's reference loop (1.8 pF on vg, cells of 0.23 uA) takes 60 to 90 us from a supply ramp to reach its full current. With code 0 held from power-up the offset reads 0.76 mV at 40 us, -3.06 mV at 50 us, -15.47 mV at 80 us and -15.55 mV from 100 us at typical, and at slow_cold it settles only near 100 us. The trim bench starts from a DC operating point, so it never saw this. The 64-cycle hold-off ended 33 us after the ramp at 2 MHz, so the first decision was taken with the DAC at a fraction of its current. At code 32 the DAC's share of the offset is 0.57 mV, so that decision could be off by about 0.3 mV, and it is the decision at the major carry, where the largest adjacent step over the samples is 0.76 mV. The hold-off is now 192 cycles (96 us at 2 MHz), and the trim, trim_drift and system benches follow the new timing. The search now starts about 98 us after the ramp, and ready rises about 64 us later than before.

Offset staircase during the trim reference's rise
-------------------------------------------------
The offset_cm bench stepped its 17 levels from 14 to 48 us after the supply ramp, while the trim reference was still coming up, so the offset at code 32 drifted during the staircase, mostly at the top of the range. The staircase then started at 110 us (it now starts from the operating point, see Offset staircase from the operating point). Without mismatch the residual after the line reads 0.031, 0.032 and 0.148 mV at typical, slow_cold and fast_hot (offset_cm bench run alone), against 0.026 and 0.199 mV at slow_cold and fast_hot before.

Comparator threshold swept on the whole circuit
-----------------------------------------------
The model bench first found the nand's threshold with a DC sweep of a second cal_mux placed beside the whole buffer, so each of the 1601 points solved the whole circuit and the deck ran for more than 9 minutes. The sweep is now a deck of its own with cal_mux alone and a kit buffer as its load, which takes 0.4 s and reads 0.757 V at typical.

Loop margin read with the bootstrap empty
-----------------------------------------
The loop bench took its operating point with sample high. An operating point leaves the 400 fF bootstrap capacitor empty, so in track the switch's gate sat near vdd. The switch was off at the top of the range and only weakly on at mid-range, and the 2 pF was not fully in the loop. At ss, -40 C, 1.7 V with the passives low the bench read 62.3 deg in track at mid-range. The bench now takes its first operating point in hold, where the drivers charge ct to vdd and cb to vss, and then tracks into the 2 pF in a 2.2 us transient. A DC source holds the switch's gate at the voltage it then stands above cb for a second operating point and the two ac runs, and the bench prints the switch's on-resistance (1/gds of the switch device). The same crossing now reads 55.23 deg, and typical, slow_cold and fast_hot read 64.68, 64.85 and 61.48 deg, all at mid-range in track. The on-resistance is 113 to 267 Ohm over the corners and crossings, highest at ss, 125 C, 1.7 V at the top of the range. We first put the source across the capacitor. At ff, -40 C, 1.7 V with the input at the top the operating point then left the gate 0.33 V below vout. There cb sits within a threshold of vdd, so x_pass cannot pull x down and the driver latch may rest in its hold state. With the gate held against cb the latch has one state, and at mid-range the two ways read the same 57.58 deg and 117.46 Ohm.

Power-up state with Cc at 20 um
-------------------------------
The state noted under Phase margin at the crossings with the passives low returns on the settle bench as it stood then (commit 05d313d), with sample high from the supply ramp, Cc at 20 um and Rz at 14 um (slow_cold, falling step, 334.87 mV with 0.844 V before the step). The netlists as they now stand give the same figures on that bench. No loop held the amplifier. From 3 us on vout sat at 1.551 V with the input, o1 at 0.694 V, the o1 clamp was off (nd at 9 mV) and both gates sat at 0.512 V. It was vhold that stood at 0.84 V. Without a hold before the track the bootstrap capacitor builds up only through chg_ct and top_in (see Boost never built up from power-up at the top), and at 14.9 us the gate stood only 0.54 V above vhold. The boost creeps up and then snaps through, and vhold reached the input at 22.8 us with Cc at 20 um and at 14.59 us with 19 um, just 0.41 us before the step. While the amplifier comes up, vout falls to 0.08 V at 1.87 us and top_in pulls cb down to about 0.2 V, and the creep starts from there. It is slow and follows small differences in that transient, so a small change of Cc moves the snap by microseconds. The settle bench now holds until 4 us, as the logic does, so the capacitor is charged before the first track. With Cc at 20 um and Rz at 14 um it then reads 0.42 mV at slow_cold on the falling step, with vhold at 1.5506 V before it. With Cc and Rz 15 % below and above their values in all four combinations (make compensation_spread), every step at the three corners reads at most 0.471 mV, and vhold is at the input before every step. The settling_mismatch row reads 0.099 to 0.723 mV over its 10 samples at slow_cold, with vhold 1.539 to 1.560 V before the step. No circuit change was made, because the logic keeps sample low through reset and the search, so no track starts without a hold.

Return regulator margin at the crossings with the passives low
--------------------------------------------------------------
The returns bench, run at the crossings without mismatch, read the PMOS regulator at 48.66 deg at ff, -40 C, 1.7 V with the passives low (fast_cold, bottom of the range) and at 51.27 deg at ss, -40 C, 1.7 V with the passives low (slow_passives_low, bottom). Its 0.72 pF MIM sets the dominant pole, and with the passives low the crossover moves up to 9.7 to 10.5 MHz, where the amplifier's inner nodes have already taken about 40 degrees. The runs below are ``signoff sim`` runs without mismatch, and recovery is the recovery bench at slow_cold (edges 1 and -1).

A MIM of 23 by 23 um read 55.09 deg at fast_cold and 57.22 deg at slow_passives_low, too close to the limit, with recovery at 0.72 and 0.50 mV. At 26 by 26 um it read 59.06 and 60.90 deg, but recovery read 1.08 mV from 0 V and 10.4 mV from VDD, because the output came back from its stop more slowly. A tail of three quarters (xpt 3 um wide) read 59.24 and 60.02 deg with recovery at 0.41 and 0.015 mV, but it took 7 dB off the loop's DC gain at fast_cold and, with a lower gm, raises the offset that the fold sources' mismatch gives, so it was not kept.

The MIM is back at 19 by 19 um with a res_high_po of 0.35 by 10 um (about 11 kOhm) in series, whose zero near 20 MHz returns the phase without slowing the output's recovery. With 6 um of resistor the bench read 61.32 and 64.03 deg. With 10 um the worst PMOS margin over the three corners and the five crossings, at the three levels, is 68.11 deg (fast_cold, bottom), and the worst of both regulators is 62.78 deg (NMOS, fast_hot, mid-range). The gain margin is at least 14.5 dB. Recovery reads 0.388 and 0.660 mV, offset_cm 0.031 mV at typical, and the supply bench 395.68 uA at typical, as before. The settle bench reads 0.28 and 0.47 mV at slow_cold.

Trim reference loop without a margin
------------------------------------
The reference bench breaks the trim DAC's reference loop between vg and the driver's gate and reads its margin by Tian's method. On the DAC as it stood it read 32.0 deg at typical with a crossover of 1.70 MHz, 30.8 deg at fast_cold (2.35 MHz) and at most 43.5 deg at any corner or crossing. The poles at r (R_ref with the pair's gate) and at vbr (the eight diode cells with the 26 gates they drive) lie near 2 MHz, just above the crossover. At ff and 125 C the amplifier had also run out of room, with ot only 0.15 V above vg, so the loop's DC gain fell to 19 dB and R_ref sat 11.3 mV below VBE (fast_hot). The runs below are the reference bench at slow_cold, fast_hot and fast_cold without mismatch.

A low-Vt driver lowered vg by 0.11 V and brought the DC gain at fast_hot to 37.5 dB, but the margin stayed at 29 to 39 deg. A tail (xot) 6 um long instead of 2 um, which carries a third of the current, gave 55.1 to 60.6 deg, and one 12 um long gave 67.5 to 70.5 deg, but the pair's lower VSG brought ot back down towards vg, and fast_hot read 30.3 and 23.5 dB with R_ref 3.3 and 7.4 mV off VBE. A pair 2 um wide instead of 8 um raises its VSG and takes capacitance off r. With the 12 um tail it read 73.0 to 75.2 deg but still 29.2 dB and -5.3 mV at fast_hot, and with the 6 um tail 66.2 to 70.3 deg, 33.1 dB and -2.9 mV. A driver 4 um wide instead of 1 um then lowered vg by another 0.1 V.

The DAC keeps the narrow pair, the 6 um tail and the wide low-Vt driver. The bench reads 62.61 deg at fast_hot as the worst of the three corners and the five crossings (63.77 deg at fast_cold, 64.23 deg at typical), with R_ref within 0.81 mV of VBE at every one of them and at least 43.7 dB of DC gain. The trim bench without mismatch reads a step of 0.5175, 0.5149 and 0.5200 mV and a span of 16.56, 16.48 and 16.64 mV at typical, slow_cold and fast_hot. The step at fast_hot rose by 0.9 %, likely because R_ref is now held at VBE there instead of 11 mV below it. The supply bench reads 394.93 uA (0.75 uA less than before). In a deck of bias_ref and the DAC alone at slow_cold, the units reach 99 % of their final current 93.4 us after a 1 us supply ramp, against 92.2 us before the change.

Follower margin at the crossings with the switch on
---------------------------------------------------
With the switch really on, the loop bench read 55.23 deg in track at mid-range at ss, -40 C, 1.7 V with the passives low (slow_passives_low), the corner with the smallest Cc and Rz, and 56.65 deg at ff, 125 C, 1.7 V (fast_hot_low). That meets the row by a quarter of a degree, so Cc and Rz were set again on the loop bench at slow_passives_low (track, mid-range, without mismatch) and the settle bench at slow_cold. Cc at 20 um on 16 um of Rz read 58.09 deg, Cc at 19 um on 19 um of Rz 56.79 deg, Cc at 21 um on 16 um of Rz 60.67 deg (settle 0.351 and 0.346 mV at slow_cold, edges 1 and -1), and Cc at 20 um on 18 um of Rz 59.18 deg (settle 0.318 and 0.410 mV). We kept 20 um on 18 um, the smaller capacitor of the two that clear the crossing by 4 deg. Over the three corners and the five crossings its worst margin in track is now 59.18 deg (slow_passives_low), then 60.38 deg (fast_hot_low) and 61.56 deg (fast_cold), and the settle bench reads 0.004 and 0.060 mV at typical and 0.018 and 0.032 mV at fast_hot. The planted Miller fault now halves the 20 um side. On these values CI's settling_mismatch row reads 0.092 to 0.769 mV over its 10 samples at slow_cold (commit a8307d8), and ``make compensation_spread`` at most 0.483 mV with Cc and Rz 15 % off.

Loads on the sample chain at its old drive
------------------------------------------
The first try at the sample chain's kicks put 35 fF on sd, sb2 and sd2 and left inv2 to inv4 at minimum size. On a working deck of the switch bench at fast_hot, which prints each device's largest voltage, those nodes then rose only 4 to 9 mV above vdd instead of up to 27 mV. The chain was slower, though, and cb rose 82 mV above vdd at the start of hold at the top of the range, so chg_cb read 1.982 V. With another 55 fF on sin the chain was later still, cb rose 59 mV above vdd (1.959 V) and the bench's pedestal variation went from 0.50 to 1.35 mV. Both were dropped.

Slower edge into inv1
---------------------
55 fF on sin behind the old 9 kOhm resistor removed the 31 mV kick on sin and brought the switch bench at fast_hot to 1.9215 V (working deck). sin then crossed mid-supply 0.34 ns later, the gate fell in 0.142 ns instead of 0.125 ns, and the bench's pedestal variation rose to 1.20 mV. Two 1.5 kOhm sections with 20 fF between them and 44 fF on sin cut the kick on sb from 18 to 13 mV, but they were slower as well (1.9219 V, with a pedestal variation of 0.65 mV). Both were dropped, because the pedestal depends on the shape of the sample edge. Later, on the chain as kept, a diode-connected NMOS from sin to sample was placed beside a 1.5 kOhm resistor and 300 fF, so that only the rising edge was slow. The kick on sb at the start of track fell to 6 mV, but near vss sin then fell slowly at the start of hold, x lifted sb 14 mV above vdd there, and the bench read 1.9138 V with a pedestal variation of 1.17 mV. With 130 fF and a 2 um device it read 1.9133 V and 0.68 mV against 1.918 V and 0.51 mV. Both were dropped.

Wider drivers under heavier loads
---------------------------------
We then widened the devices that switch at the start of hold (inv2n, inv3p and inv4n) and loaded sd, sb2 and sd2 harder. At three times the width with 20 fF the kicks were still 12 to 16 mV (switch bench, fast_hot, working deck). With 75 fF they were 5 to 6 mV, but cb rose 59 mV above vdd (1.9595 V), and with a larger bottom plate capacitor still 27 mV. The cause is keep, which drains the gate into sd. While sd falls slowly at first, that charge goes through drv_n into cb instead. With inv2n at four times the width and 55 fF on every node the switch bench read 1.916 V and the track-start bench 1.9098 V at fast_hot, but at fast_passives_high drv_n reached 1.9355 V from x to the gate at the start of hold. sd fell sooner, keep and drv_n pulled the gate, cb and ct down faster than x could follow, and x stood 0.37 V above ct. On the switch bench at fast_hot sd crossed mid-supply 0.40 ns after the sample edge, against 0.51 ns on the old chain and 0.44 ns on the chain as kept. These sizes were dropped.

Larger capacitor on mid
-----------------------
55 fF in place of 20 fF on mid halved its kick at the start of track (24 to 12 mV), but it cost boost. At fast_hot the switch bench read the gate at 2.416 V against 2.486 V at mid-range and an on-resistance of 222.8 Ohm against 211.1 Ohm. x stays tied to the slower mid at the start of track while drv_p and drv_n conduct together. This was dropped, and mid_p at l=0.15 holds mid just as well without the cost.

Other device changes in the chain
---------------------------------
Three single changes were tried on an earlier form of the chain below, with the short resistor of the next entry, and dropped (working decks at fast_hot). An lvt inv1n cut the kick on sb from 16 to 14 mV, but the gate was kicked 17 mV below vss at the start of track and chg_ct read 1.9171 V. An lvt inv2n at minimum width made sd later, and cb rose 37 mV above vdd (1.9369 V). An inv2p of 1.68 um raised the kick on sd to 19 mV (track-start bench 1.9187 V), which showed that the gate-drain charge of inv2p sets that kick. inv2p is now 0.42 um, and the kick on sd fell from 14 to 10 mV. On the chain as kept, an inv1n of 2 um in place of 4 um, or 20 fF on sb, moved the kick on sb by 1 mV only (1.9170 and 1.9173 V against 1.9180 V on the switch bench), so the slope of sin sets it. Both were dropped.

Short resistor into inv1 raised the pedestal
--------------------------------------------
A sixth of the old resistor (L=1.65) with 90 fF on sin kept the edge of the switch bench's driver, but the whole circuit's sample line comes from a kit buffer, whose own output resistance then dominates the edge into inv1. With the chain below and inv2p at 0.84 um, the pedestal bench read 0.713 mV at fast_hot against 0.518 mV before (0.353, 0.590 and 0.866 mV at typical, slow_cold and slow_passives_low), while the device figures read 1.9161 V on the switch bench and 1.9139 V on the track-start bench at fast_hot. The same resistor change on the old chain read 0.697 mV at fast_hot on a working deck of the pedestal bench. A third of the old resistor (L=3.3) with 44 fF reads 0.588 mV and was kept.

Kicks on the sample chain at fast_hot
-------------------------------------
At fast_hot the supply is 1.9 V, so every millivolt that a node of the sample chain is kicked above vdd or below vss counts against the 1.95 V of a 1.8 V device. The switch bench read 1.931 V there, set by sin, which cb lifts by 31 mV through mid_n at the start of track. The track-start bench read 1.9253 V, set by sd, which sb lifts by 25 mV through inv2 at the start of hold. sb, sb2, sd2 and mid were kicked by 13 to 24 mV. The resistor into inv1 is now a third as long with 44 fF on sin. sd carries 20 fF and sb2 and sd2 55 fF each, inv2n, inv3p and inv4n are two, three and three times wider so that the start of hold keeps its timing, inv2p is minimum width, mid_p is 0.15 um long, and the bottom plate capacitor is 130 fF. The switch bench now reads 1.918 V and the track-start bench 1.9096 V at fast_hot, and 1.9139 V and 1.9105 V at fast_passives_high, where they read 1.9375 V and 1.925 V before. What is left is 7 to 18 mV of kick spread over sb, sin, mid and sd, with the largest on sb from the switch bench's 0.1 ns sample edge. The pedestal bench reads 0.326, 0.522 and 0.588 mV at typical, slow_cold and fast_hot and 0.806 mV at slow_passives_low, against 0.384, 0.582, 0.518 and 0.927 mV before. The track-start, long-track and settle rows keep their figures within 0.004 mV, the boost after the long track is 4 to 8 mV lower (1.458 V at slow_cold), and the supply bench reads 396.38 uA at typical against 396.15 uA. None of the changes tried brought either figure to 1.90 V.

Input current at the top of the range under mismatch
----------------------------------------------------
At fast_hot with mismatch the follower error after the line reached 2.32 and 2.12 mV in samples 85 and 62 of 100 (offset_cm bench run alone), while samples 1 to 20 read at most 1.38 mV, so the row's 20 samples had not shown it. In both samples the error is flat within about 0.5 mV up to 1.6 V and then rises over the top 0.2 V. A working deck of the bench that saved the inner nodes put most of that rise in the current that the source delivers into vin, which fell from +1.60 to -0.02 uA between 1.62 and 1.80 V in sample 85 (from +0.90 to -0.81 uA in sample 62), against 0.14 uA without mismatch. Through the 1 kOhm source and the mux's switch that is about 1.7 mV, and the amplifier itself adds 0.2 mV after the line.

At VDD-0.1 V the PMOS returns carry I_N, 46 uA a side at fast_hot, where R_LS is at its low corner, with 0.08 V across the return and 0.02 V across its cascode. In triode their current moves with the drain voltage, so an offset Vos of the return regulator changes it by about I_N Vos / 0.1 V. In the two samples the regulator held the replica 3.4 and 3.6 mV above inp at the top, against 0.0 mV without mismatch. Resizing one group at a time showed that the fold loads give the largest share of that offset and the pair and the mirror about 1 mV each. A second part comes from the return units against their replica units. Their mismatch shifts the current by 2 dVT/Vov while they are saturated and by about dVT/(VSG-VT) in triode, so the current error changes as they enter triode. In sample 39 of the third attempt below the regulator was only 0.65 mV off at the top, yet the input current still moved by 1 uA over the top 0.2 V. Both parts scale with I_N.

We tried three changes to the PMOS return regulator and one to the mux, each with the returns or loop bench at the corners and the offset_cm bench at fast_hot (``signoff sim``).

1. Four times the area of the regulator's pair (40 by 4 um), fold loads (64 by 4 um) and mirror (8 by 4 um), each at the same W/L. The replica's offset at the top fell to 1.56 and 1.73 mV in samples 85 and 62, and the error to 1.61 and 1.39 mV. The regulator's margin, however, fell from 76.4 to 37.4 deg at slow_cold (bottom of the range), and recovery from VDD read 5.96 mV there. The loads alone read 55.1 deg, the loads and the pair 49.6 deg (error 1.78 mV in sample 85), and the pair alone 67.6 deg with little gain in offset. The fold node and the mirror node are the regulator's non-dominant poles, and their capacitance grows with the area.
2. Fold loads made as copies of a gate-source unit on vbd (8 by 4 um on 0.3 V of res_high_po), which cuts their transconductance by about three, with the fold cascodes on vcp. The margins rose to at least 84.8 deg, but at fast_hot vcp puts the fold nodes below the pair's sources at the top of the range. The regulator's DC gain there fell from 41.6 to 27.4 dB, and the replica sat 1.17 mV below inp without mismatch.
3. The same loads with the fold cascodes on vbd. The margins were at least 83.7 deg, but at fast_hot the pair kept only 0.126 V at the top, the DC gain there was 36.4 dB and the replica sat 0.31 mV below inp without mismatch. Over 100 samples at fast_hot the error read at most 2.13 mV (sample 71), with 2 samples above 2 mV, and 0.274 mV without mismatch. The two added resistors give the samples new draws, so these samples are not those of the first two runs.

4. A copy of the cal path's 1 kOhm in series with inn, behind its switch, so that the current error common to both inputs would cancel instead of showing through the source. Without mismatch the bench read 0.112 mV at fast_hot and the follower's worst margin fell only from 65.3 to 63.8 deg, but over 100 samples 27 read above 2 mV, up to 6.40 mV (sample 8). The bench runs at code 32, where the untrimmed offset puts inn up to 15 mV away from inp. inn's returns then have a different drain voltage from inp's, and in triode at the top their current differs by several microamps, which now flows through the new resistor.

A larger regulator tail (8 uA on the same 5 uA fold loads) was also tried on samples 85 and 62, to raise the pair's transconductance against the loads and the mirror. A fully steered pair then takes more than a load gives, the fold collapses and the regulator loses the replica (10 mV after the line).

None of these was kept. A working deck with the regulator's amplifier replaced by an ideal transconductor, without offset, then read the four worst samples of the first run (85, 62, 53 and 45) at 1.05, 0.77, 0.42 and 1.64 mV, so the regulator's offset was most of the tail.

The fix takes the offset's effect down where it arises, in the current that the triode returns carry, and leaves the regulator's amplifier as it was.

- Each replica passes one 1.25 uA unit less per return unit, so every side's PMOS returns carry I_N less 5 uA and its NMOS returns I_P less 5 uA. The PMOS unit into gpr is mirrored from an nbn copy that matches the NMOS unit out of gnr, so what the returns give inp still equals what R_LS takes. The supply current falls by 9 uA.
- With less current in the replica, the clamp device xprk took part of it at VDD-0.1 V at fast_hot, and the regulator lost its gain there. In sample 3 of the run below the replica then fell from 0.7 to 2.7 mV below inp between the last two levels. The clamp's resistor is now about 14 kOhm instead of 20 kOhm.
- The returns leave a current of up to about 2.5 uA on inp that is constant over the range. The mux gate that it flows through changes its resistance from about 85 to 270 Ohm over the range at fast_hot, which bent the error by up to 0.6 mV. The mux gates are now twice as wide, on both inputs.

Over 100 samples at fast_hot the returns change alone read at most 1.77 mV, and the four worst samples read 1.34 to 1.57 mV with the wide gates. A larger regulator (twice the current, four times the pair, twice the loads and mirror, twice Cc) brought the tail down as well, but it overshot on recovery from VDD (5.1 mV at typical) and was not kept, and four times the pair alone took off only about 0.1 mV. In CI's run of commit 6110c0e the offset_cm rows read at most 1.57 mV over 60 samples at the three corners and over the 62 samples at fast_hot, and 0.176 mV without mismatch at fast_hot. Recovery reads at most 0.61 mV, the return regulators at least 62.7 deg, and the supply 386.4 uA.

Offset staircase from the operating point
-----------------------------------------
The offset_cm bench read 17 levels after waiting 110 us for the trim reference, so only two levels fell in the top 0.2 V, and one sample took about 40 s. It now starts from the operating point at full supply, where the trim reference already has its current, holds for 1 us so that the bootstrap capacitor charges, and then tracks through 86 levels of at most 20 mV, 0.5 us each. On samples 1 and 2 at fast_hot the new bench, interpolated to the old levels, read within 0.002 mV of the old one at each of them. On sample 62 a reading 0.08 us later than the bench's own changed no level by more than 0.007 mV, while a dwell of 0.4 us moved the result by 0.03 mV. The staircase is a PWL source typed out by a script, whose corners are breakpoints, so the transient may take steps of up to 100 ns on each level. A source without breakpoints needed steps of 20 ns, since at 50 ns it moved levels by up to 0.14 mV. The PWL source at 100 ns reads within 0.04 mV of that one, and a sample takes about 17 s.
