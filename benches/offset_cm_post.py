"""Follower error over the input range after the best-fit line, from the offset_cm bench."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

LEVELS = 86


def main():
    data = measure.read_columns(os.path.join(os.environ["SIGNOFF_DIR"], "offset_cm.txt"), ["error_mv"])
    if len(data["x"]) != LEVELS:
        raise ValueError(f"expected {LEVELS} levels, got {len(data['x'])}")
    print(f"residual_mv = {measure.line_residual_pp(data['x'], data['error_mv']):.4f}")
    print(f"error_bottom_mv = {data['error_mv'][0]:.4f}")
    print(f"error_top_mv = {data['error_mv'][-1]:.4f}")


if __name__ == "__main__":
    main()
