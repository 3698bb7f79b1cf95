import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from dacres import DacresError
from dacres.bench import STEPS, figures, linearity_limits, ports, post_main, read_currents, stack_nodes
from dacres.core import Source, load_core

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "dac10.json"
LIMITS = ROOT / "signoff" / "dac10.limits.toml"


def log_of(currents):
    return "".join(f"i_{index} = {value:.7e}\n" for index, value in enumerate(currents))


def small_core(nominal_ua, sigma_pct=1.0):
    """The design's core cut to sources of the given currents, each of one unit cell's current times its count."""
    core = load_core(DESIGN)
    sources = tuple(Source(index=index, kind="cells", cells=1, stack=0, current_ua=current, switch_pairs=1,
                           sigma_pred_pct={corner: sigma_pct for corner in core.corners}, ratio_error_pct={})
                    for index, current in enumerate(nominal_ua))
    predictions = {corner: dict(prediction, full_scale_ma=len(nominal_ua) * core.unit_current_ua / 1e3)
                   for corner, prediction in core.predictions.items()}
    return dataclasses.replace(core, k=len(nominal_ua), sources=sources, predictions=predictions)


# CURRENTS FROM THE LOG

def test_currents_read_in_source_order():
    text = "noise\ni_1 = 2.5e+00\n  i_0 = 1.0e+00\ni_2=4\nii_3 = 9\n"
    assert list(read_currents(text, 3)) == [1.0, 2.5, 4.0]


@pytest.mark.parametrize("text, message", [
    ("i_0 = 1\ni_2 = 3\n", "no current of source 1"),
    ("i_0 = 1\ni_1 = 2\ni_2 = 3\ni_3 = 4\n", "source 3 is printed, and the design has 3 sources"),
    ("i_0 = 1\ni_1 = 2,5\ni_2 = 3\n", r"'i_1 = 2,5' holds no number"),
    ("i_0 = 1\ni_1 = nan\ni_2 = 3\n", "not a positive number"),
    ("i_0 = 1\ni_1 = -2\ni_2 = 3\n", "not a positive number"),
    ("i_0 = 1\ni_1 = 2\ni_1 = 2.5\ni_2 = 3\n", "printed twice"),
    ("", "no current of source 0, 1, 2"),
])
def test_bad_logs_fail(text, message):
    with pytest.raises(DacresError, match=message):
        read_currents(text, 3)


# FIGURES AGAINST HAND CALCULATIONS

def test_redundancy_against_a_hand_calculation():
    # 1.0, 0.9, 2.0 and 3.5 uA: r_1 = 0.1, r_2 = -0.1, r_3 = 0.4 uA, so the least is -0.1 uA,
    # and one LSB is 7.4 uA / 1024.
    core = small_core([1.0, 0.9, 2.0, 3.5])
    values = figures([1.0, 0.9, 2.0, 3.5], core, "tt", 1, 0.5, 0.5)
    assert values["redundancy_lsb"] == pytest.approx(-0.1 / (7.4 / 1024))


@pytest.mark.parametrize("currents, least_ua", [
    ([1.0, 0.7, 1.8, 3.5], -0.1),        # r = 0.3, -0.1, 0.0: the least at j = 2
    ([1.0, 1.1, 1.8, 3.5], -0.1),        # r = -0.1, 0.3, 0.4: the least at j = 1
])
def test_least_redundancy_in_both_orders(currents, least_ua):
    core = small_core(currents)
    lsb = sum(currents) / 1024
    assert figures(currents, core, "tt", 1, 0.5, 0.5)["redundancy_lsb"] == pytest.approx(least_ua / lsb)


def test_zsig_against_a_hand_calculation():
    # Four sources predicted at 3.90625 uA each with 1% spread: a source 2% high is z = 2,
    # a source 1% low is z = -1. With four sources, lsb0..3 count up and msb0..3 count down.
    core = small_core([3.90625] * 4)
    measured = [3.90625 * 1.02, 3.90625, 3.90625 * 0.99, 3.90625]
    values = figures(measured, core, "tt", 1, 0.5, 0.5)
    assert values["zsig_lsb0"] == pytest.approx(2.0)
    assert values["zsig_lsb2"] == pytest.approx(-1.0)
    assert values["zsig_msb1"] == pytest.approx(-1.0)
    assert values["zsig_msb3"] == pytest.approx(2.0)
    assert "zsig_lsb4" not in values


