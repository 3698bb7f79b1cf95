import concurrent.futures
import dataclasses
import math
import pickle
import shutil
import sys
import time
from pathlib import Path

import numpy
import yaml
from scipy.optimize import brentq

from . import DacresError, read_json, read_text, read_toml, write_json
from . import characterise
from .characterise import Column
from .corners import load_corners
from .design import GRID_UM
from . import devices
from .devices import BODIES, DeviceSettings, RowLimits
from .gmid import Lookup, load_table
from .mismatch import FACTUO_STEP, Geometry, load_mismatch, loadings, predict
from .mismatch import STEP as MISMATCH_STEP
from .selfcal import Comparator, Plan, codes, draw_currents, gap_rule, measure, monte_carlo, transfer
from .spice import KIT, Cost, Run, deck_template, run_all, usable_cores

DEVICE = "sg13_hv_pmos"
CRITERIA = ("binding", "thesis")
THESIS_ALLOWANCE_LSB = 1.0     # the thesis lets r_j fall to -1 LSB
GM_ID_SCAN = tuple(numpy.round(numpy.geomspace(1.0, 30.0, 40), 6))
SIGNIFICANT = 6                # digits kept in the design file


# SETTINGS

@dataclasses.dataclass(frozen=True)
class Search:
    unit_lsb: tuple[int, ...]      # unit cell currents to try, powers of two
    fingers: tuple[int, ...]       # finger counts of the unit cell's source device, odd
    finger_w_um: float             # one of the gm/ID table's finger widths
    l_um: tuple[float, float]      # least and greatest length
    l_steps: int                   # lengths on a geometric grid between them
    max_stack: int                 # most devices in a sub-unit stack

    def lengths(self):
        grid = numpy.geomspace(self.l_um[0], self.l_um[1], self.l_steps)
        return tuple(sorted({round(round(float(value) / GRID_UM) * GRID_UM, 6) for value in grid}))


@dataclasses.dataclass(frozen=True)
class Settings:
    bits: int
    full_scale_ma: float
    criterion: str
    confidence: float              # lambda
    eps_sys: float
    subunit_error: float           # budget of every stack's ratio error against 1/n, at every corner
    alpha0_max_lsb: float
    k_table: tuple[int, int]       # counts of sources tried; the least whose design holds is chosen
    v_out: float
    source_vsd: float
    saturation_margin: float
    search: Search
    devices: DeviceSettings
    plan: Plan

    @property
    def levels(self):
        return 2 ** self.bits


SETTINGS_KEYS = {
    "": ("bits", "full_scale_ma", "criterion", "confidence", "eps_sys", "subunit_error", "alpha0_max_lsb",
         "k_table", "v_out", "source", "search", "cascode", "switch", "bias", "margins", "selfcal", "linearity"),
    "source": ("vsd", "saturation_margin"),
    "search": ("unit_lsb", "fingers", "finger_w_um", "l_um", "l_steps", "max_stack"),
    "cascode": ("fingers", "rout_mohm"),
    "switch": ("l_um", "finger_ua", "bodies"),
    "bias": ("reference_cells", "shift_l_um", "filter_khz"),
    "margins": ("noise", "compliance_v"),
    "selfcal": ("noise_lsb", "search_votes", "gap_resolution_lsb", "gap_error_rate"),
    "linearity": ("draws", "screen_draws", "seed", "yield"),
}


def load_settings(path):
    path = Path(path)
    text = read_text(path, "settings file")
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise DacresError(f"{path}: not valid YAML ({str(error).splitlines()[0]})") from None

    def fail(reason):
        raise DacresError(f"{path}: {reason}")

    for section, keys in SETTINGS_KEYS.items():
        table = data if not section else (data or {}).get(section)
        name = section or "the file"
        if not isinstance(table, dict):
            fail(f"{name} is not a table of settings" if section else "holds no table of settings")
        missing = [key for key in keys if key not in table]
        if missing:
            fail(f"{name} has no {', '.join(missing)}")
        unknown = sorted(set(map(str, table)) - set(keys))
        if unknown:
            fail(f"{name} has unknown keys {', '.join(unknown)} (known: {', '.join(keys)})")

    def number(value, key, low=None, high=None, whole=False, open_low=False):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(f"{key} must be a number, not {value!r}")
        if whole and value != int(value):
            fail(f"{key} must be a whole number, not {value!r}")
        if low is not None and (value < low or (open_low and value == low)):
            fail(f"{key} = {value!r} must be {'above' if open_low else 'at least'} {low:g}")
        if high is not None and value > high:
            fail(f"{key} = {value!r} must be at most {high:g}")
        return int(value) if whole else float(value)

    def numbers(value, key, count=None, **limits):
        if not isinstance(value, list) or not value or (count and len(value) != count):
            fail(f"{key} must be a list of {count or 'one or more'} numbers, not {value!r}")
        return tuple(number(item, key, **limits) for item in value)

    criterion = data["criterion"]
    if criterion not in CRITERIA:
        fail(f"criterion must be one of {', '.join(CRITERIA)}, not {criterion!r}")
    source, search = data["source"], data["search"]
    unit_lsb = numbers(search["unit_lsb"], "search.unit_lsb", low=1, whole=True)
    for value in unit_lsb:
        if value & (value - 1):
            fail(f"search.unit_lsb = {value} is not a power of two")
    fingers = numbers(search["fingers"], "search.fingers", low=1, whole=True)
    for value in fingers:
        if value % 2 == 0:
            fail(f"search.fingers = {value} is even; the unit cell's strip takes an odd source finger count")
    l_um = numbers(search["l_um"], "search.l_um", count=2, low=0, open_low=True)
    if l_um[0] >= l_um[1]:
        fail(f"search.l_um must rise, not {list(l_um)}")
    k_table = numbers(data["k_table"], "k_table", count=2, low=2, whole=True)
    if k_table[0] > k_table[1]:
        fail(f"k_table must not fall, not {list(k_table)}")

    cascode, switch, bias, margins = data["cascode"], data["switch"], data["bias"], data["margins"]
    cascode_fingers = numbers(cascode["fingers"], "cascode.fingers", low=1, whole=True)
    if list(cascode_fingers) != sorted(set(cascode_fingers)):
        fail(f"cascode.fingers must rise, not {list(cascode_fingers)}")
    bodies = switch["bodies"]
    if not isinstance(bodies, list) or not bodies or len(set(map(str, bodies))) != len(bodies) \
            or any(body not in BODIES for body in bodies):
        fail(f"switch.bodies must be a list of {' and '.join(BODIES)}, each once, not {bodies!r}")
    reference_cells = numbers(bias["reference_cells"], "bias.reference_cells", count=2, low=1, whole=True)
    if reference_cells[0] > reference_cells[1]:
        fail(f"bias.reference_cells must not fall, not {list(reference_cells)}")
    if not isinstance(bias["filter_khz"], list):
        fail(f"bias.filter_khz must be a list of numbers, empty for no filter, not {bias['filter_khz']!r}")
    filter_khz = tuple(number(value, "bias.filter_khz", low=0, open_low=True) for value in bias["filter_khz"])
    v_out = number(data["v_out"], "v_out", low=0, open_low=True)
    source_vsd = number(source["vsd"], "source.vsd", low=0, open_low=True)
    saturation_margin = number(source["saturation_margin"], "source.saturation_margin", low=0)
    confidence = number(data["confidence"], "confidence", low=0, open_low=True)
    device_settings = DeviceSettings(
        source_vsd=source_vsd,
        saturation_margin=saturation_margin,
        cascode_fingers=cascode_fingers,
        rout_mohm=number(cascode["rout_mohm"], "cascode.rout_mohm", low=0, open_low=True),
        switch_l_um=number(switch["l_um"], "switch.l_um", low=0, open_low=True),
        switch_finger_ua=number(switch["finger_ua"], "switch.finger_ua", low=0, open_low=True),
        bodies=tuple(bodies),
        reference_cells=reference_cells,
        shift_l_um=number(bias["shift_l_um"], "bias.shift_l_um", low=0, open_low=True),
        filter_khz=filter_khz,
        noise_share=number(margins["noise"], "margins.noise", low=0, high=1, open_low=True),
        compliance_margin_v=number(margins["compliance_v"], "margins.compliance_v", low=0),
        v_out=v_out,
        confidence=confidence,
    )

    selfcal, linearity = data["selfcal"], data["linearity"]
    search_votes = number(selfcal["search_votes"], "selfcal.search_votes", low=1, whole=True)
    if search_votes % 2 == 0:
        fail(f"selfcal.search_votes = {search_votes} is even; a plain majority needs an odd count")
    noise_lsb = number(selfcal["noise_lsb"], "selfcal.noise_lsb", low=0)
    resolution = number(selfcal["gap_resolution_lsb"], "selfcal.gap_resolution_lsb", low=0, open_low=True)
    error_rate = number(selfcal["gap_error_rate"], "selfcal.gap_error_rate", low=0, high=0.1, open_low=True)
    draws = number(linearity["draws"], "linearity.draws", low=100, whole=True)
    plan = Plan(
        comparator=Comparator(noise_lsb, *gap_rule(noise_lsb, resolution, error_rate), search_votes),
        gap_resolution_lsb=resolution,
        gap_error_rate=error_rate,
        draws=draws,
        screen_draws=number(linearity["screen_draws"], "linearity.screen_draws", low=100, high=draws, whole=True),
        seed=number(linearity["seed"], "linearity.seed", low=0, whole=True),
        required=number(linearity["yield"], "linearity.yield", low=0.5, high=1, open_low=True),
    )

    bits = number(data["bits"], "bits", low=2, high=16, whole=True)
    return Settings(
        bits=bits,
        full_scale_ma=number(data["full_scale_ma"], "full_scale_ma", low=0, open_low=True),
        criterion=criterion,
        confidence=confidence,
        eps_sys=number(data["eps_sys"], "eps_sys", low=0, high=0.5),
        subunit_error=number(data["subunit_error"], "subunit_error", low=0, high=0.5),
        alpha0_max_lsb=number(data["alpha0_max_lsb"], "alpha0_max_lsb", low=0, open_low=True),
        k_table=k_table,
        v_out=v_out,
        source_vsd=source_vsd,
        saturation_margin=saturation_margin,
        search=Search(
            unit_lsb=unit_lsb,
            fingers=fingers,
            finger_w_um=number(search["finger_w_um"], "search.finger_w_um", low=0, open_low=True),
            l_um=l_um,
            l_steps=number(search["l_steps"], "search.l_steps", low=2, whole=True),
            max_stack=number(search["max_stack"], "search.max_stack", low=2, whole=True),
        ),
        devices=device_settings,
        plan=plan,
    )


