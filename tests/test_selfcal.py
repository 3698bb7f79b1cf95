import math
from pathlib import Path

import numpy
import pytest
from scipy.stats import binom, norm

from dacres import DacresError
from dacres.linearity import end_point, worst
from dacres.selfcal import (Comparator, Plan, Yield, codes, draw_currents, gap_rule, measure, monte_carlo,
                            precorrect, redundancy, scaled, transfer)

FIXTURES = Path(__file__).parent / "fixtures"

# The weights that the thesis chip measured, Table 5.3 of "Concepts for Smart AD and DA Converters"
# (section 5.4.2), fed as currents with source 9 half an LSB above the sum of the rest.
THESIS_CHIP = [1, 1, 2, 4, 6, 10, 18, 35, 74, 151.5]
NOISY = Comparator(0.05, *gap_rule(0.05, 0.15, 1e-4), search_votes=9)


def rows(name):
    lines = [line for line in (FIXTURES / name).read_text().splitlines() if line and not line.startswith("#")]
    return [[float(value) for value in line.split(",")] for line in lines[1:]]


# COMPARATOR AND GAP TEST

def test_noiseless_tie_is_not_larger():
    comparator = Comparator()
    assert not comparator.decide(1.0, 1.0, None, 1, 1)
    assert comparator.decide(1.0 + 1e-12, 1.0, None, 1, 1)
    assert not comparator.decide(1.0, 1.0 + 1e-12, None)


