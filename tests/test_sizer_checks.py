import dataclasses
import math

import numpy
import pytest

from dacres import DacresError
from dacres.corners import Corner
from dacres.sizer import checks
from dacres.sizer.checks import (
    SPREAD_DEVICES, SPREAD_INSTANCES, STACK_CHECK_DEVICES, STACK_CHECK_INSTANCES, Spread, spread_parts, spread_plan,
    spread_rows, spread_runs, stack_check_parts, stack_check_plan, stack_check_report, stack_check_rows,
)
from dacres.sizer.ratios import Least, Ratios, Source
from dacres.sizer.search import Design
from dacres.sizer.settings import load_settings
from dacres.sizer.stacks import Checked
from dacres.sizer.unit import Unit
from dacres.spice import run_all

from sizer_helpers import SETTINGS


# SPREAD AGAINST THE KIT'S MONTE CARLO

def _checked(least_corner=1, stacks=(30, 2, 9), sigma=(0.02, 0.025)):
    sources = tuple(Source(stack=count) for count in stacks) + (Source(cells=1), Source(cells=4))
    design = Design(len(sources), Ratios(sources, 8, sum(source.alpha(8) for source in sources)),
                    Unit(8, 7.8125e-6, 1, 5.0, 0.565, (7.7, 8.9), (0.2, 0.17), sigma), None)
    return Checked(design, [], None, None, Least(4.1, least_corner, 4), 0.0,
                         factors=[{count: 1.0 for count in stacks}] * 2)


CORNERS = (Corner("tt", "tt", 3.3, 27), Corner("ff_cold", "ff", 3.6, -40, "bcs", "bcs"))


@pytest.mark.parametrize("stacks", [(30, 2, 9), (2, 9, 30), (9, 30, 2)])
def test_spread_plan_takes_the_unit_cell_and_the_shortest_and_longest_stacks(stacks):
    assert spread_plan(_checked(stacks=stacks), CORNERS) == [(0, 1), (0, 2), (0, 30), (1, 1), (1, 2), (1, 30)]
    assert spread_plan(_checked(least_corner=0), CORNERS) == [(0, 1), (0, 2), (0, 30)]
    assert spread_plan(_checked(least_corner=0, stacks=(4,)), CORNERS) == [(0, 1), (0, 4)]


@pytest.mark.parametrize("stack", [1, 2, 3, 30, 32])
def test_spread_runs_hold_every_source_within_their_device_count(stack):
    counts = spread_parts(stack)
    assert sum(counts) == SPREAD_INSTANCES
    assert max(counts) * stack <= max(SPREAD_DEVICES, stack) and max(counts) <= 100


def _figures(checked, scale):
    """Currents whose spread is the prediction times scale(corner, stack), exactly."""
    generator = numpy.random.default_rng(3)
    figures = []
    for place, stack in spread_plan(checked, CORNERS):
        z = generator.standard_normal(SPREAD_INSTANCES)
        z = (z - z.mean()) / z.std(ddof=1)
        predicted = checked.design.unit.sigma[place] / math.sqrt(stack)
        currents = 1e-6 * (1 + predicted * scale(place, stack) * z)
        start = 0
        for count in spread_parts(stack):
            figures.append({f"i_{index}": float(value) for index, value in enumerate(currents[start:start + count])})
            start += count
    return figures


@pytest.mark.parametrize("error, passed", [(0.1499, True), (0.1501, False), (-0.1499, True), (-0.1501, False)])
@pytest.mark.parametrize("where", [(0, 1), (1, 30)])
def test_spread_just_inside_and_past_the_tolerance_both_ways(error, passed, where):
    checked = _checked()
    rows = spread_rows(checked, CORNERS, _figures(
        checked, lambda place, stack: 1 / (1 + error) if (place, stack) == where else 1.0))
    assert [row.passed for row in rows].count(False) == (0 if passed else 1)
    row = next(row for row in rows if (CORNERS.index(next(c for c in CORNERS if c.name == row.corner)), row.stack) == where)
    assert row.error == pytest.approx(error, abs=1e-9)
    assert row.samples == 400 and row.mean_ua == pytest.approx(1.0)


def test_spread_of_missing_or_garbled_runs_fails():
    checked = _checked()
    figures = _figures(checked, lambda place, stack: 1.0)
    with pytest.raises(DacresError, match="runs for .* planned"):
        spread_rows(checked, CORNERS, figures[:-1])
    figures[0]["i_3"] = -1e-6
    with pytest.raises(DacresError, match="unit cell at tt has 400 currents for 400, or one that is not positive"):
        spread_rows(checked, CORNERS, figures)
    figures = _figures(checked, lambda place, stack: 1.0)
    del figures[-1]["i_0"]
    with pytest.raises(DacresError, match="stack of 30 at ff_cold has 399 currents"):
        spread_rows(checked, CORNERS, figures)