# LIMITS

@dataclasses.dataclass(frozen=True)
class Limits:
    corners: tuple
    redundancy_min_lsb: float
    full_scale_ma: tuple[float, float]
    rows: RowLimits
    inl_max_lsb: float
    dnl_max_lsb: float
    linearity_corners: tuple       # indexes into corners of the linearity row's corners


def load_limits(path):
    """The corners and the rows of the specification that the sizer answers to."""
    path = Path(path)
    corners = tuple(load_corners(path))
    data = read_toml(path, "limits file")
    rows = data.get("spec")
    if not isinstance(rows, list):
        raise DacresError(f"{path}: no [[spec]] rows")

    def find(figure):
        found = [item for item in rows if isinstance(item, dict) and item.get("figure") == figure]
        if len(found) != 1:
            raise DacresError(f"{path}: {'no' if not found else 'more than one'} [[spec]] row of figure {figure}")
        return found[0]

    def row(figure, *keys):
        found = [find(figure)]
        values = []
        for key in keys:
            value = found[0].get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DacresError(f"{path}: the row of {figure} has no number {key}")
            values.append(float(value))
        return values

    (redundancy,) = row("mc.redundancy_lsb", "min")
    full_scale = tuple(row("fullscale.ifs", "min", "max"))
    (rout,) = row("rout.rout_dc", "min")
    (noise,) = row("noise.in_1mhz", "max")
    (inl,) = row("mc.inl_lsb", "max")
    (dnl,) = row("mc.dnl_lsb", "max")
    names = [corner.name for corner in corners]
    judged = find("mc.linearity_pass").get("corners", names)
    if not isinstance(judged, list) or not judged or any(name not in names for name in judged):
        raise DacresError(f"{path}: the row of mc.linearity_pass names corners {judged!r}, not a list of the "
                          f"file's corners ({', '.join(names)})")
    return Limits(corners=corners, redundancy_min_lsb=redundancy, full_scale_ma=full_scale,
                  rows=RowLimits(rout_mohm=rout, noise_pa=noise, full_scale_ma=full_scale),
                  inl_max_lsb=inl, dnl_max_lsb=dnl,
                  linearity_corners=tuple(names.index(name) for name in judged))


# UNIT CELL

@dataclasses.dataclass(frozen=True)
class Unit:
    u_lsb: int
    current_a: float          # u LSB of the nominal full scale
    fingers: int
    finger_w_um: float
    l_um: float
    gm_id: tuple              # per corner, in the order of the limits file
    vdsat: tuple
    sigma: tuple              # sigma(I)/I of the source device, per corner

    @property
    def w_um(self):
        return self.fingers * self.finger_w_um

    @property
    def gate_area_um2(self):
        return self.w_um * self.l_um


def gm_id_at(lookup, l_um, vds, current, w_um):
    """gm/ID at which a device of total width w_um carries current, from the table."""
    points = []
    for gm_id in GM_ID_SCAN:
        try:
            points.append((gm_id, lookup.point(gm_id, l_um, vds, current).w_um))
        except DacresError:
            continue
    for (low, w_low), (high, w_high) in zip(points, points[1:]):
        if (w_low - w_um) * (w_high - w_um) <= 0:
            if w_low == w_um:
                return low
            return brentq(lambda gm_id: lookup.point(gm_id, l_um, vds, current).w_um - w_um, low, high, xtol=1e-9)
    widths = [width for _, width in points]
    reach = f"{min(widths):.3g} to {max(widths):.3g} um" if widths else "no width"
    raise DacresError(f"{current * 1e6:.4g} uA in L = {l_um:g} um at corner {lookup.corner} needs a width the table "
                      f"does not reach with W = {w_um:g} um (it gives {reach})")


def unit_cell(lookups, model, settings, u_lsb, fingers, l_um):
    """The unit cell's source device at every corner, or the reason it cannot be used."""
    current = settings.full_scale_ma * 1e-3 * u_lsb / settings.levels
    w_um = fingers * settings.search.finger_w_um
    gm_ids, vdsats, sigmas = [], [], []
    for lookup in lookups:
        try:
            gm_id = gm_id_at(lookup, l_um, settings.source_vsd, current, w_um)
            point = lookup.point(gm_id, l_um, settings.source_vsd, current)
        except DacresError as error:
            return str(error)
        if point.vdsat > settings.source_vsd - settings.saturation_margin:
            return (f"VDSsat {point.vdsat:.3f} V at corner {lookup.corner} leaves less than "
                    f"{settings.saturation_margin:g} V below VSD {settings.source_vsd:g} V")
        try:
            sigma = predict(model, l_um, gm_id, finger_w_um=settings.search.finger_w_um, fingers=fingers)
        except DacresError as error:
            return f"corner {lookup.corner}: {error}"
        gm_ids.append(gm_id)
        vdsats.append(point.vdsat)
        sigmas.append(sigma)
    return Unit(u_lsb, current, fingers, settings.search.finger_w_um, l_um, tuple(gm_ids), tuple(vdsats),
                tuple(sigmas))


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


# SEARCH

@dataclasses.dataclass(frozen=True)
class Design:
    k: int
    ratios: Ratios
    unit: Unit
    least: Least

    @property
    def devices(self):
        return sum(source.devices for source in self.ratios.sources)

    @property
    def gate_area_um2(self):
        return self.devices * self.unit.gate_area_um2

    def alpha0_lsb(self, levels):
        return self.ratios.alphas(levels)[0]


def shrink_steps(ratios, units, start, criterion):
    """Walk the unit cell down the lengths from units[start] while the least confidence over sources
    and corners stays at least lambda, giving each index and its least confidence."""
    for index in range(start, -1, -1):
        unit = units[index]
        if isinstance(unit, str):
            return
        least = least_confidence(confidences(ratios.sources, ratios.u_lsb, unit.sigma, criterion), criterion.first)
        if least.value < criterion.confidence:
            return
        yield index, least


def geometry(unit):
    return unit.u_lsb, unit.fingers, unit.l_um


def candidates(k, settings, criterion, units_by_trial):
    """Every design over unit currents, finger counts and lengths, least source gate area first, or
    the commonest reason none was found, with one example of it."""
    found = {}
    reasons = {}

    def note(kind, example):
        count, first = reasons.get(kind, (0, example))
        reasons[kind] = (count + 1, first)

    for (u_lsb, fingers), units in units_by_trial.items():
        for start, unit in enumerate(units):
            if isinstance(unit, str):
                note("unit cell not usable", unit)
                continue
            ratios = build_ratios(k, u_lsb, max(unit.sigma), criterion, settings)
            if isinstance(ratios, str):
                note("ratios not built", ratios)
                continue
            alpha0 = ratios.alphas(settings.levels)[0]
            if alpha0 > settings.alpha0_max_lsb:
                note(f"alpha_0 above {settings.alpha0_max_lsb:g} LSB", f"{alpha0:.3f} LSB at u = {u_lsb}")
                continue
            # every length down to the shrink's last one is a candidate, so that a design passed over
            # for its stacks leaves the next longer unit cell with the same ratios in the running
            for index, least in shrink_steps(ratios, units, start, criterion):
                found.setdefault((geometry(units[index]), ratios.sources), Design(k, ratios, units[index], least))
    if not found:
        if not reasons:
            return "no trial met lambda at any length"
        kind, (count, example) = max(reasons.items(), key=lambda item: item[1][0])
        return f"{kind} in {count} of {sum(count for count, _ in reasons.values())} trials, e.g. {example}"
    return sorted(found.values(), key=lambda design: design.gate_area_um2)


SCREEN_BATCH = 8               # candidates whose screens run together, over the cores


def search(k, settings, criterion, units_by_trial, screen=None, full=None, skip=None, prepare=None, lookahead=None):
    """The design of least source gate area whose linearity yield holds, or why there is none.

    Candidates are taken in order of area, and each meets the cheapest test first. Its yield is
    screened at one corner with few draws; one below the plan's floor is passed over. lookahead()
    is given the next SCREEN_BATCH candidates before a screen, so that their screens can run
    together. prepare() is then given the candidate, to simulate its stacks, and one for which
    skip() is true is passed over. The rest is judged with all draws at every corner of the
    linearity row (full), with its nominal ratios. Without a screen, the first candidate that is
    not skipped.

    The screen, the stacks and the full judgement each depend on the candidate alone, so the
    design found is the first in area order that passes all three, whatever their order."""
    found = candidates(k, settings, criterion, units_by_trial)
    if isinstance(found, str):
        return found
    best = None
    screened = judged = skipped = 0
    for position, design in enumerate(found):
        if screen is not None:
            if lookahead is not None:
                lookahead(found[position:position + SCREEN_BATCH])
            value = screen(design)
            screened += 1
            if value < settings.plan.screen_floor:
                if best is None or value > best[0]:
                    best = (value, design)
                continue
        if prepare is not None:
            prepare([design])
        if skip is not None and skip(design):
            skipped += 1
            continue
        if screen is None:
            return design
        judged += 1
        value = full(design)
        if value >= settings.plan.required:
            return design
        if best is None or value > best[0]:
            best = (value, design)
    if best is None:
        return (f"each of the {len(found)} designs that passed the screen holds a stack that missed the ratio "
                f"error budget, or was refused for its yield with simulated stacks or for its devices")
    value, design = best
    return (f"no design holds {settings.plan.required * 100:g}% linearity yield: {screened} screened, {skipped} "
            f"passed over for their stacks or refused, {judged} judged in full, best {value * 100:.2f}% "
            f"(u = {design.ratios.u_lsb}, {design.unit.w_um:g}/{design.unit.l_um:g} um, alpha_0 "
            f"{design.alpha0_lsb(settings.levels):.3f} LSB)")


