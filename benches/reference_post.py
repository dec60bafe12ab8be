"""Phase margin of the trim DAC's reference loop from the reference bench's AC runs."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402


def main():
    folder = os.environ["SIGNOFF_DIR"]
    margins = []
    for supply in ("corner", "low"):
        freq, gain = measure.tian_loop_gain_files(
            os.path.join(folder, f"reference_{supply}_voltage.txt"),
            os.path.join(folder, f"reference_{supply}_current.txt"))
        margin = measure.phase_margin(freq, gain)
        margins.append(margin)
        print(f"phase_margin_{supply}_deg = {margin:.2f}")
        print(f"crossover_{supply}_khz = {measure.unity_crossing(freq, gain) / 1e3:.1f}")
        print(f"dc_gain_{supply}_db = {20 * np.log10(abs(gain[0])):.1f}")
    print(f"phase_margin_deg = {min(margins):.2f}")


if __name__ == "__main__":
    main()
