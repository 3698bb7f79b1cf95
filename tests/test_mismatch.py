import dataclasses
import json
import math
import shutil
from pathlib import Path

import numpy
import pytest

from dacres import DacresError, cli, mismatch, plots
from dacres.corners import load_corners
from dacres.mismatch import (
    Coefficients, Curve, DeviceModel, Geometry, Measured, Point, Row, Sample, Sensitivity, agreement_row,
    check_points, deviations, draw_rows, fit, geometry_points, kit_parameters, load_mismatch, predict,
    ratio_row, read_curve, read_draws, read_sample, worst,
)
from dacres.spice import ngspice_folder, run_all

CASES = Path(__file__).parent / "cases"
PMOS_KIT = Coefficients(a_beta=0.004, a_vt=0.0045, s_w=0.003, s_l=0.003)   # um, as the kit's library gives


# SYNTHETIC MONTE CARLO
# Deviations drawn from the fit's own linear model with known coefficients and sensitivities.

FIT_GEOMETRIES = (
    Geometry("g1", 0.5, 0.4), Geometry("g2", 10.0, 0.4), Geometry("g3", 1.0, 1.0), Geometry("g4", 0.5, 2.0),
    Geometry("g5", 3.2, 3.2), Geometry("g6", 2.0, 5.0), Geometry("g7", 0.5, 12.0),
)
GM_IDS = (2.0, 5.0, 10.0, 15.0)


def flat_curve(k_beta=1.0, k_w=1.0, k_l=1.0):
    gm_id = numpy.linspace(16.0, 1.5, 59)
    ones = numpy.ones_like(gm_id)
    return Curve(vgs=numpy.linspace(0.6, 2.0, 59), current=ones * 1e-6, gm_id=gm_id,
                 k_w=ones * k_w, k_l=ones * k_l, k_beta=ones * k_beta)


def synthetic(geometry, coefficients, count, generator, k_beta=1.0, k_w=1.0, k_l=1.0, gm_ids=GM_IDS):
    area = math.sqrt(geometry.m * geometry.w_um * geometry.l_um)
    dv = generator.normal(0, coefficients.a_vt / area, count)
    du = generator.normal(0, coefficients.a_beta / area, count)
    dw = generator.normal(0, coefficients.s_w, count)
    dl = generator.normal(0, coefficients.s_l, count)
    x = numpy.column_stack([-g * dv + k_beta * du + k_w * dw / geometry.w_um - k_l * dl / geometry.l_um
                            for g in gm_ids])
    return Measured(geometry, x, numpy.array(gm_ids), numpy.linspace(1.5, 0.6, len(gm_ids)))


SENSITIVITIES = {"k_beta": 0.9, "k_w": 0.8, "k_l": 1.3}


@pytest.fixture(scope="module")
def measured():
    generator = numpy.random.default_rng(5)
    return [synthetic(geometry, PMOS_KIT, 20000, generator, **SENSITIVITIES) for geometry in FIT_GEOMETRIES]


def test_fit_recovers_known_coefficients(measured):
    curves = {geometry.name: flat_curve(**SENSITIVITIES) for geometry in FIT_GEOMETRIES}
    result = fit(measured, curves, resamples=20)
    for name in mismatch.PARAMETERS:
        assert getattr(result.coefficients, name) == pytest.approx(getattr(PMOS_KIT, name), rel=0.04), name
    assert numpy.all(result.spread > 0) and numpy.all(result.spread < 0.05)
    # four points and one threshold-free combination at each geometry
    assert len(result.points) == 5 * len(FIT_GEOMETRIES)
    assert all(point.loadings[1] == 0 for point in result.points if point.combination)


def test_standard_error_against_repeated_monte_carlo():
    # second simulation: the resampled standard error of a coefficient against the spread of the
    # coefficient over independent draws of the same geometries
    generator = numpy.random.default_rng(11)
    curves = {geometry.name: flat_curve(**SENSITIVITIES) for geometry in FIT_GEOMETRIES}
    results = [fit([synthetic(geometry, PMOS_KIT, 2000, generator, **SENSITIVITIES) for geometry in FIT_GEOMETRIES],
                   curves, resamples=40) for _ in range(12)]
    for index, name in enumerate(mismatch.PARAMETERS):
        values = numpy.array([getattr(result.coefficients, name) for result in results])
        observed = numpy.std(values, ddof=1) / numpy.mean(values)
        resampled = numpy.mean([result.spread[index] for result in results])
        assert 0.6 < resampled / observed < 1.6, (name, resampled, observed)