def unit_trials(lookups, model, settings):
    lengths = settings.search.lengths()
    return {(u_lsb, fingers): [unit_cell(lookups, model, settings, u_lsb, fingers, l_um) for l_um in lengths]
            for u_lsb in settings.search.unit_lsb for fingers in settings.search.fingers}


# STACK RATIOS

def stack_run(unit, corner, stacks, settings, folder):
    device = f"w={unit.w_um:.10g}u l={unit.l_um:.10g}u ng={unit.fingers} m=1"
    deck = deck_template("stack_ratio.sp.j2").render(
        corner=corner, device=device, current_ua=unit.current_a * 1e6, vsd=settings.source_vsd, stacks=stacks)
    figures = ("i_source",) + tuple(f"error_{count}" for count in stacks)
    return Run(name=f"{corner.name} stacks", folder=Path(folder), deck=deck, figures=figures)


def stack_errors(designs, corners, settings, folder, jobs=0, cost=None):
    """Simulated ratio error of every stack of each design against 1/n: one list per design, of
    stack -> error for every corner."""
    runs = []
    for design in designs:
        stacks = sorted({source.stack for source in design.ratios.sources if source.stack})
        unit = design.unit
        name = f"u{unit.u_lsb}_f{unit.fingers}_l{unit.l_um:g}_k{design.k}"
        runs += [stack_run(unit, corner, stacks, settings, Path(folder) / name / corner.name) for corner in corners]
    results = run_all(runs, jobs, label="size", cost=cost)
    count = len(corners)
    return [[{int(key.split("_")[1]): value for key, value in figures.items() if key.startswith("error_")}
             for figures in results[index * count:(index + 1) * count]] for index in range(len(designs))]


# STACK WEIGHTS
# The weight runs give the weight of each device of each stack, so that a stack's spread is
# taken from its devices and not as from n alike.
# A device's own mismatch is a current across it at its own terminals (the drawn W, L and mobility)
# or a shift of its gate (the drawn threshold). c is how much of a current across the device
# reaches the stack's current, w = d ln I / dV of the stack's current for its gate; the device's
# own gm/ID in the stack is w / c. The device's four terms of the fit (see mismatch.py) enter with
# its own sensitivities k, from copies of it at its own terminals:
#
#   (sigma(I)/I)^2 = sum over the devices of (c k_beta A_beta)^2 / (m W L) + (w A_VT)^2 / (m W L)
#                    + (c k_W s_W / W)^2 + (c k_L s_L / L)^2
#
# with c and w taken over the sum of the c, which is 1 (a stack whose devices all carry 1% more
# current at their terminals carries 1% more); the run is refused where it is not, within
# SHARE_TOLERANCE. The same sum over the lone device gives its spread, and a stack's factor is
# sqrt(n) times its spread over the lone device's: 1 when the n devices weigh alike. The sizer's
# spread of the stack is the factor times sigma_u / sqrt(n).

GATE_STEP_V = 1e-4             # each side of the nominal gate voltage
CURRENT_STEP = 1e-3            # of the stack's nominal current, each side of zero
SHARE_TOLERANCE = 1e-3         # the sum of c over a stack's devices against 1
COPY_TOLERANCE = 1e-2          # a device's nominal copy against its stack's current; the junction leakage
                               # of the stack's inner nodes left up to 6.6e-4 at sf_hot in the run of 2026-12-21


@dataclasses.dataclass(frozen=True)
class StackDevice:
    """One device of a stack at its operating point there: the weights by which its own mismatch
    reaches the stack's current, and its own sensitivities k as the fit defines them."""
    w: float          # d ln I / dV of the stack's current for the device's gate lowered, 1/V
    c: float          # dI / dI of the stack's current for a current added across the device
    k_beta: float
    k_w: float
    k_l: float


def stack_spread(devices, w_um, l_um, squares, name="the stack"):
    """sigma(I)/I of a stack of devices (StackDevice, in any order) of total width w_um and length
    l_um each, from the fit's squared coefficients (a_beta, a_vt, s_w, s_l)."""
    if not devices:
        raise DacresError(f"{name} has no devices")
    for number, device in enumerate(devices, start=1):
        if not isinstance(device, StackDevice):
            raise DacresError(f"{name}: device {number} has no weights")
        values = dataclasses.astuple(device)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise DacresError(f"{name}: device {number} has a weight or sensitivity that is not a finite number "
                              f"({device})")
        if device.w <= 0 or device.c <= 0:
            raise DacresError(f"{name}: device {number} has a weight of zero or below (w = {device.w:g}, "
                              f"c = {device.c:g}); its mismatch would not reach the stack's current")
    total = math.fsum(device.c for device in devices)
    geometry = Geometry("stack device", w_um, l_um)
    variance = 0.0
    for device in devices:
        vector = (device.c / total) * loadings(geometry, device.w / device.c, device.k_beta, device.k_w, device.k_l)
        variance += float(vector ** 2 @ squares)
    return math.sqrt(variance)


def spread_factor(devices, lone, w_um, l_um, squares, name="the stack"):
    """A stack's spread over sigma_u / sqrt(n), sigma_u being the lone device's spread by the same sum."""
    return math.sqrt(len(devices)) * stack_spread(devices, w_um, l_um, squares, name) / \
        stack_spread([lone], w_um, l_um, squares, "the lone source device")


@dataclasses.dataclass(frozen=True)
class StackPlan:
    count: int
    devices: list
    current_step_a: float


def stack_plan(unit, stacks):
    """The lone device (a stack of 1) and every stack, each device with its gate's sweep point and
    its current's, four points a device after the nominal point 0."""
    plans = []
    point = 1
    for count in [1] + list(stacks):
        devices = []
        for stage in range(1, count + 1):
            devices.append({
                "name": f"{count}_{stage}",
                "source": "vdd" if stage == 1 else f"s{count}_{stage - 1}",
                "drain": f"drain_{count}" if stage == count else f"s{count}_{stage}",
                "gate_point": point,
                "current_point": point + 2,
            })
            point += 4
        plans.append(StackPlan(count, devices, CURRENT_STEP * unit.current_a / count))
    return plans, point


def weight_figures(stacks, part):
    names = []
    for count in [1] + list(stacks):
        if part == "copies":
            names.append(f"i(vdrain_{count})")
        for stage in range(1, count + 1):
            name = f"{count}_{stage}"
            names += ([f"w_{name}", f"c_{name}"] if part == "sweep" else
                      [f"i(vp{name}_{kind})" for kind in ("n", "w", "l", "b")])
    return tuple(names)


WEIGHT_PARTS = ("sweep", "copies")


def weight_runs(unit, corner, stacks, settings, folder):
    """The two runs of one corner: the sweep for the weights of every device, and its copies for
    its own sensitivities."""
    shape = f"ng={unit.fingers} m=1"
    device = f"w={unit.w_um:.10g}u l={unit.l_um:.10g}u {shape}"
    plans, points = stack_plan(unit, stacks)
    runs = []
    for part in WEIGHT_PARTS:
        deck = deck_template("stack_weights.sp.j2").render(
            part=part, corner=corner, device=device, current_ua=unit.current_a * 1e6, vsd=settings.source_vsd,
            stacks=plans, points=points, gate_step=GATE_STEP_V, current_step=CURRENT_STEP, size_step=MISMATCH_STEP,
            factuo_step=FACTUO_STEP,
            wider=f"w={unit.w_um * (1 + MISMATCH_STEP):.10g}u l={unit.l_um:.10g}u {shape}",
            longer=f"w={unit.w_um:.10g}u l={unit.l_um * (1 + MISMATCH_STEP):.10g}u {shape}")
        runs.append(Run(name=f"{corner.name} stack weights, {part}", folder=Path(folder) / part, deck=deck,
                        figures=weight_figures(stacks, part)))
    return runs


def read_weights(figures, stacks, where="weight runs"):
    """Stack (1 for the lone device) -> its StackDevice list, from the figures of both weight runs."""
    def figure(name):
        try:
            return figures[name]
        except KeyError:
            raise DacresError(f"{where}: figure {name} is missing") from None

    devices = {}
    for count in [1] + list(stacks):
        current = figure(f"i(vdrain_{count})")
        found = []
        for stage in range(1, count + 1):
            name = f"{count}_{stage}"
            nominal, wider, longer, mobility = (figure(f"i(vp{name}_{kind})") for kind in ("n", "w", "l", "b"))
            if not nominal != 0 or not abs(nominal / current - 1) <= COPY_TOLERANCE:
                raise DacresError(f"{where}: the copy of device {stage} of the stack of {count} carries "
                                  f"{nominal / current if current else float('nan'):.9g} of its stack's current, "
                                  f"not 1 within {COPY_TOLERANCE:g}")
            found.append(StackDevice(figure(f"w_{name}"), figure(f"c_{name}"),
                                     k_beta=(mobility / nominal - 1) / FACTUO_STEP,
                                     k_w=(wider / nominal - 1) / MISMATCH_STEP,
                                     k_l=-(longer / nominal - 1) / MISMATCH_STEP))
        share = math.fsum(device.c for device in found)
        if not abs(share - 1) <= SHARE_TOLERANCE:
            raise DacresError(f"{where}: the currents added across the devices of the stack of {count} reach its "
                              f"current by {share:.6g} in sum, not 1 within {SHARE_TOLERANCE:g}")
        devices[count] = found
    return devices


def stack_factors(devices, unit, squares, where="weight runs"):
    """Stack -> factor from read_weights()."""
    if 1 not in devices or len(devices[1]) != 1:
        raise DacresError(f"{where}: the lone source device is missing")
    return {count: spread_factor(found, devices[1][0], unit.w_um, unit.l_um, squares,
                                 f"{where}: the stack of {count}")
            for count, found in devices.items() if count != 1}


