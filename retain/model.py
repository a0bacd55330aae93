# ------------------------------------------------------------------
# retain/model.py   fits, parameter file and log of the model
# ------------------------------------------------------------------

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from retain import pattern

# Every parameter that model/sram16x16_model.sv reads, in its order
NAMES = (
    "vtn_v", "vtp_v",
    "clk_acc_k_ns", "clk_acc_alpha", "acc_wlen_k_ns", "acc_wlen_alpha",
    "wlen_wl_k_ns", "wlen_wl_alpha", "acc_rwl_k_ns", "acc_rwl_alpha", "det_sae_k_ns", "det_sae_alpha",
    "det_done_k_ns", "det_done_alpha", "done_acc_k_ns", "done_acc_alpha",
    "sae_q1_k_ns", "sae_q1_alpha", "sae_q0_k_ns", "sae_q0_alpha",
    "clamp_ratio", "clamp_alpha", "cell_k_ua", "cell_alpha", "cell_beta",
    "replica_cells", "rbl_cap_ff", "bitline_cap_ff", "detector_ratio", "replica_scale",
    "sense_offset_mv", "flip_offset_v", "flip_slope",
)

STAGES = ("clk_acc", "acc_wlen", "wlen_wl", "acc_rwl", "det_sae", "det_done", "done_acc", "sae_q1", "sae_q0")

# a stage is taken as stopped below this headroom over its threshold (V)
HEADROOM = 0.02


# ==================================================================
# Equations, as the model evaluates them
# ==================================================================

def logic_threshold(vtn: float, vtp: float) -> float:
    return (vtn + vtp) / 2


def alpha_power(k: float, alpha: float, threshold: float, supply: float) -> float:
    """Stage delay k V / (V - Vt)^alpha, in the unit of k."""
    headroom = supply - threshold
    if headroom < HEADROOM:
        raise ValueError(f"supply {supply:g} V is within {HEADROOM} V of the threshold {threshold:g} V")
    return k * supply / headroom ** alpha


def underdrive(ratio: float, alpha: float, vtp: float, supply: float) -> float:
    """Solves ud = ratio (V - ud - Vtp)^alpha / (V - Vtp) by bisection."""
    if supply - vtp < HEADROOM:
        raise ValueError(f"supply {supply:g} V leaves the driver PMOS off (|Vtp| {vtp:g} V)")
    low, high = 0.0, supply - vtp
    for _ in range(60):
        middle = (low + high) / 2
        if middle - ratio * (supply - middle - vtp) ** alpha / (supply - vtp) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def cell_current(k: float, alpha: float, beta: float, vtn: float, word_line: float, supply: float) -> float:
    """Read current of one cell: the access device's overdrive, and the pull-down's through VDD on its gate."""
    if word_line <= vtn or supply <= vtn:
        return 0.0
    return k * (word_line - vtn) ** alpha * (supply - vtn) ** beta


def stage_ns(values: dict[str, float], stage: str, supply: float) -> float:
    threshold = logic_threshold(values["vtn_v"], values["vtp_v"])
    return alpha_power(values[f"{stage}_k_ns"], values[f"{stage}_alpha"], threshold, supply)


def replica_ns(values: dict[str, float], supply: float, current: float) -> float:
    """RWL at 50 % to the detector: k replica cells take RBL from VDD to the trip (fF V / uA = ns)."""
    if current <= 0:
        raise ValueError(f"no read current at {supply:g} V")
    swing = supply * (1 - values["detector_ratio"])
    return values["replica_scale"] * values["rbl_cap_ff"] * swing / (values["replica_cells"] * current)


def word_line_open_ns(values: dict[str, float], supply: float, current: float) -> float:
    """Time from the data word line's 50 % point to SAE; negative when SAE leads it."""
    to_sae = stage_ns(values, "acc_rwl", supply) + replica_ns(values, supply, current) \
        + stage_ns(values, "det_sae", supply)
    to_word_line = stage_ns(values, "acc_wlen", supply) + stage_ns(values, "wlen_wl", supply)
    return to_sae - to_word_line


