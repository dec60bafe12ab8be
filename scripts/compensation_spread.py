"""Settle bench on copies of the circuit with the Miller capacitor and nulling resistor moved by 15 %."""

import itertools
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CORNERS = ["typical", "slow_cold", "fast_hot"]
EDGES = [1, -1]
SPREAD = 0.15
COPIED = ["spice", "benches", "signoff", "scripts", "tests", "rtl", "layout"]

CC_LINE = re.compile(r"^(xcc nz vout sky130_fd_pr__cap_mim_m3_1) w=(\S+) l=(\S+)$", re.M)
RZ_LINE = re.compile(r"^(xrz o1 nz vss sky130_fd_pr__res_high_po_1p41) l=(\S+)$", re.M)
RESULT = re.compile(r"^settle (\S+) edge=(\S+): (.*)$", re.M)


def patched_stage(text, cc_scale, rz_scale):
    cc = CC_LINE.search(text)
    rz = RZ_LINE.search(text)
    if not cc or not rz:
        raise ValueError("xcc or xrz not found in gain_stage")

    # the MIM capacitor stays square, so its side moves by the square root
    side = float(cc.group(2)) * math.sqrt(cc_scale)
    length = float(rz.group(2)) * rz_scale
    text = CC_LINE.sub(f"{cc.group(1)} w={side:.2f} l={side:.2f}", text)
    text = RZ_LINE.sub(f"{rz.group(1)} l={length:.2f}", text)
    return text, side, length


def make_copy(folder, cc_scale, rz_scale):
    if os.path.exists(folder):
        shutil.rmtree(folder)
    for name in COPIED:
        shutil.copytree(os.path.join(ROOT, name), os.path.join(folder, name))
    for name in ["layout", "rtl"]:
        shutil.copytree(os.path.join(ROOT, "build", name), os.path.join(folder, "build", name))

    path = os.path.join(folder, "spice", "gain_stage.spice")
    with open(path) as handle:
        text, side, length = patched_stage(handle.read(), cc_scale, rz_scale)
    with open(path, "w") as handle:
        handle.write(text)
    return side, length


def run_settle(folder, corner):
    command = ["signoff", "sim", "signoff/buttrack.toml", "settle", "--corner", corner,
               "--samples", "0", "-j", "2", "--out", os.path.join(folder, "runs", corner)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if not RESULT.search(done.stdout):
        print(done.stdout[-2000:], done.stderr[-2000:], file=sys.stderr)
    figures = {}
    for corner_name, edge, fields in RESULT.findall(done.stdout):
        values = dict(item.split("=", 1) for item in fields.split(", ") if "=" in item)
        figures[int(float(edge))] = values
    return figures


def main():
    out = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "compensation_spread"))
    scales = [1 - SPREAD, 1 + SPREAD]
    rows = []
    for cc_scale, rz_scale in itertools.product(scales, scales):
        name = f"cc{round(cc_scale * 100)}_rz{round(rz_scale * 100)}"
        folder = os.path.join(out, name)
        side, length = make_copy(folder, cc_scale, rz_scale)
        for corner in CORNERS:
            figures = run_settle(folder, corner)
            for edge in EDGES:
                values = figures.get(edge, {})
                rows.append((cc_scale, rz_scale, side, length, corner, edge,
                             values.get("error_mv", "none"), values.get("v_before", "none")))

    print("| Cc | Rz | Cc side (um) | Rz length (um) | corner | edge | error (mV) | vhold before the step (V) |")
    print("|---|---|---|---|---|---|---|---|")
    for cc_scale, rz_scale, side, length, corner, edge, error, before in rows:
        print(f"| {cc_scale:.2f} | {rz_scale:.2f} | {side:.2f} | {length:.2f} | {corner} | {edge} | {error} | {before} |")

    # a run that printed no error counts as a failure
    missing = [row for row in rows if row[6] == "none"]
    if missing:
        print(f"compensation_spread: {len(missing)} runs printed no error", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
