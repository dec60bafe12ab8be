#!/usr/bin/env python3
"""Datasheet figures from the files of a sign-off run."""

import argparse
import io
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

FIGURES = ("settle", "offset_cm", "pedestal", "spectrum")
CORNERS = ("typical", "slow_cold", "fast_hot")
OUTPUTS = {
    "settle": "settle_step.png",
    "offset_cm": "offset_over_range.png",
    "pedestal": "pedestal_over_range.png",
    "spectrum": "model_spectrum.png",
}

# settle bench: the source steps at 15 us, the error is read at 15.2505 us against 17 us
SETTLE_RUN = "slow_cold_edge_-1"
STEP_TIME = 15e-6
READ_TIME = 15.2505e-6
FINAL_TIME = 17e-6

OFFSET_LEVELS = 86
PEDESTAL_LEVELS = 9
SPECTRUM_RUN = "typical"

# 0 dBFS is a sine over the whole input range at 1.8 V (0.1 V to 1.7 V)
FULL_SCALE_AMPLITUDE = 0.8


class RunError(Exception):
    pass


# run files

def need(path):
    if not path.is_file():
        raise RunError(f"{path}: missing")
    return path


def columns(path, names):
    try:
        return measure.read_columns(need(path), names)
    except (ValueError, UnicodeDecodeError) as error:
        raise RunError(f"{path}: {error}") from error


