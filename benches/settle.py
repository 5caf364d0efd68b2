#!/usr/bin/env python3
"""0.1% settling of each integrator's step, from the start of its integrating phase."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

WINDOW = 45e-9                  # the phase's width less its gap


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    columns = measure.read_columns(folder / "settle.txt", ["x1", "x2", "ph1", "ph2"])
    time = columns["time"]
    start1 = measure.rising_edge(time, columns["ph2"], supply / 2, 940e-9)
    start2 = measure.rising_edge(time, columns["ph1"], supply / 2, start1)
    first = measure.settling_time(time, columns["x1"], start1, start1 + WINDOW)
    second = measure.settling_time(time, columns["x2"], start2, start2 + WINDOW)
    step1 = np.interp(start1 + WINDOW, time, columns["x1"]) - np.interp(start1, time, columns["x1"])
    step2 = np.interp(start2 + WINDOW, time, columns["x2"]) - np.interp(start2, time, columns["x2"])
    print(f"t_settle1_ns = {first * 1e9:.6g}")
    print(f"t_settle2_ns = {second * 1e9:.6g}")
    print(f"step1_v = {step1:.6g}")
    print(f"step2_v = {step2:.6g}")
    print(f"t_settle_ns = {measure.worst([first, second]) * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
