#!/usr/bin/env python3
"""DAC levels of one mismatch draw on transistors, in normal operation and in calibration, and the trim that the model makes of them."""
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import calibration  # noqa: E402
import coefficients  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import sndr  # noqa: E402

ORDER = [0, 7, 1, 6, 2, 5, 3, 4]       # codes by their count of ones, each followed by its mirror
RELEASE = 6                     # first measured cycle, after the bias has started
HOLD = 2                        # cycles of core reset across the change into calibration
# On one draw, a relative tolerance of 1e-4 or steps of at most 1 ns moved the
# levels' errors by under 0.0004% FS, at 1.9 and 1.3 times the CPU time.
MAX_STEP = 2e-9
START_AT = 47e-9                # x1 held, end of phase 1
CHARGE_FROM = 52e-9             # both phases off, before phase 2
END_AT = 97e-9                  # end of phase 2, x1 settled
CODE_AT = 20e-9                 # codes move in phase 1, while the DAC's rails float
EDGE = 0.3e-9
C1 = 98 / 91
INTEGRATING_FARAD = 91 * 2e-15 * 2.35 ** 2 + 54e-15     # C_i1 with its fringe
SINGLE_BIT_V = 2 * C1 * 0.4     # x1 step of the single-bit DAC, V differential
NORMAL_SPAN_V = 2 * C1 * 0.4    # x1 steps of the end codes apart, V differential
SNDR_LENGTH = 8192
SNDR_OSR = 64
SNDR_AMPLITUDES = (0.3, 0.45, 0.55, 0.65, 0.72, 0.78, 0.84)     # tone amplitudes of the peak search, FS


def schedule():
    """Per cycle: cal, the q code's count of ones, q3 in calibration and the calcode's count of ones."""
    rows = [(0, 0, 0, 0)] * RELEASE
    rows += [(0, ones, 0, 0) for ones in ORDER]
    rows += [(1, 0, 1, ORDER[0])] * HOLD
    rows += [(1, 0, sign, ones) for ones in ORDER for sign in (1, 0)]
    return rows


def normal_cycles():
    return list(range(RELEASE, RELEASE + len(ORDER)))


def calibration_cycles():
    first = RELEASE + len(ORDER) + HOLD
    return list(range(first, first + 2 * len(ORDER)))


def pwl(values, supply):
    """A PWL source's points for a logic level per cycle, moving at CODE_AT into each cycle."""
    points = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            at = cycle * measure.PERIOD + CODE_AT
            points += [(at, values[cycle - 1]), (at + EDGE, values[cycle])]
    return " ".join(f"{time * 1e9:.2f}n {level * supply:.3g}" for time, level in points)


def codes_subcircuit(supply):
    rows = schedule()
    pins = {"cal": [row[0] for row in rows]}
    for bit in range(7):
        pins[f"q{bit}"] = [row[2] if row[0] else int(row[1] > bit) for row in rows]
    for bit in range(7):
        pins[f"k{bit}"] = [int(row[3] > bit) if row[0] else 0 for row in rows]
    lines = [".subckt codes vdd vss " + " ".join(pins)]
    for name, values in pins.items():
        lines.append(f"v{name} {name}s vss pwl({pwl(values, supply)})")
        lines.append(f"r{name} {name}s {name} 1k")
    lines.append(".ends")
    return "\n".join(lines)


def metered_integrator():
    """The first integrator of spice/integrator1.sp with the DAC's virtual-ground ports brought out."""
    text = (ROOT / "spice" / "integrator1.sp").read_text()
    lines = text.split("\n")
    head = next((index for index, line in enumerate(lines) if line.lower().startswith(".subckt integrator1 ")), None)
    dac = [index for index, line in enumerate(lines) if line.lower().startswith("xdac vdd vss vgp vgn ")]
    if head is None or len(dac) != 1:
        raise measure.MeasureError("spice/integrator1.sp: no subcircuit integrator1 with one DAC on vgp and vgn")
    last = head
    while lines[last + 1].startswith("+"):
        last += 1
    lines[head] = lines[head].replace("integrator1", "integrator1_metered", 1)
    lines[last] += " vgp vgn dacp dacn"
    lines[dac[0]] = lines[dac[0]].replace("vgp vgn", "dacp dacn", 1)
    return "\n".join(lines)


