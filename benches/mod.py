#!/usr/bin/env python3
"""Whole modulator at the DC setting with +0.25 FS, 300 cycles from reset, on transistors and in the model."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import coefficients  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import modulator  # noqa: E402
import netlist  # noqa: E402

INPUT_FS = 0.25
SETTING = 0
MAX_STEP = 2e-9                 # larger steps with the trapezoidal rule stray in x1 and x2


def deck(folder):
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    stop = modulator.RELEASE + (modulator.CYCLES + 1) * measure.PERIOD
    text = f"""nepsdm whole modulator, setting {SETTING}, {INPUT_FS} FS
.include {header}
.include {cells}
.subckt chosen vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg
xs vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg setting{SETTING}
.ends
.param dc_fs={INPUT_FS} amp_fs=0 fin=1Meg
.include {ROOT}/benches/modulator.sp
{modulator.save_card()}
.tran 1n {stop * 1e9:.0f}n 0 {MAX_STEP * 1e9:.0f}n
.control
set num_threads=1
run
rusage all
{modulator.save_line()}
.endc
.end
"""
    path = folder / "mod.sp"
    path.write_text(text)
    return path


def simulate(folder):
    path = deck(folder)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "mod.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).split("\n") if line.lower().startswith(("error", "fatal")) or "aborted" in line]
    if done.returncode != 0 or errors:
        sys.exit(f"ngspice failed (exit {done.returncode}): {errors[:2]}; see {folder / 'mod.log'}")
    return folder / "modulator.txt"


def model_run(codes, count):
    ratios = netlist.ratios(os.environ["SIGNOFF_NETLIST"])
    return loop.from_netlist(ratios, codes).run(np.full(count, INPUT_FS))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    data = modulator.cycles(simulate(folder), supply, INPUT_FS)

    row = coefficients.table()[SETTING]
    codes = {"g": row["g_code"], "c": row["c_code"], "a2": row["a2_code"], "a2neg": row["a2neg"]}
    x1_model, _, _, v_model = model_run(codes, modulator.CYCLES)
    rms_transistors = np.sqrt(np.mean(data["x1"] ** 2))
    rms_model = np.sqrt(np.mean(x1_model[1:] ** 2))

    print(f"swing1_v = {measure.peak(data['x1_wave']):.6g}")
    print(f"swing2_v = {measure.peak(data['x2_wave']):.6g}")
    print(f"overload = {measure.overload_count(data['y'])}")
    print(f"mean_err_fs = {abs(data['v'].mean() - INPUT_FS):.6g}")
    print(f"rms_err_pct = {abs(rms_model / rms_transistors - 1) * 100:.6g}")
    print(f"mean_model_fs = {v_model.mean():.6g}")
    print(f"rms_x1_fs = {rms_transistors:.6g}")
    print(f"code_matches = {int(np.count_nonzero(np.isclose(v_model, data['v'])))}")
    print(f"sum_gain = {data['sum_gain']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
