import argparse
import dataclasses
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
import yaml

from dacres import DacresError, cli, devices, selfcal, sizer
from dacres.corners import Corner
from dacres.gmid import Lookup, save_table
from dacres.plots import confidence_plot, devices_plot
from dacres.sizer import (
    Criterion, Design, Least, Ratios, Source, Unit, build_ratios, check_design, confidences, criterion_table,
    gm_id_at, largest, least_confidence, load_design, load_limits, load_settings, search, shrink_steps, thesis_ratios,
    unit_cell, write_design,
)
from dacres.spice import Run, deck_template, run_all
from test_devices import fake_sized
from test_gmid import U_T, synthetic_table
from test_mismatch import design_file

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
SETTINGS = CASES / "sizer.yaml"
LIMITS = CASES / "sizer.limits.toml"
BINDING = Criterion(confidence=4.0, allowance=0.0, eps_sys=0.005, subunit_error=0.01, first=1)


def settings_file(tmp_path, change):
    data = yaml.safe_load(SETTINGS.read_text())
    change(data)
    path = tmp_path / "settings.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def unit(sigma, l_um=1.0, u_lsb=8, fingers=1):
    sigmas = tuple(sigma) if isinstance(sigma, (tuple, list)) else (sigma,)
    return Unit(u_lsb, 1e-3 * u_lsb / 1024, fingers, 5.0, l_um, (6.0,) * len(sigmas), (0.2,) * len(sigmas), sigmas)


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


def _put(*path_and_value):
    *path, value = path_and_value

    def change(data):
        target = data
        for key in path[:-1]:
            target = target[key]
        target[path[-1]] = value
    return change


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


# TABLE AND FIT

@pytest.fixture(scope="module")
def table():
    return synthetic_table(corners=("tt", "ss_hot"), temps=(27.0, 125.0))


def input_files(folder, table):
    (folder / "tables").mkdir()
    save_table(table, folder / "tables" / "sg13_hv_pmos.npz")
    fit = design_file(folder)
    return argparse.Namespace(settings=str(SETTINGS), limits=str(LIMITS), tables=str(folder / "tables"),
                              mismatch=str(fit), out=str(folder / "design"), plots=str(folder / "plots"), jobs=2)


@pytest.fixture
def inputs(tmp_path, table):
    return input_files(tmp_path, table)


@pytest.fixture(scope="module")
def sized(tmp_path_factory, table):
    """One sizing from the synthetic table and fit, with every stack 0.2% off."""
    settings, limits, lookups, model = sizer.load_inputs(input_files(tmp_path_factory.mktemp("sized"), table))
    simulate, calls = fake_stacks()
    ledger = sizer.Ledger()
    results, criterion = sizer.size(settings, limits, lookups, model, simulate, fake_weights()[0], progress=lambda line: None,
                                    ledger=ledger)
    return settings, limits, results, criterion, calls, ledger


def test_inputs_are_read(inputs):
    settings, limits, lookups, model = sizer.load_inputs(inputs)
    assert [lookup.corner for lookup in lookups] == ["tt", "ss_hot"]
    assert model.device == "sg13_hv_pmos"


def test_missing_or_garbled_table_or_fit_fails(inputs, tmp_path):
    table_path = Path(inputs.tables) / "sg13_hv_pmos.npz"
    table_path.write_bytes(b"not an archive")
    with pytest.raises(DacresError, match="sg13_hv_pmos.npz"):
        sizer.load_inputs(inputs)
    table_path.unlink()
    with pytest.raises(DacresError, match="sg13_hv_pmos.npz"):
        sizer.load_inputs(inputs)

    good = argparse.Namespace(**vars(inputs))
    good.tables = str(tmp_path / "other")
    Path(good.tables).mkdir()
    save_table(synthetic_table(corners=("tt", "ss_hot"), temps=(27.0, 125.0)), Path(good.tables) / "sg13_hv_pmos.npz")
    Path(good.mismatch).write_text("{")
    with pytest.raises(DacresError, match="cannot read the mismatch fit"):
        sizer.load_inputs(good)
    Path(good.mismatch).unlink()
    with pytest.raises(DacresError, match="no such file"):
        sizer.load_inputs(good)


def test_table_without_a_corner_of_the_limits_fails(inputs, tmp_path):
    save_table(synthetic_table(), Path(inputs.tables) / "sg13_hv_pmos.npz")
    with pytest.raises(DacresError, match="ss_hot"):
        sizer.load_inputs(inputs)


def test_full_scale_outside_its_row_fails(inputs, tmp_path):
    inputs.settings = str(settings_file(tmp_path, _put("full_scale_ma", 1.2)))
    with pytest.raises(DacresError, match="outside the fullscale row"):
        sizer.load_inputs(inputs)


# UNIT CELL

def test_gm_id_at_against_the_closed_form(table):
    # the synthetic table: ID/W = I_spec x^2 (1 + 0.05 VDS / L), I_spec = 2 n U_T^2 2e-4 / L (1 + 0.02 W),
    # gm/ID = (1 - exp(-x)) / (n U_T x); L = 1.4 um lies between grid lines
    lookup = Lookup(table, "tt", finger_w_um=5.0)
    n = 1.3
    for l_um in (1.0, 1.4):
        current, w_um, vds = 31.25e-6, 5.0, 1.0
        spec = 2 * n * U_T ** 2 * 2e-4 / l_um * (1 + 0.02 * 5.0)
        x = math.sqrt(current / w_um / spec / (1 + 0.05 * vds / l_um))
        expected = (1 - math.exp(-x)) / (n * U_T * x)
        assert gm_id_at(lookup, l_um, vds, current, w_um) == pytest.approx(expected, rel=5e-3)


def test_gm_id_at_a_width_out_of_reach_fails(table):
    lookup = Lookup(table, "tt", finger_w_um=5.0)
    with pytest.raises(DacresError, match="needs a width the table does not reach"):
        gm_id_at(lookup, 1.0, 1.0, 1e-2, 5.0)


def test_unit_cell_just_past_the_saturation_margin_is_refused(inputs):
    settings, limits, lookups, model = sizer.load_inputs(inputs)
    found = unit_cell(lookups, model, settings, 8, 1, 1.0)
    assert isinstance(found, Unit)
    worst = max(found.vdsat)
    for margin, usable in ((settings.source_vsd - worst - 1e-4, True), (settings.source_vsd - worst + 1e-4, False)):
        changed = dataclasses.replace(settings, saturation_margin=margin)
        result = unit_cell(lookups, model, changed, 8, 1, 1.0)
        assert isinstance(result, Unit) is usable
        if not usable:
            assert "VDSsat" in result


# SOURCES AND THE CRITERION

def test_source_is_cells_or_a_stack():
    assert Source(cells=3).alpha(8) == 24 and Source(stack=4).alpha(8) == 2
    assert Source(stack=4).spread(0.02) == pytest.approx(0.01)
    for bad in ({}, {"cells": 1, "stack": 2}, {"stack": 1}, {"cells": -1}):
        with pytest.raises(DacresError, match="whole cells or a stack"):
            Source(**bad)


def test_first_three_ratios_against_a_hand_calculation():
    # u = 8 LSB, sigma_u = 2%, lambda = 4, eps_sys = 0.5%, a stack's error budget 1%; source 0 a stack of 20
    # (0.4 LSB, variance (0.4 * 0.02 / sqrt(20))^2 = 3.2e-6).
    # j = 1, a stack of n: mean = 0.4 - 1.005 a - 0.01 (0.4 + a) = 0.396 - 1.015 a,
    #   variance 3.2e-6 + a^2 4e-4 / n. n = 21: a = 0.380952, mean 0.009333, sigma 0.0024422, 3.822 < 4;
    #   n = 22: a = 0.363636, mean 0.026909, sigma 0.0023673, 11.37.
    # j = 2: mean = 0.763636 - 1.015 a - 0.0076364 = 0.756 - 1.015 a, variance 5.6042e-6 + a^2 4e-4 / n.
    #   n = 11: a = 0.727273, mean 0.017818, sigma 0.0049838, 3.575 < 4; n = 12: a = 0.666667, mean 0.079333,
    #   sigma 0.0045188, 17.56.
    sources = [Source(stack=20)]
    for expected in (22, 12):
        sources.append(largest(sources, 8, 0.02, BINDING, 32))
        assert sources[-1] == Source(stack=expected)
    assert confidences(sources[:1] + [Source(stack=21)], 8, [0.02], BINDING)[0, -1] == pytest.approx(3.822, abs=1e-3)
    assert confidences(sources[:2], 8, [0.02], BINDING)[0, -1] == pytest.approx(11.37, abs=1e-2)
    assert confidences(sources[:2] + [Source(stack=11)], 8, [0.02], BINDING)[0, -1] == pytest.approx(3.575, abs=1e-3)
    assert confidences(sources, 8, [0.02], BINDING)[0, -1] == pytest.approx(17.56, abs=1e-2)


def test_whole_cells_are_taken_by_bisection_and_capped():
    # sum before 12.4 LSB, sigma_u 1%: one cell leaves 12.4 - 8.04 - 0.124 = 4.24 LSB for 4 sigma,
    # and no more than one cell fits in 12.4 LSB
    sources = [Source(stack=2), Source(cells=1)]
    before = sum(source.alpha(8) for source in sources) + 0.0
    assert before == 12.0
    assert largest(sources, 8, 0.01, BINDING, 32) == Source(cells=1)
    assert largest(sources, 8, 0.01, BINDING, 32, cells_cap=0) is None