def deck(folder, supply):
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    release1 = RELEASE * measure.PERIOD + 1.05e-9
    hold2 = (RELEASE + len(ORDER)) * measure.PERIOD + 1.05e-9
    release2 = hold2 + HOLD * measure.PERIOD
    stop = (calibration_cycles()[-1] + 1) * measure.PERIOD + CHARGE_FROM + 1e-9
    text = f"""nepsdm DAC levels, normal operation and calibration, one mismatch draw
.include {header}
.include {cells}
.param release1={release1 * 1e9:.2f}n hold2={hold2 * 1e9:.2f}n release2={release2 * 1e9:.2f}n
{codes_subcircuit(supply)}
{metered_integrator()}
.include {ROOT}/benches/dac_levels.sp
.save v(x1p) v(x1n) i(vmeterp) i(vmetern)
.tran 1n {stop * 1e9:.0f}n 0 {MAX_STEP * 1e9:.0f}n
.control
set num_threads=1
run
rusage all
wrdata dac_levels.txt v(x1p)-v(x1n) i(vmeterp)-i(vmetern)
.endc
.end
"""
    path = folder / "dac_levels.sp"
    path.write_text(text)
    return path


def simulate(folder, supply):
    path = deck(folder, supply)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "dac_levels.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).split("\n") if line.lower().startswith(("error", "fatal")) or "aborted" in line]
    if done.returncode != 0 or errors:
        sys.exit(f"ngspice failed (exit {done.returncode}): {errors[:2]}; see {folder / 'dac_levels.log'}")
    print(f"ngspice CPU time {after.ru_utime - before.ru_utime:.1f} s", file=sys.stderr)
    return folder / "dac_levels.txt"


def phase2_steps(columns, cycles):
    """x1's change (V) over phase 2 of each given cycle."""
    starts = np.asarray(cycles) * measure.PERIOD
    return (measure.sample(columns["time"], columns["x1"], starts + END_AT)
            - measure.sample(columns["time"], columns["x1"], starts + START_AT))


def phase2_charges(columns, cycles):
    """Charge (C, p side less n side) that the DAC moves into the virtual grounds in each given cycle's phase 2.

    Each window runs from the end of phase 1 to the same instant of the next
    cycle, so it holds the whole phase 2 with both its edges.
    """
    time, current = columns["time"], columns["current"]
    running = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    starts = np.asarray(cycles) * measure.PERIOD + CHARGE_FROM
    return measure.sample(time, running, starts + measure.PERIOD) - measure.sample(time, running, starts)


def levels(columns):
    """Normal-mode levels (C, by code), calibration levels (single-bit steps, by code) and the single-bit steps (V).

    Both DACs subtract. In calibration each calcode runs two phases, with q3
    high and low: the DAC's charge is their mean, and the single-bit step is
    half the difference of the two x1 steps. The charge scale of x1 comes from
    the same steps, as the slope of the calcodes' mean steps against their
    charges.
    """
    normal = np.empty(len(ORDER))
    normal[ORDER] = phase2_charges(columns, normal_cycles())
    steps = phase2_steps(columns, calibration_cycles()).reshape(len(ORDER), 2)
    charges = phase2_charges(columns, calibration_cycles()).reshape(len(ORDER), 2)
    single = np.empty(len(ORDER))
    single[ORDER] = (steps[:, 1] - steps[:, 0]) / 2
    mean_step = np.empty(len(ORDER))
    mean_step[ORDER] = -(steps[:, 0] + steps[:, 1]) / 2
    charge = np.empty(len(ORDER))
    charge[ORDER] = charges.mean(axis=1)

    if not np.all(np.isfinite(charge)) or np.ptp(charge) == 0:
        raise measure.MeasureError("the DAC moves the same charge at every calcode")
    volts_per_coulomb = np.polyfit(charge, mean_step, 1)[0]
    if not 0.8 < volts_per_coulomb * INTEGRATING_FARAD < 1.2:
        raise measure.MeasureError(f"x1 moves {volts_per_coulomb:.4g} V/C with the DAC's charge, expected about {1 / INTEGRATING_FARAD:.4g}")
    span = (normal[-1] - normal[0]) * volts_per_coulomb
    if not 0.8 < span / NORMAL_SPAN_V < 1.2:
        raise measure.MeasureError(f"the normal levels span {span:.4g} V of x1, expected about {NORMAL_SPAN_V:.3g} V")
    if np.any(np.abs(single / SINGLE_BIT_V - 1) > 0.2):
        raise measure.MeasureError(f"single-bit steps of {single.min():.4g} to {single.max():.4g} V, expected about {SINGLE_BIT_V:.3g} V")
    reduced = charge * volts_per_coulomb / single.mean()
    if np.any(np.diff(normal) <= 0) or np.any(np.diff(reduced) <= 0):
        raise measure.MeasureError("the levels do not rise with the code")
    return normal, reduced, single


