# ------------------------------------------------------------------
# retain/pattern.py   pattern bench sequence and measures
# ------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np


ROWS          = 16
BITS          = 16
ADDRESS_BITS  = 4
WORD_MASK     = (1 << BITS) - 1

PERIOD        = 20e-9
VDD           = 1.2
EDGE          = 100e-12
START         = 10e-9
SAMPLE_LEAD   = 0.2e-9
IDLE_CYCLES   = 6
IDLE_MINIMUM  = 100e-9
STANDBY       = 50e-9

KINDS = ("reset", "write", "read", "idle")


# ==================================================================
# Sequence
# ==================================================================

@dataclass(frozen=True)
class Cycle:
    kind: str
    address: int | None = None
    word: int | None = None

    def __post_init__(self) -> None:
        if self.kind not in KINDS:
            raise ValueError(f"cycle kind {self.kind!r} is not one of {', '.join(KINDS)}")
        if self.kind in ("write", "read"):
            if self.address is None or not 0 <= self.address < ROWS:
                raise ValueError(f"{self.kind} cycle needs an address in 0..{ROWS - 1}")
        if self.kind in ("write", "read", "reset"):
            if self.word is None or not 0 <= self.word <= WORD_MASK:
                raise ValueError(f"{self.kind} cycle needs a {BITS}-bit word")


def checkerboard_word(row: int) -> int:
    return sum(((row + bit) % 2) << bit for bit in range(BITS))


def sequence(idle: int = IDLE_CYCLES) -> list[Cycle]:
    cycles = [Cycle("reset", None, 0)]

    # checkerboard in every row
    cycles += [Cycle("write", row, checkerboard_word(row)) for row in range(ROWS)]
    cycles += [Cycle("read", row, checkerboard_word(row)) for row in range(ROWS)]

    # inverse in the end rows
    for row in (0, ROWS - 1):
        cycles.append(Cycle("write", row, checkerboard_word(row) ^ WORD_MASK))
    for row in (ROWS - 1, 0):
        cycles.append(Cycle("read", row, checkerboard_word(row) ^ WORD_MASK))

    # rows one address bit away from 0 and 15
    for row in (2, 1, 4, 7, 8, 11, 14, 13):
        cycles.append(Cycle("read", row, checkerboard_word(row)))

    cycles += [Cycle("idle") for _ in range(idle)]
    return cycles


def first_writes(cycles: list[Cycle]) -> dict[int, int]:
    """First word that the sequence writes into each row it writes."""
    first: dict[int, int] = {}
    for cycle in cycles:
        if cycle.kind == "write":
            first.setdefault(cycle.address, cycle.word)
    return first


def start_words(first: dict[int, int], rows: int = ROWS) -> list[int]:
    """Word that each row holds at t = 0.

    A row that the deck writes starts in the complement of its first
    written word, so that every first write flips every bit and a write that
    does nothing reads wrong. Any other row starts in the checkerboard that
    the ageing of the netlist assumes.
    """
    return [first[row] ^ WORD_MASK if row in first else checkerboard_word(row) for row in range(rows)]


def held_sides(word: int, column: int) -> tuple[str, str]:
    """Storage nodes of one cell, high side first, for the bit it holds."""
    return ("q", "qb") if (word >> column) & 1 else ("qb", "q")


# ==================================================================
# Stimulus
# ==================================================================

def edges(cycles: list[Cycle], period: float = PERIOD, start: float = START) -> list[float]:
    """Nominal rising-edge time of each cycle (idle cycles get their slot but no pulse)."""
    return [start + index * period for index in range(len(cycles))]


def stop_time(cycles: list[Cycle], period: float = PERIOD, start: float = START) -> float:
    return start + len(cycles) * period


def standby_window(cycles: list[Cycle], period: float = PERIOD, start: float = START,
                   length: float = STANDBY) -> tuple[float, float]:
    """The last 50 ns of the idle tail, which must last at least 100 ns."""
    idle = 0
    for cycle in reversed(cycles):
        if cycle.kind != "idle":
            break
        idle += 1
    if idle * period < IDLE_MINIMUM - 1e-15:
        raise ValueError(f"idle tail is {idle * period * 1e9:.4g} ns, "
                         f"shorter than {IDLE_MINIMUM * 1e9:.4g} ns")
    stop = stop_time(cycles, period, start)
    return stop - length, stop


