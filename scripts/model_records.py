"""Long records on the real-number model: spectrum, transfer curve and the trim search over many offsets."""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
import model_sim  # noqa: E402

def params_vdd(path):
    with open(path, encoding="ascii") as handle:
        found = re.search(r"\(([0-9.]+) V, ", handle.readline())
    if not found:
        raise ValueError(f"{path}: the first line gives no supply")
    return float(found.group(1))


def spectrum(params, out, vdd):
    count, tone_bin = 8192, 4009
    path = os.path.join(out, "spectrum.csv")
    model_sim.simulate("model_sndr_tb", params, out, f"+vdd={vdd}", f"+samples={path}", f"+count={count}",
        f"+tone_bin={tone_bin}")
    data = np.genfromtxt(path, delimiter=",", names=True, skip_header=1)
    if data.size != count:
        raise RuntimeError(f"{path}: {data.size} samples, expected {count}")
    return [f"spectrum: {count} samples, tone in bin {tone_bin} ({tone_bin / count * 1e3:.2f} kHz at 1 MS/s)",
            f"  SNDR with noise {measure.sndr_db(data['with_noise_v'], tone_bin):.2f} dB",
            f"  SNDR without noise {measure.sndr_db(data['without_noise_v'], tone_bin):.2f} dB"]


def transfer(params, out, vdd):
    levels = 1501
    path = os.path.join(out, "transfer.csv")
    model_sim.simulate("model_transfer_tb", params, out, f"+vdd={vdd}", f"+samples={path}", f"+levels={levels}")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size != levels:
        raise RuntimeError(f"{path}: {data.size} levels, expected {levels}")
    residual = measure.line_residual_pp(data["vin_v"], data["error_mv"])
    return [f"transfer: {levels} levels from 0.1 V to {vdd - 0.1:.1f} V, held value less input",
            f"  error {data['error_mv'].min():.3f} to {data['error_mv'].max():.3f} mV",
            f"  peak-to-peak after the best-fit line {residual:.3f} mV"]


def trim_sweep(params, out, vdd):
    first, last, step = -20.0, 20.0, 0.5
    path = os.path.join(out, "trim_sweep.csv")
    model_sim.simulate("model_trim_sweep_tb", params, out, f"+vdd={vdd}", f"+samples={path}",
        f"+first_mv={first}", f"+last_mv={last}", f"+step_mv={step}")
    data = np.genfromtxt(path, delimiter=",", names=True)
    expected = int(round((last - first) / step)) + 1
    if data.size != expected:
        raise RuntimeError(f"{path}: {data.size} searches, expected {expected}")
    trim_step = None
    with open(params, encoding="ascii") as handle:
        for line in handle:
            if line.startswith("trim_step_mv "):
                trim_step = float(line.split()[1])
    if trim_step is None:
        raise RuntimeError(f"{params}: no trim_step_mv")
    inside = (data["code"] > 0) & (data["code"] < 63)
    centred = np.abs(data["trimmed_mv"]) <= trim_step / 2
    misses = data[inside & ~centred]
    lines = [f"trim_sweep: {data.size} searches, untrimmed offset {first} to {last} mV in {step} mV steps",
             f"  {np.count_nonzero(inside)} end inside the code range, "
             f"{np.count_nonzero(inside & centred)} of them within half a step ({trim_step / 2:.3f} mV)",
             f"  at the end codes: {np.count_nonzero(data['code'] == 0)} at 0, "
             f"{np.count_nonzero(data['code'] == 63)} at 63",
             f"  largest trimmed offset inside the range {np.abs(data['trimmed_mv'][inside]).max():.3f} mV"]
    lines += [f"  miss: untrimmed {row['untrimmed_mv']:.2f} mV, code {int(row['code'])}, "
              f"trimmed {row['trimmed_mv']:.3f} mV" for row in misses]
    return lines


RECORDS = {"spectrum": spectrum, "transfer": transfer, "trim_sweep": trim_sweep}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("params", help="a parameter file written by the model bench")
    parser.add_argument("out", help="folder for the record")
    args = parser.parse_args()

    args.out = os.path.abspath(args.out)
    os.makedirs(args.out, exist_ok=True)
    lines = [f"model record from {args.params}"]
    lines += RECORDS[args.record](args.params, args.out, params_vdd(args.params))
    with open(os.path.join(args.out, f"{args.record}.txt"), "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
