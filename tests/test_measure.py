import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure


# read_columns

def write(path, text):
    path.write_text(text, encoding="ascii")
    return path


def test_read_columns_pairs(tmp_path):
    path = write(tmp_path / "run.txt", " 0.0 1.5 0.0 -2.0\n 1.0e-6 1.25 1.0e-6 -3.0\n")
    columns = measure.read_columns(path, ["vout", "iout"])
    assert list(columns) == ["x", "vout", "iout"]
    np.testing.assert_allclose(columns["x"], [0.0, 1e-6])
    np.testing.assert_allclose(columns["vout"], [1.5, 1.25])
    np.testing.assert_allclose(columns["iout"], [-2.0, -3.0])


@pytest.mark.parametrize("text", [
    "",
    "0 1 0 2\n",
    "0 1 0 2\n1 1 1\n",
    "0 1 0 2\n1 x 1 2\n",
    "0 1 0 2\n1 1 2 2\n",
    "0 1 0 2\n1 nan 1 2\n",
])
def test_read_columns_rejects(tmp_path, text):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(ValueError):
        measure.read_columns(path, ["a", "b"])


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(OSError):
        measure.read_columns(tmp_path / "absent.txt", ["a"])


# line_residual_pp

def test_line_residual_pp():
    x = np.array([-1.0, 0.0, 1.0])
    # x^2 on three points leaves residuals of 1/3, -2/3 and 1/3 around its line
    assert measure.line_residual_pp(x, x**2 + 5 * x - 3) == pytest.approx(1.0)
    assert measure.line_residual_pp(x, -2 * x**2) == pytest.approx(2.0)
    assert measure.line_residual_pp(x, 4 * x + 1) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("x, y", [
    ([0, 1], [0, 1]),
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [0, np.inf, 1]),
    ([1, 1, 1], [0, 1, 2]),
])
def test_line_residual_pp_rejects(x, y):
    with pytest.raises(ValueError):
        measure.line_residual_pp(x, y)


# tian_loop_gain

def tian_runs(freq):
    # An amplifier of gain -A(s) drives node x through Ro. The break lies between
    # x and the input node y, which is loaded by Rin || Cin, and Rl loads x.
    s = 2j * np.pi * freq
    gain = 1000.0 / (1 + s / (2 * np.pi * 1e3))
    ro, rl = 10e3, 50e3
    zin = 1.0 / (1.0 / 20e3 + s * 1e-12)
    runs = []
    for source, injected in ((1.0, 0.0), (0.0, 1.0)):
        v, i = np.empty_like(s), np.empty_like(s)
        for k in range(len(s)):
            # unknowns v(x), v(y), i from x through the source to y
            matrix = np.array([
                [-1 / ro - 1 / rl, -gain[k] / ro, -1.0],
                [0.0, -1 / zin[k], 1.0],
                [1.0, -1.0, 0.0],
            ])
            rhs = np.array([-injected, 0.0, source])
            v[k], _, i[k] = np.linalg.solve(matrix, rhs)
        runs.append((v, i))
    expected = gain * zin * rl / (ro * zin + ro * rl + zin * rl)
    return runs, expected


def test_tian_loop_gain():
    freq = np.logspace(1, 8, 30)
    (v1, i1), (v2, i2) = tian_runs(freq)[0]
    expected = tian_runs(freq)[1]
    np.testing.assert_allclose(measure.tian_loop_gain(v1, i1, v2, i2), expected, rtol=1e-9)
    assert measure.tian_loop_gain(v1, i1, v2, i2)[0].real > 0
    assert not np.allclose(measure.tian_loop_gain(v1, -i1, v2, -i2), expected, rtol=0.1)


def test_tian_loop_gain_rejects():
    with pytest.raises(ValueError):
        measure.tian_loop_gain([1j, 2j], [1j], [1j, 2j], [1j, 2j])
    with pytest.raises(ValueError):
        measure.tian_loop_gain([np.nan], [1j], [1j], [1j])


def write_tian(path, freq, v, i):
    lines = [f"{f:.9e} {a.real:.12e} {f:.9e} {a.imag:.12e} {f:.9e} {b.real:.12e} {f:.9e} {b.imag:.12e}"
             for f, a, b in zip(freq, v, i)]
    return write(path, "\n".join(lines) + "\n")


def test_tian_loop_gain_files(tmp_path):
    freq = np.logspace(1, 8, 30)
    ((v1, i1), (v2, i2)), expected = tian_runs(freq)
    first = write_tian(tmp_path / "voltage.txt", freq, v1, i1)
    second = write_tian(tmp_path / "current.txt", freq, v2, i2)
    read_freq, gain = measure.tian_loop_gain_files(first, second)
    np.testing.assert_allclose(read_freq, freq, rtol=1e-8)
    np.testing.assert_allclose(gain, expected, rtol=1e-6)
    swapped = measure.tian_loop_gain_files(second, first)[1]
    assert not np.allclose(swapped, expected, rtol=0.1)


