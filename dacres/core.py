import dataclasses
import math
from pathlib import Path

from . import DacresError, read_json
from .design import FINGER_W_MIN_UM, GRID_UM, PMOS_L_MIN_UM, Cells, Device

BODIES = ("vdd", "source")
KINDS = ("cells", "stack")


@dataclasses.dataclass(frozen=True)
class Source:
    index: int
    kind: str                  # cells: unit cells in parallel; stack: source devices in series
    cells: int
    stack: int
    current_ua: float          # design current, with the stack's ratio error at tt
    switch_pairs: int          # switch pairs in parallel
    sigma_pred_pct: dict       # corner: predicted sigma(I)/I with the reference's share
    ratio_error_pct: dict      # corner: a stack's error against 1/stack

    def predicted_ua(self, core, corner):
        """The sizer's current for this source at a corner: its share of the predicted full scale."""
        return core.scale(corner) * self.nominal_ua(core) * (1 + self.ratio_error_pct.get(corner, 0.0) / 100)

    def nominal_ua(self, core):
        return core.unit_current_ua * (self.cells if self.kind == "cells" else 1 / self.stack)


@dataclasses.dataclass(frozen=True)
class Core:
    path: Path
    k: int
    bits: int
    unit_current_ua: float
    source: Device             # the unit cell's common-source device, also every stack device
    cascode: Device
    switch: Device             # one device of one switch pair
    switch_body: str
    reference_cells: int
    iref_ua: float
    shift: Device
    sources: tuple
    predictions: dict          # corner: the sizer's predictions
    comparator: dict           # noise_lsb, search_votes, gap_votes, gap_needed
    v_out: float

    @property
    def corners(self):
        return tuple(self.predictions)

    def scale(self, corner):
        """Predicted full scale at a corner over the design's nominal sum, ratio errors included."""
        total = sum(source.nominal_ua(self) * (1 + source.ratio_error_pct.get(corner, 0.0) / 100)
                    for source in self.sources)
        return self.prediction(corner)["full_scale_ma"] * 1e3 / total

    def prediction(self, corner):
        if corner not in self.predictions:
            raise DacresError(f"{self.path}: no predictions at corner {corner!r}; it has {', '.join(self.predictions)}")
        return self.predictions[corner]

    def cells(self):
        """The unit cell and the switch pair as the cell benches take them."""
        tt = self.prediction("tt") if "tt" in self.predictions else next(iter(self.predictions.values()))
        return Cells(
            unit_current_ua=self.unit_current_ua,
            source=self.source,
            cascode=self.cascode,
            switch=self.switch,
            switch_current_ua=max(source.current_ua / source.switch_pairs for source in self.sources),
            v_out=self.v_out,
            vc_below_vdd=tt["vdd_v"] - tt["vc_v"],
        )


# READING

def load_core(path):
    """The sized core of a design file that dacres size wrote, checked for what the views and benches need."""
    path = Path(path)
    data = read_json(path, "design file", "make size")
    where = _Where(path)

    k = where.whole(data, "k", low=2)
    unit = where.table(data, "unit")
    switch = where.table(data, "switch")
    bias = where.table(data, "bias")
    cascode = where.table(data, "cascode")
    if bias.get("filter") is not None:
        raise DacresError(f"{path}: bias.filter is set, and the views do not draw a VB filter yet")
    body = switch.get("body")
    if body not in BODIES:
        raise DacresError(f"{path}: switch.body must be one of {', '.join(BODIES)}, not {body!r}")
    pairs = switch.get("fingers")
    if not isinstance(pairs, list) or len(pairs) != k:
        raise DacresError(f"{path}: switch.fingers must list one count for each of the {k} sources")

    finger_w = where.number(switch, "switch.finger_w_um")
    source = where.device(unit, "unit")
    predictions = where.table(data, "predictions")
    if not predictions:
        raise DacresError(f"{path}: predictions holds no corner")
    for corner, prediction in predictions.items():
        for key in ("vdd_v", "vb_v", "vc_v", "source_vsd_v", "full_scale_ma"):
            where.number(prediction, f"predictions.{corner}.{key}")
        voltages = prediction.get("switch_source_v")
        if not isinstance(voltages, list) or len(voltages) != k:
            raise DacresError(f"{path}: predictions.{corner}.switch_source_v must hold {k} voltages")
        for index, value in enumerate(voltages):
            where.number({"v": value}, f"predictions.{corner}.switch_source_v[{index}]", key="v")

    listed = data.get("sources")
    if not isinstance(listed, list) or len(listed) != k:
        raise DacresError(f"{path}: sources must list the {k} sources")
    sources = []
    for index, entry in enumerate(listed):
        name = f"sources[{index}]"
        if not isinstance(entry, dict) or entry.get("index") != index:
            raise DacresError(f"{path}: {name} is not source {index}")
        kind = entry.get("kind")
        if kind not in KINDS:
            raise DacresError(f"{path}: {name}.kind must be one of {', '.join(KINDS)}, not {kind!r}")
        cells = where.whole(entry, "cells", low=0, name=f"{name}.cells")
        stack = where.whole(entry, "stack", low=0, name=f"{name}.stack")
        if (kind == "cells") != (cells >= 1 and stack == 0) or (kind == "stack") != (stack >= 2 and cells == 0):
            raise DacresError(f"{path}: {name} is of kind {kind} with {cells} cells and a stack of {stack}")
        sigma = where.table(entry, "sigma_pred_pct", name=f"{name}.sigma_pred_pct")
        for corner in predictions:
            where.number(sigma, f"{name}.sigma_pred_pct.{corner}", key=corner)
        errors = entry.get("ratio_error_pct") or {}
        if kind == "stack":
            for corner in predictions:
                where.number(errors, f"{name}.ratio_error_pct.{corner}", key=corner, positive=False)
        sources.append(Source(
            index=index, kind=kind, cells=cells, stack=stack,
            current_ua=where.number(entry, f"{name}.current_ua", key="current_ua"),
            switch_pairs=where.whole({"n": pairs[index]}, "n", low=1, name=f"switch.fingers[{index}]"),
            sigma_pred_pct={corner: float(sigma[corner]) for corner in predictions},
            ratio_error_pct={corner: float(value) for corner, value in errors.items()},
        ))

    comparator = where.table(where.table(data, "linearity"), "comparator", name="linearity.comparator")
    noise = where.number(comparator, "linearity.comparator.noise_lsb", key="noise_lsb", positive=False)
    votes = {key: where.whole(comparator, key, low=1, name=f"linearity.comparator.{key}")
             for key in ("search_votes", "gap_votes", "gap_needed")}

    return Core(
        path=path,
        k=k,
        bits=where.whole(data, "bits", low=2),
        unit_current_ua=where.number(unit, "unit.current_ua", key="current_ua"),
        source=source,
        cascode=where.device(cascode, "cascode"),
        switch=_checked(Device(finger_w, where.number(switch, "switch.l_um", key="l_um"), 1), path, "switch"),
        switch_body=body,
        reference_cells=where.whole(bias, "reference_cells", low=1, name="bias.reference_cells"),
        iref_ua=where.number(bias, "bias.iref_ua", key="iref_ua"),
        shift=where.device(where.table(bias, "shift", name="bias.shift"), "bias.shift"),
        sources=tuple(sources),
        predictions=predictions,
        comparator={"noise_lsb": noise, **votes},
        v_out=_v_out(path, data),
    )


