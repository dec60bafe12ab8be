# buttrack

buttrack is a rail-to-rail track-and-hold buffer for the 10-bit SAR ADC of an SKY130 sensor-interface chip. A unity-gain two-stage amplifier drives the ADC's 2 pF sampling capacitance through a bootstrapped NMOS switch. Its input is one lvt PMOS pair behind a current-subtraction common-mode adapter: matched res_high_po level-shift resistors (R_LS) carry a current that tracks the input common mode, so the pair's gates stay near a clamp voltage vc over the whole input range and the pair never needs a complementary twin. A beta-multiplier reference biases everything, and a 6-bit current-steering trim is set at power-up by a small SystemVerilog successive-approximation search. The supply is 1.7 to 1.9 V, the temperature range -40 to 125 C, and the input range 0.1 V to VDD-0.1 V.

```
            cal_mux                    input_core                         gain_stage              boot_switch
vin --+-- vin / vmid --> inp --+ R_LS || Cb -> g+ --+                 folded cascode   CS stage    bootstrapped
      |                        |   adapter loop     +-- lvt PMOS --> sum_p, sum_n --> Cc + Rz --+-- nfet ------> vhold (2 pF)
      |  vout / vmid --> inn --+ R_LS || Cb -> g- --+    pair          ^                        |
      |      ^                   returns on inp, inn                   trim_dac (6 bit)         |
      |      +------------------------------------ vout -------------------------------------+
bias_ref: vbp, vc, bias_ok      vout --> nand2(vout, cal) --> cmp --> trim_sar --> trim[5:0], cal, fb, ready, sample
```

The circuits are SPICE subcircuits in `spice/`, one block a file, and `spice/buttrack.spice` wires them with the pins below. The logic is `rtl/trim_sar.sv`, which runs inside the transistor circuit through ngspice's d_cosim with Icarus, and goes through the kit's stock OpenROAD flow on sky130hd (`scripts/flow.sh`). `rtl/buttrack_model.sv` is a real-number model of the whole buffer for chip simulation, with the same pins and the same logic inside (`doc/model.rst`). Every transistor bench in `benches/` is a plain ngspice deck, except the model bench (`benches/model.py`), which runs its own decks at the corner to set the model's parameters and then runs the model in Icarus. `doc/datasheet.md` is the datasheet. `doc/failures.rst` keeps the design failures met so far with their fixes, and `doc/design_review.rst` keeps the architecture review's findings and the run that covers each.

| pin | dir | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| vin | in | analog input, 0.1 V to VDD-0.1 V, from a 1 kOhm source |
| vhold | out | held voltage on the ADC's 2 pF |
| trk | in | track when high (at least 250 ns), hold when low, 1 MS/s |
| clk | in | trim clock, 0.25 to 2 MHz |
| en | in | low resets the logic and powers the analog down; hold low until vdd is in range |
| start | in | a rising edge repeats the trim search |
| ready | out | high once the trim code is set and the loop is closed |

## Results

Every figure below comes from CI's `signoff run signoff/buttrack.toml` on a clean clone of main at commit 6110c0e (26 December 2026), unless the row names another run. That run met every row but trim_drift, which is on the pending list, and the two whole-circuit rows, whose system bench had not finished within its 20-minute time-out under CI's full load at any corner. The system bench now has 45 minutes, and in CI's run of commit 71ff8df (the same circuit) it met both rows at every corner; the whole-circuit figures are from that run. The source column says what was simulated. In the whole circuit the input core is extracted from its drawn layout (`layout/input_core.tcl`, 1393 fF of wiring) and the other blocks are schematics with estimated wire loads. The startup and switch benches simulate the reference and the sampling switch alone, as schematics. Corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.7 V, -40 C, res and cap high) and fast_hot (ff, 1.9 V, 125 C, res and cap low). Mismatch rows draw 20 samples a corner (30 at typical for the stretch row, 10 at slow_cold for settling_mismatch, 62 at fast_hot for offset_cm_fast_hot). Rows that are not met, and parts that are not built, stand in `signoff/pending` with their reasons. `doc/crossings.rst` gives every loop, the pedestal and the track start at the five crossings of the specified ranges.

