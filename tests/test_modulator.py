import re

import modulator


# SAVED VECTORS

def test_save_card_holds_every_written_node():
    written = set(re.findall(r"v\(([^)]+)\)", modulator.save_line()))
    saved = set(re.findall(r"v\(([^)]+)\)", modulator.save_card()))
    assert written == saved


def test_save_line_writes_one_column_pair_a_vector():
    expressions = modulator.save_line().split()[2:]
    assert len(expressions) == len(modulator.VECTORS)


# CYCLE STATES

import numpy as np  # noqa: E402
import pytest  # noqa: E402

import measure  # noqa: E402

START = 100e-9
SUPPLY = 1.8


def columns(cycles=3, q_level=None):
    """Waveforms that hold one value in each half cycle, so each sampling instant reads a known, distinct value."""
    time = np.arange(0, START + (cycles + 1) * measure.PERIOD, 0.25e-9)
    k = np.floor((time - START) / measure.PERIOD).astype(int)
    late = ((time - START) % measure.PERIOD) >= 50e-9
    x1 = np.where(late, 0.04 * (k + 1), -0.3)           # read in phase 2 only
    x2 = np.where(late, 0.3, -0.02 * (k + 1))           # read in phase 1 only
    summing = np.where(late, 0.5, 0.01 * (k + 1))
    decided = np.where(late, k, k - 1)                   # a code holds from its decision to the next
    ones = np.array([2, 7, 0, 4, 4])[np.clip(decided + 1, 0, 4)]
    found = {"time": time, "x1": x1, "x2": x2, "sum": summing}
    for bit in range(7):
        found[f"q{bit}"] = np.where(bit < ones, SUPPLY, 0.0) if q_level is None else np.full(time.size, q_level)
    return found


def test_states_reads_each_vector_in_its_own_phase_and_scale():
    found = modulator.states(columns(), START, 3, SUPPLY)
    assert found["x1"] == pytest.approx(np.array([0.04, 0.08, 0.12]) / measure.FULL_SCALE)
    assert found["x2"] == pytest.approx(np.array([-0.02, -0.04, -0.06]) / measure.FULL_SCALE)
    assert found["sum"] == pytest.approx([0.01, 0.02, 0.03])
    assert found["v"] == pytest.approx([1.0, -1.0, 1 / 7])


def test_states_refuses_a_run_too_short_for_its_cycles():
    with pytest.raises(measure.MeasureError):
        modulator.states(columns(cycles=2), START, 4, SUPPLY)


def test_states_refuses_codes_between_logic_levels():
    with pytest.raises(measure.MeasureError):
        modulator.states(columns(q_level=0.9), START, 3, SUPPLY)


def test_states_needs_every_vector():
    partial = columns()
    del partial["q6"]
    with pytest.raises(KeyError):
        modulator.states(partial, START, 3, SUPPLY)
