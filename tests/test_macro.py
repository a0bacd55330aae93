# ------------------------------------------------------------------
# test_macro.py   start state and start current of macro benches
# ------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import macro  # noqa: E402


def test_cell_states_flat_and_nested():
    words = [0x0001] + [0] * 15
    flat = macro.cell_states("xdut.xarr", True, words)
    nested = macro.cell_states("xdut.xarr", False, words)
    assert len(flat) == len(nested) == 256
    assert flat[0] == ".ic v(xdut.xarr.xr0c0_q)={vdd} v(xdut.xarr.xr0c0_qb)=0"
    assert flat[1] == ".ic v(xdut.xarr.xr0c1_qb)={vdd} v(xdut.xarr.xr0c1_q)=0"
    assert nested[0] == ".ic v(xdut.xarr.xr0c0.q)={vdd} v(xdut.xarr.xr0c0.qb)=0"


def test_start_current_of_a_set_array_passes():
    time = [0.0, 2e-12, 8e-12, 50e-12]
    current = [-1.1e-6, -1.2e-6, -1.0e-6, -3e-3]
    assert macro.check_start_current(time, current) == pytest.approx(1.2e-6)


def test_start_current_of_an_unset_array_voids_the_run():
    time = [0.0, 2e-12, 50e-12]
    current = [-1.56e-3, -1.5e-3, -1e-6]
    with pytest.raises(macro.BenchError, match=r"void run.*1560 uA"):
        macro.check_start_current(time, current)


def test_start_current_either_sign():
    with pytest.raises(macro.BenchError, match="void"):
        macro.check_start_current([0.0, 1e-12], [6e-6, 0.0])


TOP = """.subckt sram16x16 CLK Q0 VDD VSS
XCTRL CLK acc VDD VSS sram_ctrl
XRT CLK acc sae VDD VSS replica_timing
XRC rbl rwl VDD VSS replica_column
XDEC acc wl0 VDD VSS row_decoder
XARR bl0 blb0 wl0 VDD VSS array16x16
XPRE0 pre_n bl0 blb0 VDD VSS precharge
XWD0 dq0 wr bl0 blb0 VDD VSS write_driver
XSA0 bl0 blb0 sae CLK Q0 VDD VSS sense_amp
XCWsae sae VSS cparasitic c=15f
.ends sram16x16
"""


def test_block_supplies_give_each_block_its_own_pin():
    copy = macro.block_supplies(TOP)
    lines = copy.splitlines()
    assert lines[0] == (".subckt sram16x16_blocks CLK Q0 VDD_CONTROL VDD_TIMING VDD_REPLICA VDD_ROWS "
                        "VDD_ARRAY VDD_PRECHARGE VDD_WRITE VDD_SENSE VSS")
    assert "XSA0 bl0 blb0 sae CLK Q0 VDD_SENSE VSS sense_amp" in lines
    assert "XPRE0 pre_n bl0 blb0 VDD_PRECHARGE VSS precharge" in lines
    assert "XCWsae sae VSS cparasitic c=15f" in lines
    assert not any(" VDD " in f" {line} " for line in lines[1:])


def test_block_supplies_refuse_an_instance_in_no_block():
    with pytest.raises(macro.BenchError, match="XNEW"):
        macro.block_supplies(TOP.replace(".ends", "XNEW a VDD VSS inverter\n.ends"))


def test_block_supplies_refuse_a_missing_block():
    with pytest.raises(macro.BenchError, match="sense"):
        macro.block_supplies(TOP.replace("XSA0 bl0 blb0 sae CLK Q0 VDD VSS sense_amp\n", ""))