def test_thesis_ratios_against_table_4_5():
    rows = [line.split(",") for line in (FIXTURES / "thesis_table_4_5.csv").read_text().splitlines()
            if line and not line.startswith("#")][1:]
    printed = [float(alpha) for _, alpha in rows]
    alphas = thesis_ratios(16, 0.075, 4.0)
    # the table cuts the fifth decimal off
    for value, table_value in zip(alphas, printed):
        assert 0 <= value - table_value < 1e-4
    # equation 4.15 for j = 0: 1 - a = 0.3 sqrt(a), so sqrt(a) = (-0.3 + sqrt(0.09 + 4)) / 2
    assert alphas[0] == pytest.approx(((-0.3 + math.sqrt(4.09)) / 2) ** 2, rel=1e-12)
    assert alphas[0] == pytest.approx(0.741644, abs=1e-6)


def test_thesis_criterion_holds_equation_4_15_at_lambda():
    thesis = Criterion(confidence=4.0, allowance=1.0, eps_sys=0.0, subunit_error=0.0, first=0)
    alphas = thesis_ratios(16, 0.075, 4.0)
    variances = [[0.075 ** 2 * alpha for alpha in alphas]]
    table = criterion_table(alphas, variances, numpy.zeros(16), thesis)
    assert table.shape == (1, 16)
    assert numpy.allclose(table, 4.0, rtol=1e-9)


def test_thesis_criterion_builds_ratios_that_bind_source_0_too():
    thesis = Criterion(confidence=4.0, allowance=1.0, eps_sys=0.0, subunit_error=0.0, first=0)
    settings = load_settings(SETTINGS)
    built = {k: build_ratios(k, 1, 0.075, thesis, settings) for k in range(10, 15)}
    ratios = next(ratios for ratios in built.values() if isinstance(ratios, Ratios))
    # source 0 is the largest that meets 1 - alpha_0 >= 4 sigma_0: one cell (1 LSB) leaves 0, a stack of
    # two (0.5 LSB, sigma 0.5 * 0.075 / sqrt(2) = 0.0265 LSB) leaves 0.5 LSB
    assert ratios.sources[0] == Source(stack=2)
    table = confidences(ratios.sources, 1, [0.075], thesis)
    assert table.shape[1] == len(ratios.sources)
    assert least_confidence(table, 0).value >= 4.0
    assert 1023 < ratios.total_lsb <= 1024


def test_thesis_option_of_the_settings(tmp_path):
    settings = load_settings(settings_file(tmp_path, _put("criterion", "thesis")))
    criterion = Criterion.of(settings, load_limits(LIMITS))
    assert (criterion.allowance, criterion.first) == (1.0, 0)
    assert Criterion.of(load_settings(SETTINGS), load_limits(LIMITS)).allowance == 0.0


def test_least_confidence_over_sources_and_corners_in_both_orders():
    table = numpy.array([[5.0, 4.2, 6.0], [4.9, 7.0, 4.1]])
    assert least_confidence(table, 1) == Least(4.1, 1, 3)
    assert least_confidence(table[::-1, ::-1], 1) == Least(4.1, 0, 1)
    assert least_confidence(table[:, :2], 1) == Least(4.2, 0, 2)
    assert least_confidence(table[::-1, :2], 1) == Least(4.2, 1, 2)


@pytest.mark.parametrize("table", [numpy.zeros((2, 0)), numpy.array([[4.5, math.nan]])])
def test_least_confidence_of_nothing_or_not_a_number_fails(table):
    with pytest.raises(DacresError, match="empty or holds a value that is not finite"):
        least_confidence(table, 1)


def _design(sigma, k=6):
    # 1.0, 0.889, 1.6, 2.667, 4 and 8 LSB: each at most the sum of those before it
    sources = (Source(stack=8), Source(stack=9), Source(stack=5), Source(stack=3), Source(stack=2), Source(cells=1))
    ratios = Ratios(sources[:k], 8, sum(source.alpha(8) for source in sources[:k]))
    return Design(k, ratios, unit(sigma), None)


def test_design_just_below_lambda_is_refused_and_just_above_accepted():
    errors = [{8: 0.0, 9: 0.0, 5: 0.0, 3: 0.0, 2: 0.0}] * 2
    base = _design((0.02, 0.015))
    least = least_confidence(confidences(base.ratios.sources, 8, base.unit.sigma, BINDING,
                                         numpy.zeros(6)), 1).value
    # every spread scales with sigma_u, so the confidence falls as 1/sigma_u
    for factor, accepted in ((1 - 1e-6, True), (1 + 1e-6, False)):
        sigma = tuple(value * least / 4.0 * factor for value in (0.02, 0.015))
        design = _design(sigma)
        if accepted:
            checked = check_design(design, errors, BINDING, alike(errors))
            assert 4.0 <= checked.least.value < 4.0 + 1e-4
        else:
            with pytest.raises(DacresError, match="below 4"):
                check_design(design, errors, BINDING, alike(errors))


def test_stack_error_just_past_its_budget_is_refused():
    design = _design((0.001, 0.001))
    for error, accepted in ((0.0099999, True), (0.0100001, False)):
        errors = [{8: 0.0, 9: 0.0, 5: 0.0, 3: 0.0, 2: 0.0}, {8: 0.0, 9: 0.0, 5: -error, 3: 0.0, 2: 0.0}]
        if accepted:
            checked = check_design(design, errors, BINDING, alike(errors))
            # delta_j sums the stacks i <= j at the worst corner: source 2 (1.6 LSB) is the only one in error
            assert checked.deltas[2] == pytest.approx(error * 1.6)
            assert checked.deltas[1] == 0.0
        else:
            with pytest.raises(DacresError, match="past the budget of 1%"):
                check_design(design, errors, BINDING, alike(errors))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_stack_error_and_delta_take_the_greatest_in_both_orders(order):
    corners = [{8: 0.002, 9: -0.004, 5: 0.001, 3: 0.0, 2: 0.0}, {8: -0.001, 9: 0.001, 5: -0.009, 3: 0.003, 2: 0.0}]
    errors = corners[::order]
    assert sizer.worst_error(errors) == 0.009
    sources = _design(0.01).ratios.sources
    deltas = sizer.measured_deltas(sources, 8, errors)
    # corner one sums 0.002 + 0.0035556 = 0.0055556 LSB after source 1, corner two 0.001 + 0.000889 = 0.001889;
    # after source 2 corner two leads: 0.001889 + 0.0144 = 0.016289 against 0.0055556 + 0.0016 = 0.0071556
    assert deltas[1] == pytest.approx(0.002 + 0.004 * 8 / 9)
    assert deltas[2] == pytest.approx(0.001 + 0.001 * 8 / 9 + 0.009 * 1.6)
    assert deltas[5] == deltas[4]


@pytest.mark.parametrize("order", [1, -1])
def test_ratios_are_built_at_the_greatest_spread_over_corners_in_both_orders(order):
    settings = load_settings(SETTINGS)
    design = search(15, settings, BINDING, {(8, 1): [unit((0.02, 0.026)[::order])]})
    assert isinstance(design, Design)
    assert design.ratios == build_ratios(15, 8, 0.026, BINDING, settings)
    assert design.ratios != build_ratios(15, 8, 0.02, BINDING, settings)
    table = confidences(design.ratios.sources, 8, design.unit.sigma, BINDING)
    assert least_confidence(table, 1).corner == (1 if order == 1 else 0)


def test_shrink_walks_down_to_the_last_length_that_holds_lambda():
    ratios = _design(0.01).ratios
    sigmas = [0.2, 0.06, 0.04, 0.03, 0.02, 0.01]     # shorter lengths spread more
    units = [unit((sigma, sigma * 0.9), l_um=0.5 + index) for index, sigma in enumerate(sigmas)]
    holds = [least_confidence(confidences(ratios.sources, 8, item.sigma, BINDING), 1).value >= 4.0 for item in units]
    assert holds[-1] and not holds[0]
    last_failing = max(index for index, good in enumerate(holds) if not good)
    steps = list(shrink_steps(ratios, units, len(units) - 1, BINDING))
    assert [index for index, _ in steps] == list(range(len(units) - 1, last_failing, -1))
    assert all(least.value >= 4.0 for _, least in steps)
    units[last_failing + 1] = "not usable"
    assert list(shrink_steps(ratios, units, len(units) - 1, BINDING))[-1][0] == last_failing + 2


@pytest.mark.parametrize("order", [1, -1])
def test_search_takes_the_least_gate_area_in_both_orders(order):
    settings = load_settings(SETTINGS)
    lengths = settings.search.lengths()
    small = [unit((0.02 / l_um,), l_um=l_um) for l_um in lengths]
    large = [unit((0.02 / l_um,), l_um=l_um, fingers=3) for l_um in lengths]
    trials = dict([((8, 1), small), ((8, 3), large)][::order])
    design = search(14, settings, BINDING, trials)
    assert isinstance(design, Design)
    assert design.unit.fingers == 1
    assert least_confidence(confidences(design.ratios.sources, 8, design.unit.sigma, BINDING), 1).value >= 4.0


