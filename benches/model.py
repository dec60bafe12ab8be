"""buttrack model bench: block runs at this corner give the model's parameters, then Icarus runs the model."""

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import model_sim  # noqa: E402

ROOT = os.getcwd()
RUN = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
TEMP = float(os.environ["SIGNOFF_TEMP"])
EDGE = os.environ.get("SIGNOFF_EDGE")

SPAN = VDD - 0.2
MID = VDD / 2

# Coherent tone: 501 cycles in 1024 samples at 1 MS/s is 489.26 kHz
SAMPLES = 1024
TONE_BIN = 501
SAMPLE_RATE = 1e6

# Block run timeline (us)
# The trim reference takes 60 to 90 us from power-up to reach its full current, so
# every reading waits until 110 us.
OFFSET_START = 110.0
OFFSET_LEVELS = 17
CODE_START = OFFSET_START + 2 * OFFSET_LEVELS
CODE_TIME = 4.0
PEDESTAL_START = CODE_START + 2 * CODE_TIME
PEDESTAL_LEVELS = 9
STEP_START = PEDESTAL_START + 2 * PEDESTAL_LEVELS
SMALL_STEP = STEP_START + 8
SMALL_STEP_MV = 20.0
FIT_WINDOW = 400e-9
END = SMALL_STEP + 1


def analog_subckt():
    with open(os.path.join(ROOT, "spice", "buttrack.spice"), encoding="ascii") as handle:
        text = handle.read()
    found = re.search(r"^\.subckt buttrack_analog .*?^\.ends buttrack_analog$", text, re.M | re.S)
    if not found:
        raise RuntimeError("spice/buttrack.spice has no buttrack_analog subcircuit")
    return found.group(0) + "\n"


def preamble(title):
    return (f"* {title}\n"
            f".include {HEADER}\n"
            f".include {NETLIST}\n"
            f".include {os.path.join(RUN, 'analog.spice')}\n"
            f".include {os.path.join(ROOT, 'benches', 'drivers.spice')}\n")


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g}u {v:.6g}" for t, v in points) + ")"


def readings(text, source):
    """Every 'name = number' line of a run's output; a reading that is not a finite number fails."""
    values = {}
    for line in text.splitlines():
        found = re.match(r"^(\w+) = (\S+)$", line.strip())
        if found:
            value = float(found.group(2))
            if not np.isfinite(value):
                raise RuntimeError(f"{source}: {found.group(1)} reads {found.group(2)}")
            values[found.group(1)] = value
    return values


def run_deck(name, text):
    path = os.path.join(RUN, f"{name}.sp")
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=RUN, capture_output=True, text=True)
    with open(os.path.join(RUN, f"{name}.log"), "w", encoding="ascii", errors="replace") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    if re.search(r"^\s*error\b\s*:", result.stdout + result.stderr, re.M | re.I):
        raise RuntimeError(f"{name}: ngspice reported an error, see {name}.log")
    return readings(result.stdout, name)


def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise RuntimeError(f"{deck}: no reading for {', '.join(missing)}")
    return [values[name] for name in names]


def offset_level(k):
    return 0.1 + k * SPAN / (OFFSET_LEVELS - 1)


def pedestal_level(k):
    return 0.1 + k * SPAN / (PEDESTAL_LEVELS - 1)