def stimulus(cycles: list[Cycle], period: float = PERIOD, vdd: float = VDD,
             edge: float = EDGE, start: float = START) -> dict[str, list[tuple[float, float]]]:
    """PWL points of every input pin, each edge a linear ramp with the given 10-90 % time.

    Every cycle but an idle one gets a clock pulse. The reset cycle has its pulse
    with CE low, so Q is seen to hold 0 through an edge before the first access.
    """
    if not cycles:
        raise ValueError("no cycles")
    ramp = edge / 0.8          # 0-100 % of a linear ramp
    if edge <= 0 or ramp > period / 8 or ramp > start / 4:
        raise ValueError(f"edge of {edge:g} s does not fit a {period:g} s period "
                         f"starting at {start:g} s")
    times = edges(cycles, period, start)

    pins = ["CLK", "RST_N", "CE", "WE"]
    pins += [f"A{bit}" for bit in range(ADDRESS_BITS)]
    pins += [f"D{bit}" for bit in range(BITS)]
    events: dict[str, list[tuple[float, int]]] = {pin: [] for pin in pins}
    levels = {pin: 0 for pin in pins}

    def drive(pin: str, time: float, level: int) -> None:
        events[pin].append((time, level))

    # reset, released well ahead of the first edge
    drive("RST_N", start / 2, 1)

    address, data = 0, 0
    for index, cycle in enumerate(cycles):
        change = times[index] - period / 4
        access = cycle.kind in ("write", "read")
        if cycle.address is not None:
            address = cycle.address
        if cycle.kind == "write":
            data = cycle.word
        wanted = {"CE": int(access), "WE": int(cycle.kind == "write")}
        wanted.update({f"A{bit}": (address >> bit) & 1 for bit in range(ADDRESS_BITS)})
        wanted.update({f"D{bit}": (data >> bit) & 1 for bit in range(BITS)})
        for pin, level in wanted.items():
            if index == 0:
                levels[pin] = level
            else:
                drive(pin, change, level)
        if cycle.kind != "idle":
            drive("CLK", times[index], 1)
            drive("CLK", times[index] + period / 2, 0)

    initial = dict(levels)
    initial["CLK"] = 0
    initial["RST_N"] = 0
    points: dict[str, list[tuple[float, float]]] = {}
    for pin in pins:
        level = initial[pin]
        trace = [(0.0, level * vdd)]
        for time, new in events[pin]:
            if new == level:
                continue
            trace.append((time - ramp / 2, level * vdd))
            trace.append((time + ramp / 2, new * vdd))
            level = new
        points[pin] = trace
    return points


def pwl(points: list[tuple[float, float]]) -> str:
    if not points:
        raise ValueError("no PWL points")
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL times must increase")
    return "PWL(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + ")"


# ==================================================================
# Waveform files
# ==================================================================

class Waveform(dict):
    """Vectors by lower-case name; a missing name raises a KeyError that says what is there."""

    def __init__(self, columns: dict[str, np.ndarray], source: str = "waveform"):
        super().__init__(columns)
        self.source = source

    def __missing__(self, key: str) -> np.ndarray:
        lower = key.lower()
        if lower != key and lower in self:
            return self[lower]
        raise KeyError(f"{self.source}: no vector {key!r} (it holds {', '.join(self)})")