@pytest.mark.parametrize("factor, inside", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_sum_of_the_sources_just_inside_and_past_the_fullscale_row(factor, inside):
    settings = dataclasses.replace(load_settings(SETTINGS), full_scale_ma=1.0)
    limits = load_limits(LIMITS)
    low = Ratios((Source(cells=1),), 8, 1024 * 0.9 * factor)
    assert (sizer.full_scale_problem(low, settings, limits) is None) == inside
    high = dataclasses.replace(settings, full_scale_ma=1.1 / factor)
    message = sizer.full_scale_problem(Ratios((Source(cells=1),), 8, 1024.0), high, limits)
    assert (message is None) == inside
    if not inside:
        assert "outside the fullscale row, 0.9 to 1.1 mA" in message


def test_build_ratios_reaches_the_full_scale_or_says_why():
    settings = load_settings(SETTINGS)
    ratios = build_ratios(14, 8, 0.02, BINDING, settings)
    assert isinstance(ratios, Ratios) and len(ratios.sources) == 14
    assert 1024 - 8 < ratios.total_lsb <= 1024
    assert sum(ratios.alphas(1024)) == pytest.approx(1024)
    assert least_confidence(confidences(ratios.sources, 8, [0.02], BINDING), 1).value >= 4.0
    short = build_ratios(9, 8, 0.02, BINDING, settings)
    assert isinstance(short, str) and "9 sources reach at most" in short


# SIZING FROM TABLES

def fake_stacks(error=0.002):
    calls = []

    def simulate(designs, places):
        calls.append(([design.unit for design in designs], tuple(places)))
        return [[{source.stack: error for source in design.ratios.sources if source.stack}] * len(places)
                for design in designs]
    return simulate, calls


def fake_stack_errors(designs, corners, *rest, **keywords):
    return fake_stacks()[0](designs, range(len(corners)))


def fake_weights(factor=1.05):
    """The sizer's weigher: every stack's factor, in the shape of fake_stacks' errors."""
    return fake_stacks(factor)


def fake_stack_weights(designs, corners, *rest, **keywords):
    """Devices of every stack whose gate weights rise linearly from VDD to the drain."""
    def stack(count):
        return [sizer.StackDevice(20.0 * stage / (count * (count + 1)), 1 / count, 0.97, 0.96, 1.6)
                for stage in range(1, count + 1)]
    return [[{1: [sizer.StackDevice(10.0, 1.0, 0.97, 0.96, 1.6)],
              **{source.stack: stack(source.stack) for source in design.ratios.sources if source.stack}}] * len(corners)
            for design in designs]


def alike(errors, factor=1.0):
    """Factors of every stack of errors at each corner."""
    return [{count: factor for count in by_stack} for by_stack in errors]


def test_size_from_a_table_and_a_fit(sized, tmp_path):
    settings, limits, results, criterion, calls, ledger = sized
    assert sorted(results) == [13, 14, 15, 16]
    assert sizer.chosen_k(results) == 15
    assert "no design holds 85% linearity yield" in results[14]
    chosen = results[15]
    assert isinstance(chosen, sizer.Checked), chosen
    assert chosen.least.value >= 4.0
    # stacks are simulated one candidate at a time once its screen holds, each unit cell and corner once
    assert calls and all(len(units) == 1 for units, _ in calls)
    simulated = [(sizer.geometry(unit), place) for units, places in calls for unit in units for place in places]
    assert len(simulated) == len(set(simulated))
    simulated = [sizer.geometry(unit) for units, _ in calls for unit in units]
    assert sizer.geometry(chosen.design.unit) in simulated
    screens = [row for row in ledger.yields if row[0] == "screen"]
    assert len(set(simulated)) <= sum(row[2] >= row[4] for row in screens)
    assert ledger.costs["screens"].runs == len(screens) > 0
    assert ledger.costs["full judgements"].runs == sum(row[0] == "full judgement" for row in ledger.yields) > 0
    assert ledger.costs["unit cells"].runs > 0 and ledger.costs["devices"].runs == 0
    assert all(found.linearity_yield >= 0.85 for found in chosen.linearity.values())

    sized_ = fake_sized(chosen.design, ["tt", "ss_hot"])
    record = sizer.design_record(chosen, settings, limits, criterion, {"settings": "tests"}, sized_)
    path = tmp_path / "dac10.json"
    write_design(record, path)
    assert load_design(path) == record
    assert record["s_ref_pct"] == {"tt": 0.4, "ss_hot": 0.4}
    for source in record["sources"]:
        for place, name in enumerate(("tt", "ss_hot")):
            sigma_u = chosen.design.unit.sigma[place]
            count = source["stack"] or source["cells"]
            # the fake weight runs give every stack a factor of 1.05; whole cells take none
            factor = 1.05 if source["stack"] else 1.0
            assert source["spread_factor"][name] == factor
            assert source["sigma_pct"][name] == pytest.approx(factor * sigma_u / math.sqrt(count) * 100, rel=1e-5)
            # fake_sized: cell spread 2%, cascode share 0.01%; a stack's cascode is the stack's alone
            own = (math.hypot(source["sigma_pct"][name], 0.01 / math.sqrt(count)) if source["stack"] else
                   0.02 / math.sqrt(count) * 100)
            assert source["sigma_pred_pct"][name] == pytest.approx(math.hypot(own, 0.4), rel=1e-5)
    assert record["bias"]["reference_cells"] == 32 and record["switch"]["body"] == "vdd"
    assert set(record["predictions"]) == {"tt", "ss_hot"}
    assert sum(source["alpha_lsb"] for source in record["sources"]) == pytest.approx(1024, rel=1e-5)
    least = min(min(source["confidence"].values()) for source in record["sources"] if source["confidence"])
    assert least == pytest.approx(record["least_confidence"]["value"], rel=1e-5)
    assert confidence_plot(record, 4.0, tmp_path / "confidence.png").stat().st_size > 0


def test_unit_cell_whose_stacks_miss_the_budget_is_left_out(inputs):
    settings, limits, lookups, model = sizer.load_inputs(inputs)
    first = []

    def simulate(designs, places):
        if not first:
            first.extend(sizer.geometry(design.unit) for design in designs)
            return [[{source.stack: 0.05 for source in design.ratios.sources if source.stack}] * len(places)
                    for design in designs]
        return fake_stacks()[0](designs, places)

    results, _ = sizer.size(settings, limits, lookups, model, simulate, fake_weights()[0], progress=lambda line: None)
    chosen = results[sizer.chosen_k(results)]
    assert isinstance(chosen, sizer.Checked)
    assert sizer.geometry(chosen.design.unit) not in first


@pytest.mark.parametrize("failing", [0, 1])
def test_stacks_are_simulated_first_at_the_corner_that_failed_most(inputs, failing):
    # every unit cell but the chosen one misses the budget at one corner: after the first miss,
    # each candidate takes one run there and is passed over; the one that holds takes both corners
    settings, limits, lookups, model = sizer.load_inputs(inputs)
    calls = []
    holding = []

    def simulate(designs, places):
        calls.append((sizer.geometry(designs[0].unit), tuple(places)))
        good = not holding and len(calls) > 6 or sizer.geometry(designs[0].unit) in holding
        if good:
            holding.append(sizer.geometry(designs[0].unit))
        error = {place: 0.002 if good or place != failing else 0.0101 for place in places}
        return [[{source.stack: error[place] for source in design.ratios.sources if source.stack}
                 for place in places] for design in designs]

    results, _ = sizer.size(settings, limits, lookups, model, simulate, fake_weights()[0], progress=lambda line: None)
    chosen = results[sizer.chosen_k(results)]
    assert sizer.geometry(chosen.design.unit) == holding[0]
    misses = [places for geometry, places in calls if geometry not in holding]
    assert misses[0] == (0,) and all(len(places) == 1 for places in misses)
    assert all(places == (failing,) for places in misses[2:])
    assert {place for geometry, places in calls if geometry == holding[0] for place in places} == {0, 1}


def passing_spreads(checked, corners, *rest, **keywords):
    return [sizer.Spread(corner.name, 1, 0.02, 0.021, 7.8, 400) for corner in corners]


def passing_stacks(checked, corners, *rest, **keywords):
    return [sizer.Spread(corners[0].name, 2, 0.02, 0.0201, 3.9, 2000, 0.05)]


def fake_device_sizing(lookups, corners, design, *rest, **keywords):
    return fake_sized(design, [corner.name for corner in corners])


def passing_checks(corner, design, sized, *rest, **keywords):
    return [devices.Comparison("unit cell current", 7.81e-6, 7.82e-6, 0.01, " uA", 1e6)]


def size_command(inputs):
    return cli.main(["size", "--settings", inputs.settings, "--limits", inputs.limits, "--tables", inputs.tables,
                     "--mismatch", inputs.mismatch, "--out", inputs.out, "--plots", inputs.plots, "--jobs", "1"])


def checks_command(inputs):
    return cli.main(["size-checks", "--state", str(Path(inputs.out) / sizer.STATE), "--out", inputs.out,
                     "--jobs", "1"])


def test_main_writes_the_design_and_its_report(inputs, monkeypatch, capsys):
    monkeypatch.setattr(sizer, "stack_errors", fake_stack_errors)
    monkeypatch.setattr(sizer, "stack_weights", fake_stack_weights)
    monkeypatch.setattr(devices, "size_devices", fake_device_sizing)
    assert size_command(inputs) == 0
    out = capsys.readouterr().out
    assert "Designs for k = 13 to 16" in out and "Sources of the k = 15 design" in out
    for name in ("dac10.json", sizer.STATE, "report.txt", "designs.rst", "sources.rst", "devices.rst",
                 "predictions.rst", "noise.rst", "bias.rst", "bodies.rst", "cost.rst"):
        assert (Path(inputs.out) / name).stat().st_size > 0
    assert (Path(inputs.plots) / "sizer_confidence.png").stat().st_size > 0
    assert (Path(inputs.plots) / "sizer_devices.png").stat().st_size > 0
    assert "Cascodes tried, shortest first" in out and "Predictions per corner at full scale" in out
    assert "Cost of the sizing" in out and "Spread of the design's sources" not in out
    assert "Linearity yield over the draws without a gap" in out
    assert not (Path(inputs.out) / sizer.CHECKED).exists()


def test_checks_of_the_chosen_design_pass_and_say_so(inputs, monkeypatch, capsys):
    monkeypatch.setattr(sizer, "stack_errors", fake_stack_errors)
    monkeypatch.setattr(sizer, "stack_weights", fake_stack_weights)
    monkeypatch.setattr(devices, "size_devices", fake_device_sizing)
    assert size_command(inputs) == 0
    monkeypatch.setattr(sizer, "spread_check", passing_spreads)
    monkeypatch.setattr(sizer, "stack_check", passing_stacks)
    monkeypatch.setattr(sizer, "device_checks", passing_checks)
    assert checks_command(inputs) == 0
    out = capsys.readouterr().out
    assert "Spread of the design's sources against the kit's Monte Carlo" in out
    assert "unit cell current: predicted 7.81 uA" in out and "Cost of the checks" in out
    assert (Path(inputs.out) / sizer.CHECKED).stat().st_size > 0
    assert (Path(inputs.out) / "checks" / "report.txt").stat().st_size > 0


def test_checks_with_a_second_check_past_its_tolerance_fail(inputs, monkeypatch, capsys):
    monkeypatch.setattr(sizer, "stack_errors", fake_stack_errors)
    monkeypatch.setattr(sizer, "stack_weights", fake_stack_weights)
    monkeypatch.setattr(devices, "size_devices", fake_device_sizing)
    assert size_command(inputs) == 0
    (Path(inputs.out) / sizer.CHECKED).write_text("left over from an earlier run")
    monkeypatch.setattr(sizer, "spread_check", passing_spreads)
    monkeypatch.setattr(sizer, "stack_check", passing_stacks)
    monkeypatch.setattr(sizer, "device_checks", lambda *rest, **keywords: [
        devices.Comparison("unit cell noise at 1 MHz", 1.0e-12, 1.2e-12, 0.1, " pA/rtHz", 1e12)])
    assert checks_command(inputs) == 1
    assert "second check(s) of the cascode, switch and bias predictions fail: unit cell noise" in capsys.readouterr().err
    assert not (Path(inputs.out) / sizer.CHECKED).exists()
    assert "FAIL" in (Path(inputs.out) / "checks" / "report.txt").read_text()


def test_checks_with_a_spread_past_the_tolerance_fail(inputs, monkeypatch, capsys):
    monkeypatch.setattr(sizer, "stack_errors", fake_stack_errors)
    monkeypatch.setattr(sizer, "stack_weights", fake_stack_weights)
    monkeypatch.setattr(devices, "size_devices", fake_device_sizing)
    assert size_command(inputs) == 0
    monkeypatch.setattr(sizer, "device_checks", passing_checks)
    monkeypatch.setattr(sizer, "spread_check", lambda checked, corners, *rest, **keywords: [
        sizer.Spread("tt", 1, 0.02, 0.021, 7.8, 400), sizer.Spread("tt", 30, 0.002, 0.0025, 0.26, 400)])
    monkeypatch.setattr(sizer, "stack_check", passing_stacks)
    assert checks_command(inputs) == 1
    assert "misses the kit's Monte Carlo by more than 15% (worst 20.0%)" in capsys.readouterr().err
    assert not (Path(inputs.out) / sizer.CHECKED).exists()
    assert "FAIL" in (Path(inputs.out) / "checks" / "report.txt").read_text()


def test_checks_of_a_missing_or_garbled_state_fail(inputs, capsys):
    assert checks_command(inputs) == 1
    assert "no such file (make size writes it)" in capsys.readouterr().err
    state = Path(inputs.out) / sizer.STATE
    state.parent.mkdir(parents=True)
    state.write_bytes(b"not a pickle")
    assert checks_command(inputs) == 1
    assert "cannot read the chosen design" in capsys.readouterr().err
    sizer.write_state({"checked": None, "settings": None, "limits": None}, state)
    assert checks_command(inputs) == 1
    assert "does not hold a sized design" in capsys.readouterr().err
    assert not (Path(inputs.out) / sizer.CHECKED).exists()


def test_main_without_devices_that_hold_writes_no_design(inputs, monkeypatch, capsys):
    monkeypatch.setattr(sizer, "stack_errors", fake_stack_errors)
    monkeypatch.setattr(sizer, "stack_weights", fake_stack_weights)

    def refuse(*rest, **keywords):
        raise DacresError("no cascode, switch and bias hold the specification: body on vdd: noise 28 pA/rtHz")
    monkeypatch.setattr(devices, "size_devices", refuse)
    Path(inputs.out).mkdir(parents=True)
    (Path(inputs.out) / sizer.STATE).write_text("left over from an earlier run")
    assert size_command(inputs) == 1
    assert "no cascode, switch and bias hold" in capsys.readouterr().err
    assert not (Path(inputs.out) / "dac10.json").exists()
    assert not (Path(inputs.out) / sizer.STATE).exists()


def test_main_without_a_design_for_k_fails(inputs, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sizer, "stack_errors", fake_stack_errors)
    monkeypatch.setattr(sizer, "stack_weights", fake_stack_weights)
    inputs.settings = str(settings_file(tmp_path, _put("search", "max_stack", 2)))
    assert size_command(inputs) == 1
    assert "no k from 13 to 16 has a design" in capsys.readouterr().err
    assert not (Path(inputs.out) / "dac10.json").exists()


# LINEARITY YIELD THAT PICKS K

@pytest.fixture(scope="module")
def trials(tmp_path_factory, table):
    settings, limits, lookups, model = sizer.load_inputs(input_files(tmp_path_factory.mktemp("trials"), table))
    return settings, limits, sizer.unit_trials(lookups, model, settings)


def at_required(settings, required=0.99):
    return dataclasses.replace(settings, plan=dataclasses.replace(settings.plan, required=required))


@pytest.mark.parametrize("step, taken", [(-1e-6, 1), (1e-6, 0)])
def test_search_refuses_a_yield_just_below_the_plan_and_takes_one_just_above(trials, step, taken):
    settings, limits, units = trials
    settings = at_required(settings)
    found = sizer.candidates(15, settings, BINDING, units)
    judged = []

    def full(design):
        judged.append(design)
        return 0.99 + step if design == found[0] else 0.995

    design = sizer.search(15, settings, BINDING, units, screen=lambda design: 1.0, full=full)
    assert design == found[taken]
    assert len(judged) == taken + 1


@pytest.mark.parametrize("step, judged", [(-1e-6, False), (1e-6, True)])
def test_screen_just_below_its_floor_skips_the_full_run(trials, step, judged):
    settings, limits, units = trials
    settings = at_required(settings)
    calls = []
    result = sizer.search(15, settings, BINDING, units, screen=lambda design: settings.plan.screen_floor + step,
                          full=lambda design: calls.append(design) or 0.5)
    assert bool(calls) == judged
    assert isinstance(result, str) and "no design holds 99% linearity yield" in result
    assert f"{len(calls)} judged in full" in result


def stacks_first(found, settings, screen, full, stack_fails):
    """The order of the search before the screen came first: stacks, then screen, then full."""
    for design in found:
        if stack_fails(design):
            continue
        if screen(design) >= settings.plan.screen_floor and full(design) >= settings.plan.required:
            return design
    return None


@pytest.mark.parametrize("seed", [1, 2, 3, 4, 5])
def test_search_with_the_screen_first_finds_the_design_of_the_stacks_first_order(trials, seed):
    settings, limits, units = trials
    settings = at_required(settings)
    found = sizer.candidates(15, settings, BINDING, units)
    rng = numpy.random.default_rng(seed)

    def name(design):
        return sizer.geometry(design.unit), design.ratios.sources

    floor = settings.plan.screen_floor
    screens = dict(zip(map(name, found), rng.choice([floor - 1e-6, floor, 0.995], len(found), p=[0.6, 0.2, 0.2])))
    fulls = dict(zip(map(name, found), rng.choice([0.99 - 1e-6, 0.99, 0.999], len(found), p=[0.5, 0.2, 0.3])))
    failing = set(name(design) for design in found if rng.random() < 0.5)
    prepared, looked = [], []

    def screen(design):
        assert name(design) in looked, "screened before lookahead was given it"
        return screens[name(design)]

    def prepare(designs):
        assert all(screens[name(design)] >= floor for design in designs)
        prepared.extend(map(name, designs))

    def skip(design):
        assert name(design) in prepared, "skipped before its stacks were simulated"
        return name(design) in failing

    def lookahead(designs):
        assert 1 <= len(designs) <= sizer.SCREEN_BATCH
        looked.extend(map(name, designs))

    result = search(15, settings, BINDING, units, screen=screen, full=lambda design: fulls[name(design)], skip=skip,
                    prepare=prepare, lookahead=lookahead)
    expected = stacks_first(found, settings, lambda design: screens[name(design)], lambda design: fulls[name(design)],
                            lambda design: name(design) in failing)
    if expected is None:
        assert isinstance(result, str)
    else:
        assert name(result) == name(expected)
        held = found.index(expected)
        assert all(screens[name(design)] < floor or name(design) in failing or fulls[name(design)] < 0.99
                   for design in found[:held])


def fake_yield(value, draws=10000):
    passed = round(value * draws)
    return selfcal.Yield(draws=draws, gaps=0, passed=passed, false_flags=0, missed=0, inl_lsb=numpy.zeros(draws),
                         dnl_lsb=numpy.zeros(draws), gap=numpy.zeros(draws, dtype=bool))


@pytest.mark.parametrize("values, place", [((0.995, 0.9912), 1), ((0.9912, 0.995), 0)])
def test_least_yield_over_corners_in_both_orders(values, place):
    yields = {index: fake_yield(value) for index, value in enumerate(values)}
    assert sizer.least_yield(yields) == (pytest.approx(0.9912), place)
    with pytest.raises(DacresError, match="no linearity yield"):
        sizer.least_yield({})


def yield_with_gaps(clean_held, gap_held, gaps, draws=10000):
    """A Yield whose draws without a gap hold clean_held times and whose draws with a gap hold
    gap_held times, INL and DNL at 0 LSB where they hold and 1 LSB where they do not."""
    gap = numpy.zeros(draws, dtype=bool)
    gap[:gaps] = True
    holds = numpy.zeros(draws, dtype=bool)
    holds[:gap_held] = True
    holds[gaps:gaps + clean_held] = True
    inl = numpy.where(holds, 0.0, 1.0)
    return selfcal.Yield(draws=draws, gaps=gaps, passed=clean_held, false_flags=0, missed=gaps, inl_lsb=inl,
                         dnl_lsb=inl.copy(), gap=gap)


def test_yield_without_gaps_and_yield_of_every_draw_differ_where_there_are_gaps():
    limits = load_limits(LIMITS)
    # 9860 of 9950 draws without a gap hold (99.10%), and none of the 50 with a gap: 98.60% of every draw
    found = yield_with_gaps(9860, 0, 50)
    assert found.linearity_yield == pytest.approx(9860 / 9950)
    assert sizer.every_draw_yield(found, limits) == pytest.approx(0.986)
    ledger = sizer.Ledger(yields=[("full judgement", 15, found.linearity_yield,
                                   sizer.every_draw_yield(found, limits), 0.99)])
    assert len(ledger.split()) == 1
    # every draw with a gap holds: the share of every draw is the higher one
    found = yield_with_gaps(9850, 50, 50)
    assert sizer.every_draw_yield(found, limits) == pytest.approx(0.99)
    assert found.linearity_yield == pytest.approx(9850 / 9950)
    assert found.linearity_yield < 0.99
    # without a gap the two are equal
    found = yield_with_gaps(9900, 0, 0)
    assert sizer.every_draw_yield(found, limits) == found.linearity_yield == pytest.approx(0.99)
    # the draws that fail sit at 1 LSB: just inside both limits every draw holds
    inside = dataclasses.replace(limits, inl_max_lsb=1.0, dnl_max_lsb=1.0)
    assert sizer.every_draw_yield(yield_with_gaps(9900, 0, 0), inside) == 1.0
    for past in (dataclasses.replace(inside, inl_max_lsb=1 - 1e-9), dataclasses.replace(inside, dnl_max_lsb=1 - 1e-9)):
        assert sizer.every_draw_yield(yield_with_gaps(9900, 0, 0), past) == pytest.approx(0.99)


@pytest.mark.parametrize("order", [1, -1])
def test_yield_report_names_the_greatest_difference_and_every_split_in_both_orders(order):
    screens = [("screen", 15, 0.9810, 0.9800, 0.98056), ("screen", 14, 0.95, 0.9502, 0.98056)][::order]
    ledger = sizer.Ledger(yields=[*screens, ("full judgement", 16, 0.9992, 0.9990, 0.99)])
    table = {row["judgement"]: row for row in sizer.yield_rows(ledger)}
    assert table["screen"]["designs"] == 2 and table["screen"]["greatest difference (points)"] == "0.10"
    assert table["screen"]["on either side of the bar"] == 1
    assert table["full judgement"]["greatest difference (points)"] == "0.02"
    assert table["full judgement"]["on either side of the bar"] == 0
    text = sizer.yield_report(ledger)
    assert "k = 15, screen: 98.10% without gaps, 98.00% of every draw, bar 98.06%" in text
    assert "k = 14" not in text and "k = 16" not in text


def test_behavioural_yields_over_workers_equal_those_in_one_process(sized):
    settings, limits, results, criterion, *_ = sized
    design = results[15].design
    jobs = [(design, place, 300, None, None) for place in (0, 1)] + [(design, 1, 200, results[15].errors,
                                                                      results[15].factors)]
    with sizer.Behavioural(settings, limits, criterion, workers=1) as alone:
        inline = alone.yields(jobs, sizer.Cost())
    cost = sizer.Cost()
    with sizer.Behavioural(settings, limits, criterion, workers=2) as pool:
        spread = pool.yields(jobs, cost)
    assert cost.runs == 3 and cost.cpu_s > 0
    for first, second in zip(inline, spread):
        assert numpy.array_equal(first.inl_lsb, second.inl_lsb) and numpy.array_equal(first.dnl_lsb, second.dnl_lsb)
        assert (first.passed, first.gaps) == (second.passed, second.gaps)


@pytest.mark.parametrize("value, held", [(0.9899, False), (0.9901, True)])
def test_size_refuses_a_design_whose_yield_with_its_stacks_is_just_below_the_plan(inputs, monkeypatch, value, held):
    settings, limits, lookups, model = sizer.load_inputs(inputs)
    settings = at_required(settings)

    def least_area(k, settings, criterion, units, skip, prepare, **rest):
        found = sizer.candidates(k, settings, criterion, units)
        if isinstance(found, str):
            return found
        for design in found:
            prepare([design])
            if not skip(design):
                return design
        return "none"

    monkeypatch.setattr(sizer, "search", least_area)
    first = {}

    def name(design):
        return sizer.geometry(design.unit), design.ratios.sources

    def judge(checked, *rest):
        first.setdefault(checked.design.k, name(checked.design))
        below = name(checked.design) == first[checked.design.k]
        return {0: fake_yield(value if below else 0.995), 1: fake_yield(0.995)}

    monkeypatch.setattr(sizer, "judge", judge)
    results, _ = sizer.size(settings, limits, lookups, model, fake_stacks()[0], fake_weights()[0], progress=lambda line: None)
    chosen = results[15]
    assert (name(chosen.design) == first[15]) == held
    assert chosen.linearity[0].linearity_yield == pytest.approx(value if held else 0.995)


def test_design_whose_weighted_confidence_falls_below_lambda_gives_way_to_the_next(inputs):
    settings, limits, lookups, model = sizer.load_inputs(inputs)
    weighed = []

    def weigh(designs, places):
        # the first design weighed spreads twice as wide as its devices taken alike, the rest alike
        result = []
        for design in designs:
            name = (design.k, sizer.geometry(design.unit), design.ratios.sources)
            if name not in weighed:
                weighed.append(name)
            factor = 2.0 if name == weighed[0] else 1.0
            result.append([{source.stack: factor for source in design.ratios.sources if source.stack}] * len(places))
        return result

    lines = []
    results, _ = sizer.size(settings, limits, lookups, model, fake_stacks()[0], weigh, progress=lines.append)
    first = weighed[0]
    assert any(f"the design of k = {first[0]} is refused (k = {first[0]}: least confidence" in line for line in lines)
    chosen = results[first[0]]
    assert isinstance(chosen, sizer.Checked), chosen
    assert (chosen.design.k, sizer.geometry(chosen.design.unit), chosen.design.ratios.sources) != first
    assert chosen.least.value >= settings.confidence


def test_design_refused_for_its_devices_gives_way_to_the_next(inputs):
    settings, limits, lookups, model = sizer.load_inputs(inputs)
    tried = []

    def accept(checked):
        tried.append((checked.design.k, sizer.geometry(checked.design.unit), checked.design.ratios.sources))
        if len(tried) == 1:
            raise DacresError("no cascode, switch and bias hold the specification")
        return "sized"

    results, _ = sizer.size(settings, limits, lookups, model, fake_stacks()[0], fake_weights()[0], progress=lambda line: None,
                            accept=accept)
    chosen = results[sizer.chosen_k(results)]
    assert len(tried) == 2 and tried[0] != tried[1]
    assert chosen.devices == "sized"
    assert (chosen.design.k, sizer.geometry(chosen.design.unit), chosen.design.ratios.sources) == tried[1]


def test_sizer_gives_up_after_three_designs_refused_for_their_devices(inputs):
    settings, limits, lookups, model = sizer.load_inputs(inputs)
    tried = []

    def refuse(checked):
        tried.append(checked)
        raise DacresError("the reference cells' cascode is in triode at ss_hot")

    with pytest.raises(DacresError, match="3 designs in a row were refused for their devices, the last with: the "
                                          "reference cells' cascode is in triode"):
        sizer.size(settings, limits, lookups, model, fake_stacks()[0], fake_weights()[0], progress=lambda line: None, accept=refuse)
    assert len(tried) == sizer.DEVICE_TRIES == 3


def test_chosen_k_is_the_least_with_a_design(sized):
    results = sized[2]
    assert sizer.chosen_k({13: "none", 14: results[15], 15: results[15]}) == 14
    assert sizer.chosen_k({16: results[15], 15: "none", 14: results[15]}) == 14
    assert sizer.chosen_k({13: "none"}) is None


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


# DESIGN FILE

@pytest.fixture
def record(sized):
    settings, limits, results, criterion, *_ = sized
    return sizer.design_record(results[15], settings, limits, criterion, {}, fake_sized(results[15].design,
                                                                                          ["tt", "ss_hot"]))


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("unit"), "has no unit"),
    (lambda record: record.update(kit="nokit"), "kit 'nokit' is not"),
    (lambda record: record["sources"].pop(), "sources, not k = 15"),
    (lambda record: record["sources"][3].update(alpha_lsb=record["sources"][3]["alpha_lsb"] + 2), "add up to"),
    (lambda record: record["sources"][0].update(cells=2), "neither whole cells nor a stack"),
    (lambda record: record["sources"][0].pop("stack"), "a source is garbled"),
])
def test_garbled_design_file_fails(tmp_path, record, change, message):
    change(record)
    path = tmp_path / "dac10.json"
    path.write_text(json.dumps(record))
    with pytest.raises(DacresError, match=message):
        load_design(path)
    with pytest.raises(DacresError, match=message):
        write_design(record, tmp_path / "out" / "dac10.json")
    assert not (tmp_path / "out" / "dac10.json").exists()


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(DacresError, match="no such file \\(make size writes it\\)"):
        load_design(tmp_path / "dac10.json")
    (tmp_path / "dac10.json").write_text("[1, 2]")
    with pytest.raises(DacresError, match="the design file is not a table"):
        load_design(tmp_path / "dac10.json")


