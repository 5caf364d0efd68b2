import numpy as np
import pytest

import cal_run
import calibration
import measure
import trim

IDEAL = calibration.ideal_levels()
# Errors that no gain or offset can take up: each sums to zero and is orthogonal to the ideal levels.
OUTER = np.array([1, -1, 0, 0, 0, 0, -1, 1], dtype=float)
INNER = np.array([0, 0, 1, -1, -1, 1, 0, 0], dtype=float)


# LEVEL ERROR

def test_level_error_of_a_known_error_under_gain_and_offset():
    levels = 0.37 * (IDEAL + 2e-4 * OUTER) - 0.05
    table = 0.25 * IDEAL + 0.01
    assert calibration.level_error_pct(table, levels) == pytest.approx(0.01, rel=1e-9)


def test_level_error_of_one_code_keeps_what_the_line_cannot_fit():
    # the hat matrix of [ideal, 1] keeps 1 - (1/8 + 49/168) of an error at an end code
    error = np.zeros(8)
    error[0] = 1e-3
    kept = 1 - (1 / 8 + 49 / 168)
    assert calibration.level_error_pct(IDEAL, IDEAL + error) == pytest.approx(kept * 1e-3 / 2 * 100, rel=1e-3)


@pytest.mark.parametrize("outer, inner", [(3e-4, 1e-4), (1e-4, 3e-4), (-3e-4, 1e-4), (1e-4, -3e-4)])
def test_level_error_picks_the_largest_in_either_place(outer, inner):
    levels = IDEAL + outer * OUTER + inner * INNER
    assert calibration.level_error_pct(IDEAL, levels) == pytest.approx(3e-4 / 2 * 100, rel=1e-9)


def test_raw_error_is_against_the_ideal_levels():
    assert calibration.raw_error_pct(2 * (IDEAL + 5e-4 * INNER)) == pytest.approx(0.025, rel=1e-9)


def test_full_scale_undoes_gain_and_offset():
    assert calibration.full_scale(3e-13 * IDEAL + 1e-14) == pytest.approx(IDEAL, abs=1e-12)


@pytest.mark.parametrize("levels", [IDEAL[:7], np.append(IDEAL, 1.0), IDEAL * np.nan, IDEAL[::-1], np.zeros(8)])
def test_level_error_refuses_garbled_levels(levels):
    with pytest.raises(calibration.TrimError):
        calibration.level_error_pct(IDEAL, levels)


def test_level_error_refuses_a_flat_table():
    with pytest.raises(calibration.TrimError):
        calibration.level_error_pct(np.ones(8), IDEAL)


# SINGLE-BIT LOOP AND TABLE

def test_trim_table_finds_known_levels():
    # the weighted average's error is x2[N] / (c N (N + 1) / 2), and x2 stays within one step
    levels = 0.25 * IDEAL + np.array([3e-4, -2e-4, 1e-4, 0, 5e-4, -1e-4, 2e-4, -3e-4])
    c = calibration.calibration_coefficients()[0]
    cycles = calibration.CYCLES
    assert np.abs(calibration.trim_table(levels) - levels).max() < 2 / (c * cycles * (cycles + 1) / 2)


def test_weighted_average_keeps_the_second_state_alone():
    level, cycles = 0.2, 64
    signs, _, second = calibration.single_bit_loop(level, cycles)
    c = calibration.calibration_coefficients()[0]
    exact = -level - second[-1] / (c * cycles * (cycles + 1) / 2)
    assert calibration.weighted_average(signs) == pytest.approx(exact, abs=1e-12)
    # the first bit weighs N, the last 1
    assert calibration.weighted_average([1, 0, 0]) == pytest.approx(3 / 6)
    assert calibration.weighted_average([0, 0, 1]) == pytest.approx(1 / 6)


def test_weighted_average_refuses_no_bits():
    with pytest.raises(calibration.TrimError):
        calibration.weighted_average([])


def test_short_average_stays_within_its_bound():
    level = 0.2
    cycles = 64
    signs, first, _ = calibration.single_bit_loop(level, cycles)
    assert np.abs(first).max() < 2
    assert signs.mean() == pytest.approx(-level - first[-1] / cycles, abs=1e-12)
    assert abs(signs.mean() + level) < 2 / cycles


def test_loop_subtracts_both_dacs():
    signs, first, second = calibration.single_bit_loop(0.25, 3)
    # y = 0 at reset gives v = -1, so x1 = 0 - 0.25 + 1; then y > 0 gives v = +1
    assert list(signs) == [-1, 1, -1]
    assert first[:2] == pytest.approx([0.75, -0.5])
    assert second[:2] == pytest.approx([0.25, 0.25 - 0.5 / 3])


@pytest.mark.parametrize("levels", [0.25 * IDEAL[:6], [0.1] * 7 + [np.nan], [0.1] * 7 + [1.2]])
def test_trim_table_refuses_garbled_levels(levels):
    with pytest.raises(calibration.TrimError):
        calibration.trim_table(levels)


# CHARGE AND STEP READING OF THE LEVEL DECK

