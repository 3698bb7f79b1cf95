import math
from pathlib import Path

import pytest

from dacres import DacresError, cli, devices
from dacres.plots import confidence_plot
from dacres.sizer import commands
from dacres.sizer.checks import Spread
from dacres.sizer.commands import CHECKED, DEVICE_TRIES, STATE, chosen_k, size, write_state
from dacres.sizer.design_file import design_record, load_design, write_design
from dacres.sizer.search import candidates, geometry
from dacres.sizer.settings import load_inputs
from dacres.sizer.stacks import Checked, StackDevice

from test_devices import fake_sized
from sizer_helpers import _put, at_required, fake_stacks, fake_weights, fake_yield, inputs, settings_file, sized, table


def fake_stack_errors(designs, corners, *rest, **keywords):
    return fake_stacks()[0](designs, range(len(corners)))


def fake_stack_weights(designs, corners, *rest, **keywords):
    """Devices of every stack whose gate weights rise linearly from VDD to the drain."""
    def stack(count):
        return [StackDevice(20.0 * stage / (count * (count + 1)), 1 / count, 0.97, 0.96, 1.6)
                for stage in range(1, count + 1)]
    return [[{1: [StackDevice(10.0, 1.0, 0.97, 0.96, 1.6)],
              **{source.stack: stack(source.stack) for source in design.ratios.sources if source.stack}}] * len(corners)
            for design in designs]


def test_size_from_a_table_and_a_fit(sized, tmp_path):
    settings, limits, results, criterion, calls, ledger = sized
    assert sorted(results) == [13, 14, 15, 16]
    assert chosen_k(results) == 15
    assert "no design holds 85% linearity yield" in results[14]
    chosen = results[15]
    assert isinstance(chosen, Checked), chosen
    assert chosen.least.value >= 4.0
    # stacks are simulated one candidate at a time once its screen holds, each unit cell and corner once
    assert calls and all(len(units) == 1 for units, _ in calls)
    simulated = [(geometry(unit), place) for units, places in calls for unit in units for place in places]
    assert len(simulated) == len(set(simulated))
    simulated = [geometry(unit) for units, _ in calls for unit in units]
    assert geometry(chosen.design.unit) in simulated
    screens = [row for row in ledger.yields if row[0] == "screen"]
    assert len(set(simulated)) <= sum(row[2] >= row[4] for row in screens)
    assert ledger.costs["screens"].runs == len(screens) > 0
    assert ledger.costs["full judgements"].runs == sum(row[0] == "full judgement" for row in ledger.yields) > 0
    assert ledger.costs["unit cells"].runs > 0 and ledger.costs["devices"].runs == 0
    assert all(found.linearity_yield >= 0.85 for found in chosen.linearity.values())

    sized_ = fake_sized(chosen.design, ["tt", "ss_hot"])
    record = design_record(chosen, settings, limits, criterion, {"settings": "tests"}, sized_)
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
    settings, limits, lookups, model = load_inputs(inputs)
    first = []

    def simulate(designs, places):
        if not first:
            first.extend(geometry(design.unit) for design in designs)
            return [[{source.stack: 0.05 for source in design.ratios.sources if source.stack}] * len(places)
                    for design in designs]
        return fake_stacks()[0](designs, places)

    results, _ = size(settings, limits, lookups, model, simulate, fake_weights()[0], progress=lambda line: None)
    chosen = results[chosen_k(results)]
    assert isinstance(chosen, Checked)
    assert geometry(chosen.design.unit) not in first


@pytest.mark.parametrize("failing", [0, 1])
def test_stacks_are_simulated_first_at_the_corner_that_failed_most(inputs, failing):
    # every unit cell but the chosen one misses the budget at one corner: after the first miss,
    # each candidate takes one run there and is passed over; the one that holds takes both corners
    settings, limits, lookups, model = load_inputs(inputs)
    calls = []
    holding = []

    def simulate(designs, places):
        calls.append((geometry(designs[0].unit), tuple(places)))
        good = not holding and len(calls) > 6 or geometry(designs[0].unit) in holding
        if good:
            holding.append(geometry(designs[0].unit))
        error = {place: 0.002 if good or place != failing else 0.0101 for place in places}
        return [[{source.stack: error[place] for source in design.ratios.sources if source.stack}
                 for place in places] for design in designs]

    results, _ = size(settings, limits, lookups, model, simulate, fake_weights()[0], progress=lambda line: None)
    chosen = results[chosen_k(results)]
    assert geometry(chosen.design.unit) == holding[0]
    misses = [places for geometry, places in calls if geometry not in holding]
    assert misses[0] == (0,) and all(len(places) == 1 for places in misses)
    assert all(places == (failing,) for places in misses[2:])
    assert {place for geometry, places in calls if geometry == holding[0] for place in places} == {0, 1}


