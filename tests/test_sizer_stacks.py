import dataclasses
import math

import numpy
import pytest

from dacres import DacresError
from dacres.corners import Corner
from dacres.sizer.ratios import confidences, least_confidence
from dacres.sizer.settings import load_settings
from dacres.sizer.stacks import (
    StackDevice, check_design, measured_deltas, read_weights, spread_factor, stack_factors, stack_run, stack_spread,
    weight_runs, worst_error,
)
from dacres.sizer.unit import Unit
from dacres.spice import Run, deck_template, run_all

from sizer_helpers import BINDING, SETTINGS, _design, alike, unit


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
    assert worst_error(errors) == 0.009
    sources = _design(0.01).ratios.sources
    deltas = measured_deltas(sources, 8, errors)
    # corner one sums 0.002 + 0.0035556 = 0.0055556 LSB after source 1, corner two 0.001 + 0.000889 = 0.001889;
    # after source 2 corner two leads: 0.001889 + 0.0144 = 0.016289 against 0.0055556 + 0.0016 = 0.0071556
    assert deltas[1] == pytest.approx(0.002 + 0.004 * 8 / 9)
    assert deltas[2] == pytest.approx(0.001 + 0.001 * 8 / 9 + 0.009 * 1.6)
    assert deltas[5] == deltas[4]


# STACK RATIO AGAINST A SECOND DECK

def test_stack_error_against_the_sub_unit_deck(tmp_path):
    # The characterisation's sub-unit deck draws a stack of eight source devices in its own way; both
    # must give the same ratio for the 3.4/1.0 um device at 7.8125 uA and VSD = 0.77 V.
    corner = Corner("tt", "tt", 3.3, 27)
    device = Unit(8, 7.8125e-6, 1, 3.4, 1.0, (6.0,), (0.2,), (0.01,))
    settings = load_settings(SETTINGS)
    settings = dataclasses.replace(settings, source_vsd=0.77)
    stack = stack_run(device, corner, [2, 8], settings, tmp_path / "stacks")
    candidate = dataclasses.make_dataclass("Candidate", ["name", "count", "parameters"])
    deck = deck_template("subunit_ratio.sp.j2").render(
        corner=corner, source="w=3.4u l=1u ng=1 m=1", unit_current_ua=7.8125, vsd=0.77,
        candidates=[candidate("c", 8, "w=3.4u l=1u ng=1 m=1")])
    other = Run(name="tt subunit", folder=tmp_path / "subunit", deck=deck, figures=("i_source", "ratio_c"))
    first, second = run_all([stack, other], jobs=2, label="test")
    assert first["i_source"] == pytest.approx(7.8125, rel=1e-2)
    assert first["error_8"] == pytest.approx(second["ratio_c"] * 8 - 1, abs=2e-5)
    assert 0 < abs(first["error_8"]) < 0.02


# STACK WEIGHTS

SQUARES = numpy.array([0.004, 0.0045, 0.003, 0.003]) ** 2     # a_beta, a_vt, s_w, s_l near the kit's PMOS


def device(w, c, k_beta=0.97, k_w=0.96, k_l=1.6):
    return StackDevice(w, c, k_beta, k_w, k_l)


@pytest.mark.parametrize("count", [2, 3, 27])
@pytest.mark.parametrize("scale", [1.0, 0.999])
def test_equal_weights_give_sigma_u_over_root_n_exactly(count, scale):
    lone = device(10.4, 1.0)
    stack = [device(10.4 * scale / count, scale / count)] * count
    assert spread_factor(stack, lone, 5.0, 0.525, SQUARES) == pytest.approx(1.0, abs=1e-12)
    sigma_u = stack_spread([lone], 5.0, 0.525, SQUARES)
    assert stack_spread(stack, 5.0, 0.525, SQUARES) == pytest.approx(sigma_u / math.sqrt(count), rel=1e-12)


def test_reversed_weights_give_the_same_spread():
    stack = [device(0.55 + 0.1 * index, 0.109 - 0.002 * index, k_l=1.4 + 0.04 * index) for index in range(10)]
    lone = device(10.0, 1.0)
    forward = spread_factor(stack, lone, 5.0, 0.525, SQUARES)
    assert spread_factor(stack[::-1], lone, 5.0, 0.525, SQUARES) == pytest.approx(forward, rel=1e-14)
    assert forward > 1.0


