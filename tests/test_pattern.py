# ------------------------------------------------------------------
# tests/test_pattern.py   pattern sequence, stimulus and measures
# ------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from retain import pattern
from retain.pattern import (BehaviouralMemory, Cycle, cycle_energy, edges, mean_current, pwl,
                            read_wrdata, run_behavioural, score, sequence, standby_window,
                            stimulus, stop_time)

VDD    = 1.2
PERIOD = 20e-9
START  = 10e-9
EDGE   = 100e-12
MASK   = 0xFFFF


# ==================================================================
# Sequence
# ==================================================================

def test_sequence_order():
    cycles = sequence()
    kinds = [cycle.kind for cycle in cycles]
    assert cycles[0] == Cycle("reset", None, 0)
    assert [(c.address, c.word) for c in cycles[1:17]] == \
        [(row, 0xAAAA if row % 2 == 0 else 0x5555) for row in range(16)]
    assert kinds[1:17] == ["write"] * 16
    assert [c.address for c in cycles[17:33]] == list(range(16))
    assert kinds[17:33] == ["read"] * 16
    assert cycles[33:37] == [Cycle("write", 0, 0x5555), Cycle("write", 15, 0xAAAA),
                             Cycle("read", 15, 0xAAAA), Cycle("read", 0, 0x5555)]
    assert [c.address for c in cycles[37:45]] == [2, 1, 4, 7, 8, 11, 14, 13]
    assert all(c.kind == "read" for c in cycles[37:45])
    assert kinds[45:] == ["idle"] * (len(cycles) - 45) and len(cycles) > 45


def test_checkerboard_word_bits():
    for row in range(16):
        word = pattern.checkerboard_word(row)
        assert [(word >> bit) & 1 for bit in range(16)] == [(row + bit) % 2 for bit in range(16)]


def test_every_read_flips_every_bit():
    words = [c.word for c in sequence() if c.kind == "read"]
    assert len(words) == 26
    for before, after in zip(words, words[1:]):
        assert before ^ after == MASK


def test_idle_tail_holds_a_standby_window():
    cycles = sequence()
    t0, t1 = standby_window(cycles, PERIOD, START)
    assert t1 == pytest.approx(stop_time(cycles, PERIOD, START))
    assert t1 - t0 == pytest.approx(50e-9)
    last_read = max(i for i, c in enumerate(cycles) if c.kind == "read")
    assert t1 - edges(cycles, PERIOD, START)[last_read + 1] >= 100e-9 - 1e-15
    with pytest.raises(ValueError, match="idle"):
        standby_window(sequence(idle=2), PERIOD, START)


def test_behavioural_memory_healthy():
    assert run_behavioural(sequence(), BehaviouralMemory()) == 0


@pytest.mark.parametrize("bit", range(4))
@pytest.mark.parametrize("value", (0, 1))
def test_stuck_address_bit_is_caught(bit, value):
    assert run_behavioural(sequence(), BehaviouralMemory({bit: value})) > 0


def test_behavioural_reset_is_checked():
    class NoReset(BehaviouralMemory):
        def reset(self):
            pass

    assert run_behavioural(sequence(), NoReset()) == 16


# ==================================================================
# Stimulus
# ==================================================================

def crossings(points, level, rising):
    found = []
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if (v1 < level <= v2) if rising else (v1 > level >= v2):
            found.append(t1 + (level - v1) * (t2 - t1) / (v2 - v1))
    return np.array(found)


def clock_faults(points, cycles):
    clocked = [t for t, c in zip(edges(cycles, PERIOD, START), cycles) if c.kind != "idle"]
    rises = crossings(points, VDD / 2, True)
    falls = crossings(points, VDD / 2, False)
    faults = []
    if rises.shape != (len(clocked),) or np.max(np.abs(rises - clocked)) > 1e-12:
        faults.append("rising edges")
    if falls.shape != rises.shape or np.max(np.abs(falls - rises - PERIOD / 2)) > 1e-12:
        faults.append("falling edges")
    if points[0][1] != 0:
        faults.append("clock does not start low")
    return faults


def level_at(points, time):
    times, values = zip(*points)
    return float(np.interp(time, times, values))


