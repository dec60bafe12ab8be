# buttrack datasheet

buttrack is a rail-to-rail track-and-hold buffer for the 10-bit SAR ADC of an SKY130 sensor-interface chip. A unity-gain two-stage amplifier drives the ADC's 2 pF sampling capacitance through a bootstrapped NMOS switch. Its input is a single lvt PMOS pair behind a current-subtraction common-mode adapter, which keeps the pair's gates near a clamp voltage (vc) while the input moves from 0.1 V to VDD-0.1 V, so no complementary pair is needed. A beta-multiplier reference biases the circuit, and a 6-bit current-steering trim, set at power-up by a small successive-approximation search, removes the amplifier's offset.

In normal use the ADC's controller samples at 1 MS/s. While trk is high the switch is closed and vhold follows vin, and when trk falls the switch opens and vhold holds the last value for the conversion. After power-up the logic first runs its trim search with the amplifier open-loop, then closes the loop and raises ready. Until ready rises the switch stays open, so vhold does not follow vin.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| vin | in | analog input, 0.1 V to VDD-0.1 V, from a 1 kOhm source |
| vhold | out | held voltage on the ADC's 2 pF |
| trk | in | track when high (at least 250 ns), hold when low, 1 MS/s |
| clk | in | trim clock, 0.25 to 2 MHz |
| en | in | low resets the logic and powers the analog down; hold low until vdd is in range |
| start | in | a rising edge repeats the trim search |
| ready | out | high once the trim code is set and the loop is closed |

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.7 to 1.9 V |
| temperature | -40 to 125 C |
| input | 0.1 V to VDD-0.1 V, from a 1 kOhm source |
| hold load | 2 pF (the ADC's sampling capacitance) |
| sample rate | 1 MS/s |
| track phase (trk high) | at least 250 ns |
| trim clock (clk) | 0.25 to 2 MHz |

## Trim sequence

The logic is held in reset while en or bias_ok is low. bias_ok comes from the reference and rises once the bias is up, and the reset is released on clk through a two-stage synchroniser. A 192-cycle hold-off follows (96 us at 2 MHz), which lets the trim DAC's reference reach its full current, and the search then runs once without any start pulse, provided that vdd is already in range. The search needs vdd inside 1.7 to 1.9 V from the end of the hold-off until ready. Hold en low until vdd is in range, or give start a rising edge once it is, because a search made while vdd still rises sets a wrong code. bias_ok rises as soon as the reference is up, which on a slow supply ramp is well below 1.7 V. The trim code starts at the middle code (100000). Each of the six bits, from the top, is tried at 1 while cal is high. For 8 cycles the amplifier follows the mid-supply divider, and for the next 40 it compares open-loop, with its output read through cmp = nand(vout, cal). The bit is kept while cmp reports vout low. While cal is high the DAC moves half a unit between the gates, so the code that the search finds leaves a residual within half a step of the null. After the sixth bit cal falls, the follower loop closes, and ready rises 4 cycles later.

The code holds for the supply and temperature of the search. A change of either inside the specified ranges can move the offset by more than 1 mV, so give start a rising edge after the supply or the temperature has moved.

A rising edge of start repeats the search. ready falls as the new search begins and the switch opens at once. A repeated search skips the hold-off, because the bias is already up. Every part of the sequence is counted in clk cycles, so with a slower clock ready comes later in proportion.

The switch first closes on the first rising edge of trk after ready rises, so every sample has a whole trk high phase. A trk high phase that began before ready takes no sample, so a controller that waits in track must lower trk and raise it again once ready is high, and discard the conversion of the phase in which ready rose. The same rule holds after a repeated search.

start is captured on its own rising edge, so a pulse of any width is served, even one that no clk edge falls inside (100 ns at 2 MHz, for example). A start during reset or the hold-off runs the search when the hold-off ends, a start during a search repeats the search once after it, and start tied high runs the search once, which sets a right code only if vdd is in range by the end of the hold-off.

## Results

Every figure below comes from CI's sign-off run of 26 December 2026 on a clean clone of main at commit 6110c0e, unless the row says otherwise, and so do the curves. That run met every row but trim_drift, which is on the pending list, and the two whole-circuit rows, whose system bench had not finished within its 20-minute time-out under CI's full load. The system bench now has 45 minutes, and in CI's run of commit 71ff8df (the same circuit) it met both rows at every corner; the whole-circuit figures are from that run. The corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.9 V, 125 C, resistors and capacitors low). For rows with several cases (edges, levels, ramps) each corner's column gives its worst case. Mismatch rows give the spread over their samples. The source column says what was simulated. In the whole circuit the input core is extracted from its drawn layout (1393 fF of wiring) and the other blocks are schematics with estimated wire loads. The startup and switch benches simulate the reference and the sampling switch alone, as schematics. A row that is not met, or a part that is not built yet, stands on the project's pending list with its reason.

### Rows of the specification

| row | limit | typical | slow_cold | fast_hot | source | run | status |
|---|---|---|---|---|---|---|---|
| settling, 250 ns after a 1.4 V step centred on VDD/2 into 2 pF | at most 1 mV | 0.064 mV (falling) | 0.426 mV (falling) | 0.035 mV (falling) | whole circuit, core extracted | settle, 26 Dec 2026 | met |
| offset after trim, mid-supply, 20 samples a corner | within 1 mV | -0.60 to 0.41 mV | -0.75 to 0.32 mV | -0.55 to 0.61 mV | whole circuit, core extracted | trim, 26 Dec 2026 | met |
| offset over the input range after the best-fit line, 20 samples a corner | at most 2 mV p-p | 0.10 to 0.80 mV | 0.15 to 0.87 mV | 0.15 to 1.57 mV | whole circuit, core extracted | offset_cm, 26 Dec 2026 | met |
| phase margin, track with the switch on and hold, bottom, middle and top | at least 55 deg | 68.7 deg (track, middle) | 69.6 deg (track, middle) | 65.1 deg (track, middle) | whole circuit, core extracted | loop, 26 Dec 2026 | met |
| hold pedestal variation over the input range | at most 1 mV | 0.33 mV | 0.56 mV | 0.57 mV | whole circuit, core extracted | pedestal, 26 Dec 2026 | met |
| droop in 1 us at 125 C | at most 1 mV | 0.042 mV | 0.060 mV | 0.070 mV | whole circuit, core extracted | droop, 26 Dec 2026 | met |
| supply current | at most 400 uA | 386.4 uA | not judged | not judged | whole circuit, core extracted | supply, 26 Dec 2026 | met |
| SNDR, 1.4 V p-p tone near 490 kHz at 1 MS/s | at least 52 dB | 58.83 dB | 60.07 dB | 57.50 dB | model, parameters from the corner's block runs (core extracted) | model, 26 Dec 2026 | met |
| offset before trim (stretch) | sigma at most 3 mV | 4.91 mV sigma (30 samples) | 4.98 mV sigma (20 samples, not judged) | 4.91 mV sigma (20 samples, not judged) | whole circuit, core extracted | trim, 26 Dec 2026 | missed (stretch) |
| adapter loop margin, bottom, middle and top | at least 55 deg | 62.4 deg (middle) | 62.8 deg (middle) | 63.8 deg (middle) | whole circuit, core extracted | adapter, 26 Dec 2026 | met |
| whole circuit at typical | at most 1 mV | 0.136 mV |  |  | whole circuit, core extracted | system, 26 Dec 2026 | met |
| whole circuit at every corner | at most 1 mV | 0.136 mV | 0.606 mV | 0.355 mV | whole circuit, core extracted | system, 26 Dec 2026 | met |
| reference start-up, 1 us and 1 ms supply ramps | at most 20 us | 0.26 us (1 us ramp) | 0.49 us (1 us ramp) | 0.22 us (1 us ramp) | schematic (reference alone) | startup, 26 Dec 2026 | met |
| model against transistors, settled error at 250 ns | at most 0.5 mV | 0.064 mV (falling) | 0.426 mV (falling) | 0.035 mV (falling) | model against the whole circuit, core extracted | model, 26 Dec 2026 | met |
| logic bench failures | 0 | 0 of 287 checks |  |  | logic and model in Icarus | logic, 26 Dec 2026 | met |
| unknown outputs after reset in Icarus | 0 | 0 |  |  | logic in Icarus | logic, 26 Dec 2026 | met |
| setup slack, slow and fast corners with 5 % derate | at least 0 ns | 2.629 ns (slow; 4.189 ns fast) |  |  | routed logic, sky130hd | flow, 26 Dec 2026 | met |
| hold slack, slow and fast corners with 5 % derate | at least 0 ns | 0.105 ns (fast; 0.437 ns slow) |  |  | routed logic, sky130hd | flow, 26 Dec 2026 | met |
| routing and DRC violations | 0 | 0 (0 DRC, 0 antenna nets) |  |  | routed logic, sky130hd | flow, 26 Dec 2026 | met |

The offset over the input range is judged with 20 mismatch samples at each corner. The project's own rows below add 62 samples at fast_hot and the curves without mismatch at the extreme corners. The supply current is judged at typical only. The offset before trim is judged over 30 samples at typical, and the other corners' figures are the trim bench's untrimmed readings. The droop bench runs every corner at 125 C, holding one end of the input range while the input sits at the other. With the 1 ms ramp the reference is already within 5 % of its current when the supply reaches 90 %, so the start-up figure there is 0 us at every corner. The loop bench takes its operating point in hold, tracks into the 2 pF and then holds the switch's gate at the boost that the track built, so the track margins have the switch on and the hold capacitor in the loop.

### Rows of the project

The project adds rows of its own, from cases that the design reviews raised.

| row | limit | typical | slow_cold | fast_hot | source | run | status |
|---|---|---|---|---|---|---|---|
| trim step | at most 0.55 mV | 0.5164 mV | 0.5124 mV | 0.5191 mV | whole circuit, core extracted | trim, 26 Dec 2026 | met |
| trim range, codes 0 to 63 plus half a step | at least 16 mV | 16.52 mV | 16.40 mV | 16.61 mV | whole circuit, core extracted | trim, 26 Dec 2026 | met |
| error 250 ns into the track after the input moved by 1.4 V in the middle of a hold, 1 MS/s | at most 1 mV | 0.030 mV (rising) | 0.069 mV (rising) | 0.023 mV (rising) | whole circuit, core extracted | track_start, 26 Dec 2026 | met |
| largest voltage across the switch's 1.8 V devices around that track | at most 1.95 V | 1.81 V | 1.73 V | 1.91 V | whole circuit, core extracted | track_start, 26 Dec 2026 | met |
| switch on-resistance in track, bottom, middle and top | at most 300 Ohm | 164 Ohm (top) | 150 Ohm (top) | 192 Ohm (top) | whole circuit, core extracted | loop, 26 Dec 2026 | met |
| falling step with the input at the top from power-up, 10 samples | at most 1 mV |  | 0.002 to 0.804 mV |  | whole circuit, core extracted | settle, 26 Dec 2026 | met |
| trim reference loop margin, worse of the corner's supply and 1.7 V | at least 55 deg | 64.2 deg | 68.2 deg | 62.6 deg | whole circuit, core extracted | reference, 26 Dec 2026 | met |
| trimmed offset, search at -40 C read at 125 C or the reverse, 20 samples | at most 1 mV | 0.005 to 1.32 mV, 1 sample above 1 mV | not run; also above 1 mV at slow process | not run | whole circuit, core extracted | trim_drift, 26 Dec 2026 | missed, pending |
| offset over the input range after the best-fit line, 62 samples | at most 2 mV p-p |  |  | 0.13 to 1.57 mV | whole circuit, core extracted | offset_cm, 26 Dec 2026 | met |
| largest voltage across the input core's devices during the steps | at most 1.95 V | 1.71 V | 1.68 V | 1.72 V | whole circuit, core extracted | settle, 26 Dec 2026 | met |
| largest voltage across the sampling switch's 1.8 V devices | at most 1.95 V | 1.83 V | 1.79 V | 1.92 V | schematic (switch alone) | switch, 26 Dec 2026 | met |
| largest voltage across the sampling switch's thick-oxide devices | at most 5.5 V | 1.98 V | 1.98 V | 1.95 V | schematic (switch alone) | switch, 26 Dec 2026 | met |
| offset over the input range after the best-fit line, no mismatch | at most 2 mV p-p |  | 0.027 mV | 0.176 mV | whole circuit, core extracted | offset_cm, 26 Dec 2026 | met |
| error 250 ns after a step from a rail into the far end of the range through 1 kOhm | at most 1 mV | 0.105 mV (from VDD) | 0.608 mV (from VDD) | 0.272 mV (from 0 V) | whole circuit, core extracted | recovery, 26 Dec 2026 | met |
| phase margin of the input-return regulators, bottom, middle and top | at least 55 deg | 67.2 deg (middle) | 70.9 deg (middle) | 62.7 deg (middle) | whole circuit, core extracted | returns, 26 Dec 2026 | met |
| held value against the input after a 20 us track at VDD-0.1 V | at most 1 mV | 0.216 mV | 0.567 mV | 0.063 mV | whole circuit, core extracted | long_track, 26 Dec 2026 | met |
| switch gate above vout after that track | at least 1.2 V | 1.49 V | 1.46 V | 1.47 V | whole circuit, core extracted | long_track, 26 Dec 2026 | met |

The trim drift is the untrimmed offset's own change with temperature. The trim_drift bench runs at typical process alone, and at slow process the drift also exceeds 1 mV, so the code must be searched again after the temperature has moved (see Trim sequence). On an earlier draw of the same 20 samples the offset_terms bench, run alone at -40 C and 125 C, gave an untrimmed change of 0.46 mV on average with a spread of 0.42 mV, which the trimmed drift followed with a correlation of 0.98, and the DAC added at most 0.2 mV at the trimmed code. Without mismatch the trim_drift bench, run alone at typical before the returns change, read 0.147 mV, and the step itself stays within 0.5124 to 0.5191 mV over the corners.

Every loop, the pedestal and the track start were also run at five crossings of the specified ranges (ss at 125 C and 1.7 V, ff at -40 C and 1.7 V, ff at 125 C and 1.7 V, ss at -40 C and 1.7 V with the passives low, ff at 125 C and 1.9 V with the passives high), without mismatch, by `make crossings` on commit a8307d8. The worst figures there were 59.1 deg for the follower in track (ss, -40 C, passives low), 57.7 deg for the adapter, 63.1 deg for the return regulators, 62.8 deg for the trim reference, 0.82 mV of pedestal variation, 269 Ohm of switch resistance in track and 1.91 V across a 1.8 V device of the switch. After the returns change the loop and returns benches were run at the crossings again (``signoff sim benches/crossings.toml``, 26 December 2026) and read 59.4 deg for the follower in track (same crossing), 63.0 deg for the return regulators (ff, 125 C, 1.7 V) and 269 Ohm; the other benches were not run there again.

## Settling

![Settle bench at slow_cold, edge -1, from the CI sign-off run of 26 December 2026, commit 6110c0e](settle_step.png)

The worst settling case is the falling step at slow_cold, which reads 0.426 mV at the 250 ns mark (settle bench). The tail after the slew is the adapter's recovery from the step, which the two-pole model does not carry, and the model bench's comparison at this corner reads 0.426 mV against the transistors for the same reason.

## Trim range and step

The trim bench runs the search with the logic's timing at a 2 MHz clock, then reads the offset at every code to build the step and the span. Without mismatch (sign-off run of 26 December 2026, commit 6110c0e):

| corner | supply | step | span | offset at codes 0 and 63 | largest step between adjacent codes over the samples |
|---|---|---|---|---|---|
| typical | 1.8 V | 0.5164 mV | 16.52 mV | -15.50 to 17.03 mV | 0.678 mV (1.31 steps, 30 samples) |
| slow_cold | 1.7 V | 0.5124 mV | 16.40 mV | -15.08 to 17.20 mV | 0.632 mV (1.23 steps, 20 samples) |
| fast_hot | 1.9 V | 0.5191 mV | 16.61 mV | -15.76 to 16.95 mV | 0.609 mV (1.17 steps, 20 samples) |

The span is the offset range that the 64 codes correct to within half a step. Every one of the 20 samples at each corner trims to within 1 mV (offset after trim, above), and in the whole-circuit run the search finds codes 30, 29 and 30 at typical, slow_cold and fast_hot (system bench).

## Input range at each supply

The input range is 0.1 V to VDD-0.1 V at every supply. Each corner of the sign-off run fixes one supply, so the ends of the range at 1.7 V are covered at slow_cold, at 1.8 V at typical and at 1.9 V at fast_hot.

| supply | corner | input range | offset over the range, after the line | recovery, to the top and to the bottom | loop, adapter and return margins at the bottom | at the top |
|---|---|---|---|---|---|---|
| 1.7 V | slow_cold | 0.1 to 1.6 V | 0.15 to 0.87 mV p-p (20 samples) | 0.522 and 0.608 mV | 71.7, 76.2 and 75.1 deg | 69.9, 76.1 and 71.3 deg |
| 1.8 V | typical | 0.1 to 1.7 V | 0.10 to 0.80 mV p-p (20 samples) | 0.052 and 0.105 mV | 71.6, 72.2 and 77.5 deg | 70.6, 74.2 and 67.8 deg |
| 1.9 V | fast_hot | 0.1 to 1.8 V | 0.15 to 1.57 mV p-p (20 samples), 1.57 mV worst of 62 | 0.272 and 0.218 mV | 71.4, 70.6 and 78.3 deg | 69.6, 83.5 and 63.6 deg |

The offset_cm bench reads the follower error at 86 levels over the range, at most 20 mV apart, and the pedestal bench at 9, so both reach the ends at each supply. The recovery bench steps from 0 V to VDD-0.1 V and from VDD to 0.1 V. The loop, adapter and returns benches measure each loop at the bottom, middle and top of the range. The long_track and supply benches hold the input at VDD-0.1 V.

![offset_cm bench, mismatch samples at the three corners, extreme corners without, from the CI sign-off run of 26 December 2026, commit 6110c0e](offset_over_range.png)

The samples depart furthest from their lines at the top of the range, most at fast_hot. There the PMOS returns run in triode with the largest level-shift current, so the mismatch of their regulator and of their units against the replica moves the input current, which the 1 kOhm source turns into error. Each return therefore carries a 1.25 uA share less, and the mux gates in that current's path are wide (Design failures, Input current at the top of the range under mismatch).

![pedestal bench at the three corners, from the CI sign-off run of 26 December 2026, commit 6110c0e](pedestal_over_range.png)

The pedestal itself lies between -2.04 and -4.01 mV over the range and the corners (pedestal bench). Its mean is an offset that the ADC sees, and only its variation over the range is held to 1 mV.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise of this clocked circuit is an estimate from .noise. The noise bench runs .noise on the tracking follower at mid-range and integrates the noise at vout from 1 kHz to 1 GHz, including the 1 kOhm source. It reads 0.59 mV rms at typical, 0.51 mV at slow_cold and 0.68 mV at fast_hot, of which the gain stage is 50 to 62 % of the power and the input core 26 to 41 %. The hold capacitor adds kT/C of 0.04 to 0.05 mV. These are runs of the noise bench alone at the three corners, outside CI, on commit a8307d8.

The model bench makes its own .noise run at each corner, at vout in track at mid-range from 1 kHz to 1 GHz, and adds kT/C. The held noise that the model draws at every opening of the switch is 0.580 mV rms at typical, 0.498 mV at slow_cold and 0.672 mV at fast_hot. With it the SNDR reads 58.83, 60.07 and 57.50 dB, and without it 79.82, 75.79 and 75.14 dB, so noise sets the SNDR and distortion from the offset curve, the pedestal and slewing lies about 20 dB below it.

## Model

`rtl/buttrack_model.sv` is a real-number model of the whole buffer for chip simulation, with the same pins and the trim logic itself inside. It carries slewing at the rate of each edge, two-pole settling, the offset over the input range as a table plus the trimmed offset, the pedestal over the input, droop in hold and the sampled noise. The model bench sets every parameter from block runs on the transistors at the same corner (core extracted), and the parameters differ little over the corners:

| parameter | typical | slow_cold | fast_hot |
|---|---|---|---|
| natural frequency f0 and Q | 16.81 MHz, 0.670 | 15.62 MHz, 0.637 | 17.39 MHz, 0.740 |
| slew rate, rise and fall | 28.7 and 30.2 V/us | 19.4 and 18.9 V/us | 40.8 and 45.0 V/us |
| trim step | 0.5167 mV | 0.5127 mV | 0.5194 mV |
| held noise, rms | 0.580 mV | 0.498 mV | 0.672 mV |

The model's settled error 250 ns after the 1.4 V step is below 1 uV at every corner, so the model_match row reads the transistors' own error. At slow_cold that is a large-signal tail of the adapter (0.31 mV rising, 0.43 mV falling), which a two-pole model does not carry, and it stands at 0.426 mV against the 0.5 mV limit.

![Model bench at typical, from the CI sign-off run of 26 December 2026, commit 6110c0e](model_spectrum.png)

The spectrum is the model's record at typical, 1024 samples of a 1.4 V p-p tone in bin 501 at 1 MS/s (489.3 kHz), with no window. 0 dBFS is a sine over the whole input range at 1.8 V. The legend gives the SNDR of the records with and without noise.

### Model records

Records too long for the transistors run on the model from the parameter file of the model bench at typical (`tests/cases/buttrack_typical.params`, copied from the CI sign-off run of commit a8307d8), with the make targets named below, on 25 December 2026.

| record | make target | result |
|---|---|---|
| spectrum, 8192 samples, tone in bin 4009 (489.4 kHz) | `make model_spectrum` | SNDR 58.33 dB with noise, 79.22 dB without |
| transfer curve, 1501 levels from 0.1 to 1.7 V, held value less input | `make model_transfer` | -3.334 to -2.778 mV (mostly the pedestal), 0.270 mV p-p after the best-fit line |
| trim search over 81 untrimmed offsets, -20 to 20 mV in 0.5 mV steps | `make model_trim_sweep` | 64 end inside the code range and 17 at the end codes (8 at 0, 9 at 63). 52 of the 64 land within half a step (0.259 mV) and 12 do not, the worst at -0.358 mV |

The 12 searches that miss half a step all land low, between -0.26 and -0.36 mV. The nand that reads vout switches at 0.757 V, 143 mV below mid-supply, and in 40 compare cycles at 2 MHz vout moves that far only when the offset in cal is below about -0.09 mV. The search therefore keeps a bit only beyond that dead zone, and its trimmed offset lies between half a step plus 0.09 mV below the null and half a step less 0.09 mV above it. The offset after trim row (within 1 mV with mismatch) holds that.

## Supply current

The buffer draws 386.4 uA at typical (supply bench), averaged over four 1 MS/s track-and-hold cycles. The bench starts from the operating point, where the trim DAC's unit line has its final current, and reads the average only once the unit line, the boost and vhold repeat from cycle to cycle. It holds the input at VDD-0.1 V, where the adapter carries the most current, and feeds the control lines from their own supply so that vdd carries the buffer alone. A sweep of the input was not run. The margin to the 400 uA limit is 3.4 %.

## Long tracks

The switch holds its boost for a 20 us track at VDD-0.1 V, both in the first track after power-up and after a step from 0.1 V (long_track bench). At the end of that track the gate stands at least 1.46 V above vout (slow_cold) and vhold is within 0.567 mV of the input. Longer tracks were not simulated. The logic keeps the switch open through reset and the search, so every track follows a hold, and the bootstrap capacitor is always charged when a track begins.

## Start-up and trim time

The reference current is within 5 % of its final value 0.49 us at most after the supply reaches 90 % (startup bench, slow_cold, 1 us ramp). The trim DAC's own reference is slower, 60 to 90 us from a supply ramp, and the 192-cycle hold-off covers it once the supply is in range. It does not cover a supply that is still ramping (see Trim sequence). With the trim clock at 2 MHz the whole circuit raises ready 244.25 us after the supply ramp at typical, with code 30 (system bench alone), and the trim bench finds codes 30, 29 and 30 at typical, slow_cold and fast_hot. A repeated search skips the hold-off and takes 292 cycles (146 us at 2 MHz). At 0.25 MHz every time is 8 times longer.

## Layout

![input core as drawn](input_core_layout.png)

The input core (the pair, the level-shift resistors and their bypass capacitors, the resistor between the gates, the replica and the matched sinks and gate sources) is drawn from the kit's device generators. Its own sign-off in the same CI run is clean on DRC and matches on LVS with 36 devices and 14 ports, and the differential gate response of the extracted core stays within 23.9 % of its DC value against a limit of 25 % (fast_hot, bottom of the range).

## Figures

The PNGs in this datasheet are made by `scripts/datasheet_plots.py` from a run folder's own files (`make datasheet_png`), except `input_core_layout.png`, which `make layout_png` makes from the drawn core. Each picture names its run in its caption line.
