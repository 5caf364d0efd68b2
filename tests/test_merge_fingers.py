import subprocess
import sys
from pathlib import Path

import pytest

import merge_fingers

SCRIPT = Path(merge_fingers.__file__)
NETLIST = """* ota, extracted by Magic
.subckt pair d1 d2 g1 g2 tail vdd
X0 tail g1 d1 vdd sky130_fd_pr__pfet_01v8_lvt ad=2 pd=15 as=3 ps=16 w=15 l=0.5
X1 d1 g1 tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=10 as=4 ps=17 w=15 l=0.5
X2 tail g2 d2 vdd sky130_fd_pr__pfet_01v8_lvt ad=2 pd=15 as=3 ps=16 w=15 l=0.5
X3 tail g2 d2 vdd sky130_fd_pr__pfet_01v8_lvt ad=2 pd=15 as=3 ps=16 w=7 l=0.5
X4 d1 vdd sky130_fd_pr__cap_mim_m3_1 l=6 w=6
Cw0 d1 d2 1e-16
.ends pair
"""


def devices(lines):
    return [line.split() for line in lines if " nf=" in line]


def test_fingers_either_way_round_join_with_their_areas_on_each_node():
    merged = devices(merge_fingers.merge(NETLIST.splitlines(keepends=True)))
    first = merged[0]
    assert first[:6] == ["X0", "d1", "g1", "tail", "vdd", "sky130_fd_pr__pfet_01v8_lvt"]
    # d1 carries X0's source (3, 16) and X1's drain (1, 10); tail the rest
    assert first[6:] == ["ad=4", "pd=26", "as=6", "ps=32", "w=30", "l=0.5", "nf=2"]


def test_unequal_widths_and_other_gates_stay_apart():
    merged = devices(merge_fingers.merge(NETLIST.splitlines(keepends=True)))
    assert [line[0] for line in merged] == ["X0", "X2", "X3"]
    assert merged[1][-3:] == ["w=15", "l=0.5", "nf=1"]


def test_other_lines_pass_unchanged_and_in_order():
    merged = merge_fingers.merge(NETLIST.splitlines(keepends=True))
    text = "".join(merged)
    assert "X4 d1 vdd sky130_fd_pr__cap_mim_m3_1 l=6 w=6\n" in text
    assert text.index(".subckt") < text.index("X0 ") < text.index("Cw0") < text.index(".ends")


def test_garbled_geometry_fails():
    garbled = NETLIST.replace("ad=1 pd=10", "ad=1 pq=10")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(garbled.splitlines(keepends=True))


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()