def test_clock_edges():
    cycles = sequence()
    points = stimulus(cycles, PERIOD, VDD, EDGE, START)["CLK"]
    assert clock_faults(points, cycles) == []

    rise_10 = crossings(points, 0.1 * VDD, True)
    rise_90 = crossings(points, 0.9 * VDD, True)
    assert np.allclose(rise_90 - rise_10, EDGE, atol=1e-13)
    fall_90 = crossings(points, 0.9 * VDD, False)
    fall_10 = crossings(points, 0.1 * VDD, False)
    assert np.allclose(fall_10 - fall_90, EDGE, atol=1e-13)

    # clock stopped low over the idle tail
    first_idle = next(i for i, c in enumerate(cycles) if c.kind == "idle")
    tail = np.linspace(edges(cycles, PERIOD, START)[first_idle], stop_time(cycles), 500)
    assert all(level_at(points, t) == 0 for t in tail)


def test_swapped_clock_edge_is_caught():
    cycles = sequence()
    points = stimulus(cycles, PERIOD, VDD, EDGE, START)["CLK"]
    inverted = [(t, VDD - v) for t, v in points]
    assert clock_faults(inverted, cycles)
    late = list(points)
    late[1:3] = [(t + 1e-9, v) for t, v in late[1:3]]
    assert clock_faults(late, cycles)


def test_inputs_settle_5ns_before_and_hold_5ns_after_the_clock():
    cycles = sequence()
    points = stimulus(cycles, PERIOD, VDD, EDGE, START)
    assert set(points) == {"CLK", "RST_N", "CE", "WE", *(f"A{b}" for b in range(4)),
                           *(f"D{b}" for b in range(16))}
    ramp = EDGE / 0.8
    times = edges(cycles, PERIOD, START)
    data = 0
    for index, cycle in enumerate(cycles[1:], start=1):
        if cycle.kind not in ("write", "read"):
            continue
        data = cycle.word if cycle.kind == "write" else data
        wanted = {"CE": 1, "WE": int(cycle.kind == "write")}
        wanted.update({f"A{b}": (cycle.address >> b) & 1 for b in range(4)})
        if cycle.kind == "write":
            wanted.update({f"D{b}": (data >> b) & 1 for b in range(16)})
        margin = ramp / 2 + 1e-12
        window = np.linspace(times[index] - 5e-9 + margin, times[index] + 15e-9 - margin, 41)
        for pin, level in wanted.items():
            seen = [level_at(points[pin], t) for t in window]
            assert seen == pytest.approx([level * VDD] * len(window), abs=1e-9), (index, pin)


def test_reset_and_idle_levels():
    cycles = sequence()
    points = stimulus(cycles, PERIOD, VDD, EDGE, START)
    assert crossings(points["RST_N"], VDD / 2, True) == pytest.approx([START / 2], abs=1e-13)
    assert level_at(points["RST_N"], 0) == 0
    assert level_at(points["CE"], START) == 0
    assert level_at(points["CLK"], START / 2) == 0
    t0, t1 = standby_window(cycles, PERIOD, START)
    assert level_at(points["CE"], t0) == 0 and level_at(points["CE"], t1) == 0


def test_pwl_text():
    text = pwl([(0.0, 0.0), (1.0625e-8, 0.0), (1.01875e-6, 1.2)])
    assert text == "PWL(0 0 1.0625e-08 0 1.01875e-06 1.2)"
    with pytest.raises(ValueError):
        pwl([(0.0, 0.0), (0.0, 1.2)])
    for points in stimulus(sequence()).values():
        numbers = [float(x) for x in pwl(points)[4:-1].split()]
        assert numbers == pytest.approx([x for point in points for x in point], rel=1e-11)


# ==================================================================
# Scoring on synthetic waveforms
# ==================================================================

def output_events(cycles, delay, slow=None):
    """Q takes each expected read word delay after its clock edge."""
    times = edges(cycles, PERIOD, START)
    slow = slow or {}
    return [(times[k] + slow.get(k, delay), c.word)
            for k, c in enumerate(cycles) if c.kind == "read"]


def synthetic_wave(cycles, events, initial=0, step=20e-12, ramp=200e-12):
    """Stimulus clock plus Q words that change at the given times with linear ramps."""
    time = np.arange(0, stop_time(cycles, PERIOD, START) + step / 2, step)
    clock = stimulus(cycles, PERIOD, VDD, EDGE, START)["CLK"]
    wave = {"time": time, "v(clk)": np.interp(time, *zip(*clock))}
    for bit in range(16):
        level = (initial >> bit) & 1
        trace = [(0.0, level * VDD)]
        for moment, word in sorted(events):
            new = (word >> bit) & 1
            if new != level:
                trace += [(moment - ramp / 2, level * VDD), (moment + ramp / 2, new * VDD)]
                level = new
        wave[f"v(q{bit})"] = np.interp(time, *zip(*trace))
    return wave


