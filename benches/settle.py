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
FINAL_WINDOW = 10e-9            # end of the hold phase, averaged for the final value


def falling_edge(time, value, level, after):
    """Time of the first falling crossing of level after the given time."""
    return measure.rising_edge(time, -value, -level, after)


def step_settling(time, value, start, own, hold, supply):
    """Settling time and step size of a step that starts with its phase at start.

    own is the clock of the step's phase and hold the clock of the phase
    after it. The final value is the mean over the end of the hold phase,
    where the integrator holds its charge, and the step must settle before
    its own phase ends, because that is where the next stage samples it. The
    hold phase's own load steps do not count against it.
    """
    # The phase ends where its clock starts to fall, before the switches that
    # open on that edge kick the output.
    phase_end = falling_edge(time, own, 0.9 * supply, start)
    hold_start = measure.rising_edge(time, hold, supply / 2, phase_end)
    hold_end = falling_edge(time, hold, supply / 2, hold_start)
    window = (time >= hold_end - FINAL_WINDOW) & (time <= hold_end)
    if window.sum() < 2:
        raise measure.MeasureError("too few points in the hold phase to read the final value")
    final = float(np.mean(value[window]))
    step = final - float(np.interp(start, time, value))
    try:
        settled = measure.settling_time(time, value, start, end=phase_end, final=final)
    except measure.MeasureError as error:
        residual = abs(float(np.interp(phase_end, time, value)) - final) / abs(step) if step else float("nan")
        raise measure.MeasureError(f"{error}; {residual:.2%} of the step remains when the phase ends") from None
    return settled, step


def figures(path, supply, first_only=False):
    """Settling figures from a wrdata file with the columns x1, x2, ph1 and ph2."""
    columns = measure.read_columns(path, ["x1", "x2", "ph1", "ph2"])
    time = columns["time"]
    start1 = measure.rising_edge(time, columns["ph2"], supply / 2, FIRST_STEP)
    first, step1 = step_settling(time, columns["x1"], start1, columns["ph2"], columns["ph1"], supply)
    result = {"t_settle1_ns": first * 1e9, "step1_v": step1}
    if first_only:
        result["t_settle_ns"] = first * 1e9
        return result
    start2 = measure.rising_edge(time, columns["ph1"], supply / 2, start1)
    second, step2 = step_settling(time, columns["x2"], start2, columns["ph1"], columns["ph2"], supply)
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
