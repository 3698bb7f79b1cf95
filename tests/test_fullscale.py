import math
import re
from pathlib import Path

import numpy
import pytest

from dacres import DacresError
from dacres.core import load_core
from dacres.bench import RAMP
from dacres.corners import Corner
from dacres.fullscale import (BENCHES, FIGURES, NOISE_AGREE, PREDICTION_BAND, ROUT_STEP_V, ac_deck, agreement,
                              comparison_rows, contributions_deck, corner_deck, decks, full_scale_ports,
                              noise_sum, read_compliance_curve, read_contributions, replace_control, role,
                              sizer_parts, worst)

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "dac10.json"
CASES = ROOT / "tests" / "cases"
SS_HOT = Corner(name="ss_hot", process="ss", vdd=3.0, temp=125, res="wcs", cap="wcs")


@pytest.fixture(scope="module")
def core():
    return load_core(DESIGN)


@pytest.fixture(scope="module")
def rendered(core):
    return decks(core, "design/dac10.json")


# DECKS

def test_every_source_on_outp(core):
    ports = full_scale_ports(core.k)
    assert ports[3:3 + core.k] == ["on"] * core.k
    assert ports[3 + core.k:3 + 2 * core.k] == ["off"] * core.k
    assert ports[-2:] == ["outp", "outn"]


@pytest.mark.parametrize("name", BENCHES)
def test_deck_prints_its_figure(rendered, name):
    text = rendered[name]
    assert text.startswith(f"* {name} bench of dac10_core: ")
    assert re.search(rf"^print {FIGURES[name]}$", text, re.MULTILINE)
    assert re.search(r"^vvdd 0 vss \{vdd\}$", text, re.MULTILINE)
    assert re.search(r"^von on vss 0$", text, re.MULTILINE) and re.search(r"^voff off vss \{vdd\}$", text, re.MULTILINE)
    assert re.findall(r"^\.nodeset .*$", text, re.MULTILINE) == [".nodeset v(xdut.vb)=-0.75615 v(iref)=-1.33893"]


def outp_at(text, state, vdd=3.3):
    """V(OUTP) - VDD of a sweep bench at a state, from its boutp line."""
    line = re.search(r"^boutp outpx 0 v = pwl\(v\(state,vss\), (.*?)\)( \+ (\S+) \* max\(v\(state,vss\) - (\d+), 0\))?$",
                     text, re.MULTILINE)
    words = line[1].split(", ")
    points = [(float(words[at]), eval(words[at + 1].strip("{}"), {"vdd": vdd})) for at in range(0, len(words), 2)]
    value = float(numpy.interp(state, [p[0] for p in points], [p[1] for p in points]))
    if line[2]:
        value += float(line[3]) * max(state - int(line[4]), 0)
    return value


def test_sweep_benches_start_at_vdd_and_read_at_v_out(rendered):
    start = len(RAMP)
    for name in ("fullscale", "rout", "compliance"):
        text = rendered[name]
        assert outp_at(text, 0) == 0.0 and outp_at(text, len(RAMP) - 1) == pytest.approx(0.98 * -2.3)
        assert re.search(r"^voutp hold outpx dc 0 ac 1$", text, re.MULTILINE)
    assert outp_at(rendered["fullscale"], start) == pytest.approx(-2.3)
    assert re.search(rf"^let ifs = i\(vsense\)\[{start}\] \* 1e3$", rendered["fullscale"], re.MULTILINE)
    # the compliance sweep rises in its steps from V_OUT at the state after the start
    assert [outp_at(rendered["compliance"], start + step) for step in range(3)] == pytest.approx([-2.3, -2.28, -2.26])
    # an analysis of one operating point takes it at V_OUT
    for name, state in (("fullscale", start), ("rout", start + 1), ("compliance", start)):
        held = int(re.search(r"^vstate state vss (\d+)$", rendered[name], re.MULTILINE)[1])
        assert held == state and outp_at(rendered[name], held) == pytest.approx(-2.3)


def test_rout_deck_divides_by_its_own_span(rendered):
    # the span is a number of volts, twice the step on each side of V_OUT
    start = len(RAMP)
    text = rendered["rout"]
    low, middle, high = (outp_at(text, start + step) for step in range(3))
    assert (low, middle, high) == pytest.approx((-2.3 - ROUT_STEP_V, -2.3, -2.3 + ROUT_STEP_V))
    assert f"dc vstate 0 {start + 2} 1" in text
    span = re.search(rf"^let rout_dc = (\S+) / \(current\[{start}\] - current\[{start + 2}\]\) / 1e6$", text,
                     re.MULTILINE)
    assert float(span[1]) == pytest.approx(high - low)