def test_access_time_of_a_known_delay():
    cycles = sequence()
    for delay in (1.5e-9, 2.5e-9):
        result = score(synthetic_wave(cycles, output_events(cycles, delay)), cycles,
                       PERIOD, START, VDD)
        assert result["errors"] == 0
        assert len(result["access"]) == 26
        assert all(a == pytest.approx(delay, abs=20e-12) for a in result["access"])
        assert result["access_ns"] == pytest.approx(delay * 1e9, abs=0.02)


@pytest.mark.parametrize("slow", ("first", "last"))
def test_access_is_the_worst_read(slow):
    cycles = sequence()
    reads = [k for k, c in enumerate(cycles) if c.kind == "read"]
    target = reads[0] if slow == "first" else reads[-1]
    wave = synthetic_wave(cycles, output_events(cycles, 1.5e-9, {target: 3.2e-9}))
    result = score(wave, cycles, PERIOD, START, VDD)
    assert result["access_ns"] == pytest.approx(3.2, abs=0.02)
    others = [a for k, a in zip(reads, result["access"]) if k != target]
    assert max(others) == pytest.approx(1.5e-9, abs=20e-12)


def test_one_wrong_bit():
    cycles = sequence()
    reads = [k for k, c in enumerate(cycles) if c.kind == "read"]
    events = output_events(cycles, 1.5e-9)
    moment, word = events[5]
    events[5] = (moment, word ^ (1 << 7))
    result = score(synthetic_wave(cycles, events), cycles, PERIOD, START, VDD)
    assert result["errors"] == 1
    assert result["access"][5] is None
    assert all(a is not None for i, a in enumerate(result["access"]) if i != 5)
    assert "access_ns" not in result
    assert result["reads"][5]["cycle"] == reads[5]


def test_bit_that_goes_wrong_late_is_an_error():
    cycles = sequence()
    events = output_events(cycles, 1.5e-9)
    moment, word = events[9]
    events.append((moment + 12e-9, word ^ (1 << 2)))
    result = score(synthetic_wave(cycles, events), cycles, PERIOD, START, VDD)
    assert result["errors"] == 1
    assert result["access"][9] is None


def test_glitch_counts_in_the_access_time():
    cycles = sequence()
    events = output_events(cycles, 1.5e-9)
    moment, word = events[9]
    events += [(moment + 6e-9, word ^ 1), (moment + 7e-9, word)]
    result = score(synthetic_wave(cycles, events), cycles, PERIOD, START, VDD)
    assert result["errors"] == 0
    assert result["access"][9] == pytest.approx(8.5e-9, abs=20e-12)
    assert result["access_ns"] == pytest.approx(8.5, abs=0.02)


def test_q_not_zero_after_reset():
    cycles = sequence()
    wave = synthetic_wave(cycles, output_events(cycles, 1.5e-9), initial=1 << 3)
    result = score(wave, cycles, PERIOD, START, VDD)
    assert result["errors"] == 1
    assert result["reset_word"] == 1 << 3
    assert "access_ns" not in result


def test_truncated_waveform_fails():
    cycles = sequence()
    wave = synthetic_wave(cycles, output_events(cycles, 1.5e-9))
    keep = wave["time"] < 500e-9
    short = {name: values[keep] for name, values in wave.items()}
    with pytest.raises(ValueError, match="ends"):
        score(short, cycles, PERIOD, START, VDD)


def test_missing_clock_edge_fails():
    cycles = sequence()
    wave = synthetic_wave(cycles, output_events(cycles, 1.5e-9))
    wave["v(clk)"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError, match="clock"):
        score(wave, cycles, PERIOD, START, VDD)


# ==================================================================
# Supply current
# ==================================================================

def test_constant_current():
    time = np.linspace(0, 40e-9, 9)
    wave = {"time": time, "i(vdd)": np.full_like(time, -1e-3)}
    assert mean_current(wave, "i(vdd)", 3e-9, 23e-9) == pytest.approx(-1e-3, rel=1e-12)
    energy = cycle_energy(wave, "i(vdd)", 0, 20e-9, VDD, 0.1e-3)
    assert energy == pytest.approx(24e-12 - 2.4e-12, rel=1e-9)
    positive = {"time": time, "idd": -wave["i(vdd)"]}
    assert cycle_energy(positive, "idd", 0, 20e-9, VDD, 0.1e-3, sign=1.0) == pytest.approx(21.6e-12)


