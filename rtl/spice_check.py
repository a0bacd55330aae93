#!/usr/bin/env python3
# ------------------------------------------------------------------
# spice_check.py   transistor-level transient of the sram_ctrl netlist
# ------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

VDD    = 1.2
TEMP   = 27
PERIOD = 20e-9
EDGE   = 100e-12
STOP   = 80e-9
LOAD   = 5e-15

# ==================================================================
# Stimulus
# ==================================================================
# Rising clock edges at 10, 30, 50 and 70 ns: reset, read, write, idle.
# Inputs change on the falling edges, done and wlen follow each access.

CLOCK_RISES = [10e-9 + n * PERIOD for n in range(4)]

# time, rst_n, ce, we, a, d
INPUTS = [
    (0.0,   0, 1, 1, 0xF, 0xFFFF),
    (15e-9, 1, 1, 1, 0xF, 0xFFFF),
    (20e-9, 1, 1, 0, 0x5, 0x0000),
    (40e-9, 1, 1, 1, 0xA, 0xA5A5),
    (60e-9, 1, 0, 0, 0x0, 0x0000),
]

# word line up from 1 ns to 4 ns after an access edge, done for the last ns
WLEN = [(31e-9, 34e-9), (51e-9, 54e-9)]
DONE = [(33e-9, 34e-9), (53e-9, 54e-9)]

OUTPUTS = [f"AQ{i}" for i in range(4)] + [f"DQ{i}" for i in range(16)] + ["WEQ", "RD", "ACC"]
PORTS = (["CLK", "RST_N", "CE", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(16)]
         + ["DONE", "WLEN"] + OUTPUTS + ["VDD", "VSS"])


def pwl(points):
    """PWL source text from (time, level) steps with EDGE transitions."""
    pairs = []
    level = points[0][1]
    pairs.append((0.0, level))
    for time, new in points[1:]:
        if new == level:
            continue
        pairs.append((time, level))
        pairs.append((time + EDGE, new))
        level = new
    text = " ".join(f"{t * 1e9:.4g}n {v * VDD:.4g}" for t, v in pairs)
    return f"PWL({text})"


def pulses(windows):
    steps = [(0.0, 0)]
    for start, stop in windows:
        steps += [(start, 1), (stop, 0)]
    return steps


def sources():
    waves = {}
    clock = [(0.0, 0)]
    for rise in CLOCK_RISES:
        clock += [(rise, 1), (rise + PERIOD / 2, 0)]
    waves["CLK"] = clock
    waves["DONE"] = pulses(DONE)
    waves["WLEN"] = pulses(WLEN)

    for index, name in enumerate(["RST_N", "CE", "WE"]):
        waves[name] = [(row[0], row[1 + index]) for row in INPUTS]
    for bit in range(4):
        waves[f"A{bit}"] = [(row[0], (row[4] >> bit) & 1) for row in INPUTS]
    for bit in range(16):
        waves[f"D{bit}"] = [(row[0], (row[5] >> bit) & 1) for row in INPUTS]

    return [f"V{name} {name} 0 {pwl(steps)}" for name, steps in waves.items()]


# ==================================================================
# Measures and limits
# ==================================================================

HIGH = (0.9 * VDD, 1.1 * VDD)
LOW  = (-0.1 * VDD, 0.1 * VDD)
HALF = VDD / 2


def level_checks():
    """(name, node, time, limits) for sampled output levels."""
    checks = []
    for node in OUTPUTS:
        checks.append((f"rst_{node}", node, 14e-9, LOW))

    # read of word 5 at the 30 ns edge
    for bit in range(4):
        checks.append((f"rd_aq{bit}", f"AQ{bit}", 38e-9, HIGH if (0x5 >> bit) & 1 else LOW))
    checks += [
        ("rd_acc_set",  "ACC", 32.5e-9, HIGH),
        ("rd_acc_done", "ACC", 36e-9,   LOW),
        ("rd_rd",       "RD",  38e-9,   HIGH),
        ("rd_weq",      "WEQ", 38e-9,   LOW),
    ]

    # write of word 10, data A5A5, at the 50 ns edge
    for bit in range(4):
        checks.append((f"wr_aq{bit}", f"AQ{bit}", 58e-9, HIGH if (0xA >> bit) & 1 else LOW))
    for bit in (0, 1, 15):
        checks.append((f"wr_dq{bit}", f"DQ{bit}", 58e-9, HIGH if (0xA5A5 >> bit) & 1 else LOW))
    checks += [
        ("wr_acc_set",  "ACC", 52.5e-9, HIGH),
        ("wr_acc_done", "ACC", 56e-9,   LOW),
        ("wr_rd",       "RD",  58e-9,   LOW),
        ("wr_weq",      "WEQ", 58e-9,   HIGH),
    ]

    # chip enable low at the 70 ns edge
    checks += [
        ("idle_acc", "ACC", 78e-9, LOW),
        ("idle_rd",  "RD",  78e-9, LOW),
        ("idle_weq", "WEQ", 78e-9, LOW),
    ]
    return checks


