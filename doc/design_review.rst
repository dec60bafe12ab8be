Design review
=============

The architecture (buttrack architecture) was reviewed before any circuit was drawn, and a second reading of it against the specification added four more cases. Each row below gives the failing case, its severity, the fix in the circuit or logic, the run that covers it, and that run's figure at the typical corner, or the reason the case is still open. Figures are transistor simulations of the whole circuit with the input core extracted from its drawn layout and the other blocks as schematics with estimated wire loads (the switch and startup benches simulate the sampling switch and the reference alone, as schematics), from CI's ``signoff run signoff/buttrack.toml`` on a clean clone of main at commit 6110c0e (26 December 2026) unless another bench or run is named. That run met every row but trim_drift, which is pending, and the two whole-circuit rows, whose system bench timed out after 20 minutes under CI's full load, so it read SIGNOFF FAIL; the system bench now has 45 minutes, and its figures here are from that bench run alone at typical (``make BENCH CORNER=...`` runs it alone). Figures of the model bench are the real-number model's, with parameters from that bench's transistor runs at the same corner, and those of the logic and flow benches are Icarus and the routed logic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 25 18 15

   * - id
     - failing case
     - severity
     - fix
     - run that covers it
     - figure at typical
   * - R1
     - An open-loop adapter leaves a hinge in the offset over the common mode and starves the tail at slow_cold.
     - breaks offset_cm, settling and function
     - The adapter is a common-mode loop that senses the gates and holds them near vc.
     - offset_cm at every corner, settle at slow_cold, tail VSD from the adapter bench
     - tail keeps 0.40 V at slow_cold at the top of the range; offset_cm 0.18 to 1.47 mV over 20 samples a corner (1.47 mV at slow_cold); settle 0.43 mV at slow_cold
   * - R2
     - The level-shift sinks were missing from the mismatch budget.
     - breaks offset_cm and offset_trimmed
     - The sinks carry current over the whole range (at least 9.7 uA at the bottom, at slow_cold) and are two 80 um2 units a side on 15 kOhm. The offset_terms bench prints each term's share of the offset at the input.
     - offset_cm with 20 samples, adapter bench, offset_terms bench
     - sinks carry 14.0 uA at the bottom (9.7 uA at slow_cold); untrimmed 4.91 mV sigma (30 samples), and offset_trimmed is met (-0.75 to 0.61 mV over 60 samples)
   * - R3
     - The pole of R_LS and the gate capacitance sits inside the loop.
     - breaks phase_margin at fast_hot
     - Cb across each R_LS.
     - loop at every corner, settle residual at 250 ns
     - phase margin 68.7 deg at least with the switch on (65.1 deg worst, fast_hot, in track at mid-range); settle residual 0.064 mV
   * - R4
     - The trim step follows the tail's overdrive, and steering doubles the unit.
     - shrinks the trim range at slow_cold
     - Units of about 5 nA steered between the pair's gates, each a fixed fraction of the current that VBE plus a PTAT term drive through an R_ref drawn like one R_LS. The trim bench prints step, span and the largest step between adjacent codes at every corner.
     - trim bench
     - step 0.5164 mV, span 16.52 mV (slow_cold 0.5124 mV and 16.40 mV, fast_hot 0.5191 mV and 16.61 mV); largest adjacent step 0.678 mV over 30 samples (0.632 mV over 20 samples at slow_cold)
   * - R5
     - 32 cycles a decision from a rail leave a dead zone of 0.3 to 0.75 mV.
     - breaks offset_trimmed in the real sequence
     - Each decision follows for 8 cycles and compares for 40, at 2 MHz at most.
     - trim bench with the logic's timing, system bench
     - trimmed offset -0.60 to 0.41 mV over 20 samples; system 0.136 mV (system bench alone)
   * - R6
     - Return sources starve within 0.1 V of a rail.
     - hook of up to 1.3 mV in offset_cm
     - Returns injected on the core side of every switch, unit devices under their own cascodes, with a replica unit held at inp's voltage by a regulator.
     - offset_cm and offset_cm_corners, recovery bench
     - offset_cm 0.10 to 1.57 mV over 20 samples a corner (1.57 mV at fast_hot); without mismatch 0.027 mV at slow_cold and 0.176 mV at fast_hot (offset_cm_corners); recovery 0.052 and 0.105 mV
   * - R7
     - Power-up and the end of the search leave random or unsettled state.
     - wrong first sample, ready with no search
     - Reset while en or bias_ok is low, a hold-off (now 192 cycles, finding M1), ready 4 cycles after the loop closes, switch closed first on the next rising trk.
     - system bench (supply ramp with en high, first sample after ready), logic bench
     - ready 244.25 us after the ramp, code 30
   * - R8
     - The R_LS and Cb doublet holds 1 to 2 mV at 250 ns at slow_cold.
     - breaks settling, function and model_match
     - Rd between the gates makes each side a compensated divider.
     - settle at slow_cold
     - settle at slow_cold 0.310 mV rising, 0.426 mV falling
   * - R9
     - The adapter loop's mirror pole sits at 6.5 to 9.5 MHz.
     - breaks adapter_margin
     - The sinks are driven from an undegenerated diode.
     - adapter bench at every corner and level
     - adapter margin 62.4 deg at mid-range, the worst of the corners (62.8 deg at slow_cold, 63.8 deg at fast_hot)
   * - R10
     - A full-scale step drives a gate beyond a rail, over the 1.95 V rating of 1.8 V devices.
     - device rating
     - Pair and replica wells on their common source, cascoded gate sources. In the booster, thick-oxide devices wherever x meets ct, the gate or a rail. The settle bench prints the largest voltage across the input core's devices, and the switch bench that across the booster's 1.8 V and thick-oxide devices, held to 1.95 V and 5.5 V by rows of the project's own.
     - settle bench, ``benches/switch.sp`` for the booster
     - input core 1.71 V, at most 1.72 V at fast_hot (own row input_device_voltage, met); the booster's 1.8 V devices 1.84 V, at most 1.93 V at fast_hot, and its thick-oxide devices 1.99 V (own rows booster_device_voltage and booster_thick_device_voltage, met)
   * - R11
     - A start edge during reset or the hold-off is lost, and ready never rises.
     - breaks function for a start tied high
     - Reset sets the pending-search flag, so each release of reset runs one search after the hold-off.
     - system bench with start raised together with en
     - ready rises with start tied to en at every corner
   * - R12
     - The return regulators' offset turns into current in a device in triode.
     - hooks of 0.3 to 0.8 mV at the ends of offset_cm
     - Fold sources of four times the area and repeated return units; the replica and its regulator see the same mismatch budget as the row.
     - offset_cm with 20 samples at both ends
     - 0.18 to 1.47 mV over 20 samples a corner (1.47 mV at slow_cold) (offset_cm, met); 2.12 mV, 1 of 62 samples at fast_hot above 2 mV (offset_cm_fast_hot, pending, finding N1)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 25 18 15

   * - case
     - failing case
     - severity
     - fix
     - run that covers it
     - figure at typical
   * - S1
     - The trim step follows the pair's overdrive, so the range misses the specification at the corners, and a trim made cold drifts when the part warms up.
     - breaks offset_trimmed over temperature
     - Fixed with F3 below: the units are steered between the pair's gates and set from VBE plus a PTAT correction. The case is kept as two rows of the project's own, trim_step and trim_range, and the drift as trim_drift.
     - trim bench step and range at every corner
     - step 0.5124 / 0.5164 / 0.5191 mV and span 16.40 / 16.52 / 16.61 mV at slow_cold / typical / fast_hot (own rows trim_step and trim_range, met); trim_drift 1.32 mV worst over 20 samples, 1 above 1 mV, pending
   * - S2
     - On a falling step the NMOS sink conducts in reverse and leaves a slow tail set by R_LS Cb.
     - breaks settling
     - R_LS Cb of 25 ns (first 0.25 pF on 100 kOhm, now 0.5 pF on 50 kOhm, F1), and Rd (0.35 by 100 um) compensating the divider.
     - settle bench, falling edge
     - falling step 0.064 mV at 250 ns, 0.426 mV at slow_cold (4.9 mV at typical with the first 60 ns Cb network)
   * - S3
     - A start pulse that ends before bias_ok rises is lost.
     - ready never rises
     - Reset sets the pending-search flag, so the search runs without any start edge.
     - system bench with start tied high, logic bench case start_before_bias_ok
     - ready at 244.25 us with no start edge after reset; the logic bench's case passes
   * - S4
     - The return regulators have no stability bench and no settling budget.
     - possible ringing at the ends of the range
     - Compensated regulators whose outputs are stopped near their working range while the input sits at a rail.
     - returns bench (row return_margin) and recovery bench (row recovery) at every corner
     - return margin 67.2 deg at mid-range (62.7 deg worst, fast_hot, 63.0 deg over the crossings); recovery 0.052 and 0.105 mV

