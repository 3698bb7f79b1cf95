import bisect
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


# The kit's models hold from L = 0.45 um (NMOS) and 0.4 um (PMOS) to 10 um. L is interpolated in
# its logarithm, so the grid is densest where the current at a given gm/ID bends fastest with L:
# near the least length, where the threshold rolls off, and at two kinks of the NMOS model, where
# the drain current at a fixed bias turns down within half a nanometre of L (L = 2.3717 um for a
# 0.5 um finger and 0.6675 um for a 5 um one, at every corner). A grid line is placed just past
# each kink. The check between grid lines holds the result.
#
# Every finger width is a table of its own and none is interpolated. At equal gm/ID (10 /V, L = 1 um,
# tt) an NMOS finger of 1 um carries 28% more current per width than one of 5 um, and one of 0.5 um
# 26% more. At equal VGS the same two fingers carry 45% and 37% more. The check report gives every
# finger width on both bases.
# A PMOS switch whose body is on the array's n-well sits VDD - V_OUT - VSD below it: up to 2.6 V at
# ff_cold (VDD 3.6 V, V_OUT 1.0 V). The PMOS grid reaches 2.7 V so that the sizer can weigh that
# body connection; the NMOS is not used in the core and keeps the shorter grid.
PMOS_VSB = (0.0, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 2.7)

