import dataclasses
import math

import numpy

from . import DacresError
from .linearity import end_point, worst

MODES = ("binding", "thesis")
MOST_VOTES = 99                # longest gap test that gap_rule() will set
BLOCK = 1000                   # draws measured at once; it sets the shapes of the comparator noise
ROWS = 64                      # draws pre-corrected at once, so that the code arrays stay in the cache


# COMPARATOR

@dataclasses.dataclass(frozen=True)
class Comparator:
    """Sign of the OUTP difference between the two phases of the modulated measurement, with an
    input-referred noise in LSB. A noiseless tie is "not larger"."""
    noise_lsb: float = 0.0
    votes: int = 1                 # repeats of the gap test
    needed: int = 1                # votes of "larger" that flag a gap
    search_votes: int = 1          # repeats of every search decision, decided by a plain majority

    def __post_init__(self):
        if isinstance(self.noise_lsb, bool) or not isinstance(self.noise_lsb, (int, float)) \
                or not math.isfinite(self.noise_lsb) or self.noise_lsb < 0:
            raise DacresError(f"comparator noise must be a number of at least 0 LSB, not {self.noise_lsb!r}")
        if self.votes < 1 or self.votes % 2 == 0 or not self.votes // 2 < self.needed <= self.votes:
            raise DacresError(f"the gap test needs an odd count of votes and more than half of them, "
                              f"not {self.needed} of {self.votes}")
        if self.search_votes < 1 or self.search_votes % 2 == 0:
            raise DacresError(f"a search decision needs an odd count of votes, not {self.search_votes}")

    def decide(self, first, second, rng, votes=None, needed=None):
        """Whether first is larger than second in at least needed of votes comparisons, per draw; by
        default a plain majority of search_votes. Each comparison adds the comparator's noise to the
        difference and takes its sign.

        A vote tests noise > second - first rather than first - second + noise > 0. A sum of two
        doubles rounds to 0 only when it is exactly 0, so the two tests agree in every case."""
        votes = votes or self.search_votes
        needed = needed or votes // 2 + 1
        difference = numpy.asarray(first, dtype=float) - second
        if not self.noise_lsb:
            return difference > 0
        below = -difference
        count = numpy.zeros(numpy.shape(difference), dtype=numpy.min_scalar_type(votes))
        vote = numpy.empty(numpy.shape(difference), dtype=bool)
        for _ in range(votes):
            numpy.greater(rng.normal(0.0, self.noise_lsb, vote.shape), below, out=vote)
            count += vote
        return count >= needed