def passing_spreads(checked, corners, *rest, **keywords):
    return [Spread(corner.name, 1, 0.02, 0.021, 7.8, 400) for corner in corners]


def passing_stacks(checked, corners, *rest, **keywords):
    return [Spread(corners[0].name, 2, 0.02, 0.0201, 3.9, 2000, 0.05)]


def fake_device_sizing(lookups, corners, design, *rest, **keywords):
    return fake_sized(design, [corner.name for corner in corners])


def passing_checks(corner, design, sized, *rest, **keywords):
    return [devices.Comparison("unit cell current", 7.81e-6, 7.82e-6, 0.01, " uA", 1e6)]


def size_command(inputs):
    return cli.main(["size", "--settings", inputs.settings, "--limits", inputs.limits, "--tables", inputs.tables,
                     "--mismatch", inputs.mismatch, "--out", inputs.out, "--plots", inputs.plots, "--jobs", "1"])


def checks_command(inputs):
    return cli.main(["size-checks", "--state", str(Path(inputs.out) / STATE), "--out", inputs.out,
                     "--jobs", "1"])


def test_main_writes_the_design_and_its_report(inputs, monkeypatch, capsys):
    monkeypatch.setattr(commands, "stack_errors", fake_stack_errors)
    monkeypatch.setattr(commands, "stack_weights", fake_stack_weights)
    monkeypatch.setattr(devices, "size_devices", fake_device_sizing)
    assert size_command(inputs) == 0
    out = capsys.readouterr().out
    assert "Designs for k = 13 to 16" in out and "Sources of the k = 15 design" in out
    for name in ("dac10.json", STATE, "report.txt", "designs.rst", "sources.rst", "devices.rst",
                 "predictions.rst", "noise.rst", "bias.rst", "bodies.rst", "cost.rst"):
        assert (Path(inputs.out) / name).stat().st_size > 0
    assert (Path(inputs.plots) / "sizer_confidence.png").stat().st_size > 0
    assert (Path(inputs.plots) / "sizer_devices.png").stat().st_size > 0
    assert "Cascodes tried, shortest first" in out and "Predictions per corner at full scale" in out
    assert "Cost of the sizing" in out and "Spread of the design's sources" not in out
    assert "Linearity yield over the draws without a gap" in out
    assert not (Path(inputs.out) / CHECKED).exists()


def test_checks_of_the_chosen_design_pass_and_say_so(inputs, monkeypatch, capsys):
    monkeypatch.setattr(commands, "stack_errors", fake_stack_errors)
    monkeypatch.setattr(commands, "stack_weights", fake_stack_weights)
    monkeypatch.setattr(devices, "size_devices", fake_device_sizing)
    assert size_command(inputs) == 0
    monkeypatch.setattr(commands, "spread_check", passing_spreads)
    monkeypatch.setattr(commands, "stack_check", passing_stacks)
    monkeypatch.setattr(commands, "device_checks", passing_checks)
    assert checks_command(inputs) == 0
    out = capsys.readouterr().out
    assert "Spread of the design's sources against the kit's Monte Carlo" in out
    assert "unit cell current: predicted 7.81 uA" in out and "Cost of the checks" in out
    assert (Path(inputs.out) / CHECKED).stat().st_size > 0
    assert (Path(inputs.out) / "checks" / "report.txt").stat().st_size > 0


def test_checks_with_a_second_check_past_its_tolerance_fail(inputs, monkeypatch, capsys):
    monkeypatch.setattr(commands, "stack_errors", fake_stack_errors)
    monkeypatch.setattr(commands, "stack_weights", fake_stack_weights)
    monkeypatch.setattr(devices, "size_devices", fake_device_sizing)
    assert size_command(inputs) == 0
    (Path(inputs.out) / CHECKED).write_text("left over from an earlier run")
    monkeypatch.setattr(commands, "spread_check", passing_spreads)
    monkeypatch.setattr(commands, "stack_check", passing_stacks)
    monkeypatch.setattr(commands, "device_checks", lambda *rest, **keywords: [
        devices.Comparison("unit cell noise at 1 MHz", 1.0e-12, 1.2e-12, 0.1, " pA/rtHz", 1e12)])
    assert checks_command(inputs) == 1
    assert "second check(s) of the cascode, switch and bias predictions fail: unit cell noise" in capsys.readouterr().err
    assert not (Path(inputs.out) / CHECKED).exists()
    assert "FAIL" in (Path(inputs.out) / "checks" / "report.txt").read_text()