# name, trigger node and its rising edge, target node and its edge, limits in s
DELAYS = [
    ("clk_acc_rd",  "CLK",  30e-9, "ACC", "rise", (20e-12, 1e-9)),
    ("clk_rd",      "CLK",  30e-9, "RD",  "rise", (20e-12, 1e-9)),
    ("clk_acc_wr",  "CLK",  50e-9, "ACC", "rise", (20e-12, 1e-9)),
    ("clk_weq",     "CLK",  50e-9, "WEQ", "rise", (20e-12, 1e-9)),
    ("clk_rd_fall", "CLK",  50e-9, "RD",  "fall", (20e-12, 1e-9)),
    ("done_acc",    "DONE", 33e-9, "ACC", "fall", (10e-12, 1e-9)),
]


def measures():
    # td starts both edge counts 1 ns before the clock edge of interest
    lines = []
    for name, trigger, time, target, edge, _ in DELAYS:
        delay = f"td={(time - 1e-9) * 1e9:.4g}n"
        lines.append(f".meas tran {name} trig v({trigger}) val={HALF} rise=1 {delay} "
                     f"targ v({target}) val={HALF} {edge}=1 {delay}")
    for name, node, time, _ in level_checks():
        lines.append(f".meas tran {name} find v({node}) at={time * 1e9:.4g}n")
    return lines


# ==================================================================
# Deck
# ==================================================================

def spiceinit(root):
    osdi = sorted((Path(root) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SystemExit(f"spice_check.py: error: no OSDI models under {root}")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]) + "\n"


def deck(netlist):
    loads = [f"C{node} {node} 0 {LOAD:.3g}" for node in OUTPUTS]
    return "\n".join([
        "* sram_ctrl standard-cell netlist, tt 1.2 V 27 C",
        ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".include {netlist}",
        f".temp {TEMP}",
        ".option method=gear reltol=1e-4",
        "",
        f"VVDD VDD 0 {VDD}",
        "VVSS VSS 0 0",
        f"Xctrl {' '.join(PORTS)} sram_ctrl",
        *loads,
        "",
        *sources(),
        "",
        f".tran 50p {STOP * 1e9:.4g}n",
        *measures(),
        ".end",
        "",
    ])


# ==================================================================
# Run
# ==================================================================

def parse(text):
    values = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sram_ctrl netlist in ngspice and check it.")
    parser.add_argument("--netlist", default="build/rtl/sram_ctrl.sp")
    parser.add_argument("--run", default="build/rtl/tran", help="run folder")
    args = parser.parse_args(argv)

    root = os.environ.get("PDK_ROOT")
    if not root:
        print("spice_check.py: error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        print(f"spice_check.py: error: no netlist at {netlist}", file=sys.stderr)
        return 1

    run = Path(args.run)
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(spiceinit(root))
    (run / "sram_ctrl_tran.cir").write_text(deck(os.path.relpath(netlist, run.resolve())))
    log = run / "ngspice.log"
    log.unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "sram_ctrl_tran.cir"], cwd=run,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"spice_check.py: error: ngspice exited with {result.returncode}, see {log}", file=sys.stderr)
        return 1

    values = parse(result.stdout)
    failures = 0

    # Delays
    for name, _, _, _, _, (low, high) in DELAYS:
        value = values.get(name.lower())
        if value is None:
            print(f"FAIL {name:12s} no event found")
            failures += 1
            continue
        state = "ok" if low <= value <= high else "FAIL"
        failures += state != "ok"
        print(f"{state:4s} {name:12s} {value * 1e12:8.1f} ps")

    # Levels
    for name, node, time, (low, high) in level_checks():
        value = values.get(name.lower())
        if value is None or not low <= value <= high:
            shown = "missing" if value is None else f"{value:.3f} V"
            print(f"FAIL {name:12s} v({node}) at {time * 1e9:.1f} ns is {shown}")
            failures += 1
    print(f"{len(level_checks())} levels sampled")

    print(f"ngspice CPU time {cpu:.2f} s")
    print(f"{len(DELAYS) + len(level_checks()) - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