def gap_rule(noise_lsb, resolution_lsb, error_rate):
    """The least odd count of gap votes, and the votes of "larger" among them that flag a gap, such
    that a source at a tie is flagged, and a source short by resolution_lsb is missed, each at most
    at error_rate.

    At a tie each vote is a fair coin, so a plain majority flags a tie in half of the measurements
    whatever the count; the flag needs a larger share of the votes."""
    if not noise_lsb:
        return 1, 1
    from scipy.stats import binom, norm    # here, so that a bench's post script starts without scipy
    if not (resolution_lsb > 0 and 0 < error_rate < 0.5):
        raise DacresError(f"the gap test needs a resolution above 0 LSB and an error rate between 0 and 0.5, "
                          f"not {resolution_lsb!r} and {error_rate!r}")
    short = norm.cdf(resolution_lsb / noise_lsb)
    for votes in range(1, MOST_VOTES + 1, 2):
        for needed in range(votes // 2 + 1, votes + 1):
            if binom.sf(needed - 1, votes, 0.5) <= error_rate and binom.sf(needed - 1, votes, short) >= 1 - error_rate:
                return votes, needed
    raise DacresError(f"no gap test of at most {MOST_VOTES} votes tells a tie from a source short by "
                      f"{resolution_lsb:g} LSB at {noise_lsb:g} LSB of comparator noise with error rate {error_rate:g}")


@dataclasses.dataclass(frozen=True)
class Plan:
    """The behavioural Monte Carlo that judges a design's linearity."""
    comparator: Comparator
    gap_resolution_lsb: float      # shortfall that the gap test flags, and its error rate
    gap_error_rate: float
    draws: int
    screen_draws: int              # draws of the quick screen of a candidate at one corner
    seed: int
    required: float                # least linearity yield

    @property
    def screen_floor(self):
        """Screened yield below which a candidate is dropped: three standard errors of the screen
        under the required yield, so that a design that holds it is dropped in fewer than 0.2% of
        screens."""
        return self.required - 3 * math.sqrt(self.required * (1 - self.required) / self.screen_draws)


# SEARCH

@dataclasses.dataclass(frozen=True)
class Measurement:
    decisions: numpy.ndarray       # [draw, j, i] = S_ij, true when source i is in the set of source j
    weights: numpy.ndarray         # [draw, j] = omega_j, omega_0 = 1
    flags: numpy.ndarray           # [draw, j], source j flagged as a gap


def _currents(currents):
    currents = numpy.asarray(currents, dtype=float)
    if currents.ndim == 1:
        currents = currents[None, :]
    if currents.ndim != 2 or currents.shape[1] < 2:
        raise DacresError(f"the search needs at least 2 sources per draw, not currents of shape {currents.shape}")
    if not numpy.all(numpy.isfinite(currents)) or numpy.any(currents <= 0):
        raise DacresError("a source current is not a positive number")
    return currents


def measure(currents, comparator, rng=None, mode="binding"):
    """The weights of every source from comparisons only, per draw (one row of currents each).

    binding: the search starts from all smaller sources on. The first comparison is the gap test,
    repeated comparator.votes times; a flagged source keeps every decision at 1. Then from source j-1
    down to 0, source i goes off when the rest still is not smaller than I_j. Every decision of the
    search is the majority of comparator.search_votes comparisons.
    thesis: the search of figure 4.6 of "Concepts for Smart AD and DA Converters", which starts from
    nothing and keeps source i on while the sum is not larger than I_j. The gap test runs as in the
    binding mode, so its flag means I_j larger than all smaller sources together."""
    if mode not in MODES:
        raise DacresError(f"search mode must be one of {', '.join(MODES)}, not {mode!r}")
    currents = _currents(currents)
    if comparator.noise_lsb and rng is None:
        raise DacresError("a comparator with noise needs a seeded random generator")
    draws, count = currents.shape
    decisions = numpy.zeros((draws, count, count), dtype=bool)
    weights = numpy.zeros((draws, count))
    weights[:, 0] = 1.0
    flags = numpy.zeros((draws, count), dtype=bool)

    columns = currents.T.copy()
    for j in range(1, count):
        target = columns[j]
        everything = currents[:, :j].sum(axis=1)
        flagged = comparator.decide(target, everything, rng, comparator.votes, comparator.needed)
        chosen = numpy.ones((draws, j), dtype=bool)
        if mode == "binding":
            total = everything
            for i in range(j - 1, -1, -1):
                rest = total - columns[i]
                stays = flagged | comparator.decide(target, rest, rng)
                chosen[:, i] = stays
                total = numpy.where(stays, total, rest)
        else:
            total = numpy.zeros(draws)
            for i in range(j - 1, -1, -1):
                trial = total + columns[i]
                stays = flagged | ~comparator.decide(trial, target, rng)
                chosen[:, i] = stays
                total = numpy.where(stays, trial, total)
        decisions[:, j, :j] = chosen
        flags[:, j] = flagged
        weights[:, j] = (chosen * weights[:, :j]).sum(axis=1)
    return Measurement(decisions, weights, flags)


# PRE-CORRECTION

def scaled(weights, bits):
    """Weights scaled to add up to half the code range, 2^(bits-1)."""
    weights = numpy.asarray(weights, dtype=float)
    total = weights.sum(axis=-1, keepdims=True)
    if not numpy.all(numpy.isfinite(weights)) or numpy.any(total <= 0):
        raise DacresError("the weights hold a value that is not finite, or do not add up to a positive number")
    return weights * 2 ** (bits - 1) / total


def codes(bits):
    return numpy.arange(-2 ** (bits - 1), 2 ** (bits - 1))


def precorrect(weights, bits, chosen=None):
    """The sign of every source for each code, per draw: true steers the source to OUTP.

    Figure 4.8 of "Concepts for Smart AD and DA Converters": from the largest source down, a source
    goes positive when the residue is not negative and negative otherwise, and its scaled weight
    leaves the residue. Returns signs [draw, code, source] and the last residues [draw, code]."""
    weights = scaled(numpy.atleast_2d(weights), bits)
    chosen = codes(bits) if chosen is None else numpy.asarray(chosen)
    residue = numpy.broadcast_to(chosen.astype(float), (weights.shape[0], chosen.size)).copy()
    signs = numpy.zeros((weights.shape[0], chosen.size, weights.shape[1]), dtype=bool)
    for i in range(weights.shape[1] - 1, -1, -1):
        positive = residue >= 0
        signs[:, :, i] = positive
        residue -= numpy.where(positive, weights[:, i:i + 1], -weights[:, i:i + 1])
    return signs, residue


def transfer(weights, currents, bits):
    """OUTP current of every code, per draw, with the signs of precorrect()."""
    currents = _currents(currents)
    weights = numpy.atleast_2d(numpy.asarray(weights, dtype=float))
    if weights.shape != currents.shape:
        raise DacresError(f"weights of shape {weights.shape} do not match currents of shape {currents.shape}")
    levels = numpy.empty((currents.shape[0], 2 ** bits))
    for start in range(0, currents.shape[0], ROWS):
        part = slice(start, start + ROWS)
        signs, _ = precorrect(weights[part], bits)
        levels[part] = numpy.einsum("dck,dk->dc", signs, currents[part])
    return levels


# BEHAVIOURAL MONTE CARLO

@dataclasses.dataclass(frozen=True)
class Yield:
    draws: int
    gaps: int                  # draws with a gap by the criterion
    passed: int                # draws without a gap whose INL and DNL hold
    false_flags: int           # draws without a gap in which a source is flagged
    missed: int                # draws with a gap in which no source is flagged
    inl_lsb: numpy.ndarray     # greatest |INL| per draw
    dnl_lsb: numpy.ndarray     # greatest |DNL| per draw
    gap: numpy.ndarray         # per draw

    @property
    def gap_free(self):
        return self.draws - self.gaps

    @property
    def linearity_yield(self):
        return self.passed / self.gap_free if self.gap_free else 0.0

    @property
    def gap_rate(self):
        return self.gaps / self.draws

    @property
    def false_flag_rate(self):
        return self.false_flags / self.gap_free if self.gap_free else 0.0


def redundancy(currents):
    """r_j = sum of I_i for i < j minus I_j, for j >= 1, per draw."""
    currents = _currents(currents)
    return numpy.cumsum(currents, axis=1)[:, :-1] - currents[:, 1:]


def draw_currents(alphas, sigmas, draws, rng):
    """Source currents in LSB: alpha_j (1 + sigma_j z), z standard normal, one row per draw."""
    alphas = numpy.asarray(alphas, dtype=float)
    sigmas = numpy.asarray(sigmas, dtype=float)
    if alphas.ndim != 1 or alphas.shape != sigmas.shape or alphas.size < 2:
        raise DacresError(f"{alphas.size} ratios and {sigmas.size} spreads: need one of each per source, at least 2")
    if not numpy.all(numpy.isfinite(alphas)) or numpy.any(alphas <= 0) \
            or not numpy.all(numpy.isfinite(sigmas)) or numpy.any(sigmas < 0):
        raise DacresError("a ratio is not a positive number, or a spread is negative or not finite")
    if draws < 1:
        raise DacresError(f"the Monte Carlo needs at least one draw, not {draws}")
    currents = alphas * (1 + sigmas * rng.standard_normal((draws, alphas.size)))
    if numpy.any(currents <= 0):
        raise DacresError("a drawn source current is not positive: a spread is too large for the normal model")
    return currents


def monte_carlo(alphas, sigmas, draws, seed, comparator, bits, inl_max, dnl_max, mode="binding", allowance=0.0):
    """Self-measurement, pre-correction and end-point INL and DNL over draws of the source currents.

    alphas are the nominal ratios in LSB and sigmas the sources' own relative spreads. A draw has a
    gap when some r_j is below -allowance; the yield counts the draws without a gap whose INL and DNL
    are each at most their limits."""
    rng = numpy.random.default_rng(seed)
    currents = draw_currents(alphas, sigmas, draws, rng)
    gap = numpy.any(redundancy(currents) < -allowance, axis=1)
    inl = numpy.empty(draws)
    dnl = numpy.empty(draws)
    flagged = numpy.empty(draws, dtype=bool)
    for start in range(0, draws, BLOCK):
        part = slice(start, start + BLOCK)
        found = measure(currents[part], comparator, rng, mode)
        flagged[part] = found.flags.any(axis=1)
        inl[part], dnl[part] = worst(transfer(found.weights, currents[part], bits))
    holds = (inl <= inl_max) & (dnl <= dnl_max)
    return Yield(draws=draws, gaps=int(gap.sum()), passed=int((holds & ~gap).sum()),
                 false_flags=int((flagged & ~gap).sum()), missed=int((~flagged & gap).sum()),
                 inl_lsb=inl, dnl_lsb=dnl, gap=gap)