def test_design_currents_pass_and_a_gap_fails():
    core = load_core(DESIGN)
    nominal = numpy.array([source.predicted_ua(core, "tt") for source in core.sources])
    held = figures(nominal, core, "tt", 7, 0.5, 0.5)
    assert held["linearity_pass"] == 1 and held["redundancy_lsb"] > 0 and held["gaps_flagged"] == 0
    assert held["inl_lsb"] < 0.5 and held["dnl_lsb"] < 0.5

    # Source 14 three LSB above all smaller sources together: a gap, flagged, and a DNL of about 3 LSB.
    gap = nominal.copy()
    gap[14] = nominal[:14].sum() + 3 * nominal.sum() / 1024
    failed = figures(gap, core, "tt", 7, 0.5, 0.5)
    assert failed["redundancy_lsb"] < -2.5 and failed["gaps_flagged"] == 1
    assert failed["linearity_pass"] == 0 and failed["dnl_lsb"] > 1


def test_linearity_limits_read_and_refused(tmp_path):
    assert linearity_limits(LIMITS) == [0.5, 0.5]
    broken = tmp_path / "limits.toml"
    broken.write_text(LIMITS.read_text().replace('figure = "mc.dnl_lsb"', 'figure = "mc.dnl"'))
    with pytest.raises(DacresError, match="no single"):
        linearity_limits(broken)


# THE DECK

def test_ports_follow_the_symbol():
    symbol = (ROOT / "xschem" / "dac10_core.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=", symbol, re.MULTILINE)
    expanded = []
    for pin in pins:
        bus = re.fullmatch(r"(\w+)\[(\d+):0\]", pin)
        expanded += [f"{bus[1]}{index}" for index in reversed(range(int(bus[2]) + 1))] if bus else [pin]
    assert [pin.lower() for pin in expanded] == [port if port != "0" else "vss" for port in ports(16)]


def test_deck_steps_every_source_onto_outp():
    deck = (ROOT / "benches" / "mc.sp").read_text()
    assert f"dc vstate 0 {STEPS * 15} 1" in deck
    for index in range(16):
        assert f"let i_{index} = current[{STEPS * index}]" in deck
        assert f"bsp{index} sp{index} 0 v = {{vdd}} * min(abs(v(state) / {STEPS} - {index}), 1)" in deck


def test_stack_nodes_against_a_hand_calculation():
    # With the whole stack far above n UT, exp(-drop / n UT) falls linearly, so node i of n
    # lies -n UT ln(1 - i / n) below VDD.
    core = load_core(DESIGN)
    nodes = dict(stack_nodes(core, 0.45))
    slope = 1.3 * 0.02585
    assert float(nodes["s0_1"]) == pytest.approx(-slope * math.log(1 - 1 / 27), abs=2e-5)
    assert float(nodes["s6_1"]) == pytest.approx(-slope * math.log(1 - 1 / 2 * (1 - math.exp(-0.45 / slope))), abs=2e-5)
    assert float(nodes["m3"]) == 0.45
    assert len(nodes) == sum(source.stack for source in core.sources)


# POST SCRIPT

def run_post(tmp_path, log, **environment):
    (tmp_path / "run.log").write_text(log)
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "3", **environment}
    return subprocess.run([sys.executable, "-m", "dacres.bench"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, **settings))


def test_post_prints_the_figures(tmp_path):
    core = load_core(DESIGN)
    done = run_post(tmp_path, "Circuit: mc\n" + log_of([source.predicted_ua(core, "tt") for source in core.sources]))
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["redundancy_lsb", *[f"zsig_lsb{n}" for n in range(8)], *[f"zsig_msb{n}" for n in range(8)],
                     "linearity_pass", "inl_lsb", "dnl_lsb", "gaps_flagged"]
    assert "linearity_pass = 1\n" in done.stdout


@pytest.mark.parametrize("log, environment, message", [
    (log_of([1.0] * 15), {}, "no current of source 15"),
    (log_of([1.0] * 17), {}, "source 16 is printed"),
    (log_of([1.0] * 16).replace("i_4 = 1.0000000e+00", "i_4 = 1.0000000e+0O"), {}, "holds no number"),
    (log_of([1.0] * 16), {"SIGNOFF_SEED": ""}, "must all be set"),
    (log_of([1.0] * 16), {"SIGNOFF_CORNER": "nocorner"}, "no predictions at corner 'nocorner'"),
])
def test_post_fails_on_a_bad_run(tmp_path, log, environment, message):
    done = run_post(tmp_path, log, **environment)
    assert done.returncode == 1
    assert message in done.stderr and done.stdout == ""


def test_post_without_a_log(tmp_path):
    done = subprocess.run([sys.executable, "-m", "dacres.bench"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_SEED="1"))
    assert done.returncode == 1 and "no such log of the mc deck" in done.stderr


# SUPERPOSITION

def synthetic(shift_lsb=0.0, drift=0.0):
    """Three sources and the eight codes of 3 bits, every code the sum of its sources, one code
    moved by shift_lsb and source 1 of the second run by drift of its current."""
    from dacres.selfcal import codes as all_codes
    currents = numpy.array([1.0, 2.0, 4.0])
    signs = numpy.array([[(code >> bit) & 1 for bit in range(3)] for code in range(8)], dtype=bool)
    again = currents * numpy.array([1.0, 1.0 + drift, 1.0])
    swept = signs.astype(float) @ again
    swept[5] += shift_lsb * again.sum() / 8
    assert len(all_codes(3)) == 8
    return currents, numpy.concatenate([again, swept]), signs


