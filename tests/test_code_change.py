import numpy as np
import pytest

import code_change
import measure


def reset_wave(falls, supply=1.8, stop=5e-6):
    time = np.linspace(0, stop, 50001)
    value = np.full(time.size, supply)
    for fall, rise in falls:
        value[(time >= fall) & (time < rise)] = 0.0
    return time, value


def test_releases_finds_each_fall_in_order():
    time, rstc = reset_wave([(0.9e-6, 1.95e-6), (2.3e-6, 2.85e-6), (3.2e-6, 5.1e-6)])
    found = code_change.releases(time, rstc, 1.8)
    assert found == pytest.approx([0.9e-6, 2.3e-6, 3.2e-6], abs=2e-10)


def test_releases_of_a_reset_that_never_falls():
    time = np.linspace(0, 1e-6, 101)
    assert code_change.releases(time, np.full(101, 1.8), 1.8) == []


def test_compare_picks_the_worst_state_in_both_orders():
    base = (np.zeros(10), np.zeros(10), np.full(10, 1 / 7))
    x1_off = (np.r_[np.zeros(9), 0.003], np.r_[0.001, np.zeros(9)], np.full(10, 1 / 7))
    x2_off = (np.r_[0.001, np.zeros(9)], np.r_[np.zeros(9), -0.003], np.full(10, 1 / 7))
    assert code_change.compare(base, x1_off) == pytest.approx((0.003, 0))
    assert code_change.compare(x2_off, base) == pytest.approx((0.003, 0))


def test_compare_counts_codes():
    first = (np.zeros(10), np.zeros(10), np.full(10, 1 / 7))
    codes = np.full(10, 1 / 7)
    codes[[2, 7]] = 3 / 7
    error, count = code_change.compare(first, (np.zeros(10), np.zeros(10), codes))
    assert (error, count) == (0.0, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "code_change.txt", code_change.VECTORS)