Review of the first circuit
---------------------------

The first whole circuit was reviewed as a netlist and as waveforms at the three corners and at five crossings. Each row gives the finding, its severity, the fix, the run that shows it and that run's figure at the worst corner. CI means ``signoff run signoff/buttrack.toml`` on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 5 22 12 27 16 18

   * - id
     - failing case
     - severity
     - fix
     - run that shows it
     - figure at the worst corner
   * - F1
     - Untrimmed offset of 8.0 mV sigma against a +/-16 mV trim, mostly the 20 um2 pair times the Rd divider, and the fold's PMOS load.
     - breaks offset_trimmed
     - The pair is 80 um2 a side. For a fixed R_LS Cb the pair's term falls only as the square root of the shift current, so R_LS was halved (50 kOhm), Cb halved (0.5 pF) and the shift current doubled, which the 400 uA row just allows. The fold load is longer, degenerated and cascoded, and every offset term has its own line on the offset_terms bench. The divider grew to 2.06 with the drawn gate capacitance, which is what keeps the spread above the 3 mV stretch target.
     - offset_terms bench at every corner, trim bench (untrimmed sigma)
     - 4.91 mV sigma at typical (30 samples, stretch row offset_sigma, missed), 4.98 and 4.91 mV sigma at slow_cold and fast_hot (20 samples, untrimmed readings of the trim bench); every sample trims to within 1 mV (worst 0.75 mV, slow_cold)
   * - F2
     - No headroom for more degeneration in the adapter at slow_cold, and the gate sources at their edge at ff, 125 C, 1.7 V.
     - breaks offset_cm and settling near the top of the range
     - Area in place of degeneration: sinks of two 80 um2 units a side on 15 kOhm, gate sources of four units a side. The adapter bench prints the mirror node, the sink current and the tail, gate-source, cascode and sink voltages.
     - adapter bench at every corner and at the crossings, level 1
     - at the top of the range at slow_cold the mirror node is at 1.00 V, the sinks carry 31.9 uA, the tail keeps 0.40 V, the gate sources 0.16 V and the sinks 0.26 V; at fast_hot the gate sources keep 0.28 V; adapter margin at least 62.4 deg over the corners (typical, mid-range) and 57.8 deg over the crossings (commit a8307d8)
   * - F3
     - Trim step 0.34 to 0.86 mV and range 11 to 27 mV over the corners, drift from cold to hot, and the DAC's mismatch not simulated (m=).
     - breaks trim_step, trim_range and offset_trimmed
     - Units steered between the pair's gates from VBE plus a PTAT correction across four R_LS segments, repeated unit instances, and a 1 kOhm resistor in the cal path so that the search sees the returns' input current as the signal does.
     - trim bench at every corner (step, span, largest adjacent step), trim_drift bench
     - step 0.5164 / 0.5124 / 0.5191 mV and span 16.52 / 16.40 / 16.61 mV at typical / slow_cold / fast_hot; largest step between adjacent codes 0.678 mV (1.31 steps, typical, 30 samples); trim_drift 1.32 mV worst, 1 of 20 samples above 1 mV, listed in signoff/pending
   * - F4
     - The first stage leaves saturation while the output slews at slow_cold, so the output overshoots by 140 mV and 0.85 mV is left at 250 ns.
     - breaks settling and function at slow_cold
     - A small copy of the output device watches o1 and feeds the fold cascode while the output device is nearly off, so o1 and the summing nodes stay up.
     - settle bench at slow_cold, both edges, with the lowest summing-node and o1 voltages
     - at slow_cold 0.310 mV rising and 0.426 mV falling at 250 ns; o1 stays at or above 0.56 V and the summing nodes at or above 0.15 V (0.20 V on the rising step); overshoot 1.1 mV; function 0.136 / 0.606 / 0.355 mV at typical / slow_cold / fast_hot (CI run of commit 71ff8df)
   * - F5
     - Loop gain of 46 and 48 dB at the ends of the range at fast_hot, so offset_cm read 4.0 to 4.7 mV there.
     - breaks offset_cm at fast_hot
     - Cascoded, degenerated fold load and an output stage wide enough to stay near saturation 0.1 V from a rail. A row of our own, offset_cm_corners, judges offset_cm at slow_cold and fast_hot without mismatch.
     - loop bench (DC gain at both ends), offset_cm bench
     - DC gain at 0.1 V and VDD-0.1 V with the switch on: 59.7 and 58.0 dB at fast_hot, 78.1 and 75.4 dB at slow_cold (82.3 and 80.6 dB at mid-range); offset_cm_corners 0.176 mV at fast_hot and 0.027 mV at slow_cold
   * - F6
     - Cascoded mirror returns leave saturation at the ends of the range, and regulated returns could wind up at a rail.
     - breaks offset_cm; slow recovery from a rail
     - Regulated returns from unit devices, with a clamped replica and stopped regulator outputs. The returns bench measures each regulator's loop (row return_margin), and the recovery bench steps from a rail through 1 kOhm (row recovery).
     - offset_cm with 20 samples, returns and recovery benches at every corner
     - return_margin 62.7 deg worst (fast_hot, mid-range); recovery 0.61 mV worst (slow_cold, VDD to 0.1 V) and 0.52 mV from 0 V to VDD-0.1 V; offset_cm 0.10 to 1.57 mV over 20 samples a corner (1.57 mV at fast_hot)
   * - F7
     - A booster device sees 2.07 V, the pedestal varies by 1.67 mV at fast_hot, and the boost decays in a long track at the top of the range.
     - device rating, breaks pedestal and the held value
     - Thick-oxide devices where the booster's nodes move by VDD against each other, a slowed sample edge, a bottom-plate capacitor and compensation devices sized with the buffer in front, and a long recharge device.
     - switch, pedestal and long_track benches at every corner, switch bench at the crossings
     - 1.8 V devices 1.83 / 1.79 / 1.92 V at typical / slow_cold / fast_hot (1.91 V at fast_passives_high, crossings); thick-oxide devices 1.98 V at most; pedestal 0.33 / 0.56 / 0.57 mV; long track 0.567 mV and a boost of 1.46 V worst (slow_cold, first track after power-up)
   * - F8
     - Resistors at widths that the kit's generators cannot draw.
     - the core cannot be drawn
     - Every res_high_po is one of the kit's five widths and carries that device's name, in every block.
     - ``signoff run signoff/input_core.toml`` (DRC and LVS of the drawn core)
     - DRC and LVS pass; 36 devices and 14 ports match, 1393 fF of wiring extracted; the planted rls_crossed fault is caught by LVS
   * - F9
     - Output noise of 0.53 to 0.78 mV rms against the plan's 0.27 mV.
     - erodes the SNDR margin
     - Kept in view while the offset was cut. The noise bench runs .noise at vout in track at mid-range and prints each block's share and the kT/C of the hold capacitor.
     - noise bench (``make noise CORNER=...``), outside CI
     - 0.59 mV rms at typical, 0.51 mV at slow_cold, 0.68 mV at fast_hot (gain stage 50 to 62 % of the power, input core 26 to 41 %), kT/C 0.04 to 0.05 mV (noise bench at the three corners on commit a8307d8); SNDR 57.50 dB at worst (fast_hot) on the model bench
   * - L1
     - A 100 ns start between clock edges is missed, and a track already high as ready rises converts a vhold that was never tracked.
     - breaks function for some controllers
     - The rising edge of start sets a request flop of its own, which the clk domain clears once its synchronised copy is high, so a start pulse of any width is acted on. ready low clears the switch's arming flop, so after every search, and not only after reset, the switch first closes on a rising trk that comes after ready (Start capture and the first sample, below).
     - logic bench (rows logic_bench and logic_reset), system bench
     - logic bench 0 failures over 287 checks, 0 unknown outputs; system 0.136 mV, ready at 244.25 us, code 30 (system bench alone)