def test_noise_and_compliance_decks(rendered):
    assert re.search(r"^noise v\(sense\) voutp lin 1 1e\+06 1e\+06$", rendered["noise"], re.MULTILINE)
    assert re.search(r"^hsense sense 0 vsense 1$", rendered["noise"], re.MULTILINE)
    assert re.search(r"^voutp hold vss dc 1 ac 1$", rendered["noise"], re.MULTILINE)
    assert re.search(r"^\.options noopiter$", rendered["noise"], re.MULTILINE)
    start = len(RAMP)
    assert re.search(rf"^meas dc crossing when ratio = 0\.999 fall = 1 from = {start}$", rendered["compliance"],
                     re.MULTILINE)
    assert re.search(rf"^let vout_max = 1 \+ \(crossing - {start}\) \* 0\.02$", rendered["compliance"], re.MULTILINE)


def test_corner_deck_as_signoff_runs_it(rendered, tmp_path):
    netlist = tmp_path / "core.spice"
    text = corner_deck(rendered["compliance"], netlist, SS_HOT, ["wrdata compliance.txt ratio"])
    lines = text.splitlines()
    assert lines[0] == "* compliance bench of dac10_core: " + rendered["compliance"].splitlines()[0].split(": ", 1)[1] \
        + " at ss_hot"
    assert any(line.endswith("cornerMOShv.lib mos_ss") for line in lines)
    assert not any("mismatch" in line or "seed" in line for line in lines)
    assert ".temp 125" in lines
    assert lines[-2:] == [".param vdd=3", ".end"]
    assert lines.count(".end") == 1 and "cornerMOShv.lib mos_tt" not in text
    assert lines.index("wrdata compliance.txt ratio") == lines.index(".endc") - 1
    assert f'.include "{netlist.resolve()}"' in lines


def test_check_decks_replace_the_control_block(rendered):
    ac = ac_deck(rendered["rout"])
    assert "ac lin 1 1 1" in ac and "option noopiter" in ac and "dc vstate" not in ac
    noise = contributions_deck(rendered["noise"])
    assert "noise v(sense) voutp lin 1 1e+06 1e+06 1" in noise and "print all > contributions.txt" in noise


@pytest.mark.parametrize("text", ["* t\nv1 a 0 1\n.end\n", "* t\n.control\nop\n.endc\n.control\n.endc\n",
                                  "* t\n.endc\n.control\n"])
def test_control_block_must_be_single(text):
    with pytest.raises(DacresError, match="no single .control block"):
        replace_control(text, ["op"])


# NOISE CONTRIBUTIONS

def test_contributions_read(tmp_path):
    total, devices = read_contributions((CASES / "noise_contributions.txt").read_text())
    assert total == pytest.approx(5e-12)
    assert devices == {"xdut.xcsa.xu15[3].xm1": 3e-12, "xdut.xr[7].xm1": 4e-12}


@pytest.mark.parametrize("old, new, message", [
    ("onoise_spectrum = 5.000000e-12", "onoise_spectrum = 5,0e-12", "onoise_spectrum is '5,0e-12', not a number"),
    ("onoise_spectrum = 5.000000e-12", "", "no onoise_spectrum"),
    ("= 3.000000e-12", "= nan", "not a finite number"),
    ("= 3.000000e-12", "= -3e-12", "not a finite number"),
    ("onoise_spectrum", "onoise_total", "no contribution that the hand sum can read"),
    ("xdut.xr[7].xm1.nsg13_hv_pmos = ", "xdut.xcsa.xu15[3].xm1.nsg13_hv_pmos = ", "given twice"),
])
def test_bad_contributions_fail(old, new, message):
    text = (CASES / "noise_contributions.txt").read_text()
    assert old in text
    with pytest.raises(DacresError, match=re.escape(message)):
        read_contributions(text.replace(old, new, 1))


def test_contributions_without_devices_fail():
    with pytest.raises(DacresError, match="no device's contribution"):
        read_contributions("onoise_spectrum = 1e-12\n")


@pytest.mark.parametrize("device, expected", [
    ("xdut.xcsa.xu15[3].xm1", "array"), ("xdut.xcsa.xu7.xm1", "array"), ("xdut.xcsa.xm0_27", "array"),
    ("xdut.xcsa.xu9[2].xm2", "cascodes"), ("xdut.xcsa.xmc6", "cascodes"),
    ("xdut.xw14[7].xm2", "switches"), ("xdut.xw0.xm1", "switches"),
    ("xdut.xr[91].xm1", "reference"), ("xdut.xr[0].xm2", "reference cascodes"), ("xdut.xms", "level shift"),
])
def test_roles_of_the_core_devices(device, expected):
    assert role(device) == expected


@pytest.mark.parametrize("device", ["xdut.xq1", "xdut.xcsa.xu15[3].xm3", "xdut.xms2", "xother.xr[1].xm1"])
def test_unknown_device_fails(device):
    with pytest.raises(DacresError, match="no role"):
        role(device)


