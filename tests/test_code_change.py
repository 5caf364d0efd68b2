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


def starts(x1=None, x2=None, summing=None, codes=None, cycles=3):
    return (np.zeros(cycles) if x1 is None else np.asarray(x1, dtype=float),
            np.zeros(cycles) if x2 is None else np.asarray(x2, dtype=float),
            np.full(cycles, 0.2) if summing is None else np.asarray(summing, dtype=float),
            np.full(cycles, 1 / 7) if codes is None else np.asarray(codes, dtype=float))


def test_compare_picks_the_worst_state_in_both_orders():
    x1_off = starts(x1=[0.0, 0.0, 0.003], x2=[0.001, 0.0, 0.0])
    x2_off = starts(x1=[0.001, 0.0, 0.0], x2=[0.0, 0.0, -0.003])
    assert code_change.compare(starts(), x1_off) == pytest.approx((0.003, 0, 3))
    assert code_change.compare(x2_off, starts()) == pytest.approx((0.003, 0, 3))


def test_compare_stops_at_a_decision_that_a_small_difference_flips():
    # Summing nodes 0.001 FS apart on either side of a threshold: the starts
    # part there without a code error, and x1 after that decision is not compared.
    first = starts(x1=[0.0, 0.0, 0.0], x2=[0.0, 0.0005, 0.0], summing=[0.2, 0.2855, 0.3],
                   codes=[1 / 7, 1 / 7, 3 / 7])
    second = starts(x1=[0.0, 0.29, 0.5], x2=[0.0, 0.0, 0.2], summing=[0.2, 0.2865, 0.1],
                    codes=[1 / 7, 3 / 7, 1 / 7])
    assert code_change.compare(first, second) == pytest.approx((0.0005, 0, 1))
    assert code_change.compare(second, first) == pytest.approx((0.0005, 0, 1))


def test_compare_counts_a_decision_that_a_large_difference_flips():
    first = starts(summing=[0.2, 0.25, 0.2], codes=[1 / 7, 1 / 7, 1 / 7])
    second = starts(summing=[0.2, 0.32, 0.2], codes=[1 / 7, 3 / 7, 1 / 7])
    assert code_change.compare(first, second) == pytest.approx((0.0, 1, 1))
    assert code_change.compare(first, second, limit=0.1) == pytest.approx((0.0, 0, 1))


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "code_change.txt", code_change.VECTORS)