def printed(log, names):
    """Figures that a deck printed as "name = value", each exactly once."""
    text = need(log).read_text(encoding="utf-8", errors="replace")
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise RunError(f"{log}: {name} printed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise RunError(f"{log}: {name} = {found[0]} is not a number") from error
        if not np.isfinite(values[name]):
            raise RunError(f"{log}: {name} = {found[0]}")
    return values


def deck_vdd(deck):
    text = need(deck).read_text(encoding="utf-8", errors="replace")
    found = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", text, flags=re.MULTILINE)
    if not found or len(set(map(float, found))) != 1:
        raise RunError(f"{deck}: .param vdd set to {found or 'nothing'}, expected one value")
    return float(found[0])


def read_settle(run):
    folder = run / "spec" / "settle" / SETTLE_RUN
    wave_path = folder / "settle_wave.txt"
    wave = columns(wave_path, ["vhold", "vin"])
    figures = printed(folder / "run.log", ["v_250", "v_final", "error_mv"])

    time = wave["x"]
    if np.any(np.diff(time) <= 0) or time[0] > STEP_TIME or time[-1] < FINAL_TIME * (1 - 1e-9):
        raise RunError(f"{wave_path}: time does not run from before the step to {FINAL_TIME * 1e6:g} us")

    # The wave must be the one the printed figure came from, so the plot and the table agree.
    v_250 = float(np.interp(READ_TIME, time, wave["vhold"]))
    v_final = float(wave["vhold"][-1])
    if abs(v_250 - figures["v_250"]) > 2e-6 or abs(v_final - figures["v_final"]) > 2e-6:
        raise RunError(
            f"{wave_path}: vhold reads {v_250:.6g} V at 250 ns and {v_final:.6g} V at the end, "
            f"run.log {figures['v_250']:.6g} and {figures['v_final']:.6g} V"
        )

    return {"wave": wave, "final": v_final, "error_mv": figures["error_mv"]}


def read_offset_curve(folder):
    path = folder / "offset_cm.txt"
    data = columns(path, ["error_mv"])
    if len(data["x"]) != OFFSET_LEVELS:
        raise RunError(f"{path}: {len(data['x'])} levels, expected {OFFSET_LEVELS}")
    residual = measure.line_residual(data["x"], data["error_mv"])
    return data["x"], residual, measure.line_residual_pp(data["x"], data["error_mv"])


def read_offset_cm(run):
    bench = run / "spec" / "offset_cm"
    curves = {}
    for corner in CORNERS:
        samples = []
        for folder in bench.glob(f"{corner}_sample_*"):
            number = folder.name.rsplit("_", 1)[1]
            if not number.isdigit():
                raise RunError(f"{folder}: not a sample folder")
            samples.append((int(number), folder))
        if not samples:
            raise RunError(f"{bench}: no {corner}_sample_* folders")
        curves[corner] = [read_offset_curve(folder) for _, folder in sorted(samples)]
    curves["plain"] = {corner: read_offset_curve(bench / corner) for corner in ("slow_cold", "fast_hot")}
    return curves


def read_pedestal(run):
    curves = {}
    for corner in CORNERS:
        folder = run / "spec" / "pedestal" / corner
        vdd = deck_vdd(folder / "run.sp")
        names = [f"ped_{k}" for k in range(PEDESTAL_LEVELS)]
        figures = printed(folder / "run.log", names)
        levels = 0.1 + np.arange(PEDESTAL_LEVELS) * (vdd - 0.2) / (PEDESTAL_LEVELS - 1)
        curves[corner] = (vdd, levels, np.array([figures[name] for name in names]))
    return curves


def read_samples(path):
    """The model bench's record: header, column names, then one held voltage per sample."""
    lines = need(path).read_text(encoding="ascii", errors="replace").splitlines()
    if len(lines) < 3:
        raise RunError(f"{path}: too short")

    header = dict(re.findall(r"(\w+)=(\S+)", lines[0]))
    if not lines[0].startswith("#") or set(header) != {"fs_hz", "tone_bin", "n"}:
        raise RunError(f"{path}: first line must be '# fs_hz=... tone_bin=... n=...'")
    try:
        fs_hz = float(header["fs_hz"])
        tone_bin = int(header["tone_bin"])
        n = int(header["n"])
    except ValueError as error:
        raise RunError(f"{path}: {lines[0]!r} is garbled") from error
    if fs_hz <= 0 or n < 8 or n % 2 or not 0 < tone_bin < n // 2:
        raise RunError(f"{path}: fs_hz={fs_hz:g}, n={n}, tone_bin={tone_bin} do not make a spectrum")

    if lines[1].replace(" ", "") != "index,with_noise_v,without_noise_v":
        raise RunError(f"{path}: second line must be 'index,with_noise_v,without_noise_v'")

    rows = [line for line in lines[2:] if line.strip()]
    if len(rows) != n:
        raise RunError(f"{path}: {len(rows)} samples, header says {n}")
    table = []
    for number, line in enumerate(rows, start=3):
        fields = line.split(",")
        try:
            if len(fields) != 3:
                raise ValueError
            table.append([float(field) for field in fields])
        except ValueError:
            raise RunError(f"{path}:{number}: expected three numbers, got {line!r}") from None
    table = np.array(table)
    if not np.all(np.isfinite(table)):
        raise RunError(f"{path}: contains inf or nan")
    if not np.array_equal(table[:, 0], np.arange(n)):
        raise RunError(f"{path}: index must run from 0 to {n - 1}")

    return {"fs_hz": fs_hz, "tone_bin": tone_bin, "noisy": table[:, 1], "clean": table[:, 2]}


def read_spectrum(run):
    path = run / "spec" / "model" / SPECTRUM_RUN / "samples.csv"
    record = read_samples(path)
    for name in ("noisy", "clean"):
        try:
            record[f"{name}_sndr"] = measure.sndr_db(record[name], record["tone_bin"])
        except ValueError as error:
            raise RunError(f"{path}: {name} record: {error}") from error
    return record


# spectrum

def dbfs(record):
    full_scale = FULL_SCALE_AMPLITUDE ** 2 / 2
    return 10 * np.log10(np.maximum(measure.bin_power(record), 1e-30) / full_scale)


# figures

def pyplot():
    # matplotlib and PIL are imported only here, so that the unit tests need numpy alone.
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.color": "0.88", "legend.fontsize": 7})
    return plt


def new_figure(plt, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(6.4, 4.0), dpi=100, sharex=rows > 1)
    return figure, axes


def save(plt, figure, caption, label, path):
    from PIL import Image

    lines = textwrap.wrap(f"{caption}. Run: {label}.", 118)
    figure.text(0.01, 0.012, "\n".join(lines), fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.01 + 0.03 * len(lines), 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)

    # A palette of 128 colours keeps a plot of 20 antialiased curves well under 60 kB.
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=128).save(path, optimize=True)


def plot_settle(plt, data, label, path):
    wave = data["wave"]
    time_us = wave["x"] * 1e6
    window = (time_us >= 14.9) & (time_us <= 15.8)
    mark_us = READ_TIME * 1e6

    figure, (top, bottom) = new_figure(plt, rows=2)
    top.plot(time_us[window], wave["vin"][window], color="0.55", lw=1.0, label="vin")
    top.plot(time_us[window], wave["vhold"][window], color="tab:blue", lw=1.2, label="vhold")
    top.set_ylabel("V")
    top.set_title("1.4 V falling step into 2 pF, slow_cold (ss, 1.7 V, -40 C)")
    top.legend(loc="upper right")

    error_mv = (wave["vhold"] - data["final"]) * 1e3
    bottom.plot(time_us[window], error_mv[window], color="tab:blue", lw=1.0)
    bottom.axhspan(-1, 1, color="tab:green", alpha=0.12, lw=0)
    bottom.axhline(1, color="tab:green", lw=0.7)
    bottom.axhline(-1, color="tab:green", lw=0.7)
    for axes in (top, bottom):
        axes.axvline(mark_us, color="tab:red", lw=0.8, ls="--")
    bottom.annotate(
        f"250 ns: {data['error_mv']:.3f} mV",
        xy=(mark_us, 0),
        xytext=(mark_us + 0.04, 2.2),
        color="tab:red",
        fontsize=7,
    )
    bottom.set_ylim(-4, 4)
    bottom.set_xlim(14.9, 15.8)
    bottom.set_ylabel("vhold - final (mV)")
    bottom.set_xlabel("time (us)")
    save(plt, figure, "Settle bench at slow_cold, edge -1 (falling)", label, path)


