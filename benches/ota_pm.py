#!/usr/bin/env python3
"""Phase margin of the first OTA alone, the worse of its integrating and hold networks, from the stab run's log."""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

NETWORKS = ["int1", "hold1"]


def figures(text):
    """Every 'name = number' line of an ngspice log, as {name: value}; a later line wins."""
    found = {}
    for name, value in re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def first_ota_margin(text):
    """Margins of the first OTA's networks and the worse of them."""
    found = figures(text)
    margins = []
    for network in NETWORKS:
        name = f"pm_{network}_deg"
        if name not in found:
            raise measure.MeasureError(f"the stab log prints no {name}")
        margins.append(found[name])
    return margins, measure.worst(margins, larger_is_worse=False)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log}: no such file")
    margins, worst = first_ota_margin(log.read_text())
    for network, margin in zip(NETWORKS, margins):
        print(f"pm_{network}_deg = {margin:.6g}")
    print(f"pm_deg = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