def stack_weights(designs, corners, settings, folder, jobs=0, cost=None):
    """The devices of every stack of each design, with the lone device as the stack of 1: one list
    per design, of stack -> StackDevice list for every corner (see stack_factors())."""
    runs = []
    for design in designs:
        unit = design.unit
        name = f"u{unit.u_lsb}_f{unit.fingers}_l{unit.l_um:g}"
        for corner in corners:
            runs += weight_runs(unit, corner, stack_counts(design), settings, Path(folder) / name / corner.name)
    results = run_all(runs, jobs, label="size", cost=cost)
    found = []
    for design in designs:
        by_corner = []
        for corner in corners:
            sweep, copies = results[:2]
            results = results[2:]
            by_corner.append(read_weights({**sweep, **copies}, stack_counts(design), f"weight runs at {corner.name}"))
        found.append(by_corner)
    return found


def weight_rows(devices_by_corner, names, squares, unit, typical="tt"):
    """One row per stack: its factor at every corner, and at the typical corner the factor from the
    threshold term alone, sqrt(n sum w^2) / sum w, and the weight w of the device at the drain over
    that of the device at VDD."""
    place = names.index(typical) if typical in names else 0
    rows = []
    for count in sorted(devices_by_corner[0]):
        if count == 1:
            continue
        row = {"stack": count}
        for name, found in zip(names, devices_by_corner):
            row[f"factor {name}"] = f"{stack_factors(found, unit, squares, f'weight runs at {name}')[count]:.4f}"
        stack = devices_by_corner[place][count]
        weights = [device.w for device in stack]
        row[f"threshold only, {names[place]}"] = \
            f"{math.sqrt(count * math.fsum(w * w for w in weights)) / math.fsum(weights):.4f}"
        row[f"w drain / w VDD, {names[place]}"] = f"{weights[-1] / weights[0]:.2f}"
        rows.append(row)
    return rows


def stack_counts(design):
    return sorted({source.stack for source in design.ratios.sources if source.stack})


def measured_deltas(sources, u_lsb, errors):
    """delta_j from simulated ratio errors: the summed error of the stacks i <= j, at the worst
    corner."""
    sums = []
    for by_stack in errors:
        parts = [abs(by_stack[source.stack]) * source.alpha(u_lsb) if source.stack else 0.0 for source in sources]
        sums.append(numpy.cumsum(parts))
    return numpy.max(numpy.array(sums), axis=0)


@dataclasses.dataclass(frozen=True)
class Checked:
    design: Design
    errors: list              # per corner, stack -> simulated ratio error
    deltas: numpy.ndarray
    table: numpy.ndarray      # confidence with the simulated deltas, corners by bound sources
    least: Least
    worst_error: float
    linearity: dict = None    # corner index -> selfcal.Yield, at the linearity row's corners
    devices: object = None    # devices.Sized, for the design that is chosen
    factors: list = None      # per corner, stack -> factor of its spread over sigma_u / sqrt(n)


def worst_error(errors):
    return max((abs(value) for by_stack in errors for value in by_stack.values()), default=0.0)


def check_design(design, errors, criterion, factors):
    """Hold the simulated stack errors to the budget and find the confidence they leave, with the
    stacks' spreads from their devices' weights (factors: per corner, stack -> factor)."""
    worst = worst_error(errors)
    if worst > criterion.subunit_error:
        raise DacresError(f"k = {design.k}: a stack's simulated ratio error of {worst * 100:.3f}% is past the "
                          f"budget of {criterion.subunit_error * 100:g}% that its margins were built with")
    ratios = design.ratios
    deltas = measured_deltas(ratios.sources, ratios.u_lsb, errors)
    if not isinstance(factors, (list, tuple)):
        raise DacresError(f"k = {design.k}: the stacks have no weighted spreads")
    table = confidences(ratios.sources, ratios.u_lsb, design.unit.sigma, criterion, deltas, factors)
    least = least_confidence(table, criterion.first)
    if least.value < criterion.confidence:
        raise DacresError(f"k = {design.k}: least confidence {least.value:.3f} is below {criterion.confidence:g}")
    return Checked(design, errors, deltas, table, least, worst, factors=list(factors))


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


# SPREAD AGAINST THE KIT'S MONTE CARLO
# The unit cell and the design's shortest and longest stacks, at tt and at the corner of the least
# confidence: the kit's own mismatch draws against the spread that the sizer predicts from the fit.

SPREAD_INSTANCES = 400         # sources of each kind at each corner
SPREAD_DEVICES = 400           # devices in one run, each run with its own seed
SPREAD_SEED = 2001
SPREAD_TOLERANCE = 0.15        # four standard errors of a spread from 400 samples (3.5%), rounded up


@dataclasses.dataclass(frozen=True)
class Spread:
    corner: str
    stack: int                 # 1 for the unit cell
    predicted: float           # sigma(I)/I
    measured: float
    mean_ua: float
    samples: int
    tolerance: float = SPREAD_TOLERANCE

    @property
    def label(self):
        return "unit cell" if self.stack == 1 else f"stack of {self.stack}"

    @property
    def error(self):
        return self.predicted / self.measured - 1

    @property
    def passed(self):
        return abs(self.error) <= self.tolerance


def spread_plan(checked, corners):
    """(corner index, stack) of every kind of source that the kit's Monte Carlo is run for."""
    stacks = sorted({source.stack for source in checked.design.ratios.sources if source.stack})
    kinds = sorted({1, *stacks[:1], *stacks[-1:]})
    places = sorted({next(index for index, corner in enumerate(corners) if corner.name == "tt")
                     if any(corner.name == "tt" for corner in corners) else 0, checked.least.corner})
    return [(place, stack) for place in places for stack in kinds]