def plot_offset_cm(plt, curves, label, path):
    figure, axes = new_figure(plt)
    colors = {"typical": "0.55", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
    for corner in CORNERS:
        samples = curves[corner]
        spread = [pp for _, _, pp in samples]
        for index, (x, residual, _) in enumerate(samples):
            axes.plot(
                x,
                residual,
                color=colors[corner],
                lw=0.5,
                alpha=0.45,
                label=f"{corner}, {len(samples)} samples ({min(spread):.2f} to {max(spread):.2f} mV p-p)" if index == 0 else None,
            )
    for corner, plain in curves["plain"].items():
        x, residual, pp = plain
        axes.plot(x, residual, color="black", lw=1.2, ls="--" if corner == "slow_cold" else "-",
                  label=f"{corner}, no mismatch ({pp:.3f} mV p-p)")
    axes.set_xlabel("input (V)")
    axes.set_ylabel("error after the best-fit line (mV)")
    axes.set_title("Follower error over the input range, limit 2 mV peak to peak")
    axes.legend(loc="best", fontsize=7)
    save(plt, figure, "The offset_cm bench, mismatch samples at the three corners and the extreme corners without", label, path)


def plot_pedestal(plt, curves, label, path):
    figure, axes = new_figure(plt)
    for corner, color in zip(CORNERS, ("0.2", "tab:blue", "tab:red")):
        vdd, levels, pedestal = curves[corner]
        axes.plot(levels, pedestal, color=color, lw=1.2, marker="o", ms=3,
                  label=f"{corner}, {vdd:g} V ({np.ptp(pedestal):.2f} mV p-p)")
    axes.set_xlabel("input (V)")
    axes.set_ylabel("pedestal (mV)")
    axes.set_title("Hold pedestal over the input range, limit 1 mV peak to peak")
    axes.legend(loc="best")
    save(plt, figure, "The pedestal bench at the three corners", label, path)


def plot_spectrum(plt, record, label, path):
    n = record["noisy"].size
    frequency_khz = np.arange(n // 2 + 1) * record["fs_hz"] / n / 1e3
    tone_khz = frequency_khz[record["tone_bin"]]

    # DC is left out: it is the held offset and the mid-range level, not part of the SNDR.
    figure, axes = new_figure(plt)
    axes.plot(frequency_khz[1:], dbfs(record["clean"])[1:], color="tab:orange", alpha=0.5, lw=0.8,
              label=f"without noise, SNDR {record['clean_sndr']:.1f} dB")
    axes.plot(frequency_khz[1:], dbfs(record["noisy"])[1:], color="tab:blue", lw=0.8,
              label=f"with noise, SNDR {record['noisy_sndr']:.1f} dB")
    axes.set_xlim(0, frequency_khz[-1])
    axes.set_ylim(-180, 5)
    axes.set_yticks(np.arange(-180, 1, 20))
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"Model at typical, 1.4 V p-p tone at {tone_khz:.1f} kHz, {n} samples at "
                   f"{record['fs_hz'] / 1e6:g} MS/s, no window")
    axes.legend(loc="lower left")
    save(plt, figure, "Model bench at typical", label, path)


READERS = {"settle": read_settle, "offset_cm": read_offset_cm, "pedestal": read_pedestal, "spectrum": read_spectrum}
PLOTTERS = {"settle": plot_settle, "offset_cm": plot_offset_cm, "pedestal": plot_pedestal, "spectrum": plot_spectrum}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="sign-off run folder, such as build/signoff/buttrack")
    parser.add_argument("label", help="the run as the captions name it")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNGs (doc)")
    parser.add_argument("--only", default=",".join(FIGURES), help=f"figures to make, from {','.join(FIGURES)}")
    args = parser.parse_args(argv)

    chosen = [name.strip() for name in args.only.split(",") if name.strip()]
    unknown = sorted(set(chosen) - set(FIGURES))
    if unknown or not chosen:
        parser.error(f"--only takes names from {','.join(FIGURES)}")

    # Read everything before writing anything, so a bad file leaves the old PNGs in place.
    try:
        data = {name: READERS[name](args.run) for name in chosen}
    except RunError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    plt = pyplot()
    args.out.mkdir(parents=True, exist_ok=True)
    for name in chosen:
        path = args.out / OUTPUTS[name]
        PLOTTERS[name](plt, data[name], args.label, path)
        print(f"{path}: {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
