# ------------------------------------------------------------------
# sizing/simulator.py   ngspice runs on the IHP SG13G2 kit
# ------------------------------------------------------------------

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
RUN_FOLDER = ROOT / "build" / "sizing"
MAX_PROCESSES = 2
TIME_LIMIT_S = 240


class SpiceError(RuntimeError):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# ==================================================================
# Kit paths
# ==================================================================

def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise SpiceError("PDK_ROOT is not set")
    root = Path(value)
    if not (root / "ihp-sg13g2").is_dir():
        raise SpiceError(f"PDK_ROOT={root} holds no ihp-sg13g2 folder")
    return root


def mos_library():
    path = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    if not path.is_file():
        raise SpiceError(f"model library not found: {path}")
    return path


def stdcell_netlist():
    path = pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise SpiceError(f"standard-cell netlist not found: {path}")
    return path


# ==================================================================
# Run folder
# ==================================================================

def prepare(name):
    folder = RUN_FOLDER / name
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SpiceError("no OSDI models under the kit's ngspice folder")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


# ==================================================================
# Batch runs
# ==================================================================

def run_one(folder, deck_name, outputs):
    log = folder / (Path(deck_name).stem + ".log")
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_name],
            cwd=folder,
            stdout=log.open("w"),
            stderr=subprocess.STDOUT,
            timeout=TIME_LIMIT_S,
        )
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck_name} ran longer than {TIME_LIMIT_S} s, see {log}")
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {deck_name}, see {log}")

    # ngspice -b can exit 0 after a failed analysis
    for marker in ("Error", "error:", "Timestep too small", "simulation(s) aborted"):
        if marker in text:
            raise SpiceError(f"ngspice reported '{marker}' on {deck_name}, see {log}")
    for name in outputs:
        if not (folder / name).is_file():
            raise SpiceError(f"{deck_name} wrote no {name}, see {log}")
    return log


def run_all(folder, jobs):
    """Run (deck_name, outputs) pairs, at most MAX_PROCESSES at once."""
    with ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
        futures = [pool.submit(run_one, folder, deck, outputs) for deck, outputs in jobs]
        return [future.result() for future in futures]


def read_wrdata(path, count):
    """Columns of a wrdata file: the scale, then one column per vector."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path} is unreadable: {error}")
    if data.shape[1] != 2 * count:
        raise SpiceError(f"{path} holds {data.shape[1]} columns, expected {2 * count}")
    if not numpy.all(numpy.isfinite(data)):
        raise SpiceError(f"{path} holds values that are not finite")
    return data[:, 0], data[:, 1::2]
