import argparse
from pathlib import Path

import pytest

from dacres import DacresError
from dacres.gmid import save_table
from dacres.sizer.settings import load_inputs, load_limits, load_settings

from test_gmid import synthetic_table
from sizer_helpers import CASES, LIMITS, SETTINGS, _put, inputs, settings_file, table


# SETTINGS

def test_settings_are_read():
    settings = load_settings(SETTINGS)
    assert (settings.bits, settings.k_table, settings.confidence) == (10, (13, 16), 4.0)
    plan = settings.plan
    assert (plan.draws, plan.screen_draws, plan.seed, plan.required) == (400, 200, 7, 0.85)
    assert (plan.comparator.noise_lsb, plan.comparator.search_votes) == (0.05, 9)
    assert (plan.comparator.votes, plan.comparator.needed) == (23, 21)
    assert settings.levels == 1024
    assert settings.search.unit_lsb == (4, 8)
    lengths = settings.search.lengths()
    assert lengths[0] == 0.5 and lengths[-1] == 2.0 and len(lengths) == 12
    assert all(abs(value / 0.005 - round(value / 0.005)) < 1e-6 for value in lengths)
    devices_ = settings.devices
    assert (devices_.cascode_fingers, devices_.rout_mohm, devices_.bodies) == ((1, 2), 2.0, ("source", "vdd"))
    assert (devices_.reference_cells, devices_.filter_khz, devices_.noise_share) == ((4, 128), (100.0, 300.0), 0.9)
    assert (devices_.source_vsd, devices_.v_out, devices_.confidence) == (1.0, 1.0, 4.0)


def _drop(key):
    return lambda data: data.pop(key)


@pytest.mark.parametrize("change, message", [
    (_drop("eps_sys"), "the file has no eps_sys"),
    (_put("lambda", 4), "unknown keys lambda"),
    (_put("search", "unit_lsb", [8, 12]), "unit_lsb = 12 is not a power of two"),
    (_put("search", "fingers", [2]), "fingers = 2 is even"),
    (_put("search", "l_um", [2.0, 0.5]), "l_um must rise"),
    (_put("search", "l_um", [0.5]), "l_um must be a list of 2 numbers"),
    (_put("criterion", "loose"), "criterion must be one of binding, thesis"),
    (_put("confidence", -4), "confidence = -4 must be above 0"),
    (_put("k", 14), "unknown keys k"),
    (_put("k_table", [13.5, 15]), "k_table must be a whole number"),
    (_drop("selfcal"), "the file has no selfcal"),
    (_put("selfcal", "search_votes", 4), "selfcal.search_votes = 4 is even"),
    (_put("selfcal", "noise_lsb", -0.05), "selfcal.noise_lsb = -0.05 must be at least 0"),
    (_put("selfcal", "gap_error_rate", 0), "selfcal.gap_error_rate = 0 must be above 0"),
    (_put("selfcal", "gap_resolution_lsb", 0.001), "no gap test of at most 99 votes"),
    (_put("linearity", "yield", "99%"), "linearity.yield must be a number"),
    (_put("linearity", "yield", 1.01), "linearity.yield = 1.01 must be at most 1"),
    (_put("linearity", "screen_draws", 500), "linearity.screen_draws = 500 must be at most 400"),
    (_put("linearity", "draws", 10.5), "linearity.draws must be a whole number"),
    (_drop("linearity"), "the file has no linearity"),
    (_put("eps_sys", "0.5%"), "eps_sys must be a number"),
    (_put("source", None), "source is not a table"),
    (_put("k_table", [16, 11]), "k_table must not fall"),
    (_drop("cascode"), "the file has no cascode"),
    (_put("cascode", "fingers", [2, 1]), "cascode.fingers must rise"),
    (_put("cascode", "rout_mohm", 0), "cascode.rout_mohm = 0 must be above 0"),
    (_put("switch", "bodies", ["source", "source"]), "switch.bodies must be a list of source and vdd"),
    (_put("switch", "bodies", ["well"]), "switch.bodies must be a list of source and vdd"),
    (_put("switch", "finger_ua", "50 uA"), "switch.finger_ua must be a number"),
    (_put("bias", "reference_cells", [64, 4]), "bias.reference_cells must not fall"),
    (_put("bias", "filter_khz", 100), "bias.filter_khz must be a list of numbers"),
    (_put("bias", "filter_khz", [0]), "bias.filter_khz = 0 must be above 0"),
    (_put("margins", "noise", 1.1), "margins.noise = 1.1 must be at most 1"),
    (_put("margins", "colour", 1), "margins has unknown keys colour"),
])
def test_garbled_settings_fail(tmp_path, change, message):
    with pytest.raises(DacresError, match=message):
        load_settings(settings_file(tmp_path, change))


