# ------------------------------------------------------------------
# test_model.py   model fits, parameter file, log and Icarus runs
# ------------------------------------------------------------------

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from retain import model, pattern
from retain.pattern import Cycle

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests/cases/model"
HAND     = CASES / "hand.params"
SUPPLIES = [0.98, 1.08, 1.20, 1.32]


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


# ==================================================================
# Equations and fits
# ==================================================================

def test_alpha_power_fit_known_answer():
    delays = [model.alpha_power(0.2, 1.8, 0.4, supply) for supply in SUPPLIES]
    k, alpha, error = model.alpha_power_fit(SUPPLIES, delays, 0.4)
    assert k == pytest.approx(0.2, rel=1e-9)
    assert alpha == pytest.approx(1.8, rel=1e-9)
    assert error < 1e-9


def test_alpha_power_fit_scales_with_delay():
    delays = [model.alpha_power(0.2, 1.8, 0.4, supply) for supply in SUPPLIES]
    k, alpha, _ = model.alpha_power_fit(SUPPLIES, [2 * delay for delay in delays], 0.4)
    assert k == pytest.approx(0.4, rel=1e-9)
    assert alpha == pytest.approx(1.8, rel=1e-9)


def test_alpha_power_fit_sign_of_alpha():
    # a delay that falls with supply has a positive alpha
    _, alpha, _ = model.alpha_power_fit(SUPPLIES, [3.0, 2.5, 2.0, 1.7], 0.4)
    assert alpha > 0


@pytest.mark.parametrize("delays", [[1.0, 0.9, -0.1, 0.7], [1.0, 0.9, float("nan"), 0.7], [1.0, 0.9]])
def test_alpha_power_fit_rejects_bad_delays(delays):
    with pytest.raises(ValueError):
        model.alpha_power_fit(SUPPLIES[:len(delays)], delays, 0.4)


def test_alpha_power_fit_rejects_supply_at_threshold():
    with pytest.raises(ValueError, match="threshold"):
        model.alpha_power_fit([0.40, 1.0, 1.2], [5.0, 1.0, 0.8], 0.4)


def test_underdrive_known_answer():
    # with alpha = 1 the clamp law is linear: ud = r (V - Vtp) / (V - Vtp + r)
    assert model.underdrive(0.1, 1.0, 0.4, 1.2) == pytest.approx(0.1 * 0.8 / 0.9, abs=1e-9)


def test_wider_clamp_gives_more_underdrive():
    normal = model.underdrive(0.18, 1.94, 0.41, 1.2)
    wide = model.underdrive(4 * 0.18, 1.94, 0.41, 1.2)
    assert 0.09 < normal < 0.12
    assert wide > 2 * normal


def test_clamp_fit_known_answer():
    underdrives = [model.underdrive(0.18, 1.94, 0.41, supply) for supply in SUPPLIES]
    ratio, alpha, error = model.clamp_fit(SUPPLIES, underdrives, 0.41)
    assert ratio == pytest.approx(0.18, rel=1e-6)
    assert alpha == pytest.approx(1.94, rel=1e-6)
    assert error < 1e-6


def test_clamp_fit_rejects_word_line_at_vdd():
    with pytest.raises(ValueError, match="does not act"):
        model.clamp_fit(SUPPLIES, [0.08, 0.09, 0.0, 0.12], 0.41)


def test_current_fit_known_answer():
    levels, supplies = np.meshgrid(np.linspace(0.8, 1.3, 6), SUPPLIES)
    levels, supplies = levels.ravel(), supplies.ravel()
    currents = [model.cell_current(110.0, 1.76, 0.5, 0.41, level, supply) for level, supply in zip(levels, supplies)]
    k, alpha, beta, error = model.current_fit(levels, supplies, currents, 0.41)
    assert (k, alpha, beta) == pytest.approx((110.0, 1.76, 0.5), rel=1e-9)
    assert error < 1e-9


def test_current_fit_rejects_a_dead_cell():
    with pytest.raises(ValueError, match="zero or negative"):
        model.current_fit([0.9, 1.0, 1.1, 1.2], SUPPLIES, [10.0, 0.0, 30.0, 40.0], 0.41)


def test_line_fit_known_answer():
    offset, slope, error = model.line_fit(SUPPLIES, [0.29 + 0.44 * supply for supply in SUPPLIES])
    assert (offset, slope) == pytest.approx((0.29, 0.44), abs=1e-12)
    assert error < 1e-12


