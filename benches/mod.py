#!/usr/bin/env python3
"""Whole modulator at the DC setting with +0.25 FS, 300 cycles from reset, on transistors and in the model."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import blocks  # noqa: E402
import coefficients  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import modulator  # noqa: E402
import netlist  # noqa: E402

INPUT_FS = 0.25
SETTING = 0
MAX_STEP = 2e-9                 # Gear at 2 ns decides as 0.1 ns trapezoidal steps do

# A seeded dither at about the circuit's own input-referred noise (kT/C of
# C_in and the DAC with the OTA's share, about 170 uV rms differential) is
# added to the input of both runs. Without it +0.25 FS at the DC setting locks
# into a periodic pattern whose 300-cycle RMS follows any change of the
# integration method, so the two runs could not be compared.
DITHER_FS = 4e-4
DITHER_SEED = 20261221

# The model terms that a noiseless transient of the corner's circuit carries
AGREEMENT = ("gain", "settling", "dac", "thresholds")


def dither(count=modulator.CYCLES + 1):
    """The input dither of each cycle from the release, in FS units."""
    return DITHER_FS * np.random.default_rng(DITHER_SEED).standard_normal(count)


def dither_subcircuit(values):
    """Two PWL sources that step the differential input by each cycle's dither at its rising clk edge.

    The steps fall on the clock source's own breakpoints, so they add no time
    points, and the input is settled through the whole of phase 1, where C_in
    and the summer sample it.
    """
    points, level = ["0 0"], 0.0
    for n, value in enumerate(values):
        edge = modulator.RELEASE + n * measure.PERIOD
        points += [f"{edge * 1e9:.4f}n {level:.6g}", f"{(edge + 0.3e-9) * 1e9:.4f}n {0.2 * value:.6g}"]
        level = 0.2 * value
    table = " ".join(points)
    negative = " ".join(f"{point.split()[0]} {-float(point.split()[1]):.6g}" for point in points)
    return (f".subckt dither inps inp inns inn\n"
            f"vp inps inp pwl({negative})\n"
            f"vn inns inn pwl({table})\n"
            f".ends")


def deck(folder):
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    stop = modulator.RELEASE + (modulator.CYCLES + 1) * measure.PERIOD
    text = f"""nepsdm whole modulator, setting {SETTING}, {INPUT_FS} FS
.include {header}
.include {cells}
.subckt chosen vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg
xs vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg setting{SETTING}
.ends
{dither_subcircuit(dither())}
.param dc_fs={INPUT_FS} amp_fs=0 fin=1Meg
.include {ROOT}/benches/modulator.sp
{modulator.save_card()}
.tran 1n {stop * 1e9:.0f}n 0 {MAX_STEP * 1e9:g}n
.control
set num_threads=1
run
rusage all
{modulator.save_line()}
.endc
.end
"""
    path = folder / "mod.sp"
    path.write_text(text)
    return path


def simulate(folder, supply):
    """The whole-modulator run and, beside it, the block runs that give the model its parameters."""
    path = deck(folder)
    with open(folder / "mod.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        try:
            (folder / "blocks").mkdir(exist_ok=True)
            parameters = blocks.simulate(folder / "blocks", supply)
        except blocks.BlockError as error:
            process.kill()
            sys.exit(f"mod.py: a block run failed: {error}")
        finally:
            code = process.wait()
    text = (folder / "mod.log").read_text(errors="replace")
    errors = [line for line in text.split("\n") if line.lower().startswith(("error", "fatal")) or "aborted" in line]
    if code != 0 or errors:
        sys.exit(f"ngspice failed (exit {code}): {errors[:2]}; see {folder / 'mod.log'}")
    return folder / "modulator.txt", parameters


def model_run(parameters, u):
    """The model at the corner's block parameters, noiseless, as the transistors are in a transient.

    Its comparators take the thresholds of the block run and no random offset,
    because a corner run has no mismatch.
    """
    ratios = netlist.ratios(os.environ["SIGNOFF_NETLIST"])
    codes = loop.codes_of(coefficients.table()[SETTING])
    model = loop.build(ratios, codes, parameters, float(os.environ["SIGNOFF_TEMP"]) + 273.15, terms=AGREEMENT)
    return model.run(u)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    extra = dither()
    path, parameters = simulate(folder, supply)
    data = modulator.cycles(path, supply, INPUT_FS + extra[0])

    u = INPUT_FS + extra[:modulator.CYCLES]
    x1_model, _, _, v_model = model_run(parameters, u)
    rms_transistors = np.sqrt(np.mean(data["x1"] ** 2))
    rms_model = np.sqrt(np.mean(x1_model[1:] ** 2))
    parted = np.nonzero(~np.isclose(v_model, data["v"]))[0]

    print(f"swing1_v = {measure.peak(data['x1_wave']):.6g}")
    print(f"swing2_v = {measure.peak(data['x2_wave']):.6g}")
    print(f"overload = {measure.overload_count(data['y'])}")
    print(f"bubbles = {measure.bubble_count(data['bits'])}")
    print(f"mean_err_fs = {abs(data['v'].mean() - u.mean()):.6g}")
    print(f"rms_err_pct = {abs(rms_model / rms_transistors - 1) * 100:.6g}")
    print(f"mean_model_fs = {v_model.mean():.6g}")
    print(f"rms_x1_fs = {rms_transistors:.6g}")
    print(f"rms_x1_model_fs = {rms_model:.6g}")
    print(f"code_matches = {int(np.count_nonzero(np.isclose(v_model, data['v'])))}")
    print(f"first_parted_cycle = {parted[0] if parted.size else modulator.CYCLES}")
    print(f"sum_gain = {data['sum_gain']:.6g}")
    print(f"sum_gain_block = {parameters['sum_gain']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
