"""Build and run one testbench of benches/model_tb.sv around the real-number model in Icarus."""

import os
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = [os.path.join(ROOT, "benches", "model_tb.sv"),
           os.path.join(ROOT, "rtl", "buttrack_model.sv"),
           os.path.join(ROOT, "rtl", "trim_sar.sv")]


def simulate(top, params, folder, *plusargs):
    """Run testbench top in folder with the parameter file params; return what it printed."""
    binary = os.path.join(folder, f"{top}.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", binary] + SOURCES, check=True)
    result = subprocess.run(["vvp", "-n", binary, f"+buttrack_params={os.path.abspath(params)}"]
                            + list(plusargs), cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{top}.log"), "w", encoding="ascii", errors="replace") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(f"{top}: the model run failed, see {os.path.join(folder, top)}.log")
    return result.stdout