def test_trip_level_of_a_falling_output():
    inputs = np.linspace(0.0, 1.2, 121)
    outputs = np.clip(1.2 - 4 * (inputs - 0.45), 0.0, 1.2)   # half the supply at 0.60 V
    assert model.trip_level(inputs, outputs, 1.2) == pytest.approx(0.60, abs=1e-9)
    with pytest.raises(ValueError, match="0 times"):
        model.trip_level(inputs, np.full_like(inputs, 1.2), 1.2)


# ==================================================================
# Replica start and split at SAE
# ==================================================================

def timing_values(**changes):
    values = model.read_parameters(HAND)
    values.update(changes)
    return values


def test_split_known_answer():
    # every stage 0.1 ns at 1.2 V with the threshold at 0.4 V and alpha 1
    stages = {f"{stage}_k_ns": 0.1 * 0.8 / 1.2 for stage in model.STAGES}
    stages.update({f"{stage}_alpha": 1.0 for stage in model.STAGES})
    values = timing_values(**stages, replica_scale=1.0, rbl_cap_ff=40.0, detector_ratio=0.5, replica_cells=4,
                           bitline_cap_ff=20.0)
    # replica 40 fF x 0.6 V / (4 x 30 uA) = 0.2 ns, word line open 0.1 + 0.2 + 0.1 - 0.2 = 0.2 ns
    assert model.replica_ns(values, 1.2, 30.0) == pytest.approx(0.2)
    assert model.word_line_open_ns(values, 1.2, 30.0) == pytest.approx(0.2)
    assert model.split_v(values, 1.2, 30.0) == pytest.approx(30.0 * 0.2 / 20.0)


def test_split_clamps_in_either_order():
    values = timing_values()
    current = 40.0
    late_sae = timing_values(det_sae_k_ns=values["det_sae_k_ns"] + 1.0)
    early_sae = timing_values(acc_rwl_k_ns=0.01, det_sae_k_ns=0.01)
    assert model.word_line_open_ns(late_sae, 1.2, current) > 0
    assert model.split_v(late_sae, 1.2, current) == pytest.approx(1.2)
    assert model.word_line_open_ns(early_sae, 1.2, current) < 0
    assert model.split_v(early_sae, 1.2, current) == 0.0
    assert model.read_figures(early_sae, 1.2)["read_margin_mv"] == pytest.approx(-abs(values["sense_offset_mv"]))


def test_detector_leads_the_word_line_in_the_hand_file():
    values = model.read_parameters(HAND)
    figures = model.read_figures(values, 1.2)
    detector = model.stage_ns(values, "acc_rwl", 1.2) + figures["replica_ns"]
    word_line = model.stage_ns(values, "acc_wlen", 1.2) + model.stage_ns(values, "wlen_wl", 1.2)
    assert detector < word_line
    assert 100 < figures["split_mv"] < 250


def read_events(**changes):
    # ns after the first edge at 4 ns
    times = {"clk1": 0.0, "acc1": 0.3, "wlen1": 0.6, "wl1": 0.8, "rwl1": 0.5, "det1": 0.7, "done1": 0.8,
             "sae1": 0.9, "accoff1": 1.0, "wlenoff1": 1.3, "q1": 1.2, "clk2": 20.0, "sae2": 20.9, "q0": 21.25}
    times.update(changes)
    return {name: (4.0 + time) * 1e-9 for name, time in times.items()}


def test_read_stages_known_answer():
    stages, replica = load_bench().read_stages(read_events())
    assert set(stages) == set(model.STAGES)
    assert stages["acc_rwl"] == pytest.approx(0.2)
    assert stages["wlen_wl"] == pytest.approx(0.2)
    assert stages["sae_q0"] == pytest.approx(0.35)
    # the replica runs from RWL, not from the data word line, which rises after det
    assert replica == pytest.approx(0.2)


def test_read_stages_refuse_a_detector_ahead_of_rwl():
    bench = load_bench()
    with pytest.raises(bench.macro.BenchError, match="replica"):
        bench.read_stages(read_events(det1=0.45, done1=0.55, sae1=0.65))


def test_read_stages_need_rwl():
    found = read_events()
    del found["rwl1"]
    with pytest.raises(KeyError):
        load_bench().read_stages(found)


def test_access_error_both_ways():
    assert model.access_error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model.access_error_pct(1.8, 2.0) == pytest.approx(10.0)
    assert model.access_error_pct(4.0, 2.0) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        model.access_error_pct(2.0, 0.0)
    with pytest.raises(ValueError):
        model.access_error_pct(float("nan"), 2.0)


# ==================================================================
# Parameter file
# ==================================================================

def test_hand_file_reads():
    values = model.read_parameters(HAND)
    assert list(values) == list(model.NAMES)
    assert values["replica_cells"] == 4