def test_noise_sum_against_a_hand_calculation():
    # 3 and 4 pA/rtHz in power add to 5 pA/rtHz, not 7
    summed = noise_sum(5e-12, {"xdut.xcsa.xu15[3].xm1": 3e-12, "xdut.xr[7].xm1": 4e-12})
    assert summed["sum"] == pytest.approx(5.0)
    assert summed["ngspice"] == pytest.approx(5.0)
    assert summed["roles"]["array"] == pytest.approx(3.0) and summed["roles"]["reference"] == pytest.approx(4.0)
    assert summed["roles"]["switches"] == 0.0


def test_sizer_parts_group_the_roles(core):
    roles = {"array": 3.0, "cascodes": 1.0, "switches": 1.0, "reference": 4.0, "reference cascodes": 9.0,
             "level shift": 2.0}
    rows = {part: measured for part, _, measured in sizer_parts(core.prediction("tt"), roles)}
    assert rows == pytest.approx({"array": 3.0, "upper": 2 ** 0.5, "reference": 4.0, "vc": 2.0})


@pytest.mark.parametrize("parts, message", [(None, "no noise parts"), ({"array": 1.0}, "noise part upper")])
def test_sizer_parts_missing_fail(core, parts, message):
    prediction = dict(core.prediction("tt"), noise_parts_pa=parts)
    roles = dict.fromkeys(("array", "cascodes", "switches", "reference", "reference cascodes", "level shift"), 1.0)
    with pytest.raises(DacresError, match=message):
        sizer_parts(prediction, roles)


# AGREEMENT, WORST AND PREDICTIONS

@pytest.mark.parametrize("first, second, fails", [
    (1.0099, 1.0, False), (1.0101, 1.0, True), (1.0, 1.0099, False), (1.0, 1.0102, True), (0.9901, 1.0, False),
    (0.9899, 1.0, True),
    (-1.0, 1.0, True), (1.0, -1.0, True), (0.0, 1.0, True),
])
def test_agreement_bar(first, second, fails):
    problem = agreement(first, second, NOISE_AGREE, "figure")
    assert (problem is not None) == fails


@pytest.mark.parametrize("values, sense, expected", [
    ({"tt": 2.0, "ss_hot": 1.0}, "min", ("ss_hot", 1.0)),
    ({"tt": 1.0, "ss_hot": 2.0}, "min", ("tt", 1.0)),
    ({"tt": 2.0, "ss_hot": 1.0}, "max", ("tt", 2.0)),
    ({"tt": 1.0, "ss_hot": 2.0}, "max", ("ss_hot", 2.0)),
])
def test_worst_in_both_orders(values, sense, expected):
    assert worst(values, sense) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(DacresError, match="no corner"):
        worst({}, "min")


@pytest.mark.parametrize("share, flagged", [(1.199, False), (1.201, True), (0.801, False), (0.799, True)])
def test_prediction_band(core, share, flagged):
    corners = [Corner(name="tt", process="tt", vdd=3.3, temp=27)]
    predicted = {name: core.prediction("tt")[key] for name, key in
                 (("fullscale", "full_scale_ma"), ("rout", "rout_mohm"), ("noise", "noise_pa"),
                  ("compliance", "compliance_v"))}
    found = {name: {"tt": value * share} for name, value in predicted.items()}
    rows = comparison_rows(core, corners, found)
    assert [row["bench"] for row in rows] == list(BENCHES)
    assert all(row["ratio"] == pytest.approx(share) for row in rows)
    assert all(row["flagged"] == flagged for row in rows)
    assert PREDICTION_BAND == 0.2


# COMPLIANCE SWEEP

def test_compliance_curve_read_and_refused(tmp_path, core):
    # the states of the start go, and the state after them is V_OUT
    path = tmp_path / "compliance.txt"
    start = len(RAMP)
    path.write_text(f" {start - 1} 0.5\n {start} 1.0\n {start + 1} 0.99999\n")
    vout, ratio = read_compliance_curve(path, core)
    assert list(vout) == pytest.approx([1.0, 1.02]) and list(ratio) == [1.0, 0.99999]
    for text in (f" {start} 1.0\n {start + 1} x\n", f" {start} 1.0 3.0\n {start + 1} 0.9 3.0\n", f" {start - 1} 1.0\n {start} 1.0\n",
                 f" {start} 1.0\n {start + 1} nan\n"):
        path.write_text(text)
        with pytest.raises(DacresError, match="compliance sweep|two finite columns|fewer than two points"):
            read_compliance_curve(path, core)
    with pytest.raises(DacresError, match="cannot read"):
        read_compliance_curve(tmp_path / "missing.txt", core)