def run_of(cycles, charge, step):
    """A run with a 10 ns current pulse in each cycle's phase 2 and x1 moving by step in it."""
    time = np.arange(0, cycles * measure.PERIOD + 60e-9, 0.5e-9)
    phase = time % measure.PERIOD
    cycle = np.floor(time / measure.PERIOD).astype(int)
    current = np.where((phase >= 60e-9) & (phase < 70e-9), charge / 10e-9, 0.0)
    x1 = step * (cycle + np.clip((phase - 60e-9) / 10e-9, 0, 1))
    return {"time": time, "x1": x1, "current": current}


def test_charges_and_steps_of_each_phase():
    columns = run_of(5, 2e-13, -0.05)
    assert trim.phase2_charges(columns, [1, 3]) == pytest.approx([2e-13, 2e-13], rel=1e-6)
    assert trim.phase2_steps(columns, [1, 3]) == pytest.approx([-0.05, -0.05], rel=1e-6)


def test_charges_past_the_run_are_refused():
    with pytest.raises(measure.MeasureError):
        trim.phase2_charges(run_of(3, 1e-13, 0.1), [3])


def schedule_run(swap_single=False):
    """A run of the level deck's schedule with ideal charges: a normal FS of 0.43 pF V, the calibration DAC at half of it."""
    full_scale, integrating = 4.33e-13, trim.INTEGRATING_FARAD
    cycles = trim.calibration_cycles()[-1] + 2
    time = np.arange(0, cycles * measure.PERIOD, 0.5e-9)
    phase = time % measure.PERIOD
    cycle = np.floor(time / measure.PERIOD).astype(int)
    dac = np.zeros(cycles)
    step = np.zeros(cycles)
    for index, (cal, ones, sign, calcode) in enumerate(trim.schedule()):
        if index < trim.RELEASE or index in range(trim.normal_cycles()[-1] + 1, trim.calibration_cycles()[0]):
            continue
        level = (2 * (calcode if cal else ones) - 7) / 7
        dac[index] = full_scale * level * (0.5 if cal else 1)
        single = 2 * full_scale * (2 * sign - 1) * (-1 if swap_single else 1) if cal else 0.0
        step[index] = -(dac[index] + single) / integrating
    inside = (phase >= 60e-9) & (phase < 70e-9)
    current = np.where(inside, dac[cycle] / 10e-9, 0.0)
    x1 = np.concatenate([[0.0], np.cumsum(step)])[cycle] + step[cycle] * np.clip((phase - 60e-9) / 10e-9, 0, 1)
    return {"time": time, "x1": x1, "current": current}


def test_levels_of_an_ideal_run():
    normal, reduced, single = trim.levels(schedule_run())
    assert normal == pytest.approx(4.33e-13 * IDEAL, rel=1e-6)
    assert reduced == pytest.approx(0.25 * IDEAL, rel=1e-6)
    assert single == pytest.approx(np.full(8, 2 * 4.33e-13 / trim.INTEGRATING_FARAD), rel=1e-6)


def test_levels_refuse_a_single_bit_dac_of_the_wrong_sign():
    with pytest.raises(measure.MeasureError):
        trim.levels(schedule_run(swap_single=True))


def test_levels_refuse_a_run_without_charge():
    columns = schedule_run()
    columns["current"] = np.zeros(columns["time"].size)
    with pytest.raises(measure.MeasureError):
        trim.levels(columns)


def test_codes_follow_the_schedule():
    rows = trim.schedule()
    assert [rows[cycle][1] for cycle in trim.normal_cycles()] == trim.ORDER
    assert [rows[cycle][2:] for cycle in trim.calibration_cycles()[:4]] == [(1, 0), (0, 0), (1, 7), (0, 7)]
    assert all(rows[cycle][0] == 1 for cycle in trim.calibration_cycles())


def test_metered_integrator_brings_out_the_dac():
    text = trim.metered_integrator()
    assert ".subckt integrator1_metered " in text
    assert "xdac vdd vss dacp dacn " in text
    assert text.count("dacp") == 2


# CALIBRATION RUN

def test_bubbles_counts_a_one_above_a_zero():
    bits = np.array([[1, 1, 1, 0, 0, 0, 0], [0, 1, 0, 0, 0, 0, 0], [1, 1, 0, 1, 0, 0, 0], [1] * 7, [0] * 7])
    assert cal_run.bubbles(bits) == 2


def test_bubbles_refuses_short_rows():
    with pytest.raises(measure.MeasureError):
        cal_run.bubbles(np.ones((3, 6)))


def test_compare_agrees_with_the_model_and_sees_a_swapped_sign():
    model = calibration.single_bit_loop(-0.25, 24)[0]
    assert cal_run.compare(model, -0.25) == (0.0, 24)
    error, alike = cal_run.compare(-model, -0.25)
    assert error == pytest.approx(2 * abs(calibration.weighted_average(model)), abs=1e-12)
    assert error > 0.45
    # the model takes the first decision from the run, and the next one happens to agree
    assert alike == 2


def test_compare_refuses_other_values():
    with pytest.raises(measure.MeasureError):
        cal_run.compare(np.array([1, 0, 1]), 0.25)


def test_calibration_level_from_the_capacitor_ratios():
    # seven units of C_in/14 at half the single-bit DAC's swing
    ratios = {"dac_units": np.full(7, 0.5 / 7), "c1": 0.5}
    assert cal_run.calibration_level(0, ratios) == pytest.approx(-0.25)
    assert cal_run.calibration_level(7, ratios) == pytest.approx(0.25)
    assert cal_run.calibration_level(4, ratios) == pytest.approx(0.25 / 7)