def blocks_deck():
    """One transient for the offset curve, the trim step, pedestal, droop, slew and poles."""

    # input: offset staircase, mid-supply for the codes, pedestal levels, then the steps
    source = [(0, offset_level(0)), (OFFSET_START, offset_level(0))]
    for k in range(OFFSET_LEVELS):
        begin = OFFSET_START + 2 * k
        source += [(begin + 0.001, offset_level(k)), (begin + 2, offset_level(k))]
    source += [(CODE_START + 0.001, MID), (PEDESTAL_START, MID)]
    for k in range(PEDESTAL_LEVELS):
        begin = PEDESTAL_START + 2 * k
        source += [(begin + 0.001, pedestal_level(k)), (begin + 2, pedestal_level(k))]
    source += [(STEP_START + 0.001, MID - 0.7), (STEP_START + 2, MID - 0.7),
               (STEP_START + 2.001, MID + 0.7), (STEP_START + 4, MID + 0.7),
               (STEP_START + 4.001, MID - 0.7), (STEP_START + 6, MID - 0.7),
               (STEP_START + 6.001, MID), (SMALL_STEP, MID),
               (SMALL_STEP + 0.001, MID + SMALL_STEP_MV / 1000)]

    # switch: held open until 4 us, then opened for 0.7 us at every pedestal level
    switch = [(0, 0), (4, 0), (4.001, VDD)]
    for k in range(PEDESTAL_LEVELS):
        fall = PEDESTAL_START + 1.5 + 2 * k
        switch += [(fall, VDD), (fall + 0.001, 0), (fall + 0.7, 0), (fall + 0.701, VDD)]

    # trim: code 0, then 63, then back to 32
    low_bits = [(0, 0), (CODE_START + CODE_TIME, 0), (CODE_START + CODE_TIME + 0.001, VDD),
                (CODE_START + 2 * CODE_TIME, VDD), (CODE_START + 2 * CODE_TIME + 0.001, 0)]
    top_bit = [(0, VDD), (CODE_START, VDD), (CODE_START + 0.001, 0), (CODE_START + CODE_TIME, 0),
               (CODE_START + CODE_TIME + 0.001, VDD)]

    reads = []
    for k in range(OFFSET_LEVELS):
        t = OFFSET_START + 1.9 + 2 * k
        reads.append(f"meas tran off_hold_{k} find v(vhold) at={t}u")
        reads.append(f"meas tran off_src_{k} find v(src) at={t}u")
        reads.append(f"let off_mv_{k} = (off_hold_{k} - off_src_{k})*1000")
        reads.append(f"echo \"offset_mv_{k} = $&off_mv_{k}\"")
    code_reads = ((0, CODE_START + CODE_TIME - 0.1), (63, CODE_START + 2 * CODE_TIME - 0.1))
    for code, t in code_reads:
        reads.append(f"meas tran code_hold_{code} find v(vhold) at={t}u")
        reads.append(f"meas tran code_src_{code} find v(src) at={t}u")
        reads.append(f"let code_mv_{code} = (code_hold_{code} - code_src_{code})*1000")
        reads.append(f"echo \"code_{code}_mv = $&code_mv_{code}\"")
    for k in range(PEDESTAL_LEVELS):
        fall = PEDESTAL_START + 1.5 + 2 * k
        reads.append(f"meas tran ped_out_{k} find v(xdut.vout) at={fall - 0.001}u")
        reads.append(f"meas tran ped_early_{k} find v(vhold) at={fall + 0.021}u")
        reads.append(f"meas tran ped_late_{k} find v(vhold) at={fall + 0.481}u")
        reads.append(f"let ped_mv_{k} = (ped_early_{k} - ped_out_{k})*1000")
        reads.append(f"let droop_{k} = (ped_late_{k} - ped_early_{k})*1000/0.46")
        reads.append(f"echo \"pedestal_mv_{k} = $&ped_mv_{k}\"")
        reads.append(f"echo \"droop_mv_us_{k} = $&droop_{k}\"")

    return preamble("buttrack model parameters: offset curve, trim step, pedestal, droop, slew and poles") + f"""
vdd vdd 0 pwl(0 0 1u {VDD})
vhigh high 0 pwl(0 0 1u {VDD})
vswitch sample_in 0 {pwl(switch)}
vlow low_bits 0 {pwl(low_bits)}
vtop top_bit 0 {pwl(top_bit)}
xlines vdd 0 high sample_in 0 high low_bits low_bits low_bits low_bits low_bits top_bit en sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 drivers
vsrc src 0 {pwl(source)}
rsrc src vin 1k

xdut vdd 0 en vin vhold sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 cmp bias_ok buttrack_analog
xhold vhold 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set num_threads=1
save v(vhold) v(src) v(xdut.vout) v(en) v(bias_ok)
tran 0.5n {END}u 0 10n

meas tran en_up when v(en)={VDD / 2} rise=1
meas tran bias_up when v(bias_ok)={VDD / 2} rise=1
let startup_us = (bias_up - en_up)*1e6
echo "startup_us = $&startup_us"
{chr(10).join(reads)}
wrdata steps.txt v(vhold)
.endc
.end
"""


