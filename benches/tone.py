#!/usr/bin/env python3
"""Tone amplitude of the output codes against the input's, for the whole-modulator deck with a tone."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import measure  # noqa: E402
import modulator  # noqa: E402


SAMPLE_AT = 48.7e-9             # the summer's bottom plates open, after the tone starts at the release edge


def main():
    amplitude_fs, frequency = float(sys.argv[1]), float(sys.argv[2])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    # the input at the end of the first phase 1 after the release, when the summer holds it alone
    first = amplitude_fs * np.sin(2 * np.pi * frequency * SAMPLE_AT)
    data = modulator.cycles(folder / "modulator.txt", supply, first)
    found, _ = measure.tone_fit(data["v"], frequency / measure.FS)
    print(f"amp_fs = {found:.6g}")
    print(f"amp_err_fs = {abs(found - amplitude_fs):.6g}")
    print(f"swing1_v = {measure.peak(data['x1_wave']):.6g}")
    print(f"swing2_v = {measure.peak(data['x2_wave']):.6g}")
    print(f"overload = {measure.overload_count(data['y'])}")
    print(f"bubbles = {measure.bubble_count(data['bits'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