# OWN RUNS

def without_tt(folder):
    text = (ROOT / "signoff" / "dac10.limits.toml").read_text()
    typical = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n\n'
    assert typical in text
    (folder / "limits.toml").write_text(text.replace(typical, ""))


@pytest.mark.parametrize("change, message", [
    (lambda folder: (folder / "benches" / "noise.sp").unlink(), "no such noise bench"),
    (lambda folder: (folder / "core.spice").unlink(), "no such netlist"),
    (without_tt, "has no corner tt for the second checks"),
])
def test_own_runs_refuse_missing_inputs(tmp_path, rendered, change, message, capsys):
    from dacres.cli import main
    (tmp_path / "benches").mkdir()
    for name, text in rendered.items():
        (tmp_path / "benches" / f"{name}.sp").write_text(text)
    (tmp_path / "core.spice").write_text(".subckt dac10_core\n.ends\n")
    (tmp_path / "limits.toml").write_text((ROOT / "signoff" / "dac10.limits.toml").read_text())
    change(tmp_path)
    assert main(["benches", "--design", str(DESIGN), "--limits", str(tmp_path / "limits.toml"),
                 "--netlist", str(tmp_path / "core.spice"), "--benches", str(tmp_path / "benches"),
                 "--out", str(tmp_path / "out")]) == 1
    assert message in capsys.readouterr().err


# BENCH ARITHMETIC AGAINST HAND CALCULATIONS
# Each bench's own control block runs on a stand-in core of ideal elements, whose figure is
# known in closed form. The stand-in has none of the core's inner nodes, so the nodesets go.

def stand_in(k, lines):
    ports = " ".join(["vdd", "vss", "iref", *[f"sp{index}" for index in range(k)],
                      *[f"sn{index}" for index in range(k)], "outp", "outn"])
    return [f".subckt dac10_core {ports}", *lines, ".ends"]


def run_on_stand_in(name, rendered, core, lines, tmp_path):
    # KLU goes too: on the stand-in's ideal elements its rounding moves the rout bench's difference
    # of two 1 mA currents by 5e-5 of it, where ngspice's default solver is exact. On the core the
    # two solvers agree (note Full-scale benches).
    from dacres.bench import body
    from dacres.spice import Run, run
    text = rendered[name]
    kept = [re.sub(r" klu$", "", line) for line in body(text) if not line.startswith(".nodeset")]
    deck = "\n".join([text.splitlines()[0], *stand_in(core.k, lines), *kept, ".end", ""])
    return run(Run(name=f"{name} on a stand-in", folder=tmp_path / name, deck=deck, figures=(FIGURES[name],)))


def test_fullscale_figure_in_ma(rendered, core, tmp_path):
    # 1 mA into OUTP reads as ifs = 1, not 1e-3 and not -1
    found = run_on_stand_in("fullscale", rendered, core, ["i1 vdd outp 1m"], tmp_path)
    assert found["ifs"] == pytest.approx(1.0, rel=1e-9)


def test_rout_figure_in_mohm(rendered, core, tmp_path):
    # I = 1 mA - (V - 1) / 50 MOhm, so the slope gives 50 MOhm
    found = run_on_stand_in("rout", rendered, core, ["b1 vdd outp i = 1m - (v(outp,vss) - 1) / 50meg"], tmp_path)
    assert found["rout_dc"] == pytest.approx(50.0, rel=1e-6)


def test_noise_figure_in_pa(rendered, core, tmp_path):
    # a 100 kOhm resistor between OUTP and a 1 V source sends all its noise, sqrt(4kT/R) at 27 C,
    # through the current sense: 0.4071 pA/rtHz
    lines = ["i1 vdd outp 1m", "rn outp quiet 100k", "vquiet quiet vss 1"]
    found = run_on_stand_in("noise", rendered, core, lines, tmp_path)
    assert found["in_1mhz"] == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 / 1e5) * 1e12, rel=1e-3)


def test_compliance_figure_in_v(rendered, core, tmp_path):
    # I = 1 mA (1 - 0.01 (V - 1)^2) falls by 0.1% at V = 1 + sqrt(0.1)
    lines = ["b1 vdd outp i = 1m * (1 - 0.01 * (v(outp,vss) - 1) * (v(outp,vss) - 1))"]
    found = run_on_stand_in("compliance", rendered, core, lines, tmp_path)
    assert found["vout_max"] == pytest.approx(1 + math.sqrt(0.1), abs=1e-3)


def test_compliance_never_lost_fails(rendered, core, tmp_path):
    # a current that stays within 0.1% up to VDD leaves the measure without a value, which voids the run
    with pytest.raises(DacresError, match="measure  crossing  when"):
        run_on_stand_in("compliance", rendered, core, ["i1 vdd outp 1m"], tmp_path)