def test_parameter_file_round_trip(tmp_path):
    values = model.read_parameters(HAND)
    values["cell_k_ua"] = 123.456789
    path = tmp_path / "round.params"
    model.write_parameters(path, values, ["a note"])
    assert path.read_text().startswith("# a note\n")
    assert model.read_parameters(path) == pytest.approx(values)


@pytest.mark.parametrize("case, message", [
    ("garbled_value.params", "not a number"),
    ("missing_name.params", "gives no cell_beta"),
    ("unknown_name.params", "names no parameter"),
    ("repeated_name.params", "repeats"),
    ("three_fields.params", "not 'name value'"),
])
def test_bad_parameter_files_fail(case, message):
    with pytest.raises(ValueError, match=message):
        model.read_parameters(CASES / case)


def test_missing_parameter_file_fails():
    with pytest.raises(FileNotFoundError):
        model.read_parameters(CASES / "no_such.params")


def test_writer_refuses_incomplete_values(tmp_path):
    values = model.read_parameters(HAND)
    del values["vtn_v"]
    with pytest.raises(ValueError, match="missing vtn_v"):
        model.write_parameters(tmp_path / "x.params", values)
    values = model.read_parameters(HAND)
    values["clamp_ratio"] = float("inf")
    with pytest.raises(ValueError, match="non-finite"):
        model.write_parameters(tmp_path / "x.params", values)


# ==================================================================
# Model log and its access time
# ==================================================================

SHORT = [Cycle("reset", None, 0), Cycle("write", 3, 0x1234), Cycle("write", 12, 0xEDCB),
         Cycle("read", 3, 0x1234), Cycle("read", 12, 0xEDCB)]


def log_text(first_ns, second_ns, second_word="1110110111001011"):
    edges = [edge * 1e9 for edge in pattern.edges(SHORT)]
    lines = ["clk 0.0000 0", "q 0.0000 0000000000000000"]
    lines += [f"clk {edge + offset:.4f} {level}" for edge in edges for offset, level in ((0, 1), (10, 0))]
    lines += [f"q {edges[3] + first_ns:.4f} 0001001000110100", f"q {edges[4] + second_ns:.4f} {second_word}"]
    lines.sort(key=lambda line: float(line.split()[1]))
    return "\n".join(lines + ["figure access_ns 1.0"])


def test_model_access_known_answer():
    result = model.score_model(model.read_model_log(log_text(1.5, 2.5)), SHORT)
    assert result["errors"] == 0
    assert result["access_ns"] == pytest.approx(2.5, abs=1e-9)


def test_model_access_takes_the_worst_in_either_order():
    assert model.score_model(model.read_model_log(log_text(2.5, 1.5)), SHORT)["access_ns"] == pytest.approx(2.5)
    assert model.score_model(model.read_model_log(log_text(1.5, 2.5)), SHORT)["access_ns"] == pytest.approx(2.5)


def test_unknown_output_bits_are_errors():
    # bits 0 and 1 of 0xEDCB are 1 and 1, bits 2 and 4 are 0; x on all four
    result = model.score_model(model.read_model_log(log_text(1.5, 2.5, "11101101110x1xxx")), SHORT)
    assert result["errors"] == 4
    assert result["unknown"] == 2
    assert "access_ns" not in result


def test_wrong_word_is_an_error():
    result = model.score_model(model.read_model_log(log_text(1.5, 2.5, "1110110111001010")), SHORT)
    assert result["errors"] == 1
    assert "access_ns" not in result


@pytest.mark.parametrize("text", [
    "clk 10.0 1\nq 12.0 0101",
    "clk ten 1\nq 12.0 0000000000000000",
    "clk 10.0 1\nq 12.0 00000000000000002",
    "clk 10.0 1\nfigure access_ns fast\nq 12.0 0000000000000000",
    "clk 10.0 1",
    "",
    "clk 10.0 1\nq 12.0 0000000000000000\nq 11.0 1111111111111111",
])
def test_garbled_model_logs_fail(text):
    with pytest.raises(ValueError):
        model.read_model_log(text)


# ==================================================================
# The model in Icarus
# ==================================================================

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    bench = load_bench()
    folder = tmp_path_factory.mktemp("model")
    sequence = SHORT + [Cycle("read", 3, 0x1234)]
    (folder / "model_tb.sv").write_text(bench.testbench(sequence))
    run = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model_tb.vvp"), str(folder / "model_tb.sv")]
                         + [str(path) for path in bench.MODEL_SOURCES], capture_output=True, text=True)
    assert run.returncode == 0 and not run.stderr.strip(), run.stderr
    return folder, sequence


