#!/usr/bin/env python3
"""Calibration mode on transistors, both end calcodes: integrator swings, bubble codes and q3's mean against the model's single-bit loop."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import calibration  # noqa: E402
import code_change  # noqa: E402
import measure  # noqa: E402
import modulator  # noqa: E402
import netlist  # noqa: E402

VECTORS = ["x1", "x2", "sum", "rstc"] + [f"q{k}" for k in range(7)]
CYCLES = 12                     # from each release
CALCODES = [0, 7]               # ones in calcode, one segment each
CALIBRATION_SWING = 0.2         # V a side from vcm, DAC at vrefpc and vrefnc
SINGLE_BIT_SWING = 0.4          # V a side from vcm, C_in at vrefpl and vrefnl


def calibration_level(ones, ratios):
    """Level of a calcode in single-bit steps, from the netlist's capacitors and the bench's references."""
    units = ratios["dac_units"]
    weight = units[:ones].sum() - units[ones:].sum()
    return float(weight / (2 * ratios["c1"]) * CALIBRATION_SWING / SINGLE_BIT_SWING)


def bubbles(bits):
    """Codes with a one above a zero: rows where some q[k+1] = 1 while q[k] = 0."""
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[1] != 7:
        raise measure.MeasureError("expected rows of 7 comparator bits")
    return int(np.count_nonzero(np.any((bits[:, 1:] == 1) & (bits[:, :-1] == 0), axis=1)))


def compare(signs, level):
    """q3's average (as +1/-1) against the model's over the same cycles, from the same first decision.

    Both are the sequencer's weighted average (calibration.weighted_average),
    which two bounded loops leave apart by their second states' difference
    over c N (N + 1) / 2, about 0.05 at 12 cycles, where the plain means of
    the same runs differ by up to 2.5/N. Returns the difference of the
    averages, and the count of cycles up to the first decision that differs.
    """
    signs = np.asarray(signs)
    if signs.size == 0 or not np.all(np.isin(signs, (-1, 1))):
        raise measure.MeasureError("q3 decisions must be +1 or -1")
    model = calibration.single_bit_loop(level, signs.size, first=int(signs[0]))[0]
    differ = np.nonzero(model != signs)[0]
    same = int(differ[0]) if differ.size else signs.size
    return float(abs(calibration.weighted_average(signs) - calibration.weighted_average(model))), same


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    ratios = netlist.ratios(os.environ["SIGNOFF_NETLIST"])
    columns = measure.read_columns(folder / "cal_run.txt", VECTORS)
    edges = code_change.releases(columns["time"], columns["rstc"], supply)
    if len(edges) != len(CALCODES):
        raise measure.MeasureError(f"the core reset fell {len(edges)} times, expected {len(CALCODES)}")

    swing1, swing2, errors, count = [], [], [], 0
    for ones, release in zip(CALCODES, edges):
        found = modulator.states(columns, release, CYCLES, supply)
        window = (columns["time"] >= release) & (columns["time"] <= release + CYCLES * measure.PERIOD)
        swing1.append(measure.peak(columns["x1"][window]))
        swing2.append(measure.peak(columns["x2"][window]))
        count += bubbles(found["bits"])
        signs = 2 * found["bits"][:, 3] - 1
        level = calibration_level(ones, ratios)
        error, same = compare(signs, level)
        errors.append(error)
        print(f"cal{ones}_q3_mean = {signs.mean():.6g}")
        print(f"cal{ones}_q3_weighted = {calibration.weighted_average(signs):.6g}")
        print(f"cal{ones}_cycles_alike = {same}")
        print(f"cal{ones}_level = {level:.6g}")

    print(f"cal_swing1_v = {measure.worst(swing1):.6g}")
    print(f"cal_swing2_v = {measure.worst(swing2):.6g}")
    print(f"cal_q3_err = {measure.worst(errors):.6g}")
    print(f"bubbles = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