def test_tian_loop_gain_files_rejects(tmp_path):
    freq = np.logspace(1, 8, 30)
    ((v1, i1), (v2, i2)), _ = tian_runs(freq)
    first = write_tian(tmp_path / "voltage.txt", freq, v1, i1)
    shifted = write_tian(tmp_path / "shifted.txt", freq * 1.1, v2, i2)
    short = write_tian(tmp_path / "short.txt", freq[:-1], v2[:-1], i2[:-1])
    garbled = write(tmp_path / "garbled.txt", "1.0 2.0 1.0\n")
    for other in (shifted, short, garbled, tmp_path / "absent.txt"):
        with pytest.raises((ValueError, OSError)):
            measure.tian_loop_gain_files(first, other)


# phase_margin

def two_pole(freq, dc=1000.0, first=1e3, second=1e6):
    s = 2j * np.pi * freq
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_two_pole():
    # With dc * first equal to second, unity gain falls where u (1 + u) = 1 for
    # u = (f / second)^2, so f = 0.786 MHz and the margin is
    # 180 - (90 - 0.073) - 38.17 = 51.90 degrees.
    freq = np.logspace(0, 9, 1801)
    assert measure.phase_margin(freq, two_pole(freq)) == pytest.approx(51.90, abs=0.1)


def test_phase_margin_single_pole():
    freq = np.logspace(0, 9, 901)
    assert measure.phase_margin(freq, two_pole(freq, second=1e15)) == pytest.approx(90.0, abs=0.1)


@pytest.mark.parametrize("phase, margin", [
    ([-90, -90, -150, -150], 90.0),
    ([-150, -150, -90, -90], 30.0),
])
def test_phase_margin_first_crossing(phase, margin):
    # |T| falls through 1 twice, and only the first crossing counts
    freq = np.array([1.0, 10.0, 100.0, 1000.0])
    gain = np.array([10.0, 0.1, 10.0, 0.1]) * np.exp(1j * np.radians(phase))
    assert measure.phase_margin(freq, gain) == pytest.approx(margin)


def test_unity_crossing_two_pole():
    # the crossing of the two-pole case above, 0.786 MHz
    freq = np.logspace(0, 9, 1801)
    assert measure.unity_crossing(freq, two_pole(freq)) == pytest.approx(0.786e6, rel=0.01)
    assert measure.unity_crossing(freq, two_pole(freq, dc=100.0)) < 0.2e6


def test_unity_crossing_rejects():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(ValueError):
        measure.unity_crossing(freq, np.full(freq.size, 0.5 + 0j))
    with pytest.raises(ValueError):
        measure.unity_crossing(freq[:5], two_pole(freq))


def test_phase_margin_rejects():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(ValueError):
        measure.phase_margin(freq, np.full(freq.size, 0.5 + 0j))
    with pytest.raises(ValueError):
        measure.phase_margin(freq[::-1], two_pole(freq))
    with pytest.raises(ValueError):
        measure.phase_margin(freq, two_pole(freq)[:-1])


# trim_step

def test_trim_step():
    codes = np.arange(64)
    step, low, high = measure.trim_step(codes, 10.0 - 0.5 * codes)
    assert (step, low, high) == pytest.approx((-0.5, 10.0, -21.5))

    shuffled = np.array([40, 3, 63, 0, 17])
    step, low, high = measure.trim_step(shuffled, 2.0 * shuffled - 7.0)
    assert (step, low, high) == pytest.approx((2.0, -7.0, 119.0))
    step, low, high = measure.trim_step(shuffled[::-1], (2.0 * shuffled - 7.0)[::-1])
    assert (low, high) == pytest.approx((-7.0, 119.0))


@pytest.mark.parametrize("codes, offsets", [
    ([1], [1.0]),
    ([0, 1, 2], [1.0, 2.0]),
    ([0, 1], [1.0, np.nan]),
    ([5, 5, 5], [1.0, 2.0, 3.0]),
])
def test_trim_step_rejects(codes, offsets):
    with pytest.raises(ValueError):
        measure.trim_step(codes, offsets)


# sndr_db

def tone(count=1024, tone_bin=501, amplitude=0.7, noise=0.0, seed=3):
    index = np.arange(count)
    record = 0.9 + amplitude * np.sin(2 * np.pi * tone_bin * index / count + 0.3)
    return record + np.random.default_rng(seed).normal(0.0, noise, count)


def test_sndr_known_noise():
    # 0.7 V peak against 0.7 mV rms is 20 log10(0.495 / 0.0007) = 56.99 dB
    assert measure.sndr_db(tone(noise=0.7e-3), 501) == pytest.approx(56.99, abs=0.3)
    assert measure.sndr_db(tone(noise=1.4e-3), 501) == pytest.approx(56.99 - 6.02, abs=0.3)


