#!/usr/bin/env python3
"""Bank codes of the 16 centre-frequency settings, from the loop equations.

Writes model/settings.csv, benches/settings.sp and doc/settings.md when run with --write.
"""
import argparse
import csv
import sys
from pathlib import Path

import numpy as np
from scipy import signal

# CAPACITOR UNITS
# Every ratio-setting capacitor is built from one 2.2 x 2.2 um MIM unit, so that
# the ratios hold at every capacitor corner (the kit's edge bias dw moves small
# and large plates by different fractions).
UNIT_FARAD = 2e-15 * (2.2 + 0.15) ** 2
INPUT_UNITS = 98                # C_in, 14 DAC units of 7
INTEGRATOR1_UNITS = 91          # C_i1, chosen so that setting 1 lands within the bound
DAC_UNIT_UNITS = 7
C_UNIT_UNITS = 14               # one step of the c bank
INTEGRATOR2_UNITS = 42          # C_i2, so one c step is 1/3
FEEDFORWARD_UNITS = 40          # C_b, the input branch of the summer
A1_UNITS = 30
A2_UNIT_UNITS = 2
A2_BITS = 5
G_BITS = 7
C_BITS = 3

C1 = INPUT_UNITS / INTEGRATOR1_UNITS
A1 = A1_UNITS / FEEDFORWARD_UNITS
G_STEP = 1 / INTEGRATOR1_UNITS
C_STEP = C_UNIT_UNITS / INTEGRATOR2_UNITS
A2_STEP = A2_UNIT_UNITS / FEEDFORWARD_UNITS

SETTINGS = 16
FS = 10e6
PLACEMENT_FS = 0.0005           # programmed f_r against k fs / 60
G_MAX_FARAD = 1.1e-12           # kT/C budget of the g bank
NTF_PEAK = 2.5


def resonance(c, g):
    """f_r / fs of the resonator, eq. (1) of the reference paper."""
    cg = np.asarray(c * g, dtype=float)
    return np.arctan2(np.sqrt(np.clip(4 * cg - cg ** 2, 0, None)), 2 - cg) / (2 * np.pi)


def ntf(c, g, a2):
    """Numerator and denominator of the noise transfer function in z^-1."""
    cg = c * g
    d2 = 1 - A1 * C1
    d1 = A1 * C1 + a2 * C1 * c - (2 - cg)
    return np.array([1, -(2 - cg), 1]), np.array([1, d1, d2])


def ntf_peak(c, g, a2):
    numerator, denominator = ntf(c, g, a2)
    if np.any(np.abs(np.roots(denominator)) >= 1):
        return np.inf
    _, response = signal.freqz(numerator, denominator, worN=4096)
    return np.abs(response).max()


def pick_resonator(k):
    """The (c code, g code) whose f_r is nearest k/60 within the placement bound, states balanced."""
    if k == 0:
        return 1, 0
    target = k / 60
    best = None
    for c_code in range(1, 2 ** C_BITS):
        c = c_code * C_STEP
        for g_code in range(1, 2 ** G_BITS):
            g = g_code * G_STEP
            error = abs(resonance(c, g) - target)
            if error > 0.9 * PLACEMENT_FS or g_code * UNIT_FARAD > G_MAX_FARAD:
                continue
            balance = abs(np.log(c / g))
            key = (round(balance, 3), error)
            if best is None or key < best[0]:
                best = (key, c_code, g_code)
    if best is None:
        raise ValueError(f"setting {k}: no code pair within {PLACEMENT_FS} fs")
    return best[1], best[2]


def pick_a2(c, g):
    """Signed a2 code that suppresses the in-band noise most with |NTF| at most NTF_PEAK."""
    theta = 2 * np.pi * resonance(c, g)
    point = np.exp(-1j * theta)
    best = None
    for code in range(-(2 ** A2_BITS - 1), 2 ** A2_BITS):
        a2 = code * A2_STEP
        if ntf_peak(c, g, a2) > NTF_PEAK:
            continue
        _, denominator = ntf(c, g, a2)
        suppression = abs(np.polyval(denominator[::-1], point))
        if best is None or suppression > best[0]:
            best = (suppression, code)
    if best is None:
        raise ValueError(f"c {c:.3f}, g {g:.4f}: no a2 code keeps |NTF| under {NTF_PEAK}")
    return best[1]


