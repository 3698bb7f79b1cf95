import concurrent.futures
import time

import numpy

from .. import DacresError
from ..selfcal import draw_currents, measure, monte_carlo, transfer
from .ratios import source_spreads

# LINEARITY
# The behavioural Monte Carlo of the self-measurement and pre-correction: every draw of the
# sources' own spreads (the reference scales every source alike and leaves INL and DNL alone).

def linearity_sources(design, place, levels, errors=None, factors=None):
    """Nominal ratios in LSB at one corner, with the stacks' simulated ratio errors where given, and
    the sources' own relative spreads there, the stacks' from their weights where factors (per
    corner, stack -> factor) is given."""
    ratios = design.ratios
    alphas = numpy.array([source.alpha(ratios.u_lsb) * (1 + (errors[place][source.stack] if errors and source.stack
                                                              else 0.0)) for source in ratios.sources])
    sigmas = numpy.array(source_spreads(ratios.sources, design.unit.sigma[place],
                                        None if factors is None else factors[place]))
    return alphas * levels / alphas.sum(), sigmas


def linearity_yield(design, place, draws, settings, limits, criterion, errors=None, factors=None):
    alphas, sigmas = linearity_sources(design, place, settings.levels, errors, factors)
    plan = settings.plan
    return monte_carlo(alphas, sigmas, draws, plan.seed, plan.comparator, settings.bits, limits.inl_max_lsb,
                       limits.dnl_max_lsb, mode=settings.criterion, allowance=criterion.allowance)


def every_draw_yield(found, limits):
    """Share of all draws, gap or not, whose INL and DNL hold: the statistic of the linearity row,
    which counts every run. The sizer holds the share of the draws without a gap instead, and
    compares the two on every design it judges."""
    held = (found.inl_lsb <= limits.inl_max_lsb) & (found.dnl_lsb <= limits.dnl_max_lsb)
    return int(numpy.count_nonzero(held)) / found.draws


def _timed_yield(job):
    start = time.process_time()
    found = linearity_yield(*job)
    return found, time.process_time() - start


class Behavioural:
    """Linearity yields of many designs, over a process pool when there is more than one worker.
    Every yield has its own fixed seed, so the worker that runs it does not matter."""

    def __init__(self, settings, limits, criterion, workers=1):
        self.settings, self.limits, self.criterion = settings, limits, criterion
        self.pool = concurrent.futures.ProcessPoolExecutor(workers) if workers > 1 else None
        self.inline_s = 0.0             # processor seconds spent in this process

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        if self.pool is not None:
            self.pool.shutdown(cancel_futures=True)

    def yields(self, jobs, cost):
        """Yields of (design, corner index, draws, stack errors or None, stack factors or None), in the
        order given."""
        jobs = [(design, place, draws, self.settings, self.limits, self.criterion, errors, factors)
                for design, place, draws, errors, factors in jobs]
        if self.pool is None or len(jobs) == 1:
            results = [_timed_yield(job) for job in jobs]
            self.inline_s += sum(seconds for _, seconds in results)
        else:
            results = list(self.pool.map(_timed_yield, jobs))
        for _, seconds in results:
            cost.add(1, seconds)
        return [found for found, _ in results]


def transfer_example(checked, place, settings):
    """OUTP levels of one draw at a corner, pre-corrected with the nominal ratios as weights and with
    the weights that its self-measurement finds."""
    alphas, sigmas = linearity_sources(checked.design, place, settings.levels, checked.errors, checked.factors)
    rng = numpy.random.default_rng(settings.plan.seed)
    currents = draw_currents(alphas, sigmas, 1, rng)
    found = measure(currents, settings.plan.comparator, rng, settings.criterion)
    return transfer(alphas[None, :], currents, settings.bits)[0], transfer(found.weights, currents, settings.bits)[0]


def screen_place(design, limits):
    """The linearity row's corner of the widest unit spread."""
    return max(limits.linearity_corners, key=lambda place: design.unit.sigma[place])


def judge(checked, settings, limits, criterion, behavioural, cost):
    """Yield of the checked design at every corner of the linearity row, with the simulated stacks."""
    places = limits.linearity_corners
    found = behavioural.yields([(checked.design, place, settings.plan.draws, checked.errors, checked.factors)
                                for place in places], cost)
    return dict(zip(places, found))


def least_yield(yields):
    """The least linearity yield over corners, and its corner index."""
    if not yields:
        raise DacresError("no linearity yield to judge")
    place = min(yields, key=lambda place: yields[place].linearity_yield)
    return yields[place].linearity_yield, place


def splits(row):
    """Whether one judgement's two yields fall on either side of its bar."""
    _, _, clean, every, bar = row
    return (clean >= bar) != (every >= bar)