def test_devices_plot_of_no_predictions_fails(tmp_path, record):
    record = dict(record, predictions={})
    with pytest.raises(DacresError, match="holds no predictions"):
        devices_plot(record, 30.0, 0.9, 1.0, 2.0, tmp_path / "devices.png")


def test_confidence_plot_of_no_sources_fails(tmp_path, record):
    record["sources"] = []
    with pytest.raises(DacresError, match="holds no sources"):
        confidence_plot(record, 4.0, tmp_path / "plot.png")


# STACK RATIO AGAINST A SECOND DECK

def test_stack_error_against_the_sub_unit_deck(tmp_path):
    # The characterisation's sub-unit deck draws a stack of eight source devices in its own way; both
    # must give the same ratio for the 3.4/1.0 um device at 7.8125 uA and VSD = 0.77 V.
    corner = Corner("tt", "tt", 3.3, 27)
    device = Unit(8, 7.8125e-6, 1, 3.4, 1.0, (6.0,), (0.2,), (0.01,))
    settings = load_settings(SETTINGS)
    settings = dataclasses.replace(settings, source_vsd=0.77)
    stack = sizer.stack_run(device, corner, [2, 8], settings, tmp_path / "stacks")
    candidate = dataclasses.make_dataclass("Candidate", ["name", "count", "parameters"])
    deck = deck_template("subunit_ratio.sp.j2").render(
        corner=corner, source="w=3.4u l=1u ng=1 m=1", unit_current_ua=7.8125, vsd=0.77,
        candidates=[candidate("c", 8, "w=3.4u l=1u ng=1 m=1")])
    other = Run(name="tt subunit", folder=tmp_path / "subunit", deck=deck, figures=("i_source", "ratio_c"))
    first, second = run_all([stack, other], jobs=2, label="test")
    assert first["i_source"] == pytest.approx(7.8125, rel=1e-2)
    assert first["error_8"] == pytest.approx(second["ratio_c"] * 8 - 1, abs=2e-5)
    assert 0 < abs(first["error_8"]) < 0.02


