# ------------------------------------------------------------------
# macro.py   netlist and run helpers of the macro benches
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from retain import ageing, pattern  # noqa: E402

HIERARCHY = ["spice/array16x16.sp", "spice/row_decoder.sp", "spice/sram16x16.sp"]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
BENCH_CELLS = ["sg13g2_buf_2", "sg13g2_inv_1"]
BITS = ROWS = 16

# Solver and integration. The whole macro runs on KLU, because ngspice's own
# sparse solver took four times as long on the extracted array (420 ns of
# the tt pattern). Smaller decks take the sparse solver, which finished a
# macro run where KLU stopped with "timestep too small" after a write.
OPTIONS        = ".option klu method=gear reltol=1e-3"
SPARSE_OPTIONS = ".option sparse method=gear reltol=1e-3"

# KLU still stopped on the CLK input buffer now and then (ss at 3.8 ns, tt
# and 0.98 V at 211 ns, both before the cells were set). Both decks went
# through with 1 Tohm from every node to ground, so a run that stops on its
# time step is repeated once that way. The shunts move nodes that only
# leakage holds, by tens of mV at ss, so such a repeat is reported.
RETRY_OPTIONS        = OPTIONS + " rshunt=1e12"
SPARSE_RETRY_OPTIONS = SPARSE_OPTIONS + " rshunt=1e12"


def with_retry_options(text):
    """The same deck with the shunts of a repeated run."""
    return text.replace(OPTIONS, RETRY_OPTIONS).replace(SPARSE_OPTIONS, SPARSE_RETRY_OPTIONS)


class BenchError(Exception):
    pass


def environment(names=("header", "netlist", "dir", "vdd")):
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in names}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff") from None


