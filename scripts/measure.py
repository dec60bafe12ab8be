"""Measurements shared by the benches."""

import numpy as np


def _vector(values, name, minimum=2, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: needs at least {minimum} points, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains inf or nan")
    return array


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"length mismatch: {lengths}")


def read_columns(path, names):
    """Read a wrdata file (x1 y1 x2 y2 ...) into a dict with "x" and one entry per name."""
    names = list(names)
    if not names:
        raise ValueError("no column names given")
    if "x" in names or len(set(names)) != len(names):
        raise ValueError(f"column names must be unique and not 'x': {names}")

    rows = []
    with open(path, encoding="ascii", errors="strict") as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise ValueError(
                    f"{path}:{number}: {len(fields)} fields, expected {2 * len(names)}"
                )
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: not a number") from error

    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: contains inf or nan")

    # wrdata repeats the sweep before every vector, so the copies must agree
    x = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.allclose(table[:, column], x, rtol=1e-9, atol=0.0):
            raise ValueError(f"{path}: x column {column // 2 + 1} differs from the first")

    result = {"x": x}
    for index, name in enumerate(names):
        result[name] = table[:, 2 * index + 1]
    return result


def line_residual(x, y):
    """y less the least-squares line through it."""
    x = _vector(x, "x", minimum=3)
    y = _vector(y, "y", minimum=3)
    _same_length(x=x, y=y)
    if np.ptp(x) == 0:
        raise ValueError("x has no spread")

    slope, offset = np.polyfit(x, y, 1)
    return y - (slope * x + offset)


def line_residual_pp(x, y):
    """Peak-to-peak of y after the least-squares line through it is removed."""
    return float(np.ptp(line_residual(x, y)))


def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain T from the two AC runs of Tian's method.

    The probe sits at node x on the driving side of the break, a voltage source
    with its + terminal at x and a current source into x. Run 1 sets the voltage
    source to 1 V and run 2 sets the current source to 1 A with the voltage source
    at 0 V. v is the voltage at x and i is the current from x through the voltage
    source. The formula is Tian's, from M. Tian, V. Visvanathan, J. Hantgan and
    K. Kundert, "Striving for small-signal stability", IEEE Circuits and Devices
    Magazine, 2001, written as in Frank Wiedmann's loop-gain examples, with T
    positive at low frequency for negative feedback.
    """
    arrays = {}
    for name, values in (("v1", v1), ("i1", i1), ("v2", v2), ("i2", i2)):
        arrays[name] = _vector(values, name, minimum=1, dtype=complex)
    _same_length(**arrays)
    v1, i1, v2, i2 = arrays["v1"], arrays["i1"], arrays["v2"], arrays["i2"]

    ratio = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(ratio == 1):
        raise ValueError("Tian ratio is exactly 1, the loop gain is infinite")
    return ratio / (1.0 - ratio)


TIAN_COLUMNS = ["v_re", "v_im", "i_re", "i_im"]


def tian_loop_gain_files(voltage_path, current_path):
    """Frequencies and loop gain from the wrdata files of Tian's two AC runs.

    Each file holds v_re v_im i_re i_im at the probe, the first from the run with
    the voltage source at 1 V and the second from the run with the current source at 1 A.
    """
    voltage = read_columns(voltage_path, TIAN_COLUMNS)
    current = read_columns(current_path, TIAN_COLUMNS)
    if len(voltage["x"]) != len(current["x"]) or not np.allclose(voltage["x"], current["x"]):
        raise ValueError("the two AC runs have different frequencies")
    gain = tian_loop_gain(
        voltage["v_re"] + 1j * voltage["v_im"], voltage["i_re"] + 1j * voltage["i_im"],
        current["v_re"] + 1j * current["v_im"], current["i_re"] + 1j * current["i_im"])
    return voltage["x"], gain


def _unity_crossing_point(freq, loop_gain):
    """Index k and share in [k, k+1] where |T| first falls through 1, on log scales."""
    freq = _vector(freq, "freq")
    loop_gain = _vector(loop_gain, "loop_gain", dtype=complex)
    _same_length(freq=freq, loop_gain=loop_gain)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and increasing")

    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise ValueError("loop_gain has a zero")
    log_magnitude = np.log10(magnitude)
    falls = np.where((log_magnitude[:-1] >= 0) & (log_magnitude[1:] < 0))[0]
    if falls.size == 0:
        raise ValueError("|T| never falls through 1")
    k = falls[0]
    share = log_magnitude[k] / (log_magnitude[k] - log_magnitude[k + 1])
    return freq, loop_gain, k, share


def phase_margin(freq, loop_gain):
    """Phase margin in degrees where |T| first falls through 1."""
    freq, loop_gain, k, share = _unity_crossing_point(freq, loop_gain)

    # Interpolate the phase against log frequency at the unity-gain point. A loop
    # with negative feedback has T near +|T| at low frequency, so the margin is
    # 180 degrees plus the phase lag counted from there.
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360.0 * round(phase[0] / 360.0)
    phase_at_unity = phase[k] + share * (phase[k + 1] - phase[k])
    return float(180.0 + phase_at_unity)


def unity_crossing(freq, loop_gain):
    """Frequency where |T| first falls through 1, interpolated on log scales."""
    freq, _, k, share = _unity_crossing_point(freq, loop_gain)
    log_freq = np.log10(freq)
    return float(10 ** (log_freq[k] + share * (log_freq[k + 1] - log_freq[k])))


def trim_step(codes, offsets_mv):
    """Least-squares step in mV per code and the offsets at the lowest and highest code."""
    codes = _vector(codes, "codes")
    offsets_mv = _vector(offsets_mv, "offsets_mv")
    _same_length(codes=codes, offsets_mv=offsets_mv)
    if np.ptp(codes) == 0:
        raise ValueError("codes have no spread")

    step, _ = np.polyfit(codes, offsets_mv, 1)
    low = offsets_mv[np.argmin(codes)]
    high = offsets_mv[np.argmax(codes)]
    return float(step), float(low), float(high)


def bin_power(record):
    """One-sided power of each bin from DC to fs/2, in V^2, with no window."""
    record = _vector(record, "record", minimum=16)
    power = np.abs(np.fft.rfft(record) / record.size) ** 2
    power[1:] *= 2.0
    if record.size % 2 == 0:
        power[-1] /= 2.0
    return power


def sndr_db(samples, tone_bin):
    """SNDR of a coherently sampled tone: the tone's bin against every other bin but DC."""
    record = _vector(samples, "samples", minimum=16)
    if isinstance(tone_bin, bool) or int(tone_bin) != tone_bin:
        raise ValueError(f"tone_bin must be a whole number, got {tone_bin!r}")
    tone_bin = int(tone_bin)
    if not 0 < tone_bin < record.size // 2:
        raise ValueError(f"tone_bin {tone_bin} is outside 1 to {record.size // 2 - 1}")
    if np.gcd(tone_bin, record.size) != 1:
        raise ValueError(f"tone_bin {tone_bin} shares a factor with {record.size} samples")

    power = bin_power(record)
    if np.argmax(power[1:]) + 1 != tone_bin:
        raise ValueError(f"the largest bin is {np.argmax(power[1:]) + 1}, not the tone's {tone_bin}")
    signal = power[tone_bin]
    rest = power[1:].sum() - signal
    if rest <= 0.0:
        raise ValueError("no noise or distortion at all: the record is not a sampled signal")
    return 10.0 * np.log10(signal / rest)


