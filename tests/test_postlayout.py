import math
from pathlib import Path

import pytest

from dacres import DacresError
from dacres.cli import main as cli
from dacres.core import load_core
from dacres.corners import load_corners
from dacres.postlayout import check, currents, judge_corner, nominal_runs, worst_corner

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "dac10.json"
LIMITS = ROOT / "signoff" / "dac10.limits.toml"
DECK = ROOT / "benches" / "mc.sp"
ALPHAS = (1.0, 1.0, 2.0)


def corner(name, extracted, eps_sys=0.1):
    return judge_corner(name, (1.0, 1.0, 2.0), (1.0, 1.0, 2.0), extracted, ALPHAS, eps_sys)


# MARGIN

def test_hand_figures():
    # Source 1 reads 1% low. The full scale moves by -0.0025 of itself, so e = (0.25, -0.75, 0.25)%,
    # r_1 = I_0 - I_1 rises by 0.01 LSB and r_2 = I_0 + I_1 - I_2 falls by 0.01 LSB.
    result = corner("tt", (1.0, 0.99, 2.0))
    outcome = result.outcome
    for found, wanted in zip(outcome.errors, (0.0025, -0.0075, 0.0025)):
        assert abs(found - wanted) < 1e-12
    for found, wanted in zip(outcome.changes[1:], (0.01, -0.01)):
        assert abs(found - wanted) < 1e-12
    assert outcome.ratios[0] is None
    assert abs(outcome.ratios[1] - 0.1) < 1e-12 and abs(outcome.ratios[2] - 0.05) < 1e-12
    assert result.worst == 1
    assert abs(result.full_scale_change + 0.0025) < 1e-12


def test_common_drop_moves_no_redundancy():
    result = corner("tt", (0.99, 0.99, 1.98))
    assert abs(result.full_scale_change + 0.01) < 1e-12
    assert all(abs(change) < 1e-12 for change in result.outcome.changes)
    assert result.worst_ratio < 1e-9


@pytest.mark.parametrize("low, passes", [(0.9001, True), (0.8999, False)])
def test_margin_just_inside_and_past(low, passes):
    # Source 1 low by d moves r_1 by d LSB, against its share eps_sys alpha_1 = 0.1 LSB.
    result = corner("tt", (1.0, low, 2.0))
    assert (result.worst_ratio <= 1) == passes
    if passes:
        assert check([result], "a test") is result
    else:
        with pytest.raises(DacresError, match="source 1 at tt moves by 1.00"):
            check([result], "a test")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_corner_in_both_orders(order):
    mild = corner("ss_hot", (1.0, 0.995, 2.0))
    strong = corner("ff_cold", (1.0, 0.98, 2.0))
    assert worst_corner([(mild, strong)[index] for index in order]).name == "ff_cold"
    past = corner("ss_hot", (1.0, 0.88, 2.0))
    further = corner("ff_cold", (1.0, 0.85, 2.0))
    with pytest.raises(DacresError, match="source 1 at ff_cold moves by 1.500"):
        check([(past, further)[index] for index in order], "a test")


def test_worst_source_in_both_orders():
    first = corner("tt", (1.0, 0.99, 2.0))
    assert first.worst == 1
    second = corner("tt", (1.0, 1.0, 1.96))
    assert second.worst == 2


# INPUT

@pytest.mark.parametrize("values, message", [
    ({"i_0": 1.0, "i_1": 2.0}, "i_2 must be a positive current, not None"),
    ({"i_0": 1.0, "i_1": math.nan, "i_2": 1.0}, "i_1"),
    ({"i_0": 1.0, "i_1": -1.0, "i_2": 1.0}, "i_1"),
    ({"i_0": 1.0, "i_1": 0.0, "i_2": 1.0}, "i_1"),
    ({"i_0": "1", "i_1": 1.0, "i_2": 1.0}, "i_0"),
    ({"i_0": True, "i_1": 1.0, "i_2": 1.0}, "i_0"),
    (None, "i_0"),
])
def test_currents_refused(values, message):
    with pytest.raises(DacresError, match=message):
        currents(values, 3, "a run")