Review of the changed architecture
----------------------------------

The architecture as built (buttrack architecture as built) was given, with the specification and nothing else, to a reviewer who had not seen the design. Its findings are below, each with what the existing runs show.

.. list-table::
   :header-rows: 1
   :widths: 5 27 12 28 28

   * - id
     - failing case
     - severity
     - run that shows it
     - answer
   * - V1
     - Each return's replica is limited at 0.8 VDD or 0.2 VDD, where the return runs out of headroom, so a loss of a few percent of the 44 uA return near a rail leaves an error that the line does not remove.
     - breaks offset_cm
     - offset_cm with 20 samples, offset_cm_corners
     - Without mismatch offset_cm_corners reads 0.166 mV at fast_hot and 0.034 mV at slow_cold. With mismatch the loss does show at fast_hot (finding N1).
   * - V2
     - At VDD-0.1 V and 1.9 V the level-shift sinks carry about 44 uA with their drains near vc.
     - erodes a margin
     - adapter bench at level 1, which prints the sinks' VDS, at every corner and crossing
     - At VDD-0.1 V the sinks carry 50.5 uA with 0.34 V across them at fast_hot and 31.9 uA with 0.26 V at slow_cold; the lowest over the crossings is 0.15 V. The adapter's margin stays at 62.4 deg or more over the corners and 57.8 deg over the crossings (commit a8307d8). The sinks remain the adapter's tightest devices.
   * - V3
     - Rd over R_LS and Cg over Cb drift apart at a corner and leave a doublet inside the loop.
     - erodes settling and model_match
     - core_divider row on the extracted core (flatness of the gate response at three levels), settle at every corner and crossing
     - core_divider 23.9 % worst against 25 % (fast_hot, bottom of the range) on the extracted core; settling 0.43 mV worst (slow_cold, falling) with the extracted core in the whole circuit.
   * - V4
     - The trim reference starts late or not at all at power-up, so the search runs on a reference still settling.
     - breaks offset_trimmed if it happens
     - system bench at every corner (power-up with the logic, then steps), trim bench
     - The system bench did not show it, but the model bench's block run from a supply ramp did: the DAC's reference takes 60 to 90 us to reach its full current, while the search began 33 us after the ramp. The hold-off is now 192 cycles (finding M1 below). The bias reference itself is within 5 % of its current 0.49 us after the supply at worst (startup, slow_cold, 1 us ramp).
   * - V5
     - The search trims on the mid-supply divider but the signal comes through the 1 kOhm source, so the returns' input current and the search's residual add up near 1 mV.
     - erodes offset_trimmed
     - trim bench with 20 samples at every corner
     - Found on the same runs before this review: the cal path now has its own 1 kOhm in front of inp. offset_trimmed reads -0.75 to 0.61 mV over 20 samples at each corner (worst 0.75 mV, slow_cold).
   * - V6
     - The supply current rises by about 45 uA from mid-supply to the top of the range.
     - erodes the 400 uA row
     - supply bench, which averages over the 1 MS/s cycle of the row; a sweep of the input was not run
     - The supply bench holds the input at VDD-0.1 V, where the adapter carries the most, and reads 386.4 uA at typical against 400 uA, averaged over whole cycles once the trim DAC's unit line has settled. The margin is 3.4 %.
   * - V7
     - Adapter current noise through R_LS, doubled by the divider, at 125 C.
     - erodes SNDR
     - noise bench
     - 0.68 mV rms at fast_hot, of which the input core is 41 % and the gain stage 50 %; with the model's own .noise run (0.672 mV held at fast_hot) the SNDR reads 57.50 dB against 52 dB (model bench)
   * - V8
     - Droop with the input moving during hold, the thick-oxide booster at 1.7 V and cold, and 1.93 V on a 1.8 V device.
     - erodes margins
     - droop bench (held value at one end while the input sits at the other, 125 C), switch bench at the corners and crossings
     - droop 0.07 mV worst (fast_hot, top of the range held while the input sits at the bottom, 125 C); the switch's 1.8 V devices 1.92 V at fast_hot and 1.91 V at fast_passives_high; at slow_cold, 1.7 V and -40 C the long track holds 0.567 mV with 1.46 V of boost.