# SPREAD AGAINST THE KIT'S MONTE CARLO

def _checked(least_corner=1, stacks=(30, 2, 9), sigma=(0.02, 0.025)):
    sources = tuple(Source(stack=count) for count in stacks) + (Source(cells=1), Source(cells=4))
    design = Design(len(sources), Ratios(sources, 8, sum(source.alpha(8) for source in sources)),
                    Unit(8, 7.8125e-6, 1, 5.0, 0.565, (7.7, 8.9), (0.2, 0.17), sigma), None)
    return sizer.Checked(design, [], None, None, Least(4.1, least_corner, 4), 0.0,
                         factors=[{count: 1.0 for count in stacks}] * 2)


CORNERS = (Corner("tt", "tt", 3.3, 27), Corner("ff_cold", "ff", 3.6, -40, "bcs", "bcs"))


@pytest.mark.parametrize("stacks", [(30, 2, 9), (2, 9, 30), (9, 30, 2)])
def test_spread_plan_takes_the_unit_cell_and_the_shortest_and_longest_stacks(stacks):
    assert sizer.spread_plan(_checked(stacks=stacks), CORNERS) == [(0, 1), (0, 2), (0, 30), (1, 1), (1, 2), (1, 30)]
    assert sizer.spread_plan(_checked(least_corner=0), CORNERS) == [(0, 1), (0, 2), (0, 30)]
    assert sizer.spread_plan(_checked(least_corner=0, stacks=(4,)), CORNERS) == [(0, 1), (0, 4)]


