import dataclasses

import numpy
import pytest

from dacres import DacresError, selfcal
from dacres.sizer.behavioural import Behavioural, every_draw_yield, least_yield, linearity_sources
from dacres.sizer.commands import Ledger
from dacres.sizer.settings import load_limits
from dacres.spice import Cost

from sizer_helpers import LIMITS, _design, alike, fake_yield, sized, table


@pytest.mark.parametrize("values, place", [((0.995, 0.9912), 1), ((0.9912, 0.995), 0)])
def test_least_yield_over_corners_in_both_orders(values, place):
    yields = {index: fake_yield(value) for index, value in enumerate(values)}
    assert least_yield(yields) == (pytest.approx(0.9912), place)
    with pytest.raises(DacresError, match="no linearity yield"):
        least_yield({})


def yield_with_gaps(clean_held, gap_held, gaps, draws=10000):
    """A Yield whose draws without a gap hold clean_held times and whose draws with a gap hold
    gap_held times, INL and DNL at 0 LSB where they hold and 1 LSB where they do not."""
    gap = numpy.zeros(draws, dtype=bool)
    gap[:gaps] = True
    holds = numpy.zeros(draws, dtype=bool)
    holds[:gap_held] = True
    holds[gaps:gaps + clean_held] = True
    inl = numpy.where(holds, 0.0, 1.0)
    return selfcal.Yield(draws=draws, gaps=gaps, passed=clean_held, false_flags=0, missed=gaps, inl_lsb=inl,
                         dnl_lsb=inl.copy(), gap=gap)


def test_yield_without_gaps_and_yield_of_every_draw_differ_where_there_are_gaps():
    limits = load_limits(LIMITS)
    # 9860 of 9950 draws without a gap hold (99.10%), and none of the 50 with a gap: 98.60% of every draw
    found = yield_with_gaps(9860, 0, 50)
    assert found.linearity_yield == pytest.approx(9860 / 9950)
    assert every_draw_yield(found, limits) == pytest.approx(0.986)
    ledger = Ledger(yields=[("full judgement", 15, found.linearity_yield,
                                   every_draw_yield(found, limits), 0.99)])
    assert len(ledger.split()) == 1
    # every draw with a gap holds: the share of every draw is the higher one
    found = yield_with_gaps(9850, 50, 50)
    assert every_draw_yield(found, limits) == pytest.approx(0.99)
    assert found.linearity_yield == pytest.approx(9850 / 9950)
    assert found.linearity_yield < 0.99
    # without a gap the two are equal
    found = yield_with_gaps(9900, 0, 0)
    assert every_draw_yield(found, limits) == found.linearity_yield == pytest.approx(0.99)
    # the draws that fail sit at 1 LSB: just inside both limits every draw holds
    inside = dataclasses.replace(limits, inl_max_lsb=1.0, dnl_max_lsb=1.0)
    assert every_draw_yield(yield_with_gaps(9900, 0, 0), inside) == 1.0
    for past in (dataclasses.replace(inside, inl_max_lsb=1 - 1e-9), dataclasses.replace(inside, dnl_max_lsb=1 - 1e-9)):
        assert every_draw_yield(yield_with_gaps(9900, 0, 0), past) == pytest.approx(0.99)


def test_behavioural_yields_over_workers_equal_those_in_one_process(sized):
    settings, limits, results, criterion, *_ = sized
    design = results[15].design
    jobs = [(design, place, 300, None, None) for place in (0, 1)] + [(design, 1, 200, results[15].errors,
                                                                      results[15].factors)]
    with Behavioural(settings, limits, criterion, workers=1) as alone:
        inline = alone.yields(jobs, Cost())
    cost = Cost()
    with Behavioural(settings, limits, criterion, workers=2) as pool:
        spread = pool.yields(jobs, cost)
    assert cost.runs == 3 and cost.cpu_s > 0
    for first, second in zip(inline, spread):
        assert numpy.array_equal(first.inl_lsb, second.inl_lsb) and numpy.array_equal(first.dnl_lsb, second.dnl_lsb)
        assert (first.passed, first.gaps) == (second.passed, second.gaps)


def test_linearity_sources_take_the_factors():
    design = _design((0.02, 0.015))
    errors = [{8: 0.0, 9: 0.0, 5: 0.0, 3: 0.0, 2: 0.0}] * 2
    _, plain = linearity_sources(design, 1, 1024, errors)
    _, wider = linearity_sources(design, 1, 1024, errors, alike(errors, 1.05))
    assert numpy.allclose(wider[:5], plain[:5] * 1.05, rtol=1e-12) and wider[5] == plain[5]