def test_sndr_known_distortion():
    index = np.arange(1024)
    record = tone() + 0.007 * np.sin(2 * np.pi * 3 * 501 * index / 1024)
    assert measure.sndr_db(record, 501) == pytest.approx(40.0, abs=0.01)


def test_sndr_counts_nyquist_once():
    # a tone at fs/2 has its whole amplitude as rms
    nyquist = 0.7e-3 * np.cos(np.pi * np.arange(1024))
    expected = 10 * np.log10(0.7 ** 2 / 2 / 0.7e-3 ** 2)
    assert measure.sndr_db(tone() + nyquist, 501) == pytest.approx(expected, abs=0.01)
    assert measure.sndr_db(tone() + 1.5 + nyquist, 501) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("samples, tone_bin", [
    (tone()[:8], 3),
    (np.append(tone()[:-1], np.nan), 501),
    (tone(), 512),
    (tone(), 0),
    (tone(), 256),
    (tone(), 501.5),
    (tone(), 499),
    (["a"] * 1024, 501),
])
def test_sndr_rejects(samples, tone_bin):
    with pytest.raises(ValueError):
        measure.sndr_db(samples, tone_bin)


def test_bin_power_parseval():
    power = measure.bin_power(tone(amplitude=0.7) - 0.9)
    assert power[501] == pytest.approx(0.7 ** 2 / 2, rel=1e-9)
    assert power.sum() == pytest.approx(0.7 ** 2 / 2, rel=1e-9)
    with pytest.raises(ValueError):
        measure.bin_power(tone()[:8])


# step_response, fit_two_pole

def test_step_response_ends_and_overshoot():
    t = np.linspace(-1e-8, 1e-6, 20001)
    for q in (0.3, 0.5, 0.7, 2.0):
        response = measure.step_response(t, 10e6, q)
        assert response[0] == 0.0
        assert response[-1] == pytest.approx(1.0, abs=1e-6)
    # overshoot of a Q of 2: exp(-pi / sqrt(4 Q^2 - 1)) = 44.4 %
    assert measure.step_response(t, 10e6, 2.0).max() == pytest.approx(1.444, abs=0.002)
    assert measure.step_response(t, 10e6, 0.5).max() <= 1.0


@pytest.mark.parametrize("f0, q", [(15e6, 0.7), (6e6, 1.3), (40e6, 0.45)])
def test_fit_two_pole_known(f0, q):
    t = np.linspace(0.0, 1e-6, 8001)
    v = 0.9 - 0.02 * measure.step_response(t - 2e-7, f0, q)
    fitted_f0, fitted_q = measure.fit_two_pole(t, v, 2e-7, 6e-7)
    assert fitted_f0 == pytest.approx(f0, rel=0.01)
    assert fitted_q == pytest.approx(q, rel=0.01)


def test_fit_two_pole_rejects():
    t = np.linspace(0.0, 1e-6, 8001)
    v = 0.9 + 0.02 * measure.step_response(t - 2e-7, 15e6, 0.7)
    with pytest.raises(ValueError):
        measure.fit_two_pole(t, np.full(t.size, 0.9), 2e-7, 6e-7)
    with pytest.raises(ValueError):
        measure.fit_two_pole(t, v, 2e-7, 9e-7)
    with pytest.raises(ValueError):
        measure.fit_two_pole(t[:-1], v, 2e-7, 6e-7)
    with pytest.raises(ValueError):
        measure.fit_two_pole(t, 0.9 + 0.02 * (t > 2e-7), 2e-7, 6e-7)


# max_slope

def test_max_slope_both_orders():
    t = np.linspace(0.0, 3e-6, 30001)
    up_first = np.interp(t, [0, 1e-6, 1.1e-6, 2e-6, 2.4e-6, 3e-6], [0.2, 0.2, 1.6, 1.6, 0.2, 0.2])
    down_first = np.interp(t, [0, 1e-6, 1.4e-6, 2e-6, 2.1e-6, 3e-6], [1.6, 1.6, 0.2, 0.2, 1.6, 1.6])
    assert measure.max_slope(t, up_first, 0.5e-6, 2.9e-6, 5e-9) == pytest.approx((14e6, 3.5e6), rel=1e-3)
    assert measure.max_slope(t, down_first, 0.5e-6, 2.9e-6, 5e-9) == pytest.approx((14e6, 3.5e6), rel=1e-3)


def test_max_slope_rejects():
    t = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(ValueError):
        measure.max_slope(t, t, 0.0, 2e-6, 1e-8)
    with pytest.raises(ValueError):
        measure.max_slope(t, t, 0.0, 1e-6, 2e-6)
    with pytest.raises(ValueError):
        measure.max_slope(t, t[:-1], 0.0, 1e-6, 1e-8)
