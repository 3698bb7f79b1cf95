import dataclasses
import math
import re
from pathlib import Path

from . import DacresError, read_toml
from .spice import KIT, kit_problem, pdk_root

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("wcs", "bcs")
KEYS = ("name", "process", "vdd", "temp", "res", "cap")


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None    # typical when None
    cap: str | None = None

    def model_lines(self):
        return [
            f".lib cornerMOShv.lib mos_{self.process}",
            f".lib cornerRES.lib res_{self.res or 'typ'}",
            f".lib cornerCAP.lib cap_{self.cap or 'typ'}",
            f".temp {self.temp:g}",
        ]


def load_corners(path):
    """Read the kit and the [[corner]] tables of a limits file."""
    path = Path(path)
    data = read_toml(path, "limits file")

    # kit
    kit = data.get("kit")
    if kit is None:
        raise DacresError(f"{path}: no kit given")
    if kit != KIT:
        raise DacresError(f"{path}: kit {kit!r} is not installed here, only {KIT} under {pdk_root()}")
    problem = kit_problem()
    if problem:
        raise DacresError(f"{path}: kit {KIT} is not installed here, {problem}")

    # corners
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise DacresError(f"{path}: no [[corner]] tables")
    corners = [_corner(table, path, index) for index, table in enumerate(tables, start=1)]
    names = [corner.name for corner in corners]
    for name in names:
        if names.count(name) > 1:
            raise DacresError(f"{path}: corner {name} is given twice")
    return corners


def _corner(table, path, index):
    where = f"{path}: corner {index}"
    if not isinstance(table, dict):
        raise DacresError(f"{where} is not a table")
    for key in KEYS[:4]:
        if key not in table:
            raise DacresError(f"{where} has no {key}")
    unknown = sorted(set(table) - set(KEYS))
    if unknown:
        raise DacresError(f"{where} has unknown keys {', '.join(unknown)} (known: {', '.join(KEYS)})")

    name = table["name"]
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
        raise DacresError(f"{where}: name must be letters, digits and underscores, not {name!r}")
    where = f"{path}: corner {name}"

    process = table["process"]
    if process not in PROCESSES:
        raise DacresError(f"{where}: process {process!r} is not one of {' '.join(PROCESSES)}")
    for key in ("res", "cap"):
        if key in table and table[key] not in SPREADS:
            raise DacresError(f"{where}: {key} {table[key]!r} is not one of {' '.join(SPREADS)} (leave it out for typical)")

    vdd = _number(table["vdd"], where, "vdd")
    if vdd <= 0:
        raise DacresError(f"{where}: vdd must be positive, not {vdd:g}")
    temp = _number(table["temp"], where, "temp")
    if temp <= -273.15:
        raise DacresError(f"{where}: temp {temp:g} is below absolute zero")

    return Corner(name=name, process=process, vdd=vdd, temp=temp, res=table.get("res"), cap=table.get("cap"))


def _number(value, where, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DacresError(f"{where}: {key} must be a number, not {value!r}")
    return float(value)
