from pathlib import Path

import pytest

from dacres import DacresError
from dacres.design import Device, load_cells

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "design" / "cells.toml"


def edited(tmp_path, old, new):
    text = CELLS.read_text()
    assert old in text
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_design_loads():
    cells = load_cells(CELLS)
    assert cells.unit_current_ua == 7.8125
    assert cells.v_out == 1.0
    assert cells.vc_below_vdd == 1.75
    assert cells.source == Device(3.4, 1.0, 1)
    assert cells.cascode == Device(6.8, 0.4, 2)
    assert cells.switch.fingers == 8


def test_missing_file(tmp_path):
    with pytest.raises(DacresError, match="no such design file"):
        load_cells(tmp_path / "absent.toml")


def test_unreadable_file(tmp_path):
    with pytest.raises(DacresError, match="cannot read the design file"):
        load_cells(tmp_path)


def test_sizes_at_the_limits(tmp_path):
    path = edited(tmp_path, "w_um = 40.0", "w_um = 2.4")
    path.write_text(path.read_text().replace("l_um = 1.0", "l_um = 0.4", 1))
    cells = load_cells(path)
    assert cells.switch.finger_w_um == pytest.approx(0.3)
    assert cells.source.l_um == 0.4


@pytest.mark.parametrize("old, new, message", [
    ("current_ua = 7.8125", "", r"missing unit\.current_ua"),
    ("vc_below_vdd = 1.75", "", r"missing bench\.vc_below_vdd"),
    ("v_out = 1.0", "v_out = -1.0", r"bench\.v_out must be a positive number"),
    ("w_um = 3.4", 'w_um = "3.4"', r"unit\.source\.w_um must be a positive number, not '3\.4'"),
    ("l_um = 1.0", "l_um = 0.395", r"unit\.source\.l_um = 0\.395 is below the kit's minimum"),
    ("w_um = 40.0", "w_um = 2.36", r"switch has fingers of 0\.295 um, below 0\.3 um"),
    ("largest_source_ua = 400", "", r"missing switch\.largest_source_ua"),
    ("l_um = 1.0", "l_um = 1.002", "off the 0.005 um grid"),
    ("w_um = 6.8", "w_um = 6.805", r"unit\.cascode w_um / fingers = 3\.4025 um is off"),
    ("fingers = 2", "fingers = 1.5", r"unit\.cascode\.fingers must be a whole number"),
])
def test_bad_value(tmp_path, old, new, message):
    with pytest.raises(DacresError, match=message):
        load_cells(edited(tmp_path, old, new))