def sndr_loss_db(normal_fs, table_fs):
    """Largest loss of peak in-band SNDR over the 16 settings that the trimmed table leaves, in the model.

    The loop runs with this draw's unit weights from its normal-mode levels,
    and each run's codes are read twice: as the levels that the DAC fed back,
    which is the converter without a level error, and as the table's words.
    Both peaks come from the same runs, so the loss holds the table's error
    alone and not the run-to-run scatter of the loop's SNDR. The loop carries
    the kT/C noise of its capacitors at the corner's temperature (the model's
    ktc term; the summing node's share at the netlist's own attenuation), so
    the table's error is judged against the converter's own noise floor: a
    noiseless loop at the DC setting reaches 84 dB, where the table's bow of
    about 50 ppm would cost up to 1.8 dB that no converter shows. The levels'
    common offset is left out, as an input offset outside the band.
    """

    ratios = netlist.ratios(os.environ["SIGNOFF_NETLIST"])
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    capacitors_only = {"sum_gain": ratios["sum_gain"], "mim_scale": 1.0}     # the draws run at tt, at nominal MIM
    normal_fs = np.asarray(normal_fs, dtype=float)
    table_fs = np.asarray(table_fs, dtype=float)
    losses = []
    for setting, row in enumerate(coefficients.table()):
        model = loop.build(ratios, loop.codes_of(row), capacitors_only, temperature, terms=["ktc"])
        model.dac = ratios["c1"] * np.diff(normal_fs) / 2
        model.word = np.arange(len(normal_fs), dtype=float)
        centre = setting / 60
        where = sndr.tone_bin(SNDR_LENGTH, centre, SNDR_OSR)
        fed_back, trimmed = [], []
        for amplitude in SNDR_AMPLITUDES:
            words = model.run(sndr.tone(amplitude, where, SNDR_LENGTH))[3]
            if not np.all(np.isin(words, model.word)):
                raise measure.MeasureError("the loop model does not put out its words")
            code = words.astype(int)
            fed_back.append(sndr.sndr_db(normal_fs[code], where, centre, SNDR_OSR))
            trimmed.append(sndr.sndr_db(table_fs[code], where, centre, SNDR_OSR))
        losses.append(max(fed_back) - max(trimmed))
    return max(losses)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    columns = measure.read_columns(simulate(folder, supply), ["x1", "current"])
    normal, reduced, single_bit = levels(columns)
    table = calibration.trim_table(reduced)

    print(f"level_err_pct_fs = {calibration.level_error_pct(table, normal):.6g}")
    print(f"raw_err_pct_fs = {calibration.raw_error_pct(normal):.6g}")
    print(f"cal_err_pct_fs = {calibration.level_error_pct(reduced, normal):.6g}")
    print(f"single_bit_spread_pct = {np.ptp(single_bit) / single_bit.mean() * 100:.6g}")
    print(f"cal_span = {reduced[-1] - reduced[0]:.6g}")
    loss = sndr_loss_db(calibration.full_scale(normal), calibration.full_scale(table))
    print(f"sndr_loss_db = {loss:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
