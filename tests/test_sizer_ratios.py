import dataclasses
import json
import math
import shutil
import subprocess
import sys

import numpy
import pytest

from dacres import DacresError
from dacres.sizer.ratios import (
    Criterion, Least, Ratios, Source, build_ratios, confidences, criterion_table, full_scale_problem, largest,
    least_confidence, stack_factor, thesis_ratios,
)
from dacres.sizer.settings import load_limits, load_settings

from sizer_helpers import BINDING, FIXTURES, LIMITS, ROOT, SETTINGS, _put, settings_file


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


@pytest.mark.parametrize("factor, inside", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_sum_of_the_sources_just_inside_and_past_the_fullscale_row(factor, inside):
    settings = dataclasses.replace(load_settings(SETTINGS), full_scale_ma=1.0)
    limits = load_limits(LIMITS)
    low = Ratios((Source(cells=1),), 8, 1024 * 0.9 * factor)
    assert (full_scale_problem(low, settings, limits) is None) == inside
    high = dataclasses.replace(settings, full_scale_ma=1.1 / factor)
    message = full_scale_problem(Ratios((Source(cells=1),), 8, 1024.0), high, limits)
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


# DELIBERATE TEST BUG

PATCHED_SEARCH = """
import json, sys
from dacres.sizer.ratios import Criterion
from dacres.sizer.search import search
from dacres.sizer.settings import load_settings
from dacres.sizer.unit import Unit
settings = load_settings(sys.argv[1])
criterion = Criterion(4.0, 0.0, 0.005, 0.01, 1)
lengths = settings.search.lengths()
units = [Unit(8, 7.8125e-6, 1, 0.5, l_um, (6.0, 6.0), (0.2, 0.2), (0.02 / l_um, 0.018 / l_um)) for l_um in lengths]
design = search(14, settings, criterion, {(8, 1): units})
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


def test_stack_factor_of_cells_is_1_and_a_missing_one_is_refused():
    assert stack_factor(Source(cells=3), {}) == 1.0
    assert stack_factor(Source(stack=3), {3: 1.04}) == 1.04
    for factors in ({}, {3: 0.0}, {3: float("nan")}, None):
        with pytest.raises(DacresError, match="the stack of 3 has no weighted spread"):
            stack_factor(Source(stack=3), factors)
