import dataclasses
import math
import os
import re
import sys
import zipfile
from pathlib import Path

import numpy

from . import DacresError
from .spice import KIT, Run, deck_template, run_all

BOLTZMANN_OVER_Q = 8.617333262e-5   # V/K

# op variables of the kit's PSP instance, in the column order of the sweep file
OP_QUANTITIES = ("ide", "gm", "gds", "gmb", "vth", "vdss", "cgg")

# table quantities on the whole grid, with their units
QUANTITIES = {
    "id_w": "A/um",
    "gm_id": "1/V",
    "gds_id": "1/V",
    "gmb_gm": "1",
    "vth": "V",
    "vdsat": "V",
    "cgg_w": "F/um",
}
NOISE_QUANTITIES = {
    "noise_thermal_w": "A^2/Hz/um",
    "noise_flicker_w": "A^2/Hz/um",
}
GRID_KEYS = ("w_um", "l_um", "vsb", "vds", "vgs")

SWEEP_FILE = "sweep.dat"
NOISE_FILE = "noise.txt"
PLOT_VDS = 1.0


# GRIDS

@dataclasses.dataclass(frozen=True)
class Grid:
    device: str
    sign: int                     # +1 NMOS, -1 PMOS; the table holds magnitudes
    l_um: tuple[float, ...]
    w_um: tuple[float, ...] = (0.5, 5.0)       # finger widths, each a table of its own
    vgs_step: float = 0.025
    vgs_stop: float = 3.3
    vds: tuple[float, ...] = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9,
                              1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.3, 2.6, 3.0, 3.3)
    vsb: tuple[float, ...] = (0.0, 0.25, 0.5, 0.75, 1.0)
    noise_vds: float = 1.0
    noise_frequency: float = 1e6

    @property
    def vgs(self):
        count = round(self.vgs_stop / self.vgs_step) + 1
        return numpy.round(numpy.arange(count) * self.vgs_step, 9)

    @property
    def instance(self):
        return f"n.xdut.n{self.device}"


# The kit's models hold from L = 0.45 um (NMOS) and 0.4 um (PMOS) to 10 um. The current per
# width of a finger changes by up to 45% between 0.5 um and 5 um, and not steadily, so every
# finger width is swept in full and none is interpolated.
GRIDS = {
    "sg13_hv_nmos": Grid("sg13_hv_nmos", +1, (0.45, 0.55, 0.7, 0.85, 1.0, 1.3, 1.7, 2.2, 3.0, 4.0, 5.5, 7.5, 10.0)),
    "sg13_hv_pmos": Grid("sg13_hv_pmos", -1, (0.4, 0.5, 0.62, 0.78, 1.0, 1.3, 1.7, 2.2, 3.0, 4.0, 5.5, 7.5, 10.0)),
}


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# DECKS

def sweep_run(grid, corner, w_um, l_um, folder):
    deck = deck_template("gmid_sweep.sp.j2").render(
        device=grid.device,
        instance=grid.instance,
        corner=corner,
        l_um=l_um,
        w_um=w_um,
        sign=grid.sign,
        quantities=OP_QUANTITIES,
        vsb_grid=grid.vsb,
        vds_grid=grid.vds,
        vgs_stop=grid.vgs_stop,
        vgs_step=grid.vgs_step,
        noise_vds=grid.noise_vds,
        noise_vgs=grid.vgs,
        noise_frequency=grid.noise_frequency,
        sweep_file=SWEEP_FILE,
        noise_file=NOISE_FILE,
    )
    return Run(name=f"{grid.device} {corner.name} W={w_um:g}u L={l_um:g}u", folder=Path(folder), deck=deck,
               figures=("sweep_done",))


# READING THE RUNS

def read_sweep(path, grid):
    """Read the op variables of one run's DC grid, shaped (VSB, VDS, VGS)."""
    path = Path(path)
    vgs = grid.vgs
    rows = len(grid.vsb) * len(grid.vds) * len(vgs)
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except FileNotFoundError:
        raise DacresError(f"{path}: no sweep output") from None
    except (OSError, ValueError) as error:
        raise DacresError(f"{path}: unreadable sweep output ({error})") from None
    if data.shape != (rows, 1 + len(OP_QUANTITIES)):
        raise DacresError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected "
                          f"{rows} rows of {1 + len(OP_QUANTITIES)}; a sweep stopped short or a point did not converge")
    if not numpy.all(numpy.isfinite(data)):
        raise DacresError(f"{path}: the sweep holds values that are not finite")

    shape = (len(grid.vsb), len(grid.vds), len(vgs))
    swept = grid.sign * data[:, 0].reshape(shape)
    if not numpy.allclose(swept, vgs, rtol=0, atol=1e-6):
        raise DacresError(f"{path}: the gate voltages of the sweep are not the grid's {vgs[0]:g} to {vgs[-1]:g} V "
                          f"in {grid.vgs_step:g} V steps")
    return {name: data[:, column + 1].reshape(shape) for column, name in enumerate(OP_QUANTITIES)}


