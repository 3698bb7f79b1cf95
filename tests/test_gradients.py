import re
from pathlib import Path

import pytest

from dacres import DacresError
from dacres.cli import main as cli
from dacres.core import load_core
from dacres.devices import layout_constants
from dacres.gradients import AMPLITUDE, SHAPES, gate_centres, mean_gradients, run, study, summary_table
from dacres.placement import Item, Placement

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "dac10.json"
G = AMPLITUDE
SHAPE = {shape.name: shape for shape in SHAPES}


def cells(rows, columns, pitch_x, pitch_y, slots):
    """A hand placement: slots maps (row, column) to a source, None for a dummy."""
    items = tuple(Item("dummy" if source is None else "cell", source, row, column, 1)
                  for (row, column), source in sorted(slots.items()))
    return Placement(rows, columns, pitch_x, pitch_y, items)


def close(found, expected):
    assert len(found) == len(expected)
    for value, wanted in zip(found, expected):
        assert abs(value - wanted) < 1e-12, (found, expected)


# SHAPES

@pytest.mark.parametrize("name, x, y, expected", [
    ("linear x", 2.0, 0.7, G / 2),
    ("linear y", 0.3, -1.5, -G / 2),
    ("diagonal", 2.0, 1.5, G / 2),
    ("diagonal", -2.0, -1.5, -G / 2),
    ("bowl", -2.0, 1.5, G),
    ("bowl", 0.0, 0.0, 0.0),
    ("quadratic x", -2.0, 1.5, G),
    ("quadratic y", 0.0, -1.5, G),
])
def test_shapes_reach_their_amplitude(name, x, y, expected):
    assert abs(SHAPE[name].function(x, y, 4.0, 3.0, G) - expected) < 1e-15


# HAND CALCULATIONS

def test_mirrored_cells_cancel_a_linear_gradient():
    # W = 4: source 2 at x = -1.5, source 1 at -0.5 and 0.5, source 0 at 1.5
    placement = cells(1, 4, 1.0, 1.0, {(0, 0): 2, (0, 1): 1, (0, 2): 1, (0, 3): 0})
    outcome = study(placement, "hand", SHAPE["linear x"], (1.0, 2.0, 1.0), 0.005)
    close(outcome.gbar, (3 * G / 8, 0.0, -3 * G / 8))
    close(outcome.errors, (3 * G / 8, 0.0, -3 * G / 8))
    close(outcome.changes, (-3 * G / 8, 3 * G / 8, 3 * G / 4))
    assert outcome.errors[0] > 0
    close(outcome.ratios[1:], (0.375, 1.5))
    assert outcome.ratios[0] is None


def test_linear_gradient_with_an_offset_mean():
    # W = 4: source 1 mirrored, source 0 at x = 0.5, source 2 at -0.5; the weighted mean is -3G/56
    placement = cells(1, 4, 1.0, 1.0, {(0, 0): 1, (0, 1): 2, (0, 2): 0, (0, 3): 1})
    outcome = study(placement, "hand", SHAPE["linear x"], (1.0, 2.0, 4.0), 0.005)
    close(outcome.gbar, (G / 8, 0.0, -G / 8))
    close(outcome.errors, (5 * G / 28, 3 * G / 56, -G / 14))
    close(outcome.changes, (-5 * G / 28, G / 14, 4 * G / 7))


def test_bowl():
    # W = 6, H = 2, r_c^2 = 10; cells at x = -2, 0, 2 and y = -0.5, 0.5
    placement = cells(2, 3, 2.0, 1.0, {(0, 0): 1, (0, 1): 0, (0, 2): 2, (1, 0): None, (1, 1): 2, (1, 2): 1})
    outcome = study(placement, "hand", SHAPE["bowl"], (1.0, 2.0, 3.0), 0.005)
    close(outcome.gbar, (G / 40, 0.425 * G, 0.225 * G))
    close(outcome.errors, (-7 * G / 30, G / 6, -G / 30))
    close(outcome.changes, (7 * G / 30, -17 * G / 30, G / 5))
    close(outcome.ratios[1:], (17 * G / 30 / 0.01, G / 5 / 0.015))


def test_stack_takes_the_mean_of_its_gates():
    constants = layout_constants()
    close(gate_centres(constants, 0.525, 3), (1.7325, 2.6375, 3.5425))

    # W = 11.205: a stack of two in slots 0 and 1, a cell in slot 2
    pitch = 3.735
    items = (Item("stack", 0, 0, 0, 2, 2), Item("cell", 1, 0, 2, 1))
    placement = Placement(1, 3, pitch, 6.24, items)
    gbar = mean_gradients(placement, SHAPE["linear x"], G, constants, 0.525)
    stack_x = (-1.5 * pitch + 1.7325 + -1.5 * pitch + 2.6375) / 2
    close((gbar[0], gbar[1]), (G * stack_x / (3 * pitch), G / 3))


def test_stack_past_its_slots():
    placement = Placement(1, 2, 3.735, 6.24, (Item("stack", 0, 0, 0, 1, 4), Item("cell", 1, 0, 1, 1)))
    with pytest.raises(DacresError, match="runs past its 1 slots"):
        mean_gradients(placement, SHAPE["linear x"], G, layout_constants(), 0.525)


# WORST SOURCE AND AMPLITUDE