def table():
    rows = []
    for k in range(SETTINGS):
        c_code, g_code = pick_resonator(k)
        c, g = c_code * C_STEP, g_code * G_STEP
        a2_code = pick_a2(c, g)
        rows.append({
            "setting": k,
            "target_fs": k / 60,
            "programmed_fs": float(resonance(c, g)),
            "c_code": c_code,
            "g_code": g_code,
            "a2_code": abs(a2_code),
            "a2neg": int(a2_code < 0),
            "c": c,
            "g": g,
            "a2": a2_code * A2_STEP,
            "cg_farad": g_code * UNIT_FARAD,
            "ntf_peak": float(ntf_peak(c, g, a2_code * A2_STEP)),
        })
    return rows


def pins(row):
    """Pin levels of one setting, g[6:0], c[2:0], a2[4:0], a2neg."""
    levels = {f"g{bit}": row["g_code"] >> bit & 1 for bit in range(G_BITS)}
    levels |= {f"c{bit}": row["c_code"] >> bit & 1 for bit in range(C_BITS)}
    levels |= {f"a2_{bit}": row["a2_code"] >> bit & 1 for bit in range(A2_BITS)}
    levels["a2neg"] = row["a2neg"]
    return levels


def write_csv(rows, path):
    with open(path, "w", newline="") as stream:
        stream.write("# Written by model/coefficients.py --write; do not edit.\n")
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def write_spice(rows, path):
    """One bench subcircuit a setting, tying each code pin to a rail through 1 kohm."""
    lines = ["* Written by model/coefficients.py --write; do not edit.",
             "* Bank codes of each setting, as the testbench drives them."]
    order = list(pins(rows[0]))
    for row in rows:
        lines.append(f".subckt setting{row['setting']} vdd vss {' '.join(order)}")
        for name, level in pins(row).items():
            lines.append(f"r{name} {name} {'vdd' if level else 'vss'} 1k")
        lines.append(".ends")
    Path(path).write_text("\n".join(lines) + "\n")


def write_markdown(rows, path):
    lines = ["# Bank codes of the 16 settings", "",
             "Written by model/coefficients.py --write; do not edit. f_r is eq. (1) of the reference paper at the "
             "nominal capacitor ratios that the codes select (g = code/91, c = code/3, a2 = code/20).", "",
             "| setting | target f_c / fs | programmed f_r / fs | g[6:0] | c[2:0] | a2[4:0] | a2neg | C_g per side (pF) | NTF peak |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['setting']} | {row['target_fs']:.5f} | {row['programmed_fs']:.5f} | {row['g_code']} "
                     f"| {row['c_code']} | {row['a2_code']} | {row['a2neg']} | {row['cg_farad'] * 1e12:.3f} | {row['ntf_peak']:.2f} |")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help="write model/settings.csv, benches/settings.sp and doc/settings.md")
    args = parser.parse_args(argv)
    rows = table()
    for row in rows:
        print(f"{row['setting']:2d}  f {row['programmed_fs']:.5f} (target {row['target_fs']:.5f})  "
              f"c {row['c_code']}  g {row['g_code']:3d}  a2 {'-' if row['a2neg'] else '+'}{row['a2_code']:2d}  "
              f"C_g {row['cg_farad'] * 1e12:.3f} pF  |NTF| {row['ntf_peak']:.2f}")
    if args.write:
        root = Path(__file__).resolve().parent.parent
        write_csv(rows, root / "model" / "settings.csv")
        write_spice(rows, root / "benches" / "settings.sp")
        write_markdown(rows, root / "doc" / "settings.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