def test_checks_with_a_spread_past_the_tolerance_fail(inputs, monkeypatch, capsys):
    monkeypatch.setattr(commands, "stack_errors", fake_stack_errors)
    monkeypatch.setattr(commands, "stack_weights", fake_stack_weights)
    monkeypatch.setattr(devices, "size_devices", fake_device_sizing)
    assert size_command(inputs) == 0
    monkeypatch.setattr(commands, "device_checks", passing_checks)
    monkeypatch.setattr(commands, "spread_check", lambda checked, corners, *rest, **keywords: [
        Spread("tt", 1, 0.02, 0.021, 7.8, 400), Spread("tt", 30, 0.002, 0.0025, 0.26, 400)])
    monkeypatch.setattr(commands, "stack_check", passing_stacks)
    assert checks_command(inputs) == 1
    assert "misses the kit's Monte Carlo by more than 15% (worst 20.0%)" in capsys.readouterr().err
    assert not (Path(inputs.out) / CHECKED).exists()
    assert "FAIL" in (Path(inputs.out) / "checks" / "report.txt").read_text()


def test_checks_of_a_missing_or_garbled_state_fail(inputs, capsys):
    assert checks_command(inputs) == 1
    assert "no such file (make size writes it)" in capsys.readouterr().err
    state = Path(inputs.out) / STATE
    state.parent.mkdir(parents=True)
    state.write_bytes(b"not a pickle")
    assert checks_command(inputs) == 1
    assert "cannot read the chosen design" in capsys.readouterr().err
    write_state({"checked": None, "settings": None, "limits": None}, state)
    assert checks_command(inputs) == 1
    assert "does not hold a sized design" in capsys.readouterr().err
    assert not (Path(inputs.out) / CHECKED).exists()


def test_main_without_devices_that_hold_writes_no_design(inputs, monkeypatch, capsys):
    monkeypatch.setattr(commands, "stack_errors", fake_stack_errors)
    monkeypatch.setattr(commands, "stack_weights", fake_stack_weights)

    def refuse(*rest, **keywords):
        raise DacresError("no cascode, switch and bias hold the specification: body on vdd: noise 28 pA/rtHz")
    monkeypatch.setattr(devices, "size_devices", refuse)
    Path(inputs.out).mkdir(parents=True)
    (Path(inputs.out) / STATE).write_text("left over from an earlier run")
    assert size_command(inputs) == 1
    assert "no cascode, switch and bias hold" in capsys.readouterr().err
    assert not (Path(inputs.out) / "dac10.json").exists()
    assert not (Path(inputs.out) / STATE).exists()