def step_response(t, f0, q):
    """Unit step response of 1 / (1 + s / (w0 Q) + s^2 / w0^2), zero before t = 0."""
    t = np.asarray(t, dtype=float)
    w0 = 2.0 * np.pi * f0
    sigma = w0 / (2.0 * q)
    rest = np.zeros_like(t)
    after = t > 0.0
    tau = t[after]
    if q > 0.5:
        wd = w0 * np.sqrt(1.0 - 1.0 / (4.0 * q * q))
        rest[after] = np.exp(-sigma * tau) * (np.cos(wd * tau) + sigma / wd * np.sin(wd * tau))
    elif q < 0.5:
        root = w0 * np.sqrt(1.0 / (4.0 * q * q) - 1.0)
        fast, slow = sigma + root, sigma - root
        rest[after] = (fast * np.exp(-slow * tau) - slow * np.exp(-fast * tau)) / (fast - slow)
    else:
        rest[after] = (1.0 + w0 * tau) * np.exp(-w0 * tau)
    return np.where(after, 1.0 - rest, 0.0)


def fit_two_pole(t, v, t_step, window):
    """Natural frequency (Hz) and Q of the two-pole response that best fits a small step.

    The record must hold the level before t_step and reach its final value within window."""
    t = _vector(t, "t")
    v = _vector(v, "v")
    _same_length(t=t, v=v)
    if not t[0] < t_step < t_step + window <= t[-1]:
        raise ValueError("the record does not span the step and its window")
    before = v[(t >= t_step - 0.2 * window) & (t < t_step)]
    if before.size < 2:
        raise ValueError("no points before the step")
    start = before.mean()
    final = np.interp(t_step + window, t, v)
    if abs(final - start) < 1e-6:
        raise ValueError("the record holds no step")

    grid = np.linspace(t_step, t_step + window, 2001)
    shape = (np.interp(grid, t, v) - start) / (final - start)
    tau = grid - t_step

    def misfit(f0, q):
        return float(np.sum((step_response(tau, f0, q) - shape) ** 2))

    best = min(((misfit(f0, q), f0, q)
                for f0 in np.geomspace(1e6, 2e8, 121)
                for q in np.geomspace(0.2, 5.0, 81)))
    _, f0, q = best
    for _ in range(3):
        best = min(((misfit(f0 * a, q * b), f0 * a, q * b)
                    for a in np.geomspace(0.95, 1.05, 21)
                    for b in np.geomspace(0.95, 1.05, 21)))
        _, f0, q = best
    if not (1.1e6 < f0 < 1.8e8 and 0.22 < q < 4.5):
        raise ValueError(f"the fit ran to the edge of its grid (f0 {f0:.3g} Hz, Q {q:.3g})")
    return f0, q


def max_slope(t, v, start, stop, width):
    """Largest rise and largest fall rate (V/s) over any interval of the given width."""
    t = _vector(t, "t")
    v = _vector(v, "v")
    _same_length(t=t, v=v)
    if not t[0] <= start < stop <= t[-1] or width <= 0.0 or width >= stop - start:
        raise ValueError("the window does not fit the record")
    grid = np.arange(start, stop, width / 10.0)
    level = np.interp(grid, t, v)
    lag = 10
    rate = (level[lag:] - level[:-lag]) / (grid[lag:] - grid[:-lag])
    return float(rate.max()), float(-rate.min())
