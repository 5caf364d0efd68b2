from pathlib import Path

import numpy as np
import pytest

import coefficients
import loop
import netlist
import sndr

CASES = Path(__file__).parent / "cases"


# FINITE GAIN

def test_finite_gain_known_values():
    leak, transfer = loop.finite_gain(1000.0, 0.25, 0.5)
    assert transfer == pytest.approx(1 / 1.004)
    assert leak == pytest.approx(1.002 / 1.004)


def test_finite_gain_leak_is_sampled_charge_over_gain():
    # 1 - leak is about (1/beta - 1/beta_hold)/A, the sampled capacitance over A C_i
    leak, _ = loop.finite_gain(10 ** (75 / 20), 0.3, 0.9)
    assert 1 - leak == pytest.approx((1 / 0.3 - 1 / 0.9) / 10 ** (75 / 20), rel=1e-3)


def test_finite_gain_vanishes_at_large_gain():
    assert loop.finite_gain(1e12, 0.3, 0.9) == pytest.approx((1.0, 1.0), abs=1e-11)


# SETTLING

def test_settling_residue_known():
    assert loop.settling_residue(45e-9, 2e-9, 5e-9) == pytest.approx(np.exp(-43 / 5))


def test_settling_residue_whole_step_when_delay_fills_phase():
    assert loop.settling_residue(45e-9, 50e-9, 5e-9) == 1.0


def test_settling_residue_grows_with_tau():
    assert loop.settling_residue(45e-9, 2e-9, 8e-9) > loop.settling_residue(45e-9, 2e-9, 5e-9)


# KT/C NOISE

def test_ktc_of_one_picofarad():
    # 4 kT C of differential charge over two phases, on 1 pF at 300 K: 128.7 uV, 3.22e-4 FS
    assert loop.ktc_rms(1e-12, 1e-12, 300.0) == pytest.approx(np.sqrt(4 * loop.BOLTZMANN * 300 / 1e-12) / 0.4)
    assert loop.ktc_rms(1e-12, 1e-12, 300.0) == pytest.approx(3.218e-4, rel=1e-3)


def test_ktc_scales_with_temperature_and_capacitance():
    base = loop.ktc_rms(1e-12, 1e-12, 300.0)
    assert loop.ktc_rms(4e-12, 1e-12, 300.0) == pytest.approx(2 * base)
    assert loop.ktc_rms(1e-12, 2e-12, 300.0) == pytest.approx(base / 2)
    assert loop.ktc_rms(1e-12, 1e-12, 1200.0) == pytest.approx(2 * base)


def test_first_integrator_noise_reaches_band_as_input_noise():
    # noise added to x1 each cycle is input noise of rms/c1, flat in band
    row = coefficients.table()[0]
    model = loop.Loop(c1=coefficients.C1, g=0.0, c=row["c"], a1=coefficients.A1, a2=row["a2"], noise1=1e-3, linear=True)
    output = model.run(np.zeros(65536))[3]
    expected = (1e-3 / coefficients.C1) ** 2 / 64
    assert sndr.band_power(output, 0.0, 64) == pytest.approx(expected, rel=0.15)


# COMPARATOR OFFSETS

def test_offsets_are_seeded():
    assert np.array_equal(loop.comparator_offsets(0.22, 5), loop.comparator_offsets(0.22, 5))
    assert not np.array_equal(loop.comparator_offsets(0.22, 5), loop.comparator_offsets(0.22, 6))


def test_offsets_scale_with_summing_gain():
    assert loop.comparator_offsets(0.2, 5) == pytest.approx(2 * loop.comparator_offsets(0.4, 5))


def test_offsets_sigma_in_units_of_y():
    draws = np.concatenate([loop.comparator_offsets(0.25, seed) for seed in range(400)])
    assert draws.std() == pytest.approx(3e-3 / (0.25 * 0.4), rel=0.08)


# DAC LEVELS AND TRIM

def test_equal_units_give_nominal_levels():
    levels = loop.dac_levels(np.full(7, 1.2 / 7), 1.2)
    assert levels == pytest.approx((2 * np.arange(8) - 7) / 7)


