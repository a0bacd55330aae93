# ------------------------------------------------------------------
# tests/test_sizing.py   sizing tables against device physics
# ------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from sizing import tables

CASES = Path(__file__).parent / "cases" / "sizing"

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = {"tt": 27, "ss": 0, "ff": 85}
LENGTHS = (0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 1.0)
VDS_POINTS = (0.6, 1.2)
VDS_LINEAR = 0.05
GATES = ("inv", "inv_x2", "nand2", "nand3", "sg13g2_inv_1", "sg13g2_nand2_1")
LOADS_FF = (2, 5, 10, 20, 50, 100)


def curves(device, corner):
    """Rows of one gm/ID table keyed by (L, VDS), sorted by VGS."""
    result = {}
    for row in tables.load(f"gmid_{device}_{corner}"):
        result.setdefault((row["L_um"], row["VDS_V"]), []).append(row)
    for rows in result.values():
        rows.sort(key=lambda row: row["VGS_V"])
    return result


def thresholds():
    return {
        (row["device"], row["corner"], row["L_um"], row["VDS_V"]): row["Vth_cc_V"]
        for row in tables.load("vth")
    }


# ==================================================================
# Completeness
# ==================================================================

@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("corner", CORNERS)
def test_gmid_table_is_complete(device, corner):
    table = curves(device, corner)
    assert sorted(table) == sorted((length, vds) for length in LENGTHS for vds in VDS_POINTS)
    for rows in table.values():
        assert len(rows) == 49
        assert rows[0]["VGS_V"] == 0 and rows[-1]["VGS_V"] == pytest.approx(1.2)


def test_summary_tables_are_complete():
    assert len(thresholds()) == len(DEVICES) * len(CORNERS) * len(LENGTHS) * 3
    assert len(tables.load("ion_ioff")) == len(DEVICES) * len(CORNERS) * len(LENGTHS)
    for corner in ("tt", "ss"):
        rows = tables.load(f"delay_{corner}")
        assert sorted((row["gate"], row["load_fF"]) for row in rows) == sorted(
            (gate, load) for gate in GATES for load in LOADS_FF
        )


# ==================================================================
# gm/ID
# ==================================================================

@pytest.mark.parametrize("corner", CORNERS)
def test_nmos_weak_inversion_slope(corner):
    # the peak of gm/ID is 1/(n Ut) with n above 1
    thermal = 8.617333e-5 * (273.15 + TEMPERATURES[corner])
    vth = thresholds()
    for (length, vds), rows in curves("sg13_lv_nmos", corner).items():
        peak = max(rows, key=lambda row: row["gm_ID_per_V"])
        assert 20 < peak["gm_ID_per_V"] < 1 / thermal
        assert peak["VGS_V"] < vth[("sg13_lv_nmos", corner, length, VDS_LINEAR)]
        if corner == "tt":
            assert 20 <= peak["gm_ID_per_V"] <= 35


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("corner", CORNERS)
def test_gmid_falls_in_strong_inversion(device, corner):
    vth = thresholds()
    for (length, vds), rows in curves(device, corner).items():
        strong = [row for row in rows if row["VGS_V"] >= vth[(device, corner, length, vds)] + 0.1]
        assert len(strong) >= 10
        for lower, upper in zip(strong, strong[1:]):
            assert upper["gm_ID_per_V"] < lower["gm_ID_per_V"]
        assert strong[-1]["gm_ID_per_V"] < 3


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("corner", CORNERS)
def test_gain_and_current_are_sane(device, corner):
    for (length, vds), rows in curves(device, corner).items():
        assert all(row["gm_gds"] > 1 for row in rows)
        currents = [row["ID_A_per_um"] for row in rows]
        assert all(upper > lower for lower, upper in zip(currents, currents[1:]))


# ==================================================================
# Threshold and currents
# ==================================================================

def test_nmos_threshold_at_tt():
    vth = thresholds()
    for length in LENGTHS:
        assert 0.2 <= vth[("sg13_lv_nmos", "tt", length, VDS_LINEAR)] <= 0.6


@pytest.mark.parametrize("device", DEVICES)
def test_threshold_falls_with_drain_voltage_and_corner(device):
    vth = thresholds()
    for length in LENGTHS:
        for corner in CORNERS:
            linear, middle, high = (vth[(device, corner, length, vds)] for vds in (VDS_LINEAR, *VDS_POINTS))
            assert linear > middle > high
        for vds in (VDS_LINEAR, *VDS_POINTS):
            assert vth[(device, "ss", length, vds)] > vth[(device, "tt", length, vds)] > vth[(device, "ff", length, vds)]


def test_pmos_on_current_below_nmos():
    rows = {(row["device"], row["corner"], row["L_um"]): row for row in tables.load("ion_ioff")}
    for corner in CORNERS:
        for length in LENGTHS:
            nmos = rows[("sg13_lv_nmos", corner, length)]
            pmos = rows[("sg13_lv_pmos", corner, length)]
            assert pmos["Ion_A_per_um"] < nmos["Ion_A_per_um"]
            for row in (nmos, pmos):
                assert row["Ion_A_per_um"] > 1e4 * row["Ioff_A_per_um"]
    nmos_tt = rows[("sg13_lv_nmos", "tt", 0.13)]["Ion_A_per_um"]
    assert 200e-6 < nmos_tt < 800e-6


@pytest.mark.parametrize("device", DEVICES)
def test_off_current_rises_with_corner(device):
    rows = {(row["corner"], row["L_um"]): row["Ioff_A_per_um"] for row in tables.load("ion_ioff") if row["device"] == device}
    for length in LENGTHS:
        assert rows[("ss", length)] < rows[("tt", length)] < rows[("ff", length)]


# ==================================================================
# Gate delay
# ==================================================================

@pytest.mark.parametrize("corner", ("tt", "ss"))
def test_delay_rises_with_load(corner):
    rows = tables.load(f"delay_{corner}")
    for gate in GATES:
        series = sorted((row for row in rows if row["gate"] == gate), key=lambda row: row["load_fF"])
        for figure in ("tpLH_ps", "tpHL_ps", "rise_ps", "fall_ps"):
            values = [row[figure] for row in series]
            assert all(value > 0 for value in values)
            assert all(upper > lower for lower, upper in zip(values, values[1:])), (gate, figure)


def test_slow_corner_is_slower():
    typical = {(row["gate"], row["load_fF"]): row for row in tables.load("delay_tt")}
    for row in tables.load("delay_ss"):
        for figure in ("tpLH_ps", "tpHL_ps"):
            assert row[figure] > typical[(row["gate"], row["load_fF"])][figure]


def test_double_inverter_halves_large_load_delay():
    for corner in ("tt", "ss"):
        rows = {(row["gate"], row["load_fF"]): row for row in tables.load(f"delay_{corner}")}
        for figure in ("tpLH_ps", "tpHL_ps"):
            ratio = rows[("inv", 100)][figure] / rows[("inv_x2", 100)][figure]
            assert 1.6 < ratio < 2.2


# ==================================================================
# Reader
# ==================================================================

def test_load_keeps_text_and_parses_numbers():
    rows = tables.load("gmid_test_nmos_tt", CASES)
    assert len(rows) == 10
    assert rows[2] == {"L_um": 0.13, "VDS_V": 0.6, "VGS_V": 0.2, "ID_A_per_um": 1e-6, "gm_ID_per_V": 20.0, "gm_gds": 20.0}
    row = tables.load("vth")[0]
    assert isinstance(row["device"], str) and isinstance(row["Vth_cc_V"], float)


def test_lookup_interpolates_between_two_rows():
    # halfway from 20 /V (1 uA) to 10 /V (4 uA) is the geometric mean
    value = tables.lookup_gmid("test_nmos", "tt", 0.13, 15, folder=CASES)
    assert value == pytest.approx(2e-6, rel=1e-9)
    value = tables.lookup_gmid("test_nmos", "tt", 0.13, 15, vds=1.2, folder=CASES)
    assert value == pytest.approx(4e-6, rel=1e-9)
    value = tables.lookup_gmid("test_nmos", "tt", 0.13, 7.5, folder=CASES)
    assert value == pytest.approx(math.sqrt(4e-6 * 1e-5), rel=1e-9)


def test_lookup_ends_and_range():
    assert tables.lookup_gmid("test_nmos", "tt", 0.13, 25, folder=CASES) == pytest.approx(1e-8)
    assert tables.lookup_gmid("test_nmos", "tt", 0.13, 5, folder=CASES) == pytest.approx(1e-5)
    for gm_id in (26, 4):
        with pytest.raises(tables.TableError, match="outside"):
            tables.lookup_gmid("test_nmos", "tt", 0.13, gm_id, folder=CASES)
    with pytest.raises(tables.TableError, match="no curve"):
        tables.lookup_gmid("test_nmos", "tt", 0.18, 10, folder=CASES)


def test_lookup_on_committed_table_returns_its_row():
    rows = curves("sg13_lv_nmos", "tt")[(0.13, 0.6)]
    row = next(row for row in rows if row["VGS_V"] == pytest.approx(0.6))
    value = tables.lookup_gmid("sg13_lv_nmos", "tt", 0.13, row["gm_ID_per_V"])
    assert value == pytest.approx(row["ID_A_per_um"], rel=1e-9)


def test_missing_table_raises():
    with pytest.raises(FileNotFoundError, match="gmid_nokit_nmos_tt"):
        tables.load("gmid_nokit_nmos_tt")
    with pytest.raises(FileNotFoundError):
        tables.lookup_gmid("nokit_nmos", "tt", 0.13, 10)


@pytest.mark.parametrize("name, message", [
    ("garbled_number", "not a number"),
    ("garbled_row", "fields"),
    ("no_generator", "generator"),
    ("no_rows", "no column names or no rows"),
])
def test_garbled_table_raises(name, message):
    with pytest.raises(tables.TableError, match=message):
        tables.load(name, CASES)