def _v_out(path, data):
    """V_OUT of the sizer's settings, which the design file names as its input."""
    settings = (data.get("inputs") or {}).get("settings")
    if not isinstance(settings, str):
        raise DacresError(f"{path}: inputs.settings does not name the sizer's settings")
    # design/dac10.json names design/dac10.yaml from the project's root; a design file in
    # build/design/ names the settings of the folder that the sizer ran in
    import yaml        # here, so that the mc bench's post script, run for every sample, loads it only now
    settings_path = Path(settings)
    if not settings_path.is_absolute() and (path.parent.parent / settings).exists():
        settings_path = path.parent.parent / settings
    try:
        record = yaml.safe_load(settings_path.read_text())
    except FileNotFoundError:
        raise DacresError(f"{path}: its settings {settings} are not found") from None
    except (OSError, yaml.YAMLError) as error:
        raise DacresError(f"{settings_path}: cannot read the sizer's settings ({error})") from None
    value = record.get("v_out") if isinstance(record, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DacresError(f"{settings_path}: v_out must be a positive number, not {value!r}")
    return float(value)


def _checked(device, path, name):
    if device.l_um < PMOS_L_MIN_UM:
        raise DacresError(f"{path}: {name} length {device.l_um:g} um is below the kit's minimum of {PMOS_L_MIN_UM} um")
    if device.finger_w_um < FINGER_W_MIN_UM:
        raise DacresError(f"{path}: {name} has fingers of {device.finger_w_um:g} um, below {FINGER_W_MIN_UM} um")
    for value, what in ((device.l_um, "length"), (device.finger_w_um, "finger width")):
        if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
            raise DacresError(f"{path}: {name} {what} {value:g} um is off the {GRID_UM} um grid")
    return device


class _Where:
    def __init__(self, path):
        self.path = path

    def table(self, data, key, name=None):
        value = data.get(key) if isinstance(data, dict) else None
        if not isinstance(value, dict):
            raise DacresError(f"{self.path}: {name or key} is missing or not a table")
        return value

    def number(self, data, name, key=None, positive=True):
        key = key or name.rsplit(".", 1)[-1]
        value = data.get(key) if isinstance(data, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or (positive and value <= 0):
            raise DacresError(f"{self.path}: {name} must be a {'positive ' if positive else ''}number, not {value!r}")
        return float(value)

    def whole(self, data, key, low, name=None):
        value = data.get(key) if isinstance(data, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or value < low:
            raise DacresError(f"{self.path}: {name or key} must be a whole number of at least {low}, not {value!r}")
        return value

    def device(self, data, name):
        fingers = self.whole(data, "fingers", low=1, name=f"{name}.fingers")
        device = Device(self.number(data, f"{name}.w_um", key="w_um"), self.number(data, f"{name}.l_um", key="l_um"),
                        fingers)
        return _checked(device, self.path, name)