Start capture and the first sample
----------------------------------

The trim logic used to sample the start pin on clk, so it saw a start only when a rising clk edge fell inside the pulse. At 2 MHz a 100 ns pulse was missed four times out of five. Now the rising edge of start sets a request flop that has start as its clock. The request passes two flip-flops into the clk domain and is cleared while the second of them is high, so the search logic sees it two to three clk cycles after the edge. A second start edge during those two cycles of clearing is merged with the first. This costs nothing, because the search that serves both begins no earlier than the end of the clear. en low or bias_ok low clears the request together with the rest of the logic. A search after reset needs no start edge, since reset sets the pending-search flag.

The sampling switch is armed by a flop that a rising trk sets and that ready low clears. We chose to wait for a whole track phase rather than close the switch in the middle of one. ready is not synchronised to trk, so it can rise anywhere in a trk high phase, and closing at once would give a first track of any length from zero to the full phase, with no sign of it at the pins. Waiting gives every sample the controller's own track time of at least 250 ns, and the rule is the same after reset and after a repeated search. Before this fix the arming flop was cleared only by reset, so a trk held high through a repeated search closed the switch as ready rose.

For the datasheet the rule reads as follows. The switch first closes on the first rising edge of trk after ready rises, so every sample has a whole trk high phase. A trk high phase that began before ready takes no sample, so a controller that waits in track must lower trk and raise it again once ready is high, and discard the conversion of the phase in which ready rose.

