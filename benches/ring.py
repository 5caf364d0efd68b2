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
X1_AT = 97e-9


def programmed(setting):
    with open(ROOT / "model" / "settings.csv") as stream:
        rows = [row for row in csv.DictReader(line for line in stream if not line.startswith("#"))]
    for row in rows:
        if int(row["setting"]) == setting:
            return float(row["programmed_fs"])
    raise SystemExit(f"setting {setting} is not in model/settings.csv")


def main():
    setting = int(sys.argv[1])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    columns = measure.read_columns(folder / "ring.txt", ["x1", "rstc"])
    if measure.sample(columns["time"], columns["rstc"], [FIRST - 100e-9])[0] > 0.2 * supply:
        raise SystemExit("the core reset is still asserted when the pulse is sampled")
    x1 = measure.sample(columns["time"], columns["x1"], measure.cycle_instants(FIRST, CYCLES, X1_AT))
    found = measure.ring_frequency(x1)
    print(f"ring_fs = {found:.8g}")
    print(f"programmed_fs = {programmed(setting):.8g}")
    print(f"err_pct_fs = {abs(found - programmed(setting)) * 100:.6g}")
    print(f"ring_amplitude_v = {measure.peak(x1):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