@pytest.mark.parametrize("shift, fails", [(0.0099, False), (0.0101, True), (-0.0101, True)])
def test_superposition_bar(shift, fails):
    from dacres.bench import compare
    result = compare(*synthetic(shift), bits=3)
    assert result["greatest_lsb"] == pytest.approx(abs(shift))
    assert result["code"] == 5 - 4
    assert bool(result["failure"]) == fails


@pytest.mark.parametrize("drift, fails", [(0.9e-6, False), (1.1e-6, True)])
def test_superposition_needs_one_sample(drift, fails):
    from dacres.bench import compare
    result = compare(*synthetic(0.0, drift), bits=3)
    assert ("did not draw one sample" in result["failure"]) == fails


def test_swept_levels_read_and_refused(tmp_path):
    from dacres.bench import read_levels
    path = tmp_path / "levels.txt"
    states = 3
    path.write_text("".join(f" {x:.6e} {10 + x:.6e}\n" for x in range(STEPS * (states - 1) + 1)))
    assert list(read_levels(path, STEPS * (states - 1) + 1, states)) == [10.0, 10.0 + STEPS, 10.0 + 2 * STEPS]
    with pytest.raises(DacresError, match="not the 13 points of 4 states"):
        read_levels(path, STEPS * (states - 1) + 1, states + 1)
    path.write_text(path.read_text().replace("1.100000e+01", "1.1OOOOOe+01"))
    with pytest.raises(DacresError, match="cannot read the swept levels"):
        read_levels(path, STEPS * (states - 1) + 1, states)
    with pytest.raises(DacresError, match="cannot read the swept levels"):
        read_levels(tmp_path / "absent.txt", 9, states)


def test_code_deck_drives_every_state():
    from dacres.bench import code_deck
    deck = (ROOT / "benches" / "mc.sp").read_text()
    signs = numpy.zeros((4, 16), dtype=bool)
    signs[1, 3] = signs[2, :] = True
    text = code_deck(deck, 16, signs)
    assert "bsp3 sp3 0 v = {vdd} * min" not in text
    assert f"dc vstate 0 {STEPS * 19} 1" in text and "wrdata levels.txt current" in text
    source3 = text[text.index("bsp3 sp3 0"):text.index("bsn3 sn3 0")]
    values = [float(word) for word in re.findall(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?", source3.split("pwl(v(state),")[1])]
    assert values[1::2] == [1, 1, 1, 0] + [1] * 12 + [1, 0, 0, 1]
    assert values[0::2] == [STEPS * state for state in range(20)]
    assert "xdut vdd 0 iref" in text and ".nodeset v(xdut.vb)" in text


# OWN RUNS

def test_spreads_against_a_hand_calculation(tmp_path):
    from dacres.bench import spreads
    from dacres.corners import load_corners
    from dacres.plots import mc_spread_plot
    core = small_core([1.0, 2.0])
    tt = next(corner for corner in load_corners(LIMITS) if corner.name == "tt")
    rows = [{"currents": numpy.array([0.99, 2.0])}, {"currents": numpy.array([1.01, 2.0])}]
    means, measured, predicted = spreads(core, tt, rows)
    # two runs 0.99 and 1.01: a sample standard deviation of 0.01 * sqrt(2) on a mean of 1
    assert list(means) == pytest.approx([1.0, 2.0])
    assert list(measured) == pytest.approx([100 * 0.01 * math.sqrt(2), 0.0])
    assert predicted == [1.0, 1.0]
    path = mc_spread_plot([("tt", range(2), measured, predicted, 2)], tmp_path / "spread.png")
    assert path.stat().st_size > 1000


@pytest.mark.parametrize("runs, seed, corners, message", [
    (0, 1, ["tt"], "RUNS and SEED must be whole numbers of at least 1, not 0 and 1"),
    (1, 0, ["tt"], "not 1 and 0"),
    (1, 1, ["tt", "nocorner"], "no corner nocorner"),
    (1, 1, ["tt"], "no such netlist"),
])
def test_own_runs_refuse_bad_settings(tmp_path, runs, seed, corners, message):
    import argparse
    from dacres.bench import mc_main
    args = argparse.Namespace(design=str(DESIGN), limits=str(LIMITS), netlist=str(tmp_path / "core.spice"),
                              deck=str(ROOT / "benches" / "mc.sp"), runs=runs, seed=seed, corners=corners,
                              out=str(tmp_path / "mc"), plots=str(tmp_path / "mc.png"), jobs=1)
    with pytest.raises(DacresError, match=message):
        mc_main(args)
    assert not (tmp_path / "mc").exists()