def test_threshold_weights_against_a_hand_calculation():
    # With only the threshold term, a stack whose c add up to 1 has sigma^2 = sum (w A_VT)^2 / (W L), and
    # the lone device with gm/ID equal to the stack's sum of w gives the factor sqrt(n sum w^2) / sum w:
    # for w = 1 and 3, sqrt(2 * 10) / 4 = 1.1180.
    squares = numpy.array([0.0, 0.0045 ** 2, 0.0, 0.0])
    stack = [device(1.0, 0.5), device(3.0, 0.5)]
    assert spread_factor(stack, device(4.0, 1.0), 2.0, 1.0, squares) == pytest.approx(math.sqrt(20) / 4, rel=1e-12)
    assert stack_spread(stack, 2.0, 1.0, squares) == pytest.approx(math.sqrt(10) * 0.0045 / math.sqrt(2), rel=1e-12)
    # a current term enters through c, not w: mobility alone, c = 0.25 and 0.75, k_beta 1
    squares = numpy.array([0.004 ** 2, 0.0, 0.0, 0.0])
    stack = [device(1.0, 0.25, k_beta=1.0), device(3.0, 0.75, k_beta=1.0)]
    assert stack_spread(stack, 2.0, 1.0, squares) == pytest.approx(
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
        spread_factor(stack, device(10.0, 1.0), 5.0, 0.525, SQUARES, "the stack of 3")
    with pytest.raises(DacresError, match="has no devices"):
        stack_spread([], 5.0, 0.525, SQUARES)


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
    devices_ = read_weights(weight_figures([2, 3]), [2, 3])
    assert sorted(devices_) == [1, 2, 3] and len(devices_[3]) == 3
    first = devices_[3][0]
    assert (first.w, first.c) == (pytest.approx(10 / 3), pytest.approx(1 / 3))
    assert (first.k_w, first.k_l, first.k_beta) == (pytest.approx(0.96), pytest.approx(1.6), pytest.approx(0.97))
    factors = stack_factors(devices_, unit(0.03, l_um=0.525), SQUARES)
    assert factors == {2: pytest.approx(1.0, abs=1e-9), 3: pytest.approx(1.0, abs=1e-9)}
    # the device at the stack's drain weighs three times the one at VDD
    rising = weight_figures([3], w=lambda count, stage: 10.0 * stage / 6 if count == 3 else 10.0)
    factor = stack_factors(read_weights(rising, [3]), unit(0.03, l_um=0.525), SQUARES)[3]
    assert 1.0 < factor < math.sqrt(3 * 14) / 6 * 1.0001


@pytest.mark.parametrize("copy, passed", [(1 + 0.0099, True), (1 + 0.0101, False), (1 - 0.0099, True),
                                          (1 - 0.0101, False)])
def test_a_copy_just_past_its_tolerance_is_refused(copy, passed):
    figures = weight_figures([2])
    figures["i(vp2_2_n)"] *= copy
    if passed:
        read_weights(figures, [2])
    else:
        with pytest.raises(DacresError, match="copy of device 2 of the stack of 2 carries"):
            read_weights(figures, [2])


@pytest.mark.parametrize("share, passed", [(1.00099, True), (1.00101, False), (0.99901, True), (0.99899, False)])
def test_weights_whose_shares_miss_1_just_past_the_tolerance_are_refused(share, passed):
    figures = weight_figures([3], share=share)
    if passed:
        read_weights(figures, [3])
    else:
        with pytest.raises(DacresError, match="devices of the stack of 1 reach its current by"):
            read_weights(figures, [3])


def test_weight_runs_with_a_missing_figure_or_lone_device_fail():
    figures = weight_figures([2])
    del figures["i(vp2_1_l)"]
    with pytest.raises(DacresError, match=r"figure i\(vp2_1_l\) is missing"):
        read_weights(figures, [2])
    devices_ = read_weights(weight_figures([2]), [2])
    del devices_[1]
    with pytest.raises(DacresError, match="lone source device is missing"):
        stack_factors(devices_, unit(0.03), SQUARES)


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


def test_weight_runs_of_the_kit(tmp_path):
    # stacks of 2 and 3 of the 5/0.525 um device at 3.90625 uA and VSD = 0.45 V, tt
    corner = Corner("tt", "tt", 3.3, 27)
    device_ = Unit(4, 3.90625e-6, 1, 5.0, 0.525, (10.4,), (0.16,), (0.031,))
    settings = dataclasses.replace(load_settings(SETTINGS), source_vsd=0.45)
    runs = weight_runs(device_, corner, [2, 3], settings, tmp_path)
    sweep, copies = run_all(runs, jobs=2, label="test")
    found = read_weights({**sweep, **copies}, [2, 3])
    lone = found[1][0]
    assert lone.c == pytest.approx(1.0, abs=1e-3) and 8 < lone.w < 13
    for count in (2, 3):
        stack = found[count]
        # the device at the drain end weighs more than the one at VDD, by its gate and by its current
        assert stack[-1].w > 1.5 * stack[0].w and stack[-1].c > 0.9 * stack[0].c
        assert 0.9 < stack[0].k_beta < 1.1 and 0.9 < stack[0].k_w < 1.1 and 1.0 < stack[-1].k_l < 4.0
    factors = stack_factors(found, device_, SQUARES)
    assert 1.01 < factors[2] < factors[3] < 1.08