The search must land within half a step of the null, or on the end code 0 or 63 when the null lies more than half a step beyond it. The logic bench allows 0.2 mV more for the comparator's dead zone and prints each offset case's trimmed offset in steps. At the typical parameter set the worst case is -0.46 steps (offset 15.8 mV, code 1).

The logic bench (``benches/logic.sh`` with ``tests/logic/trim_sar_tb.sv``) runs trim_sar inside the real-number model in Icarus, at the typical parameter set, and prints one line for each failed check. In every case it also checks that sample is low whenever ready is low, that ready is low as each search begins and in each decision, that every sample starts on a rising trk that came after ready and ends with trk, that the first trk pulse after ready takes a sample, and that each compare phase lasts 40 cycles.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - case
     - stimulus
     - expected result
   * - power_up_2mhz
     - en rises with a 2 MHz clock
     - exactly one search, ready on the 486th rising clk edge after bias_ok, code within half a step of the null
   * - offset_*
     - untrimmed offset of -30, -17.2, -15.9, -11.3, -6.2, -2.45, -0.4, 0.13, 2.7, 7.9, 12.4, 15.8, 16.9 and 25 mV, each searched once
     - within half a step of the null, or the end code 63 or 0 beyond the range
   * - start_before_bias_ok
     - a 100 ns start 3 us after en, with bias_ok rising at 20 us
     - exactly one search and ready
   * - start_in_holdoff
     - a 100 ns start 20 cycles into the hold-off
     - exactly one search and ready
   * - start_tied_high
     - start high before en and held through the search
     - exactly one search, ready stays high
   * - short_start_in_done
     - a 100 ns start between clk edges with ready high
     - ready falls, exactly one more search
   * - short_start_in_decision
     - a 100 ns start between clk edges in the compare phase of bit 3
     - exactly one repeat after the running search
   * - start_during_search
     - a 2 us start in a follow phase
     - exactly one repeat
   * - bias_ok_dip
     - bias_ok forced low for 3 us after a search
     - outputs at their reset values in the dip, then one search and ready
   * - en_low_in_search
     - en low for 5 us in the decision of bit 3
     - outputs at their reset values, then one search, ready and a code within half a step of the null
   * - trk_running
     - trk at 1 MS/s through power-up
     - no sample before ready, first sample in the first trk period after ready, held value within 10 mV of vin
   * - trk_high_at_ready
     - trk held high from before en until 5 us after ready
     - no sample in that phase, a sample on the next trk pulse
   * - trk_high_at_repeat
     - trk held high through a repeated search
     - no sample in that phase after ready rises, a sample on the next trk pulse
   * - clk_0p25mhz
     - en rises with a 0.25 MHz clock, trk running
     - exactly one search, ready on the 486th rising clk edge after bias_ok, code within half a step of the null
   * - clk_0p25mhz_short_start
     - a 100 ns start between clk edges at 0.25 MHz
     - exactly one more search

The reset test (``tests/logic/trim_sar_reset.sv``) holds en low from time zero with bias_ok, start, cmp and trk at 0, at 1 and unknown (once with the clock stopped), then releases it with known inputs. A fifth instance drops en in the middle of a repeated search with every other input unknown. It checks the ten output bits in reset, after reset, and once trk and start run, and counts every bit that is unknown. A check that is never reached leaves the figure out, so the bench fails.

The planted fault start_pin_sync feeds the start synchroniser from the pin instead of the captured request. The logic bench reads 9 failures with it, from the cases whose search is started by a 100 ns pulse.

Logic as built and routed
~~~~~~~~~~~~~~~~~~~~~~~~~

The routed netlist of trim_sar (6_final.v of the flow bench in the CI run) has 35 flip-flops. They are the registers of the RTL, with the five-state machine recoded one-hot by Yosys (five flops for three), and the flow added 14 delay buffers for hold. start_request is the one register clocked by the start pin, and OpenSTA reports its clock pin as unclocked, as intended. The two unconstrained endpoints are the first stages of the start and cmp synchronisers. No slew, capacitance or fanout violator is reported at either corner. The worst hold path (0.105 ns at the fast corner) is a synchroniser flop to the next on clk.

On the whole circuit (system bench of the CI run), ready rises at 244.253 us at typical in a low phase of trk, and the switch first closes on the next rising edge of trk at 244.503 us. At slow_cold ready rises at 244.753 us, inside the trk high phase from 244.5 to 245.0 us, which takes no sample, and the switch first closes at 245.503 us. Both first samples hold within 0.21 mV of the input.

The real-number model
---------------------

