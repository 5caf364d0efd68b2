#!/usr/bin/env python3
"""0.1% settling of each integrator's step, from the start of its integrating phase."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

FIRST_STEP = 940e-9             # the first integrator's step starts at the next phase 2
FINAL_WINDOW = 10e-9            # end of the step's phase, averaged for the final value
LEAST_PHASE = 120e-9            # a phase long enough to hold a settled final value


def falling_edge(time, value, level, after):
    """Time of the first falling crossing of level after the given time."""
    return measure.rising_edge(time, -value, -level, after)


def step_settling(time, value, start, own, supply):
    """Settling time and step size of a step that starts with its phase at start.

    own is the clock of the step's phase, which the testbench stretches to
    150 ns, so the final value is read at the end of that phase, long after
    any step that meets the row has settled. The following hold phase is not
    used: there the g bank and the summer sample the other integrator's step,
    and their coupling moves the held value.
    """
    # The phase ends where its clock starts to fall, before the switches that
    # open on that edge kick the output.
    phase_end = falling_edge(time, own, 0.9 * supply, start)
    if phase_end - start < LEAST_PHASE:
        raise measure.MeasureError(f"the step's phase lasts {(phase_end - start) * 1e9:.0f} ns, too short "
                                   "to read a final value in it; the testbench must stretch it")
    window = (time >= phase_end - FINAL_WINDOW) & (time <= phase_end)
    if window.sum() < 2:
        raise measure.MeasureError("too few points at the end of the phase to read the final value")
    final = float(np.mean(value[window]))
    step = final - float(np.interp(start, time, value))
    settled = measure.settling_time(time, value, start, end=phase_end, final=final)
    return settled, step


def figures(path, supply, first_only=False):
    """Settling figures from a wrdata file with the columns x1, x2, ph1 and ph2."""
    columns = measure.read_columns(path, ["x1", "x2", "ph1", "ph2"])
    time = columns["time"]
    start1 = measure.rising_edge(time, columns["ph2"], supply / 2, FIRST_STEP)
    first, step1 = step_settling(time, columns["x1"], start1, columns["ph2"], supply)
    result = {"t_settle1_ns": first * 1e9, "step1_v": step1}
    if first_only:
        result["t_settle_ns"] = first * 1e9
        return result
    start2 = measure.rising_edge(time, columns["ph1"], supply / 2, start1)
    second, step2 = step_settling(time, columns["x2"], start2, columns["ph1"], supply)
    result |= {"t_settle2_ns": second * 1e9, "step2_v": step2}
    result["t_settle_ns"] = measure.worst([first, second]) * 1e9
    return result


def main(arguments):
    if arguments not in ([], ["first"]):
        print("usage: settle.py [first]", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        result = figures(folder / "settle.txt", supply, first_only=arguments == ["first"])
    except measure.MeasureError as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