def test_gap_rule_from_the_comparator_noise():
    votes, needed = gap_rule(0.05, 0.15, 1e-4)
    assert (votes, needed) == (23, 21)
    assert binom.sf(needed - 1, votes, 0.5) <= 1e-4
    assert binom.sf(needed - 1, votes, norm.cdf(3.0)) >= 1 - 1e-4
    # no shorter test holds both error rates
    for fewer in range(1, votes, 2):
        assert not any(binom.sf(count - 1, fewer, 0.5) <= 1e-4 and binom.sf(count - 1, fewer, norm.cdf(3.0)) >= 1 - 1e-4
                       for count in range(fewer // 2 + 1, fewer + 1))
    assert gap_rule(0.0, 0.15, 1e-4) == (1, 1)


@pytest.mark.parametrize("arguments, message", [
    ((0.05, 0.001, 1e-4), "no gap test of at most 99 votes"),
    ((0.05, 0.0, 1e-4), "needs a resolution above 0 LSB"),
    ((0.05, 0.15, 0.5), "error rate between 0 and 0.5"),
])
def test_gap_rule_that_cannot_be_met_fails(arguments, message):
    with pytest.raises(DacresError, match=message):
        gap_rule(*arguments)


@pytest.mark.parametrize("arguments, message", [
    ((-0.01,), "comparator noise must be a number"),
    ((float("nan"),), "comparator noise must be a number"),
    ((0.05, 4, 3), "odd count of votes"),
    ((0.05, 5, 2), "more than half of them"),
    ((0.05, 5, 6), "more than half of them"),
    ((0.05, 1, 1, 2), "a search decision needs an odd count"),
])
def test_garbled_comparator_fails(arguments, message):
    with pytest.raises(DacresError, match=message):
        Comparator(*arguments)


def test_plan_screen_floor_is_three_standard_errors_under_the_yield():
    plan = Plan(Comparator(), 0.15, 1e-4, 10000, 1000, 1, 0.99)
    assert plan.screen_floor == pytest.approx(0.99 - 3 * math.sqrt(0.99 * 0.01 / 1000))
    assert plan.screen_floor == pytest.approx(0.98056, abs=1e-5)


# SEARCH: THE THESIS CHIP'S WEIGHTS

@pytest.mark.parametrize("comparator", [Comparator(), NOISY], ids=["noiseless", "noise model"])
def test_thesis_chip_weights_flag_exactly_source_9(comparator):
    found = measure(THESIS_CHIP, comparator, numpy.random.default_rng(20260))
    assert numpy.all(found.decisions[0, 9, :9])
    assert numpy.flatnonzero(found.flags[0]).tolist() == [9]
    assert found.weights[0, 9] == found.weights[0, :9].sum()


def test_thesis_chip_weights_flag_exactly_source_9_in_every_one_of_2000_noisy_measurements():
    currents = numpy.tile(THESIS_CHIP, (2000, 1))
    found = measure(currents, NOISY, numpy.random.default_rng(20261))
    assert numpy.all(found.decisions[:, 9, :9])
    assert numpy.all(found.flags[:, 9])
    assert not numpy.any(found.flags[:, :9])


def test_noiseless_thesis_chip_weights_come_back_exactly():
    found = measure(THESIS_CHIP, Comparator())
    assert found.weights[0].tolist() == [1, 1, 2, 4, 6, 10, 18, 35, 74, 151]


def test_plain_majority_flags_a_tie_in_half_of_the_measurements():
    # sources 1 to 3 are ties: with 12 of 23 votes the flag is a coin toss, whatever the count
    currents = numpy.tile(THESIS_CHIP, (2000, 1))
    found = measure(currents, Comparator(0.05, 23, 12), numpy.random.default_rng(20262))
    share = found.flags[:, 1:4].mean(axis=0)
    assert numpy.all((share > 0.45) & (share < 0.55))
    assert not numpy.any(found.flags[:, 4:9])


def test_comparator_with_noise_needs_a_generator():
    with pytest.raises(DacresError, match="seeded random generator"):
        measure(THESIS_CHIP, NOISY)


def vote_by_vote(currents, comparator, rng, mode):
    """The search of measure() one comparison at a time, each the sign of the difference plus the
    comparator's noise."""
    def larger(first, second):
        difference = first - second
        if comparator.noise_lsb:
            difference = difference + rng.normal(0.0, comparator.noise_lsb, difference.shape)
        return difference > 0

    def majority(first, second):
        if not comparator.noise_lsb:
            return larger(first, second)
        count = sum(larger(first, second).astype(int) for _ in range(comparator.search_votes))
        return count > comparator.search_votes // 2

    draws, count = currents.shape
    weights = numpy.zeros((draws, count))
    weights[:, 0] = 1.0
    flags = numpy.zeros((draws, count), dtype=bool)
    for j in range(1, count):
        target = currents[:, j]
        everything = currents[:, :j].sum(axis=1)
        votes = sum(larger(target, everything).astype(int) for _ in range(comparator.votes))
        flags[:, j] = votes >= comparator.needed
        chosen = numpy.ones((draws, j), dtype=bool)
        total = everything if mode == "binding" else numpy.zeros(draws)
        for i in range(j - 1, -1, -1):
            if mode == "binding":
                chosen[:, i] = flags[:, j] | majority(target, total - currents[:, i])
                total = numpy.where(chosen[:, i], total, total - currents[:, i])
            else:
                chosen[:, i] = flags[:, j] | ~majority(total + currents[:, i], target)
                total = numpy.where(chosen[:, i], total + currents[:, i], total)
        weights[:, j] = (chosen * weights[:, :j]).sum(axis=1)
    return weights, flags


@pytest.mark.parametrize("mode", ["binding", "thesis"])
@pytest.mark.parametrize("comparator", [NOISY, Comparator(0.05, 23, 12), Comparator(0.2, 3, 2, 1)],
                         ids=["noise model", "plain majority", "single decisions"])
def test_search_draws_the_noise_of_every_vote_as_larger_does(comparator, mode):
    currents = draw_currents(numpy.array([1.0, 0.97, 1.8, 3.2, 5.9, 10.5, 19.0, 34.0]), numpy.full(8, 0.03), 400,
                             numpy.random.default_rng(20264))
    found = measure(currents, comparator, numpy.random.default_rng(20265), mode)
    weights, flags = vote_by_vote(currents, comparator, numpy.random.default_rng(20265), mode)
    assert numpy.array_equal(found.weights, weights)
    assert numpy.array_equal(found.flags, flags)


# SEARCH: HAND-WORKED CASES

def test_binding_search_on_four_sources_by_hand():
    # j = 1: I_1 = 1.5 > I_0 = 1.0 is a gap, so S_01 = 1.
    # j = 2: sum 2.5 >= 2.2; 2.5 - 1.5 = 1.0 < 2.2 keeps 1, 2.5 - 1.0 = 1.5 < 2.2 keeps 0: omega_2 = 2.
    # j = 3: sum 4.7 >= 4.5; 2.5, 3.2 and 3.7 are all below 4.5: omega_3 = 1 + 1 + 2 = 4.
    found = measure([1.0, 1.5, 2.2, 4.5], Comparator())
    assert found.weights[0].tolist() == [1, 1, 2, 4]
    assert found.flags[0].tolist() == [False, True, False, False]
    assert found.decisions[0, 3, :3].tolist() == [True, True, True]


def test_binding_search_turns_a_source_off_by_hand():
    # j = 3 with I = (1, 1, 2, 3): sum 4 >= 3; 4 - 2 = 2 < 3 keeps 2; 4 - 1 = 3 >= 3 turns 1 off;
    # 3 - 1 = 2 < 3 keeps 0: omega_3 = omega_2 + omega_0 = 2 + 1 = 3.
    found = measure([1.0, 1.0, 2.0, 3.0], Comparator())
    assert found.decisions[0, 3, :3].tolist() == [True, False, True]
    assert found.weights[0].tolist() == [1, 1, 2, 3]
    assert not found.flags[0].any()


def test_thesis_search_on_four_sources_by_hand():
    # Figure 4.6 with I = (1.0, 1.5, 2.2, 4.5):
    # j = 1: 1.0 is not larger than 1.5, S_01 = 1: omega_1 = 1.
    # j = 2: 1.5 keeps source 1; 1.5 + 1.0 = 2.5 > 2.2 turns 0 off: omega_2 = omega_1 = 1.
    # j = 3: 2.2 and 3.7 stay at most 4.5; 4.7 > 4.5 turns 0 off: omega_3 = 1 + 1 = 2.
    found = measure([1.0, 1.5, 2.2, 4.5], Comparator(), mode="thesis")
    assert found.weights[0].tolist() == [1, 1, 1, 2]
    assert found.decisions[0, 2, :2].tolist() == [False, True]
    assert found.decisions[0, 3, :3].tolist() == [False, True, True]


def test_thesis_search_gives_zero_weights_under_the_binding_row():
    # I_1 <= I_0, so source 0 never goes on for j = 1 and every weight after omega_0 is 0
    currents = [1.0, 0.95, 1.9, 3.7, 7.2]
    assert numpy.all(redundancy(currents) >= 0)
    assert measure(currents, Comparator(), mode="thesis").weights[0].tolist() == [1, 0, 0, 0, 0]
    assert numpy.all(measure(currents, Comparator()).weights[0] > 0)


def test_search_against_table_4_6():
    table = rows("thesis_table_4_6.csv")
    alphas = [row[1] for row in table]
    found = measure(alphas, Comparator(), mode="thesis")
    assert found.weights[0].tolist() == [row[2] for row in table]
    assert scaled(found.weights, 12)[0] == pytest.approx([row[3] for row in table], abs=5e-5)


def test_search_rows_one_at_a_time_match_the_draws_together():
    rng = numpy.random.default_rng(3)
    currents = draw_currents(numpy.array([0.26, 0.25, 0.47, 0.9, 1.6, 2.7, 4.0, 8.0, 16.1]),
                             numpy.full(9, 0.02), 6, rng)
    together = measure(currents, Comparator())
    for row in range(6):
        alone = measure(currents[row], Comparator())
        assert numpy.array_equal(alone.weights[0], together.weights[row])
        assert numpy.array_equal(alone.decisions[0], together.decisions[row])


# SEARCH ON A DESIGN THAT MEETS THE BINDING ROW

# the k = 15 design that make size wrote on 2026-12-20 before k was picked by the linearity yield
DESIGN_ALPHAS = numpy.array([0.2682, 0.2514, 0.4733, 0.8940, 1.6092, 2.6820, 4.0230, 8.0460, 16.0920, 24.1381,
                             48.2761, 96.5523, 193.1050, 378.1630, 249.4270])
DESIGN_SIGMAS = numpy.array([0.503, 0.487, 0.668, 0.918, 1.232, 1.591, 1.948, 2.755, 1.948, 1.591, 1.125, 0.795,
                             0.562, 0.402, 0.495]) / 100


@pytest.fixture(scope="module")
def design_draws():
    currents = draw_currents(DESIGN_ALPHAS, DESIGN_SIGMAS, 2000, numpy.random.default_rng(20263))
    return currents[numpy.all(redundancy(currents) >= 0, axis=1)]


def test_set_of_every_source_lies_within_one_source_0_above_it(design_draws):
    found = measure(design_draws, Comparator())
    assert not numpy.any(found.weights == 0)
    assert not found.flags.any()
    sets = numpy.einsum("dji,di->dj", found.decisions, design_draws)[:, 1:]
    excess = sets - design_draws[:, 1:]
    assert numpy.all(excess >= 0)
    assert numpy.all(excess < design_draws[:, :1])


@pytest.mark.xfail(strict=True, reason="listed miss: omega_j = sum of S_ij omega_i carries the excess of every "
                   "set below it, so over these 2000 draws the weights drift from the currents by up to "
                   "1.18 omega_0 after scaling (a draw's worst is 0.49 omega_0 at the median)")
def test_every_weight_within_one_omega_0_of_its_current(design_draws):
    found = measure(design_draws, Comparator())
    weights = scaled(found.weights, 10)
    currents = scaled(design_draws, 10)
    assert numpy.all(numpy.abs(weights - currents) <= weights[:, :1])


# PRE-CORRECTION

def test_precorrection_of_code_827_against_table_4_7():
    table = rows("thesis_table_4_6.csv")
    steps = rows("thesis_table_4_7.csv")
    weights = numpy.array([[row[3] for row in table]])
    signs, residue = precorrect(weights, 12, [827])
    printed = {int(step[1]): step[3] > 0 for step in steps}
    assert signs[0, 0].tolist() == [printed[source] for source in range(16)]
    assert residue[0, 0] == pytest.approx(0.0517, abs=2e-3)

    # residue before each iteration, from source 15 down
    residue = 827.0
    for step in steps:
        assert residue == pytest.approx(step[2], abs=2e-3)
        residue -= weights[0, int(step[1])] * step[3]

    alphas = numpy.array([row[1] for row in table])
    output = numpy.sum(numpy.where(signs[0, 0], alphas, -alphas))
    assert output == pytest.approx(13157, abs=0.5)
    assert output / alphas.sum() == pytest.approx(827 / 2048, abs=5e-5)


def test_weights_scale_to_half_the_code_range():
    assert scaled([[1, 1, 2]], 10)[0].tolist() == [128, 128, 256]
    with pytest.raises(DacresError, match="do not add up to a positive number"):
        scaled([[0, 0, 0]], 10)


def test_transfer_of_binary_weights_by_hand():
    # sources of 1, 1, 2 and 4 with 3-bit codes -4 .. 3: the weights scale to 0.5, 0.5, 1 and 2, and
    # code 1 gives +2 (residue -1), -1 (0), +0.5 (-0.5), -0.5 (0), so OUTP carries 4 + 1 = 5
    currents = numpy.array([[1.0, 1.0, 2.0, 4.0]])
    assert codes(3).tolist() == [-4, -3, -2, -1, 0, 1, 2, 3]
    signs, residue = precorrect(currents, 3, [1])
    assert signs[0, 0].tolist() == [False, True, False, True]
    assert residue[0, 0] == 0.0
    assert transfer(currents, currents, 3)[0].tolist() == [0, 1, 2, 3, 4, 5, 6, 7]


def test_transfer_matches_the_signs_of_precorrect():
    rng = numpy.random.default_rng(5)
    currents = draw_currents(DESIGN_ALPHAS, DESIGN_SIGMAS, 3, rng)
    weights = measure(currents, Comparator()).weights
    signs, _ = precorrect(weights, 10)
    assert numpy.allclose(transfer(weights, currents, 10), numpy.einsum("dck,dk->dc", signs, currents), atol=1e-12)


def test_transfer_with_weights_of_another_shape_fails():
    with pytest.raises(DacresError, match="do not match currents"):
        transfer([[1.0, 2.0]], [[1.0, 2.0, 4.0]], 3)


# INL AND DNL

def test_inl_and_dnl_by_hand():
    # end-point line 0 to 3 over 4 codes: step 1
    found = end_point([0.0, 1.0, 2.5, 3.0])
    assert found.inl.tolist() == [0.0, 0.0, 0.5, 0.0]
    assert found.dnl.tolist() == [0.0, 0.5, -0.5]
    assert (found.inl_lsb, found.dnl_lsb) == (0.5, 0.5)


@pytest.mark.parametrize("levels, inl, dnl", [
    ([0.0, 1.3, 1.8, 3.0], 0.3, 0.5),        # worst INL positive, worst DNL negative
    ([0.0, 0.7, 2.2, 3.0], 0.3, 0.5),        # worst INL negative, worst DNL positive
    ([0.0, 0.9, 2.4, 3.0], 0.4, 0.5),
    ([0.0, 1.4, 2.0, 3.0], 0.4, 0.4),
])
def test_worst_inl_and_dnl_take_the_greatest_magnitude(levels, inl, dnl):
    found = end_point(levels)
    assert found.inl_lsb == pytest.approx(inl)
    assert found.dnl_lsb == pytest.approx(dnl)


@pytest.mark.parametrize("inl, dnl, passed", [
    (0.5, 0.5, True), (0.5 + 1e-9, 0.4, False), (0.4, 0.5 + 1e-9, False)])
def test_linearity_limits_just_inside_and_past(inl, dnl, passed):
    # INL peaks at the middle code and DNL at the step after the first: a curve built from both
    levels = numpy.arange(9, dtype=float)
    levels[4] += inl
    levels[1] += dnl
    found = end_point(levels)
    assert found.inl_lsb == pytest.approx(max(inl, dnl), abs=1e-12)
    assert bool(found.passed(0.5, 0.5)) == passed


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_worst_inl_and_dnl_are_those_of_end_point_to_the_bit(direction):
    levels = direction * numpy.cumsum(numpy.random.default_rng(20268).uniform(0.5, 1.5, (300, 1024)), axis=1)
    found = end_point(levels)
    inl, dnl = worst(levels)
    assert numpy.array_equal(inl, found.inl_lsb) and numpy.array_equal(dnl, found.dnl_lsb)
    assert worst(levels[0]) == (found.inl_lsb[0], found.dnl_lsb[0])


@pytest.mark.parametrize("levels, message", [
    ([0.0, 1.0], "at least 3 codes"),
    ([[[0.0, 1.0, 2.0]]], "at least 3 codes"),
    ([0.0, float("nan"), 2.0], "not finite"),
    ([1.0, 2.0, 1.0], "equal end points"),
])
@pytest.mark.parametrize("function", [end_point, worst])
def test_garbled_transfer_curve_fails(function, levels, message):
    with pytest.raises(DacresError, match=message):
        function(levels)


@pytest.mark.parametrize("currents, message", [
    ([1.0], "at least 2 sources"),
    ([[[1.0, 2.0]]], "at least 2 sources"),
    ([1.0, -2.0], "not a positive number"),
    ([1.0, float("inf")], "not a positive number"),
])
def test_garbled_currents_fail(currents, message):
    with pytest.raises(DacresError, match=message):
        measure(currents, Comparator())


def test_unknown_search_mode_fails():
    with pytest.raises(DacresError, match="search mode must be one of binding, thesis"):
        measure([1.0, 1.0], Comparator(), mode="ramp")


# BEHAVIOURAL MONTE CARLO

def scalar_linearity(currents, comparator_votes=None):
    """A second, plain computation of one draw: the search of the binding mode with a noiseless
    comparator, figure 4.8 and the end-point INL and DNL, one source and one code at a time."""
    count = len(currents)
    weights = [1.0]
    for j in range(1, count):
        total = sum(currents[:j])
        chosen = [True] * j
        if not currents[j] > total:
            for i in range(j - 1, -1, -1):
                if not currents[j] > total - currents[i]:
                    chosen[i] = False
                    total -= currents[i]
        weights.append(sum(weight for weight, on in zip(weights, chosen) if on))
    weights = [weight * 512 / sum(weights) for weight in weights]
    levels = []
    for code in range(-512, 512):
        residue, level = float(code), 0.0
        for i in range(count - 1, -1, -1):
            if residue >= 0:
                residue -= weights[i]
                level += currents[i]
            else:
                residue += weights[i]
        levels.append(level)
    step = (levels[-1] - levels[0]) / 1023
    inl = max(abs((level - levels[0]) / step - code) for code, level in enumerate(levels))
    dnl = max(abs((levels[code] - levels[code - 1]) / step - 1) for code in range(1, 1024))
    return inl, dnl


def test_monte_carlo_against_a_plain_computation():
    found = monte_carlo(DESIGN_ALPHAS, DESIGN_SIGMAS, 40, 11, Comparator(), 10, 0.5, 0.5)
    currents = draw_currents(DESIGN_ALPHAS, DESIGN_SIGMAS, 40, numpy.random.default_rng(11))
    for draw in range(40):
        inl, dnl = scalar_linearity(list(currents[draw]))
        assert found.inl_lsb[draw] == pytest.approx(inl, abs=1e-9)
        assert found.dnl_lsb[draw] == pytest.approx(dnl, abs=1e-9)
    holds = (found.inl_lsb <= 0.5) & (found.dnl_lsb <= 0.5)
    assert found.passed == int((holds & ~found.gap).sum())


def test_monte_carlo_gives_end_point_of_transfer_to_the_bit():
    found = monte_carlo(DESIGN_ALPHAS, DESIGN_SIGMAS, 300, 4, NOISY, 10, 0.5, 0.5)
    rng = numpy.random.default_rng(4)
    currents = draw_currents(DESIGN_ALPHAS, DESIGN_SIGMAS, 300, rng)
    linearity = end_point(transfer(measure(currents, NOISY, rng).weights, currents, 10))
    assert numpy.array_equal(found.inl_lsb, linearity.inl_lsb)
    assert numpy.array_equal(found.dnl_lsb, linearity.dnl_lsb)


def test_monte_carlo_is_repeatable_with_its_seed():
    first = monte_carlo(DESIGN_ALPHAS, DESIGN_SIGMAS, 300, 4, NOISY, 10, 0.5, 0.5)
    second = monte_carlo(DESIGN_ALPHAS, DESIGN_SIGMAS, 300, 4, NOISY, 10, 0.5, 0.5)
    assert numpy.array_equal(first.inl_lsb, second.inl_lsb) and first.passed == second.passed


def test_monte_carlo_counts_gaps_and_flags():
    # source 3 is 0.4 LSB above the sum of the rest in every draw: every draw has a gap, and the
    # gap test flags it
    alphas = numpy.array([1.0, 1.0, 2.0, 4.4, 8.0, 16.0])
    found = monte_carlo(alphas, numpy.zeros(6), 50, 1, NOISY, 5, 0.5, 0.5)
    assert (found.gaps, found.gap_rate, found.missed, found.gap_free, found.linearity_yield) == (50, 1.0, 0, 0, 0.0)
    clean = monte_carlo(numpy.array([1.0, 1.0, 2.0, 3.9, 7.8, 15.5]), numpy.zeros(6), 50, 1, NOISY, 5, 0.5, 0.5)
    assert (clean.gaps, clean.false_flags, clean.false_flag_rate) == (0, 0, 0.0)


def test_yield_rates_from_counts():
    found = Yield(draws=1000, gaps=10, passed=980, false_flags=3, missed=1, inl_lsb=numpy.zeros(1000),
                  dnl_lsb=numpy.zeros(1000), gap=numpy.zeros(1000, dtype=bool))
    assert (found.gap_free, found.linearity_yield, found.gap_rate) == (990, 980 / 990, 0.01)
    assert found.false_flag_rate == pytest.approx(3 / 990)


@pytest.mark.parametrize("alphas, sigmas, draws, message", [
    ([1.0, 2.0], [0.01], 10, "one of each per source"),
    ([1.0], [0.01], 10, "at least 2"),
    ([1.0, -2.0], [0.01, 0.01], 10, "not a positive number"),
    ([1.0, 2.0], [0.01, float("nan")], 10, "negative or not finite"),
    ([1.0, 2.0], [0.01, 0.01], 0, "at least one draw"),
    ([1.0, 2.0], [0.01, 5.0], 200, "spread is too large"),
])
def test_garbled_monte_carlo_inputs_fail(alphas, sigmas, draws, message):
    with pytest.raises(DacresError, match=message):
        draw_currents(numpy.array(alphas), numpy.array(sigmas), draws, numpy.random.default_rng(1))
