#!/usr/bin/env python3
"""Second start of setting 15 after a code and calibration change under rst, against its first start."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import modulator  # noqa: E402

VECTORS = ["x1", "x2", "sum", "rstc"] + [f"q{k}" for k in range(7)]
INPUT_FS = 0.25
COMPARED = 3                    # cycles after each release of setting 15
RELEASES = 3                    # wake-up, calibration segment, setting 15 again
LIMIT = 0.002                   # FS, the start error that the row allows


def releases(time, rstc, supply):
    """Instants at which the core reset falls, in order."""
    found, after = [], 0.0
    while True:
        try:
            edge = measure.rising_edge(time, -rstc, -supply / 2, after)
        except measure.MeasureError:
            return found
        found.append(edge)
        after = edge + 1e-9


def start(columns, release, supply):
    """x1 and x2 (FS), the summing node (V) and the code levels over the first cycles from one release."""
    found = modulator.states(columns, release, COMPARED, supply)
    return found["x1"], found["x2"], found["sum"], found["v"]


def compare(first, second, limit=LIMIT):
    """Largest state difference (FS) up to the first decision that differs, and whether that one is an error.

    x2 is sampled before each cycle's decision and x1 after it. Two starts
    whose summing nodes lie within the limit of each other can fall on either
    side of a threshold, and from there they part for that reason alone, so
    such a decision ends the comparison without counting. One whose summing
    nodes are further apart counts as a code error.
    """
    x1_a, x2_a, sum_a, v_a = first
    x1_b, x2_b, sum_b, v_b = second
    error, codes = 0.0, 0
    for k in range(len(v_a)):
        error = max(error, abs(x2_a[k] - x2_b[k]))
        if v_a[k] != v_b[k]:
            codes = int(abs(sum_a[k] - sum_b[k]) > limit)
            return float(error), codes, k
        error = max(error, abs(x1_a[k] - x1_b[k]))
    return float(error), codes, len(v_a)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    columns = measure.read_columns(folder / "code_change.txt", VECTORS)
    edges = releases(columns["time"], columns["rstc"], supply)
    if len(edges) != RELEASES:
        raise measure.MeasureError(f"the core reset fell {len(edges)} times, expected {RELEASES}")
    first = start(columns, edges[0], supply)
    second = start(columns, edges[2], supply)

    # The first start's cycle 0 holds the input alone and scales both summing nodes to FS.
    if abs(first[2][0]) < 1e-4:
        raise measure.MeasureError("cycle 0 gives no scale for the summing node")
    scale = INPUT_FS / first[2][0]
    first = (first[0], first[1], first[2] * scale, first[3])
    second = (second[0], second[1], second[2] * scale, second[3])
    error, codes, compared = compare(first, second)
    print(f"release_ns = {edges[2] * 1e9:.6g}")
    print(f"start_err_fs = {error:.6g}")
    print(f"code_errors = {codes}")
    print(f"cycles_compared = {compared}")
    print(f"swing1_fs = {np.abs(second[0]).max():.6g}")
    bits = np.vstack([modulator.states(columns, edge, COMPARED, supply)["bits"] for edge in edges])
    print(f"bubbles = {measure.bubble_count(bits)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
