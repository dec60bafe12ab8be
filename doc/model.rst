Real-number model
=================

``rtl/buttrack_model.sv`` is a SystemVerilog model of the whole buffer for chip simulation. Its pins are those of buttrack, with vdd, vss, vin and vhold as reals, and it contains the real trim logic (``rtl/trim_sar.sv``), so a controller drives it exactly as it drives the transistors. Every parameter is read at time 0 from the file named by ``+buttrack_params=FILE``. The model stops with ``$fatal`` when the file, a key or a table is missing.

Equations
---------

The model steps every 1 ns. Outside cal the follower drives vout toward

    target = vin + offset(vin)

and in cal toward vmid = (vdd + vss) / 2 plus the offset at mid-supply, less half a step for the half unit that the DAC moves across in cal. The first stage and the Miller capacitor are an integrator whose output g follows

    g' = w_u (target - vout),  clipped to the rise and fall slew rates

and vout follows g through the second pole,

    vout' = p2 (g - vout)

with w_u = w0 Q and p2 = w0 / Q, so that the loop closed on vout has the fitted natural frequency w0 and Q. While the rate is inside its limits, each 1 ns step applies the exact transition matrix of the linear pair, found once from its Taylor series. While it is clipped, g ramps and vout relaxes exactly toward the ramp. The offset is

    offset(v) = untrimmed_mv + table(v) - table(vmid) + (trim - 32) trim_step_mv

where the table is the follower error over the input at code 32. In compare (cal high, fb low) the negative input is vmid as well, so the loop is open and the integrator runs at w_u times the offset at mid-supply until vout meets a rail. cmp is the nand of cal and vout against the nand's own threshold, so the search keeps the dead zone that the 40 compare cycles leave.

While sample is high, vhold is vout. When sample falls, vhold takes vout plus the pedestal at that level plus one noise draw, and then moves at the droop rate of its level. bias_ok rises startup_us after en and falls with en.

The parameters describe the transfer from the 1 kOhm source of the specification to vhold on 2 pF, so vin is the source's voltage.

Parameters and the runs that set them
-------------------------------------

The model bench (``benches/model.py``, the bench named model in ``signoff/buttrack.toml``) runs three decks on the transistors at the sign-off corner, with the input core extracted, and writes ``buttrack.params`` in its run folder. Nothing is shared between runs or corners.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - parameter
     - block run
   * - startup_us
     - blocks deck: bias_ok against en after a 1 us supply ramp
   * - offset table, untrimmed_mv
     - blocks deck: follower error at 17 levels from 0.1 V to VDD-0.1 V at code 32, from 110 us, when the trim reference has settled
   * - trim_step_mv
     - blocks deck: offset at mid-supply at codes 0 and 63, 4 us each, divided by 63
   * - pedestal, droop tables
     - blocks deck: held value 21 ns after the switch opens against vout 1 ns before, and its change over the next 460 ns, at 9 levels
   * - slew_rise_v_us, slew_fall_v_us
     - blocks deck: largest rate of vhold over 5 ns in a 1.4 V step up and down about VDD/2
   * - f0_mhz, q
     - blocks deck: least-squares fit of the two-pole step response to a 20 mV step at mid-supply over 400 ns
   * - noise_mv, ktc_mv
     - small deck: .noise at vout in track at mid-range, 1 kHz to 1 GHz, and kT/C of the 2 pF
   * - nand_threshold_v
     - nand deck: cal_mux alone in cal with vout swept, the point where cmp crosses VDD/2

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the model's noise is an estimate from .noise. The small deck reads the rms at vout in track at mid-range. The operating point holds no charge on the bootstrap capacitor, so the switch's gate is not where it is in track, and the switch's own contribution is taken as the kT/C of the hold capacitor instead. At every opening of the switch the model adds one draw of sqrt(noise_mv^2 + ktc_mv^2) from a seeded Gaussian generator (xorshift32 and Box-Muller, parameter SEED). Most of the follower's noise lies above 1 MHz, so samples 1 us apart are taken as independent. The noise is not added to vout or to vhold in track, so a track-mode waveform of the model is noiseless. The parameter NOISE = 0 leaves the draw out.

Checks against the transistors
------------------------------

In its run at each corner the model bench samples a 1.4 V peak-to-peak tone in bin 501 of 1024 at 1 MS/s (489.26 kHz) on two copies of the model, with and without noise, and prints ``sndr_db`` and ``sndr_clean_db``. The held value is read 1 ns before the next track, as the ADC sees it last. In its runs at edge 1 and -1 it also runs the settle bench's 1.4 V step on the transistors (input core extracted) and the same step on the model, and prints the settled error 250 ns after the step against the value 2 us after it for both, with their difference as ``settle_difference_mv``.

The model carries two poles and slewing, and no more. At slow_cold the transistors still hold 0.31 mV (rising) and 0.43 mV (falling) at 250 ns (CI run of commit a8307d8), a large-signal tail that decays to 0.01 mV by 400 ns, while a 20 mV step on the same circuit holds 0.02 mV equivalent at 250 ns. The model's error there is below 1 uV, so this tail is all of the difference, and the match row holds it to 0.5 mV.

Before 250 ns the model is a guide only. On the falling step at slow_cold the transistors stand 978, 500, 55, -2 and 9 mV from their final value at 25, 50, 75, 90 and 125 ns, and the model 1022, 496, 43, -22 and -0.3 mV (model bench parameters of an earlier CI run at slow_cold, with Cc at 19 um, against the settle bench's waveform in that run). The model slews at the same rate, undershoots by about 20 mV near 90 ns where the transistors come off slewing more gently, and lacks the adapter's 9 mV bump near 125 ns. From 200 ns the two agree within 1.6 mV. A slip that adds a slow linear tail, such as both Cb at the first plan's 1 pF, parts the model from the transistors and is caught by the same row (planted fault cb_plan_model).

Long records
------------

Records too long for CI run on the model from a parameter file (``PARAMS``, by default ``tests/cases/buttrack_typical.params``, a copy of the model bench's file at typical) with ``make model_spectrum``, ``make model_transfer`` and ``make model_trim_sweep``. Each writes its data and a summary to ``build/records``. The summaries of the last runs are in the datasheet, section Model records.