def split_v(values: dict[str, float], supply: float, current: float) -> float:
    """One cell's current over the bitline for as long as the word line is up at SAE."""
    split = current * word_line_open_ns(values, supply, current) / values["bitline_cap_ff"]
    return min(max(split, 0.0), supply)


def read_current(values: dict[str, float], supply: float) -> tuple[float, float]:
    """The read word line's level (V) and one cell's current at it (uA)."""
    level = supply - underdrive(values["clamp_ratio"], values["clamp_alpha"], values["vtp_v"], supply)
    current = cell_current(values["cell_k_ua"], values["cell_alpha"], values["cell_beta"], values["vtn_v"],
                           level, supply)
    if current <= 0:
        raise ValueError(f"no read current at {supply:g} V")
    return level, current


def read_figures(values: dict[str, float], supply: float) -> dict[str, float]:
    """Word-line level, replica time, split and margins of a read at one supply, as the model has them."""
    level, current = read_current(values, supply)
    split = split_v(values, supply, current)
    flip = values["flip_offset_v"] + values["flip_slope"] * supply
    return {
        "underdrive_mv":   1000 * (supply - level),
        "replica_ns":      replica_ns(values, supply, current),
        "split_mv":        1000 * split,
        "read_margin_mv":  1000 * split - abs(values["sense_offset_mv"]),
        "write_margin_mv": 1000 * (supply - flip),
    }


def read_access_ns(values: dict[str, float], supply: float, word: int) -> float:
    """Clock edge to the last Q bit of a read of word, summed stage by stage."""
    before_sense = sum(stage_ns(values, stage, supply) for stage in ("clk_acc", "acc_rwl", "det_sae"))
    outputs = []
    if word:
        outputs.append(stage_ns(values, "sae_q1", supply))
    if word != (1 << pattern.BITS) - 1:
        outputs.append(stage_ns(values, "sae_q0", supply))
    return before_sense + read_figures(values, supply)["replica_ns"] + max(outputs)


# ==================================================================
# Fits
# ==================================================================

def _points(x, y, least: int, what: str) -> tuple[np.ndarray, np.ndarray]:
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError(f"{what}: {x.size} supplies against {y.size} values")
    if x.size < least:
        raise ValueError(f"{what}: {x.size} points, at least {least} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{what}: non-finite values")
    if np.unique(x).size < 2:
        raise ValueError(f"{what}: every point at one supply")
    return x, y


def alpha_power_fit(supplies, delays, threshold: float, what: str = "delay") -> tuple[float, float, float]:
    """k, alpha and the worst relative error of t = k V / (V - Vt)^alpha, fitted in logs."""
    supplies, delays = _points(supplies, delays, 3, what)
    if np.any(delays <= 0):
        raise ValueError(f"{what}: a delay is zero or negative")
    if np.any(supplies - threshold < HEADROOM):
        raise ValueError(f"{what}: a supply lies within {HEADROOM} V of the threshold {threshold:g} V")
    design = np.column_stack([np.ones_like(supplies), -np.log(supplies - threshold)])
    (log_k, alpha), *_ = np.linalg.lstsq(design, np.log(delays / supplies), rcond=None)
    k = math.exp(log_k)
    fitted = k * supplies / (supplies - threshold) ** alpha
    return k, float(alpha), float(np.max(np.abs(fitted / delays - 1)))


def clamp_fit(supplies, underdrives, vtp: float) -> tuple[float, float, float]:
    """ratio, alpha and the worst error (V) of the clamp against the driver PMOS."""
    supplies, underdrives = _points(supplies, underdrives, 3, "underdrive")
    if np.any(underdrives <= 0):
        raise ValueError("underdrive: the word line reaches VDD, so the clamp does not act")
    if np.any(supplies - underdrives - vtp <= 0):
        raise ValueError("underdrive: the word line lies below |Vtp|, outside the clamp's law")
    design = np.column_stack([np.ones_like(supplies), np.log(supplies - underdrives - vtp)])
    (log_ratio, alpha), *_ = np.linalg.lstsq(design, np.log(underdrives * (supplies - vtp)), rcond=None)
    ratio = math.exp(log_ratio)
    fitted = np.array([underdrive(ratio, alpha, vtp, supply) for supply in supplies])
    return ratio, float(alpha), float(np.max(np.abs(fitted - underdrives)))