def test_plain_fit_takes_the_sensitivities_into_the_coefficients(measured):
    # with every k = 1 the fitted edge spreads carry the k of the data: s_L by 1.3, s_W by 0.8
    result = fit(measured, resamples=0)
    assert result.plain
    assert result.coefficients.s_l == pytest.approx(1.3 * PMOS_KIT.s_l, rel=0.05)
    assert result.coefficients.s_w == pytest.approx(0.8 * PMOS_KIT.s_w, rel=0.08)


def test_threshold_free_combination_has_the_right_spread():
    # hand calculation: y = x(2) - (2/15) x(15) keeps k_beta (1 - 2/15) of the mobility draw and
    # (1 - 2/15) of each edge draw
    geometry = Geometry("g", 3.2, 3.2)
    generator = numpy.random.default_rng(9)
    item = synthetic(geometry, PMOS_KIT, 200000, generator)
    combination = [point for point in geometry_points(item) if point.combination][0]
    keep = 1 - 2 / 15
    expected = math.sqrt((keep * 0.004) ** 2 / 3.2 ** 2 + (keep * 0.003 / 3.2) ** 2 * 2)
    assert combination.sigma == pytest.approx(expected, rel=0.01)
    assert combination.model(PMOS_KIT.squares()) == pytest.approx(expected, rel=1e-9)


def test_combination_takes_the_least_and_greatest_gm_id_in_both_orders():
    geometry = Geometry("g", 1.0, 1.0)
    item = synthetic(geometry, PMOS_KIT, 3000, numpy.random.default_rng(2))
    backwards = dataclasses.replace(item, x=item.x[:, ::-1], gm_id=item.gm_id[::-1], vgs=item.vgs[::-1])
    forward = [point for point in geometry_points(item) if point.combination][0]
    reverse = [point for point in geometry_points(backwards) if point.combination][0]
    assert forward.gm_id == reverse.gm_id == 2.0
    assert forward.sigma == pytest.approx(reverse.sigma, rel=1e-12)
    assert forward.loadings == pytest.approx(reverse.loadings, rel=1e-12)


def test_fit_refuses_fewer_than_three_geometries(measured):
    with pytest.raises(DacresError, match="at least 3 geometries, not 2"):
        fit(measured[:2], resamples=0)


def test_fit_refuses_fewer_than_three_bias_points(measured):
    short = [dataclasses.replace(item, x=item.x[:, :2], gm_id=item.gm_id[:2], vgs=item.vgs[:2]) for item in measured]
    # the threshold-free combination does not count as a bias point
    with pytest.raises(DacresError, match="at least 3 bias points at every geometry; 0.5/0.4 um has 2"):
        fit(short, resamples=0)
    one_short = list(measured)
    one_short[3] = short[3]
    with pytest.raises(DacresError, match="0.5/2 um has 2"):
        fit(one_short, resamples=0)


def test_fit_refuses_a_point_without_spread(measured):
    flat = list(measured)
    flat[0] = dataclasses.replace(flat[0], x=numpy.zeros_like(flat[0].x))
    with pytest.raises(DacresError, match="no usable spread"):
        fit(flat, resamples=0)


def test_fit_refuses_a_coefficient_at_zero(measured, monkeypatch):
    monkeypatch.setattr(mismatch, "solve", lambda points: numpy.array([1e-5, 2e-5, 0.0, 9e-6]))
    with pytest.raises(DacresError, match="leaves s_w at zero"):
        fit(measured, resamples=0)


def test_worst_picks_the_greatest_magnitude_in_both_orders():
    items = [("a", 0.02), ("b", -0.09), ("c", 0.05)]
    assert worst(items, lambda item: item[1])[0] == "b"
    assert worst(items[::-1], lambda item: item[1])[0] == "b"
    assert worst([("a", 0.03), ("b", 0.04)], lambda item: item[1])[0] == "b"
    assert worst([("b", 0.04), ("a", 0.03)], lambda item: item[1])[0] == "b"
    with pytest.raises(DacresError, match="nothing"):
        worst([], abs)
    with pytest.raises(DacresError, match="not finite"):
        worst([("a", math.nan)], lambda item: item[1])


def test_worst_residual_of_a_fit_in_both_orders(measured):
    result = fit(measured[:3], resamples=0)
    residuals = [abs(result.residual(point)) for point in result.points]
    expected = result.points[int(numpy.argmax(residuals))]
    assert worst(result.points, result.residual) is expected
    assert worst(result.points[::-1], result.residual) is expected


# CHECK ROWS

