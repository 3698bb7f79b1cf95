from pathlib import Path

import pytest

from dacres import DacresError
from dacres.corners import load_corners

ROOT = Path(__file__).resolve().parents[1]
LOCKED = ROOT / "signoff" / "dac10.limits.toml"
CASES = Path(__file__).resolve().parent / "cases"


def edited(tmp_path, old, new):
    text = LOCKED.read_text()
    assert old in text
    path = tmp_path / "edited.limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# LOCKED CORNERS

def test_locked_corners():
    corners = {corner.name: corner for corner in load_corners(LOCKED)}
    assert list(corners) == ["tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold"]
    assert corners["tt"].model_lines() == [
        ".lib cornerMOShv.lib mos_tt",
        ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ",
        ".temp 27",
    ]
    assert corners["ss_hot"].model_lines() == [
        ".lib cornerMOShv.lib mos_ss",
        ".lib cornerRES.lib res_wcs",
        ".lib cornerCAP.lib cap_wcs",
        ".temp 125",
    ]
    assert corners["ff_cold"].model_lines()[1:] == [
        ".lib cornerRES.lib res_bcs",
        ".lib cornerCAP.lib cap_bcs",
        ".temp -40",
    ]
    assert [corners[name].model_lines()[0] for name in ("sf_hot", "fs_cold")] == [
        ".lib cornerMOShv.lib mos_sf",
        ".lib cornerMOShv.lib mos_fs",
    ]
    assert [corner.vdd for corner in corners.values()] == [3.3, 3.0, 3.6, 3.3, 3.3]


# BAD FILES

def test_kit_not_installed():
    with pytest.raises(DacresError, match="kit 'nokit' is not installed here"):
        load_corners(CASES / "nokit.limits.toml")


def test_kit_missing_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(DacresError, match="kit ihp-sg13g2 is not installed here"):
        load_corners(LOCKED)


def test_missing_file(tmp_path):
    with pytest.raises(DacresError, match="no such limits file"):
        load_corners(tmp_path / "absent.limits.toml")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.limits.toml"
    path.write_text('kit = "ihp-sg13g2"\n[[corner]\nname = tt\n')
    with pytest.raises(DacresError, match="not valid TOML"):
        load_corners(path)


@pytest.mark.parametrize("line", ['name = "tt"\n', 'process = "tt"\n', "vdd = 3.3\n", "temp = 27\n"])
def test_corner_key_missing(tmp_path, line):
    key = line.split()[0]
    with pytest.raises(DacresError, match=f"corner 1 has no {key}"):
        load_corners(edited(tmp_path, line, ""))


@pytest.mark.parametrize("old, new, message", [
    ('process = "ss"', 'process = "xx"', "process 'xx' is not one of tt ss ff sf fs"),
    ('res = "wcs"', 'res = "typ"', "res 'typ' is not one of wcs bcs"),
    ('cap = "bcs"', 'cap = "best"', "cap 'best' is not one of wcs bcs"),
    ("vdd = 3.0", 'vdd = "3.0"', "vdd must be a number"),
    ("temp = 125", "tmp = 125", "has no temp"),
])
def test_corner_value_wrong(tmp_path, old, new, message):
    with pytest.raises(DacresError, match=message):
        load_corners(edited(tmp_path, old, new))


def test_corner_name_twice(tmp_path):
    with pytest.raises(DacresError, match="corner tt is given twice"):
        load_corners(edited(tmp_path, 'name = "ss_hot"', 'name = "tt"'))
