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
from dacres.bench import (CODE_STEPS, IREF_SHARE, OFF_STEP_V, RAMP, figures, linearity_limits, ports, post_main, read_currents,
                          run_account)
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
    # node 0 of the benches is VDD
    assert [pin.lower() for pin in expanded] == [port if port != "0" else "vdd" for port in ports(16)]


def pwl_sources(text, vdd=3.3):
    """{name: [(state, value)]} of the deck's B sources over v(state,vss), with {vdd} and the
    {f * (v_out - vdd)} of the start worked out."""
    def value(word):
        word = word.strip()
        if word.startswith("{"):
            return eval(word.strip("{}"), {"vdd": vdd})
        return float(word)
    sources = {}
    joined = re.sub(r"\n\+ ", " ", text)
    for match in re.finditer(r"^(b\w+) \S+ \S+ v = pwl\(v\(state,vss\), (.*?)\)$", joined, re.MULTILINE):
        words = re.split(r", (?![^{]*\})", match[2])
        sources[match[1]] = [(float(words[at]), value(words[at + 1])) for at in range(0, len(words), 2)]
    return sources


def at(points, state):
    """The value of pwl points at a state, held flat outside them."""
    states = [point[0] for point in points]
    return float(numpy.interp(state, states, [point[1] for point in points]))


def test_deck_moves_one_source_at_a_time():
    deck = (ROOT / "benches" / "mc.sp").read_text()
    sources = pwl_sources(deck)
    start, last = len(RAMP), len(RAMP) + 17
    assert f"dc vstate 0 {last} 1" in deck
    for point in range(last + 1):
        sp = [at(sources[f"bsp{index}"], point) for index in range(16)]
        sn = [at(sources[f"bsn{index}"], point) for index in range(16)]
        state = max(point - start, 0)
        for index in range(16):
            if index >= state:            # still on OUTN
                assert (sp[index], sn[index]) == (3.3, 0.0), (point, index)
            elif index == state - 1 and point < last:     # just moved, its OUTN gate part of the way
                assert (sp[index], sn[index]) == (0.0, OFF_STEP_V), (point, index)
            else:
                assert (sp[index], sn[index]) == (0.0, 3.3), (point, index)
    for index in range(16):
        assert f"let i_{index} = current[{start + index + 1}] - current[{start + index}]" in deck
    assert f"let leak_pa = current[{start}] * 1e6" in deck
    assert f"let gate_ppm = (current[{last}] - current[{last - 1}]) / i_15 * 1e6" in deck


def test_start_brings_the_outputs_from_vdd_to_v_out():
    deck = (ROOT / "benches" / "mc.sp").read_text()
    sources = pwl_sources(deck)
    for name in ("boutp", "boutn"):
        values = [at(sources[name], point) for point in range(len(RAMP) + 18)]
        # V(OUT) - VDD: at VDD while the bias starts, then falling to V_OUT - VDD = -2.3 V and held
        held = len(IREF_SHARE)
        assert values[:held] == [0.0] * held
        assert all(later < earlier for earlier, later in zip(values[held - 1:len(RAMP) + 1], values[held:len(RAMP) + 1]))
        assert values[held] == pytest.approx(0.02 * -2.3)
        assert values[len(RAMP):] == pytest.approx([-2.3] * 18)
    assert "vvdd 0 vss {vdd}" in deck
    assert re.findall(r"^\.nodeset .*$", deck, re.MULTILINE) == [".nodeset v(xdut.vb)=-0.75615 v(iref)=-1.33893"]


def test_bias_starts_with_vc_held():
    # The reference current's share rises 0, 0.3, 0.7, 1 and stays 1, so from then on the hold,
    # multiplied by 1 less the share, is exactly 0; the hold pulls VC to 1.33893 V below VDD.
    deck = (ROOT / "benches" / "mc.sp").read_text()
    line = re.search(r"^biref iref vss i = 359\.375u \* pwl\(v\(state,vss\), (.*?)\) \+ 0\.01 \* \(1 - pwl\(v\(state,vss\), "
                     r"(.*?)\)\) \* \(v\(iref,vss\) \+ 1\.33893 - \{vdd\}\)$", deck, re.MULTILINE)
    assert line and line[1] == line[2]
    words = line[1].split(", ")
    share = [(float(words[at]), float(words[at + 1])) for at in range(0, len(words), 2)]
    assert [at(share, point) for point in range(len(RAMP) + 18)] == [*IREF_SHARE, *[1.0] * (len(RAMP) + 18 - 3)]
    assert IREF_SHARE == (0.0, 0.3, 0.7)