def subcircuits(text):
    return {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def subcircuit(text, name):
    body = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not body:
        raise BenchError(f"no .subckt {name} in the netlist")
    return body[0]


def is_extracted(body):
    """True for signoff's extraction, which names its wiring capacitors Cw."""
    return bool(re.search(r"(?m)^Cw", body))


def cell_node(instance, extracted, row, column, side):
    """A storage node of one cell: flat in the extracted array, nested in the schematic."""
    return f"{instance}.xr{row}c{column}_{side}" if extracted else f"{instance}.xr{row}c{column}.{side}"


def cell_states(instance, extracted, words):
    """.ic lines that hold every cell of the array at its row's word."""
    lines = []
    for row, word in enumerate(words):
        for column in range(BITS):
            high, low = pattern.held_sides(word, column)
            lines.append(f".ic v({cell_node(instance, extracted, row, column, high)})={{vdd}} "
                         f"v({cell_node(instance, extracted, row, column, low)})=0")
    return lines


def kit_cells(wanted, defined):
    """The bench's own kit cells, taken from the kit's file unless the netlist has them."""
    if not KIT_CELLS.is_file():
        raise BenchError(f"no standard-cell netlist at {KIT_CELLS}")
    text = KIT_CELLS.read_text()
    found = []
    for name in wanted:
        if name.lower() in defined:
            continue
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
        if not match:
            raise BenchError(f"{name} is not in {KIT_CELLS}")
        found.append(match[0])
    return "\n".join(found)


def netlist(cells, aged=0.0, shift=0.025, hierarchy=HIERARCHY, kit=BENCH_CELLS):
    """signoff's cells, the levels above them that it does not supply, and the bench cells."""
    text = Path(cells).read_text()
    defined = subcircuits(text)
    for path in hierarchy:
        level = (ROOT / path).read_text()
        names = subcircuits(level)
        if names and names <= defined:
            continue
        text += "\n" + level
    if aged:
        text = ageing.age_netlist(text, shift=shift * aged)
    return text + "\n" + kit_cells(kit, subcircuits(text)) + "\n"


# ==================================================================
# Block supplies
# ==================================================================
# The top level again, with each block on a supply pin of its own, so that
# a bench can split the read energy or the idle current by block.

BLOCKS = [
    ("control",   r"XCTRL"),
    ("timing",    r"XRT"),
    ("replica",   r"XRC"),
    ("rows",      r"XDEC"),
    ("array",     r"XARR"),
    ("precharge", r"XPRE\d+"),
    ("write",     r"XWD\d+"),
    ("sense",     r"XSA\d+"),
]


def block_supplies(text, blocks=BLOCKS, name="sram16x16"):
    """A copy of the top level named NAME_blocks whose VDD pin is one pin a block, in the order of blocks.

    blocks is a list of (block, pattern of its instance names).
    """
    lines = subcircuit(text, name).splitlines()
    pins = lines[0].split()[2:]
    if pins.count("VDD") != 1:
        raise BenchError(f"{name} has {pins.count('VDD')} VDD pins")
    supplies = [f"VDD_{block.upper()}" for block, _ in blocks]
    at = pins.index("VDD")
    copy = [f".subckt {name}_blocks " + " ".join(pins[:at] + supplies + pins[at + 1:])]
    found = set()
    for line in lines[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*") or "VDD" not in fields:
            copy.append(line)
            continue
        block = next((block for block, instances in blocks if re.fullmatch(instances, fields[0], re.I)), None)
        if block is None:
            raise BenchError(f"instance {fields[0]} of {name} is on VDD but in no block")
        found.add(block)
        copy.append(" ".join(f"VDD_{block.upper()}" if field == "VDD" else field for field in fields))
    if missing := [block for block, _ in blocks if block not in found]:
        raise BenchError(f"{name} has no instance of {', '.join(missing)}")
    copy.append(lines[-1])
    return "\n".join(copy)


# ==================================================================
# Start current
# ==================================================================

# A cell left between its states draws about 3 uA, so a run above this at
# t = 0 did not start from a set array and its figures are void.
START_LIMIT  = 5e-6
START_WINDOW = 10e-12


def start_current(time, current, window=START_WINDOW):
    """Largest supply current, either sign, over the first picoseconds of a run."""
    inside = [abs(value) for moment, value in zip(time, current) if moment <= time[0] + window]
    if not inside:
        raise BenchError("the waveform holds no point at its start")
    return max(inside)


def check_start_current(time, current, limit=START_LIMIT, window=START_WINDOW):
    """The start current; raises when it is above limit, since such a run is void."""
    drawn = start_current(time, current, window)
    if drawn > limit:
        raise BenchError(f"void run: the supply drew {drawn * 1e6:.4g} uA at t = 0, above "
                         f"{limit * 1e6:.4g} uA, so the cells did not start in a set state")
    return drawn


# ==================================================================
# Runs
# ==================================================================

def simulate(folder, name, text, waveform="wave.txt", retry=None, before_retry=None):
    """Runs one deck; returns its CPU seconds, or raises on any sign of a failed run.

    A run that stops with "timestep too small" is repeated once with the
    deck that retry gives, or with the shunts of with_retry_options;
    before_retry can rewrite the files that the deck sources.
    """
    try:
        return run_deck(folder, name, text, waveform)
    except BenchError as error:
        if "timestep too small" not in str(error).lower():
            raise
        again = retry if retry is not None else with_retry_options(text)
        if again == text:
            raise
        # signoff voids a run whose output carries ngspice's own message, so
        # the repeat is noted without it; the first log stays in the folder
        print(f"{name}: repeated once with shunts on every node, first run in {name}.log", file=sys.stderr)
        if before_retry:
            before_retry()
        (Path(folder) / waveform).unlink(missing_ok=True)
        return run_deck(folder, f"{name}_retry", again, waveform)


def run_deck(folder, name, text, waveform):
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    before = os.times()
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    bad = [line for line in log_text.splitlines() if re.search(r"(?i)^\s*error|timestep too small|aborted", line)]
    if done.returncode != 0 or bad or not (folder / waveform).is_file():
        raise BenchError(f"ngspice failed (exit {done.returncode}): {'; '.join(bad[:2]) or 'no waveform'}; "
                         f"see {folder}/{name}.log")
    return cpu
