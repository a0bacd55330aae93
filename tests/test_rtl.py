# ------------------------------------------------------------------
# test_rtl.py   synthesis, SPICE netlist and benches of sram_ctrl
# ------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build/rtl"
CASES = BUILD / "cases"
BENCH = ROOT / "benches/tb/sram_ctrl_tb.sv"
RTL   = ROOT / "rtl/sram_ctrl.sv"

PORT_LINE = (
    ".subckt sram_ctrl CLK RST_N CE WE A0 A1 A2 A3 "
    + " ".join(f"D{i}" for i in range(16))
    + " DONE WLEN AQ0 AQ1 AQ2 AQ3 "
    + " ".join(f"DQ{i}" for i in range(16))
    + " WEQ RD ACC VDD VSS"
)


def run(command, **kwargs):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, **kwargs)


def pdk_file(relative):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "ihp-sg13g2" / relative
    assert path.is_file(), f"missing kit file {path}"
    return path


def kit_cells():
    text = pdk_file("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cells[words[1]] = words[2:]
    return cells


def instances(netlist_text):
    """Cell type and pin-to-net map of every X line."""
    kit = kit_cells()
    rows = []
    for line in netlist_text.splitlines():
        if line.startswith("X"):
            words = line.split()
            kind = words[-1]
            rows.append((kind, dict(zip(kit[kind], words[1:-1]))))
    return rows


def write_netlist(json_path, out_path):
    return run([sys.executable, "rtl/spice_netlist.py", str(json_path), str(out_path)])


def last_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else ""


# ==================================================================
# Build
# ==================================================================

@pytest.fixture(scope="module")
def built():
    for tool in ("yosys", "iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    pdk_file("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")

    synth = run(["yosys", "-q", "-c", "rtl/synth.tcl"])
    assert synth.returncode == 0, synth.stdout + synth.stderr
    netlist = write_netlist(BUILD / "sram_ctrl.json", BUILD / "sram_ctrl.sp")
    assert netlist.returncode == 0, netlist.stderr

    CASES.mkdir(parents=True, exist_ok=True)
    return {
        "json": BUILD / "sram_ctrl.json",
        "sp":   BUILD / "sram_ctrl.sp",
        "gates": BUILD / "sram_ctrl_syn.v",
    }


# ==================================================================
# SPICE netlist
# ==================================================================

def test_port_line(built):
    lines = built["sp"].read_text().splitlines()
    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    assert subckts == [PORT_LINE]


def test_header_names_generator(built):
    header = "\n".join(line for line in built["sp"].read_text().splitlines() if line.startswith("*"))
    assert "rtl/spice_netlist.py" in header
    assert "rtl/sram_ctrl.sv" in header
    assert "Do not edit" in header


def test_cells_exist_in_kit(built):
    text = built["sp"].read_text()
    kit = kit_cells()
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            assert words[-1] in kit, line
            assert len(words) - 2 == len(kit[words[-1]]), line
            assert words[-3:-1] == ["VDD", "VSS"], line
    assert not re.search(r"^\s*\.(include|lib)\b", text, re.IGNORECASE | re.MULTILINE)


def test_no_extra_buffering(built):
    rows = instances(built["sp"].read_text())
    kinds = [kind for kind, _ in rows]
    assert kinds.count("sg13g2_dfrbpq_1") == 23
    assert kinds.count("sg13g2_dlhq_1") == 1
    assert len(rows) <= 30
    assert not [kind for kind in kinds if "buf" in kind or "dlygate" in kind]


def test_transistor_count_in_header(built):
    text = pdk_file("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    devices = {}
    current = None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            current = line.split()[1]
            devices[current] = 0
        elif line.startswith(".ends"):
            current = None
        elif current and line.startswith("X") and "sg13_lv_" in line:
            devices[current] += 1
    rows = instances(built["sp"].read_text())
    total = sum(devices[kind] for kind, _ in rows)
    assert f"{len(rows)} cells, {total} transistors" in built["sp"].read_text()
    # flops, enable latch, clock inverter and five two-input gates
    assert total == 23 * 32 + 18 + 2 + 5 * 6


def test_pins_by_name(built):
    rows = instances(built["sp"].read_text())
    drivers = {}
    for kind, pins in rows:
        out = pins.get("Q", pins.get("X", pins.get("Y")))
        drivers[out] = (kind, pins)

    # access flag, cleared by done or reset
    kind, acc = drivers["ACC"]
    assert (acc["CLK"], acc["D"]) == ("CLK", "CE")
    kind, clear = drivers[acc["RESET_B"]]
    assert kind == "sg13g2_nor2b_1"
    assert (clear["A"], clear["B_N"]) == ("DONE", "RST_N")

    # address, cleared only with wlen low
    for bit in range(4):
        kind, flop = drivers[f"AQ{bit}"]
        assert (flop["CLK"], flop["D"]) == ("CLK", f"A{bit}")
        kind, clear = drivers[flop["RESET_B"]]
        assert kind == "sg13g2_or2_1"
        assert {clear["A"], clear["B"]} == {"RST_N", "WLEN"}

    # data clock, CLK and the enable latched while CLK is low
    gated = {drivers[f"DQ{bit}"][1]["CLK"] for bit in range(16)}
    assert len(gated) == 1
    kind, gate = drivers[gated.pop()]
    assert kind == "sg13g2_and2_1"
    assert "CLK" in (gate["A"], gate["B"])
    enable = gate["B"] if gate["A"] == "CLK" else gate["A"]
    kind, latch = drivers[enable]
    assert kind == "sg13g2_dlhq_1"
    kind, clock_n = drivers[latch["GATE"]]
    assert (kind, clock_n["A"]) == ("sg13g2_inv_1", "CLK")
    kind, both = drivers[latch["D"]]
    assert kind == "sg13g2_and2_1"
    assert {both["A"], both["B"]} == {"CE", "WE"}

    # data, plain reset
    for bit in range(16):
        kind, flop = drivers[f"DQ{bit}"]
        assert (flop["D"], flop["RESET_B"]) == (f"D{bit}", "RST_N")


def test_json_pin_order_ignored(built):
    design = json.loads(built["json"].read_text())
    for cell in design["modules"]["sram_ctrl"]["cells"].values():
        cell["connections"] = dict(reversed(list(cell["connections"].items())))
    case = CASES / "reversed_pins.json"
    case.write_text(json.dumps(design))
    result = write_netlist(case, CASES / "reversed_pins.sp")
    assert result.returncode == 0, result.stderr
    assert (CASES / "reversed_pins.sp").read_text() == built["sp"].read_text()


# ==================================================================
# Bad inputs
# ==================================================================

def expect_failure(json_path, message):
    out = CASES / (json_path.stem + ".sp")
    out.unlink(missing_ok=True)
    result = write_netlist(json_path, out)
    assert result.returncode != 0
    assert message in result.stderr, result.stderr
    assert not out.exists()


def test_garbled_json_fails(built):
    case = CASES / "garbled.json"
    text = built["json"].read_text()
    case.write_text(text[: len(text) // 2])
    expect_failure(case, "is not valid JSON")


def test_missing_json_fails(built):
    expect_failure(CASES / "no_such_file.json", "cannot read netlist")


def test_unknown_cell_fails(built):
    design = json.loads(built["json"].read_text())
    cell = next(iter(design["modules"]["sram_ctrl"]["cells"].values()))
    cell["type"] = "nokit_inv_1"
    case = CASES / "unknown_cell.json"
    case.write_text(json.dumps(design))
    expect_failure(case, "nokit_inv_1, which is not in the kit")


def test_unconnected_pin_fails(built):
    design = json.loads(built["json"].read_text())
    flop = next(cell for cell in design["modules"]["sram_ctrl"]["cells"].values()
                if cell["type"] == "sg13g2_dfrbpq_1")
    del flop["connections"]["RESET_B"]
    case = CASES / "unconnected_pin.json"
    case.write_text(json.dumps(design))
    expect_failure(case, "pin RESET_B of cell")


def test_floating_input_fails(built):
    design = json.loads(built["json"].read_text())
    flop = next(cell for cell in design["modules"]["sram_ctrl"]["cells"].values()
                if cell["type"] == "sg13g2_dfrbpq_1")
    flop["connections"]["D"] = [9999]
    case = CASES / "floating_input.json"
    case.write_text(json.dumps(design))
    expect_failure(case, "has no driver")


# ==================================================================
# Benches
# ==================================================================

def bench(name, sources):
    image = BUILD / f"{name}.vvp"
    image.unlink(missing_ok=True)
    compiled = run(["iverilog", "-g2012", "-o", str(image), str(BENCH), *map(str, sources)])
    assert compiled.returncode == 0, compiled.stderr
    return run(["vvp", "-n", str(image)], timeout=300)


def assert_passes(result):
    summary = last_line(result.stdout)
    match = re.fullmatch(r"(\d+) passed, (\d+) failed", summary)
    assert match, result.stdout
    assert int(match.group(1)) >= 70 and int(match.group(2)) == 0, result.stdout
    assert result.returncode == 0


def test_bench_rtl(built):
    assert_passes(bench("tb_rtl", [RTL]))


def test_bench_gates(built):
    models = pdk_file("libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v")
    primitives = pdk_file("libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")
    assert_passes(bench("tb_gates", [built["gates"], models, primitives]))


@pytest.mark.parametrize("name, old, new", [
    ("addr_clear", "assign addr_clear_n = rst_n | wlen;", "assign addr_clear_n = rst_n;"),
    ("acc_clear",  "assign acc_clear_n  = rst_n & ~done;", "assign acc_clear_n  = rst_n;"),
    ("read_mode",  "rd   <= ce & ~we;", "rd   <= ~we;"),
    ("data_enable", "write_enable <= ce & we;", "write_enable <= ce;"),
    ("data_clock", "assign data_clk = clk & write_enable;", "assign data_clk = clk;"),
])
def test_bench_catches_fault(built, name, old, new):
    source = RTL.read_text()
    assert old in source
    fault = CASES / f"fault_{name}.sv"
    fault.write_text(source.replace(old, new))
    result = bench(f"tb_fault_{name}", [fault])
    match = re.fullmatch(r"(\d+) passed, (\d+) failed", last_line(result.stdout))
    assert match and int(match.group(2)) > 0, result.stdout
    assert result.returncode != 0
