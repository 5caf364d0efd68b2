#!/usr/bin/env python3
"""Bias start-up time and the cycles after 1 us that are not normal operation, from the wake-up deck."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

ENABLE = 100.65e-9              # en crosses mid-rail
BOUND = 1e-6                    # normal operation from here on
INPUT_FS = 0.25
X1_AT, X2_AT, Y_AT, V_AT = 97e-9, 47e-9, 49.5e-9, 90e-9
NAMES = ["ib1", "ib2", "x1", "x2", "sum", "rstc"] + [f"q{k}" for k in range(7)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    columns = measure.read_columns(folder / "wake.txt", NAMES)
    time = columns["time"]

    t_bias = measure.worst([measure.stays_within(time, columns[name], ENABLE, 0.02) for name in ("ib1", "ib2")])
    low = np.nonzero(columns["rstc"] < 0.5 * supply)[0]
    released = low[low > np.searchsorted(time, ENABLE)]
    if released.size == 0:
        raise measure.MeasureError("the core reset never falls")
    t_release = time[released[0]] - ENABLE

    # cycles whose rising edge is at or after 1 us
    first = np.ceil(BOUND / measure.PERIOD) * measure.PERIOD
    count = int((time[-1] - first) // measure.PERIOD) - 1
    if count < 10:
        raise measure.MeasureError("the run has fewer than 10 cycles after 1 us")
    at = lambda offset: measure.cycle_instants(first, count, offset)
    x1 = measure.sample(time, columns["x1"], at(X1_AT))
    x2 = measure.sample(time, columns["x2"], at(X2_AT))
    # the summing node's scale, from the first cycle after the release, where both integrators are zero
    release_edge = np.ceil(time[released[0]] / measure.PERIOD - 0.5) * measure.PERIOD
    scale = measure.sample(time, columns["sum"], [release_edge + Y_AT])[0] / INPUT_FS
    if abs(scale) < 1e-3:
        raise measure.MeasureError("the summing node shows no input in the first cycle after the release")
    y = measure.sample(time, columns["sum"], at(Y_AT)) / scale
    held = measure.sample(time, columns["rstc"], at(Y_AT)) > 0.5 * supply
    bits = np.column_stack([measure.logic_levels(measure.sample(time, columns[f"q{k}"], at(V_AT)), supply) for k in range(7)])
    v = measure.thermometer_to_level(bits)
    bad = (np.abs(x1) > 0.5) | (np.abs(x2) > 0.5) | (np.abs(y) > 1 + 1 / 7) | held
    faults = int(bad.sum())
    since_release = int((time[-1] - release_edge) // measure.PERIOD) - 1
    bits_all = np.column_stack([measure.logic_levels(measure.sample(time, columns[f"q{k}"], measure.cycle_instants(release_edge, since_release, V_AT)), supply)
                                for k in range(7)])
    if abs(v.mean() - INPUT_FS) > 0.05:
        faults = count

    print(f"t_bias_ns = {t_bias * 1e9:.6g}")
    print(f"t_release_ns = {t_release * 1e9:.6g}")
    print(f"faults = {faults}")
    print(f"mean_code_fs = {v.mean():.6g}")
    print(f"bubbles = {measure.bubble_count(bits_all)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