| row | limit | typical | worst over the corners | run | source | status |
|---|---|---|---|---|---|---|
| settling, 250 ns after a 1.4 V step centred on VDD/2 | at most 1 mV | 0.064 mV | 0.426 mV (slow_cold, falling) | settle | whole circuit, core extracted | met |
| offset after trim, 20 samples a corner | within 1 mV | -0.60 to 0.41 mV | 0.751 mV (slow_cold); slow_cold -0.75 to 0.32, fast_hot -0.55 to 0.61 mV | trim | whole circuit, core extracted | met |
| offset over the common mode, after the line, 20 samples a corner | at most 2 mV | 0.10 to 0.80 mV | 1.57 mV (fast_hot); slow_cold 0.15 to 0.87, fast_hot 0.15 to 1.57 mV | offset_cm | whole circuit, core extracted | met |
| phase margin, track with the switch on and hold, three levels | at least 55 deg | 68.7 deg | 65.1 deg (fast_hot, track, mid-range) | loop | whole circuit, core extracted | met |
| pedestal variation | at most 1 mV | 0.33 mV | 0.57 mV (fast_hot) | pedestal | whole circuit, core extracted | met |
| droop in 1 us at 125 C | at most 1 mV | 0.042 mV | 0.070 mV (fast_hot) | droop | whole circuit, core extracted | met |
| supply current, read once every slow node has settled | at most 400 uA | 386.4 uA | typical only | supply | whole circuit, core extracted | met |
| SNDR, 1.4 V tone near 490 kHz | at least 52 dB | 58.83 dB | 57.50 dB (fast_hot; 60.07 dB at slow_cold) | model | model, parameters from the corner's block runs, core extracted | met |
| offset before trim (stretch) | sigma at most 3 mV | 4.91 mV sigma, 30 samples | 4.98 mV sigma at slow_cold (trim bench's untrimmed readings) | trim | whole circuit, core extracted | missed, stretch |
| adapter loop margin, three levels | at least 55 deg | 62.4 deg | 62.4 deg (typical, mid-range) | adapter | whole circuit, core extracted | met |
| whole circuit at typical | at most 1 mV | 0.136 mV | typical only | system | whole circuit, core extracted | met |
| whole circuit at every corner | at most 1 mV | 0.136 mV | 0.606 mV (slow_cold) | system | whole circuit, core extracted | met |
| reference start-up, 1 us and 1 ms ramps | at most 20 us | 0.26 us | 0.49 us (slow_cold) | startup | schematic (reference alone) | met |
| model against transistors, settled error 250 ns after the 1.4 V step | at most 0.5 mV | 0.064 mV | 0.426 mV (slow_cold, falling) | model | model against the whole circuit, core extracted | met |
| logic bench failures | 0 | 0 of 287 checks | typical only | logic | logic and model in Icarus | met |
| unknown outputs after reset | 0 | 0 | typical only | logic | logic in Icarus | met |
| setup slack, slow and fast corners, 5 % derate | at least 0 ns | 2.629 ns (slow) | 4.189 ns at the fast corner | flow | routed logic, sky130hd | met |
| hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.105 ns (fast) | 0.437 ns at the slow corner | flow | routed logic, sky130hd | met |
| routing and DRC violations | 0 | 0 | 0 DRC errors, 0 antenna nets | flow | routed logic, sky130hd | met |

The project adds rows of its own in `signoff/buttrack.toml`, from cases that the design reviews raised.

| own row | limit | typical | worst | run | source | status |
|---|---|---|---|---|---|---|
| trim step | at most 0.55 mV | 0.5164 mV | 0.5191 mV (fast_hot; 0.5124 mV at slow_cold) | trim | whole circuit, core extracted | met |
| trim range, codes 0 to 63 plus half a step | at least 16 mV | 16.52 mV | 16.40 mV (slow_cold) | trim | whole circuit, core extracted | met |
| error 250 ns into the track after the input moved by 1.4 V in the middle of a hold, 1 MS/s | at most 1 mV | 0.030 mV | 0.069 mV (slow_cold, rising) | track_start | whole circuit, core extracted | met |
| largest voltage across the switch's 1.8 V devices around that track | at most 1.95 V | 1.81 V | 1.91 V (fast_hot) | track_start | whole circuit, core extracted | met |
| switch on-resistance in track, three levels | at most 300 Ohm | 164 Ohm | 192 Ohm (fast_hot, top of the range) | loop | whole circuit, core extracted | met |
| falling step with the input at the top from power-up, 10 samples at slow_cold | at most 1 mV | | 0.002 to 0.804 mV | settle | whole circuit, core extracted | met |
| trim reference loop margin, worse of the corner's supply and 1.7 V | at least 55 deg | 64.2 deg | 62.6 deg (fast_hot) | reference | whole circuit, core extracted | met |
| trimmed offset after a search at -40 C read at 125 C, or the reverse, 20 samples | at most 1 mV | 0.005 to 1.32 mV | 1.32 mV, 1 of 20 samples above 1 mV at typical process; also above 1 mV at slow process, which the row does not run | trim_drift | whole circuit, core extracted | missed, pending |
| largest voltage across the input core's devices during the steps | at most 1.95 V | 1.71 V | 1.72 V (fast_hot) | settle | whole circuit, core extracted | met |
| largest voltage across the sampling switch's 1.8 V devices | at most 1.95 V | 1.83 V | 1.92 V (fast_hot) | switch | schematic (switch alone) | met |
| largest voltage across the sampling switch's thick-oxide devices | at most 5.5 V | 1.98 V | 1.98 V (typical) | switch | schematic (switch alone) | met |
| follower error over the range after the line, no mismatch, extreme corners | at most 2 mV | | 0.176 mV (fast_hot; 0.027 mV at slow_cold) | offset_cm | whole circuit, core extracted | met |
| offset over the common mode after the line, 62 samples at fast_hot | at most 2 mV | | 0.13 to 1.57 mV | offset_cm | whole circuit, core extracted | met |
| error 250 ns after a step from a rail into the far end of the range through 1 kOhm | at most 1 mV | 0.105 mV | 0.608 mV (slow_cold, from VDD) | recovery | whole circuit, core extracted | met |
| phase margin of the input-return regulators, three levels | at least 55 deg | 67.2 deg | 62.7 deg (fast_hot, mid-range) | returns | whole circuit, core extracted | met |
| held value against the input after a 20 us track at VDD-0.1 V | at most 1 mV | 0.216 mV | 0.567 mV (slow_cold, first track after power-up) | long_track | whole circuit, core extracted | met |
| gate above vout after that track | at least 1.2 V | 1.49 V | 1.46 V (slow_cold) | long_track | whole circuit, core extracted | met |

The trim bench runs the search with the logic's timing at a 2 MHz clock, reads each code's offset and builds the step, the span and the largest step between adjacent codes from them. Without mismatch:

| corner | step | span | offset at codes 0 and 63 | largest adjacent step over the samples |
|---|---|---|---|---|
| typical | 0.5164 mV | 16.52 mV | -15.50 to 17.03 mV | 0.678 mV (1.31 steps) |
| slow_cold | 0.5124 mV | 16.40 mV | -15.08 to 17.20 mV | 0.632 mV (1.23 steps) |
| fast_hot | 0.5191 mV | 16.61 mV | -15.76 to 16.95 mV | 0.609 mV (1.17 steps) |

At typical the follower loop with its switch on has 81.9 dB of DC gain at mid-range and 75.2 and 71.9 dB at 0.1 V and VDD-0.1 V (58.0 dB at VDD-0.1 V at fast_hot, the lowest), and the whole circuit is ready 244.25 us after the supply ramp with its 2 MHz clock, with code 30 (system bench alone, typical), after a 192-cycle hold-off that lets the trim DAC's reference reach its full current. The loop bench takes its operating point in hold, tracks into the 2 pF in a short transient and then holds the switch's gate at the boost that the track built, so the track figures have the switch on and the hold capacitor in the loop.

The input core is drawn by `layout/input_core.tcl` from the kit's device generators (`doc/input_core_layout.png`). `signoff run signoff/input_core.toml` reads SIGNOFF PASS in the same CI run: DRC clean, LVS with 36 devices and 14 ports matched, and its own row, the flatness of the differential gate response on the extracted core, at 23.9 % against 25 % (fast_hot, bottom of the range). The planted faults miller_quarter and cb_plan are caught by the phase-margin and settling rows (11.9 deg and 22.1 mV), cb_plan_model (the same patch) by the model's agreement row (22.1 mV), start_pin_sync by the logic bench (9 failures), and rls_crossed by LVS.

## Tools and use

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice (45, with XSPICE and d_cosim), Icarus Verilog, Magic (to draw the input core from the kit's generators), OpenROAD, Yosys and OpenROAD-flow-scripts under `FLOW_HOME` (for the logic's flow), GNU make, Python 3 with numpy and pytest, and the sky130A kit under `PDK_ROOT`. KLayout's Python module (`$PYTHON_EXE`) is used only by `make layout_png`, and matplotlib only by `make datasheet_png`. `signoff run` judges every row of `signoff/buttrack.limits.toml` (an equal copy of the locked specification rows) and the project's own rows, and ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints first.

On a fresh machine of this kind (with signoff, ngspice, Icarus, Magic, OpenROAD, Yosys, the flow scripts and the kit), `bash .ci/run` installs make, iverilog and ngspice from Debian where they are missing, and numpy and pytest where they are missing, and then runs `make test`.

| command | what it does |
|---|---|
| `make test` | the unit tests of the measurement code, then `signoff run signoff/input_core.toml` and `signoff run signoff/buttrack.toml`; this is the test command that CI calls |
| `make layout` | draws the input core with `layout/input_core.tcl` in Magic into `build/layout/input_core.gds` |
| `make layout_png` | makes `doc/input_core_layout.png` from that GDS with `scripts/layout_png.py`; the committed picture is generated by it |
| `make typical` | builds the logic and runs the whole circuit at the typical corner (power-up, trim search, 1.4 V steps at 1 MS/s), printing its figures |
| `make crossings` | runs the blocks' benches and every loop (follower with its switch on, adapter, returns, trim reference) at the crossings of the specification's ranges, outside CI; `doc/crossings.rst` records the figures |
| `make compensation_spread` | runs the settle bench at the three corners on copies of the circuit with Cc and Rz 15 % below and above their values, outside CI; `doc/crossings.rst` records the table |
| `make logic` | the logic's self-checking testbench around the model and its reset test in Icarus (`benches/logic.sh`), printing failures and unknown outputs |
| `make flow` | trim_sar through the stock OpenROAD flow at the slow and fast corners with a 5 % derate, printing the worst slacks and the violations |
| `make model_spectrum`, `make model_transfer`, `make model_trim_sweep` | long records on the model outside CI (8192-sample spectrum, transfer curve at 1501 levels, the search over 81 offsets) from `PARAMS`, by default `tests/cases/buttrack_typical.params`; the datasheet records their results |
| `make datasheet_png LABEL=...` | makes the datasheet's curves in `doc/` from a sign-off run's own files with `scripts/datasheet_plots.py`; LABEL names the run in every caption |

`make BENCH CORNER=slow_cold` runs one bench at one corner, for BENCH among settle, trim, trim_drift, offset_cm, offset_terms, loop, adapter, returns, reference, recovery, pedestal, droop, supply, startup, system, switch, long_track, track_start, noise and model (CORNER is typical by default).
