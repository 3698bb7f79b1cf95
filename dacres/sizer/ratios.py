import dataclasses
import math

import numpy

from .. import DacresError

THESIS_ALLOWANCE_LSB = 1.0     # the thesis lets r_j fall to -1 LSB


# SOURCES

@dataclasses.dataclass(frozen=True)
class Source:
    """Whole unit cells in parallel, or a stack of unit-cell source devices in series."""
    cells: int = 0
    stack: int = 0

    def __post_init__(self):
        if (self.cells > 0) == (self.stack > 0) or self.cells < 0 or self.stack < 0 or self.stack == 1:
            raise DacresError(f"a source is whole cells or a stack of two or more, not {self}")

    def alpha(self, u_lsb):
        """Nominal ratio in LSB of the nominal full scale."""
        return self.cells * u_lsb if self.cells else u_lsb / self.stack

    def spread(self, sigma):
        """sigma(I)/I from the unit cell's: n independent devices, in parallel or in series."""
        return sigma / math.sqrt(self.cells or self.stack)

    @property
    def devices(self):
        return self.cells or self.stack


@dataclasses.dataclass(frozen=True)
class Criterion:
    confidence: float       # lambda
    allowance: float        # LSB that r_j may fall below zero
    eps_sys: float
    subunit_error: float    # budget of a stack's ratio error
    first: int              # first source that the criterion binds: 1, or 0 for the thesis

    @classmethod
    def of(cls, settings, limits):
        if settings.criterion == "thesis":
            return cls(settings.confidence, THESIS_ALLOWANCE_LSB, settings.eps_sys, settings.subunit_error, 0)
        return cls(settings.confidence, -limits.redundancy_min_lsb, settings.eps_sys, settings.subunit_error, 1)


def criterion_table(alphas, variances, deltas, criterion):
    """(E{r_j} - m_j) / sigma_rj of the bound sources j, one row per corner.

    alphas are the ratios in LSB, variances one row per corner of each source's variance in LSB^2,
    and m_j = eps_sys * alpha_j + delta_j."""
    alphas = numpy.asarray(alphas, dtype=float)
    before = numpy.concatenate(([0.0], numpy.cumsum(alphas)[:-1]))
    mean = criterion.allowance + before - alphas - criterion.eps_sys * alphas - numpy.asarray(deltas, dtype=float)
    spread = numpy.sqrt(numpy.cumsum(numpy.atleast_2d(numpy.asarray(variances, dtype=float)), axis=1))
    return (mean / spread)[:, criterion.first:]


