# ------------------------------------------------------------------
# tests/test_cell_states.py   start state typed into the plain decks
# ------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cell_states  # noqa: E402


def held(text, node):
    """Bit held on q of each cell, read back from the .ic lines."""
    values = dict(re.findall(r"v\((\S+?)\)=(\S+)", text))
    bits = {}
    for row in range(16):
        for column in range(16):
            q = values[node.format(row=row, column=column, side="q")]
            qb = values[node.format(row=row, column=column, side="qb")]
            assert {q, qb} == {"{vdd}", "0"}
            bits[row, column] = int(q == "{vdd}")
    return bits


def word(bits, row):
    return sum(bits[row, column] << column for column in range(16))


def test_written_row_starts_in_its_complement():
    text = cell_states.block("x.r{row}c{column}.{side}", {5: 0x0000, 9: 0x1234})
    bits = held(text, "x.r{row}c{column}.{side}")
    assert word(bits, 5) == 0xFFFF
    assert word(bits, 9) == 0xEDCB


def test_unwritten_row_holds_the_checkerboard():
    text = cell_states.block("x.r{row}c{column}.{side}", {5: 0x0000})
    bits = held(text, "x.r{row}c{column}.{side}")
    assert word(bits, 0) == 0xAAAA
    assert word(bits, 1) == 0x5555
    assert word(bits, 4) == 0xAAAA


def test_every_cell_is_set_once():
    text = cell_states.block("x.r{row}c{column}.{side}", {})
    assert len(re.findall(r"v\(", text)) == 2 * 256


def test_decks_are_up_to_date():
    assert cell_states.main(["--check"]) == 0


def test_deck_without_markers_fails():
    with pytest.raises(ValueError):
        cell_states.rewrite("* a deck\n.end\n", "x.r{row}c{column}.{side}", {})


def test_reset_write_deck_reads_back():
    text = (ROOT / "benches/reset_write.sp").read_text()
    node, first_writes = cell_states.DECKS["benches/reset_write.sp"]
    bits = held(text, node)
    assert word(bits, 0) == 0x5555 and word(bits, 9) == 0xAAAA
    assert word(bits, 3) == 0x5555


def test_reset_read_deck_reads_back():
    text = (ROOT / "benches/reset_read.sp").read_text()
    node, first_writes = cell_states.DECKS["benches/reset_read.sp"]
    bits = held(text, node)
    assert first_writes == {6: 0xFFFF}
    assert word(bits, 6) == 0x0000
    assert word(bits, 5) == 0x5555 and word(bits, 7) == 0x5555