def current_fit(levels, supplies, currents, vtn: float) -> tuple[float, float, float, float]:
    """k, alpha, beta and the worst relative error of I = k (Vwl - Vtn)^alpha (VDD - Vtn)^beta."""
    levels, currents = _points(levels, currents, 4, "cell current")
    supplies, _ = _points(supplies, currents, 4, "cell current")
    if np.any(currents <= 0):
        raise ValueError("cell current: a current is zero or negative")
    if np.any(levels - vtn <= HEADROOM) or np.any(supplies - vtn <= HEADROOM):
        raise ValueError(f"cell current: a level lies within {HEADROOM} V of Vtn {vtn:g} V")
    design = np.column_stack([np.ones_like(levels), np.log(levels - vtn), np.log(supplies - vtn)])
    (log_k, alpha, beta), *_ = np.linalg.lstsq(design, np.log(currents), rcond=None)
    k = math.exp(log_k)
    fitted = k * (levels - vtn) ** alpha * (supplies - vtn) ** beta
    return k, float(alpha), float(beta), float(np.max(np.abs(fitted / currents - 1)))


def line_fit(x, y, what: str = "line") -> tuple[float, float, float]:
    """offset, slope and the worst absolute error of y = offset + slope x."""
    x, y = _points(x, y, 2, what)
    slope, offset = np.polyfit(x, y, 1)
    return float(offset), float(slope), float(np.max(np.abs(offset + slope * x - y)))


def trip_level(inputs, outputs, supply: float) -> float:
    """Input level where a falling input sweep takes an inverter's output through half the supply."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    half = supply / 2
    above = outputs > half
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size != 1:
        raise ValueError(f"the output crosses {half:g} V {crossings.size} times in the sweep, not once")
    index = crossings[0]
    fraction = (half - outputs[index]) / (outputs[index + 1] - outputs[index])
    return float(inputs[index] + fraction * (inputs[index + 1] - inputs[index]))


# ==================================================================
# Parameter file
# ==================================================================

def write_parameters(path: str | Path, values: dict[str, float], notes: list[str] = ()) -> None:
    missing = [name for name in NAMES if name not in values]
    extra = [name for name in values if name not in NAMES]
    if missing or extra:
        raise ValueError(f"parameters: missing {', '.join(missing) or 'none'}, unknown {', '.join(extra) or 'none'}")
    bad = [name for name in NAMES if not math.isfinite(values[name])]
    if bad:
        raise ValueError(f"parameters: non-finite {', '.join(bad)}")
    lines = [f"# {note}" for note in notes]
    lines += [f"{name:<18} {values[name]:.8g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path: str | Path) -> dict[str, float]:
    """The file as the model reads it: name value lines, # comments, every name exactly once."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no parameter file")
    values: dict[str, float] = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path} line {number} is not 'name value': {line.strip()!r}")
        name, text = fields
        if name not in NAMES:
            raise ValueError(f"{path} line {number} names no parameter of the model: {name}")
        if name in values:
            raise ValueError(f"{path} line {number} repeats {name}")
        try:
            values[name] = float(text)
        except ValueError:
            raise ValueError(f"{path} line {number}: {text!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{path} line {number}: {name} is not finite")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path} gives no {', '.join(missing)}")
    return values


# ==================================================================
# Model log
# ==================================================================
# The testbench prints "clk TIME LEVEL" and "q TIME BITS" on every change
# (time in ns, BITS from Q15 down to Q0, x for unknown) and
# "figure NAME VALUE" at the end.

