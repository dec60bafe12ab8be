Crossings
=========

The three corners of the specification pair slow devices with cold and fast devices with hot. ``make crossings`` runs each block's shortest bench once at the other ends of the ranges, without mismatch, so that a block that only works because its worst cases never meet is found. It is not part of CI. The crossings are defined in ``benches/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - crossing
     - devices
     - supply
     - temperature
     - resistors and capacitors
   * - slow_hot
     - ss
     - 1.7 V
     - 125 C
     - high
   * - fast_cold
     - ff
     - 1.7 V
     - -40 C
     - low
   * - fast_hot_low
     - ff
     - 1.7 V
     - 125 C
     - low
   * - slow_passives_low
     - ss
     - 1.7 V
     - -40 C
     - low
   * - fast_passives_high
     - ff
     - 1.9 V
     - 125 C
     - high

Results
-------

Every figure below is from one run of ``make crossings`` on a clean clone of main at commit a8307d8 (25 December 2026, 4 min 38 s on 8 cores, logs in ``build/crossings/``), with the input core extracted from its layout and the other blocks as schematics. Each bench judges its rows of ``signoff/buttrack.toml`` at the crossings, and every row was met.

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 12 12 12 12

   * - figure (bench)
     - limit
     - slow_hot
     - fast_cold
     - fast_hot_low
     - slow_passives_low
     - fast_passives_high
   * - reference start-up, worst ramp (startup)
     - 20 us
     - 0.28 us
     - 0.32 us
     - 0.24 us
     - 0.46 us
     - 0.26 us
   * - adapter loop margin, worst level (adapter)
     - 55 deg
     - 57.7 deg
     - 67.3 deg
     - 64.2 deg
     - 61.8 deg
     - 64.8 deg
   * - gate sources' VSD, lowest (adapter)
     -
     - 0.22 V
     - 0.17 V
     - 0.24 V
     - 0.16 V
     - 0.29 V
   * - sinks' VDS, lowest (adapter)
     -
     - 0.26 V
     - 0.16 V
     - 0.23 V
     - 0.15 V
     - 0.29 V
   * - tail VSD, lowest (adapter)
     -
     - 0.51 V
     - 0.54 V
     - 0.65 V
     - 0.42 V
     - 0.77 V
   * - follower phase margin in track, worst level, switch on (loop)
     - 55 deg
     - 68.6 deg
     - 61.5 deg
     - 60.3 deg
     - 59.1 deg
     - 74.0 deg
   * - follower phase margin in hold, worst level (loop)
     - 55 deg
     - 75.5 deg
     - 68.3 deg
     - 66.3 deg
     - 65.7 deg
     - 80.8 deg
   * - loop DC gain, lowest over the levels (loop)
     -
     - 63.2 dB
     - 70.9 dB
     - 56.6 dB
     - 71.5 dB
     - 62.2 dB
   * - switch on-resistance in track, top of the range (loop)
     - 300 Ohm
     - 269 Ohm
     - 123 Ohm
     - 223 Ohm
     - 160 Ohm
     - 181 Ohm
   * - boost held in track, top of the range (loop)
     -
     - 1.41 V
     - 1.40 V
     - 1.34 V
     - 1.41 V
     - 1.56 V
   * - return regulator margin, worse regulator and level (returns)
     - 55 deg
     - 67.3 deg
     - 66.4 deg
     - 63.1 deg
     - 65.4 deg
     - 67.6 deg
   * - PMOS return regulator margin, worst level (returns)
     - 55 deg
     - 86.0 deg
     - 68.1 deg
     - 79.4 deg
     - 70.9 deg
     - 86.3 deg
   * - trim reference margin, worse of the supply and 1.7 V (reference)
     - 55 deg
     - 65.0 deg
     - 63.8 deg
     - 62.8 deg
     - 66.5 deg
     - 66.0 deg
   * - 1.8 V device voltage in the switch (switch)
     - 1.95 V
     - 1.74 V
     - 1.73 V
     - 1.72 V
     - 1.75 V
     - 1.91 V
   * - thick-oxide device voltage in the switch (switch)
     - 5.5 V
     - 1.90 V
     - 1.85 V
     - 1.78 V
     - 1.90 V
     - 2.04 V
   * - switch on-resistance from 100 Ohm, top of the range (switch)
     -
     - 295 Ohm
     - 149 Ohm
     - 248 Ohm
     - 186 Ohm
     - 207 Ohm
   * - pedestal variation from 100 Ohm (switch)
     -
     - 0.37 mV
     - 0.66 mV
     - 0.34 mV
     - 0.89 mV
     - 0.54 mV
   * - pedestal variation with the buffer in front (pedestal)
     - 1 mV
     - 0.29 mV
     - 0.66 mV
     - 0.32 mV
     - 0.82 mV
     - 0.68 mV
   * - settling error at 250 ns, worse edge (settle)
     - 1 mV
     - 0.16 mV
     - 0.047 mV
     - 0.065 mV
     - 0.021 mV
     - 0.36 mV
   * - input core device voltage (settle)
     - 1.95 V
     - 1.59 V
     - 1.64 V
     - 1.56 V
     - 1.64 V
     - 1.74 V
   * - error 250 ns into the track after a move in hold, worse edge (track_start)
     - 1 mV
     - 0.057 mV
     - 0.016 mV
     - 0.041 mV
     - 0.006 mV
     - 0.017 mV
   * - switch 1.8 V device voltage around that track (track_start)
     - 1.95 V
     - 1.71 V
     - 1.72 V
     - 1.71 V
     - 1.73 V
     - 1.91 V

