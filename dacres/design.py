import dataclasses
import math
from pathlib import Path

from . import DacresError, read_toml


@dataclasses.dataclass(frozen=True)
class Device:
    w_um: float
    l_um: float
    fingers: int

    @property
    def finger_w_um(self):
        return self.w_um / self.fingers


@dataclasses.dataclass(frozen=True)
class Cells:
    unit_current_ua: float
    source: Device
    cascode: Device
    switch: Device
    switch_current_ua: float
    v_out: float
    vc_below_vdd: float


# kit limits of sg13_hv_pmos and the drawing grid
PMOS_L_MIN_UM = 0.4
FINGER_W_MIN_UM = 0.3
GRID_UM = 0.005


def load_cells(path):
    path = Path(path)
    data = read_toml(path, "design file")
    return Cells(
        unit_current_ua=_number(data, path, "unit", "current_ua"),
        source=_device(data, path, "unit", "source"),
        cascode=_device(data, path, "unit", "cascode"),
        switch=_device(data, path, "switch"),
        switch_current_ua=_number(data, path, "switch", "largest_source_ua"),
        v_out=_number(data, path, "bench", "v_out"),
        vc_below_vdd=_number(data, path, "bench", "vc_below_vdd"),
    )


def _device(data, path, *keys):
    name = ".".join(keys)
    device = Device(
        w_um=_number(data, path, *keys, "w_um"),
        l_um=_number(data, path, *keys, "l_um"),
        fingers=int(_number(data, path, *keys, "fingers")),
    )
    if device.fingers < 1 or device.fingers != _number(data, path, *keys, "fingers"):
        raise DacresError(f"{path}: {name}.fingers must be a whole number of at least 1")
    if device.l_um < PMOS_L_MIN_UM:
        raise DacresError(f"{path}: {name}.l_um = {device.l_um} is below the kit's minimum of {PMOS_L_MIN_UM} um")
    if device.finger_w_um < FINGER_W_MIN_UM:
        raise DacresError(f"{path}: {name} has fingers of {device.finger_w_um:.3f} um, below {FINGER_W_MIN_UM} um")
    for value, what in ((device.l_um, "l_um"), (device.finger_w_um, "w_um / fingers")):
        if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
            raise DacresError(f"{path}: {name} {what} = {value:g} um is off the {GRID_UM} um grid")
    return device


def _number(data, path, *keys):
    value = data
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise DacresError(f"{path}: missing {'.'.join(keys[:depth + 1])}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DacresError(f"{path}: {'.'.join(keys)} must be a positive number, not {value!r}")
    return float(value)
