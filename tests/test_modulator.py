import re

import modulator


# SAVED VECTORS

def test_save_card_holds_every_written_node():
    written = set(re.findall(r"v\(([^)]+)\)", modulator.save_line()))
    saved = set(re.findall(r"v\(([^)]+)\)", modulator.save_card()))
    assert written == saved


def test_save_line_writes_one_column_pair_a_vector():
    expressions = modulator.save_line().split()[2:]
    assert len(expressions) == len(modulator.VECTORS)