def test_triangular_pulse():
    # 2 mA peak over a 1 ns base: 1 pC
    time = np.array([0, 5e-9, 5.5e-9, 6e-9, 10e-9])
    wave = {"time": time, "i(vdd)": -np.array([0, 0, 2e-3, 0, 0])}
    assert mean_current(wave, "i(vdd)", 0, 10e-9) == pytest.approx(-0.1e-3, rel=1e-12)
    assert cycle_energy(wave, "i(vdd)", 0, 10e-9, VDD, 0.0) == pytest.approx(1.2e-12, rel=1e-12)
    half = cycle_energy(wave, "i(vdd)", 5.5e-9, 10e-9, VDD, 0.0)
    assert half == pytest.approx(0.6e-12, rel=1e-12)
    assert cycle_energy(wave, "i(vdd)", 5.25e-9, 5.75e-9, VDD, 0.0) == \
        pytest.approx(1.2 * 0.75e-12, rel=1e-12)


def test_current_sign_and_window_are_checked():
    time = np.linspace(0, 20e-9, 5)
    wave = {"time": time, "i(vdd)": np.full_like(time, -1e-3)}
    with pytest.raises(ValueError, match="sign"):
        cycle_energy(wave, "i(vdd)", 0, 20e-9, VDD, 0.0, sign=1.0)
    with pytest.raises(ValueError, match="standby"):
        cycle_energy(wave, "i(vdd)", 0, 20e-9, VDD, -1e-6)
    with pytest.raises(ValueError, match="outside"):
        mean_current(wave, "i(vdd)", 10e-9, 30e-9)
    with pytest.raises(ValueError, match="empty"):
        mean_current(wave, "i(vdd)", 10e-9, 10e-9)


# ==================================================================
# Waveform files
# ==================================================================

def test_block_energy_of_a_pulse_above_its_idle_current():
    time = np.linspace(0, 20e-9, 2001)
    current = -np.where((time > 5e-9) & (time <= 7e-9), 101e-6, 1e-6)
    wave = {"time": time, "i(vddsense)": current}
    energy = pattern.block_energy(wave, "i(vddsense)", 0, 20e-9, 1.2, 1e-6)
    assert energy == pytest.approx(100e-6 * 2e-9 * 1.2, rel=0.02)
    assert pattern.block_energy(wave, "i(vddsense)", 0, 20e-9, 1.2, 11e-6) == pytest.approx(energy - 10e-6 * 20e-9 * 1.2, rel=0.02)
    assert pattern.block_energy(wave, "i(vddsense)", 0, 20e-9, 1.2, -1e-6, sign=1.0) == pytest.approx(-energy, rel=0.02)


def test_block_energy_outside_the_waveform_fails():
    time = np.linspace(0, 20e-9, 201)
    wave = {"time": time, "i(vddsense)": np.zeros_like(time)}
    with pytest.raises(ValueError, match="outside"):
        pattern.block_energy(wave, "i(vddsense)", 10e-9, 30e-9, 1.2, 0.0)


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time            V(CLK)          v(q0)\n"
                    " 0.00000000e+00  0.00000000e+00  1.20000000e+00\n"
                    " 1.00000000e-09  1.20000000e+00  0.00000000e+00\n")
    wave = read_wrdata(path, ["time", "v(clk)"])
    assert list(wave) == ["time", "v(clk)", "v(q0)"]
    assert wave["v(clk)"].tolist() == [0.0, 1.2]
    assert wave["V(Q0)"].tolist() == [1.2, 0.0]
    with pytest.raises(KeyError, match="v\\(q5\\)"):
        wave["v(q5)"]
    with pytest.raises(KeyError, match="v\\(q1\\)"):
        read_wrdata(path, ["time", "v(q1)"])


@pytest.mark.parametrize("content, error, message", [
    (None, FileNotFoundError, "no such"),
    ("", ValueError, "empty"),
    ("time v(clk)\n", ValueError, "no data rows"),
    ("0 1\n1 0\n", ValueError, "vector names"),
    ("time v(clk)\n0 0\n1e-9\n", ValueError, "line 3"),
    ("time v(clk)\n0 0\n1e-9 1.2 7\n", ValueError, "line 3"),
    ("time v(clk)\n0 0\n1e-9 high\n", ValueError, "not numeric"),
    ("time v(clk)\n0 0\n1e-9 nan\n", ValueError, "non-finite"),
    ("time time\n0 0\n1e-9 1\n", ValueError, "repeated"),
])
def test_bad_wrdata_fails(tmp_path, content, error, message):
    path = tmp_path / "bad.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(error, match=message):
        read_wrdata(path)