@pytest.mark.parametrize("slots, worst, ratio", [
    ({(0, 0): 2, (0, 1): 0, (0, 2): 1}, 2, 2 * G / 3 / 0.005),
    ({(0, 0): 0, (0, 1): 2, (0, 2): 1}, 1, 2 * G / 3 / 0.005),
])
def test_worst_source(slots, worst, ratio):
    # W = 3: cells at x = -1, 0 and 1, so the first order leaves dr_1 = -G/3 and dr_2 = 2G/3, and the
    # second dr_1 = -2G/3 and dr_2 = 0
    outcome = study(cells(1, 3, 1.0, 1.0, slots), "hand", SHAPE["linear x"], (1.0, 1.0, 1.0), 0.005)
    assert outcome.worst == worst
    assert abs(outcome.worst_ratio - ratio) < 1e-12
    assert outcome.ratios[3 - worst] < outcome.worst_ratio
    row = summary_table([outcome])[-1]
    assert re.match(rf"\s*linear x\s+hand\s+{worst}\s+{ratio:.4f}\s", row), row


@pytest.mark.parametrize("target", [0.98, 1.02])
def test_tolerable_amplitude(target):
    placement = cells(1, 4, 1.0, 1.0, {(0, 0): 2, (0, 1): 1, (0, 2): 1, (0, 3): 0})
    eps_sys = 3 * G / 4 / target
    outcome = study(placement, "hand", SHAPE["linear x"], (1.0, 2.0, 1.0), eps_sys)
    assert outcome.worst == 2
    assert abs(outcome.worst_ratio - target) < 1e-12
    assert abs(outcome.tolerable - G / target) < 1e-15
    assert outcome.covered == (target < 1)

    doubled = study(placement, "hand", SHAPE["linear x"], (1.0, 2.0, 1.0), eps_sys, amplitude=2 * G)
    assert abs(doubled.worst_ratio - 2 * target) < 1e-12
    assert abs(doubled.tolerable - outcome.tolerable) < 1e-15


def test_no_error_leaves_any_amplitude():
    placement = cells(1, 4, 1.0, 1.0, {(0, 0): 0, (0, 1): 1, (0, 2): 1, (0, 3): 0})
    outcome = study(placement, "hand", SHAPE["linear x"], (1.0, 2.0), 0.005)
    assert outcome.worst_ratio == 0 and outcome.tolerable == float("inf")


# INPUT

def _drop_alpha(record):
    del record["sources"][3]["alpha_lsb"]


def _text_alpha(record):
    record["sources"][5]["alpha_lsb"] = "1.34"


def _drop_eps(record):
    del record["eps_sys"]


@pytest.mark.parametrize("change, message", [
    (_drop_alpha, r"sources\[3\]\.alpha_lsb must be a positive number, not None"),
    (_text_alpha, r"sources\[5\]\.alpha_lsb must be a positive number, not '1.34'"),
    (_drop_eps, r"eps_sys must be a positive number, not None"),
])
def test_bad_design(edited_design, tmp_path, change, message):
    path = edited_design(change)
    with pytest.raises(DacresError, match=message):
        run(path)
    out = tmp_path / "out"
    assert cli(["gradients", "--design", str(path), "--out", str(out), "--plots", str(tmp_path / "g.png"),
                "--map", str(tmp_path / "m.png")]) == 1
    assert not out.exists()


# COMMITTED DESIGN

@pytest.fixture(scope="module")
def outcomes():
    return run(DESIGN)[1]


@pytest.mark.parametrize("name", ["linear x", "linear y"])
def test_mirrored_pairs_on_the_design(outcomes, name):
    core = load_core(DESIGN)
    outcome = next(found for found in outcomes if found.shape.name == name and found.placement == "common centroid")
    even = [source.index for source in core.sources if source.kind == "cells" and source.cells % 2 == 0]
    assert even
    # A pair cancels in gbar; e then holds the same offset, minus the weighted mean, for every such source.
    offset = -sum(alpha * value for alpha, value in zip(outcome.alphas, outcome.gbar)) / sum(outcome.alphas)
    for index in even:
        assert abs(outcome.gbar[index]) < 1e-9
        assert abs(outcome.errors[index] - offset) < 1e-12


@pytest.mark.parametrize("name", ["linear x", "linear y", "diagonal"])
def test_common_centroid_beats_row_by_row(outcomes, name):
    found = {outcome.placement: outcome for outcome in outcomes if outcome.shape.name == name}
    assert found["common centroid"].worst_ratio < found["row by row"].worst_ratio


def test_command_writes_everything(tmp_path):
    out = tmp_path / "gradients"
    plots, chart = tmp_path / "plots" / "gradients.png", tmp_path / "plots" / "placement.png"
    assert cli(["gradients", "--design", str(DESIGN), "--out", str(out), "--plots", str(plots),
                "--map", str(chart)]) == 0
    report = (out / "report.txt").read_text()
    assert all(shape.formula in report for shape in SHAPES)
    rows = (out / "gradients.csv").read_text().splitlines()
    assert len(rows) == 1 + len(SHAPES) * 2 * 16
    assert len((out / "summary.csv").read_text().splitlines()) == 1 + len(SHAPES) * 2
    assert plots.stat().st_size > 0 and chart.stat().st_size > 0