def stand_in_mc(currents_ua, leak_gohm):
    """A stand-in dac10_core: source j sends currents_ua[j] into OUTP when its OUTP gate is low, and
    into OUTN otherwise; a resistor from VDD leaks into OUTP."""
    k = len(currents_ua)
    lines = [f".subckt dac10_core vdd vss iref {' '.join(f'sp{j}' for j in reversed(range(k)))} "
             f"{' '.join(f'sn{j}' for j in reversed(range(k)))} outp outn"]
    for index, current in enumerate(currents_ua):
        lines += [f"bp{index} vdd outp i = {current}u * (v(sp{index},vss) < 1.65 ? 1 : 0)",
                  f"bn{index} vdd outn i = {current}u * (v(sp{index},vss) < 1.65 ? 0 : 1)"]
    return lines + [f"rleak vdd outp {leak_gohm}g", "riref iref vss 1k", ".ends"]


def test_deck_arithmetic_on_a_stand_in(tmp_path):
    # Each source's current comes back as printed in uA, in source order, without the leakage,
    # which reads 2.3 V / 2.3 GOhm = 1000 pA; the stand-in has no OUTN gate, so gate_ppm is 0.
    from dacres.bench import body
    from dacres.spice import Run, run
    text = (ROOT / "benches" / "mc.sp").read_text()
    currents = [0.1 * (index + 1) + 2 ** index for index in range(16)]
    kept = [line for line in body(text) if not line.startswith(".nodeset")]
    deck = "\n".join([text.splitlines()[0], *stand_in_mc(currents, 2.3), *kept, ".end", ""])
    names = (*(f"i_{index}" for index in range(16)), "leak_pa", "gate_ppm")
    found = run(Run(name="mc on a stand-in", folder=tmp_path / "mc", deck=deck, figures=names))
    assert [found[f"i_{index}"] for index in range(16)] == pytest.approx(currents, rel=1e-6)
    assert found["leak_pa"] == pytest.approx(1000.0, rel=1e-6)
    assert found["gate_ppm"] == pytest.approx(0.0, abs=1e-3)


ACCOUNT_LOG = """Note: No compatibility mode selected!
Total iterations = 227
Total analysis time (seconds) = 2.045
"""


def test_account_of_a_run():
    assert run_account(ACCOUNT_LOG, "run") == {"iterations": 227, "solve_s": 2.045, "fallbacks": 0}
    fell = ACCOUNT_LOG + "Note: Starting dynamic gmin stepping\nNote: Starting source stepping\nNote: Transient op started\n"
    assert run_account(fell, "run")["fallbacks"] == 3


@pytest.mark.parametrize("log, message", [
    (ACCOUNT_LOG.replace("Total iterations = 227\n", ""), "gives no iterations"),
    (ACCOUNT_LOG.replace("2.045", "2.O45"), "solve s '2.O45' is no number"),
    ("", "gives no iterations"),
])
def test_account_of_a_bad_log(log, message):
    with pytest.raises(DacresError, match=message):
        run_account(log, "run")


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

def synthetic(shift_lsb=0.0, drift=0.0, leak=0.25):
    """Three sources and the eight codes of 3 bits, every code the sum of its sources and the
    leakage, one code moved by shift_lsb and source 1 of the second run by drift of its current."""
    from dacres.selfcal import codes as all_codes
    currents = numpy.array([1.0, 2.0, 4.0])
    signs = numpy.array([[(code >> bit) & 1 for bit in range(3)] for code in range(8)], dtype=bool)
    again = currents * numpy.array([1.0, 1.0 + drift, 1.0])
    states = leak + numpy.concatenate([[0.0], numpy.cumsum(again)])
    swept = leak + signs.astype(float) @ again
    swept[5] += shift_lsb * again.sum() / 8
    assert len(all_codes(3)) == 8
    return currents, states, swept, signs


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


def test_superposition_takes_the_leakage_out():
    # without the leakage of state 0 taken out, every code would sit 0.25 uA = 0.29 LSB high
    from dacres.bench import compare
    result = compare(*synthetic(leak=0.25), bits=3)
    assert result["greatest_lsb"] == pytest.approx(0.0, abs=1e-12) and not result["failure"]


def test_swept_levels_read_and_refused(tmp_path):
    from dacres.bench import read_levels
    path = tmp_path / "levels.txt"
    k, codes = 3, 2
    points = len(RAMP) + k + 2 + CODE_STEPS * codes
    path.write_text("".join(f" {x:.6e} {10 + x:.6e}\n" for x in range(points)))
    states, levels = read_levels(path, points, k, codes)
    assert list(states) == [10.0 + len(RAMP) + state for state in range(k + 1)]
    assert list(levels) == [10.0 + len(RAMP) + k + 1 + CODE_STEPS * (code + 1) for code in range(codes)]
    with pytest.raises(DacresError, match=f"not the {points + CODE_STEPS} points of 4 states and 3 codes"):
        read_levels(path, points, k, codes + 1)
    path.write_text(path.read_text().replace("1.100000e+01", "1.1OOOOOe+01"))
    with pytest.raises(DacresError, match="cannot read the swept levels"):
        read_levels(path, points, k, codes)
    with pytest.raises(DacresError, match="cannot read the swept levels"):
        read_levels(tmp_path / "absent.txt", points, k, codes)