def spread_parts(stack):
    """Sources in each run for one kind of source. A stack's inner nodes slow the operating point
    down far faster than their count (100 stacks of 32 did not finish in 16 minutes at ff_cold, 25
    took 19 s), so a run holds at most SPREAD_DEVICES devices."""
    return instance_parts(SPREAD_INSTANCES, max(1, min(100, SPREAD_DEVICES // stack)))


def instance_parts(instances, size):
    """instances split into runs of size, the last run holding what is left."""
    counts = [size] * (instances // size)
    if instances % size:
        counts.append(instances % size)
    return counts


def spread_deck(unit, corner, settings, stack, count):
    """Kit Monte Carlo deck of count sources of one kind (a unit cell's source device, stack 1, or a
    stack) at the unit cell's VB."""
    device = f"w={unit.w_um:.10g}u l={unit.l_um:.10g}u ng={unit.fingers} m=1"
    return deck_template("spread_mc.sp.j2").render(corner=corner, device=device, current_ua=unit.current_a * 1e6,
                                                   vsd=settings.source_vsd, stack=stack, count=count)


def spread_runs(checked, corners, settings, folder):
    runs = []
    for place, stack in spread_plan(checked, corners):
        corner = corners[place]
        for part, count in enumerate(spread_parts(stack), start=1):
            deck = spread_deck(checked.design.unit, corner, settings, stack, count)
            runs.append(Run(name=f"{corner.name} spread of {stack} part {part}",
                            folder=Path(folder) / f"{corner.name}_{stack}_{part}", deck=deck,
                            figures=tuple(f"i_{index}" for index in range(count)),
                            seed=SPREAD_SEED + len(runs)))
    return runs


def spread_rows(checked, corners, figures):
    """One Spread per kind of source and corner from the runs' figures, in the order of the plan."""
    unit = checked.design.unit
    plan = spread_plan(checked, corners)
    expected = sum(len(spread_parts(stack)) for _, stack in plan)
    if len(figures) != expected:
        raise DacresError(f"spread check: {len(figures)} runs for {expected} planned")
    rows = []
    start = 0
    for place, stack in plan:
        parts = len(spread_parts(stack))
        currents = numpy.array([value for run in figures[start:start + parts] for value in run.values()])
        start += parts
        name = "unit cell" if stack == 1 else f"stack of {stack}"
        if currents.size != SPREAD_INSTANCES or not numpy.all(currents > 0):
            raise DacresError(f"spread check: the {name} at {corners[place].name} has {currents.size} currents "
                              f"for {SPREAD_INSTANCES}, or one that is not positive")
        sigma = unit.sigma[place]
        predicted = sigma if stack == 1 else \
            Source(stack=stack).spread(sigma) * stack_factor(Source(stack=stack), (checked.factors or [{}] * len(corners))[place],
                                                             f"spread check at {corners[place].name}")
        rows.append(Spread(corners[place].name, stack, predicted, float(numpy.std(currents, ddof=1) / currents.mean()),
                           float(currents.mean() * 1e6), int(currents.size)))
    return rows


def spread_check(checked, corners, settings, folder, jobs=0, cost=None):
    runs = spread_runs(checked, corners, settings, folder)
    return spread_rows(checked, corners, run_all(runs, jobs, label="size checks", cost=cost))


def spread_report(rows):
    lines = [f"Spread of the design's sources against the kit's Monte Carlo ({SPREAD_INSTANCES} sources of each "
             f"kind, the reference without mismatch), limit {SPREAD_TOLERANCE * 100:g}%\n",
             f"{'corner':8} {'source':>13} {'mean (uA)':>10} {'predicted (%)':>14} {'measured (%)':>13} "
             f"{'error':>8}  result"]
    for row in rows:
        lines.append(f"{row.corner:8} {row.label:>13} {row.mean_ua:10.4f} {row.predicted * 100:14.4f} "
                     f"{row.measured * 100:13.4f} {row.error * 100:+7.2f}%  {'pass' if row.passed else 'FAIL'}")
    return "\n".join(lines) + "\n"


# THE STACKS' SPREAD FROM THEIR WEIGHTS AGAINST THE KIT'S MONTE CARLO
# Two stacks alone, many samples at one corner, against the spread that the weight runs predict
# (section Stack weights of the sizing note): source 0's, one of the two longest stacks, whose
# factors lie furthest from 1, and source 5's, a short one.

STACK_CHECK_SOURCES = (0, 5)   # source 0, a stack of 27, and source 5, a stack of 3, of the k = 16 design
STACK_CHECK_CORNER = "tt"
STACK_CHECK_INSTANCES = 2000   # stacks of each kind
STACK_CHECK_DEVICES = 800      # devices in one run: 28 stacks of 27 took 0.135 CPU-s a stack at tt, 14
                               # stacks 0.155 and 100 stacks 0.208
STACK_CHECK_SEED = 5001
STACK_CHECK_TOLERANCE = 0.05   # 3.2 standard errors of a spread from 2000 samples (1.6%)


def stack_check_plan(checked, corners):
    """(corner index, source index, stack) of the stacks that the check runs."""
    place = next((index for index, corner in enumerate(corners) if corner.name == STACK_CHECK_CORNER), None)
    if place is None:
        raise DacresError(f"stack check: the limits have no corner {STACK_CHECK_CORNER}")
    sources = checked.design.ratios.sources
    plan = []
    for index in STACK_CHECK_SOURCES:
        if index >= len(sources) or not sources[index].stack:
            raise DacresError(f"stack check: source {index} of the chosen design is not a stack; "
                              f"STACK_CHECK_SOURCES names the sources whose stacks the check runs")
        plan.append((place, index, sources[index].stack))
    return plan


def stack_check_parts(stack):
    return instance_parts(STACK_CHECK_INSTANCES, max(1, STACK_CHECK_DEVICES // stack))


def stack_check_runs(checked, corners, settings, folder):
    runs = []
    for place, index, stack in stack_check_plan(checked, corners):
        corner = corners[place]
        for part, count in enumerate(stack_check_parts(stack), start=1):
            deck = spread_deck(checked.design.unit, corner, settings, stack, count)
            runs.append(Run(name=f"{corner.name} source {index}, stack of {stack}, part {part}",
                            folder=Path(folder) / f"{corner.name}_source{index}_{part}", deck=deck,
                            figures=tuple(f"i_{number}" for number in range(count)),
                            seed=STACK_CHECK_SEED + len(runs)))
    return runs


def stack_check_rows(checked, corners, figures):
    """One Spread per stack of the plan, predicted from its weights, from the runs' figures."""
    unit = checked.design.unit
    plan = stack_check_plan(checked, corners)
    expected = sum(len(stack_check_parts(stack)) for _, _, stack in plan)
    if len(figures) != expected:
        raise DacresError(f"stack check: {len(figures)} runs for {expected} planned")
    rows = []
    start = 0
    for place, index, stack in plan:
        parts = len(stack_check_parts(stack))
        currents = numpy.array([value for run in figures[start:start + parts] for value in run.values()])
        start += parts
        if currents.size != STACK_CHECK_INSTANCES or not numpy.all(currents > 0):
            raise DacresError(f"stack check: source {index}, the stack of {stack}, at {corners[place].name} has "
                              f"{currents.size} currents for {STACK_CHECK_INSTANCES}, or one that is not positive")
        source = Source(stack=stack)
        factor = stack_factor(source, (checked.factors or [{}] * len(corners))[place],
                              f"stack check at {corners[place].name}")
        rows.append(Spread(corners[place].name, stack, source.spread(unit.sigma[place]) * factor,
                           float(numpy.std(currents, ddof=1) / currents.mean()), float(currents.mean() * 1e6),
                           int(currents.size), STACK_CHECK_TOLERANCE))
    return rows


def stack_check(checked, corners, settings, folder, jobs=0, cost=None):
    runs = stack_check_runs(checked, corners, settings, folder)
    return stack_check_rows(checked, corners, run_all(runs, jobs, label="size checks", cost=cost))


def stack_check_report(rows, checked, corners):
    """The check's rows beside the spread that the sizer took before the weights, sigma_u / sqrt(n)."""
    names = [corner.name for corner in corners]
    lines = [f"Spread of two stacks from their devices' weights against the kit's Monte Carlo ({STACK_CHECK_INSTANCES} "
             f"stacks of each, the reference without mismatch), limit {STACK_CHECK_TOLERANCE * 100:g}%\n",
             f"{'corner':8} {'source':>13} {'mean (uA)':>10} {'weighted (%)':>13} {'n alike (%)':>12} "
             f"{'measured (%)':>13} {'error':>8} {'n alike':>8}  result"]
    for row in rows:
        alike = Source(stack=row.stack).spread(checked.design.unit.sigma[names.index(row.corner)])
        lines.append(f"{row.corner:8} {row.label:>13} {row.mean_ua:10.4f} {row.predicted * 100:13.4f} "
                     f"{alike * 100:12.4f} {row.measured * 100:13.4f} {row.error * 100:+7.2f}% "
                     f"{(alike / row.measured - 1) * 100:+7.2f}%  {'pass' if row.passed else 'FAIL'}")
    return "\n".join(lines) + "\n"


# DESIGN FILE

def _round(value):
    return float(f"{value:.{SIGNIFICANT}g}")


def design_record(checked, settings, limits, criterion, inputs, sized):
    design = checked.design
    ratios, unit = design.ratios, design.unit
    names = [corner.name for corner in limits.corners]
    levels = settings.levels
    # The unit cell carries u LSB of the set full scale, as the search sized it, so the sources add up
    # to a little less than the set full scale.
    lsb_ua = settings.full_scale_ma * 1e3 / levels
    sources = []
    predicted = devices.source_sigmas(ratios.sources, sized, names, unit.sigma, checked.factors)
    for index, (source, alpha) in enumerate(zip(ratios.sources, ratios.alphas(levels))):
        nominal = source.alpha(ratios.u_lsb) * lsb_ua
        errors = {name: by_stack[source.stack] for name, by_stack in zip(names, checked.errors)} if source.stack else {}
        bound = index >= criterion.first
        sources.append({
            "index": index,
            "kind": "stack" if source.stack else "cells",
            "cells": source.cells,
            "stack": source.stack,
            "alpha_lsb": _round(alpha),
            "current_ua": _round(nominal * (1 + errors.get("tt", 0.0))),
            "sigma_pct": {name: _round(source.spread(sigma) * stack_factor(source, by_stack) * 100)
                          for name, sigma, by_stack in zip(names, unit.sigma, checked.factors)},
            "spread_factor": {name: _round(stack_factor(source, by_stack)) for name, by_stack in zip(names, checked.factors)},
            "sigma_pred_pct": predicted[index],
            "ratio_error_pct": {name: _round(value * 100) for name, value in errors.items()},
            "delta_lsb": _round(checked.deltas[index] * levels / ratios.total_lsb),
            "confidence": ({name: _round(row[index - criterion.first]) for name, row in zip(names, checked.table)}
                           if bound else None),
        })
    return {
        "generated": "by dacres size (make size); do not edit, make design copies it here",
        "kit": KIT,
        "device": DEVICE,
        "inputs": inputs,
        "bits": settings.bits,
        "k": design.k,
        "full_scale_ma": _round(ratios.total_lsb * lsb_ua * 1e-3),
        "full_scale_setting_ma": settings.full_scale_ma,
        "criterion": settings.criterion,
        "confidence": settings.confidence,
        "redundancy_min_lsb": limits.redundancy_min_lsb,
        "eps_sys": settings.eps_sys,
        "subunit_error": settings.subunit_error,
        "corners": names,
        "unit": {
            "u_lsb": _round(ratios.u_lsb * levels / ratios.total_lsb),
            "current_ua": _round(ratios.u_lsb * lsb_ua),
            "w_um": _round(unit.w_um),
            "fingers": unit.fingers,
            "finger_w_um": unit.finger_w_um,
            "l_um": unit.l_um,
            "vsd_v": settings.source_vsd,
            "gm_id": {name: _round(value) for name, value in zip(names, unit.gm_id)},
            "vdsat_v": {name: _round(value) for name, value in zip(names, unit.vdsat)},
            "sigma_pct": {name: _round(value * 100) for name, value in zip(names, unit.sigma)},
        },
        **devices.record(sized, names),
        "sources": sources,
        "alpha0_lsb": _round(design.alpha0_lsb(levels)),
        "cells": sum(source.cells for source in ratios.sources),
        "stack_devices": sum(source.stack for source in ratios.sources),
        "gate_area_um2": _round(design.gate_area_um2),
        "least_confidence": {"value": _round(checked.least.value), "source": checked.least.source,
                             "corner": names[checked.least.corner]},
        "worst_stack_error_pct": _round(checked.worst_error * 100),
        "linearity": linearity_record(checked, settings, limits),
    }


def linearity_record(checked, settings, limits):
    if not checked.linearity:
        raise DacresError(f"k = {checked.design.k}: the design has no linearity yield to record")
    plan = settings.plan
    comparator = plan.comparator
    corners = {}
    for place, found in sorted(checked.linearity.items()):
        corners[limits.corners[place].name] = {
            "yield": _round(found.linearity_yield),
            "gap_rate": _round(found.gap_rate),
            "false_flag_rate": _round(found.false_flag_rate),
            "missed_flag_rate": _round(found.missed / found.gaps if found.gaps else 0.0),
            "inl_lsb_p99": _round(float(numpy.percentile(found.inl_lsb[~found.gap], 99))),
            "dnl_lsb_p99": _round(float(numpy.percentile(found.dnl_lsb[~found.gap], 99))),
        }
    return {
        "draws": plan.draws,
        "seed": plan.seed,
        "required_yield": plan.required,
        "search": settings.criterion,
        "comparator": {"noise_lsb": comparator.noise_lsb, "search_votes": comparator.search_votes,
                       "gap_votes": comparator.votes, "gap_needed": comparator.needed},
        "corners": corners,
    }


def write_design(record, path):
    """Write the design file, and put it in place only when it reads back whole."""
    write_json(record, path, load_design, "design file")


DESIGN_KEYS = ("kit", "device", "bits", "k", "full_scale_ma", "criterion", "confidence", "corners", "unit",
               "sources", "least_confidence")


def load_design(path):
    """Read a design file back and check that its sources add up."""
    path = Path(path)

    def fail(reason):
        raise DacresError(f"{path}: {reason}")

    record = read_json(path, "design file", "make size")
    missing = [key for key in DESIGN_KEYS if key not in record]
    if missing:
        fail(f"has no {', '.join(missing)}")
    if record["kit"] != KIT:
        fail(f"kit {record['kit']!r} is not {KIT}")
    sources = record["sources"]
    if not isinstance(sources, list) or len(sources) != record["k"]:
        fail(f"holds {len(sources) if isinstance(sources, list) else 'no list of'} sources, not k = {record['k']}")
    try:
        total = sum(float(source["alpha_lsb"]) for source in sources)
        for source in sources:
            if (source["cells"] > 0) == (source["stack"] > 0):
                fail(f"source {source['index']} is neither whole cells nor a stack")
    except (KeyError, TypeError, ValueError) as error:
        fail(f"a source is garbled ({error})")
    levels = 2 ** record["bits"]
    if abs(total - levels) > 1e-3 * levels:
        fail(f"the sources add up to {total:g} LSB, not {levels}")
    return record


# REPORT

def linearity_rows(checked, limits):
    rows = []
    for place, found in sorted(checked.linearity.items()):
        clean = ~found.gap
        inl, dnl = found.inl_lsb[clean], found.dnl_lsb[clean]
        rows.append({
            "corner": limits.corners[place].name,
            "draws": found.draws,
            "gap rate (%)": f"{found.gap_rate * 100:.2f}",
            "false flags (%)": f"{found.false_flag_rate * 100:.2f}",
            "gaps missed": f"{found.missed} of {found.gaps}",
            "INL median / 99% (LSB)": f"{numpy.median(inl):.3f} / {numpy.percentile(inl, 99):.3f}" if inl.size else "-",
            "DNL median / 99% (LSB)": f"{numpy.median(dnl):.3f} / {numpy.percentile(dnl, 99):.3f}" if dnl.size else "-",
            "linearity yield (%)": f"{found.linearity_yield * 100:.2f}",
        })
    return rows


def linearity_report(checked, settings, limits):
    comparator = settings.plan.comparator
    return (f"Linearity of the k = {checked.design.k} design after self-measurement ({settings.criterion} search) and "
            f"pre-correction, over draws without a gap; comparator noise {comparator.noise_lsb:g} LSB rms, "
            f"{comparator.search_votes} votes per search decision, gap flagged by {comparator.needed} of "
            f"{comparator.votes} votes, seed {settings.plan.seed}\n"
            + text_table(linearity_rows(checked, limits)))


def design_rows(record):
    typical = "tt" if "tt" in record["corners"] else record["corners"][0]
    rows = []
    for source in record["sources"]:
        confidence = source["confidence"]
        least = min(confidence.values()) if confidence else None
        rows.append({
            "j": source["index"],
            "made of": (f"{source['cells']} cell{'s' if source['cells'] > 1 else ''}" if source["cells"]
                        else f"stack of {source['stack']}"),
            "alpha_j (LSB)": f"{source['alpha_lsb']:.4f}",
            "I_j (uA)": f"{source['current_ua']:.4f}",
            f"sigma(I)/I {typical} (%)": f"{source['sigma_pct'][typical]:.3f}",
            f"with s_ref {typical} (%)": f"{source['sigma_pred_pct'][typical]:.3f}",
            "worst sigma(I)/I (%)": f"{max(source['sigma_pct'].values()):.3f}",
            "delta_j (LSB)": f"{source['delta_lsb']:.4f}",
            "least confidence": "-" if least is None else f"{least:.2f}",
            "at corner": "-" if least is None else min(confidence, key=confidence.get),
        })
    return rows


def text_table(rows):
    return characterise.text_table(tuple(Column(key, key) for key in rows[0]), rows)


def rst_table(rows, caption):
    return characterise.rst_table(tuple(Column(key, key) for key in rows[0]), rows, caption)


def k_row(k, result, settings, limits, chosen=None):
    if isinstance(result, str):
        return {"k": k, "u (LSB)": "-", "W/L (um)": "-", "alpha_0 (LSB)": "-", "stacks": "-", "cells": "-",
                "devices": "-", "gate area (um2)": "-", "least confidence": "-", "linearity yield": "-",
                "result": f"no design: {result}"}
    design = result.design if isinstance(result, Checked) else result
    least = result.least
    unit = design.unit
    stacks = [source.stack for source in design.ratios.sources if source.stack]
    return {
        "k": k,
        "u (LSB)": design.ratios.u_lsb,
        "W/L (um)": f"{unit.w_um:g}/{unit.l_um:g}",
        "alpha_0 (LSB)": f"{design.alpha0_lsb(settings.levels):.4f}",
        "stacks": "-".join(str(count) for count in stacks) or "none",
        "cells": sum(source.cells for source in design.ratios.sources),
        "devices": design.devices,
        "gate area (um2)": f"{design.gate_area_um2:.1f}",
        "least confidence": f"{least.value:.3f} (j = {least.source}, {limits.corners[least.corner].name})",
        "linearity yield": (f"{least_yield(result.linearity)[0] * 100:.2f}% "
                            f"({limits.corners[least_yield(result.linearity)[1]].name})"
                            if isinstance(result, Checked) and result.linearity else "-"),
        "result": "design" if k == chosen else "",
    }


# COMMAND

def device_checks(corners, design, sized, folder, jobs=0, costs=None):
    """The unit cell at its predicted bias in ngspice at every corner, and the kit's Monte Carlo of the
    reference with one unit cell and one unit cell drawn without mismatch at the first corner."""
    costs = costs or {name: Cost() for name in CHECK_STAGES}
    folder = Path(folder)
    cell_runs = devices.cell_check_runs(corners, design, sized, folder / "cell", deck_template, Run)
    reference_runs = devices.reference_runs(corners[0], design, sized, folder / "reference", deck_template, Run)
    cells = run_all(cell_runs, jobs, label="size checks", cost=costs["unit cell at every corner"])
    references = run_all(reference_runs, jobs, label="size checks", cost=costs["kit Monte Carlo of the reference"])
    return devices.cell_check_rows(design, sized, cells) + devices.reference_rows(sized, references)


def write_report(out, lines, tables):
    try:
        out.mkdir(parents=True, exist_ok=True)
        for name, text in tables.items():
            (out / name).write_text(text)
        (out / "report.txt").write_text("".join(lines))
    except OSError as error:
        raise DacresError(f"{out}: cannot write the report ({error})") from None
    sys.stdout.write("".join(lines))


def load_inputs(args):
    settings = load_settings(args.settings)
    limits = load_limits(args.limits)
    low, high = limits.full_scale_ma
    if not low <= settings.full_scale_ma <= high:
        raise DacresError(f"{args.settings}: full_scale_ma = {settings.full_scale_ma:g} is outside the fullscale row "
                          f"of {args.limits}, {low:g} to {high:g} mA")
    table = load_table(Path(args.tables) / f"{DEVICE}.npz")
    models = load_mismatch(args.mismatch)
    if DEVICE not in models:
        raise DacresError(f"{args.mismatch}: holds no fit of {DEVICE}")
    lookups = [Lookup(table, corner.name, finger_w_um=settings.search.finger_w_um) for corner in limits.corners]
    return settings, limits, lookups, models[DEVICE]


def full_scale_problem(ratios, settings, limits):
    """Why the sources' nominal sum lies outside the fullscale row, or None."""
    full_scale = settings.full_scale_ma * ratios.total_lsb / settings.levels
    low, high = limits.full_scale_ma
    if not low <= full_scale <= high:
        return f"the sources add up to {full_scale:.4f} mA, outside the fullscale row, {low:g} to {high:g} mA"
    return None


DEVICE_TRIES = 3               # designs of the chosen k whose devices are sized before the sizer gives up
SIZE_STAGES = ("unit cells", "ratios and candidates", "screens", "stacks", "stack weights", "full judgements",
               "judgements with stacks", "devices", "report and plots")


@dataclasses.dataclass
class Ledger:
    """What a sizing spent, stage by stage, and both linearity yields of every design it judged:
    (what, k, share of the draws without a gap, share of every draw, the bar it was held to)."""
    costs: dict = dataclasses.field(default_factory=lambda: {stage: Cost() for stage in SIZE_STAGES})
    yields: list = dataclasses.field(default_factory=list)

    def split(self):
        """The judgements whose two yields fall on either side of their bar."""
        return [row for row in self.yields if splits(row)]


def splits(row):
    """Whether one judgement's two yields fall on either side of its bar."""
    _, _, clean, every, bar = row
    return (clean >= bar) != (every >= bar)


def size(settings, limits, lookups, model, stack_simulator, stack_weigher, progress=print, accept=None, workers=1,
         ledger=None):
    """Every k of the table; returns k -> Checked, or the reason there is no design.

    Each k takes the design of least area whose linearity yield holds with its nominal ratios (see
    search()). A candidate's stacks are simulated once its screen holds, stack_simulator(designs,
    corner indexes) giving for each design a list over those corners of stack -> ratio error; each
    unit cell, device count and corner is simulated once. A candidate that holds a stack past the
    ratio error budget at some corner is passed over. The design that the search finds for a k has
    the weights of its stacks' devices simulated, stack_weigher(designs, corner indexes) giving for
    each design a list over those corners of stack -> factor of its spread, each unit cell, device
    count and corner once; its confidence and yield are then taken with its simulated stacks and
    their weighted spreads. A design whose confidence then falls below lambda at some corner, or
    whose yield misses the plan at a corner of the linearity row, is refused, and its k is searched
    again, until every k has a design that holds or none. The
    behavioural Monte Carlo runs over workers processes.

    accept() sizes the devices of the least k's design; a design whose devices cannot be sized is
    refused and its k searched again, at most DEVICE_TRIES times."""
    ledger = ledger if ledger is not None else Ledger()
    costs = ledger.costs
    criterion = Criterion.of(settings, limits)
    clock = time.process_time()
    trials = unit_trials(lookups, model, settings)
    costs["unit cells"].add(sum(map(len, trials.values())) * len(lookups), time.process_time() - clock)
    pending = list(range(settings.k_table[0], settings.k_table[1] + 1))
    screened, judged = {}, {}
    stacks = {}         # (unit cell geometry, devices) -> corner index -> simulated ratio error
    weights = {}        # (unit cell geometry, devices) -> corner index -> factor of the stack's spread
    failures = [0] * len(limits.corners)    # candidates whose stacks missed the budget at each corner
    refused = set()     # designs whose confidence or yield with simulated stacks misses its bar

    def key(design):
        return design.k, geometry(design.unit), design.ratios.sources

    def counts(design):
        return sorted({source.stack for source in design.ratios.sources if source.stack})

    def known(design):
        return [stacks.get((geometry(design.unit), count), {}) for count in counts(design)]

    def stack_fails(design):
        return any(abs(value) > criterion.subunit_error for by_place in known(design) for value in by_place.values())

    def prepare(designs):
        """Simulate each design's stacks at every corner, the corner that has failed most often
        first: a design that misses the budget there needs no more runs, and one that holds it is
        simulated at the other corners together."""
        for design in designs:
            order = sorted(range(len(limits.corners)), key=lambda place: -failures[place])
            ran = False
            for group in (order[:1], order[1:]):
                if stack_fails(design):
                    break
                places = [place for place in group if any(place not in by_place for by_place in known(design))]
                if not places:
                    continue
                by_corner = stack_simulator([design], places)[0]
                ran = True
                for place, errors in zip(places, by_corner):
                    for count in counts(design):
                        stacks.setdefault((geometry(design.unit), count), {}).setdefault(place, errors[count])
                    if any(abs(errors[count]) > criterion.subunit_error for count in counts(design)):
                        failures[place] += 1
            simulated.append(ran)

    def skip(design):
        return key(design) in refused or stack_fails(design)

    def weigh(design):
        """The factor of each stack's spread at every corner, simulated where not yet known."""
        places = [place for place in range(len(limits.corners))
                  if any(place not in weights.get((geometry(design.unit), count), {}) for count in counts(design))]
        if places:
            for place, factors in zip(places, stack_weigher([design], places)[0]):
                for count in counts(design):
                    if count not in factors:
                        raise DacresError(f"the weight runs at {limits.corners[place].name} give no factor for the "
                                          f"stack of {count}")
                    weights.setdefault((geometry(design.unit), count), {}).setdefault(place, factors[count])
        return [{count: weights[geometry(design.unit), count][place] for count in counts(design)}
                for place in range(len(limits.corners))]

    def note(what, design, found, bar):
        ledger.yields.append((what, design.k, found.linearity_yield, every_draw_yield(found, limits), bar))

    def lookahead(designs):
        wanted = [design for design in designs if key(design) not in screened]
        jobs = [(design, screen_place(design, limits), settings.plan.screen_draws, None, None) for design in wanted]
        for design, found in zip(wanted, behavioural.yields(jobs, costs["screens"])):
            note("screen", design, found, settings.plan.screen_floor)
            screened[key(design)] = found.linearity_yield

    def screen(design):
        lookahead([design])
        return screened[key(design)]

    def full(design):
        if key(design) not in judged:
            places = limits.linearity_corners
            jobs = [(design, place, settings.plan.draws, None, None) for place in places]
            yields = dict(zip(places, behavioural.yields(jobs, costs["full judgements"])))
            for found in yields.values():
                note("full judgement", design, found, settings.plan.required)
            judged[key(design)] = least_yield(yields)[0]
        return judged[key(design)]

    results = {}
    simulated = []
    rounds = []

    def settle(pending):
        while pending:
            rounds.append(len(rounds) + 1)
            round_ = rounds[-1]
            found = {}
            for k in pending:
                found[k] = search(k, settings, criterion, trials, screen=screen, full=full, skip=skip, prepare=prepare,
                                  lookahead=lookahead)
                design = found[k]
                what = ("no design" if isinstance(design, str) else
                        f"u = {design.ratios.u_lsb}, {design.unit.w_um:g}/{design.unit.l_um:g} um, alpha_0 "
                        f"{design.alpha0_lsb(settings.levels):.3f} LSB"
                        + (f", yield {judged[key(design)] * 100:.2f}% with nominal ratios"
                           if key(design) in judged else ""))
                progress(f"size: round {round_}, k = {k}: {what}; so far {len(screened)} designs screened for "
                         f"linearity, {len(judged)} judged in full, {sum(simulated)} simulated for their stacks")
            pending = []
            for k, design in found.items():
                if isinstance(design, str):
                    results[k] = design
                    continue
                problem = full_scale_problem(design.ratios, settings, limits)
                if problem:
                    results[k] = problem
                    continue
                errors = [{count: stacks[geometry(design.unit), count][place] for count in counts(design)}
                          for place in range(len(limits.corners))]
                factors = weigh(design)     # a weight run that fails stops the sizing
                try:
                    checked = check_design(design, errors, criterion, factors)
                except DacresError as error:
                    # the search walks the unit cell down with the stacks' devices taken alike; a
                    # design whose weighted spreads leave less than lambda gives way to the next
                    progress(f"size: the design of k = {k} is refused ({error})")
                    refused.add(key(design))
                    pending.append(k)
                    continue
                yields = judge(checked, settings, limits, criterion, behavioural, costs["judgements with stacks"])
                for place in limits.linearity_corners:
                    note("judgement with stacks", design, yields[place], settings.plan.required)
                if least_yield(yields)[0] < settings.plan.required:
                    refused.add(key(design))
                    pending.append(k)
                else:
                    results[k] = dataclasses.replace(checked, linearity=yields)
            progress(f"size: round {round_}, {len(found) - len(pending)} of {len(found)} k settled, "
                     f"{len(refused)} designs refused for their confidence or yield with simulated stacks or for "
                     f"their devices")

    with Behavioural(settings, limits, criterion, workers) as behavioural:
        clock = time.process_time()
        settle(pending)
        tries = 0
        sizing_s = 0.0
        while accept is not None and chosen_k(results) is not None:
            k = chosen_k(results)
            started = time.process_time()
            try:
                sized, problem = accept(results[k]), None
            except DacresError as error:
                sized, problem = None, error
            spent = time.process_time() - started
            costs["devices"].add(1, spent)
            sizing_s += spent
            if problem is None:
                results[k] = dataclasses.replace(results[k], devices=sized)
                break
            tries += 1
            progress(f"size: k = {k}: the design is refused for its devices ({problem})")
            if tries >= DEVICE_TRIES:
                raise DacresError(f"{tries} designs in a row were refused for their devices, the last with: "
                                  f"{problem}")
            refused.add(key(results.pop(k).design))
            settle([k])
        costs["ratios and candidates"].add(len(rounds), time.process_time() - clock - sizing_s - behavioural.inline_s)
    return dict(sorted(results.items())), criterion


def chosen_k(results):
    """The least k that has a design."""
    held = [k for k, result in results.items() if isinstance(result, Checked)]
    return min(held) if held else None


def cost_rows(costs):
    rows = [{"stage": stage, "runs": cost.runs, "CPU (s)": f"{cost.cpu_s:.1f}"} for stage, cost in costs.items()]
    rows.append({"stage": "total", "runs": sum(cost.runs for cost in costs.values()),
                 "CPU (s)": f"{sum(cost.cpu_s for cost in costs.values()):.1f}"})
    return rows


def yield_rows(ledger):
    """Per kind of judgement: how many, the greatest difference between the two yields, and how many
    fell on either side of their bar."""
    rows = {}
    for judgement in ledger.yields:
        what, _, clean, every, _ = judgement
        row = rows.setdefault(what, {"judgement": what, "designs": 0, "greatest difference (points)": 0.0,
                                     "on either side of the bar": 0})
        row["designs"] += 1
        row["greatest difference (points)"] = max(row["greatest difference (points)"], abs(clean - every) * 100)
        row["on either side of the bar"] += splits(judgement)
    return [dict(row, **{"greatest difference (points)": f"{row['greatest difference (points)']:.2f}"})
            for row in rows.values()]


def yield_report(ledger):
    """Both linearity yields of every design the search judged, and those on either side of their bar."""
    lines = ["Linearity yield over the draws without a gap, which the sizer holds, against the share of every draw, "
             "which the linearity row counts\n"]
    rows = yield_rows(ledger)
    lines.append(text_table(rows) if rows else "no design was judged\n")
    for what, k, clean, every, bar in ledger.split():
        lines.append(f"  k = {k}, {what}: {clean * 100:.2f}% without gaps, {every * 100:.2f}% of every draw, "
                     f"bar {bar * 100:.2f}%\n")
    return "".join(lines)


STATE = "sized.pickle"         # the chosen design for the checks, beside the design file


def write_state(state, path):
    partial = path.with_name(path.name + ".partial")
    try:
        with open(partial, "wb") as output:
            pickle.dump(state, output)
        partial.replace(path)
    except OSError as error:
        raise DacresError(f"{path}: cannot write the chosen design for the checks ({error})") from None


def load_state(path):
    path = Path(path)
    try:
        with open(path, "rb") as source:
            state = pickle.load(source)
    except FileNotFoundError:
        raise DacresError(f"{path}: no such file (make size writes it)") from None
    except (OSError, pickle.UnpicklingError, EOFError, AttributeError, ImportError, TypeError) as error:
        raise DacresError(f"{path}: cannot read the chosen design ({error}); make size writes it again") from None
    if not isinstance(state, dict) or set(state) != {"checked", "settings", "limits"} \
            or not isinstance(state["checked"], Checked) or state["checked"].devices is None:
        raise DacresError(f"{path}: does not hold a sized design; make size writes it again")
    return state


def main(args):
    ledger = Ledger()
    settings, limits, lookups, model = load_inputs(args)
    out = Path(args.out)
    try:
        if (out / "runs").exists():
            shutil.rmtree(out / "runs")
        for name in ("dac10.json", STATE):
            (out / name).unlink(missing_ok=True)
    except OSError as error:
        raise DacresError(f"{out}: cannot clear the last design and its runs ({error})") from None

    def simulate(designs, places):
        return stack_errors(designs, [limits.corners[place] for place in places], settings, out / "runs" / "stacks",
                            args.jobs, cost=ledger.costs["stacks"])

    weighed = {}        # (unit cell geometry, corner index) -> stack -> StackDevice list
    squares = model.coefficients.squares()

    def weigh(designs, places):
        found = stack_weights(designs, [limits.corners[place] for place in places], settings,
                              out / "runs" / "weights", args.jobs, cost=ledger.costs["stack weights"])
        result = []
        for design, by_corner in zip(designs, found):
            for place, devices_ in zip(places, by_corner):
                weighed.setdefault((geometry(design.unit), place), {}).update(devices_)
            result.append([stack_factors(devices_, design.unit, squares, f"weight runs at {limits.corners[place].name}")
                           for place, devices_ in zip(places, by_corner)])
        return result

    def progress(line):
        print(line, file=sys.stderr, flush=True)

    def accept(checked):
        progress(f"size: cascode, switch and bias of the k = {checked.design.k} design")
        return devices.size_devices(lookups, limits.corners, checked.design, checked.errors, settings.devices,
                                    limits.rows, model, progress=progress)

    results, criterion = size(settings, limits, lookups, model, simulate, weigh, progress, accept,
                              workers=args.jobs or usable_cores(), ledger=ledger)
    clock = time.process_time()
    k = chosen_k(results)
    rows = [k_row(count, result, settings, limits, k) for count, result in results.items()]
    plan = settings.plan
    lines = [f"Designs for k = {settings.k_table[0]} to {settings.k_table[1]} under the {settings.criterion} "
             f"criterion, lambda = {settings.confidence:g}, least linearity yield {plan.required * 100:g}% over "
             f"{plan.draws} draws\n", text_table(rows), "\n", yield_report(ledger)]
    if k is None:
        sys.stdout.write("".join(lines))
        raise DacresError(f"no k from {settings.k_table[0]} to {settings.k_table[1]} has a design that holds the "
                          f"confidence and the linearity yield of {plan.required * 100:g}%")
    chosen = results[k]
    lines += ["\n", linearity_report(chosen, settings, limits)]

    inputs = {"settings": str(args.settings), "limits": str(args.limits),
              "table": str(Path(args.tables) / f"{DEVICE}.npz"), "mismatch": str(args.mismatch)}
    unit = chosen.design.unit
    caption = (f"Sources of the k = {k} design, unit cell {unit.w_um:g}/{unit.l_um:g} um at "
               f"{unit.current_a * 1e6:g} uA")
    sized = chosen.devices
    record = design_record(chosen, settings, limits, criterion, inputs, sized)
    table = design_rows(record)
    tables = {
        "designs.rst": rst_table(rows, "Designs over k"),
        "sources.rst": rst_table(table, caption),
        "devices.rst": rst_table(devices.device_rows(record), "Devices of the core"),
        "predictions.rst": rst_table(devices.prediction_rows(record), "Predictions per corner at full scale"),
        "noise.rst": rst_table(devices.noise_rows(record), "Output noise at 1 MHz by part, pA/rtHz"),
        "bias.rst": rst_table(devices.option_rows(sized), "Bias options that hold the noise budget"),
        "bodies.rst": rst_table(devices.body_rows(sized), "Body connections of the switch"),
        "linearity.rst": rst_table(linearity_rows(chosen, limits), "Linearity after self-measurement and "
                                   "pre-correction, over draws without a gap"),
    }
    names = [corner.name for corner in limits.corners]
    stack_rows = weight_rows([weighed[geometry(unit), place] for place in range(len(names))], names, squares, unit)
    if stack_rows:
        tables["stacks.rst"] = rst_table(stack_rows, "Spread factors of the stacks over sigma_u / sqrt(n)")
    lines += [f"\n{caption}\n", text_table(table),
              "\nDevices of the core\n", text_table(devices.device_rows(record)),
              "\nCascodes tried, shortest first\n", text_table(devices.trial_rows(sized)),
              "\nBody connections of the switch\n", text_table(devices.body_rows(sized)),
              "\nBias options that hold the noise budget\n", text_table(devices.option_rows(sized)),
              "\nPredictions per corner at full scale\n", text_table(devices.prediction_rows(record)),
              "\nOutput noise at 1 MHz by part, pA/rtHz\n", text_table(devices.noise_rows(record))]
    if stack_rows:
        lines += ["\nSpread factors of the stacks over sigma_u / sqrt(n), from their devices' weights\n",
                  text_table(stack_rows)]

    write_design(record, out / "dac10.json")
    write_state({"checked": chosen, "settings": settings, "limits": limits}, out / STATE)
    from .plots import confidence_plot, devices_plot, linearity_plot, transfer_plot
    confidence_plot(record, settings.confidence, Path(args.plots) / "sizer_confidence.png")
    linearity_plot({limits.corners[place].name: found for place, found in sorted(chosen.linearity.items())},
                   limits.inl_max_lsb, limits.dnl_max_lsb,
                   f"k = {k}: {settings.plan.draws} draws at each corner, seed {settings.plan.seed}",
                   Path(args.plots) / "sizer_linearity.png")
    place = least_yield(chosen.linearity)[1]
    before, after = transfer_example(chosen, place, settings)
    transfer_plot(codes(settings.bits), before, after,
                  f"k = {k}, one draw at {limits.corners[place].name} (seed {settings.plan.seed})",
                  Path(args.plots) / "sizer_transfer.png")
    devices_plot(record, limits.rows.noise_pa, settings.devices.noise_share, limits.rows.rout_mohm,
                 settings.devices.rout_mohm, Path(args.plots) / "sizer_devices.png")
    ledger.costs["report and plots"].add(0, time.process_time() - clock)
    costs = cost_rows(ledger.costs)
    tables["cost.rst"] = rst_table(costs, "Cost of the sizing")
    lines += ["\nCost of the sizing: runs (unit cells: trials at every corner; search rounds; designs sized) and "
              "processor seconds, ngspice and the worker processes included\n", text_table(costs)]
    write_report(out, lines, tables)
    sys.stdout.write(f"\nDesign written to {out / 'dac10.json'}\n")


# CHECKS OF THE CHOSEN DESIGN
# The kit's Monte Carlo of the spread and of the reference, and the unit cell in ngspice at every
# corner, against the sizer's predictions. They run once on the design that make size chose, from
# the state it leaves beside the design file.

CHECK_STAGES = ("kit Monte Carlo of the spread", "kit Monte Carlo of two stacks", "unit cell at every corner",
                "kit Monte Carlo of the reference", "report")
CHECKED = "checks.txt"          # written only when every check passes


def checks_main(args):
    state = load_state(args.state)
    checked, settings, limits = state["checked"], state["settings"], state["limits"]
    out = Path(args.out)
    try:
        (out / CHECKED).unlink(missing_ok=True)
        if (out / "checks").exists():
            shutil.rmtree(out / "checks")
    except OSError as error:
        raise DacresError(f"{out}: cannot clear the last checks ({error})") from None
    runs = out / "checks" / "runs"
    costs = {name: Cost() for name in CHECK_STAGES}

    spreads = spread_check(checked, limits.corners, settings, runs / "spread", args.jobs,
                           cost=costs["kit Monte Carlo of the spread"])
    weighted = stack_check(checked, limits.corners, settings, runs / "stacks", args.jobs,
                           cost=costs["kit Monte Carlo of two stacks"])
    comparisons = device_checks(limits.corners, checked.design, checked.devices, runs, args.jobs, costs)

    clock = time.process_time()
    first = limits.corners[0]
    lines = [spread_report(spreads), "\n", stack_check_report(weighted, checked, limits.corners),
             f"\nSecond checks: one unit cell in ngspice at every corner, and a kit Monte Carlo of "
             f"{devices.REFERENCE_INSTANCES} references at {first.name}, each with one unit cell and one unit cell "
             f"drawn without mismatch\n",
             devices.check_report(comparisons)]
    costs["report"].add(0, time.process_time() - clock)
    rows = cost_rows(costs)
    lines += ["\nCost of the checks: ngspice runs and processor seconds\n", text_table(rows)]
    write_report(out / "checks", lines, {"cost.rst": rst_table(rows, "Cost of the checks of the chosen design")})

    failed_spreads = [row for row in spreads if not row.passed]
    failed_stacks = [row for row in weighted if not row.passed]
    failed = [row for row in comparisons if not row.passed]
    problems = []
    if failed_spreads:
        problems.append(f"the predicted spread of {len(failed_spreads)} kind(s) of source misses the kit's Monte Carlo "
                        f"by more than {SPREAD_TOLERANCE * 100:g}% (worst "
                        f"{max(abs(row.error) for row in failed_spreads) * 100:.1f}%)")
    if failed_stacks:
        problems.append(f"the spread of {len(failed_stacks)} stack(s) from their devices' weights misses the kit's "
                        f"Monte Carlo by more than {STACK_CHECK_TOLERANCE * 100:g}% (worst "
                        f"{max(abs(row.error) for row in failed_stacks) * 100:.1f}%)")
    if failed:
        problems.append(f"{len(failed)} second check(s) of the cascode, switch and bias predictions fail: "
                        f"{'; '.join(row.what for row in failed)}")
    if problems:
        raise DacresError("; ".join(problems) + f"; the design is not to be committed ({out / 'checks' / 'report.txt'})")
    try:
        (out / CHECKED).write_text("".join(lines))
    except OSError as error:
        raise DacresError(f"{out / CHECKED}: cannot write ({error})") from None
    sys.stdout.write(f"\nEvery check of the chosen design passes: {out / CHECKED}\n")