# ==================================================================
# Bitline split and read word-line level
# ==================================================================

def short_reads():
    return [Cycle("reset", None, 0), Cycle("read", 0, 0xAAAA), Cycle("read", 1, 0x5555)]


def split_wave(cycles, split_at_sae, enable_delay=2e-9, vdd=1.2, step=10e-12):
    """BL and BLB fall apart at 1 V/ns from each edge; SAE rises after a delay."""
    stop = pattern.stop_time(cycles)
    time = np.arange(0, stop + step, step)
    wave = {"time": time, "v(xdut.sae)": np.zeros_like(time)}
    for bit in range(16):
        wave[f"v(xdut.bl{bit})"] = np.full_like(time, vdd)
        wave[f"v(xdut.blb{bit})"] = np.full_like(time, vdd)
    for index, edge in enumerate(edges(cycles)):
        cycle = cycles[index]
        if cycle.kind != "read":
            continue
        inside = (time >= edge) & (time < edge + 10e-9)
        sae_rise = edge + enable_delay
        wave["v(xdut.sae)"][inside & (time >= sae_rise)] = vdd
        for bit in range(16):
            falling = "v(xdut.blb{})" if (cycle.word >> bit) & 1 else "v(xdut.bl{})"
            drop = np.clip((time - edge) * split_at_sae / enable_delay, 0, vdd)
            wave[falling.format(bit)][inside] = vdd - drop[inside]
    return wave


def test_split_has_a_known_answer():
    cycles = short_reads()
    assert pattern.sense_split(split_wave(cycles, 0.15), cycles) == pytest.approx(0.15, abs=0.01)
    assert pattern.sense_split(split_wave(cycles, 0.30), cycles) == pytest.approx(0.30, abs=0.01)


def test_split_of_the_wrong_sign_is_negative():
    cycles = short_reads()
    flipped = [cycles[0]] + [Cycle("read", cycle.address, cycle.word ^ 0xFFFF) for cycle in cycles[1:]]
    wave = split_wave(flipped, 0.15)
    assert pattern.sense_split(wave, cycles) == pytest.approx(-0.15, abs=0.01)


def mixed_splits(cycles, small, large):
    """Waves whose early reads have one split and later reads the other, in both orders."""
    waves = []
    for first, second in ((split_wave(cycles, small), split_wave(cycles, large)),
                          (split_wave(cycles, large), split_wave(cycles, small))):
        mixed = dict(first)
        late = first["time"] >= edges(cycles)[2]
        for name in first:
            if name != "time":
                mixed[name] = np.where(late, second[name], first[name])
        waves.append(mixed)
    return waves


def test_split_takes_the_least_read_in_both_orders():
    cycles = short_reads()
    for mixed in mixed_splits(cycles, 0.10, 0.40):
        assert pattern.sense_split(mixed, cycles) == pytest.approx(0.10, abs=0.01)


def test_split_range_takes_the_largest_read_in_both_orders():
    cycles = short_reads()
    for mixed in mixed_splits(cycles, 0.10, 0.40):
        least, most = pattern.split_range(mixed, cycles)
        assert least == pytest.approx(0.10, abs=0.01)
        assert most == pytest.approx(0.40, abs=0.01)


def test_split_range_of_one_split_is_that_split():
    cycles = short_reads()
    least, most = pattern.split_range(split_wave(cycles, 0.25), cycles)
    assert least == pytest.approx(0.25, abs=0.01) and most == pytest.approx(0.25, abs=0.01)


def test_split_without_sense_enable_fails():
    cycles = short_reads()
    wave = split_wave(cycles, 0.15)
    wave["v(xdut.sae)"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError, match="no sense enable"):
        pattern.sense_split(wave, cycles)


def level_wave(cycles, peaks, step=50e-12):
    """Word line r of each read rises to the given peak; writes go to 1.2 V."""
    stop = pattern.stop_time(cycles)
    time = np.arange(0, stop + step, step)
    wave = {"time": time}
    for row in range(16):
        wave[f"v(xdut.wl{row})"] = np.zeros_like(time)
    reads = iter(peaks)
    for index, edge in enumerate(edges(cycles)):
        cycle = cycles[index]
        if cycle.kind not in ("read", "write"):
            continue
        level = next(reads) if cycle.kind == "read" else 1.2
        high = (time >= edge + 1e-9) & (time < edge + 5e-9)
        wave[f"v(xdut.wl{cycle.address})"][high] = level
    return wave


