"""Capacitor ratios of the loop, read from the leaf cells' netlist."""
import re
from pathlib import Path

import numpy as np

AREA_FARAD = 2e-15              # cap_mim_m3_1 per um2, at its nominal corner
EDGE_UM = 0.15                  # nominal growth of each side


class NetlistError(ValueError):
    """The netlist lacks a capacitor that the loop needs."""


def _words(line):
    return re.findall(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S)+""", re.sub(r"\s*=\s*", "=", line))


def nominal_farad(width, length, count=1):
    """A cap_mim_m3_1's capacitance at the kit's nominal corner, from its drawn sides in um."""
    return AREA_FARAD * (width + EDGE_UM) * (length + EDGE_UM) * count


def capacitors(text):
    """{subcircuit: [(node, node, farad)]} of every cap_mim_m3_1 in the netlist."""
    found, inside = {}, None
    for line in text.replace("\n+", " ").split("\n"):
        words = _words(line.strip())
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = words[1].lower()
            found[inside] = []
        elif first == ".ends":
            inside = None
        elif inside and first.startswith("x") and any("cap_mim_m3_1" in word.lower() for word in words):
            values = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
            try:
                width, length = float(values["w"]), float(values["l"])
                count = float(values.get("m", values.get("mf", 1)))
            except (KeyError, ValueError):
                raise NetlistError(f"{inside}: capacitor {words[0]} has no readable size") from None
            farad = nominal_farad(width, length, count)
            found[inside].append((words[1].lower(), words[2].lower(), farad))
    return found


def between(caps, cell, first, second):
    """Total capacitance between two nodes of a cell, in either orientation."""
    if cell not in caps:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    total = sum(farad for a, b, farad in caps[cell] if {a, b} == {first, second})
    if total == 0:
        raise NetlistError(f"{cell} has no capacitor between {first} and {second}")
    return total


def ratios(path):
    """Unit capacitances of the loop, as a dict of arrays and floats, from a netlist file."""
    caps = capacitors(Path(path).read_text(errors="replace"))
    c_in = between(caps, "inbranch", "topp", "botp")
    c_i1 = between(caps, "inbranch", "vgp", "outp")
    c_i2 = between(caps, "bank_c", "vgp", "outp")
    g_bits = np.array([between(caps, "bank_g", f"top{k}p", "botp") for k in range(7)])
    c_bits = np.array([between(caps, "bank_c", f"top{k}p", "botp") for k in range(3)])
    dac_units = np.array([between(caps, "dac", "topp", f"b{k}p") for k in range(7)])
    c_b = between(caps, "summer", "sump", "bup")
    c_a1 = between(caps, "summer", "sump", "b1p")
    a2_bits = np.array([between(caps, "summer", "sump", f"b2{k}p") for k in range(5)])
    node = sum(farad for a, b, farad in caps["summer"] if "sump" in (a, b))
    return {
        "c1": c_in / c_i1,
        "g_bits": g_bits / c_i1,
        "c_bits": c_bits / c_i2,
        "dac_units": 2 * dac_units / c_i1,
        "a1": c_a1 / c_b,
        "a2_bits": a2_bits / c_b,
        "sum_gain": c_b / node,
        "c_in": c_in,
        "c_i1": c_i1,
        "c_i2": c_i2,
        "g_farad": g_bits,
        "c_farad": c_bits,
        "dac_farad": dac_units,
        "a2_farad": a2_bits,
        "c_b": c_b,
    }
