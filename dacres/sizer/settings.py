import dataclasses
import math
from pathlib import Path

import numpy
import yaml

from .. import DacresError, read_text, read_toml
from ..corners import load_corners
from ..design import GRID_UM
from ..devices import BODIES, DeviceSettings, RowLimits
from ..gmid import Lookup, load_table
from ..mismatch import load_mismatch
from ..selfcal import Comparator, Plan, gap_rule

DEVICE = "sg13_hv_pmos"
CRITERIA = ("binding", "thesis")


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


# INPUTS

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
