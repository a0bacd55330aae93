#!/usr/bin/env python3
# ------------------------------------------------------------------
# logic_bench.py   logic testbench and reset test around the model
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

DESIGN = ["rtl/sram_ctrl.sv", "model/sram16x16_model.sv"]
SEED   = 1

# testbench, the figure it ends with, and the count that shows it ran
BENCHES = [
    ("sram16x16_tb", "benches/tb/sram16x16_tb.sv", "failures",        "reads_checked"),
    ("reset_tb",     "benches/tb/reset_tb.sv",     "unknown_outputs", "samples"),
]

REPORTED = 20


class BenchError(Exception):
    pass


def fail(message):
    print(f"logic_bench: {message}", file=sys.stderr)
    sys.exit(1)


# ==================================================================
# Log reading
# ==================================================================

def summary(text, name):
    """The count on the one 'name = N' line of a testbench log."""
    found = re.findall(rf"(?m)^[ \t]*{re.escape(name)}[ \t]*=(.*)$", text)
    if not found:
        raise BenchError(f"no '{name} = N' line")
    if len(found) > 1:
        raise BenchError(f"{len(found)} lines give {name}")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"'{name} = {value}' is not a count")
    return int(value)


def check_run(text, returncode, what):
    """Raises on a failed simulator run: an exit code, $fatal, $error or a vvp error."""
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(FATAL|ERROR|VVP error|internal error)\b", line, re.IGNORECASE)]
    if returncode != 0 or bad:
        raise BenchError(f"{what} failed (exit {returncode}): {'; '.join(bad[:2]) or 'no message'}")


def failure_lines(text):
    return [line for line in text.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]


# ==================================================================
# Tools
# ==================================================================

def parameters(folder):
    """Writes the model's parameters from the block simulations."""
    path = Path(folder) / "model_params.txt"
    path.unlink(missing_ok=True)
    with open(Path(folder) / "model_params.log", "w") as log:
        done = subprocess.run([sys.executable, "benches/model.py", "--parameters", str(path)],
                              cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not path.is_file():
        raise BenchError(f"benches/model.py --parameters failed (exit {done.returncode}); "
                         f"see {folder}/model_params.log")
    return path


def compile_bench(sources, image):
    image = Path(image)
    image.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        message = (done.stderr or done.stdout).strip().splitlines()
        raise BenchError(f"iverilog failed (exit {done.returncode}): {'; '.join(message[:3])}")


def simulate(image, plusargs, log_path):
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    Path(log_path).write_text(text)
    check_run(text, done.returncode, f"vvp {Path(image).name}")
    return text


# ==================================================================
# Bench
# ==================================================================

def run_bench(folder, params, vdd, name, testbench, figure, evidence):
    folder = Path(folder)
    image = folder / f"{name}.vvp"
    compile_bench([ROOT / path for path in DESIGN] + [ROOT / testbench], image)
    text = simulate(image, [f"+sram_params={params}", f"+seed={SEED}", f"+vdd={vdd}"],
                    folder / f"{name}.log")
    value = summary(text, figure)
    if summary(text, evidence) == 0:
        raise BenchError(f"{name} ended with {evidence} = 0")
    for line in failure_lines(text)[:REPORTED]:
        print(f"{name}: {line}", file=sys.stderr)
    return value


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        fail(f"{missing} is not set; run this bench through signoff")
    except ValueError:
        fail(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a voltage")

    try:
        params = parameters(folder)
        figures = {figure: run_bench(folder, params, vdd, name, testbench, figure, evidence)
                   for name, testbench, figure, evidence in BENCHES}
    except BenchError as error:
        fail(str(error))

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