The model (Real-number model, in the project's documents) was read against the transistors at each corner, on the model bench's own runs. The rows below are what that reading found.

.. list-table::
   :header-rows: 1
   :widths: 5 27 12 28 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - run and figure
   * - M1
     - The trim DAC's reference takes 60 to 90 us from a supply ramp to reach its full current (1.8 pF on its loop, cells of 0.23 uA), while the 64-cycle hold-off ended 33 us after the ramp at 2 MHz. The first decision, at the major carry, was taken with the DAC at a fraction of its current, so it could be off by about 0.3 mV. The trim bench starts from a DC operating point and never showed it, and the review's case V4 had found no sign of it on the system bench.
     - erodes offset_trimmed in the real sequence
     - The hold-off is 192 cycles (96 us at 2 MHz), and the trim, trim_drift and system benches follow it. The offset_cm bench now starts from the operating point, where the trim reference already has its current (Design failures, Trim reference slower than the hold-off, and Offset staircase from the operating point).
     - model bench's block run from a supply ramp, reading from 110 us; system bench ready at 244.25 us, code 30, 0.136 mV at typical (system bench alone)
   * - M2
     - The model carries two poles and slewing. At slow_cold the transistors hold a large-signal tail of 0.31 mV (rising) and 0.43 mV (falling) 250 ns after the 1.4 V step, which decays to 0.01 mV by 400 ns, while a 20 mV step holds only 0.02 mV equivalent at 250 ns.
     - thin margin on model_match
     - None. The tail is the adapter's recovery from the step, not a linear pole, so a small-signal fit can't carry it, and fitting it to the same 1.4 V step would make the row compare the model with itself. The match row holds it.
     - model bench: settle_difference 0.426 mV at slow_cold (falling) against 0.5 mV, 0.064 mV at typical
   * - M3
     - The noise in the SNDR row is an estimate, since ngspice has no periodic noise analysis and devices are silent in a transient.
     - the row rests on an estimate
     - The model bench runs .noise at vout in track at mid-range at each corner and adds the kT/C of 2 pF. The model draws that rms once at each opening of the switch, from a seeded generator. The SNDR without noise is printed too, so distortion can be told from noise.
     - model bench: SNDR 58.83 / 60.07 / 57.50 dB with noise and 79.82 / 75.79 / 75.14 dB without at typical / slow_cold / fast_hot; held noise 0.580 / 0.498 / 0.672 mV rms

   * - M4
     - The first model clipped vout's own speed at the slew rate, so it left the step at once and stood 94 mV nearer the final value than the transistors 25 ns into the falling step at slow_cold.
     - the model's shape before 250 ns
     - The model now slews its integrator and reaches vout through the second pole, as the two-stage amplifier does (Real-number model, Equations). It stands 1022 mV from the final value at 25 ns against 978 mV on the transistors, still undershoots by about 20 mV near 90 ns and lacks the adapter's 9 mV bump near 125 ns. The settled error at 250 ns does not change.
     - model bench and the settle bench's waveform at slow_cold, falling, on the circuit with Cc at 19 um; model_match now 0.426 mV
   * - M5
     - M1 was fixed in the logic, not where it starts. The slow node is vbu, the gate line of the DAC's 21 diode cells and 65 unit cells (32 um2 each). It starts at vdd, and the 0.1 uA of xn2 pulls it down to 0.62 V at about 17 mV/us (about 6 pF), so the units conduct only after 60 to 70 us at slow_cold. The reference loop itself (vg, R_ref) settles within 5 us.
     - trim time
     - None in this work. The 192-cycle hold-off covers it, at a cost of 64 us of trim time once after each power-up. A start-up current on vbu that stops once the diode conducts would take it out, but it would touch the unit line that sets every step, so it needs the trim and trim_drift benches at every corner.
     - transient of trim_dac from a 1 us supply ramp at slow_cold, code 0 (vbu, vg, the diode's current and the offset), outside CI

Operating points at the worst corner
------------------------------------

Each block changed since the review of the first circuit was read once more as a netlist and as a waveform, at the corner where it has the least room. The decks are copies of CI's run folders for the bench named, with more nodes saved and ngspice's ``show`` of each device's current, VDS, VGS, threshold and VDSAT at the end of the run, under the spiceinit that signoff writes. They run on the schematics with the input core extracted, without mismatch, and are not kept in the project. VDS and VGS are magnitudes. These readings were made before the review after the model landed (below), with Cc at 19 um, the first trim reference amplifier and the sample chain without its loads.

.. list-table::
   :header-rows: 1
   :widths: 12 20 38 30

   * - block
     - deck and corner
     - what the run shows
     - finding
   * - gain_stage
     - settle, slow_cold, rising step, output at 1.55 V
     - The output slews 1.4 V in about 80 ns while the o1 clamp is on (nd at 1.5 V), o1 stays at or above 0.58 V and the summing nodes at or above 0.20 V, the output overshoots by 11 mV at 15.12 us and is within 0.3 mV by 15.25 us. The output load has 0.149 V across it against a VDSAT of 0.070 V, the fold sinks 0.12 to 0.13 V against 0.073 V, and xcp 0.45 V.
     - xcn, the mirror-side cascode, has 0.078 V against a VDSAT of 0.071 V. It only feeds the mirror's diode, so its own output resistance does not set the gain, but it is the tightest device of the stage. At VDD-0.1 V the output load keeps about 0.03 V over its VDSAT.
   * - input_bias
     - recovery, slow_cold, VDD to 0.1 V
     - While the input sits at VDD, 17.5 uA flows from the 1 kOhm source (inp at 1.6825 V), because the PMOS returns have no room there; that is outside the input range. After the step gpr settles within 0.14 us and gnr dips for about 30 ns, while regp slews for about 0.4 us inside the loop without holding up vout, which is within 0.3 mV of 0.1 V by 15.2 us. At 0.1 V the NMOS return has 0.094 V across it and its cascode 0.007 V, and the replica carries 3.061 uA against the return's 3.064 uA.
     - The cascode in triode at the bottom of the range is intended: the replica copies it, and the two currents agree within 0.1 %. The NMOS regulator's mirror output device (xnmo) has 0.105 V against a VDSAT of 0.133 V. The returns bench reads the NMOS replica 0.74 mV off its target at the bottom at slow_cold (0.92 mV at mid-range), and offset_cm_corners reads 0.032 mV there.
   * - boot_switch
     - long_track, slow_cold, step from 0.1 V to VDD-0.1 V at 5 us
     - The track starts at 4 us after the hold from power-up. The gate reaches 1.62 V, a boost of 1.52 V, within 12 ns. vout dips by 35 mV while it charges the 2 pF from 5 mV and is back within the same 12 ns. After the step the gate stands 1.471 V above vout for the whole 20 us, with no decay. The switch has 0.66 V of overdrive. drv_p, x_hold and top_in are on. drv_n, x_up, chg_ct, chg_cb and keep are off, and chg_ct has 1.37 V across it.
     - none
   * - trim_dac
     - trim, slow_cold
     - The reference loop holds r within 1.6 mV of the PNP's VBE (0.821 against 0.823 V) from the operating point through the whole search, and the driver xq has 0.38 V across it. The unit sources have 1.3 V.
     - The error amplifier's tail xot, a vbp copy, has 0.157 V against a VDSAT of 0.265 V at slow_cold, where VBE is highest and the supply lowest, so it is in triode. The loop still held r on VBE and the step was 0.5145 mV there. The amplifier has since been resized for its loop margin, with a tail 6 um long (finding G3). The reference's supply rejection at slow_cold was not simulated.
   * - cal_mux
     - trim, slow_cold
     - In cal the mid-supply divider sits 24 to 51 mV above VDD/2 (0.874 to 0.901 V), because about 0.6 uA of the returns' net current from the two inputs flows into its 86 kOhm. In normal use at VDD/2 the input's transmission gate is only weakly on (NMOS 0.04 V and PMOS 0.12 V of overdrive), so its resistance adds to the source's. The cal path has the same gate and its own 1 kOhm, so the search sees the same drop.
     - The search trims at a common mode up to 51 mV above the one at which offset_trimmed is read. offset_trimmed (-0.75 to 0.32 mV at slow_cold) and offset_cm (0.027 mV after the line at slow_cold without mismatch) show that this costs nothing measurable.

Operating points after the loop changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The four blocks changed by the review after the model landed (below) were read the same way, from copies of the run folders of the CI run of commit 44d07a3, which gave the same figures as that of a8307d8. The decks add saved nodes and ngspice's ``show`` of each device at the end of the transient. They run without mismatch on the schematics with the input core extracted, without the spiceinit that signoff writes, and are not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 12 20 38 30

   * - block
     - deck and corner
     - what the run shows
     - finding
   * - gain_stage (Cc 20 um, Rz 18 um)
     - settle, slow_cold, falling step, output at 0.15 V
     - vhold is 0.726 V at 50 ns, 1.1 mV below its final value at 100 ns, 4.6 mV above it at 150 ns (the adapter's recovery), 1.5 mV at 200 ns and 0.43 mV at 250 ns. o1 stays at or above 0.687 V, sum_n at or above 0.149 V and sum_p at or above 0.230 V, and nd stays below 11 mV, so the o1 clamp does not act on a falling step. At the end the output device xcs has 0.150 V across it against a VDSAT of 0.061 V, the fold sinks 0.132 V against 0.072 V, and xcn 0.083 V against 0.070 V.
     - xcn is still the tightest device of the stage, as before the change. The larger Cc lowers the falling slew rate at slow_cold from 21.2 to 19.6 V/us (model bench, the earlier and this CI run), and the error at 250 ns is still set by the adapter's recovery, not by the second stage.
   * - input_bias (PMOS regulator with its series resistor)
     - recovery, slow_cold, VDD to 0.1 V
     - While the input sits at VDD the regulator's output regp stands at 0.823 V, its stop. After the step it falls to 0.223 V at 15.39 us, 14 mV past its final 0.237 V, and settles without ringing, while vhold is within 0.78 mV of its final value at 250 ns (0.76 mV on the CI run, which uses signoff's spiceinit). At 0.1 V the mirror cascode xpmk has 0.082 V against a VDSAT of 0.036 V, the fold load xplf 0.140 V against 0.066 V, and the tail xpt 0.62 V.
     - The series resistor adds no ringing to the large step. Recovery from VDD stays the thinnest margin of the returns (0.76 mV against 1 mV), set by the regulator's output slewing 0.6 V inside its loop.
   * - trim_dac (reference amplifier and driver)
     - settle, slow_cold, supply ramp to 14 us
     - The reference loop holds r within 2 mV of VBE from 6.2 us, after r has overshot VBE by 65 mV at 6.5 us, and within 0.65 mV at 14 us. The tail xot carries 0.25 uA with 0.158 V across it against a VDSAT of 0.272 V, the pair 0.82 to 0.90 V, the mirror 0.64 to 0.73 V, and the lvt driver xq 0.38 V. The unit line vbu still stands at 1.60 V at 14 us, as before (finding M5).
     - The tail is in triode at slow_cold, as it was with the 2 um tail. VBE (0.82 V) plus the pair's VSG (0.72 V) leaves 0.16 V of the 1.7 V supply, and every vbp copy has the same overdrive, so a longer or wider tail cannot help. The loop still holds r on VBE, its margin there is 68.2 deg and the step 0.5149 mV. The reference's supply rejection was not simulated.
   * - boot_switch (loads on the sample chain)
     - track_start, fast_hot, rising, 1.9 V
     - Around the last hold before the move and the track after it, sin, sb, sd, sb2, sd2 and mid rise at most 7 to 9.5 mV above vdd and fall at most 5 mV below vss. cb stays at or below vdd. The gate stands 1.500 V above vout through the track with no decay. When the switch closes onto the held 0.25 V, vout dips from 1.650 V to 0.755 V, and 250 ns into the track vhold is within 0.025 mV of its settled value (row track_start).
     - sb, at 9.5 mV above vdd at the hold edge, sets the 1.91 V of track_start_device_voltage. What is left of the kick follows the slope of sin, and slowing it raised the pedestal (Design failures, Slower edge into inv1).

Review after the model landed
-----------------------------

With every binding row met at the three corners, the whole circuit was read as netlists once more and run where the sign-off does not go: at the five crossings of the specified ranges, with the input moved during a hold, with the loop's switch really on, over a tone on transistors, and with en low. The rows below give each finding with the run that now covers it. Corner figures are from the sign-off run named at the top of this page, and crossing figures from ``make crossings`` (Crossings).

.. list-table::
   :header-rows: 1
   :widths: 5 27 12 28 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - run and figure
   * - G1
     - The search nulls vout against vmid, and the switch then adds its pedestal, so the held value that the ADC converts carries the pedestal's mean after the trim (about -1.2 to -4.6 mV in the review's reading).
     - breaks the offset that the ADC sees
     - Not fixed yet. The held offset needs a search that includes the pedestal or a switch that cancels its mean, and a row of its own (held offset after a hold at mid-supply, with mismatch). It is the next work on the offset, together with G2 and the trim drift.
     - pedestal bench prints each level's pedestal: -2.04 to -4.01 mV over the range and the corners; no held-offset row yet
   * - G2
     - The returns leave about 1 uA sigma on inp, and the cal path builds 1 kOhm into the search, so the trim is right only for a 1 kOhm source.
     - the trim holds for one source resistance
     - Not fixed yet, planned with G1: cut the returns' mismatch current or trim it apart, with rows for the input current and the trimmed offset from a 0 Ohm source.
     - none yet
   * - G3
     - Three loops were checked where they are not worst: the follower with its switch barely on, the return regulators at the low-passive crossings, and the trim reference, never.
     - breaks phase_margin, return_margin and an unmeasured loop at the crossings
     - The loop bench tracks into the 2 pF and holds the switch's gate at the boost it built, and prints the on-resistance (own row switch_on_resistance, 300 Ohm). Cc is 20 um on 18 um of Rz. The PMOS regulator's MIM has a resistor in series. The trim reference has its own bench and row (reference_margin), and a narrower pair, a longer tail and a wider low-Vt driver (Design failures, Follower margin at the crossings with the switch on, Return regulator margin at the crossings with the passives low, Trim reference loop without a margin).
     - loop, returns and reference benches at every corner and crossing: follower 65.1 deg worst at the corners (fast_hot, track, mid-range), 59.4 deg at the crossings (slow_passives_low, track, mid-range); returns 62.73 deg (fast_hot), 63.0 deg at the crossings (fast_hot_low); reference 62.61 deg (fast_hot), 62.8 deg at the crossings (fast_hot_low, commit a8307d8); on-resistance 192 Ohm worst at the corners (fast_hot, top of the range), 269 Ohm at the crossings (slow_hot)
   * - G4
     - With Cc at 20 um and Rz at 14 um the output stood at 0.84 V with the input at the top before the settle bench's falling step at slow_cold, and the cause was not found.
     - a power-up state one step from the chosen compensation
     - Reproduced on the settle bench as it then stood. No loop held the amplifier: vout, o1 and both gates were at their working levels from 3 us on. vhold stood at 0.84 V, because that bench tracked from power-up without a hold, and the bootstrap then builds up only slowly through chg_ct and snaps through microseconds later with a small change of Cc (Design failures, Power-up state with Cc at 20 um). The logic holds sample low through reset and the search, so every track follows a hold that charges the capacitor, and the settle bench does the same.
     - settle bench with 10 mismatch samples at slow_cold (own row settling_mismatch): 0.002 to 0.804 mV; ``make compensation_spread`` with Cc and Rz 15 % off in four combinations at the three corners: at most 0.483 mV (Crossings, Compensation spread)
   * - G5
     - The model copies vout to vhold when sample rises, so it hides the kickback at the start of a track, and model_match compares only one time on one step.
     - the model's fidelity for chip simulation
     - Not fixed yet. The track-start bench now measures the kick on transistors (own row track_start), which gives the model a figure to follow when it carries the switch's resistance and charge sharing.
     - track_start bench: 0.069 mV worst (slow_cold, rising) 250 ns into the track
   * - G6
     - chg_ct leaks the boost away in a track longer than 20 us at the top of the range, and the datasheet states no longest track.
     - a slower mode would track for longer
     - Not fixed yet. It comes with the low-power mode, whose longer tracks set the longest track that the datasheet must state.
     - long_track bench at 20 us: boost 1.46 V at slow_cold

Two cases that the review checked and found in order now have benches of their own. The track-start bench moves the input by 1.4 V in the middle of a hold at 1 MS/s and reads the error 250 ns into the next track (own row track_start, 0.069 mV worst at slow_cold) and the largest voltage across the switch's 1.8 V devices around that track (own row track_start_device_voltage, 1.91 V at fast_hot). The supply bench now starts from the operating point, where the trim DAC's unit line already has its final current, and averages whole 1 MS/s cycles once the line, the boost and vhold repeat from cycle to cycle. It fails if they do not. It reads 386.4 uA at typical. On the circuit before the compensation changes of G3 it read 396.15 uA, the same as a run from a supply ramp between 100 and 110 us, while that run read 395.68 uA at 16 to 20 us, where the old bench read it.

Findings after the crossings review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 12 28 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - run and figure
   * - N1
     - At fast_hot the PMOS returns, in triode at the top, turn mismatch into input current.
     - breaks offset_cm
     - Less current through the returns, a later replica clamp, wider mux gates (Design failures).
     - offset_cm_fast_hot, 62 samples: 1.57 mV
   * - H1, H2
     - The search runs while vdd still ramps, and the offset moves with supply and temperature.
     - wrong or stale trim code
     - Not fixed in the circuit. The datasheet's trim sequence states both conditions.
     - none yet
