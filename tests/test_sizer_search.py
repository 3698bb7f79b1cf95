import numpy
import pytest

from dacres.sizer.ratios import build_ratios, confidences, least_confidence
from dacres.sizer.search import Design, SCREEN_BATCH, candidates, geometry, search, shrink_steps
from dacres.sizer.settings import load_inputs, load_settings
from dacres.sizer.unit import unit_trials

from sizer_helpers import BINDING, SETTINGS, _design, at_required, input_files, table, unit


@pytest.mark.parametrize("order", [1, -1])
def test_ratios_are_built_at_the_greatest_spread_over_corners_in_both_orders(order):
    settings = load_settings(SETTINGS)
    design = search(15, settings, BINDING, {(8, 1): [unit((0.02, 0.026)[::order])]})
    assert isinstance(design, Design)
    assert design.ratios == build_ratios(15, 8, 0.026, BINDING, settings)
    assert design.ratios != build_ratios(15, 8, 0.02, BINDING, settings)
    table = confidences(design.ratios.sources, 8, design.unit.sigma, BINDING)
    assert least_confidence(table, 1).corner == (1 if order == 1 else 0)


def test_shrink_walks_down_to_the_last_length_that_holds_lambda():
    ratios = _design(0.01).ratios
    sigmas = [0.2, 0.06, 0.04, 0.03, 0.02, 0.01]     # shorter lengths spread more
    units = [unit((sigma, sigma * 0.9), l_um=0.5 + index) for index, sigma in enumerate(sigmas)]
    holds = [least_confidence(confidences(ratios.sources, 8, item.sigma, BINDING), 1).value >= 4.0 for item in units]
    assert holds[-1] and not holds[0]
    last_failing = max(index for index, good in enumerate(holds) if not good)
    steps = list(shrink_steps(ratios, units, len(units) - 1, BINDING))
    assert [index for index, _ in steps] == list(range(len(units) - 1, last_failing, -1))
    assert all(least.value >= 4.0 for _, least in steps)
    units[last_failing + 1] = "not usable"
    assert list(shrink_steps(ratios, units, len(units) - 1, BINDING))[-1][0] == last_failing + 2


@pytest.mark.parametrize("order", [1, -1])
def test_search_takes_the_least_gate_area_in_both_orders(order):
    settings = load_settings(SETTINGS)
    lengths = settings.search.lengths()
    small = [unit((0.02 / l_um,), l_um=l_um) for l_um in lengths]
    large = [unit((0.02 / l_um,), l_um=l_um, fingers=3) for l_um in lengths]
    trials = dict([((8, 1), small), ((8, 3), large)][::order])
    design = search(14, settings, BINDING, trials)
    assert isinstance(design, Design)
    assert design.unit.fingers == 1
    assert least_confidence(confidences(design.ratios.sources, 8, design.unit.sigma, BINDING), 1).value >= 4.0


# LINEARITY YIELD THAT PICKS K

@pytest.fixture(scope="module")
def trials(tmp_path_factory, table):
    settings, limits, lookups, model = load_inputs(input_files(tmp_path_factory.mktemp("trials"), table))
    return settings, limits, unit_trials(lookups, model, settings)


@pytest.mark.parametrize("step, taken", [(-1e-6, 1), (1e-6, 0)])
def test_search_refuses_a_yield_just_below_the_plan_and_takes_one_just_above(trials, step, taken):
    settings, limits, units = trials
    settings = at_required(settings)
    found = candidates(15, settings, BINDING, units)
    judged = []

    def full(design):
        judged.append(design)
        return 0.99 + step if design == found[0] else 0.995

    design = search(15, settings, BINDING, units, screen=lambda design: 1.0, full=full)
    assert design == found[taken]
    assert len(judged) == taken + 1


@pytest.mark.parametrize("step, judged", [(-1e-6, False), (1e-6, True)])
def test_screen_just_below_its_floor_skips_the_full_run(trials, step, judged):
    settings, limits, units = trials
    settings = at_required(settings)
    calls = []
    result = search(15, settings, BINDING, units, screen=lambda design: settings.plan.screen_floor + step,
                          full=lambda design: calls.append(design) or 0.5)
    assert bool(calls) == judged
    assert isinstance(result, str) and "no design holds 99% linearity yield" in result
    assert f"{len(calls)} judged in full" in result


def stacks_first(found, settings, screen, full, stack_fails):
    """The order of the search before the screen came first: stacks, then screen, then full."""
    for design in found:
        if stack_fails(design):
            continue
        if screen(design) >= settings.plan.screen_floor and full(design) >= settings.plan.required:
            return design
    return None


@pytest.mark.parametrize("seed", [1, 2, 3, 4, 5])
def test_search_with_the_screen_first_finds_the_design_of_the_stacks_first_order(trials, seed):
    settings, limits, units = trials
    settings = at_required(settings)
    found = candidates(15, settings, BINDING, units)
    rng = numpy.random.default_rng(seed)

    def name(design):
        return geometry(design.unit), design.ratios.sources

    floor = settings.plan.screen_floor
    screens = dict(zip(map(name, found), rng.choice([floor - 1e-6, floor, 0.995], len(found), p=[0.6, 0.2, 0.2])))
    fulls = dict(zip(map(name, found), rng.choice([0.99 - 1e-6, 0.99, 0.999], len(found), p=[0.5, 0.2, 0.3])))
    failing = set(name(design) for design in found if rng.random() < 0.5)
    prepared, looked = [], []

    def screen(design):
        assert name(design) in looked, "screened before lookahead was given it"
        return screens[name(design)]

    def prepare(designs):
        assert all(screens[name(design)] >= floor for design in designs)
        prepared.extend(map(name, designs))

    def skip(design):
        assert name(design) in prepared, "skipped before its stacks were simulated"
        return name(design) in failing

    def lookahead(designs):
        assert 1 <= len(designs) <= SCREEN_BATCH
        looked.extend(map(name, designs))

    result = search(15, settings, BINDING, units, screen=screen, full=lambda design: fulls[name(design)], skip=skip,
                    prepare=prepare, lookahead=lookahead)
    expected = stacks_first(found, settings, lambda design: screens[name(design)], lambda design: fulls[name(design)],
                            lambda design: name(design) in failing)
    if expected is None:
        assert isinstance(result, str)
    else:
        assert name(result) == name(expected)
        held = found.index(expected)
        assert all(screens[name(design)] < floor or name(design) in failing or fulls[name(design)] < 0.99
                   for design in found[:held])