@pytest.mark.parametrize("stack", [1, 2, 3, 30, 32])
def test_spread_runs_hold_every_source_within_their_device_count(stack):
    counts = sizer.spread_parts(stack)
    assert sum(counts) == sizer.SPREAD_INSTANCES
    assert max(counts) * stack <= max(sizer.SPREAD_DEVICES, stack) and max(counts) <= 100


def _figures(checked, scale):
    """Currents whose spread is the prediction times scale(corner, stack), exactly."""
    generator = numpy.random.default_rng(3)
    figures = []
    for place, stack in sizer.spread_plan(checked, CORNERS):
        z = generator.standard_normal(sizer.SPREAD_INSTANCES)
        z = (z - z.mean()) / z.std(ddof=1)
        predicted = checked.design.unit.sigma[place] / math.sqrt(stack)
        currents = 1e-6 * (1 + predicted * scale(place, stack) * z)
        start = 0
        for count in sizer.spread_parts(stack):
            figures.append({f"i_{index}": float(value) for index, value in enumerate(currents[start:start + count])})
            start += count
    return figures


@pytest.mark.parametrize("error, passed", [(0.1499, True), (0.1501, False), (-0.1499, True), (-0.1501, False)])
@pytest.mark.parametrize("where", [(0, 1), (1, 30)])
def test_spread_just_inside_and_past_the_tolerance_both_ways(error, passed, where):
    checked = _checked()
    rows = sizer.spread_rows(checked, CORNERS, _figures(
        checked, lambda place, stack: 1 / (1 + error) if (place, stack) == where else 1.0))
    assert [row.passed for row in rows].count(False) == (0 if passed else 1)
    row = next(row for row in rows if (CORNERS.index(next(c for c in CORNERS if c.name == row.corner)), row.stack) == where)
    assert row.error == pytest.approx(error, abs=1e-9)
    assert row.samples == 400 and row.mean_ua == pytest.approx(1.0)


def test_spread_of_missing_or_garbled_runs_fails():
    checked = _checked()
    figures = _figures(checked, lambda place, stack: 1.0)
    with pytest.raises(DacresError, match="runs for .* planned"):
        sizer.spread_rows(checked, CORNERS, figures[:-1])
    figures[0]["i_3"] = -1e-6
    with pytest.raises(DacresError, match="unit cell at tt has 400 currents for 400, or one that is not positive"):
        sizer.spread_rows(checked, CORNERS, figures)
    figures = _figures(checked, lambda place, stack: 1.0)
    del figures[-1]["i_0"]
    with pytest.raises(DacresError, match="stack of 30 at ff_cold has 399 currents"):
        sizer.spread_rows(checked, CORNERS, figures)


def test_spread_runs_of_the_kit(tmp_path, monkeypatch):
    monkeypatch.setattr(sizer, "SPREAD_INSTANCES", 24)
    monkeypatch.setattr(sizer, "SPREAD_DEVICES", 24)
    checked = _checked(least_corner=0, stacks=(3, 2))
    settings = dataclasses.replace(load_settings(SETTINGS), source_vsd=0.77)
    runs = sizer.spread_runs(checked, CORNERS, settings, tmp_path)
    assert [run.name for run in runs] == ["tt spread of 1 part 1", "tt spread of 2 part 1", "tt spread of 2 part 2",
                                         "tt spread of 3 part 1", "tt spread of 3 part 2", "tt spread of 3 part 3"]
    assert len({run.seed for run in runs}) == len(runs)
    rows = sizer.spread_rows(checked, CORNERS, run_all(runs, jobs=2, label="test"))
    # 24 sources give the spread within about 15%, so only the order of the prediction is held here
    for row in rows:
        assert 0.5 < row.measured / row.predicted < 2
    assert rows[0].mean_ua == pytest.approx(7.8125, rel=0.02)
    assert rows[2].mean_ua == pytest.approx(7.8125 / 3, rel=0.05)



# TWO STACKS AGAINST THE KIT'S MONTE CARLO, FROM THEIR DEVICES' WEIGHTS

def _stack_checked(factors=None):
    """A design whose source 0 is a stack of 27 and source 5 a stack of 3, as in the k = 16 design."""
    stacks = (27, 29, 15, 8, 5, 3, 2)
    sources = tuple(Source(stack=count) for count in stacks) + (Source(cells=1), Source(cells=2))
    design = Design(len(sources), Ratios(sources, 4, sum(source.alpha(4) for source in sources)),
                    Unit(4, 3.90625e-6, 1, 5.0, 0.525, (10.4, 8.5), (0.2, 0.17), (0.0311, 0.0259)), None)
    factors = factors or [{count: 1.0 + 0.003 * count for count in stacks}, {count: 1.0 for count in stacks}]
    return sizer.Checked(design, [], None, None, Least(4.4, 0, 2), 0.0, factors=factors)


def test_stack_check_plan_takes_sources_0_and_5_at_tt_and_refuses_otherwise():
    assert sizer.stack_check_plan(_stack_checked(), CORNERS) == [(0, 0, 27), (0, 5, 3)]
    assert sizer.stack_check_plan(_stack_checked(), CORNERS[::-1]) == [(1, 0, 27), (1, 5, 3)]
    with pytest.raises(DacresError, match="the limits have no corner tt"):
        sizer.stack_check_plan(_stack_checked(), CORNERS[1:])
    checked = _checked(stacks=(30, 2, 9))       # source 5 is a source of whole cells there
    with pytest.raises(DacresError, match="source 5 of the chosen design is not a stack"):
        sizer.stack_check_plan(checked, CORNERS)