def small_deck():
    """Noise at vout in track at mid-range."""
    return preamble("buttrack model parameters: noise at vout") + f"""
vdd vdd 0 {VDD}
vhigh high 0 {VDD}
xlines vdd 0 high high 0 high 0 0 0 0 0 high en sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 drivers
vsrc src 0 dc {MID} ac 1
rsrc src vin 1k

xdut vdd 0 en vin vhold sample cal fb trim0 trim1 trim2 trim3 trim4 trim5 cmp bias_ok buttrack_analog
xhold vhold 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

btemp temp_c 0 v=temper

.control
set num_threads=1
op
let ktc_mv = sqrt(1.380649e-23*(v(temp_c) + 273.15)/2e-12)*1000
echo "ktc_mv = $&ktc_mv"

* In a DC operating point the bootstrap capacitor holds no charge, so noise is read at vout.
noise v(xdut.vout) vsrc dec 20 1k 1g 1
setplot noise2
let total_mv = onoise_total*1000
echo "noise_mv = $&total_mv"
.endc
.end
"""


def nand_deck():
    """cal_mux alone in cal, with vout swept to find where cmp switches."""
    return preamble("buttrack model parameters: threshold of the comparator nand") + f"""
vdd vdd 0 {VDD}
vcal cal 0 {VDD}
vmid vin 0 {MID}
vsweep sweep 0 {MID}
xmux vdd 0 vin sweep cal 0 inp inn cmp cal_mux
rinp inp 0 1g
rinn inn 0 1g

* the logic's input buffer as the load
xload cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
dc vsweep {MID - 0.4} {MID + 0.4} 0.5m
meas dc threshold when v(cmp)={VDD / 2} fall=1
echo "nand_threshold_v = $&threshold"
.endc
.end
"""


def step_deck(edge):
    """The settle bench itself, on the same netlist, for the comparison."""
    with open(os.path.join(ROOT, "benches", "settle.sp"), encoding="ascii") as handle:
        title, body = handle.read().split("\n", 1)
    # the cells and the drivers come from the preamble
    replaced = {".param edge=1\n": f".param edge={edge}\n",
                ".include $ROOT/spice/buttrack.spice\n": "",
                ".include $ROOT/benches/drivers.spice\n": ""}
    for line, replacement in replaced.items():
        if line not in body:
            raise RuntimeError(f"benches/settle.sp no longer has '{line.strip()}'")
        body = body.replace(line, replacement)
    if "$ROOT" in body:
        raise RuntimeError("benches/settle.sp includes a file that the model bench does not")
    return preamble(title.lstrip("* ")) + body