The loop bench takes its operating point in hold, tracks into the 2 pF in a short transient and then holds the switch's gate at the boost that the track built, so every track figure has the switch on and the hold capacitor in the loop. The worst track margin is at mid-range at every crossing, where the loop's crossover is highest. The trim reference bench runs each crossing at its own supply and at 1.7 V and reports the worse.

What the crossings changed
--------------------------

Two cases missed on the first crossings run and were mended, and both are kept in ``doc/failures.rst``. The booster's drv_n saw 2.01 V at fast_passives_high, because x trailed ct at the start of hold with the larger capacitors. The follower's margin was 52.7 deg at fast_hot_low and 54.6 deg at slow_passives_low, the corners with the smallest Cc and Rz.

Three loops then lost their margin at the crossings once they were measured where they are worst. With the switch really on, the follower read 55.2 deg in track at slow_passives_low, so Cc is now 20 um on 18 um of Rz (Design failures, Follower margin at the crossings with the switch on). The PMOS return regulator read 48.7 deg at fast_cold and 51.3 deg at slow_passives_low, whose low MIM sets the regulators' dominant pole, and it now has a resistor in series with its capacitor. The trim reference's loop had never been measured, and read 30.8 to 43.5 deg at the crossings, so its amplifier and driver were resized (Design failures, Return regulator margin at the crossings with the passives low, and Trim reference loop without a margin). The sample chain's loads, added to widen the 1.8 V device margin, also brought the pedestal variation at slow_passives_low from 0.93 to 0.82 mV.

The switch's on-resistance from a 100 Ohm source reaches 295 Ohm at slow_hot at the top of the range on the switch bench, against 269 Ohm in the whole circuit on the loop bench, where the row switch_on_resistance judges it (300 Ohm). The settle and track-start benches, which run through the switch, read 0.16 and 0.057 mV there. The adapter's margin is lowest at slow_hot (57.7 deg at mid-range). These are noted here and not in ``signoff/pending``, because no row is missed.

After the returns change
------------------------

The returns change of 26 December 2026 (each return a 1.25 uA share less, a later replica clamp, wider mux gates) touches the follower and the return regulators, so their benches were run at the five crossings again, without mismatch, with ``signoff sim benches/crossings.toml`` on the circuit of commit 6110c0e. The follower's worst margin in track is 59.38 deg (slow_passives_low, mid-range), the return regulators' 63.03 deg (fast_hot_low, mid-range, NMOS) and the PMOS regulator's own 66.03 deg (fast_cold, bottom), and the switch's largest on-resistance in track 269.0 Ohm (slow_hot, top). The other benches above were not run at the crossings again.

Compensation spread
-------------------

``make compensation_spread`` runs the settle bench at the three corners on copies of the circuit with Cc's capacitance and Rz's length 15 % below and above their values, in all four combinations. The input sits at the top of the range from power-up before the falling step. Its table is recorded here with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 16 16 16

   * - Cc
     - Cc side
     - Rz length
     - typical, rising / falling
     - slow_cold, rising / falling
     - fast_hot, rising / falling
   * - 0.85 x
     - 18.44 um
     - 15.30 um (0.85 x)
     - 0.007 / 0.0422 mV
     - 0.268 / 0.4811 mV
     - 0.016 / 0.0294 mV
   * - 0.85 x
     - 18.44 um
     - 20.70 um (1.15 x)
     - 0.006 / 0.0436 mV
     - 0.271 / 0.4826 mV
     - 0.017 / 0.03 mV
   * - 1.15 x
     - 21.45 um
     - 15.30 um (0.85 x)
     - 0.003 / 0.0951 mV
     - 0.363 / 0.3333 mV
     - 0.019 / 0.0356 mV
   * - 1.15 x
     - 21.45 um
     - 20.70 um (1.15 x)
     - 0.001 / 0.102 mV
     - 0.365 / 0.2796 mV
     - 0.021 / 0.0375 mV

The table is from one run of ``make compensation_spread`` on a clean clone of main at commit a8307d8 (25 December 2026, 6 min 6 s), on the circuit with Cc at 20 um and Rz at 18 um. Every step settles within 0.49 mV at 250 ns, and before every falling step vhold stood at the input (1.6003, 1.5506 and 1.6501 V at typical, slow_cold and fast_hot), so the state that once held vhold at 0.84 V does not appear anywhere in the spread.
