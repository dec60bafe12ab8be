"""Phase margin of the trim DAC's reference loop from the reference bench's AC runs."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

NAMES = ["v_re", "v_im", "i_re", "i_im"]


def loop_gain(folder, supply):
    voltage = measure.read_columns(os.path.join(folder, f"reference_{supply}_voltage.txt"), NAMES)
    current = measure.read_columns(os.path.join(folder, f"reference_{supply}_current.txt"), NAMES)
    if not np.allclose(voltage["x"], current["x"]):
        raise ValueError("the two AC runs have different frequencies")
    gain = measure.tian_loop_gain(
        voltage["v_re"] + 1j * voltage["v_im"], voltage["i_re"] + 1j * voltage["i_im"],
        current["v_re"] + 1j * current["v_im"], current["i_re"] + 1j * current["i_im"])
    return voltage["x"], gain


def main():
    folder = os.environ["SIGNOFF_DIR"]
    margins = []
    for supply in ("corner", "low"):
        freq, gain = loop_gain(folder, supply)
        margin = measure.phase_margin(freq, gain)
        margins.append(margin)
        print(f"phase_margin_{supply}_deg = {margin:.2f}")
        print(f"crossover_{supply}_khz = {measure.unity_crossing(freq, gain) / 1e3:.1f}")
        print(f"dc_gain_{supply}_db = {20 * np.log10(abs(gain[0])):.1f}")
    print(f"phase_margin_deg = {min(margins):.2f}")


if __name__ == "__main__":
    main()
