import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet_plots as plots


def tone(n=1024, tone_bin=501, amplitude=0.7, offset=0.9):
    return offset + amplitude * np.sin(2 * np.pi * tone_bin * np.arange(n) / n)


# samples.csv

def write_samples(path, header="# fs_hz=1000000 tone_bin=501 n=1024", names="index,with_noise_v,without_noise_v", rows=None):
    if rows is None:
        record = tone()
        rows = [f"{i},{value + 1e-4 * (-1) ** i:.9f},{value:.9f}" for i, value in enumerate(record)]
    path.write_text("\n".join([header, names, *rows]) + "\n", encoding="ascii")
    return path


def test_read_samples(tmp_path):
    record = plots.read_samples(write_samples(tmp_path / "samples.csv"))
    assert record["fs_hz"] == 1e6
    assert record["tone_bin"] == 501
    assert record["noisy"][1] - record["clean"][1] == pytest.approx(-1e-4, abs=1e-9)


@pytest.mark.parametrize(
    "change",
    [
        {"header": "fs_hz=1000000 tone_bin=501 n=1024"},
        {"header": "# fs_hz=1000000 tone_bin=501"},
        {"header": "# fs_hz=1000000 tone_bin=600 n=1024"},
        {"names": "index,without_noise_v,with_noise_v"},
        {"rows": ["0,0.9,0.9"] * 1024},
        {"rows": [f"{i},0.9,x" for i in range(1024)]},
        {"rows": [f"{i},0.9" for i in range(1024)]},
        {"rows": [f"{i},0.9,0.9" for i in range(1023)]},
        {"rows": [f"{i},0.9,nan" for i in range(1024)]},
    ],
)
def test_read_samples_rejects(tmp_path, change):
    with pytest.raises(plots.RunError):
        plots.read_samples(write_samples(tmp_path / "samples.csv", **change))


def test_read_samples_missing(tmp_path):
    with pytest.raises(plots.RunError, match="missing"):
        plots.read_samples(tmp_path / "samples.csv")


# run.log figures

def test_printed(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("v_250               =  1.512355e-01\nerror_mv = 0.4511\n", encoding="ascii")
    assert plots.printed(log, ["v_250", "error_mv"]) == {"v_250": 0.1512355, "error_mv": 0.4511}


@pytest.mark.parametrize("text", ["error_mv = 0.45\nerror_mv = 0.46\n", "other = 1\n", "error_mv = nan\n", "error_mv = x\n"])
def test_printed_rejects(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text, encoding="ascii")
    with pytest.raises(plots.RunError):
        plots.printed(log, ["error_mv"])


# settle wave against its run.log

def write_settle(run, v_250):
    folder = run / "spec" / "settle" / plots.SETTLE_RUN
    folder.mkdir(parents=True)
    time = np.linspace(0, plots.FINAL_TIME, 3401)
    vhold = 0.15 + 0.5e-3 * np.exp(-(time - plots.STEP_TIME) / 60e-9) * (time > plots.STEP_TIME)
    lines = [f"{t:.10e} {v:.10e} {t:.10e} 0.15" for t, v in zip(time, vhold)]
    (folder / "settle_wave.txt").write_text("\n".join(lines) + "\n", encoding="ascii")
    (folder / "run.log").write_text(f"v_250 = {v_250:.7e}\nv_final = 0.15\nerror_mv = 0.009\n", encoding="ascii")


def test_read_settle(tmp_path):
    value = 0.15 + 0.5e-3 * np.exp(-(plots.READ_TIME - plots.STEP_TIME) / 60e-9)
    write_settle(tmp_path, value)
    assert plots.read_settle(tmp_path)["final"] == pytest.approx(0.15)


def test_read_settle_rejects_other_run(tmp_path):
    write_settle(tmp_path, 0.1512)
    with pytest.raises(plots.RunError, match="run.log"):
        plots.read_settle(tmp_path)
