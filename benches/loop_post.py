"""Phase margin and crossover of the follower loop from the loop bench's two AC runs."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402


def main():
    folder = os.environ["SIGNOFF_DIR"]
    freq, loop_gain = measure.tian_loop_gain_files(
        os.path.join(folder, "loop_voltage.txt"), os.path.join(folder, "loop_current.txt"))
    print(f"phase_margin_deg = {measure.phase_margin(freq, loop_gain):.2f}")
    print(f"crossover_mhz = {measure.unity_crossing(freq, loop_gain) / 1e6:.3f}")
    print(f"dc_gain_db = {20 * np.log10(abs(loop_gain[0])):.1f}")


if __name__ == "__main__":
    main()