def test_missing_or_broken_settings_file_fails(tmp_path):
    with pytest.raises(DacresError, match="no such settings file"):
        load_settings(tmp_path / "none.yaml")
    broken = tmp_path / "broken.yaml"
    broken.write_text("bits: [10,\n")
    with pytest.raises(DacresError, match="not valid YAML"):
        load_settings(broken)
    broken.write_text("- 10\n- 11\n")
    with pytest.raises(DacresError, match="holds no table of settings"):
        load_settings(broken)


# LIMITS

def test_limits_are_read():
    limits = load_limits(LIMITS)
    assert [corner.name for corner in limits.corners] == ["tt", "ss_hot"]
    assert limits.redundancy_min_lsb == 0 and limits.full_scale_ma == (0.9, 1.1)
    assert (limits.rows.rout_mohm, limits.rows.noise_pa, limits.rows.full_scale_ma) == (1.0, 30.0, (0.9, 1.1))


def test_kit_that_is_not_here_fails():
    with pytest.raises(DacresError, match="kit 'nokit' is not installed here"):
        load_limits(CASES / "nokit.limits.toml")


def test_limits_without_a_row_or_file_fail(tmp_path):
    with pytest.raises(DacresError, match="no such limits file"):
        load_limits(tmp_path / "none.toml")
    text = LIMITS.read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text.replace('figure = "mc.redundancy_lsb"', 'figure = "mc.other"'))
    with pytest.raises(DacresError, match="no \\[\\[spec\\]\\] row of figure mc.redundancy_lsb"):
        load_limits(path)
    path.write_text(text.replace("min = 0.9\n", ""))
    with pytest.raises(DacresError, match="fullscale.ifs has no number min"):
        load_limits(path)
    path.write_text(text.replace('figure = "noise.in_1mhz"', 'figure = "noise.other"'))
    with pytest.raises(DacresError, match="no \\[\\[spec\\]\\] row of figure noise.in_1mhz"):
        load_limits(path)
    path.write_text(text.replace("min = 1\n", "min = \"1 MOhm\"\n"))
    with pytest.raises(DacresError, match="rout.rout_dc has no number min"):
        load_limits(path)
    path.write_text(text.replace("vdd = 3.0", "vdd = \"3.0 V\""))
    with pytest.raises(DacresError, match="vdd must be a number"):
        load_limits(path)


def test_inputs_are_read(inputs):
    settings, limits, lookups, model = load_inputs(inputs)
    assert [lookup.corner for lookup in lookups] == ["tt", "ss_hot"]
    assert model.device == "sg13_hv_pmos"


def test_missing_or_garbled_table_or_fit_fails(inputs, tmp_path):
    table_path = Path(inputs.tables) / "sg13_hv_pmos.npz"
    table_path.write_bytes(b"not an archive")
    with pytest.raises(DacresError, match="sg13_hv_pmos.npz"):
        load_inputs(inputs)
    table_path.unlink()
    with pytest.raises(DacresError, match="sg13_hv_pmos.npz"):
        load_inputs(inputs)

    good = argparse.Namespace(**vars(inputs))
    good.tables = str(tmp_path / "other")
    Path(good.tables).mkdir()
    save_table(synthetic_table(corners=("tt", "ss_hot"), temps=(27.0, 125.0)), Path(good.tables) / "sg13_hv_pmos.npz")
    Path(good.mismatch).write_text("{")
    with pytest.raises(DacresError, match="cannot read the mismatch fit"):
        load_inputs(good)
    Path(good.mismatch).unlink()
    with pytest.raises(DacresError, match="no such file"):
        load_inputs(good)


def test_table_without_a_corner_of_the_limits_fails(inputs, tmp_path):
    save_table(synthetic_table(), Path(inputs.tables) / "sg13_hv_pmos.npz")
    with pytest.raises(DacresError, match="ss_hot"):
        load_inputs(inputs)


def test_full_scale_outside_its_row_fails(inputs, tmp_path):
    inputs.settings = str(settings_file(tmp_path, _put("full_scale_ma", 1.2)))
    with pytest.raises(DacresError, match="outside the fullscale row"):
        load_inputs(inputs)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('figure = "mc.linearity_pass"', 'figure = "mc.linearity"'),
     "no \\[\\[spec\\]\\] row of figure mc.linearity_pass"),
    (lambda text: text.replace('corners = ["tt", "ss_hot"]', 'corners = ["tt", "slow_hot"]'),
     "names corners"),
    (lambda text: text.replace('figure = "mc.inl_lsb"\nmax = 0.5', 'figure = "mc.inl_lsb"\nmax = "half"'),
     "the row of mc.inl_lsb has no number max"),
])
def test_limits_without_the_linearity_rows_fail(tmp_path, edit, message):
    path = tmp_path / "limits.toml"
    path.write_text(edit(LIMITS.read_text()))
    with pytest.raises(DacresError, match=message):
        load_limits(path)


def test_linearity_rows_of_the_limits_are_read():
    limits = load_limits(LIMITS)
    assert (limits.inl_max_lsb, limits.dnl_max_lsb, limits.linearity_corners) == (0.5, 0.5, (0, 1))