def test_read_level_is_the_highest_read_and_ignores_writes():
    cycles = [Cycle("reset", None, 0), Cycle("write", 3, 0x1234), Cycle("read", 3, 0x1234), Cycle("read", 4, 0)]
    for peaks in ((1.10, 1.13), (1.13, 1.10)):
        assert pattern.read_level(level_wave(cycles, peaks), cycles) == pytest.approx(1.13)


def test_read_level_of_a_truncated_waveform_fails():
    cycles = short_reads()
    wave = level_wave(cycles, (1.1, 1.1))
    cut = wave["time"] < edges(cycles)[2]
    wave = {name: values[cut] for name, values in wave.items()}
    with pytest.raises(ValueError):
        pattern.read_level(wave, cycles)


# ==================================================================
# Start state
# ==================================================================

def test_start_words_of_the_pattern():
    words = pattern.start_words(pattern.first_writes(sequence()))
    assert words == [pattern.checkerboard_word(row) ^ MASK for row in range(16)]
    assert words[0] == 0x5555 and words[1] == 0xAAAA


def test_start_words_flip_every_first_write():
    cycles = sequence()
    words = pattern.start_words(pattern.first_writes(cycles))
    first = {}
    for cycle in cycles:
        if cycle.kind == "write":
            first.setdefault(cycle.address, cycle.word)
    assert all(words[row] ^ word == MASK for row, word in first.items())


def test_row_read_but_never_written_starts_in_the_checkerboard():
    cycles = [Cycle("reset", None, 0), Cycle("write", 3, 0x1234), Cycle("write", 3, 0xFFFF),
              Cycle("read", 3, 0xFFFF), Cycle("read", 5, 0x5555)]
    words = pattern.start_words(pattern.first_writes(cycles))
    assert words[3] == 0x1234 ^ MASK
    assert words[5] == pattern.checkerboard_word(5) == 0x5555
    assert words[6] == 0xAAAA


# ==================================================================
# Bench deck
# ==================================================================

def bench_module():
    root = Path(__file__).resolve().parents[1]
    if str(root / "benches") not in sys.path:
        sys.path.insert(0, str(root / "benches"))
    spec = importlib.util.spec_from_file_location("pattern_bench", root / "benches/pattern.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_deck(tmp_path, **settings):
    bench = bench_module()
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt array16x16 a b\nCw1 a b 1f\n.ends\n")
    return bench, bench.deck(tmp_path / "header.spice", cells, sequence(), 1.2, **settings)


def test_deck_keeps_the_macro_solver_and_its_own_options(tmp_path):
    bench, text = bench_deck(tmp_path)
    lines = text.splitlines()
    assert bench.OPTIONS.startswith(bench.macro.OPTIONS)
    assert bench.OPTIONS in lines
    assert f".tran {bench.STEP} {stop_time(sequence()):.6g} 0 {bench.MAXIMUM_STEP}" in lines
    assert lines.index("run") < lines.index("rusage all") < lines.index(next(line for line in lines if line.startswith("wrdata")))


def test_shunts_only_in_the_repeated_run(tmp_path):
    bench, text = bench_deck(tmp_path)
    assert "rshunt" not in text
    _, again = bench_deck(tmp_path, maximum_step=bench.RETRY_STEP, options=bench.macro.RETRY_OPTIONS)
    assert "rshunt=1e12" in again and f" 0 {bench.RETRY_STEP}" in again


def test_deck_saves_every_vector_the_scoring_reads(tmp_path):
    bench, text = bench_deck(tmp_path)
    saved = set(next(line for line in text.splitlines() if line.startswith(".save")).split()[1:])
    wanted = {"v(clk)", "v(xdut.sae)"}
    wanted |= {f"i(vdd{block})" for block, _ in bench.macro.BLOCKS}
    wanted |= {f"v(q{bit})" for bit in range(16)}
    wanted |= {f"v(xdut.bl{bit})" for bit in range(16)} | {f"v(xdut.blb{bit})" for bit in range(16)}
    wanted |= {f"v(xdut.wl{row})" for row in range(16)}
    assert saved == wanted
