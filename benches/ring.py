#!/usr/bin/env python3
"""Ring frequency of the resonator testbench against the programmed value of its setting."""
import csv
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

FIRST = 1.1e-6                  # first rising edge after the pulse's sample
CYCLES = 200
SHORT_CYCLES = 8
X1_AT = 97e-9                   # end of phase 2, first integrator settled
X2_AT = 147e-9                  # end of the next phase 1, second integrator settled


def programmed(setting):
    with open(ROOT / "model" / "settings.csv") as stream:
        rows = [row for row in csv.DictReader(line for line in stream if not line.startswith("#"))]
    for row in rows:
        if int(row["setting"]) == setting:
            return float(row["programmed_fs"])
    raise SystemExit(f"setting {setting} is not in model/settings.csv")


def released(columns, supply):
    if measure.sample(columns["time"], columns["rstc"], [FIRST - 100e-9])[0] > 0.2 * supply:
        raise SystemExit("the core reset is still asserted when the pulse is sampled")


def long_ring(folder, supply):
    columns = measure.read_columns(folder / "ring.txt", ["x1", "rstc"])
    released(columns, supply)
    x1 = measure.sample(columns["time"], columns["x1"], measure.cycle_instants(FIRST, CYCLES, X1_AT))
    return measure.ring_frequency(x1), x1


def short_ring(folder, supply):
    columns = measure.read_columns(folder / "ring_states.txt", ["x1", "x2", "rstc"])
    released(columns, supply)
    x1 = measure.sample(columns["time"], columns["x1"], measure.cycle_instants(FIRST, SHORT_CYCLES, X1_AT))
    x2 = measure.sample(columns["time"], columns["x2"], measure.cycle_instants(FIRST, SHORT_CYCLES, X2_AT))
    return measure.state_frequency(x1, x2), x1


def main():
    if len(sys.argv) not in (2, 3) or (len(sys.argv) == 3 and sys.argv[2] != "--short"):
        raise SystemExit("usage: ring.py SETTING [--short]")
    setting = int(sys.argv[1])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    fit = short_ring if len(sys.argv) == 3 else long_ring
    found, x1 = fit(folder, supply)
    print(f"ring_fs = {found:.8g}")
    print(f"programmed_fs = {programmed(setting):.8g}")
    print(f"err_pct_fs = {abs(found - programmed(setting)) * 100:.6g}")
    print(f"ring_amplitude_v = {measure.peak(x1):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