def read_table(path: str | Path) -> tuple[list[str], np.ndarray]:
    """Column names and values of an ngspice wrdata file with a header line."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    names = [name.lower() for name in lines[0].split()]
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: first line holds numbers, not vector names "
                         "(write it with set wr_vecnames)")
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}: line {number} has {len(fields)} values, "
                             f"the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            text = line.strip()[:60]
            raise ValueError(f"{path}: line {number} is not numeric: {text!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    return names, table


def read_wrdata(path: str | Path, columns: list[str] | None = None) -> Waveform:
    names, table = read_table(path)
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector names in the header")
    wave = Waveform({name: table[:, index] for index, name in enumerate(names)}, str(path))
    missing = [name for name in (columns or []) if name.lower() not in wave]
    if missing:
        raise KeyError(f"{path}: no vector {', '.join(missing)} (it holds {', '.join(names)})")
    return wave


# ==================================================================
# Scoring
# ==================================================================

def _time(wave: dict) -> np.ndarray:
    time = np.asarray(wave["time"], dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time vector must hold at least two non-decreasing points")
    return time


def _rising(time: np.ndarray, signal: np.ndarray, level: float, t0: float, t1: float) -> float:
    inside = np.flatnonzero((time[:-1] >= t0) & (time[1:] <= t1)
                            & (signal[:-1] <= level) & (signal[1:] > level))
    if inside.size == 0:
        raise ValueError(f"no rising clock edge between {t0 * 1e9:.4g} and {t1 * 1e9:.4g} ns")
    index = inside[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def _settled(time: np.ndarray, signal: np.ndarray, level: float, high: bool,
             t0: float, t1: float) -> float:
    """Time after which signal stays on the expected side of level up to t1."""
    inside = np.flatnonzero((time >= t0) & (time <= t1))
    wrong = (signal[inside] > level) != high
    if not wrong.any():
        return t0
    index = inside[np.flatnonzero(wrong)[-1]]
    if index + 1 >= time.size:
        return float(time[index])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def score(wave: dict, cycles: list[Cycle], period: float = PERIOD, start: float = START,
          vdd: float = VDD) -> dict:
    """Bits read wrong and access times of a pattern run.

    A read is settled once every Q bit is on the expected side of vdd/2 and stays
    there up to its sample point, 0.2 ns before the next rising edge.
    """
    time = _time(wave)
    clock = np.asarray(wave["v(clk)"], dtype=float)
    outputs = [np.asarray(wave[f"v(q{bit})"], dtype=float) for bit in range(BITS)]
    level = vdd / 2
    times = edges(cycles, period, start)

    errors = 0
    access: list[float | None] = []
    reads = []
    reset_word = None
    for index, cycle in enumerate(cycles):
        if cycle.kind not in ("reset", "read"):
            continue
        sample = times[index] + period - SAMPLE_LEAD
        if sample > time[-1]:
            raise ValueError(f"waveform ends at {time[-1] * 1e9:.4g} ns, before the sample "
                             f"point of cycle {index} at {sample * 1e9:.4g} ns")
        word = 0
        for bit, signal in enumerate(outputs):
            if np.interp(sample, time, signal) > level:
                word |= 1 << bit
        wrong = bin(word ^ cycle.word).count("1")
        errors += wrong
        if cycle.kind == "reset":
            reset_word = word
            continue
        reads.append({"cycle": index, "address": cycle.address,
                      "expected": cycle.word, "word": word})
        if wrong:
            access.append(None)
            continue
        rise = _rising(time, clock, level, times[index] - period / 4, times[index] + period / 4)
        settled = max(_settled(time, signal, level, bool((cycle.word >> bit) & 1), rise, sample)
                      for bit, signal in enumerate(outputs))
        access.append(settled - rise)

    result = {"errors": errors, "access": access, "reset_word": reset_word, "reads": reads}
    if errors == 0 and access:
        result["access_ns"] = max(access) * 1e9
    return result


def sense_split(wave: dict, cycles: list[Cycle], period: float = PERIOD, start: float = START,
                vdd: float = VDD, enable: str = "v(xdut.sae)", true: str = "v(xdut.bl{bit})",
                complement: str = "v(xdut.blb{bit})") -> float:
    """Least bitline split in the direction of the expected bit, at each sense enable.

    The split of a bit that reads 1 is BL - BLB, of one that reads 0 BLB - BL, so
    a split of the wrong sign comes out negative.
    """
    return split_range(wave, cycles, period, start, vdd, enable, true, complement)[0]


def split_range(wave: dict, cycles: list[Cycle], period: float = PERIOD, start: float = START,
                vdd: float = VDD, enable: str = "v(xdut.sae)", true: str = "v(xdut.bl{bit})",
                complement: str = "v(xdut.blb{bit})") -> tuple[float, float]:
    """Least and largest bitline split at sense enable over every bit of every read, signed as in sense_split."""
    time = _time(wave)
    sae = np.asarray(wave[enable], dtype=float)
    times = edges(cycles, period, start)
    smallest = largest = None
    for index, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        try:
            at = _rising(time, sae, vdd / 2, times[index], times[index] + period / 2)
        except ValueError:
            raise ValueError(f"no sense enable in the read of cycle {index} "
                             f"({times[index] * 1e9:.4g} ns)") from None
        for bit in range(BITS):
            split = (np.interp(at, time, np.asarray(wave[true.format(bit=bit)], dtype=float))
                     - np.interp(at, time, np.asarray(wave[complement.format(bit=bit)], dtype=float)))
            split = split if (cycle.word >> bit) & 1 else -split
            smallest = split if smallest is None else min(smallest, split)
            largest = split if largest is None else max(largest, split)
    if smallest is None:
        raise ValueError("the sequence holds no read")
    return float(smallest), float(largest)


def read_level(wave: dict, cycles: list[Cycle], period: float = PERIOD, start: float = START,
               word_line: str = "v(xdut.wl{row})") -> float:
    """Highest level of any word line over the read cycles, so an overshoot counts."""
    time = _time(wave)
    times = edges(cycles, period, start)
    highest = None
    for index, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        window = (time >= times[index]) & (time < times[index] + period)
        if not window.any():
            raise ValueError(f"the waveform holds no point of the read of cycle {index}")
        level = max(float(np.asarray(wave[word_line.format(row=row)], dtype=float)[window].max())
                    for row in range(ROWS))
        highest = level if highest is None else max(highest, level)
    if highest is None:
        raise ValueError("the sequence holds no read")
    return highest


# ==================================================================
# Supply current
# ==================================================================

def _integral(wave: dict, name: str, t0: float, t1: float) -> float:
    time = _time(wave)
    values = np.asarray(wave[name], dtype=float)
    if not t0 < t1:
        raise ValueError(f"window {t0:g} to {t1:g} s is empty")
    if t0 < time[0] or t1 > time[-1]:
        raise ValueError(f"window {t0:g} to {t1:g} s lies outside the waveform "
                         f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time > t0) & (time < t1)
    t = np.concatenate(([t0], time[inside], [t1]))
    y = np.concatenate(([np.interp(t0, time, values)], values[inside],
                        [np.interp(t1, time, values)]))
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(t)))


def mean_current(wave: dict, name: str, t0: float, t1: float) -> float:
    """Time-weighted mean of a vector over [t0, t1], trapezoidal."""
    return _integral(wave, name, t0, t1) / (t1 - t0)


def cycle_energy(wave: dict, supply_current_name: str, t0: float, t1: float, vdd: float,
                 standby_current: float, sign: float = -1.0) -> float:
    """Supply energy over [t0, t1] less standby, in joules.

    sign turns the vector into the current the supply delivers: -1 for the ngspice
    branch current of the supply source, which is negative while it delivers, and
    +1 for a vector that is already positive. standby_current is delivered current.
    """
    if standby_current < 0:
        raise ValueError("standby current must be the delivered current, zero or positive")
    charge = sign * _integral(wave, supply_current_name, t0, t1)
    if charge <= 0:
        raise ValueError(f"supply delivered {charge:g} C over the window; check the sign")
    return charge * vdd - standby_current * vdd * (t1 - t0)


def block_energy(wave: dict, current_name: str, t0: float, t1: float, vdd: float, idle_current: float,
                 sign: float = -1.0) -> float:
    """Energy that one block's own supply delivers over [t0, t1] less its idle current, in joules.

    sign and idle_current are as in cycle_energy. A block that only leaks
    comes out near zero, of either sign, so no sign is enforced here.
    """
    return (sign * _integral(wave, current_name, t0, t1) - idle_current * (t1 - t0)) * vdd


# ==================================================================
# Behavioural memory
# ==================================================================

class BehaviouralMemory:
    """16 x 16 memory whose row decoder can have address bits stuck."""

    def __init__(self, stuck: dict[int, int] | None = None):
        self.stuck = dict(stuck or {})
        for bit, value in self.stuck.items():
            if bit not in range(ADDRESS_BITS) or value not in (0, 1):
                raise ValueError(f"stuck address bit {bit} at {value} is not possible")
        self.rows = [0] * ROWS
        # output starts all ones so that a missing reset shows
        self.q = WORD_MASK

    def decode(self, address: int) -> int:
        for bit, value in self.stuck.items():
            address = (address & ~(1 << bit)) | (value << bit)
        return address

    def reset(self) -> None:
        self.q = 0

    def write(self, address: int, word: int) -> None:
        self.rows[self.decode(address)] = word

    def read(self, address: int) -> int:
        self.q = self.rows[self.decode(address)]
        return self.q


def run_behavioural(cycles: list[Cycle], memory: BehaviouralMemory) -> int:
    errors = 0
    for cycle in cycles:
        if cycle.kind == "reset":
            memory.reset()
            errors += bin(memory.q ^ cycle.word).count("1")
        elif cycle.kind == "write":
            memory.write(cycle.address, cycle.word)
        elif cycle.kind == "read":
            errors += bin(memory.read(cycle.address) ^ cycle.word).count("1")
    return errors