def test_one_heavy_unit_moves_the_levels_above_it():
    units = np.full(7, 1 / 7)
    units[2] *= 1.01
    levels = loop.dac_levels(units, 1.0)
    nominal = (2 * np.arange(8) - 7) / 7
    assert levels[:3] - nominal[:3] == pytest.approx(np.full(3, -0.01 / 7))
    assert levels[3:] - nominal[3:] == pytest.approx(np.full(5, 0.01 / 7))


# CAPACITORS AT A SETTING

def test_feedback_factors_from_the_netlist():
    ratios = netlist.ratios(CASES / "loop_caps.spice")
    codes = {"g": 5, "c": 3, "a2": 0, "a2neg": 0}
    found = loop.loads(ratios, codes)
    sampled = ratios["c_in"] + ratios["dac_farad"].sum() + ratios["g_farad"][0] + ratios["g_farad"][2]
    assert found[1]["sampled"] == pytest.approx(sampled)
    assert found[1]["beta"] == pytest.approx(ratios["c_i1"] / (ratios["c_i1"] + sampled + loop.VIRTUAL_GROUND_FARAD))
    assert found[2]["beta"] == pytest.approx(ratios["c_i2"] / (ratios["c_i2"] + ratios["c_farad"][:2].sum() + loop.VIRTUAL_GROUND_FARAD))


def test_build_refuses_unknown_term():
    ratios = netlist.ratios(CASES / "loop_caps.spice")
    with pytest.raises(ValueError):
        loop.build(ratios, {"g": 5, "c": 3, "a2": 0, "a2neg": 0}, {}, 300.0, terms=["bogus"])


def test_build_without_terms_is_the_ideal_loop():
    ratios = netlist.ratios(CASES / "loop_caps.spice")
    codes = {"g": 5, "c": 3, "a2": 4, "a2neg": 1}
    built = loop.build(ratios, codes, {}, 300.0, terms=[])
    plain = loop.from_netlist(ratios, codes)
    u = 0.3 * np.sin(np.arange(500) * 0.7)
    assert np.array_equal(built.run(u)[3], plain.run(u)[3])


def test_dac_memory_first_step():
    # from rest every unit was low; at y = 0 units 0 to 2 go high and 3 to 6 stay low
    unit = 1 / 7
    model = loop.Loop(c1=1.0, g=0.0, c=1 / 3, a1=0.75, a2=1.55, dac_memory=0.1)
    x1, _, _, _ = model.run(np.zeros(1))
    assert x1[1] == pytest.approx(-(3 - 4) * unit - 0.1 * 7 * unit)


def test_dac_memory_zero_is_the_plain_dac():
    u = 0.4 * np.sin(np.arange(300) * 0.3)
    plain = loop.Loop(c1=1.0, g=0.0, c=1 / 3, a1=0.75, a2=1.55)
    assert np.array_equal(plain.run(u)[3], loop.Loop(c1=1.0, g=0.0, c=1 / 3, a1=0.75, a2=1.55, dac_memory=0.0).run(u)[3])


def test_ktc_term_follows_the_corner_capacitance():
    # the fast corner's low MIM raises every kT/C step by 1/sqrt(scale); a scale of 1 is the netlist's
    ratios = netlist.ratios(CASES / "loop_caps.spice")
    codes = {"g": 5, "c": 3, "a2": 0, "a2neg": 0}
    nominal = loop.build(ratios, codes, {"sum_gain": 0.2, "mim_scale": 1.0}, 358.15, terms=["ktc"])
    low = loop.build(ratios, codes, {"sum_gain": 0.2, "mim_scale": 0.81}, 358.15, terms=["ktc"])
    for name in ("noise1", "noise2", "noise_sum"):
        assert getattr(low, name) == pytest.approx(getattr(nominal, name) / 0.9, rel=1e-9)
    assert nominal.noise1 == pytest.approx(loop.ktc_rms(loop.loads(ratios, codes)[1]["sampled"], ratios["c_i1"], 358.15))


def test_ktc_term_needs_the_corner_capacitance():
    ratios = netlist.ratios(CASES / "loop_caps.spice")
    with pytest.raises(KeyError):
        loop.build(ratios, {"g": 5, "c": 3, "a2": 0, "a2neg": 0}, {"sum_gain": 0.2}, 358.15, terms=["ktc"])