def test_source_count_refused():
    with pytest.raises(DacresError, match="2 extracted currents for 3 sources"):
        judge_corner("tt", (1.0, 1.0, 2.0), (1.0, 1.0, 2.0), (1.0, 1.0), ALPHAS, 0.1)


def test_no_corner_refused():
    with pytest.raises(DacresError, match="no corner"):
        worst_corner([])


# RUNS

def test_runs_without_mismatch(tmp_path):
    core = load_core(DESIGN)
    corners = [item for item in load_corners(LIMITS) if item.name in ("tt", "ss_hot")]
    netlists = {"schematic": tmp_path / "core.spice", "extracted": tmp_path / "extracted.spice"}
    runs = nominal_runs(DECK.read_text(), netlists, corners, core.k, tmp_path)
    assert [run.name for run in runs] == ["schematic tt", "schematic ss_hot", "extracted tt", "extracted ss_hot"]
    for run in runs:
        view = run.name.split()[0]
        assert run.deck.startswith(f"* mc bench on the {view} core at ")
        libraries = [line for line in run.deck.splitlines() if line.startswith(".lib")]
        assert libraries and not any(line.endswith("_mismatch") for line in libraries)
        assert ".option seed" not in run.deck
        assert f'.include "{netlists[view].resolve()}"' in run.deck
        assert run.figures == tuple(f"i_{index}" for index in range(core.k))
        assert "rusage all" in run.deck
    assert ".lib" in runs[1].deck and "mos_ss" in runs[1].deck and ".temp 125" in runs[1].deck


def test_missing_netlist_fails(tmp_path, capsys):
    code = cli(["postlayout", "--design", str(DESIGN), "--limits", str(LIMITS), "--deck", str(DECK),
                "--schematic", str(tmp_path / "none.spice"), "--extracted", str(tmp_path / "none.spice"),
                "--out", str(tmp_path / "out")])
    assert code == 1
    assert "no such schematic netlist" in capsys.readouterr().err


def test_command_report_and_gate(tmp_path, monkeypatch, capsys):
    core = load_core(DESIGN)
    for name in ("schematic.spice", "extracted.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    scale = {"tt": 1.0, "ss_hot": 1.0}
    low = {}

    def fake(runs, jobs=0, label="run", cost=None):
        found = []
        for run in runs:
            view, name = run.name.split()
            values = {}
            for source in core.sources:
                value = source.predicted_ua(core, name) * scale[name]
                if view == "extracted":
                    value *= 1 - 0.001 - low.get((name, source.index), 0.0)
                values[f"i_{source.index}"] = value
            found.append(values)
        if cost is not None:
            cost.add(len(runs), 1.0)
        return found

    monkeypatch.setattr("dacres.spice.run_all", fake)
    arguments = ["postlayout", "--design", str(DESIGN), "--limits", str(LIMITS), "--deck", str(DECK),
                 "--schematic", str(tmp_path / "schematic.spice"), "--extracted", str(tmp_path / "extracted.spice"),
                 "--corners", "tt", "ss_hot", "--out", str(tmp_path / "out")]
    assert cli(arguments) == 0
    text = (tmp_path / "out" / "report.txt").read_text()
    assert "the margin holds at every corner" in text and "(-0.100%)" in text
    rows = (tmp_path / "out" / "margins.csv").read_text().splitlines()
    assert len(rows) == 1 + 2 * core.k
    capsys.readouterr()

    # Source 9 reading 2% low at ss_hot moves r_9 by about 0.24 LSB against its 0.06 LSB share.
    low[("ss_hot", 9)] = 0.02
    assert cli(arguments) == 1
    error = capsys.readouterr().err
    assert "at ss_hot moves by" in error
    assert "NOT at every corner" in (tmp_path / "out" / "report.txt").read_text()