NOISE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_noise(path, grid):
    """Read the noise points of one run: total and flicker power densities in A^2/Hz."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise DacresError(f"{path}: no noise output") from None
    except OSError as error:
        raise DacresError(f"{path}: unreadable noise output ({error})") from None

    points = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = NOISE_LINE.match(line)
        if line.startswith("noise_point"):
            words = line.split()
            if len(words) != 2 or words[1] != str(len(points)):
                raise DacresError(f"{path}:{number}: expected noise_point {len(points)}, found {line.strip()!r}")
            points.append({"total": None, "flicker": [], "frequency": None})
            continue
        if not points or not match:
            raise DacresError(f"{path}:{number}: unparsed line {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise DacresError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise DacresError(f"{path}:{number}: {name} is not finite")
        point = points[-1]
        if name == "onoise_spectrum":
            point["total"] = value
        elif name == "frequency":
            point["frequency"] = value
        elif name.endswith("_flicker"):
            point["flicker"].append(value)

    count = len(grid.vgs)
    if len(points) != count:
        raise DacresError(f"{path}: {len(points)} noise points, expected {count}")
    total = numpy.empty(count)
    flicker = numpy.empty(count)
    for index, point in enumerate(points):
        where = f"{path}: noise point {index}"
        if point["frequency"] is None or not math.isclose(point["frequency"], grid.noise_frequency, rel_tol=1e-6):
            raise DacresError(f"{where} is not at {grid.noise_frequency:g} Hz")
        if point["total"] is None:
            raise DacresError(f"{where} has no onoise_spectrum")
        if not point["flicker"]:
            raise DacresError(f"{where} has no flicker contribution")
        total[index] = point["total"] ** 2
        flicker[index] = sum(value ** 2 for value in point["flicker"])
    return total, flicker


def table_quantities(raw, width_um, where):
    """Turn one run's op variables into the table's quantities, refusing bad points.

    ID is the drain terminal current (PSP's ide), and gm, gds and gmb are its derivatives, so
    gm/ID can fall below zero at VGS = 0 where gate-induced drain leakage takes over. Only the
    branch from the greatest gm/ID towards strong inversion is used, and it must be clean.
    """
    bad = numpy.argwhere(~(raw["ide"] > 0))
    if len(bad):
        raise DacresError(f"{where}: the drain current is not positive at grid index (VSB, VDS, VGS) {tuple(bad[0])}")
    with numpy.errstate(divide="ignore", invalid="ignore"):
        values = {
            "id_w": raw["ide"] / width_um,
            "gm_id": raw["gm"] / raw["ide"],
            "gds_id": raw["gds"] / raw["ide"],
            "gmb_gm": raw["gmb"] / raw["gm"],
            "vth": numpy.abs(raw["vth"]),
            "vdsat": numpy.abs(raw["vdss"]),
            "cgg_w": raw["cgg"] / width_um,
        }
    for name, array in values.items():
        bad = numpy.argwhere(~numpy.isfinite(array))
        if len(bad):
            raise DacresError(f"{where}: {name} is not finite at grid index (VSB, VDS, VGS) {tuple(bad[0])}")
    problem = branch_problem(values)
    if problem:
        raise DacresError(f"{where}: {problem}")
    return values


def branch_problem(values):
    """Say where a VGS sweep is unusable from its greatest gm/ID on, or return None.

    From there to the top of the VGS grid gm/ID must fall steadily to a positive value and gds
    must be positive, because the lookup inverts gm/ID and interpolates gds in its logarithm.
    """
    gm_id, gds_id = values["gm_id"], values["gds_id"]
    for index in numpy.ndindex(gm_id.shape[:-1]):
        curve = gm_id[index]
        start = int(numpy.argmax(curve))
        branch = curve[start:]
        if branch[-1] <= 0 or numpy.any(numpy.diff(branch) >= 0):
            return (f"gm/ID does not fall steadily to a positive value from its greatest, {curve[start]:.4g} /V, "
                    f"at grid index {index + (start,)}")
        if numpy.any(gds_id[index][start:] <= 0):
            return f"gds is not positive above the greatest gm/ID at grid index {index + (start,)}"
    return None


def noise_quantities(total, flicker, width_um, where):
    # The densities are printed with 7 digits, so a white part within 1e-5 of the total is
    # lost in rounding and the point is refused rather than set to zero.
    thermal = total - flicker
    if numpy.any(thermal <= 1e-5 * total):
        index = int(numpy.argmax(thermal <= 1e-5 * total))
        raise DacresError(f"{where}: at noise point {index} the white part is lost in the flicker part")
    return {
        "noise_thermal_w": thermal / width_um,
        "noise_flicker_w": flicker / width_um,
    }


# TABLE FILES

@dataclasses.dataclass
class Table:
    device: str
    kit: str
    corners: tuple[str, ...]
    temps: numpy.ndarray
    w_um: numpy.ndarray      # finger widths
    l_um: numpy.ndarray
    vsb: numpy.ndarray
    vds: numpy.ndarray
    vgs: numpy.ndarray
    noise_vds: float
    noise_frequency: float
    values: dict             # QUANTITIES, each shaped (corner, W, L, VSB, VDS, VGS)
    noise: dict              # NOISE_QUANTITIES, each shaped (corner, W, L, VGS) at noise_vds and VSB = 0
    path: Path | None = None

    def corner_index(self, corner):
        if corner not in self.corners:
            raise DacresError(f"{self.where}: no corner {corner!r} (the table has {', '.join(self.corners)})")
        return self.corners.index(corner)

    def width_index(self, w_um):
        matches = numpy.flatnonzero(numpy.isclose(self.w_um, w_um, rtol=1e-9, atol=0))
        if not len(matches):
            raise DacresError(f"{self.where}: no finger width of {w_um:g} um (the table has "
                              f"{', '.join(f'{width:g}' for width in self.w_um)} um); the current per width "
                              f"changes with the finger width, so widths are not interpolated")
        return int(matches[0])

    @property
    def where(self):
        return str(self.path) if self.path else f"table of {self.device}"


def save_table(table, path):
    path = Path(path)
    arrays = {
        "device": numpy.array(table.device),
        "kit": numpy.array(table.kit),
        "generator": numpy.array("generated by dacres tables from ngspice runs of the kit's models"),
        "corners": numpy.array(table.corners),
        "temps": table.temps,
        "w_um": table.w_um,
        "l_um": table.l_um,
        "vsb": table.vsb,
        "vds": table.vds,
        "vgs": table.vgs,
        "noise_vds": numpy.array(table.noise_vds),
        "noise_frequency": numpy.array(table.noise_frequency),
        "units": numpy.array([f"{name} {unit}" for name, unit in {**QUANTITIES, **NOISE_QUANTITIES}.items()]),
        # Most quantities are stored in single precision to halve the file. gm/ID stays in double,
        # because near its peak neighbouring values agree to more than seven digits, and so does
        # the noise, because deep below threshold it falls under the single-precision range.
        **{name: array.astype(numpy.float64 if name == "gm_id" else numpy.float32)
           for name, array in table.values.items()},
        **{name: numpy.asarray(array, dtype=float) for name, array in table.noise.items()},
    }
    partial = path.with_name(path.name + ".partial.npz")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        numpy.savez_compressed(partial, **arrays)
        os.replace(partial, path)
    except OSError as error:
        raise DacresError(f"{path}: cannot write the table ({error})") from None


def load_table(path):
    """Read and check a table file written by save_table."""
    path = Path(path)

    def fail(reason):
        raise DacresError(f"{path}: {reason}")

    try:
        with numpy.load(path, allow_pickle=False) as archive:
            data = {name: archive[name] for name in archive.files}
    except FileNotFoundError:
        fail("no such table (make tables writes it)")
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        fail(f"not a readable table ({error})")

    needed = ("device", "kit", "corners", "temps", *GRID_KEYS, "noise_vds", "noise_frequency",
              *QUANTITIES, *NOISE_QUANTITIES)
    missing = [name for name in needed if name not in data]
    if missing:
        fail(f"no {', '.join(missing)}")

    kit = str(data["kit"])
    if kit != KIT:
        fail(f"built for kit {kit!r}, which is not installed here; only {KIT} is")
    corners = tuple(str(name) for name in numpy.atleast_1d(data["corners"]))
    temps = _numbers(data["temps"], "temps", fail)
    if not corners or temps.shape != (len(corners),) or len(set(corners)) != len(corners):
        fail("corners and their temperatures do not match")

    grids = {}
    for name in GRID_KEYS:
        least = 1 if name == "w_um" else 2      # the interpolated grids need two values
        values = _numbers(data[name], f"grid {name}", fail)
        if values.ndim != 1 or len(values) < least or not numpy.all(numpy.isfinite(values)) \
                or not numpy.all(numpy.diff(values) > 0):
            fail(f"grid {name} is not a rising list of at least {least} number(s)")
        grids[name] = values
    for name in ("w_um", "l_um"):
        if numpy.any(grids[name] <= 0):
            fail(f"grid {name} holds a value that is not positive")

    shape = (len(corners),) + tuple(len(grids[name]) for name in GRID_KEYS)
    noise_shape = (len(corners), len(grids["w_um"]), len(grids["l_um"]), len(grids["vgs"]))
    values, noise = {}, {}
    for name in QUANTITIES:
        values[name] = _checked(data[name], shape, name, fail)
    for name in NOISE_QUANTITIES:
        noise[name] = _checked(data[name], noise_shape, name, fail)
    for name, array in (*values.items(), *noise.items()):
        if name in ("id_w", "cgg_w", *NOISE_QUANTITIES) and not numpy.all(array > 0):
            fail(f"{name} is not positive everywhere")
    problem = branch_problem(values)
    if problem:
        fail(problem)

    noise_vds = float(_numbers(data["noise_vds"], "noise_vds", fail).reshape(-1)[0])
    noise_frequency = float(_numbers(data["noise_frequency"], "noise_frequency", fail).reshape(-1)[0])
    if not noise_frequency > 0:
        fail(f"noise frequency {noise_frequency:g} Hz is not positive")
    if not numpy.any(numpy.isclose(grids["vds"], noise_vds, rtol=0, atol=1e-9)):
        fail(f"noise VDS {noise_vds:g} V is not on the VDS grid")
    if grids["vsb"][0] != 0:
        fail("the VSB grid does not start at 0, where the noise is taken")

    return Table(
        device=str(data["device"]), kit=kit, corners=corners, temps=temps,
        noise_vds=noise_vds, noise_frequency=noise_frequency,
        values=values, noise=noise, path=path, **grids,
    )


def _numbers(array, name, fail):
    try:
        values = numpy.asarray(array, dtype=float)
    except (TypeError, ValueError):
        fail(f"{name} is not a list of numbers")
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        fail(f"{name} is empty or holds values that are not finite")
    return values


def _checked(array, shape, name, fail):
    array = numpy.asarray(array)
    if array.shape != shape or array.dtype.kind != "f":
        fail(f"{name} has shape {array.shape}, expected {shape}")
    if not numpy.all(numpy.isfinite(array)):
        fail(f"{name} holds values that are not finite")
    return array


# LOOKUP

@dataclasses.dataclass(frozen=True)
class Point:
    device: str
    corner: str
    gm_id: float       # 1/V
    l_um: float
    vds: float         # V, magnitude
    vsb: float         # V, magnitude
    current: float     # A
    vgs: float         # V, magnitude
    w_um: float        # total width
    finger_w_um: float
    id_w: float        # A/um
    gm: float          # S
    gds: float         # S
    gmb: float         # S
    vth: float         # V, magnitude
    vdsat: float       # V, magnitude
    cgg: float         # F
    noise_thermal: float   # A^2/Hz at noise_vds
    noise_flicker: float   # A^2/Hz at noise_vds
    noise_vds: float
    noise_frequency: float

    def with_width(self, w_um):
        """The same bias at another width: currents, conductances, charge and noise scale with W."""
        factor = w_um / self.w_um
        return dataclasses.replace(
            self, w_um=w_um, current=self.current * factor, gm=self.gm * factor, gds=self.gds * factor,
            gmb=self.gmb * factor, cgg=self.cgg * factor, noise_thermal=self.noise_thermal * factor,
            noise_flicker=self.noise_flicker * factor,
        )

    @property
    def w_over_l(self):
        return self.w_um / self.l_um

    @property
    def fingers(self):
        """Fingers of finger_w_um that make up w_um, not rounded."""
        return self.w_um / self.finger_w_um

    @property
    def gain(self):
        return self.gm / self.gds

    @property
    def noise_density(self):
        """Drain current noise in A/rtHz at noise_frequency."""
        return math.sqrt(self.noise_thermal + self.noise_flicker)


# interpolated in the logarithm, because they span decades
LOG_QUANTITIES = {"id_w", "gds_id", "cgg_w", "noise_thermal_w", "noise_flicker_w"}

# VSB is interpolated linearly in sqrt(VSB_SCALE_V + VSB), which follows the body effect far
# closer than VSB itself.
VSB_SCALE_V = 1.0


class Lookup:
    """Device sizes and small-signal values of one device at one corner, from its table.

    The device is drawn in fingers of finger_w_um, which must be one of the table's widths. A point
    is found from gm/ID on the branch of each VGS sweep that runs from its greatest gm/ID towards
    strong inversion, so gm/ID above a sweep's greatest value or below its value at the top of the
    VGS grid is outside the table. L is interpolated in its logarithm, VDS linearly and VSB
    linearly in sqrt(1 V + VSB).
    """

    def __init__(self, table, corner, finger_w_um=5.0):
        self.table = table if isinstance(table, Table) else load_table(table)
        self.corner = corner
        if isinstance(finger_w_um, bool) or not isinstance(finger_w_um, (int, float)):
            raise DacresError(f"finger width must be a number, not {finger_w_um!r}")
        self.finger_w_um = float(finger_w_um)
        index = self.table.corner_index(corner), self.table.width_index(finger_w_um)
        self.values = {name: array[index] for name, array in self.table.values.items()}
        self.noise = {name: array[index] for name, array in self.table.noise.items()}
        self.noise_vds_index = int(numpy.argmin(numpy.abs(self.table.vds - self.table.noise_vds)))

    def point(self, gm_id, l_um, vds, current, vsb=0.0):
        table = self.table
        for name, value in (("gm/ID", gm_id), ("L", l_um), ("VDS", vds), ("current", current), ("VSB", vsb)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DacresError(f"{name} must be a number, not {value!r}")
        if gm_id <= 0:
            raise DacresError(f"gm/ID must be positive, not {gm_id:g}")
        if current <= 0:
            raise DacresError(f"current must be positive, not {current:g} A")
        l_weights = _weights(table.l_um, l_um, "L", "um", table, scale=math.log)
        vds_weights = _weights(table.vds, vds, "VDS", "V", table)
        vsb_weights = _weights(table.vsb, vsb, "VSB", "V", table, scale=_body)

        sums = {}
        for il, wl in l_weights:
            for ib, wb in vsb_weights:
                for iv, wv in vds_weights:
                    node = self._node(il, ib, iv, gm_id)
                    for name, value in node.items():
                        sums[name] = sums.get(name, 0.0) + wl * wb * wv * value
        values = {name: math.exp(value) if name in LOG_QUANTITIES else value for name, value in sums.items()}

        # noise at its own VDS and VSB = 0, scaled by the width that carries the current there
        noise_sums = {}
        for il, wl in l_weights:
            node = self._node(il, 0, self.noise_vds_index, gm_id, noise=True)
            for name, value in node.items():
                noise_sums[name] = noise_sums.get(name, 0.0) + wl * value
        noise = {name: math.exp(value) if name in LOG_QUANTITIES else value for name, value in noise_sums.items()}
        noise_width = current / noise["id_w"]

        w_um = current / values["id_w"]
        gm = gm_id * current
        return Point(
            device=table.device, corner=self.corner, gm_id=float(gm_id), l_um=float(l_um), vds=float(vds),
            vsb=float(vsb), current=float(current), vgs=values["vgs"], w_um=w_um, finger_w_um=self.finger_w_um,
            id_w=values["id_w"],
            gm=gm, gds=values["gds_id"] * current, gmb=values["gmb_gm"] * gm, vth=values["vth"],
            vdsat=values["vdsat"], cgg=values["cgg_w"] * w_um,
            noise_thermal=noise["noise_thermal_w"] * noise_width,
            noise_flicker=noise["noise_flicker_w"] * noise_width,
            noise_vds=table.noise_vds, noise_frequency=table.noise_frequency,
        )

    def _node(self, il, ib, iv, gm_id, noise=False):
        """Values at one grid node where its VGS sweep reaches gm_id, logarithms where marked."""
        curve = self.values["gm_id"][il, ib, iv]
        start = int(numpy.argmax(curve))        # greatest gm/ID starts the branch
        branch = curve[start:]
        where = (f"{self.table.device} at corner {self.corner}, W = {self.finger_w_um:g} um, "
                 f"L = {self.table.l_um[il]:g} um, "
                 f"VSB = {self.table.vsb[ib]:g} V, VDS = {self.table.vds[iv]:g} V")
        if gm_id > branch[0]:
            raise DacresError(f"gm/ID {gm_id:g} /V is outside the table: above its greatest, {branch[0]:.4g} /V, "
                              f"for {where}")
        if gm_id < branch[-1]:
            raise DacresError(f"gm/ID {gm_id:g} /V is outside the table: below its least, {branch[-1]:.4g} /V at "
                              f"VGS = {self.table.vgs[-1]:g} V, for {where}")

        # the first sample of the branch at or below gm_id, and the one before it
        upper = start + int(numpy.argmax(branch <= gm_id))
        lower = max(upper - 1, start)
        fraction = 0.0 if upper == lower else (curve[lower] - gm_id) / (curve[lower] - curve[upper])

        def at(samples, logarithmic=False):
            low, high = samples[lower], samples[upper]
            if logarithmic:
                low, high = math.log(low), math.log(high)
            return low + fraction * (high - low)

        result = {"vgs": at(self.table.vgs)}
        if noise:
            result["id_w"] = at(self.values["id_w"][il, ib, iv], logarithmic=True)
            for name, array in self.noise.items():
                result[name] = at(array[il], logarithmic=True)
            return result
        for name, array in self.values.items():
            if name != "gm_id":
                result[name] = at(array[il, ib, iv], logarithmic=name in LOG_QUANTITIES)
        return result


def _body(vsb):
    return math.sqrt(VSB_SCALE_V + vsb)


def _weights(grid, value, name, unit, table, scale=None):
    """Indices and weights of the grid values that bracket value, linear in scale(value)."""
    low, high = grid[0], grid[-1]
    if value < low or value > high:
        raise DacresError(f"{name} {value:g} {unit} is outside the table of {table.device}, "
                          f"which runs from {low:g} to {high:g} {unit}")
    upper = int(numpy.searchsorted(grid, value))
    if grid[upper] == value:
        return [(upper, 1.0)]
    lower = upper - 1
    scale = scale or (lambda x: x)
    fraction = (scale(value) - scale(grid[lower])) / (scale(grid[upper]) - scale(grid[lower]))
    return [(lower, 1.0 - fraction), (upper, fraction)]


# BUILD

def build_table(grid, corners, folder, jobs=0):
    """Sweep one device at every corner, finger width and length and return its table."""
    folder = Path(folder)
    nodes = [(ic, iw, il) for ic in range(len(corners)) for iw in range(len(grid.w_um)) for il in range(len(grid.l_um))]
    runs = [sweep_run(grid, corners[ic], grid.w_um[iw], grid.l_um[il],
                      folder / grid.device / corners[ic].name / f"W{grid.w_um[iw]:g}_L{grid.l_um[il]:g}")
            for ic, iw, il in nodes]
    run_all(runs, jobs, label="tables")

    shape = (len(corners), len(grid.w_um), len(grid.l_um), len(grid.vsb), len(grid.vds), len(grid.vgs))
    values = {name: numpy.empty(shape) for name in QUANTITIES}
    noise = {name: numpy.empty(shape[:3] + shape[-1:]) for name in NOISE_QUANTITIES}
    for (ic, iw, il), job in zip(nodes, runs):
        width = grid.w_um[iw]
        raw = read_sweep(job.folder / SWEEP_FILE, grid)
        for name, array in table_quantities(raw, width, f"run {job.name}").items():
            values[name][ic, iw, il] = array
        total, flicker = read_noise(job.folder / NOISE_FILE, grid)
        for name, array in noise_quantities(total, flicker, width, f"run {job.name}").items():
            noise[name][ic, iw, il] = array

        # the raw output of both devices' runs is near 0.5 GB; once in the table it is removed,
        # and a run that fails keeps it
        for name in (SWEEP_FILE, NOISE_FILE):
            (job.folder / name).unlink()

    return Table(
        device=grid.device, kit=KIT, corners=tuple(corner.name for corner in corners),
        temps=numpy.array([corner.temp for corner in corners]), w_um=numpy.array(grid.w_um),
        l_um=numpy.array(grid.l_um), vsb=numpy.array(grid.vsb), vds=numpy.array(grid.vds), vgs=grid.vgs,
        noise_vds=grid.noise_vds, noise_frequency=grid.noise_frequency, values=values, noise=noise,
    )


# SECOND CHECK

CHECK_CORNER = "tt"
CHECK_POINT = {"gm_id": 10.0, "l_um": 1.0, "vds": 1.0, "vsb": 0.0}   # on the L, VDS and VSB grids
CHECK_TOLERANCE = 0.01
CHECK_STEP_V = 0.001
CHECK_FIGURES = ("id_direct", "id_gate_up", "id_gate_down", "id_drain_up", "id_drain_down",
                 "sid_direct", "sfl_direct", "ef_direct")
# The table's white noise also holds the gate and bulk resistance noise, which the model's own
# channel figure sid leaves out; it was 1% of the white noise at the check point.
CHECK_THERMAL_TOLERANCE = 0.05

# shown beside the check, not held to its tolerance: a point between every grid line, and
# single fingers of widths that the table does not hold, both from the 5 um table
SPREAD_FINGER_UM = 5.0
SPREAD_POINTS = ({"gm_id": 10.0, "l_um": 1.15, "vds": 0.45, "vsb": 0.375},)
SPREAD_WIDTHS_UM = (1.0, 2.0, 10.0, 20.0)


@dataclasses.dataclass(frozen=True)
class Comparison:
    device: str
    quantity: str
    table: float
    direct: float
    tolerance: float | None      # None: shown, not checked

    @property
    def error(self):
        return self.table / self.direct - 1

    @property
    def passed(self):
        return self.tolerance is None or abs(self.error) <= self.tolerance


def check_run(point, corner, sign, folder, name):
    deck = deck_template("gmid_check.sp.j2").render(point=point, corner=corner, sign=sign, step=CHECK_STEP_V)
    return Run(name=name, folder=Path(folder), deck=deck, figures=CHECK_FIGURES)


def direct_values(figures, frequency, step=CHECK_STEP_V):
    """Drain current, gm and gds of a direct run from central differences of its drain current,
    and the model's own noise densities at frequency."""
    missing = [name for name in CHECK_FIGURES if name not in figures]
    if missing:
        raise DacresError(f"the direct run gave no {', '.join(missing)}")
    current = figures["id_direct"]
    if not current > 0:
        raise DacresError(f"the direct run's drain current is not positive: {current:g} A")
    return {
        "id": current,
        "gm": (figures["id_gate_up"] - figures["id_gate_down"]) / (2 * step),
        "gds": (figures["id_drain_up"] - figures["id_drain_down"]) / (2 * step),
        "noise_thermal": figures["sid_direct"],
        "noise_flicker": figures["sfl_direct"] / frequency ** figures["ef_direct"],
    }


def compare(point, direct, tolerance, label="", noise=False):
    """Set the table's drain current, gm/ID and gds, and its noise where asked, against a direct
    run of the same device."""
    prefix = f"{label} " if label else ""
    rows = [
        Comparison(point.device, f"{prefix}ID", point.current, direct["id"], tolerance),
        Comparison(point.device, f"{prefix}gm/ID", point.gm_id, direct["gm"] / direct["id"], tolerance),
        Comparison(point.device, f"{prefix}gds", point.gds, direct["gds"], tolerance),
    ]
    if noise:
        thermal = None if tolerance is None else CHECK_THERMAL_TOLERANCE
        rows += [
            Comparison(point.device, f"{prefix}thermal noise", point.noise_thermal, direct["noise_thermal"], thermal),
            Comparison(point.device, f"{prefix}flicker noise", point.noise_flicker, direct["noise_flicker"], tolerance),
        ]
    return rows


@dataclasses.dataclass(frozen=True)
class Slope:
    device: str
    corner: str
    temp: float
    gm_id: float        # greatest over the corner's grid
    where: str

    @property
    def n(self):
        """Slope factor that the greatest gm/ID implies, 1/(gm/ID U_T)."""
        return 1 / (self.gm_id * thermal_voltage(self.temp))

    @property
    def passed(self):
        return self.n >= 1


def slopes(table):
    """The greatest gm/ID of every corner, which must stay below 1/U_T at the corner's temperature."""
    rows = []
    for index, corner in enumerate(table.corners):
        gm_id = table.values["gm_id"][index]
        greatest = numpy.unravel_index(int(numpy.argmax(gm_id)), gm_id.shape)
        iw, il, ib, iv, ig = greatest
        where = (f"W = {table.w_um[iw]:g} um, L = {table.l_um[il]:g} um, VSB = {table.vsb[ib]:g} V, "
                 f"VDS = {table.vds[iv]:g} V, VGS = {table.vgs[ig]:g} V")
        rows.append(Slope(table.device, corner, float(table.temps[index]), float(gm_id[greatest]), where))
    return rows


def check_tables(tables, corners, folder, jobs=0):
    """Direct runs at the check point and the spread points of every table."""
    corner = {corner.name: corner for corner in corners}.get(CHECK_CORNER)
    if corner is None:
        raise DacresError(f"the limits have no corner {CHECK_CORNER}, where the tables are checked")
    folder = Path(folder)

    cases = []      # (point, label, tolerance, noise)
    runs = []
    for table in tables:
        grid = GRIDS[table.device]
        points = []
        for width in table.w_um:
            lookup = Lookup(table, CHECK_CORNER, width)
            points.append((lookup.point(current=1e-6, **CHECK_POINT).with_width(width), f"W {width:g} um",
                           CHECK_TOLERANCE, True))

        lookup = Lookup(table, CHECK_CORNER, SPREAD_FINGER_UM)
        for index, values in enumerate(SPREAD_POINTS, start=1):
            between = lookup.point(current=1e-6, **values).with_width(SPREAD_FINGER_UM)
            points.append((between, f"W {SPREAD_FINGER_UM:g} um between grid lines {index}", None, False))
        base = lookup.point(current=1e-6, **CHECK_POINT)
        for width in SPREAD_WIDTHS_UM:
            points.append((base.with_width(width), f"W {width:g} um from the {SPREAD_FINGER_UM:g} um table", None, True))

        for point, label, tolerance, noise in points:
            name = f"{table.device} check {label}"
            tag = re.sub(r"[^A-Za-z0-9.]+", "_", label).strip("_")
            runs.append(check_run(point, corner, grid.sign, folder / table.device / tag, name))
            cases.append((point, label, tolerance, noise))

    figures = run_all(runs, jobs, label="tables check")
    comparisons = []
    for (point, label, tolerance, noise), values in zip(cases, figures):
        direct = direct_values(values, point.noise_frequency)
        comparisons.extend(compare(point, direct, tolerance, label, noise))
    return comparisons


def check_report(tables, comparisons):
    lines = [
        f"Tables against direct operating points at corner {CHECK_CORNER}: gm/ID = {CHECK_POINT['gm_id']:g} /V, "
        f"L = {CHECK_POINT['l_um']:g} um, VDS = {CHECK_POINT['vds']:g} V, VSB = {CHECK_POINT['vsb']:g} V, "
        f"one finger of W um. gm and gds of the direct runs are central differences over "
        f"{CHECK_STEP_V * 1000:g} mV. Their noise is the model's own: sid for the white part and sfl "
        f"over f^ef for flicker. The table's white part is held to sid within {CHECK_THERMAL_TOLERANCE:.0%}, "
        f"because it also holds gate and bulk resistance noise.",
        "",
        f"{'device':14s} {'quantity':40s} {'table':>12s} {'direct':>12s} {'error':>9s}  result",
    ]
    for row in comparisons:
        result = "shown" if row.tolerance is None else ("pass" if row.passed else f"FAIL (limit {row.tolerance:.0%})")
        lines.append(f"{row.device:14s} {row.quantity:40s} {row.table:12.5g} {row.direct:12.5g} "
                     f"{row.error * 100:+8.3f}%  {result}")
    lines += ["", "Greatest gm/ID of every corner against 1/U_T (the slope factor n must be at least 1)", "",
              f"{'device':14s} {'corner':8s} {'temp':>6s} {'gm/ID':>8s} {'1/U_T':>8s} {'n':>6s}  result  where"]
    for table in tables:
        for row in slopes(table):
            lines.append(f"{row.device:14s} {row.corner:8s} {row.temp:6g} {row.gm_id:8.3f} "
                         f"{1 / thermal_voltage(row.temp):8.3f} {row.n:6.3f}  {'pass' if row.passed else 'FAIL'}    "
                         f"{row.where}")
    return "\n".join(lines) + "\n"


# COMMAND

def main(args):
    from .corners import load_corners
    from . import plots

    corners = load_corners(args.limits)
    out = Path(args.out)
    devices = args.devices or list(GRIDS)
    unknown = [device for device in devices if device not in GRIDS]
    if unknown:
        raise DacresError(f"no grid for {', '.join(unknown)} (known: {', '.join(GRIDS)})")

    tables = []
    for device in devices:
        grid = GRIDS[device]
        count = len(corners) * len(grid.w_um) * len(grid.l_um)
        print(f"tables: {device}, {count} runs of {len(grid.vsb) * len(grid.vds)} DC sweeps "
              f"and {len(grid.vgs)} noise points", file=sys.stderr, flush=True)
        tables.append(build_table(grid, corners, out / "runs", args.jobs))

    comparisons = check_tables(tables, corners, out / "check", args.jobs)
    report = check_report(tables, comparisons)
    try:
        out.mkdir(parents=True, exist_ok=True)
        (out / "check.txt").write_text(report)
    except OSError as error:
        raise DacresError(f"{out / 'check.txt'}: cannot write the check report ({error})") from None
    sys.stdout.write(report)

    written = []
    for table in tables:
        written += plots.table_plots(table, Path(args.plots), PLOT_VDS, CHECK_CORNER)
    print(f"tables: plots written to {args.plots} ({len(written)} files)", file=sys.stderr)

    failed = [row for row in comparisons if not row.passed]
    failed += [row for table in tables for row in slopes(table) if not row.passed]
    if failed:
        raise DacresError(f"{len(failed)} check(s) of the tables failed; see {out / 'check.txt'}; no table was written")
    for table in tables:
        path = out / f"{table.device}.npz"
        save_table(table, path)
        load_table(path)
        print(f"tables: {path}", file=sys.stderr)