def test_code_deck_drives_every_state():
    from dacres.bench import code_deck
    deck = (ROOT / "benches" / "mc.sp").read_text()
    signs = numpy.zeros((4, 16), dtype=bool)
    signs[1, 3] = signs[2, :] = True
    text = code_deck(deck, 16, signs)
    last = len(RAMP) + 17
    assert f"dc vstate 0 {last + CODE_STEPS * 4} 1" in text and "wrdata levels.txt current" in text
    sources = pwl_sources(text)
    # the mc deck's states first, as in the mc deck
    mc = pwl_sources(deck)
    for point in range(last + 1):
        assert at(sources["bsp3"], point) == at(mc["bsp3"], point)
        assert at(sources["bsn3"], point) == at(mc["bsn3"], point)
    # then the codes, CODE_STEPS points apart, source 3 on OUTP in codes 1 and 2
    assert [at(sources["bsp3"], last + CODE_STEPS * (code + 1)) for code in range(4)] == [3.3, 0.0, 0.0, 3.3]
    assert [at(sources["bsn3"], last + CODE_STEPS * (code + 1)) for code in range(4)] == [0.0, 3.3, 3.3, 0.0]
    assert [at(sources["bsp0"], last + CODE_STEPS * (code + 1)) for code in range(4)] == [3.3, 3.3, 0.0, 3.3]
    # halfway between two codes the gates are halfway
    assert at(sources["bsp3"], last + CODE_STEPS + CODE_STEPS // 2) == pytest.approx(1.65)
    assert "xdut 0 vss iref" in text and ".nodeset v(xdut.vb)" in text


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


# THE START UNDER RENAMED INNER NETS
# Under a layout fault signoff reaches only the nets labelled in the core's top cell. The mc deck
# must therefore start without any net inside the array, a unit cell or a switch pair: on a copy
# of the core's netlist with every such net renamed it must give the same currents, without
# ngspice falling back to gmin or source stepping.

def renamed_inner_nets(text, subckts):
    """The netlist with every net of the given subcircuits that is not one of their ports renamed."""
    lines = text.replace("\n+", " ").splitlines()
    out, ports, inside, renamed = [], set(), None, set()
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] if words[1] in subckts else None
            ports = set(words[2:])
        elif words and words[0].lower() == ".ends":
            inside = None
        elif inside and words and words[0][0].lower() in "xm":
            plain = [word for word in words[1:] if "=" not in word]
            nodes = plain[:-1]                  # the last plain word is the model or subcircuit
            new = [node if node in ports else f"{node}_renamed" for node in nodes]
            renamed |= {node for node in nodes if node not in ports}
            line = " ".join([words[0], *new, *plain[-1:], *[word for word in words[1:] if "=" in word]])
        out.append(line)
    return "\n".join(out) + "\n", renamed


def test_mc_deck_needs_no_inner_net(tmp_path):
    import shutil
    from dacres.bench import mc_runs
    from dacres.corners import load_corners
    from dacres.spice import KIT, LOG, pdk_root, run_all
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc", "--tcl",
                           "set top_is_subckt 1; set undo_type memory", "-o", str(tmp_path), "-N", "dac10_core.spice",
                           "xschem/dac10_core.sch"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, HOME=str(home), PDK=KIT, PDK_ROOT=str(pdk_root())))
    assert done.returncode == 0, done.stdout + done.stderr
    original = tmp_path / "dac10_core.spice"
    text, renamed = renamed_inner_nets(original.read_text(), {"dac10_csa", "dac10_unit", "dac10_switch"})
    # the stacks' inner nodes, the nodes above their cascodes and the unit cell's inner node
    assert {"S0_1", "S0_26", "M0", "M6", "M"} <= renamed and "VB" not in renamed and "D[0]" not in renamed
    (tmp_path / "renamed.spice").write_text(text)
    core = load_core(DESIGN)
    tt = [corner for corner in load_corners(LIMITS) if corner.name == "tt"]
    deck = (ROOT / "benches" / "mc.sp").read_text()
    runs = [*mc_runs(core, deck, original, tt, 1, 1, tmp_path / "original"),
            *mc_runs(core, deck, tmp_path / "renamed.spice", tt, 1, 1, tmp_path / "renamed")]
    first, second = run_all(runs, jobs=2)
    for index in range(core.k):
        assert second[f"i_{index}"] == pytest.approx(first[f"i_{index}"], rel=1e-5)
    for run in runs:
        account = run_account((Path(run.folder) / LOG).read_text(), run.name)
        assert account["fallbacks"] == 0, run.folder
    shutil.rmtree(tmp_path / "home")
