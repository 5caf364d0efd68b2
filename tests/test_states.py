import numpy as np
import pytest

import measure


def resonator(c, g, count, leak=1.0, start=(0.1, 0.0), offset=0.0):
    x1, x2 = [start[0]], [start[1]]
    for _ in range(count - 1):
        first = leak * x1[-1] - g * x2[-1] + offset
        x1.append(first)
        x2.append(leak * x2[-1] + c * first)
    return np.array(x1), np.array(x2)


def programmed(c, g):
    cg = c * g
    return np.arctan2(np.sqrt(4 * cg - cg * cg), 2 - cg) / (2 * np.pi)


# STATE FIT

@pytest.mark.parametrize("c, g", [(1 / 3, 0.032967), (2 / 3, 0.989011), (2.0, 1.0), (5 / 3, 1.07692)])
def test_state_frequency_known(c, g):
    x1, x2 = resonator(c, g, 12)
    assert measure.state_frequency(x1, x2) == pytest.approx(programmed(c, g), abs=1e-9)


def test_state_frequency_with_damping_and_few_cycles():
    x1, x2 = resonator(2.0, 1.0, 6, leak=0.995)
    found = measure.state_frequency(x1, x2)
    assert found == pytest.approx(0.25, abs=2e-3)
    assert abs(found - 0.125) > 0.05


def test_state_frequency_sees_a_small_coefficient_error():
    x1, x2 = resonator(2.0, 1.01, 12)
    assert measure.state_frequency(x1, x2) - 0.25 == pytest.approx(programmed(2.0, 1.01) - 0.25, abs=1e-9)
    assert programmed(2.0, 1.01) - 0.25 > 1e-3


def test_state_frequency_ignores_an_offset():
    x1, x2 = resonator(2.0, 1.0, 8, offset=0.01)
    assert measure.state_frequency(x1, x2) == pytest.approx(0.25, abs=1e-9)


def test_state_frequency_refuses_a_wrong_sign():
    x1, x2 = resonator(2.0, -1.0, 12)
    with pytest.raises(measure.MeasureError):
        measure.state_frequency(x1, x2)


def test_state_frequency_refuses_short_flat_and_garbled():
    x1, x2 = resonator(2.0, 1.0, 4)
    with pytest.raises(measure.MeasureError):
        measure.state_frequency(x1, x2)
    with pytest.raises(measure.MeasureError):
        measure.state_frequency(np.zeros(12), np.zeros(12))
    x1, x2 = resonator(2.0, 1.0, 12)
    x2[4] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.state_frequency(x1, x2)