@pytest.mark.parametrize("stack", [1, 3, 27, 29, 32])
def test_stack_check_runs_hold_every_stack_within_their_device_count(stack):
    counts = sizer.stack_check_parts(stack)
    assert sum(counts) == sizer.STACK_CHECK_INSTANCES == 2000
    assert max(counts) * stack <= sizer.STACK_CHECK_DEVICES


def _stack_figures(checked, scale):
    """Currents whose spread is the weighted prediction times scale(stack), exactly."""
    generator = numpy.random.default_rng(5)
    figures = []
    for place, index, stack in sizer.stack_check_plan(checked, CORNERS):
        z = generator.standard_normal(sizer.STACK_CHECK_INSTANCES)
        z = (z - z.mean()) / z.std(ddof=1)
        predicted = checked.design.unit.sigma[place] / math.sqrt(stack) * checked.factors[place][stack]
        currents = 0.14e-6 * (1 + predicted * scale(stack) * z)
        start = 0
        for count in sizer.stack_check_parts(stack):
            figures.append({f"i_{number}": float(value) for number, value in enumerate(currents[start:start + count])})
            start += count
    return figures


@pytest.mark.parametrize("error, passed", [(0.0499, True), (0.0501, False), (-0.0499, True), (-0.0501, False)])
@pytest.mark.parametrize("which", [27, 3])
def test_stack_check_just_inside_and_past_its_tolerance_both_ways(error, passed, which):
    checked = _stack_checked()
    rows = sizer.stack_check_rows(checked, CORNERS, _stack_figures(
        checked, lambda stack: 1 / (1 + error) if stack == which else 1.0))
    assert [row.stack for row in rows] == [27, 3]
    row = rows[[27, 3].index(which)]
    # the prediction carries the stack's factor at tt: 1.081 for 27, 1.009 for 3
    assert row.predicted == pytest.approx(0.0311 / math.sqrt(which) * (1 + 0.003 * which), rel=1e-12)
    assert row.error == pytest.approx(error, abs=1e-9)
    assert [other.passed for other in rows].count(False) == (0 if passed else 1)
    assert row.samples == 2000 and row.tolerance == 0.05


def test_stack_check_of_missing_or_garbled_runs_or_factors_fails():
    checked = _stack_checked()
    figures = _stack_figures(checked, lambda stack: 1.0)
    with pytest.raises(DacresError, match="stack check: .* runs for .* planned"):
        sizer.stack_check_rows(checked, CORNERS, figures[:-1])
    figures[0]["i_5"] = 0.0
    with pytest.raises(DacresError, match="source 0, the stack of 27, at tt has 2000 currents for 2000, or one"):
        sizer.stack_check_rows(checked, CORNERS, figures)
    figures = _stack_figures(checked, lambda stack: 1.0)
    del figures[-1]["i_0"]
    with pytest.raises(DacresError, match="source 5, the stack of 3, at tt has 1999 currents"):
        sizer.stack_check_rows(checked, CORNERS, figures)
    without = _stack_checked([{27: 1.08}, {}])
    with pytest.raises(DacresError, match="stack check at tt: the stack of 3 has no weighted spread"):
        sizer.stack_check_rows(without, CORNERS, _stack_figures(_stack_checked(), lambda stack: 1.0))


def test_stack_check_report_sets_the_spread_of_n_alike_beside_the_weighted_one():
    checked = _stack_checked()
    rows = [sizer.Spread("tt", 27, 0.0311 / math.sqrt(27) * 1.081, 0.0065, 0.14, 2000, 0.05)]
    text = sizer.stack_check_report(rows, checked, CORNERS)
    alike = 0.0311 / math.sqrt(27)
    assert f"{alike * 100:12.4f}" in text and f"{(alike / 0.0065 - 1) * 100:+7.2f}%" in text
    assert "2000 stacks of each" in text and "limit 5%" in text and "pass" in text


@pytest.mark.parametrize("measured, count, worst", [((0.0185, 0.0190), 2, "8.1%"), ((0.0190, 0.0185), 2, "8.1%")])
def test_checks_with_a_stack_past_its_tolerance_fail(inputs, monkeypatch, capsys, measured, count, worst):
    monkeypatch.setattr(sizer, "stack_errors", fake_stack_errors)
    monkeypatch.setattr(sizer, "stack_weights", fake_stack_weights)
    monkeypatch.setattr(devices, "size_devices", fake_device_sizing)
    assert size_command(inputs) == 0
    monkeypatch.setattr(sizer, "device_checks", passing_checks)
    monkeypatch.setattr(sizer, "spread_check", passing_spreads)
    monkeypatch.setattr(sizer, "stack_check", lambda checked, corners, *rest, **keywords: [
        sizer.Spread("tt", 27, 0.02, measured[0], 0.14, 2000, 0.05),
        sizer.Spread("tt", 3, 0.02, measured[1], 1.3, 2000, 0.05)])
    assert checks_command(inputs) == 1
    assert (f"the spread of {count} stack(s) from their devices' weights misses the kit's Monte Carlo by more than 5% "
            f"(worst {worst})") in capsys.readouterr().err
    assert not (Path(inputs.out) / sizer.CHECKED).exists()
    assert "FAIL" in (Path(inputs.out) / "checks" / "report.txt").read_text()


# DELIBERATE TEST BUG

PATCHED_SEARCH = """
import json, sys
from dacres import sizer
settings = sizer.load_settings(sys.argv[1])
criterion = sizer.Criterion(4.0, 0.0, 0.005, 0.01, 1)
lengths = settings.search.lengths()
units = [sizer.Unit(8, 7.8125e-6, 1, 0.5, l_um, (6.0, 6.0), (0.2, 0.2), (0.02 / l_um, 0.018 / l_um)) for l_um in lengths]
design = sizer.search(14, settings, criterion, {(8, 1): units})
print(json.dumps({"sources": [[source.cells, source.stack] for source in design.ratios.sources],
                  "sigma": list(design.unit.sigma), "l_um": design.unit.l_um}))
"""