def test_spread_runs_of_the_kit(tmp_path, monkeypatch):
    monkeypatch.setattr(checks, "SPREAD_INSTANCES", 24)
    monkeypatch.setattr(checks, "SPREAD_DEVICES", 24)
    checked = _checked(least_corner=0, stacks=(3, 2))
    settings = dataclasses.replace(load_settings(SETTINGS), source_vsd=0.77)
    runs = spread_runs(checked, CORNERS, settings, tmp_path)
    assert [run.name for run in runs] == ["tt spread of 1 part 1", "tt spread of 2 part 1", "tt spread of 2 part 2",
                                         "tt spread of 3 part 1", "tt spread of 3 part 2", "tt spread of 3 part 3"]
    assert len({run.seed for run in runs}) == len(runs)
    rows = spread_rows(checked, CORNERS, run_all(runs, jobs=2, label="test"))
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
    return Checked(design, [], None, None, Least(4.4, 0, 2), 0.0, factors=factors)


def test_stack_check_plan_takes_sources_0_and_5_at_tt_and_refuses_otherwise():
    assert stack_check_plan(_stack_checked(), CORNERS) == [(0, 0, 27), (0, 5, 3)]
    assert stack_check_plan(_stack_checked(), CORNERS[::-1]) == [(1, 0, 27), (1, 5, 3)]
    with pytest.raises(DacresError, match="the limits have no corner tt"):
        stack_check_plan(_stack_checked(), CORNERS[1:])
    checked = _checked(stacks=(30, 2, 9))       # source 5 is a source of whole cells there
    with pytest.raises(DacresError, match="source 5 of the chosen design is not a stack"):
        stack_check_plan(checked, CORNERS)


@pytest.mark.parametrize("stack", [1, 3, 27, 29, 32])
def test_stack_check_runs_hold_every_stack_within_their_device_count(stack):
    counts = stack_check_parts(stack)
    assert sum(counts) == STACK_CHECK_INSTANCES == 2000
    assert max(counts) * stack <= STACK_CHECK_DEVICES


def _stack_figures(checked, scale):
    """Currents whose spread is the weighted prediction times scale(stack), exactly."""
    generator = numpy.random.default_rng(5)
    figures = []
    for place, index, stack in stack_check_plan(checked, CORNERS):
        z = generator.standard_normal(STACK_CHECK_INSTANCES)
        z = (z - z.mean()) / z.std(ddof=1)
        predicted = checked.design.unit.sigma[place] / math.sqrt(stack) * checked.factors[place][stack]
        currents = 0.14e-6 * (1 + predicted * scale(stack) * z)
        start = 0
        for count in stack_check_parts(stack):
            figures.append({f"i_{number}": float(value) for number, value in enumerate(currents[start:start + count])})
            start += count
    return figures


@pytest.mark.parametrize("error, passed", [(0.0499, True), (0.0501, False), (-0.0499, True), (-0.0501, False)])
@pytest.mark.parametrize("which", [27, 3])
def test_stack_check_just_inside_and_past_its_tolerance_both_ways(error, passed, which):
    checked = _stack_checked()
    rows = stack_check_rows(checked, CORNERS, _stack_figures(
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
        stack_check_rows(checked, CORNERS, figures[:-1])
    figures[0]["i_5"] = 0.0
    with pytest.raises(DacresError, match="source 0, the stack of 27, at tt has 2000 currents for 2000, or one"):
        stack_check_rows(checked, CORNERS, figures)
    figures = _stack_figures(checked, lambda stack: 1.0)
    del figures[-1]["i_0"]
    with pytest.raises(DacresError, match="source 5, the stack of 3, at tt has 1999 currents"):
        stack_check_rows(checked, CORNERS, figures)
    without = _stack_checked([{27: 1.08}, {}])
    with pytest.raises(DacresError, match="stack check at tt: the stack of 3 has no weighted spread"):
        stack_check_rows(without, CORNERS, _stack_figures(_stack_checked(), lambda stack: 1.0))


def test_stack_check_report_sets_the_spread_of_n_alike_beside_the_weighted_one():
    checked = _stack_checked()
    rows = [Spread("tt", 27, 0.0311 / math.sqrt(27) * 1.081, 0.0065, 0.14, 2000, 0.05)]
    text = stack_check_report(rows, checked, CORNERS)
    alike = 0.0311 / math.sqrt(27)
    assert f"{alike * 100:12.4f}" in text and f"{(alike / 0.0065 - 1) * 100:+7.2f}%" in text
    assert "2000 stacks of each" in text and "limit 5%" in text and "pass" in text