def simulate(compiled, parameters, supply=1.2, extra=()):
    folder, _ = compiled
    arguments = ["vvp", "-n", str(folder / "model_tb.vvp"), f"+vdd={supply}", *extra]
    if parameters is not None:
        arguments.append(f"+sram_params={parameters}")
    return subprocess.run(arguments, capture_output=True, text=True, cwd=folder, timeout=60)


# The hand file's detector trips ahead of the data word line; a replica
# scale of 5 moves it behind.
@pytest.mark.parametrize("supply", [1.08, 1.32])
@pytest.mark.parametrize("replica_scale", [3.0, 5.0])
def test_model_reads_back_with_the_equations_access(compiled, tmp_path, supply, replica_scale):
    _, sequence = compiled
    values = model.read_parameters(HAND)
    values["replica_scale"] = replica_scale
    path = tmp_path / "scaled.params"
    model.write_parameters(path, values)
    run = simulate(compiled, path, supply)
    assert run.returncode == 0, run.stdout + run.stderr
    log = model.read_model_log(run.stdout)
    result = model.score_model(log, sequence)
    assert result["errors"] == 0
    assert result["reset_word"] == 0
    expected = max(model.read_access_ns(values, supply, cycle.word) for cycle in sequence if cycle.kind == "read")
    assert result["access_ns"] == pytest.approx(expected, abs=0.002)
    figures = model.read_figures(values, supply)
    for name in ("underdrive_mv", "split_mv", "read_margin_mv", "write_margin_mv"):
        assert log["figures"][name] == pytest.approx(figures[name], abs=0.01)
    assert log["figures"]["margin_failures"] == 0


def test_model_is_slower_at_low_supply(compiled):
    _, sequence = compiled
    low = model.score_model(model.read_model_log(simulate(compiled, HAND, 1.0).stdout), sequence)
    high = model.score_model(model.read_model_log(simulate(compiled, HAND, 1.3).stdout), sequence)
    assert low["access_ns"] > 1.2 * high["access_ns"]


def test_failing_write_margin_makes_unknown_reads(compiled, tmp_path):
    _, sequence = compiled
    values = model.read_parameters(HAND)
    values["flip_offset_v"] = 1.0      # the cell flips only above VDD
    path = tmp_path / "no_write.params"
    model.write_parameters(path, values)
    log = model.read_model_log(simulate(compiled, path).stdout)
    assert log["figures"]["margin_failures"] == 2
    assert log["figures"]["write_margin_mv"] < 0
    result = model.score_model(log, sequence)
    assert result["errors"] == 3 * 16
    assert result["unknown"] > 0


def test_failing_read_margin_makes_unknown_reads(compiled, tmp_path):
    _, sequence = compiled
    values = model.read_parameters(HAND)
    values["sense_offset_mv"] = -5000.0    # no split beats this offset, whatever its sign
    path = tmp_path / "no_read.params"
    model.write_parameters(path, values)
    log = model.read_model_log(simulate(compiled, path).stdout)
    assert log["figures"]["margin_failures"] == 3
    assert model.score_model(log, sequence)["errors"] == 3 * 16


def test_sense_ahead_of_the_word_line_makes_unknown_reads(compiled, tmp_path):
    _, sequence = compiled
    values = model.read_parameters(HAND)
    values["acc_rwl_k_ns"] = values["det_sae_k_ns"] = 0.01
    path = tmp_path / "early_sense.params"
    model.write_parameters(path, values)
    log = model.read_model_log(simulate(compiled, path).stdout)
    assert log["figures"]["split_mv"] == 0.0
    assert log["figures"]["margin_failures"] == 3
    assert model.score_model(log, sequence)["errors"] == 3 * 16


def test_parameter_file_without_the_replica_start_fails(compiled, tmp_path):
    path = tmp_path / "no_rwl.params"
    path.write_text("".join(line for line in HAND.read_text().splitlines(keepends=True)
                            if not line.startswith("acc_rwl_")))
    with pytest.raises(ValueError, match="gives no acc_rwl_k_ns, acc_rwl_alpha"):
        model.read_parameters(path)
    run = simulate(compiled, path)
    assert run.returncode != 0
    assert "gives no acc_rwl_k_ns" in run.stdout + run.stderr


@pytest.mark.parametrize("case", ["missing_name.params", "garbled_value.params", "no_such.params", None])
def test_model_stops_on_a_bad_parameter_file(compiled, case):
    run = simulate(compiled, None if case is None else CASES / case)
    assert run.returncode != 0
    assert "FATAL" in run.stdout + run.stderr
