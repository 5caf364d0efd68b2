"""Cycle samples and figures of the whole-modulator testbenches."""
import numpy as np

import measure

RELEASE = 900e-9                # first rising clk edge after the core reset falls
CYCLES = 300
VECTORS = ["x1", "x2", "sum", "rstc", "q0", "q1", "q2", "q3", "q4", "q5", "q6"]

# Sampling instants within a cycle, after its rising clk edge (start of phase 1).
X2_AT = 47e-9                   # end of phase 1, second integrator settled
Y_AT = 49.5e-9                  # comparators latch as phase 1 falls
V_AT = 90e-9                    # code held in phase 2
X1_AT = 97e-9                   # end of phase 2, first integrator settled


def save_card():
    """The .save card of exactly the nodes that save_line() writes."""
    return (".save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sump) v(xdut.sumn) "
            "v(xdut.rstc) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)")


def save_line():
    """The ngspice wrdata line that writes what cycles() reads."""
    return ("wrdata modulator.txt v(xdut.x1p)-v(xdut.x1n) v(xdut.x2p)-v(xdut.x2n) v(xdut.sump)-v(xdut.sumn) "
            "v(xdut.rstc) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)")


def states(columns, start, count, supply):
    """x1 and x2 (FS), the summing node (V) and the code level of each cycle from the rising clk edge at start.

    x1[n] is read after cycle n's decision (end of its phase 2), x2[n] and the
    summing node before it (end of its phase 1).
    """
    time = columns["time"]
    bits = np.column_stack([measure.logic_levels(measure.sample(time, columns[f"q{k}"], measure.cycle_instants(start, count, V_AT)), supply)
                            for k in range(7)])
    return {
        "x1": measure.sample(time, columns["x1"], measure.cycle_instants(start, count, X1_AT)) / measure.FULL_SCALE,
        "x2": measure.sample(time, columns["x2"], measure.cycle_instants(start, count, X2_AT)) / measure.FULL_SCALE,
        "sum": measure.sample(time, columns["sum"], measure.cycle_instants(start, count, Y_AT)),
        "v": measure.thermometer_to_level(bits),
        "bits": bits,
    }


def cycles(path, supply, first_input, count=CYCLES):
    """x1[n+1], x2[n], y[n] (FS units) and v[n] for n = 0..count-1 from the release of the core reset.

    The summing node's scale is taken from cycle 0, where both integrators
    start from zero and the node holds the input alone.
    """
    columns = measure.read_columns(path, VECTORS)
    time = columns["time"]
    before = measure.sample(time, columns["rstc"], [RELEASE - 20e-9])
    after = measure.sample(time, columns["rstc"], [RELEASE + 5e-9])
    if before[0] < 0.8 * supply or after[0] > 0.2 * supply:
        raise measure.MeasureError(f"the core reset is not released at {RELEASE * 1e9:.0f} ns "
                                   f"({before[0]:.2f} V before, {after[0]:.2f} V after)")
    start = RELEASE
    found = states(columns, start, count, supply)
    window = (time >= start) & (time <= start + count * measure.PERIOD)
    summing = found["sum"]
    if abs(first_input) < 0.05 or abs(summing[0]) < 1e-4:
        raise measure.MeasureError("cycle 0 gives no scale for the summing node")
    scale = summing[0] / first_input
    return {
        "x1": found["x1"],
        "x2": found["x2"],
        "y": summing / scale,
        "sum_gain": scale / measure.FULL_SCALE,
        "v": found["v"],
        "bits": found["bits"],
        "x1_wave": columns["x1"][window],
        "x2_wave": columns["x2"][window],
    }