LOG_LINE = re.compile(r"^(clk|q|figure)\s+(\S+)\s+(\S+)\s*$")


def read_model_log(text: str) -> dict:
    clock, outputs, figures = [], [], {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = LOG_LINE.match(line.strip())
        if not match:
            continue
        kind, first, second = match.groups()
        if kind == "figure":
            try:
                figures[first] = float(second)
            except ValueError:
                raise ValueError(f"model log line {number}: {second!r} is not a number") from None
            continue
        try:
            time = float(first) * 1e-9
        except ValueError:
            raise ValueError(f"model log line {number}: {first!r} is not a time") from None
        if kind == "clk":
            if second not in ("0", "1", "x", "z"):
                raise ValueError(f"model log line {number}: clock level {second!r}")
            clock.append((time, second))
        else:
            bits = second.lower()
            if len(bits) != pattern.BITS or set(bits) - set("01xz"):
                raise ValueError(f"model log line {number}: {second!r} is not a {pattern.BITS}-bit word")
            outputs.append((time, bits))
    if not clock or not outputs:
        raise ValueError("model log: no clock or no output changes")
    for events in (clock, outputs):
        times = [time for time, _ in events]
        if any(later < earlier for earlier, later in zip(times, times[1:])):
            raise ValueError("model log: times go backwards")
    return {"clock": clock, "outputs": outputs, "figures": figures}


def _level(bit: str) -> float:
    # unknown sits exactly on the threshold, so it never counts as a valid 1
    return {"0": 0.0, "1": 1.0}.get(bit, 0.5)


def model_waveform(log: dict, stop: float) -> pattern.Waveform:
    """Steps of CLK and Q as a waveform of 0 to 1 V, each change as two points at one time."""
    changes: dict[float, dict[str, float]] = {}
    for time, level in log["clock"]:
        changes.setdefault(time, {})["v(clk)"] = _level(level)
    for time, bits in log["outputs"]:
        entry = changes.setdefault(time, {})
        for bit in range(pattern.BITS):
            entry[f"v(q{bit})"] = _level(bits[pattern.BITS - 1 - bit])
    names = ["v(clk)"] + [f"v(q{bit})" for bit in range(pattern.BITS)]
    state = {name: 0.5 for name in names}
    rows = []
    for time in sorted(changes):
        if time > stop:
            break
        rows.append([time] + [state[name] for name in names])
        state.update(changes[time])
        rows.append([time] + [state[name] for name in names])
    rows.append([stop] + [state[name] for name in names])
    table = np.array(rows)
    columns = {"time": table[:, 0]}
    columns.update({name: table[:, index + 1] for index, name in enumerate(names)})
    return pattern.Waveform(columns, "model log")


def score_model(log: dict, cycles: list[pattern.Cycle], period: float = pattern.PERIOD,
                start: float = pattern.START) -> dict:
    """pattern.score on the model's steps, with an unknown bit at a sample point counted wrong."""
    stop = pattern.stop_time(cycles, period, start)
    wave = model_waveform(log, stop)
    result = pattern.score(wave, cycles, period, start, vdd=1.0)
    unknown = 0
    times = pattern.edges(cycles, period, start)
    for index, cycle in enumerate(cycles):
        if cycle.kind not in ("reset", "read"):
            continue
        sample = times[index] + period - pattern.SAMPLE_LEAD
        for bit in range(pattern.BITS):
            level = float(np.interp(sample, wave["time"], wave[f"v(q{bit})"]))
            # a 1 read as unknown is already wrong in score
            if level == 0.5 and not (cycle.word >> bit) & 1:
                unknown += 1
    if unknown:
        result["errors"] += unknown
        result.pop("access_ns", None)
    result["unknown"] = unknown
    return result


def access_error_pct(model_ns: float, transistor_ns: float) -> float:
    if not (math.isfinite(model_ns) and math.isfinite(transistor_ns)) or transistor_ns <= 0 or model_ns <= 0:
        raise ValueError(f"access times {model_ns} and {transistor_ns} ns do not give an error")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns
