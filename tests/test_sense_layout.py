# ------------------------------------------------------------------
# tests/test_sense_layout.py   sense-amplifier footprint on the column pitch
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout import array16x16, sense_amp  # noqa: E402


@pytest.fixture(scope="module")
def cell():
    return sense_amp.build()


def test_width_within_two_columns(cell):
    width, _ = sense_amp.size(cell)
    assert width <= 2 * array16x16.PITCH_X + 1e-6


def test_bitline_pins_on_top_edge(cell):
    (_, _), (_, top) = cell.bounding_box()
    labels = {label.text: label.origin[1] for label in cell.labels}
    for name in sense_amp.TOP_PORTS:
        assert top - labels[name] < 0.5, f"{name} label {top - labels[name]:.2f} um below the top"


def test_every_port_labelled(cell):
    assert {label.text for label in cell.labels} == set(sense_amp.PORTS)


def test_script_prints_size_against_pitch(tmp_path):
    target = tmp_path / "sense_amp.gds"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "sense_amp.py"), str(target)],
                            capture_output=True, text=True, check=True)
    assert target.is_file()
    assert "column pitches" in result.stdout