@pytest.mark.parametrize("value, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_recovery_limit_is_ten_percent_both_ways(value, passed):
    row = ratio_row("sg13_hv_pmos", "recovers", value * 0.0045, 0.0045, mismatch.RECOVERY_TOLERANCE)
    assert row.passed is passed


def test_ratio_row_fails_on_a_zero_or_missing_reference():
    assert not ratio_row("d", "c", 1.0, 0.0, 0.1).passed
    assert not ratio_row("d", "c", math.nan, 1.0, 0.1).passed


def test_recovery_rows_name_each_coefficient():
    rows = mismatch.recovery_rows("sg13_hv_pmos", Coefficients(0.0041, 0.0045, 0.0034, 0.003), PMOS_KIT)
    assert [row.passed for row in rows] == [True, True, False, True]
    assert "s_w: 3.4 against 3 nm, +13.3%" in rows[2].check + ": " + rows[2].text


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_row_takes_the_worst_pair_in_both_orders(order):
    pairs = [("a", 10.0, 10.0), ("b", 10.2, 10.0), ("c", 9.95, 10.0)][::order]
    row = agreement_row("d", pairs)
    assert not row.passed and "at b" in row.text
    inside = [("a", 10.0, 10.0), ("b", 10.0999, 10.0), ("c", 9.95, 10.0)][::order]
    row = agreement_row("d", inside)
    assert row.passed and "at b" in row.text


def good_draws(generator, count=500, geometry=Geometry("d", 1.0, 1.0), kit=PMOS_KIT):
    area = math.sqrt(geometry.w_um * geometry.l_um)
    return numpy.column_stack([
        geometry.w_um + generator.normal(0, kit.s_w, count), geometry.l_um + generator.normal(0, kit.s_l, count),
        generator.normal(0, kit.a_vt / area, count), 1 + generator.normal(0, kit.a_beta / area, count),
    ])


def test_draw_rows_pass_on_independent_draws():
    generator = numpy.random.default_rng(3)
    first, other = good_draws(generator), good_draws(generator)
    rows = draw_rows("d", Geometry("d", 1.0, 1.0), PMOS_KIT, first, first.copy(), other)
    assert all(row.passed for row in rows), [row for row in rows if not row.passed]
    assert len(rows) == 2 + 4 * 4 + 6


def failed_checks(rows):
    return {row.check for row in rows if not row.passed}


def test_draw_rows_catch_a_shared_draw():
    generator = numpy.random.default_rng(3)
    first, other = good_draws(generator), good_draws(generator)
    shared = first.copy()
    shared[:, 2] = shared[0, 2]
    failed = failed_checks(draw_rows("d", Geometry("d", 1.0, 1.0), PMOS_KIT, shared, shared, other))
    assert "every instance draws its own delvto" in failed
    assert "standard deviation of the drawn delvto" in failed


def test_draw_rows_catch_a_seed_that_does_not_hold():
    generator = numpy.random.default_rng(3)
    first, again, other = good_draws(generator), good_draws(generator), good_draws(generator)
    failed = failed_checks(draw_rows("d", Geometry("d", 1.0, 1.0), PMOS_KIT, first, again, other))
    assert failed == {"one seed draws the same values twice"}
    failed = failed_checks(draw_rows("d", Geometry("d", 1.0, 1.0), PMOS_KIT, first, first, first))
    assert failed == {"another seed draws other values"}


def test_draw_rows_catch_a_wrong_size_and_neighbours_that_follow():
    generator = numpy.random.default_rng(3)
    first, other = good_draws(generator), good_draws(generator)
    wide = first.copy()
    wide[:, 3] = 1 + (wide[:, 3] - 1) * 1.2
    assert failed_checks(draw_rows("d", Geometry("d", 1.0, 1.0), PMOS_KIT, wide, wide, other)) == \
        {"standard deviation of the drawn factuo"}
    following = first.copy()
    following[1:, 0] = 0.5 * following[:-1, 0] + 0.5 * following[1:, 0]
    assert "neighbouring instances' w" in failed_checks(
        draw_rows("d", Geometry("d", 1.0, 1.0), PMOS_KIT, following, following, other))
    tied = first.copy()
    tied[:, 3] = 1 + (tied[:, 2] / PMOS_KIT.a_vt) * PMOS_KIT.a_beta
    assert "drawn delvto against factuo" in failed_checks(
        draw_rows("d", Geometry("d", 1.0, 1.0), PMOS_KIT, tied, tied, other))


# READING THE RUNS

def write_rows(path, rows):
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


def current_rows(bias_vgs, sign, count=3, scale=1.0):
    rows = []
    for vgs in bias_vgs:
        nominal = 1e-6 * vgs
        rows.append([0.0, sign * vgs, 20 * nominal, nominal, -sign * nominal]
                    + [-sign * nominal * scale * (1 + 0.01 * i) for i in range(count)])
    return rows


@pytest.mark.parametrize("sign", [1, -1])
def test_read_sample_takes_signs_and_columns(tmp_path, sign):
    write_rows(tmp_path / mismatch.CURRENT_FILE, current_rows([1.0, 0.8], sign))
    sample = read_sample(tmp_path, 3, [1.0, 0.8], sign)
    assert sample.gm_id == pytest.approx([20.0, 20.0])
    assert sample.nominal == pytest.approx([1e-6, 0.8e-6])
    assert sample.currents[2] == pytest.approx([1.02e-6, 1.02 * 0.8e-6])


def test_read_sample_fails_on_missing_or_garbled_output(tmp_path):
    with pytest.raises(DacresError, match="cannot read"):
        read_sample(tmp_path, 3, [1.0], 1)
    path = write_rows(tmp_path / mismatch.CURRENT_FILE, current_rows([1.0, 0.8], 1))
    with pytest.raises(DacresError, match="2 rows, expected 3"):
        read_sample(tmp_path, 3, [1.0, 0.8, 0.7], 1)
    with pytest.raises(DacresError, match="columns, expected 9"):
        read_sample(tmp_path, 4, [1.0, 0.8], 1)
    with pytest.raises(DacresError, match="are not the bias points"):
        read_sample(tmp_path, 3, [1.0, 0.7], 1)
    flipped = current_rows([1.0, 0.8], 1)
    flipped[1][-1] *= -1
    write_rows(path, flipped)
    with pytest.raises(DacresError, match="not positive"):
        read_sample(tmp_path, 3, [1.0, 0.8], 1)
    write_rows(path, current_rows([1.0, 0.8], 1))
    path.write_text(path.read_text().replace("e-07", "e-0x", 1))
    with pytest.raises(DacresError, match="not a row of numbers"):
        read_sample(tmp_path, 3, [1.0, 0.8], 1)
    path.write_text("")
    with pytest.raises(DacresError, match="no rows"):
        read_sample(tmp_path, 3, [1.0, 0.8], 1)
    write_rows(path, [row[:-1] + [math.nan] for row in current_rows([1.0, 0.8], 1)])
    with pytest.raises(DacresError, match="not finite"):
        read_sample(tmp_path, 3, [1.0, 0.8], 1)


def test_deviations_refuse_netlists_with_different_nominals():
    sample = Sample(numpy.array([1.0]), numpy.array([10.0]), numpy.array([1e-6]), numpy.array([[1.01e-6], [0.99e-6]]))
    assert deviations([sample, sample])[:, 0] == pytest.approx([0.01, -0.01, 0.01, -0.01])
    other = dataclasses.replace(sample, nominal=numpy.array([1.1e-6]))
    with pytest.raises(DacresError, match="nominal device differs"):
        deviations([sample, other])


def test_read_draws_scales_width_and_length(tmp_path):
    write_rows(tmp_path / mismatch.DRAWS_FILE, [[0.0, 1.001e-6, 2e-6, 0.001, 1.002, 0.999e-6, 2e-6, -0.001, 0.998]])
    values = read_draws(tmp_path, 2)
    assert values[0] == pytest.approx([1.001, 2.0, 0.001, 1.002])
    assert values[1] == pytest.approx([0.999, 2.0, -0.001, 0.998])
    with pytest.raises(DacresError, match="columns, expected 13"):
        read_draws(tmp_path, 3)


# sensitivity run output of a smooth model: I = I_s ln(1 + exp((VGS - VT) / (2 n U_T)))^2
def curve_files(folder, geometry, sign, k_w=0.9, k_l=1.2, k_beta=0.95, falling=True):
    vgs = numpy.arange(round(mismatch.VGS_STOP / mismatch.VGS_STEP) + 1) * mismatch.VGS_STEP
    slope = 2 * 1.3 * 0.02585
    u = (vgs - 0.6) / slope
    soft = numpy.log1p(numpy.exp(u))
    current = 1e-6 * soft ** 2
    gm = 1e-6 * 2 * soft / (1 + numpy.exp(-u)) / slope
    if not falling:
        gm = gm * (1 + 0.3 * (vgs > 2.0))
    nominal = numpy.column_stack([sign * vgs, gm, current, -sign * current,
                                  -sign * current * (1 + mismatch.STEP * k_w), -sign * current * (1 - mismatch.STEP * k_l)])
    mobility = numpy.column_stack([sign * vgs, -sign * current * (1 + mismatch.FACTUO_STEP * k_beta)])
    write_rows(Path(folder) / f"{geometry.name}_{mismatch.NOMINAL_FILE}", nominal)
    write_rows(Path(folder) / f"{geometry.name}_{mismatch.MOBILITY_FILE}", mobility)


@pytest.mark.parametrize("sign", [1, -1])
def test_read_curve_gives_sensitivities_with_their_signs(tmp_path, sign):
    geometry = Geometry("g1", 1.0, 1.0)
    curve_files(tmp_path, geometry, sign)
    curve = read_curve(tmp_path, geometry, sign)
    assert curve.k_w == pytest.approx(0.9, rel=1e-6)
    assert curve.k_l == pytest.approx(1.2, rel=1e-6)
    assert curve.k_beta == pytest.approx(0.95, rel=1e-5)
    assert numpy.all(numpy.diff(curve.gm_id) < 0) and curve.gm_id[0] <= mismatch.GM_ID_GRID[-1] + 1
    assert curve.at_gm_id(10.0, "k_l") == pytest.approx(1.2, rel=1e-6)
    with pytest.raises(DacresError, match="outside"):
        curve.at_gm_id(0.5, "k_l")


def test_read_curve_fails_on_missing_garbled_or_rising_output(tmp_path):
    geometry = Geometry("g1", 1.0, 1.0)
    with pytest.raises(DacresError, match="cannot read"):
        read_curve(tmp_path, geometry, 1)
    curve_files(tmp_path, geometry, 1, falling=False)
    with pytest.raises(DacresError, match="does not fall steadily"):
        read_curve(tmp_path, geometry, 1)
    curve_files(tmp_path, geometry, 1)
    path = tmp_path / f"g1_{mismatch.MOBILITY_FILE}"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(DacresError, match="rows, expected 661"):
        read_curve(tmp_path, geometry, 1)
    path.write_text("\n".join(lines[:-1] + [lines[-1].replace("e", "x", 1)]) + "\n")
    with pytest.raises(DacresError, match="not a row of numbers"):
        read_curve(tmp_path, geometry, 1)


# PREDICTION

def unit_sensitivity(k=1.0):
    gm_id = numpy.array(mismatch.GM_ID_GRID)
    w_um = numpy.array(mismatch.W_GRID_UM)
    l_um = numpy.array((0.4,) + mismatch.L_GRID_TAIL_UM)
    return Sensitivity(gm_id=gm_id, w_um=w_um, l_um=l_um, k_w=numpy.full((len(w_um), len(gm_id)), k),
                       k_l=numpy.full((len(l_um), len(gm_id)), k), k_beta=numpy.full((len(l_um), len(gm_id)), k))


def test_predict_against_a_hand_calculation():
    model = DeviceModel("sg13_hv_pmos", PMOS_KIT, unit_sensitivity())
    # (0.004^2 + (10 * 0.0045)^2) / (0.5 * 18.2) + (0.003 / 0.5)^2 + (0.003 / 18.2)^2 = 2.6031e-4
    assert predict(model, 18.2, 10.0, finger_w_um=0.5) == pytest.approx(0.0161341, rel=1e-5)
    # m = 4 divides the area terms alone: 5.6071e-5 + 3.6e-5 + 2.717e-8 = 9.2098e-5
    assert predict(model, 18.2, 10.0, finger_w_um=0.5, m=4) == pytest.approx(0.0095968, rel=1e-4)


def test_predict_looks_up_the_finger_width():
    sensitivity = unit_sensitivity()
    k_w = sensitivity.k_w.copy()
    k_w[0] = 0.5                 # fingers of 0.5 um
    model = DeviceModel("sg13_hv_pmos", PMOS_KIT, dataclasses.replace(sensitivity, k_w=k_w))
    one = predict(model, 10.0, 5.0, finger_w_um=1.0)
    two = predict(model, 10.0, 5.0, finger_w_um=0.5, fingers=2)
    area = (0.004 ** 2 + (5 * 0.0045) ** 2) / 10.0 + (0.003 / 10.0) ** 2
    assert one == pytest.approx(math.sqrt(area + 0.003 ** 2), rel=1e-3)
    assert two == pytest.approx(math.sqrt(area + (0.5 * 0.003) ** 2), rel=1e-6)


def test_four_fingers_by_finger_width_and_by_total_width_agree():
    sensitivity = unit_sensitivity()
    k_w = sensitivity.k_w.copy()
    k_w[0] = 0.5
    model = DeviceModel("sg13_hv_pmos", PMOS_KIT, dataclasses.replace(sensitivity, k_w=k_w))
    by_finger = predict(model, 2.0, 10.0, finger_w_um=0.5, fingers=4)
    by_total = predict(model, 2.0, 10.0, total_w_um=2.0, fingers=4)
    assert by_finger == by_total
    # area terms over the whole 2 um x 2 um, the width term on the total width with k_W of a 0.5 um finger
    expected = math.sqrt((0.004 ** 2 + (10 * 0.0045) ** 2) / 4.0 + (0.5 * 0.003 / 2.0) ** 2 + (0.003 / 2.0) ** 2)
    assert by_finger == pytest.approx(expected, rel=1e-9)
    # the finger width of a 4-finger device read as its total width doubles the spread
    assert predict(model, 2.0, 10.0, total_w_um=0.5) > 1.9 * by_finger


@pytest.mark.parametrize("arguments, keywords, message", [
    ((1.0, 1.9), {"finger_w_um": 1.0}, "outside the span of the fit, 2 to 15"),
    ((1.0, 15.2), {"finger_w_um": 1.0}, "outside the span of the fit"),
    ((1.0, 5.0), {"finger_w_um": 0.4}, "finger width 0.4 um is outside"),
    ((1.0, 5.0), {"finger_w_um": 10.5}, "finger width 10.5 um is outside"),
    ((1.0, 5.0), {"total_w_um": 1.6, "fingers": 4}, "finger width 0.4 um is outside"),
    ((0.3, 5.0), {"finger_w_um": 1.0}, "length 0.3 um is outside"),
    ((31.0, 5.0), {"finger_w_um": 1.0}, "length 31 um is outside"),
    ((1.0, 5.0), {"finger_w_um": -1.0}, "finger width must be a positive number"),
    ((1.0, 5.0), {"total_w_um": math.inf}, "total width must be a positive number"),
    ((math.nan, 5.0), {"finger_w_um": 1.0}, "L must be a positive number"),
    ((1.0, 5.0), {}, "give the width either as finger_w_um or as total_w_um"),
    ((1.0, 5.0), {"finger_w_um": 1.0, "total_w_um": 2.0}, "give the width either"),
])
def test_predict_refuses_inputs_outside_its_grids(arguments, keywords, message):
    model = DeviceModel("sg13_hv_pmos", PMOS_KIT, unit_sensitivity())
    with pytest.raises(DacresError, match=message):
        predict(model, *arguments, **keywords)


def test_predict_takes_no_width_by_position():
    model = DeviceModel("sg13_hv_pmos", PMOS_KIT, unit_sensitivity())
    with pytest.raises(TypeError):
        predict(model, 0.5, 18.2, 10.0)


@pytest.mark.parametrize("key, value", [("m", 0), ("m", 1.5), ("fingers", 0), ("m", True)])
def test_predict_refuses_a_bad_count(key, value):
    model = DeviceModel("sg13_hv_pmos", PMOS_KIT, unit_sensitivity())
    with pytest.raises(DacresError, match=f"{key} must be a whole number"):
        predict(model, 1.0, 5.0, finger_w_um=1.0, **{key: value})


def test_plot_draws_the_curves_it_is_given(tmp_path, measured):
    # the plot takes its predicted lines as data; a geometry without one is refused
    model = DeviceModel("sg13_hv_pmos", PMOS_KIT, unit_sensitivity())
    curves = {geometry.name: flat_curve() for geometry in FIT_GEOMETRIES}
    fits = {"sg13_hv_pmos": (fit(measured, curves, resamples=0), fit(measured, resamples=0))}
    lines = mismatch.predicted_curves(model, FIT_GEOMETRIES, count=5)
    span, sigma = lines[FIT_GEOMETRIES[2]]
    assert sigma[1] == predict(model, 1.0, float(span[1]), finger_w_um=1.0)
    path = plots.mismatch_plot(fits, {"sg13_hv_pmos": lines}, {}, tmp_path)
    assert path.stat().st_size > 10000
    del lines[FIT_GEOMETRIES[0]]
    with pytest.raises(DacresError, match="no predicted curve for sg13_hv_pmos 0.5/0.4 um"):
        plots.mismatch_plot(fits, {"sg13_hv_pmos": lines}, {}, tmp_path)


# THE DESIGN FILE

def design_file(tmp_path, change=None):
    sensitivity = unit_sensitivity(0.9)
    entry = {"fit": {"coefficients": PMOS_KIT.as_dict()}, "sensitivity": sensitivity.as_dict()}
    settings = {"gm_id_span": list(mismatch.GM_ID_SPAN)}
    record = mismatch.design_record(settings, {"sg13_hv_pmos": entry})
    if change:
        change(record)
    path = tmp_path / "mismatch.json"
    path.write_text(json.dumps(record))
    return path


def test_write_design_puts_only_a_whole_fit_in_place(tmp_path):
    path = design_file(tmp_path)
    record = json.loads(path.read_text())
    target = tmp_path / "written" / "mismatch.json"
    mismatch.write_design(record, target)
    assert json.loads(target.read_text()) == record
    record["kit"] = "nokit"
    with pytest.raises(DacresError, match="kit 'nokit'"):
        mismatch.write_design(record, target)
    assert json.loads(target.read_text())["kit"] == "ihp-sg13g2"
    assert sorted(item.name for item in target.parent.iterdir()) == ["mismatch.json"]


def test_design_file_round_trip(tmp_path):
    models = load_mismatch(design_file(tmp_path))
    model = models["sg13_hv_pmos"]
    for name in mismatch.PARAMETERS:
        assert getattr(model.coefficients, name) == pytest.approx(getattr(PMOS_KIT, name), rel=1e-12)
    assert predict(model, 1.0, 5.0, finger_w_um=1.0) == pytest.approx(
        predict(DeviceModel("sg13_hv_pmos", PMOS_KIT, unit_sensitivity(0.9)), 1.0, 5.0, finger_w_um=1.0), rel=1e-12)


def _set(path, value):
    def change(record):
        target = record
        for key in path[:-1]:
            target = target[key]
        if value is KeyError:
            del target[path[-1]]
        else:
            target[path[-1]] = value
    return change


@pytest.mark.parametrize("change, message", [
    (_set(("kit",), "nokit"), "kit 'nokit' is not ihp-sg13g2"),
    (_set(("devices",), {}), "holds no devices"),
    (_set(("gm_id_span",), [15, 2]), "two rising positive numbers"),
    (_set(("devices", "sg13_hv_pmos", "fit", "coefficients", "s_w_nm"), KeyError), "missing 's_w_nm'"),
    (_set(("devices", "sg13_hv_pmos", "fit", "coefficients", "a_vt_mV_um"), -4.5), "a_vt_mV_um must be a positive"),
    (_set(("devices", "sg13_hv_pmos", "sensitivity", "k_l"), [[1.0]]), "k_l has shape"),
    (_set(("devices", "sg13_hv_pmos", "sensitivity", "k_beta"), "x"), "k_beta is not an array of numbers"),
    (_set(("devices", "sg13_hv_pmos", "sensitivity", "gm_id"), [3.0, 4.0]), "k_w has shape|does not cover"),
])
def test_design_file_refuses_a_garbled_entry(tmp_path, change, message):
    with pytest.raises(DacresError, match=message):
        load_mismatch(design_file(tmp_path, change))


def test_design_file_refuses_a_missing_or_broken_file(tmp_path):
    with pytest.raises(DacresError, match="no such file"):
        load_mismatch(tmp_path / "none.json")
    path = tmp_path / "broken.json"
    path.write_text('{"kit": "ihp-sg13g2", ')
    with pytest.raises(DacresError, match="cannot read the mismatch fit"):
        load_mismatch(path)


def test_design_file_refuses_a_negative_sensitivity(tmp_path):
    def change(record):
        record["devices"]["sg13_hv_pmos"]["sensitivity"]["k_w"][0][0] = -0.1
    with pytest.raises(DacresError, match="k_w holds a value that is not positive"):
        load_mismatch(design_file(tmp_path, change))


# THE KIT'S PARAMETERS

def test_kit_parameters_are_read_from_the_kit():
    nmos = kit_parameters("sg13_hv_nmos")
    pmos = kit_parameters("sg13_hv_pmos")
    assert (nmos.a_vt, nmos.a_beta, nmos.s_w, nmos.s_l) == pytest.approx((0.007, 0.005, 0.003, 0.003))
    assert (pmos.a_vt, pmos.a_beta, pmos.s_w, pmos.s_l) == pytest.approx((0.0045, 0.004, 0.003, 0.003))


def test_kit_parameters_fail_on_a_missing_or_garbled_library(tmp_path):
    with pytest.raises(DacresError, match="cannot read"):
        kit_parameters("sg13_hv_pmos", tmp_path / "none.lib")
    text = (ngspice_folder() / "models" / mismatch.KIT_MISMATCH_FILE).read_text()
    path = tmp_path / "mismatch.lib"
    path.write_text(text.replace("sg13g2_hv_pmos_delvto_mm  = 0.0045", "sg13g2_hv_pmos_delvto_mm  = 4.5m"))
    with pytest.raises(DacresError, match="delvto_mm is not a number: '4.5m'"):
        kit_parameters("sg13_hv_pmos", path)
    path.write_text(text.replace(".param sg13g2_hv_pmos_dl_mm", "* dropped"))
    with pytest.raises(DacresError, match="no .param sg13g2_hv_pmos_dl_mm"):
        kit_parameters("sg13_hv_pmos", path)
    path.write_text(text + "\n.param sg13g2_hv_pmos_dw_mm = 4e-9\n")
    with pytest.raises(DacresError, match="more than one .param sg13g2_hv_pmos_dw_mm"):
        kit_parameters("sg13_hv_pmos", path)
    path.write_text(text.replace("sg13g2_hv_pmos_factuo_mm  = 0.004", "sg13g2_hv_pmos_factuo_mm  = 0"))
    with pytest.raises(DacresError, match="must be a positive number"):
        kit_parameters("sg13_hv_pmos", path)


# THE COMMAND

def arguments(tmp_path, **changes):
    values = dict(limits=str(CASES / "tt.limits.toml"), out=str(tmp_path / "out"), json=str(tmp_path / "m.json"),
                  plots=str(tmp_path / "plots"), devices=None, instances=500, netlists=4, jobs=0)
    values.update(changes)
    return type("Arguments", (), values)()


@pytest.mark.parametrize("changes, message", [
    ({"instances": 399}, "--instances must be a whole number of 400 or more"),
    ({"netlists": 0}, "--netlists must be a whole number of 1 or more"),
    ({"devices": ["sg13_hv_nfet"]}, "unknown device sg13_hv_nfet"),
])
def test_command_refuses_bad_settings(tmp_path, changes, message):
    with pytest.raises(DacresError, match=message):
        mismatch.main(arguments(tmp_path, **changes))


def test_command_needs_the_typical_corner(tmp_path):
    limits = tmp_path / "hot.limits.toml"
    limits.write_text((CASES / "tt.limits.toml").read_text().replace('name = "tt"', 'name = "hot"'))
    with pytest.raises(DacresError, match="no corner tt"):
        mismatch.main(arguments(tmp_path, limits=str(limits)))


def test_cli_reports_a_refusal(tmp_path, capsys):
    assert cli.main(["mismatch", "--instances", "10", "--out", str(tmp_path)]) == 1
    assert "dacres mismatch: --instances must be" in capsys.readouterr().err


# A REAL RUN
# The prediction with the kit's own coefficients and real sensitivities against a direct kit
# Monte Carlo of a device with m = 4, which the fit never saw; and the sensitivities of a wide,
# long device against the ideal I ~ mu W / L.

def test_prediction_against_a_direct_kit_monte_carlo(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    device = "sg13_hv_pmos"
    check = Geometry("c1", 1.5, 1.5, m=4, role="check")
    monkeypatch.setattr(mismatch, "W_GRID_UM", (0.5, 1.5, 10.0))
    monkeypatch.setattr(mismatch, "L_GRID_TAIL_UM", (1.5, 10.0))
    monkeypatch.setattr(mismatch, "geometries", lambda name: (check,))
    corner = load_corners(CASES / "tt.limits.toml")[0]

    job = mismatch.sensitivity_run(device, corner, tmp_path / "sensitivity")
    run_all([job], label="test")
    curves = {geometry.name: read_curve(job.folder, geometry, -1) for geometry in mismatch.sensitivity_geometries(device)}
    table = mismatch.sensitivity_tables(device, curves)

    # wide and long: W dlnI/dW, -L dlnI/dL and dlnI/dln mu near 1
    for name, size in (("k_w", 10.0), ("k_l", 10.0), ("k_beta", 10.0)):
        for gm_id in (5.0, 10.0):
            assert table.at(name, size, gm_id) == pytest.approx(1.0, abs=0.05), (name, gm_id)

    bias = mismatch.bias_points(curves["c1"], "c1")
    jobs = [mismatch.mc_run(device, corner, check, bias, 400, 7000 + n, tmp_path / f"mc{n}") for n in range(2)]
    run_all(jobs, label="test")
    samples = [read_sample(item.folder, 400, bias, -1) for item in jobs]
    assert samples[0].gm_id == pytest.approx(mismatch.GM_ID_TARGETS, rel=0.002)
    measured = Measured.from_samples(check, samples)
    model = DeviceModel(device, kit_parameters(device), table)
    for b, gm_id in enumerate(measured.gm_id):
        sigma = numpy.std(measured.x[:, b], ddof=1)
        assert predict(model, 1.5, float(gm_id), finger_w_um=1.5, m=4) == pytest.approx(sigma, rel=0.10), gm_id