GRIDS = {
    "sg13_hv_nmos": Grid("sg13_hv_nmos", +1, (0.45, 0.475, 0.5, 0.53, 0.56, 0.61, 0.668, 0.7, 0.77, 0.85, 1.0,
                                              1.3, 1.7, 2.2, 2.372, 2.6, 3.0, 3.5, 4.0, 4.7, 5.5, 7.5, 10.0)),
    "sg13_hv_pmos": Grid("sg13_hv_pmos", -1, (0.4, 0.45, 0.5, 0.56, 0.62, 0.7, 0.78, 1.0, 1.3, 1.7, 2.2, 3.0,
                                              4.0, 5.5, 7.5, 10.0),
                         vsb=PMOS_VSB),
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

def load_columns(path, what, rows, columns, hint=""):
    """A whole table of finite numbers written by wrdata, or an error that names what is wrong."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except FileNotFoundError:
        raise DacresError(f"{path}: no {what} output") from None
    except (OSError, ValueError) as error:
        raise DacresError(f"{path}: unreadable {what} output ({error})") from None
    if data.shape != (rows, columns):
        raise DacresError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {rows} rows of "
                          f"{columns}{hint}")
    if not numpy.all(numpy.isfinite(data)):
        raise DacresError(f"{path}: the {what} holds values that are not finite")
    return data


def read_sweep(path, grid):
    """Read the op variables of one run's DC grid, shaped (VSB, VDS, VGS)."""
    path = Path(path)
    vgs = grid.vgs
    rows = len(grid.vsb) * len(grid.vds) * len(vgs)
    data = load_columns(path, "sweep", rows, 1 + len(OP_QUANTITIES),
                        "; a sweep stopped short or a point did not converge")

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

# positive on the whole grid, which load_table holds
AT_VGS_LOG = {"id_w", "cgg_w"}

# VSB is interpolated linearly in sqrt(VSB_SCALE_V + VSB), which follows the body effect far
# closer than VSB itself.
VSB_SCALE_V = 1.0

# arguments that a Lookup brackets on its grids in Python floats; others go through _weights
PLAIN_NUMBERS = (float, int, numpy.float64)

# intervals of a node kept per Lookup and use, about 1 kB each; a full store is emptied
CACHE_ENTRIES = 50_000


class Lookup:
    """Device sizes and small-signal values of one device at one corner, from its table.

    The device is drawn in fingers of finger_w_um, given by keyword as predict() of the mismatch
    fit takes it, and it must be one of the table's widths. A point gives the total width and the
    number of fingers it makes. A point is found from gm/ID on the branch of each VGS sweep that
    runs from its greatest gm/ID towards strong inversion, so gm/ID above a sweep's greatest value
    or below its value at the top of the VGS grid is outside the table. L is interpolated in its
    logarithm, VDS linearly and VSB linearly in sqrt(1 V + VSB).
    """

    def __init__(self, table, corner, *, finger_w_um):
        self.table = table if isinstance(table, Table) else load_table(table)
        self.corner = corner
        if isinstance(finger_w_um, bool) or not isinstance(finger_w_um, (int, float)):
            raise DacresError(f"finger width must be a number, not {finger_w_um!r}")
        self.finger_w_um = float(finger_w_um)
        index = self.table.corner_index(corner), self.table.width_index(finger_w_um)
        self.values = {name: array[index] for name, array in self.table.values.items()}
        self.noise = {name: array[index] for name, array in self.table.noise.items()}
        self.noise_vds_index = int(numpy.argmin(numpy.abs(self.table.vds - self.table.noise_vds)))

        # The inner loops work on Python floats, because reading one value from a numpy array costs
        # far more than the arithmetic. The sums are taken in numpy's order and precision, so every
        # result is the same double.
        table = self.table
        self._l_axis = _Axis(table.l_um, "L", "um", table, scale=math.log)
        self._vds_axis = _Axis(table.vds, "VDS", "V", table)
        self._vsb_axis = _Axis(table.vsb, "VSB", "V", table, scale=_body)
        self._vgs_axis = _Axis(table.vgs, "VGS", "V", table)
        self._node_names = ("vgs", *(name for name in self.values if name != "gm_id"))
        self._noise_names = ("id_w", *self.noise)
        self._noise_logs = {name: [[math.log(value) for value in row] for row in array.tolist()]
                            for name, array in self.noise.items()}
        self._vth_place = list(self.values).index("vth")
        self._id_place = self._node_names.index("id_w")
        self._branches = {}      # (il, ib, iv): start of the gm/ID branch, the branch and its negative
        self._node_pairs = {}    # (il, ib, iv, lower): point()'s (low, high - low) of every node name
        self._at_pairs = {}      # (il, ib, iv, lower): at_vgs()'s (low, high - low) of every quantity

    def point(self, gm_id, l_um, vds, current, vsb=0.0):
        table = self.table
        for name, value in (("gm/ID", gm_id), ("L", l_um), ("VDS", vds), ("current", current), ("VSB", vsb)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DacresError(f"{name} must be a number, not {value!r}")
        if gm_id <= 0:
            raise DacresError(f"gm/ID must be positive, not {gm_id:g}")
        if current <= 0:
            raise DacresError(f"current must be positive, not {current:g} A")
        l_weights = self._l_axis.weights(l_um)
        vds_weights = self._vds_axis.weights(vds)
        vsb_weights = self._vsb_axis.weights(vsb)

        # a numpy scalar gives the same doubles as a float, only far slower
        level = float(gm_id)
        nodes = [(wl * wb * wv, *self._node(il, ib, iv, level))
                 for il, wl in l_weights for ib, wb in vsb_weights for iv, wv in vds_weights]
        noise_nodes = [(wl, *self._node(il, 0, self.noise_vds_index, level, noise=True)) for il, wl in l_weights]

        # At a node's greatest gm/ID its values are the stored samples, most of them in single
        # precision, and numpy's promotion sets how each sum rounds. The weights and the other
        # nodes' values then take numpy's types as well, so that the sizes stay exactly those of
        # the committed designs.
        typed = any(peak for _, peak, _ in nodes)
        if typed:
            between = len(vds_weights) > 1
            nodes = [(numpy.float64(weight) if between else weight, peak,
                      node if peak else [numpy.float64(value) for value in node])
                     for weight, peak, node in nodes]
        values = self._sums(nodes, self._node_names)
        for name, value in values.items():
            if name in LOG_QUANTITIES:
                values[name] = math.exp(value)
            elif not typed:
                values[name] = numpy.float64(value)

        # noise at its own VDS and VSB = 0, scaled by the width that carries the current there
        noise = {name: math.exp(value) if name in LOG_QUANTITIES else value
                 for name, value in self._sums(noise_nodes, self._noise_names).items()}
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

    @staticmethod
    def _sums(nodes, names):
        sums = [0.0] * len(names)
        for weight, _, values in nodes:
            for index, value in enumerate(values):
                sums[index] += weight * value
        return dict(zip(names, sums))

    def at_vgs(self, l_um, vgs, vds, vsb=0.0):
        """Values per width at a bias given by VGS rather than gm/ID, for operating points that are
        solved from the currents of devices in series.

        Weights are those of point(): L in its logarithm, VDS linearly, VSB in sqrt(1 V + VSB).
        Every grid node is read at the same overdrive VGS - VTH, not at the same VGS: the node's
        VTH at the given VGS sets its shift, and the nodes' values, the current and the gate
        charge in their logarithm, are weighted at the shifted VGS (linearly in VGS). In the PMOS
        table of 2026-12-20 at tt, L = 0.565 um, VDS = 0.77 V, VSB = 0.3 V and gm/ID 8 /V, equal VGS
        put the current 2.6% below point()'s, as the threshold moves with VSB between grid lines;
        equal overdrive put it within 0.01% of point()'s and within 0.2% of a direct operating point.
        gds/ID is linear, because below the gm/ID branch that point() uses it may not be positive.
        A bias outside the grid is refused. Returns id_w (A/um), gm_id, gds_id, gmb_gm, vth, vdsat
        and cgg_w."""
        for name, value in (("L", l_um), ("VGS", vgs), ("VDS", vds), ("VSB", vsb)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DacresError(f"{name} must be a number, not {value!r}")
        nodes = [(il, ib, iv, wl * wb * wv)
                 for il, wl in self._l_axis.weights(l_um)
                 for ib, wb in self._vsb_axis.weights(vsb)
                 for iv, wv in self._vds_axis.weights(vds)]
        self._vgs_axis.weights(vgs)

        thresholds = []
        for il, ib, iv, _ in nodes:
            fraction, pairs = self._at(il, ib, iv, vgs)
            low, difference = pairs[self._vth_place]
            thresholds.append(low + fraction * difference)
        threshold = sum(weight * value for (_, _, _, weight), value in zip(nodes, thresholds))

        bottom, top = self._vgs_axis.low, self._vgs_axis.high
        sums = [0.0] * len(self.values)
        for (il, ib, iv, weight), node_threshold in zip(nodes, thresholds):
            shifted = vgs + node_threshold - threshold
            if bottom > shifted:
                shifted = bottom
            if top < shifted:
                shifted = top
            fraction, pairs = self._at(il, ib, iv, shifted)
            for index, (low, difference) in enumerate(pairs):
                sums[index] += weight * (low + fraction * difference)
        return {name: math.exp(value) if name in AT_VGS_LOG else numpy.float64(value)
                for name, value in zip(self.values, sums)}

    def _at(self, il, ib, iv, vgs):
        """Where vgs lies between two VGS grid lines, as the fraction of the way up, and one (L, VSB,
        VDS) node's (low, high - low) of every quantity there; AT_VGS_LOG ones as logarithms."""
        grid = self._vgs_axis.values
        upper = bisect.bisect_left(grid, vgs)
        if upper < 1:
            upper = 1
        elif upper >= len(grid):
            upper = len(grid) - 1
        lower = upper - 1
        key = (il, ib, iv, lower)
        pairs = self._at_pairs.get(key)
        if pairs is None:
            pairs = []
            for name, array in self.values.items():
                low, high = float(array[il, ib, iv, lower]), float(array[il, ib, iv, upper])
                if name in AT_VGS_LOG:
                    low, high = math.log(low), math.log(high)
                pairs.append((low, high - low))
            pairs = _remember(self._at_pairs, key, tuple(pairs))
        return (vgs - grid[lower]) / (grid[upper] - grid[lower]), pairs

    def noise_at_vgs(self, l_um, vgs):
        """Thermal and flicker drain-current noise per width (A^2/Hz/um) at the table's noise VDS,
        VSB = 0 and noise frequency, at a bias given by VGS."""
        for name, value in (("L", l_um), ("VGS", vgs)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DacresError(f"{name} must be a number, not {value!r}")
        l_weights = self._l_axis.weights(l_um)
        vgs_weights = self._vgs_axis.weights(vgs)
        sums = dict.fromkeys(self.noise, 0.0)
        for il, wl in l_weights:
            for ig, wg in vgs_weights:
                for name, logs in self._noise_logs.items():
                    sums[name] += wl * wg * logs[il][ig]
        return {name: math.exp(value) for name, value in sums.items()}

    def _node(self, il, ib, iv, gm_id, noise=False):
        """Values at one grid node where its VGS sweep reaches gm_id, logarithms where marked, in the
        order of _node_names (or _noise_names), and whether gm_id is the sweep's greatest."""
        start, branch, negated = self._branch(il, ib, iv)
        if gm_id > branch[0]:
            raise DacresError(f"gm/ID {gm_id:g} /V is outside the table: above its greatest, {branch[0]:.4g} /V, "
                              f"for {self._where(il, ib, iv)}")
        if gm_id < branch[-1]:
            raise DacresError(f"gm/ID {gm_id:g} /V is outside the table: below its least, {branch[-1]:.4g} /V at "
                              f"VGS = {self.table.vgs[-1]:g} V, for {self._where(il, ib, iv)}")

        # the first sample of the branch at or below gm_id, and the one before it
        if negated is not None:
            offset = bisect.bisect_left(negated, -gm_id)
        else:
            offset = int(numpy.argmax(self.values["gm_id"][il, ib, iv, start:] <= gm_id))
        if offset == 0:
            return True, self._stored(il, ib, iv, start, noise)
        fraction = (branch[offset - 1] - gm_id) / (branch[offset - 1] - branch[offset])
        lower = start + offset - 1

        key = (il, ib, iv, lower)
        pairs = self._node_pairs.get(key)
        if pairs is None:
            pairs = _remember(self._node_pairs, key, self._pairs(il, ib, iv, lower))
        if not noise:
            return False, [low + fraction * difference for low, difference in pairs]
        low, difference = pairs[self._id_place]
        values = [low + fraction * difference]
        for logs in self._noise_logs.values():
            low, high = logs[il][lower], logs[il][lower + 1]
            values.append(low + fraction * (high - low))
        return False, values

    def _branch(self, il, ib, iv):
        """Start of the gm/ID branch of one node's VGS sweep, the branch, and the branch negated for
        bisect, or None where it does not fall steadily (it always does in a table from load_table)."""
        key = (il, ib, iv)
        found = self._branches.get(key)
        if found is None:
            curve = self.values["gm_id"][il, ib, iv]
            start = int(numpy.argmax(curve))        # greatest gm/ID starts the branch
            branch = curve[start:].tolist()
            negated = [-value for value in branch]
            if not all(low <= high for low, high in zip(negated, negated[1:])):
                negated = None
            found = self._branches[key] = (start, branch, negated)
        return found

    def _pairs(self, il, ib, iv, lower):
        """(low, high - low) of every name of _node_names between two VGS grid lines. A quantity
        that is not interpolated in its logarithm takes its difference in its own precision."""
        upper = lower + 1
        vgs = self.table.vgs
        pairs = [(float(vgs[lower]), float(vgs[upper] - vgs[lower]))]
        for name in self._node_names[1:]:
            low, high = self.values[name][il, ib, iv, lower], self.values[name][il, ib, iv, upper]
            if name in LOG_QUANTITIES:
                low, high = math.log(low), math.log(high)
            pairs.append((float(low), float(high - low)))
        return tuple(pairs)

    def _stored(self, il, ib, iv, index, noise):
        """Values of one node at the VGS grid line of its greatest gm/ID, each in the type of the
        array it is stored in."""
        def at(samples, logarithmic=False):
            low = high = samples[index]
            if logarithmic:
                low = high = math.log(low)
            return low + 0.0 * (high - low)

        if noise:
            return [at(self.values["id_w"][il, ib, iv], logarithmic=True),
                    *(at(array[il], logarithmic=True) for array in self.noise.values())]
        return [at(self.table.vgs), *(at(self.values[name][il, ib, iv], logarithmic=name in LOG_QUANTITIES)
                                      for name in self._node_names[1:])]

    def _where(self, il, ib, iv):
        return (f"{self.table.device} at corner {self.corner}, W = {self.finger_w_um:g} um, "
                f"L = {self.table.l_um[il]:g} um, "
                f"VSB = {self.table.vsb[ib]:g} V, VDS = {self.table.vds[iv]:g} V")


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


class _Axis:
    """One interpolated grid of a Lookup in Python floats, with its values already scaled."""

    def __init__(self, grid, name, unit, table, scale=None):
        self.grid, self.name, self.unit, self.table, self.scale = grid, name, unit, table, scale
        self.values = grid.tolist()
        self.scaled = [scale(value) for value in self.values] if scale else self.values
        self.low, self.high = self.values[0], self.values[-1]

    def weights(self, value):
        """The weights of _weights. A value of another type, one outside the grid or one that is
        not a number goes to _weights itself, so that it fails in exactly the same way."""
        if type(value) not in PLAIN_NUMBERS or value < self.low or value > self.high:
            return _weights(self.grid, value, self.name, self.unit, self.table, self.scale)
        values = self.values
        upper = bisect.bisect_left(values, value)
        if values[upper] == value:
            return [(upper, 1.0)]
        if upper == 0:
            return _weights(self.grid, value, self.name, self.unit, self.table, self.scale)
        lower = upper - 1
        scaled = self.scaled
        target = self.scale(value) if self.scale else value
        fraction = (target - scaled[lower]) / (scaled[upper] - scaled[lower])
        return [(lower, 1.0 - fraction), (upper, fraction)]


def _remember(cache, key, value):
    if len(cache) >= CACHE_ENTRIES:
        cache.clear()
    cache[key] = value
    return value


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
CHECK_LIMITS = (0.01, 0.01, 0.01)      # ID, gm/ID and gds
CHECK_STEP_V = 0.001
# The table's white noise also holds the gate and bulk resistance noise, which the model's own
# channel figure sid leaves out; it was 1% of the white noise at the check point.
CHECK_THERMAL_TOLERANCE = 0.05
CHECK_FLICKER_TOLERANCE = 0.01
# gm and gds of a direct run are central differences of its drain current, and they must match
# the model's own gm and gds within a tenth of the limit they are held to; otherwise the run does
# not resolve what it checks.
RESOLUTION = 10

# shown beside the check, not held to a limit: a point between the L, VDS and VSB grid lines at once
SPREAD_FINGER_UM = 5.0
SPREAD_POINTS = ({"gm_id": 10.0, "l_um": 1.15, "vds": 0.45, "vsb": 0.375},)

# the geometric middle of every L interval, at every corner and finger width
BETWEEN_GM_ID = (5.0, 12.0)
BETWEEN_BIAS = {"vds": 1.0, "vsb": 0.0}
BETWEEN_LIMITS = (0.01, 0.01, 0.03)

# single fingers of other widths against one of 5 um, at the check point's bias, from direct sweeps
FINGER_WIDTHS_UM = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0)
FINGER_REFERENCE_UM = 5.0
FINGER_VGS_STEP = 0.001
FINGER_VGS_STOP = 1.5
FINGER_FILE = "finger.dat"

DIRECT_FIGURES = ("id", "gm_model", "gds_model", "id_gate_up", "id_gate_down", "id_drain_up", "id_drain_down")
NOISE_FIGURES = ("sid", "sfl", "ef")


@dataclasses.dataclass(frozen=True)
class Comparison:
    device: str
    label: str           # which device or point
    quantity: str
    value: float
    reference: float
    tolerance: float | None      # None: shown, not checked

    @property
    def name(self):
        return f"{self.label} {self.quantity}" if self.label else self.quantity

    @property
    def error(self):
        if not self.reference or not math.isfinite(self.reference) or not math.isfinite(self.value):
            return math.inf
        return self.value / self.reference - 1

    @property
    def passed(self):
        return self.tolerance is None or abs(self.error) <= self.tolerance


@dataclasses.dataclass(frozen=True)
class Probe:
    """One device of a direct run: its size and bias from the lookup, and what it is held to."""
    point: Point
    label: str
    limits: tuple | None      # ID, gm/ID and gds; None: shown, not checked
    noise: bool = False


def direct_run(probes, corner, sign, folder, name):
    devices = {probe.point.device for probe in probes}
    if len(devices) != 1:
        raise DacresError(f"run {name}: a direct run holds devices of one kind, not {len(devices)}")
    device = devices.pop()
    deck = deck_template("gmid_check.sp.j2").render(device=device, probes=probes, corner=corner, sign=sign,
                                                    step=CHECK_STEP_V)
    figures = tuple(f"{figure}_{index}" for index, probe in enumerate(probes)
                    for figure in DIRECT_FIGURES + (NOISE_FIGURES if probe.noise else ()))
    return Run(name=name, folder=Path(folder), deck=deck, figures=figures)


def direct_values(figures, index, frequency, noise=False, step=CHECK_STEP_V):
    """Drain current of device index of a direct run, gm and gds as central differences of it
    beside the model's own, and the model's noise densities at frequency where asked."""
    def figure(name):
        key = f"{name}_{index}"
        if key not in figures:
            raise DacresError(f"the direct run gave no {key}")
        return figures[key]

    current = figure("id")
    if not current > 0:
        raise DacresError(f"the direct run's drain current {index} is not positive: {current:g} A")
    values = {
        "id": current,
        "gm": (figure("id_gate_up") - figure("id_gate_down")) / (2 * step),
        "gds": (figure("id_drain_up") - figure("id_drain_down")) / (2 * step),
        "gm_model": figure("gm_model"),
        "gds_model": figure("gds_model"),
    }
    if noise:
        values["noise_thermal"] = figure("sid")
        values["noise_flicker"] = figure("sfl") / frequency ** figure("ef")
    return values


def compare(probe, direct):
    """The lookup's drain current, gm/ID and gds against a direct run of the same device, the run's
    differences against the model's own gm and gds, and the noise where the probe asks for it."""
    point, limits, label = probe.point, probe.limits, probe.label

    def limit(index, divisor=1):
        return None if limits is None else limits[index] / divisor

    rows = [
        Comparison(point.device, label, "ID", point.current, direct["id"], limit(0)),
        Comparison(point.device, label, "gm/ID", point.gm_id, direct["gm"] / direct["id"], limit(1)),
        Comparison(point.device, label, "gds", point.gds, direct["gds"], limit(2)),
        Comparison(point.device, label, "gm difference/model", direct["gm"], direct["gm_model"],
                   limit(1, RESOLUTION)),
        Comparison(point.device, label, "gds difference/model", direct["gds"], direct["gds_model"],
                   limit(2, RESOLUTION)),
    ]
    if probe.noise:
        shown = limits is None
        rows += [
            Comparison(point.device, label, "thermal noise", point.noise_thermal, direct["noise_thermal"],
                       None if shown else CHECK_THERMAL_TOLERANCE),
            Comparison(point.device, label, "flicker noise", point.noise_flicker, direct["noise_flicker"],
                       None if shown else CHECK_FLICKER_TOLERANCE),
        ]
    return rows


def between_probes(table, corner):
    """Probes at the geometric middle of every L interval of one corner, for every finger width."""
    probes = {}
    for width in table.w_um:
        lookup = Lookup(table, corner, finger_w_um=float(width))
        group = []
        for low, high in zip(table.l_um[:-1], table.l_um[1:]):
            l_um = float(math.sqrt(low * high))
            for gm_id in BETWEEN_GM_ID:
                point = lookup.point(gm_id=gm_id, l_um=l_um, current=1e-6, **BETWEEN_BIAS).with_width(float(width))
                group.append(Probe(point, f"{low:g}-{high:g}", BETWEEN_LIMITS))
        probes[float(width)] = group
    return probes


# SLOPE FACTOR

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



# FINGER WIDTH

@dataclasses.dataclass(frozen=True)
class Finger:
    device: str
    w_um: float
    gm_id_basis: float    # ID/W over that of the reference finger at equal gm/ID, less 1
    vgs_basis: float      # the same at equal VGS


def finger_run(device, sign, corner, w_um, folder):
    deck = deck_template("gmid_finger.sp.j2").render(
        device=device, sign=sign, corner=corner, w_um=w_um, l_um=CHECK_POINT["l_um"], vds=CHECK_POINT["vds"],
        vsb=CHECK_POINT["vsb"], vgs_stop=FINGER_VGS_STOP, vgs_step=FINGER_VGS_STEP, sweep_file=FINGER_FILE)
    return Run(name=f"{device} finger W={w_um:g}u", folder=Path(folder), deck=deck, figures=("finger_done",))


def read_finger(path):
    """VGS (magnitude), drain current and gm of one finger sweep."""
    path = Path(path)
    count = round(FINGER_VGS_STOP / FINGER_VGS_STEP) + 1
    data = load_columns(path, "finger sweep", count, 3)
    vgs = numpy.abs(data[:, 0])
    if not numpy.allclose(vgs, numpy.arange(count) * FINGER_VGS_STEP, rtol=0, atol=1e-6):
        raise DacresError(f"{path}: the gate voltages are not 0 to {FINGER_VGS_STOP:g} V in "
                          f"{FINGER_VGS_STEP * 1000:g} mV steps")
    return vgs, data[:, 1], data[:, 2]


def at_gm_id(vgs, current, gm, gm_id, where):
    """VGS and drain current where a sweep reaches gm_id on its branch from the greatest gm/ID."""
    if numpy.any(current <= 0):
        raise DacresError(f"{where}: the drain current is not positive everywhere")
    curve = gm / current
    start = int(numpy.argmax(curve))
    branch = curve[start:]
    if not branch[-1] <= gm_id <= branch[0]:
        raise DacresError(f"{where}: gm/ID {gm_id:g} /V is not on the sweep's branch, "
                          f"{branch[-1]:.4g} to {branch[0]:.4g} /V")
    upper = start + int(numpy.argmax(branch <= gm_id))
    lower = max(upper - 1, start)
    fraction = 0.0 if upper == lower else (curve[lower] - gm_id) / (curve[lower] - curve[upper])
    level = math.log(current[lower]) + fraction * (math.log(current[upper]) - math.log(current[lower]))
    return vgs[lower] + fraction * (vgs[upper] - vgs[lower]), math.exp(level)


def at_vgs(vgs, current, value, where):
    """Drain current at a gate voltage, interpolated in its logarithm."""
    if not vgs[0] <= value <= vgs[-1]:
        raise DacresError(f"{where}: VGS {value:g} V is outside the sweep, {vgs[0]:g} to {vgs[-1]:g} V")
    return math.exp(float(numpy.interp(value, vgs, numpy.log(current))))


def finger_rows(device, sweeps, gm_id):
    """Every finger's ID/W against the reference finger's, at equal gm/ID and at equal VGS."""
    if FINGER_REFERENCE_UM not in sweeps:
        raise DacresError(f"{device}: no sweep of the {FINGER_REFERENCE_UM:g} um reference finger")
    reference = sweeps[FINGER_REFERENCE_UM]
    where = f"{device} finger W = {FINGER_REFERENCE_UM:g} um"
    reference_vgs, reference_current = at_gm_id(*reference, gm_id, where)
    reference_id_w = reference_current / FINGER_REFERENCE_UM
    rows = []
    for width, (vgs, current, gm) in sorted(sweeps.items()):
        where = f"{device} finger W = {width:g} um"
        _, equal_gm_id = at_gm_id(vgs, current, gm, gm_id, where)
        equal_vgs = at_vgs(vgs, current, reference_vgs, where)
        rows.append(Finger(device, width, equal_gm_id / width / reference_id_w - 1,
                           equal_vgs / width / reference_id_w - 1))
    return rows


# CHECK RUNS

@dataclasses.dataclass
class Check:
    points: list        # Comparison rows at the check point and the spread points
    between: list       # (Probe, its Comparison rows), one per point between L grid lines
    fingers: list       # Finger rows from direct sweeps
    table_fingers: list  # (device, width, ID/W over the reference's less 1) from the tables

    def failed(self):
        rows = self.points + [row for _, rows in self.between for row in rows]
        return [row for row in rows if not row.passed]


def check_tables(tables, corners, folder, jobs=0):
    """Direct runs at the check point, the spread points and between every pair of L grid lines,
    and direct sweeps of single fingers."""
    by_name = {corner.name: corner for corner in corners}
    if CHECK_CORNER not in by_name:
        raise DacresError(f"the limits have no corner {CHECK_CORNER}, where the tables are checked")
    folder = Path(folder)

    runs, groups = [], []       # groups: (kind, device, probes or finger width), in the order of runs
    for table in tables:
        grid = GRIDS[table.device]
        probes = []
        for width in table.w_um:
            lookup = Lookup(table, CHECK_CORNER, finger_w_um=float(width))
            point = lookup.point(current=1e-6, **CHECK_POINT).with_width(float(width))
            probes.append(Probe(point, f"W {width:g} um", CHECK_LIMITS, noise=True))
        lookup = Lookup(table, CHECK_CORNER, finger_w_um=SPREAD_FINGER_UM)
        for index, values in enumerate(SPREAD_POINTS, start=1):
            point = lookup.point(current=1e-6, **values).with_width(SPREAD_FINGER_UM)
            probes.append(Probe(point, f"W {SPREAD_FINGER_UM:g} um between grid lines {index}", None))
        runs.append(direct_run(probes, by_name[CHECK_CORNER], grid.sign, folder / table.device / "point",
                               f"{table.device} check point"))
        groups.append(("point", table.device, probes))

        for corner in corners:
            for width, probes in between_probes(table, corner.name).items():
                tag = f"between_{corner.name}_W{width:g}"
                runs.append(direct_run(probes, corner, grid.sign, folder / table.device / tag,
                                       f"{table.device} between grid lines {corner.name} W={width:g}u"))
                groups.append(("between", table.device, probes))

        for width in FINGER_WIDTHS_UM:
            runs.append(finger_run(table.device, grid.sign, by_name[CHECK_CORNER], width,
                                   folder / table.device / f"finger_W{width:g}"))
            groups.append(("finger", table.device, width))

    results = run_all(runs, jobs, label="tables check")
    check = Check(points=[], between=[], fingers=[], table_fingers=[])
    sweeps = {}
    for job, (kind, device, item), figures in zip(runs, groups, results):
        if kind == "finger":
            sweeps.setdefault(device, {})[item] = read_finger(job.folder / FINGER_FILE)
            continue
        for index, probe in enumerate(item):
            direct = direct_values(figures, index, probe.point.noise_frequency, noise=probe.noise)
            rows = compare(probe, direct)
            if kind == "point":
                check.points.extend(rows)
            else:
                check.between.append((probe, rows))

    for table in tables:
        check.fingers += finger_rows(table.device, sweeps[table.device], CHECK_POINT["gm_id"])
        reference = Lookup(table, CHECK_CORNER, finger_w_um=FINGER_REFERENCE_UM).point(current=1e-6, **CHECK_POINT)
        for width in table.w_um:
            point = Lookup(table, CHECK_CORNER, finger_w_um=float(width)).point(current=1e-6, **CHECK_POINT)
            check.table_fingers.append((table.device, float(width), point.id_w / reference.id_w - 1))
    return check


def worst_between(between):
    """For every device and quantity, the point between L grid lines with the greatest error."""
    worst = {}
    for probe, rows in between:
        for row in rows[:3]:
            key = (row.device, row.quantity)
            if key not in worst or abs(row.error) > abs(worst[key][1].error):
                worst[key] = (probe, row)
    return worst


# REPORT

def _percent(row, digits=3):
    return f"{row.error * 100:+{6 + digits}.{digits}f}%"


def check_report(tables, check):
    lines = [
        f"Tables against direct operating points at corner {CHECK_CORNER}: gm/ID = {CHECK_POINT['gm_id']:g} /V, "
        f"L = {CHECK_POINT['l_um']:g} um, VDS = {CHECK_POINT['vds']:g} V, VSB = {CHECK_POINT['vsb']:g} V, "
        f"one finger of W um. gm and gds of the direct runs are central differences over "
        f"{CHECK_STEP_V * 1000:g} mV of a drain current solved to 1e-8 and printed with 12 digits, and each "
        f"must match the model's own gm or gds within a tenth of its limit. The direct noise is the "
        f"model's own: sid for the white part and sfl over f^ef for flicker. The table's white part is "
        f"held to sid within {CHECK_THERMAL_TOLERANCE:.0%}, because it also holds gate and bulk resistance noise.",
        "",
        f"{'device':14s} {'quantity':52s} {'value':>13s} {'against':>13s} {'error':>10s}  result",
    ]
    for row in check.points:
        result = "shown" if row.tolerance is None else ("pass" if row.passed else f"FAIL (limit {row.tolerance:.2%})")
        lines.append(f"{row.device:14s} {row.name:52s} {row.value:13.7g} {row.reference:13.7g} "
                     f"{_percent(row, 4)}  {result}")

    low, high = BETWEEN_LIMITS[0], BETWEEN_LIMITS[2]
    lines += [
        "",
        f"Lookup between L grid lines against direct operating points: the geometric middle of every L "
        f"interval, gm/ID = {', '.join(f'{value:g}' for value in BETWEEN_GM_ID)} /V, "
        f"VDS = {BETWEEN_BIAS['vds']:g} V, VSB = {BETWEEN_BIAS['vsb']:g} V, one finger of W um, every corner. "
        f"Limits: ID and gm/ID {low:.0%}, gds {high:.0%}; the columns gm res and gds res are the central "
        f"differences against the model's own gm and gds, limits {BETWEEN_LIMITS[1] / RESOLUTION:.1%} "
        f"and {high / RESOLUTION:.1%}.",
        "",
        f"{'device':14s} {'corner':8s} {'W':>4s} {'L':>7s} {'L interval':>12s} {'gm/ID':>5s} {'ID':>9s} "
        f"{'gm/ID':>9s} {'gds':>9s} {'gm res':>10s} {'gds res':>10s}  result",
    ]
    for probe, rows in check.between:
        point = probe.point
        failed = [row.quantity for row in rows if not row.passed]
        lines.append(f"{point.device:14s} {point.corner:8s} {point.finger_w_um:4g} {point.l_um:7.4f} "
                     f"{probe.label:>12s} {point.gm_id:5g} " + " ".join(_percent(row) for row in rows[:3]) + " "
                     + " ".join(_percent(row, 4) for row in rows[3:5])
                     + ("  pass" if not failed else f"  FAIL ({', '.join(failed)})"))
    lines += ["", "Greatest error between L grid lines", ""]
    for (device, quantity), (probe, row) in worst_between(check.between).items():
        point = probe.point
        lines.append(f"{device:14s} {quantity:6s} {_percent(row)}  at {point.corner}, W = {point.finger_w_um:g} um, "
                     f"L = {point.l_um:.4f} um (between {probe.label} um), gm/ID = {point.gm_id:g} /V")

    lines += [
        "",
        f"Current per width of one finger over that of a {FINGER_REFERENCE_UM:g} um finger, less 1, at corner "
        f"{CHECK_CORNER}, L = {CHECK_POINT['l_um']:g} um, VDS = {CHECK_POINT['vds']:g} V, VSB = "
        f"{CHECK_POINT['vsb']:g} V, from direct sweeps in {FINGER_VGS_STEP * 1000:g} mV steps: at equal gm/ID "
        f"({CHECK_POINT['gm_id']:g} /V) and at equal VGS (where the {FINGER_REFERENCE_UM:g} um finger has that "
        f"gm/ID). The tables' own figure at equal gm/ID is shown beside the widths they hold.",
        "",
        f"{'device':14s} {'W':>5s} {'equal gm/ID':>12s} {'equal VGS':>10s} {'tables':>9s}",
    ]
    from_tables = {(device, width): value for device, width, value in check.table_fingers}
    for row in check.fingers:
        table_value = from_tables.get((row.device, row.w_um))
        lines.append(f"{row.device:14s} {row.w_um:5g} {row.gm_id_basis * 100:+11.1f}% {row.vgs_basis * 100:+9.1f}% "
                     + (f"{table_value * 100:+8.1f}%" if table_value is not None else f"{'':>9s}"))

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

    check = check_tables(tables, corners, out / "check", args.jobs)
    report = check_report(tables, check)
    try:
        out.mkdir(parents=True, exist_ok=True)
        (out / "check.txt").write_text(report)
    except OSError as error:
        raise DacresError(f"{out / 'check.txt'}: cannot write the check report ({error})") from None
    sys.stdout.write(report)

    written = [plots.between_plot(check.between, tables, BETWEEN_LIMITS, Path(args.plots))]
    for table in tables:
        written += plots.table_plots(table, Path(args.plots), PLOT_VDS, CHECK_CORNER)
    print(f"tables: plots written to {args.plots} ({len(written)} files)", file=sys.stderr)

    failed = check.failed()
    failed += [row for table in tables for row in slopes(table) if not row.passed]
    if failed:
        raise DacresError(f"{len(failed)} check(s) of the tables failed; see {out / 'check.txt'}; no table was written")
    for table in tables:
        path = out / f"{table.device}.npz"
        save_table(table, path)
        load_table(path)
        print(f"tables: {path}", file=sys.stderr)