def measured(log, names, deck):
    """Values that meas lines printed, which the settle bench keeps unrounded."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s+=\s+(\S+)", log, re.M)
        if not found:
            raise RuntimeError(f"{deck}: no meas line for {name}")
        values[name] = float(found[-1])
    return values


def block_parameters():
    values = run_deck("blocks", blocks_deck())
    offsets = need(values, [f"offset_mv_{k}" for k in range(OFFSET_LEVELS)], "blocks")
    pedestals = need(values, [f"pedestal_mv_{k}" for k in range(PEDESTAL_LEVELS)], "blocks")
    droops = need(values, [f"droop_mv_us_{k}" for k in range(PEDESTAL_LEVELS)], "blocks")
    startup_us, code_0, code_63 = need(values, ["startup_us", "code_0_mv", "code_63_mv"], "blocks")

    wave = measure.read_columns(os.path.join(RUN, "steps.txt"), ["vhold"])
    t, v = wave["x"], wave["vhold"]
    step = STEP_START * 1e-6
    rise, _ = measure.max_slope(t, v, step + 2e-6, step + 3.5e-6, 5e-9)
    _, fall = measure.max_slope(t, v, step + 4e-6, step + 5.5e-6, 5e-9)
    f0, q = measure.fit_two_pole(t, v, SMALL_STEP * 1e-6, FIT_WINDOW)

    small = run_deck("small", small_deck())
    ktc_mv, noise_mv = need(small, ["ktc_mv", "noise_mv"], "small")
    (threshold,) = need(run_deck("nand", nand_deck()), ["nand_threshold_v"], "nand")

    middle = OFFSET_LEVELS // 2
    lines = [
        f"# buttrack model parameters at {os.environ.get('SIGNOFF_CORNER', '?')}"
        f" ({VDD} V, {TEMP} C), written by benches/model.py from its block runs",
        f"startup_us {startup_us:.6g}",
        f"f0_mhz {f0 / 1e6:.6g}",
        f"q {q:.6g}",
        f"slew_rise_v_us {rise / 1e6:.6g}",
        f"slew_fall_v_us {fall / 1e6:.6g}",
        f"untrimmed_mv {offsets[middle]:.6g}",
        f"trim_step_mv {(code_63 - code_0) / 63:.6g}",
        f"nand_threshold_v {threshold:.6g}",
        f"noise_mv {noise_mv:.6g}",
        f"ktc_mv {ktc_mv:.6g}",
    ]
    lines += [f"offset {offset_level(k):.6g} {offsets[k]:.6g}" for k in range(OFFSET_LEVELS)]
    lines += [f"pedestal {pedestal_level(k):.6g} {pedestals[k]:.6g}" for k in range(PEDESTAL_LEVELS)]
    lines += [f"droop {pedestal_level(k):.6g} {droops[k]:.6g}" for k in range(PEDESTAL_LEVELS)]
    path = os.path.join(RUN, "buttrack.params")
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")

    print(f"f0_mhz = {f0 / 1e6:.4f}")
    print(f"q = {q:.4f}")
    print(f"slew_rise_v_us = {rise / 1e6:.3f}")
    print(f"slew_fall_v_us = {fall / 1e6:.3f}")
    print(f"trim_step_mv = {(code_63 - code_0) / 63:.4f}")
    print(f"held_noise_mv = {np.hypot(noise_mv, ktc_mv):.4f}")
    return path


def run_model(top, params, *plusargs):
    return readings(model_sim.simulate(top, params, RUN, f"+vdd={VDD}", *plusargs), top)


def spectrum(params):
    path = os.path.join(RUN, "samples.csv")
    run_model("model_sndr_tb", params, f"+samples={path}", f"+count={SAMPLES}", f"+tone_bin={TONE_BIN}")
    with open(path, encoding="ascii") as handle:
        header = handle.readline().strip()
        if header != f"# fs_hz={SAMPLE_RATE:.0f} tone_bin={TONE_BIN} n={SAMPLES}":
            raise RuntimeError(f"samples.csv: unexpected first line '{header}'")
        data = np.genfromtxt(handle, delimiter=",", names=True)
    if data.size != SAMPLES:
        raise RuntimeError(f"samples.csv: {data.size} samples, expected {SAMPLES}")
    print(f"sndr_db = {measure.sndr_db(data['with_noise_v'], TONE_BIN):.2f}")
    print(f"sndr_clean_db = {measure.sndr_db(data['without_noise_v'], TONE_BIN):.2f}")


def comparison(params, edge):
    run_deck("step", step_deck(edge))
    with open(os.path.join(RUN, "step.log"), encoding="ascii", errors="replace") as handle:
        levels = measured(handle.read(), ["v_250", "v_final"], "step")
    transistor_mv = (levels["v_250"] - levels["v_final"]) * 1000
    model = run_model("model_step_tb", params, f"+edge={edge}")
    (model_mv,) = need(model, ["error_mv"], "model_step_tb")
    print(f"transistor_error_mv = {transistor_mv:.4f}")
    print(f"model_error_mv = {model_mv:.4f}")
    print(f"settle_difference_mv = {abs(model_mv - transistor_mv):.4f}")


def main():
    with open(os.path.join(RUN, "analog.spice"), "w", encoding="ascii") as handle:
        handle.write(analog_subckt())
    params = block_parameters()
    if EDGE is None:
        spectrum(params)
    else:
        comparison(params, int(float(EDGE)))


if __name__ == "__main__":
    main()