def run_search(package_root):
    result = subprocess.run([sys.executable, "-c", PATCHED_SEARCH, str(SETTINGS)], cwd=package_root,
                            capture_output=True, text=True, env={"PYTHONPATH": str(package_root), "PATH": ""})
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def test_sizer_with_max_for_min_writes_a_design_below_lambda(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "dacres", copy / "dacres", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "sizer_confidence_max.patch"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    def true_least(found):
        sources = [Source(cells=cells, stack=stack) for cells, stack in found["sources"]]
        return least_confidence(confidences(sources, 8, found["sigma"], BINDING), 1).value

    clean = run_search(ROOT)
    patched = run_search(copy)
    assert true_least(clean) >= 4.0
    assert patched["l_um"] < clean["l_um"]
    assert true_least(patched) < 4.0


# STACK WEIGHTS

SQUARES = numpy.array([0.004, 0.0045, 0.003, 0.003]) ** 2     # a_beta, a_vt, s_w, s_l near the kit's PMOS


def device(w, c, k_beta=0.97, k_w=0.96, k_l=1.6):
    return sizer.StackDevice(w, c, k_beta, k_w, k_l)


@pytest.mark.parametrize("count", [2, 3, 27])
@pytest.mark.parametrize("scale", [1.0, 0.999])
def test_equal_weights_give_sigma_u_over_root_n_exactly(count, scale):
    lone = device(10.4, 1.0)
    stack = [device(10.4 * scale / count, scale / count)] * count
    assert sizer.spread_factor(stack, lone, 5.0, 0.525, SQUARES) == pytest.approx(1.0, abs=1e-12)
    sigma_u = sizer.stack_spread([lone], 5.0, 0.525, SQUARES)
    assert sizer.stack_spread(stack, 5.0, 0.525, SQUARES) == pytest.approx(sigma_u / math.sqrt(count), rel=1e-12)


def test_reversed_weights_give_the_same_spread():
    stack = [device(0.55 + 0.1 * index, 0.109 - 0.002 * index, k_l=1.4 + 0.04 * index) for index in range(10)]
    lone = device(10.0, 1.0)
    forward = sizer.spread_factor(stack, lone, 5.0, 0.525, SQUARES)
    assert sizer.spread_factor(stack[::-1], lone, 5.0, 0.525, SQUARES) == pytest.approx(forward, rel=1e-14)
    assert forward > 1.0


def test_threshold_weights_against_a_hand_calculation():
    # With only the threshold term, a stack whose c add up to 1 has sigma^2 = sum (w A_VT)^2 / (W L), and
    # the lone device with gm/ID equal to the stack's sum of w gives the factor sqrt(n sum w^2) / sum w:
    # for w = 1 and 3, sqrt(2 * 10) / 4 = 1.1180.
    squares = numpy.array([0.0, 0.0045 ** 2, 0.0, 0.0])
    stack = [device(1.0, 0.5), device(3.0, 0.5)]
    assert sizer.spread_factor(stack, device(4.0, 1.0), 2.0, 1.0, squares) == pytest.approx(math.sqrt(20) / 4, rel=1e-12)
    assert sizer.stack_spread(stack, 2.0, 1.0, squares) == pytest.approx(math.sqrt(10) * 0.0045 / math.sqrt(2), rel=1e-12)
    # a current term enters through c, not w: mobility alone, c = 0.25 and 0.75, k_beta 1
    squares = numpy.array([0.004 ** 2, 0.0, 0.0, 0.0])
    stack = [device(1.0, 0.25, k_beta=1.0), device(3.0, 0.75, k_beta=1.0)]
    assert sizer.stack_spread(stack, 2.0, 1.0, squares) == pytest.approx(
        math.sqrt(0.25 ** 2 + 0.75 ** 2) * 0.004 / math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("bad, message", [
    (None, "device 2 has no weights"),
    (device(0.0, 0.1), "weight of zero or below"),
    (device(0.3, 0.0), "weight of zero or below"),
    (device(-0.3, 0.1), "weight of zero or below"),
    (device(float("nan"), 0.1), "not a finite number"),
    (device(0.3, float("inf")), "not a finite number"),
    (device(0.3, 0.1, k_l=float("nan")), "not a finite number"),
])
def test_stack_with_a_missing_zero_or_non_finite_weight_is_refused(bad, message):
    stack = [device(0.3, 0.3), bad, device(0.4, 0.4)]
    with pytest.raises(DacresError, match=message):
        sizer.spread_factor(stack, device(10.0, 1.0), 5.0, 0.525, SQUARES, "the stack of 3")
    with pytest.raises(DacresError, match="has no devices"):
        sizer.stack_spread([], 5.0, 0.525, SQUARES)


def weight_figures(stacks, copy=1.0, share=1.0, w=lambda count, stage: 10.0 / count):
    """Figures of both weight runs for stacks of devices that weigh alike."""
    figures = {}
    for count in [1] + list(stacks):
        figures[f"i(vdrain_{count})"] = 3.9e-6 / count
        for stage in range(1, count + 1):
            name = f"{count}_{stage}"
            figures[f"w_{name}"] = w(count, stage)
            figures[f"c_{name}"] = share / count
            nominal = 3.9e-6 / count * copy
            figures.update({f"i(vp{name}_n)": nominal, f"i(vp{name}_w)": nominal * (1 + 0.96 * 0.002),
                            f"i(vp{name}_l)": nominal * (1 - 1.6 * 0.002), f"i(vp{name}_b)": nominal * (1 + 0.97 * 0.001)})
    return figures


def test_weight_figures_are_read_into_devices_and_factors():
    devices_ = sizer.read_weights(weight_figures([2, 3]), [2, 3])
    assert sorted(devices_) == [1, 2, 3] and len(devices_[3]) == 3
    first = devices_[3][0]
    assert (first.w, first.c) == (pytest.approx(10 / 3), pytest.approx(1 / 3))
    assert (first.k_w, first.k_l, first.k_beta) == (pytest.approx(0.96), pytest.approx(1.6), pytest.approx(0.97))
    factors = sizer.stack_factors(devices_, unit(0.03, l_um=0.525), SQUARES)
    assert factors == {2: pytest.approx(1.0, abs=1e-9), 3: pytest.approx(1.0, abs=1e-9)}
    # the device at the stack's drain weighs three times the one at VDD
    rising = weight_figures([3], w=lambda count, stage: 10.0 * stage / 6 if count == 3 else 10.0)
    factor = sizer.stack_factors(sizer.read_weights(rising, [3]), unit(0.03, l_um=0.525), SQUARES)[3]
    assert 1.0 < factor < math.sqrt(3 * 14) / 6 * 1.0001


@pytest.mark.parametrize("copy, passed", [(1 + 0.0099, True), (1 + 0.0101, False), (1 - 0.0099, True),
                                          (1 - 0.0101, False)])
def test_a_copy_just_past_its_tolerance_is_refused(copy, passed):
    figures = weight_figures([2])
    figures["i(vp2_2_n)"] *= copy
    if passed:
        sizer.read_weights(figures, [2])
    else:
        with pytest.raises(DacresError, match="copy of device 2 of the stack of 2 carries"):
            sizer.read_weights(figures, [2])


@pytest.mark.parametrize("share, passed", [(1.00099, True), (1.00101, False), (0.99901, True), (0.99899, False)])
def test_weights_whose_shares_miss_1_just_past_the_tolerance_are_refused(share, passed):
    figures = weight_figures([3], share=share)
    if passed:
        sizer.read_weights(figures, [3])
    else:
        with pytest.raises(DacresError, match="devices of the stack of 1 reach its current by"):
            sizer.read_weights(figures, [3])


def test_weight_runs_with_a_missing_figure_or_lone_device_fail():
    figures = weight_figures([2])
    del figures["i(vp2_1_l)"]
    with pytest.raises(DacresError, match=r"figure i\(vp2_1_l\) is missing"):
        sizer.read_weights(figures, [2])
    devices_ = sizer.read_weights(weight_figures([2]), [2])
    del devices_[1]
    with pytest.raises(DacresError, match="lone source device is missing"):
        sizer.stack_factors(devices_, unit(0.03), SQUARES)


def test_stack_factor_of_cells_is_1_and_a_missing_one_is_refused():
    assert sizer.stack_factor(Source(cells=3), {}) == 1.0
    assert sizer.stack_factor(Source(stack=3), {3: 1.04}) == 1.04
    for factors in ({}, {3: 0.0}, {3: float("nan")}, None):
        with pytest.raises(DacresError, match="the stack of 3 has no weighted spread"):
            sizer.stack_factor(Source(stack=3), factors)


def test_factors_lower_the_confidence_and_a_design_without_them_is_refused():
    design = _design((0.02, 0.015))
    errors = [{8: 0.0, 9: 0.0, 5: 0.0, 3: 0.0, 2: 0.0}] * 2
    sources = design.ratios.sources
    plain = confidences(sources, 8, design.unit.sigma, BINDING, numpy.zeros(6))
    assert numpy.array_equal(confidences(sources, 8, design.unit.sigma, BINDING, numpy.zeros(6), alike(errors)), plain)
    wider = confidences(sources, 8, design.unit.sigma, BINDING, numpy.zeros(6), alike(errors, 1.07))
    assert numpy.all(wider < plain)
    # the first bound source, source 1 (a stack of 9 after a stack of 8), takes both stacks' spreads
    assert wider[0, 0] == pytest.approx(plain[0, 0] / 1.07, rel=1e-12)
    with pytest.raises(DacresError, match="no weighted spreads"):
        check_design(design, errors, BINDING, None)
    with pytest.raises(DacresError, match="the stack of 5 has no weighted spread"):
        check_design(design, errors, BINDING, [{8: 1.0, 9: 1.0, 3: 1.0, 2: 1.0}] * 2)
    with pytest.raises(DacresError, match="given at 1 corners, not 2"):
        check_design(design, errors, BINDING, alike(errors)[:1])


def test_linearity_sources_take_the_factors():
    design = _design((0.02, 0.015))
    errors = [{8: 0.0, 9: 0.0, 5: 0.0, 3: 0.0, 2: 0.0}] * 2
    _, plain = sizer.linearity_sources(design, 1, 1024, errors)
    _, wider = sizer.linearity_sources(design, 1, 1024, errors, alike(errors, 1.05))
    assert numpy.allclose(wider[:5], plain[:5] * 1.05, rtol=1e-12) and wider[5] == plain[5]


def test_source_sigmas_weigh_the_stack_and_refuse_a_missing_factor():
    sources = (Source(stack=4), Source(cells=2))
    sized = dataclasses.replace(fake_sized(_design((0.02,)), ["tt"], s_ref=0.004, cell_sigma=0.025),
                                cascode_share=(0.015,))
    rows = devices.source_sigmas(sources, sized, ["tt"], (0.02,), [{4: 1.07}])
    # the stack: sqrt((1.07 * 2%)^2 + 1.5%^2) / 2 with the reference's 0.4%; the cells: 2.5% / sqrt(2)
    assert rows[0]["tt"] == pytest.approx(math.hypot(math.sqrt(0.0214 ** 2 + 0.015 ** 2) / 2, 0.004) * 100, rel=1e-5)
    assert rows[1]["tt"] == pytest.approx(math.hypot(0.025 / math.sqrt(2), 0.004) * 100, rel=1e-5)
    with pytest.raises(DacresError, match="stack of 4 has no weighted spread at tt"):
        devices.source_sigmas(sources, sized, ["tt"], (0.02,), [{}])
    with pytest.raises(DacresError, match="at each of 1 corners"):
        devices.source_sigmas(sources, sized, ["tt"], (0.02,), None)


def test_weight_runs_of_the_kit(tmp_path):
    # stacks of 2 and 3 of the 5/0.525 um device at 3.90625 uA and VSD = 0.45 V, tt
    corner = Corner("tt", "tt", 3.3, 27)
    device_ = Unit(4, 3.90625e-6, 1, 5.0, 0.525, (10.4,), (0.16,), (0.031,))
    settings = dataclasses.replace(load_settings(SETTINGS), source_vsd=0.45)
    runs = sizer.weight_runs(device_, corner, [2, 3], settings, tmp_path)
    sweep, copies = run_all(runs, jobs=2, label="test")
    found = sizer.read_weights({**sweep, **copies}, [2, 3])
    lone = found[1][0]
    assert lone.c == pytest.approx(1.0, abs=1e-3) and 8 < lone.w < 13
    for count in (2, 3):
        stack = found[count]
        # the device at the drain end weighs more than the one at VDD, by its gate and by its current
        assert stack[-1].w > 1.5 * stack[0].w and stack[-1].c > 0.9 * stack[0].c
        assert 0.9 < stack[0].k_beta < 1.1 and 0.9 < stack[0].k_w < 1.1 and 1.0 < stack[-1].k_l < 4.0
    factors = sizer.stack_factors(found, device_, SQUARES)
    assert 1.01 < factors[2] < factors[3] < 1.08
