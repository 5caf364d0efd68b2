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

VECTORS = ["x1", "x2", "rstc"] + [f"q{k}" for k in range(7)]
# A stale charge shows in the first cycles after the release. Later, a decision
# that lands near a threshold can flip on a difference of 1e-3 FS and send the
# two runs apart, which says nothing about the reset.
COMPARED = 3                    # cycles after each release of setting 15
RELEASES = 3                    # wake-up, calibration segment, setting 15 again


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
    """x1, x2 (FS) and code levels over the first cycles from one release."""
    time = columns["time"]
    x1 = measure.sample(time, columns["x1"], measure.cycle_instants(release, COMPARED, modulator.X1_AT))
    x2 = measure.sample(time, columns["x2"], measure.cycle_instants(release, COMPARED, modulator.X2_AT))
    bits = np.column_stack([measure.logic_levels(measure.sample(time, columns[f"q{k}"],
                                                                measure.cycle_instants(release, COMPARED, modulator.V_AT)), supply)
                            for k in range(7)])
    return x1 / measure.FULL_SCALE, x2 / measure.FULL_SCALE, measure.thermometer_to_level(bits)


def compare(first, second):
    """Largest state difference (FS) and number of differing codes between two starts."""
    error = max(np.abs(first[0] - second[0]).max(), np.abs(first[1] - second[1]).max())
    return float(error), int(np.count_nonzero(first[2] != second[2]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    columns = measure.read_columns(folder / "code_change.txt", VECTORS)
    edges = releases(columns["time"], columns["rstc"], supply)
    if len(edges) != RELEASES:
        raise measure.MeasureError(f"the core reset fell {len(edges)} times, expected {RELEASES}")
    first = start(columns, edges[0], supply)
    second = start(columns, edges[2], supply)
    error, codes = compare(first, second)
    print(f"release_ns = {edges[2] * 1e9:.6g}")
    print(f"start_err_fs = {error:.6g}")
    print(f"code_errors = {codes}")
    print(f"swing1_fs = {np.abs(second[0]).max():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