def test_main_without_a_design_for_k_fails(inputs, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(commands, "stack_errors", fake_stack_errors)
    monkeypatch.setattr(commands, "stack_weights", fake_stack_weights)
    inputs.settings = str(settings_file(tmp_path, _put("search", "max_stack", 2)))
    assert size_command(inputs) == 1
    assert "no k from 13 to 16 has a design" in capsys.readouterr().err
    assert not (Path(inputs.out) / "dac10.json").exists()


@pytest.mark.parametrize("value, held", [(0.9899, False), (0.9901, True)])
def test_size_refuses_a_design_whose_yield_with_its_stacks_is_just_below_the_plan(inputs, monkeypatch, value, held):
    settings, limits, lookups, model = load_inputs(inputs)
    settings = at_required(settings)

    def least_area(k, settings, criterion, units, skip, prepare, **rest):
        found = candidates(k, settings, criterion, units)
        if isinstance(found, str):
            return found
        for design in found:
            prepare([design])
            if not skip(design):
                return design
        return "none"

    monkeypatch.setattr(commands, "search", least_area)
    first = {}

    def name(design):
        return geometry(design.unit), design.ratios.sources

    def judge(checked, *rest):
        first.setdefault(checked.design.k, name(checked.design))
        below = name(checked.design) == first[checked.design.k]
        return {0: fake_yield(value if below else 0.995), 1: fake_yield(0.995)}

    monkeypatch.setattr(commands, "judge", judge)
    results, _ = size(settings, limits, lookups, model, fake_stacks()[0], fake_weights()[0], progress=lambda line: None)
    chosen = results[15]
    assert (name(chosen.design) == first[15]) == held
    assert chosen.linearity[0].linearity_yield == pytest.approx(value if held else 0.995)


def test_design_whose_weighted_confidence_falls_below_lambda_gives_way_to_the_next(inputs):
    settings, limits, lookups, model = load_inputs(inputs)
    weighed = []

    def weigh(designs, places):
        # the first design weighed spreads twice as wide as its devices taken alike, the rest alike
        result = []
        for design in designs:
            name = (design.k, geometry(design.unit), design.ratios.sources)
            if name not in weighed:
                weighed.append(name)
            factor = 2.0 if name == weighed[0] else 1.0
            result.append([{source.stack: factor for source in design.ratios.sources if source.stack}] * len(places))
        return result

    lines = []
    results, _ = size(settings, limits, lookups, model, fake_stacks()[0], weigh, progress=lines.append)
    first = weighed[0]
    assert any(f"the design of k = {first[0]} is refused (k = {first[0]}: least confidence" in line for line in lines)
    chosen = results[first[0]]
    assert isinstance(chosen, Checked), chosen
    assert (chosen.design.k, geometry(chosen.design.unit), chosen.design.ratios.sources) != first
    assert chosen.least.value >= settings.confidence


def test_design_refused_for_its_devices_gives_way_to_the_next(inputs):
    settings, limits, lookups, model = load_inputs(inputs)
    tried = []

    def accept(checked):
        tried.append((checked.design.k, geometry(checked.design.unit), checked.design.ratios.sources))
        if len(tried) == 1:
            raise DacresError("no cascode, switch and bias hold the specification")
        return "sized"

    results, _ = size(settings, limits, lookups, model, fake_stacks()[0], fake_weights()[0], progress=lambda line: None,
                            accept=accept)
    chosen = results[chosen_k(results)]
    assert len(tried) == 2 and tried[0] != tried[1]
    assert chosen.devices == "sized"
    assert (chosen.design.k, geometry(chosen.design.unit), chosen.design.ratios.sources) == tried[1]


def test_sizer_gives_up_after_three_designs_refused_for_their_devices(inputs):
    settings, limits, lookups, model = load_inputs(inputs)
    tried = []

    def refuse(checked):
        tried.append(checked)
        raise DacresError("the reference cells' cascode is in triode at ss_hot")

    with pytest.raises(DacresError, match="3 designs in a row were refused for their devices, the last with: the "
                                          "reference cells' cascode is in triode"):
        size(settings, limits, lookups, model, fake_stacks()[0], fake_weights()[0], progress=lambda line: None, accept=refuse)
    assert len(tried) == DEVICE_TRIES == 3


def test_chosen_k_is_the_least_with_a_design(sized):
    results = sized[2]
    assert chosen_k({13: "none", 14: results[15], 15: results[15]}) == 14
    assert chosen_k({16: results[15], 15: "none", 14: results[15]}) == 14
    assert chosen_k({13: "none"}) is None


@pytest.mark.parametrize("measured, count, worst", [((0.0185, 0.0190), 2, "8.1%"), ((0.0190, 0.0185), 2, "8.1%")])
def test_checks_with_a_stack_past_its_tolerance_fail(inputs, monkeypatch, capsys, measured, count, worst):
    monkeypatch.setattr(commands, "stack_errors", fake_stack_errors)
    monkeypatch.setattr(commands, "stack_weights", fake_stack_weights)
    monkeypatch.setattr(devices, "size_devices", fake_device_sizing)
    assert size_command(inputs) == 0
    monkeypatch.setattr(commands, "device_checks", passing_checks)
    monkeypatch.setattr(commands, "spread_check", passing_spreads)
    monkeypatch.setattr(commands, "stack_check", lambda checked, corners, *rest, **keywords: [
        Spread("tt", 27, 0.02, measured[0], 0.14, 2000, 0.05),
        Spread("tt", 3, 0.02, measured[1], 1.3, 2000, 0.05)])
    assert checks_command(inputs) == 1
    assert (f"the spread of {count} stack(s) from their devices' weights misses the kit's Monte Carlo by more than 5% "
            f"(worst {worst})") in capsys.readouterr().err
    assert not (Path(inputs.out) / CHECKED).exists()
    assert "FAIL" in (Path(inputs.out) / "checks" / "report.txt").read_text()