def stack_factor(source, factors, where="the design"):
    """The factor of a source's spread over sigma / sqrt(n) at one corner, factors giving stack ->
    factor there: 1 for whole cells, whose unit cells are alike."""
    if not source.stack:
        return 1.0
    value = factors.get(source.stack) if isinstance(factors, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DacresError(f"{where}: the stack of {source.stack} has no weighted spread "
                          f"({'missing' if value is None else repr(value)})")
    return float(value)


def source_spreads(sources, sigma, factors=None, where="the design"):
    """sigma(I)/I of every source at one corner from the unit cell's: whole cells as n alike, and a
    stack by its factor from factors (stack -> factor), or as n alike where factors is None, which
    only the screens of the search take (see stack weights)."""
    return [source.spread(sigma) * (1.0 if factors is None else stack_factor(source, factors, where))
            for source in sources]


def confidences(sources, u_lsb, sigmas, criterion, deltas=None, factors=None):
    """criterion_table() of sources at the unit cell's spread of each corner, with delta_j from the
    budget of the stacks' ratio error unless deltas gives it, and the stacks' spreads from factors
    (one stack -> factor per corner) unless it is None (see source_spreads())."""
    alphas = [source.alpha(u_lsb) for source in sources]
    if deltas is None:
        deltas = numpy.cumsum([criterion.subunit_error * alpha if source.stack else 0.0
                               for source, alpha in zip(sources, alphas)])
    if factors is not None and len(factors) != len(sigmas):
        raise DacresError(f"the weighted spreads of the stacks are given at {len(factors)} corners, not {len(sigmas)}")
    variances = [[(spread * alpha) ** 2 for spread, alpha in
                  zip(source_spreads(sources, sigma, None if factors is None else factors[place]), alphas)]
                 for place, sigma in enumerate(sigmas)]
    return criterion_table(alphas, variances, deltas, criterion)


def thesis_ratios(k, sigma_u, confidence):
    """The ratios of equation 4.15 of "Concepts for Smart AD and DA Converters": each source meets
    E{r_j} = lambda sigma_rj exactly, with r_j allowed down to -1 LSB and a unit element of 1 LSB
    whose relative spread is sigma_u."""
    spread = confidence * sigma_u
    alphas = []
    for _ in range(k):
        before = sum(alphas)
        b = 2 * (1 + before) + spread ** 2
        c = (1 + before) ** 2 - spread ** 2 * before
        alphas.append((b - math.sqrt(b * b - 4 * c)) / 2)
    return alphas


@dataclasses.dataclass(frozen=True)
class Least:
    value: float
    corner: int     # index into the corners
    source: int     # index of the source


def least_confidence(table, first):
    """The least confidence over sources and corners, and where it is."""
    table = numpy.asarray(table, dtype=float)
    if table.size == 0 or not numpy.all(numpy.isfinite(table)):
        raise DacresError("the confidence table is empty or holds a value that is not finite")
    corner, column = numpy.unravel_index(int(numpy.argmin(table)), table.shape)
    return Least(float(table[corner, column]), int(corner), int(column) + first)


def _fits(sources, u_lsb, sigma, criterion):
    """Whether the last of the sources meets the criterion at sigma: the last entry of
    confidences(), added up in the same order in plain floats, because the ratio search calls it
    some 10^5 times per sizing."""
    if len(sources) <= criterion.first:
        return True
    before = delta = variance = 0.0
    for number, source in enumerate(sources):
        alpha = source.alpha(u_lsb)
        if number < len(sources) - 1:
            before += alpha
        delta += criterion.subunit_error * alpha if source.stack else 0.0
        variance += (source.spread(sigma) * alpha) ** 2
    mean = criterion.allowance + before - alpha - criterion.eps_sys * alpha - delta
    return mean / math.sqrt(variance) >= criterion.confidence


def largest(before, u_lsb, sigma, criterion, max_stack, cells_cap=None):
    """The largest source that meets the criterion after the sources before it: the most whole
    cells, else the shortest stack. The criterion falls as the source grows, so both are found by
    bisection."""
    total = sum(source.alpha(u_lsb) for source in before)
    most = int(math.floor((criterion.allowance + total) / u_lsb + 1e-9))
    if cells_cap is not None:
        most = min(most, cells_cap)
    if most >= 1 and _fits(before + [Source(cells=1)], u_lsb, sigma, criterion):
        low, high = 1, most
        while low < high:
            middle = (low + high + 1) // 2
            if _fits(before + [Source(cells=middle)], u_lsb, sigma, criterion):
                low = middle
            else:
                high = middle - 1
        return Source(cells=low)
    if cells_cap is not None or not _fits(before + [Source(stack=max_stack)], u_lsb, sigma, criterion):
        return None
    low, high = 2, max_stack
    while low < high:
        middle = (low + high) // 2
        if _fits(before + [Source(stack=middle)], u_lsb, sigma, criterion):
            high = middle
        else:
            low = middle + 1
    return Source(stack=low)


@dataclasses.dataclass(frozen=True)
class Ratios:
    sources: tuple
    u_lsb: int
    total_lsb: float          # nominal, at most the full scale and more than one cell below it

    def alphas(self, levels):
        return [source.alpha(self.u_lsb) * levels / self.total_lsb for source in self.sources]


def build_ratios(k, u_lsb, sigma, criterion, settings):
    """Build and truncate the k ratios once at the unit spread sigma, or return why not.

    Each source after the first is the largest that meets the criterion. Under the binding row the
    first is the longest stack whose sequence reaches the full scale, and under the thesis's
    criterion it is the largest source that meets r_0. The last source takes whole cells up to the
    full scale."""
    levels = settings.levels
    max_stack = settings.search.max_stack
    if criterion.first == 0:
        first = largest([], u_lsb, sigma, criterion, max_stack)
        if first is None:
            return f"no stack of at most {max_stack} meets the criterion as source 0"
        starts = [first]
    else:
        starts = [Source(stack=count) for count in range(max_stack, 1, -1)]

    reach = 0.0
    for first in starts:
        sources = [first]
        while len(sources) < k - 1:
            source = largest(sources, u_lsb, sigma, criterion, max_stack)
            if source is None:
                break
            sources.append(source)
        if len(sources) < k - 1:
            continue
        total = sum(source.alpha(u_lsb) for source in sources)
        cap = int(math.floor((levels - total) / u_lsb + 1e-9))
        if cap < 1:
            return (f"the first {k - 1} sources already reach {total:.1f} LSB, within one cell of "
                    f"{levels} LSB, from source 0 of {first.alpha(u_lsb):.4g} LSB")
        last = largest(sources, u_lsb, sigma, criterion, max_stack, cells_cap=cap)
        if last is None or last.cells < cap:
            reach = max(reach, total + (last.alpha(u_lsb) if last else 0.0))
            continue
        sources.append(last)
        return Ratios(tuple(sources), u_lsb, total + last.alpha(u_lsb))
    return (f"{k} sources reach at most {reach:.1f} of {levels} LSB "
            f"with stacks of at most {max_stack} devices for source 0")


def full_scale_problem(ratios, settings, limits):
    """Why the sources' nominal sum lies outside the fullscale row, or None."""
    full_scale = settings.full_scale_ma * ratios.total_lsb / settings.levels
    low, high = limits.full_scale_ma
    if not low <= full_scale <= high:
        return f"the sources add up to {full_scale:.4f} mA, outside the fullscale row, {low:g} to {high:g} mA"
    return None
