import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy

from . import DacresError, read_json, write_json
from .spice import KIT, Run, deck_template, ngspice_folder, run_all

# The fit, per device (not per pair of devices):
#
#   sigma^2(ID)/ID^2 = (k_beta^2 A_beta^2 + (gm/ID)^2 A_VT^2) / (m W L) + (k_W s_W / W)^2 + (k_L s_L / L)^2
#
# A_VT, A_beta, s_W and s_L are the spreads that the kit draws. The k are the nominal model's
# sensitivities of ID to each drawn parameter, relative to the ideal 1: k_beta = dln ID / dln mu,
# k_W = W dln ID / dW and k_L = -L dln ID / dL. With every k = 1 this is the plain area law with
# width and length terms; the plain fit is kept beside it for comparison.

DEVICES = {"sg13_hv_nmos": +1, "sg13_hv_pmos": -1}
L_MIN_UM = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.4}
PARAMETERS = ("a_beta", "a_vt", "s_w", "s_l")
UNITS = {"a_beta": ("%*um", 100.0), "a_vt": ("mV*um", 1000.0), "s_w": ("nm", 1000.0), "s_l": ("nm", 1000.0)}
KIT_NAMES = {"a_beta": "factuo", "a_vt": "delvto", "s_w": "dw", "s_l": "dl"}
KIT_MISMATCH_FILE = "sg13g2_moshv_mismatch.lib"

CORNER = "tt"
VDS = 1.0                              # V, drain to source, source and body grounded
GM_ID_TARGETS = (2.0, 5.0, 10.0, 15.0)  # 1/V, the bias points of every geometry
GM_ID_SPAN = (2.0, 15.0)               # what predict() accepts
SPAN_MARGIN = 0.005                    # predict() takes gm/ID this far outside the span, as the
                                       # bias points land within 0.1% of their targets
INSTANCES = 500                        # per netlist
NETLISTS = 4                           # per geometry, each with its own seed
MIN_INSTANCES = 400                    # per netlist
MIN_GEOMETRIES = 3
MIN_BIAS_POINTS = 3

RECOVERY_TOLERANCE = 0.10              # fitted against the kit's own parameters
PREDICTION_TOLERANCE = 0.10            # predict() against a geometry left out of the fit
GM_ID_AGREEMENT = 0.01                 # nominal gm/ID of the Monte Carlo run against the sensitivity run
DRAW_SIGMAS = 4.0                      # standard errors allowed in the checks of the drawn values
BOOTSTRAP = 200
BOOTSTRAP_SEED = 1

# sensitivity runs
STEP = 0.002                           # relative step of W and L
FACTUO_STEP = 0.001
VGS_STEP = 0.005
VGS_STOP = 3.3
CURRENT_FLOOR = 1e-12                  # A, a hundred times the solver's abstol
GM_ID_GRID = tuple(numpy.round(numpy.arange(1.5, 16.01, 0.25), 6))
W_GRID_UM = (0.5, 0.6, 0.7, 0.85, 1.0, 1.3, 1.6, 2.0, 2.5, 3.2, 4.0, 5.0, 6.5, 8.0, 10.0)
W_GRID_L_UM = 10.0                     # length of the width grid's devices
L_GRID_W_UM = 10.0                     # width of the length grid's devices
L_GRID_TAIL_UM = (0.5, 0.6, 0.8, 1.0, 1.3, 1.6, 2.0, 2.5, 3.2, 4.0, 5.0, 6.5, 8.0, 10.0, 13.0, 16.0, 20.0, 25.0, 30.0)

NOMINAL_FILE = "nominal.dat"
MOBILITY_FILE = "mobility.dat"
CURRENT_FILE = "currents.dat"
DRAWS_FILE = "draws.dat"
DRAW_PARAMETERS = ("w", "l", "delvto", "factuo")


# GEOMETRIES

@dataclasses.dataclass(frozen=True)
class Geometry:
    name: str
    w_um: float
    l_um: float
    m: int = 1
    role: str = "fit"        # fit, held_out, check, or sensitivity (nominal runs only)

    @property
    def label(self):
        text = f"{self.w_um:g}/{self.l_um:g} um"
        return text + (f" m={self.m}" if self.m != 1 else "")


def geometries(device):
    """The Monte Carlo geometries of a device: seven fitted ones from near the least area to about
    10 um2, a narrow and long one left out as a sub-unit source would be, and one with m = 4."""
    l_min = L_MIN_UM[device]
    return (
        Geometry("g1", 0.5, l_min),
        Geometry("g2", 10.0, l_min),
        Geometry("g3", 1.0, 1.0),
        Geometry("g4", 0.5, 2.0),
        Geometry("g5", 3.2, 3.2),
        Geometry("g6", 2.0, 5.0),
        Geometry("g7", 0.5, 12.0),
        Geometry("h1", 0.5, 18.2, role="held_out"),
        Geometry("c1", 1.5, 1.5, m=4, role="check"),
    )


DRAW_GEOMETRY = "g3"         # the draws are read back at this geometry


def draws_geometry(device):
    return next(geometry for geometry in geometries(device) if geometry.name == DRAW_GEOMETRY)


def l_grid(device):
    return (L_MIN_UM[device],) + tuple(value for value in L_GRID_TAIL_UM if value > L_MIN_UM[device])


def seed(device, geometry_index, netlist):
    """Fixed and distinct for every netlist, so that no two netlists repeat a draw."""
    return 100000 * (list(DEVICES).index(device) + 1) + 100 * (geometry_index + 1) + netlist + 1


# THE KIT'S OWN PARAMETERS

@dataclasses.dataclass(frozen=True)
class Coefficients:
    a_beta: float    # 1 * um, per device
    a_vt: float      # V * um, per device
    s_w: float       # um
    s_l: float       # um

    def as_dict(self):
        return {f"{name}_{UNITS[name][0].replace('*', '_').replace('%', 'pct')}": getattr(self, name) * UNITS[name][1]
                for name in PARAMETERS}

    def squares(self):
        return numpy.array([getattr(self, name) ** 2 for name in PARAMETERS])


def kit_parameters(device, path=None):
    """The spreads that the kit's mismatch library gives a device, per device, in um."""
    path = Path(path) if path else ngspice_folder() / "models" / KIT_MISMATCH_FILE
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise DacresError(f"{path}: cannot read the kit's mismatch parameters ({error})") from None
    stem = device.replace("sg13_", "sg13g2_")
    values = {}
    for name, kit_name in KIT_NAMES.items():
        pattern = re.compile(rf"^\s*\.param\s+{stem}_{kit_name}_mm\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise DacresError(f"{path}: {'no' if not found else 'more than one'} .param {stem}_{kit_name}_mm")
        try:
            value = float(found[0])
        except ValueError:
            raise DacresError(f"{path}: {stem}_{kit_name}_mm is not a number: {found[0]!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise DacresError(f"{path}: {stem}_{kit_name}_mm must be a positive number, not {found[0]!r}")
        values[name] = value
    # delvto and factuo are per sqrt(W L) in um2; dw and dl are in metres
    return Coefficients(a_beta=values["a_beta"], a_vt=values["a_vt"], s_w=values["s_w"] * 1e6, s_l=values["s_l"] * 1e6)


# SENSITIVITY RUN

@dataclasses.dataclass(frozen=True)
class Curve:
    """One nominal geometry on the strong-inversion side of its greatest gm/ID, VGS rising."""
    vgs: numpy.ndarray
    current: numpy.ndarray
    gm_id: numpy.ndarray
    k_w: numpy.ndarray
    k_l: numpy.ndarray
    k_beta: numpy.ndarray

    def at_gm_id(self, gm_id, name):
        """Interpolate a quantity at a gm/ID inside the curve's span (gm/ID falls as VGS rises)."""
        low, high = float(self.gm_id[-1]), float(self.gm_id[0])
        if not low <= gm_id <= high:
            raise DacresError(f"gm/ID {gm_id:g} is outside {low:.3g} to {high:.3g}")
        return float(numpy.interp(gm_id, self.gm_id[::-1], getattr(self, name)[::-1]))


def sensitivity_geometries(device):
    named = [("w" + str(index), w_um, W_GRID_L_UM) for index, w_um in enumerate(W_GRID_UM)]
    named += [("l" + str(index), L_GRID_W_UM, l_um) for index, l_um in enumerate(l_grid(device))]
    named += [(geometry.name, geometry.w_um, geometry.l_um) for geometry in geometries(device)]
    return [Geometry(name, w_um, l_um, role="sensitivity") for name, w_um, l_um in named]


def sensitivity_run(device, corner, folder):
    deck = deck_template("mismatch_sens.sp.j2").render(
        device=device, corner=corner, sign=DEVICES[device], vds=VDS, geometries=sensitivity_geometries(device),
        step=STEP, factuo_step=FACTUO_STEP, vgs_stop=VGS_STOP, vgs_step=VGS_STEP,
        nominal_file=NOMINAL_FILE, mobility_file=MOBILITY_FILE,
    )
    return Run(name=f"{device} sensitivities", folder=Path(folder), deck=deck, figures=("sensitivity_done",))


def _table(path, columns, rows=None):
    """Read a whitespace table of numbers; every line must hold the given count of columns."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise DacresError(f"{path}: cannot read ({error})") from None
    values = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise DacresError(f"{path} line {number}: {len(words)} columns, expected {columns}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise DacresError(f"{path} line {number}: not a row of numbers: {line.strip()[:80]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise DacresError(f"{path} line {number}: a value is not finite")
        values.append(row)
    if not values:
        raise DacresError(f"{path}: no rows")
    if rows is not None and len(values) != rows:
        raise DacresError(f"{path}: {len(values)} rows, expected {rows}")
    return numpy.array(values)


def read_curve(folder, geometry, sign):
    """The sensitivities of one geometry from the two sweeps of a sensitivity run."""
    where = f"sensitivity of {geometry.label}"
    count = round(VGS_STOP / VGS_STEP) + 1
    nominal = _table(Path(folder) / f"{geometry.name}_{NOMINAL_FILE}", 6, count)
    mobility = _table(Path(folder) / f"{geometry.name}_{MOBILITY_FILE}", 2, count)
    vgs = sign * nominal[:, 0]
    if not numpy.allclose(vgs, numpy.arange(count) * VGS_STEP, atol=1e-9) or \
            not numpy.allclose(sign * mobility[:, 0], vgs, atol=1e-9):
        raise DacresError(f"{where}: the sweeps do not run from 0 to {VGS_STOP:g} V in {VGS_STEP:g} V steps")
    # columns: VGS, gm, ide, then the drain currents of _n, _w and _l; ngspice gives the current
    # of a source from its + node through it, so the device's drain current has the other sign
    gm, ide = nominal[:, 1], nominal[:, 2]
    currents = [-sign * nominal[:, column] for column in (3, 4, 5)]
    raised = -sign * mobility[:, 1]

    # from the greatest gm/ID on, and from where it falls below the grid's top on; below 0.2 V
    # the currents are too small for gm/ID
    on = vgs >= 0.2
    gm_id = numpy.where(on, gm / numpy.where(ide > 0, ide, 1.0), 0.0)
    top = int(numpy.argmax(gm_id))
    start = top + int(numpy.argmax(gm_id[top:] <= GM_ID_GRID[-1] + 1.0))
    branch = slice(start, None)
    base = currents[0][branch]
    if numpy.any(base <= CURRENT_FLOOR) or numpy.any(ide[branch] <= 0) or any(numpy.any(c[branch] <= 0) for c in currents[1:]) \
            or numpy.any(raised[branch] <= 0):
        raise DacresError(f"{where}: a drain current is {CURRENT_FLOOR:g} A or less above VGS = {vgs[start]:g} V")
    if numpy.any(numpy.abs(ide[branch] / base - 1) > 0.01):
        raise DacresError(f"{where}: the op variable ide and the drain source's current differ by more than 1%")
    falling = gm_id[branch]
    if numpy.any(numpy.diff(falling) >= 0):
        raise DacresError(f"{where}: gm/ID does not fall steadily from its greatest value")
    return Curve(
        vgs=vgs[branch], current=base, gm_id=falling,
        k_w=(currents[1][branch] / base - 1) / STEP,
        k_l=-(currents[2][branch] / base - 1) / STEP,
        k_beta=(raised[branch] / base - 1) / FACTUO_STEP,
    )


@dataclasses.dataclass(frozen=True)
class Sensitivity:
    """Sensitivities on gm/ID grids: k_W against finger width (at L = W_GRID_L_UM), k_L and k_beta
    against length (at W = L_GRID_W_UM)."""
    gm_id: numpy.ndarray
    w_um: numpy.ndarray
    l_um: numpy.ndarray
    k_w: numpy.ndarray       # (w, gm_id)
    k_l: numpy.ndarray       # (l, gm_id)
    k_beta: numpy.ndarray    # (l, gm_id)

    def at(self, name, size_um, gm_id):
        axis = self.w_um if name == "k_w" else self.l_um
        table = getattr(self, name)
        if not axis[0] * (1 - 1e-9) <= size_um <= axis[-1] * (1 + 1e-9):
            what = "finger width" if name == "k_w" else "length"
            raise DacresError(f"{what} {size_um:g} um is outside the sensitivity grid, {axis[0]:g} to {axis[-1]:g} um")
        if not self.gm_id[0] <= gm_id <= self.gm_id[-1]:
            raise DacresError(f"gm/ID {gm_id:g} is outside the sensitivity grid, {self.gm_id[0]:g} to {self.gm_id[-1]:g}")
        # linear in log size and in gm/ID
        position = numpy.interp(math.log(size_um), numpy.log(axis), numpy.arange(len(axis)))
        low = min(int(position), len(axis) - 2)
        fraction = position - low
        row = (1 - fraction) * table[low] + fraction * table[low + 1]
        return float(numpy.interp(gm_id, self.gm_id, row))

    def as_dict(self):
        return {"gm_id": self.gm_id.tolist(), "w_um": self.w_um.tolist(), "l_um": self.l_um.tolist(),
                "w_grid_l_um": W_GRID_L_UM, "l_grid_w_um": L_GRID_W_UM,
                "k_w": self.k_w.tolist(), "k_l": self.k_l.tolist(), "k_beta": self.k_beta.tolist()}


def sensitivity_tables(device, curves):
    grid = numpy.array(GM_ID_GRID)

    def rows(prefix, sizes, name):
        table = []
        for index, size in enumerate(sizes):
            curve = curves[f"{prefix}{index}"]
            try:
                table.append([curve.at_gm_id(value, name) for value in grid])
            except DacresError as error:
                what = "W" if prefix == "w" else "L"
                raise DacresError(f"{device} sensitivity at {what} = {size:g} um: {error}") from None
        return numpy.array(table)

    lengths = l_grid(device)
    return Sensitivity(gm_id=grid, w_um=numpy.array(W_GRID_UM), l_um=numpy.array(lengths),
                       k_w=rows("w", W_GRID_UM, "k_w"), k_l=rows("l", lengths, "k_l"),
                       k_beta=rows("l", lengths, "k_beta"))


# MONTE CARLO RUNS

def mc_run(device, corner, geometry, bias_vgs, count, run_seed, folder, draws=False):
    deck = deck_template("mismatch_mc.sp.j2").render(
        device=device, corner=corner, sign=DEVICES[device], vds=VDS, w_um=geometry.w_um, l_um=geometry.l_um,
        m=geometry.m, count=count, bias_vgs=bias_vgs, draws=draws, draw_parameters=DRAW_PARAMETERS,
        current_file=CURRENT_FILE, draws_file=DRAWS_FILE,
    )
    return Run(name=f"{device} {geometry.label} seed {run_seed}", folder=Path(folder), deck=deck,
               figures=("mc_done",), seed=run_seed)


@dataclasses.dataclass(frozen=True)
class Sample:
    """One Monte Carlo netlist: the nominal device and every instance at each bias point."""
    vgs: numpy.ndarray        # (bias,)
    gm_id: numpy.ndarray      # (bias,) of the nominal device
    nominal: numpy.ndarray    # (bias,) A
    currents: numpy.ndarray   # (instance, bias) A


def read_sample(folder, count, bias_vgs, sign):
    path = Path(folder) / CURRENT_FILE
    data = _table(path, 1 + 4 + count, len(bias_vgs))
    vgs = sign * data[:, 1]
    if not numpy.allclose(vgs, bias_vgs, atol=1e-6):
        raise DacresError(f"{path}: the gate voltages {vgs.tolist()} are not the bias points {list(bias_vgs)}")
    gm, ide = data[:, 2], data[:, 3]
    nominal = -sign * data[:, 4]
    currents = -sign * data[:, 5:].T
    if numpy.any(ide <= 0) or numpy.any(nominal <= 0) or numpy.any(currents <= 0):
        raise DacresError(f"{path}: a drain current is not positive")
    return Sample(vgs=numpy.array(bias_vgs, dtype=float), gm_id=gm / ide, nominal=nominal, currents=currents)


def read_draws(folder, count):
    """The values that each instance drew: W and L in um, delvto in V, factuo."""
    path = Path(folder) / DRAWS_FILE
    data = _table(path, 1 + len(DRAW_PARAMETERS) * count, 1)
    values = data[0, 1:].reshape(count, len(DRAW_PARAMETERS))
    values[:, :2] *= 1e6
    return values


# POINTS OF THE FIT

@dataclasses.dataclass(frozen=True)
class Point:
    """sigma(ID)/ID of one geometry at one bias point, or of a combination of two bias points in
    which the threshold term cancels; loadings are the multipliers of each coefficient."""
    geometry: Geometry
    gm_id: float
    vgs: float
    sigma: float             # standard deviation of ID / ID(nominal) - 1
    instances: int
    loadings: numpy.ndarray  # of a_beta, a_vt, s_w, s_l
    combination: bool = False

    def model(self, squares):
        return math.sqrt(float(self.loadings ** 2 @ squares))


def loadings(geometry, gm_id, k_beta=1.0, k_w=1.0, k_l=1.0):
    area = math.sqrt(geometry.m * geometry.w_um * geometry.l_um)
    return numpy.array([k_beta / area, gm_id / area, k_w / geometry.w_um, k_l / geometry.l_um])


def deviations(samples):
    """ID / ID(nominal) - 1 of every instance of one geometry, netlists stacked."""
    first = samples[0]
    for sample in samples[1:]:
        if not numpy.allclose(sample.nominal, first.nominal, rtol=1e-9) or not numpy.allclose(sample.vgs, first.vgs):
            raise DacresError("the nominal device differs between the netlists of one geometry")
    return numpy.vstack([sample.currents for sample in samples]) / first.nominal - 1


@dataclasses.dataclass(frozen=True)
class Measured:
    """Every instance of one geometry: deviations (instance, bias) at the nominal gm/ID of each bias."""
    geometry: Geometry
    x: numpy.ndarray
    gm_id: numpy.ndarray
    vgs: numpy.ndarray

    @classmethod
    def from_samples(cls, geometry, samples):
        return cls(geometry, deviations(samples), samples[0].gm_id, samples[0].vgs)

    def resampled(self, generator):
        pick = generator.integers(0, self.x.shape[0], self.x.shape[0])
        return dataclasses.replace(self, x=self.x[pick])


def geometry_points(measured, curve=None):
    """Points at each bias point and one combination of the lowest and highest gm/ID in which the
    threshold term cancels. Without a curve every sensitivity is 1 (the plain fit)."""
    geometry, x, gm_id = measured.geometry, measured.x, measured.gm_id
    count = x.shape[0]
    found = []
    vectors = []
    for b in range(len(gm_id)):
        k = {name: curve.at_gm_id(float(gm_id[b]), name) for name in ("k_beta", "k_w", "k_l")} if curve else {}
        vector = loadings(geometry, float(gm_id[b]), **k)
        vectors.append(vector)
        found.append(Point(geometry, float(gm_id[b]), float(measured.vgs[b]), float(numpy.std(x[:, b], ddof=1)),
                           count, vector))
    low, high = int(numpy.argmin(gm_id)), int(numpy.argmax(gm_id))
    if low != high:
        ratio = gm_id[low] / gm_id[high]
        combined = x[:, low] - ratio * x[:, high]
        # each drawn parameter moves both bias points the same way, so its loadings subtract;
        # the threshold's cancel
        vector = numpy.abs(vectors[low] - ratio * vectors[high])
        vector[1] = 0.0
        found.append(Point(geometry, float(gm_id[low]), float(measured.vgs[low]),
                           float(numpy.std(combined, ddof=1)), count, vector, combination=True))
    return found


# THE FIT

def check_points(points):
    """Refuse a fit that the points cannot carry."""
    plain = [point for point in points if not point.combination]
    names = []
    for point in plain:
        if point.geometry.name not in names:
            names.append(point.geometry.name)
    if len(names) < MIN_GEOMETRIES:
        raise DacresError(f"the fit needs at least {MIN_GEOMETRIES} geometries, not {len(names)}")
    for name in names:
        bias = {round(point.gm_id, 9) for point in plain if point.geometry.name == name}
        if len(bias) < MIN_BIAS_POINTS:
            label = next(point.geometry.label for point in plain if point.geometry.name == name)
            raise DacresError(f"the fit needs at least {MIN_BIAS_POINTS} bias points at every geometry; "
                              f"{label} has {len(bias)}")
    for point in points:
        if not (math.isfinite(point.sigma) and point.sigma > 0) or not numpy.all(numpy.isfinite(point.loadings)):
            raise DacresError(f"the point at {point.geometry.label}, gm/ID {point.gm_id:.3g} has no usable spread")


def solve(points):
    """Least squares in the squared coefficients, each point's variance weighted by itself."""
    from scipy.optimize import lsq_linear

    rows = numpy.array([point.loadings ** 2 / point.sigma ** 2 for point in points])
    result = lsq_linear(rows, numpy.ones(len(points)), bounds=(0.0, numpy.inf), method="bvls")
    if not result.success:
        raise DacresError(f"the least-squares fit did not converge ({result.message})")
    return result.x


@dataclasses.dataclass(frozen=True)
class Fit:
    squares: numpy.ndarray    # a_beta^2, a_vt^2, s_w^2, s_l^2
    spread: numpy.ndarray     # relative standard error of each coefficient, by resampling instances
    points: tuple
    plain: bool

    @property
    def coefficients(self):
        return Coefficients(*numpy.sqrt(self.squares))

    def residual(self, point):
        return point.model(self.squares) / point.sigma - 1


def fit(measured, curves=None, resamples=BOOTSTRAP):
    """Fit the coefficients to the Monte Carlo of the given geometries. curves (by geometry name)
    give the sensitivities; without them the plain area law is fitted."""
    def points_of(group):
        found = []
        for item in group:
            found += geometry_points(item, curves[item.geometry.name] if curves else None)
        return found

    points = points_of(measured)
    check_points(points)
    squares = solve(points)
    zero = [name for name, value in zip(PARAMETERS, squares) if value <= 0]
    if zero:
        raise DacresError(f"the fit leaves {', '.join(zero)} at zero; the geometries and bias points do not resolve it")

    generator = numpy.random.default_rng(BOOTSTRAP_SEED)
    draws = numpy.array([solve(points_of([item.resampled(generator) for item in measured]))
                         for _ in range(resamples)]) if resamples else numpy.empty((0, len(PARAMETERS)))
    spread = numpy.std(numpy.sqrt(draws), axis=0, ddof=1) / numpy.sqrt(squares) if resamples > 1 \
        else numpy.full(len(PARAMETERS), numpy.nan)
    return Fit(squares=squares, spread=spread, points=tuple(points), plain=curves is None)


def worst(items, value):
    """The item with the greatest magnitude of value(item); the first of equals."""
    items = list(items)
    if not items:
        raise DacresError("nothing to pick the worst of")
    magnitudes = [abs(value(item)) for item in items]
    if not all(math.isfinite(magnitude) for magnitude in magnitudes):
        raise DacresError("a value to pick the worst of is not finite")
    return items[int(numpy.argmax(magnitudes))]


# PREDICTION

@dataclasses.dataclass(frozen=True)
class DeviceModel:
    device: str
    coefficients: Coefficients
    sensitivity: Sensitivity
    span: tuple = GM_ID_SPAN


def predict(model, l_um, gm_id, *, finger_w_um=None, total_w_um=None, fingers=1, m=1):
    """sigma(ID)/ID of one kit device of length l_um, drawn as fingers of one width with multiplier
    m, at a gm/ID, by the fit. The width is given by keyword, either as the finger width, as
    Lookup takes it, or as the total width of all fingers, never both. The kit draws one width and
    one length for all m copies of an instance, so only the area terms fall with m."""
    for name, value in (("L", l_um), ("gm/ID", gm_id)):
        if not _positive(value):
            raise DacresError(f"{name} must be a positive number, not {value!r}")
    for name, value in (("m", m), ("fingers", fingers)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DacresError(f"{name} must be a whole number of 1 or more, not {value!r}")
    if (finger_w_um is None) == (total_w_um is None):
        raise DacresError("give the width either as finger_w_um or as total_w_um")
    if finger_w_um is not None:
        if not _positive(finger_w_um):
            raise DacresError(f"finger width must be a positive number, not {finger_w_um!r}")
        total_w_um = finger_w_um * fingers
    else:
        if not _positive(total_w_um):
            raise DacresError(f"total width must be a positive number, not {total_w_um!r}")
        finger_w_um = total_w_um / fingers
    low, high = model.span
    if not low * (1 - SPAN_MARGIN) <= gm_id <= high * (1 + SPAN_MARGIN):
        raise DacresError(f"gm/ID {gm_id:g} is outside the span of the fit, {low:g} to {high:g}")

    # the kit draws the total width, and the model's sensitivity to it depends on the finger width
    sensitivity = model.sensitivity
    k_w = sensitivity.at("k_w", finger_w_um, gm_id)
    k_l = sensitivity.at("k_l", l_um, gm_id)
    k_beta = sensitivity.at("k_beta", l_um, gm_id)
    vector = loadings(Geometry("p", total_w_um, l_um, m), gm_id, k_beta=k_beta, k_w=k_w, k_l=k_l)
    return math.sqrt(float(vector ** 2 @ model.coefficients.squares()))


def _positive(value):
    return _finite(value) and value > 0


def predicted_curves(model, geometries, count=60):
    """predict() over the span of the fit for each single-finger geometry, as the plot draws it."""
    span = numpy.linspace(model.span[0], model.span[1], count)
    return {geometry: (span, numpy.array([predict(model, geometry.l_um, float(gm_id), finger_w_um=geometry.w_um,
                                                  m=geometry.m) for gm_id in span]))
            for geometry in geometries}


# CHECKS

@dataclasses.dataclass(frozen=True)
class Row:
    device: str
    check: str
    text: str         # the figures, as the report shows them
    passed: bool


def ratio_row(device, check, value, reference, tolerance, unit="", scale=1.0):
    error = value / reference - 1 if reference else math.inf
    passed = math.isfinite(error) and abs(error) <= tolerance
    text = f"{value * scale:.4g} against {reference * scale:.4g}{unit}, {error * 100:+.1f}% (limit +-{tolerance * 100:.3g}%)"
    return Row(device, check, text, passed)


def recovery_rows(device, fitted, kit):
    rows = []
    for name in PARAMETERS:
        unit, scale = UNITS[name]
        rows.append(ratio_row(device, f"recovers the kit's {name}", getattr(fitted, name), getattr(kit, name),
                              RECOVERY_TOLERANCE, " " + unit, scale))
    return rows


def prediction_rows(device, model, measured, what):
    rows = []
    for b, gm_id in enumerate(measured.gm_id):
        geometry = measured.geometry
        sigma = float(numpy.std(measured.x[:, b], ddof=1))
        predicted = predict(model, geometry.l_um, float(gm_id), finger_w_um=geometry.w_um, m=geometry.m)
        rows.append(ratio_row(device, f"{what} {geometry.label} at gm/ID {gm_id:.3g}, predicted sigma(ID)/ID",
                              predicted, sigma, PREDICTION_TOLERANCE, " %", 100.0))
    return rows


def draw_rows(device, geometry, kit, first, again, other):
    """Each instance draws its own values, of the kit's size, and the seed sets them."""
    count = first.shape[0]
    limit = DRAW_SIGMAS / math.sqrt(count)
    rows = []

    difference = float(numpy.max(numpy.abs(first - again)))
    rows.append(Row(device, "one seed draws the same values twice",
                    f"largest difference {difference:.3g}", difference == 0.0))
    r = float(numpy.corrcoef(first[:, 2], other[:, 2])[0, 1])
    rows.append(Row(device, "another seed draws other values",
                    f"correlation of delvto between the seeds {r:+.3f} (limit +-{limit:.3f})", abs(r) <= limit))

    area = math.sqrt(geometry.m * geometry.w_um * geometry.l_um)
    expected = {"w": (geometry.w_um, kit.s_w, " nm", 1000.0), "l": (geometry.l_um, kit.s_l, " nm", 1000.0),
                "delvto": (0.0, kit.a_vt / area, " mV", 1000.0), "factuo": (1.0, kit.a_beta / area, " %", 100.0)}
    for index, name in enumerate(DRAW_PARAMETERS):
        nominal, sigma, unit, scale = expected[name]
        values = first[:, index]
        spread = float(numpy.std(values, ddof=1))
        relative = DRAW_SIGMAS / math.sqrt(2 * (count - 1))
        rows.append(ratio_row(device, f"standard deviation of the drawn {name}", spread, sigma, relative, unit, scale))
        shift = (float(numpy.mean(values)) - nominal) / (sigma / math.sqrt(count))
        rows.append(Row(device, f"mean of the drawn {name}", f"{shift:+.2f} standard errors from {nominal:g} "
                        f"(limit +-{DRAW_SIGMAS:g})", abs(shift) <= DRAW_SIGMAS))
        distinct = len(numpy.unique(values))
        rows.append(Row(device, f"every instance draws its own {name}", f"{distinct} distinct values of {count}",
                        distinct == count))
        lag = float(numpy.corrcoef(values[:-1], values[1:])[0, 1])
        rows.append(Row(device, f"neighbouring instances' {name}", f"correlation {lag:+.3f} (limit +-{limit:.3f})",
                        abs(lag) <= limit))
    for i in range(len(DRAW_PARAMETERS)):
        for j in range(i + 1, len(DRAW_PARAMETERS)):
            r = float(numpy.corrcoef(first[:, i], first[:, j])[0, 1])
            rows.append(Row(device, f"drawn {DRAW_PARAMETERS[i]} against {DRAW_PARAMETERS[j]}",
                            f"correlation {r:+.3f} (limit +-{limit:.3f})", abs(r) <= limit))
    return rows


def agreement_row(device, pairs):
    """The nominal gm/ID of the Monte Carlo netlists against the sensitivity run at the same VGS;
    pairs are (label, Monte Carlo, sensitivity run)."""
    label, mc, sweep = worst(pairs, lambda pair: pair[1] / pair[2] - 1)
    error = mc / sweep - 1
    return Row(device, "nominal gm/ID of the Monte Carlo against the sensitivity run",
               f"largest difference {error * 100:+.3f}% at {label} (limit +-{GM_ID_AGREEMENT * 100:g}%)",
               abs(error) <= GM_ID_AGREEMENT)


# REPORT AND DESIGN FILE

def check_report(rows, fits):
    lines = ["# Second check of the mismatch fit (written by dacres mismatch)", ""]
    for device, (weighted, plain) in fits.items():
        for title, result in (("fit with the model's sensitivities", weighted), ("plain area law, shown only", plain)):
            coefficients = result.coefficients
            figures = ", ".join(f"{name} {getattr(coefficients, name) * UNITS[name][1]:.4g} {UNITS[name][0]}"
                                f" (+-{result.spread[index] * 100:.1f}%)" for index, name in enumerate(PARAMETERS))
            point = worst(result.points, result.residual)
            lines.append(f"{device}, {title}: {figures}; worst residual {result.residual(point) * 100:+.1f}% "
                         f"at {point.geometry.label}, gm/ID {point.gm_id:.3g}"
                         f"{' (threshold-free combination)' if point.combination else ''}")
    lines.append("")
    for row in rows:
        lines.append(f"{'pass' if row.passed else 'FAIL'}  {row.device}  {row.check}: {row.text}")
    failed = sum(not row.passed for row in rows)
    lines += ["", f"{len(rows) - failed} of {len(rows)} checks pass" + (f", {failed} FAIL" if failed else ""), ""]
    return "\n".join(lines)


def _point_record(fit_result, point):
    return {
        "geometry": point.geometry.name, "w_um": point.geometry.w_um, "l_um": point.geometry.l_um,
        "m": point.geometry.m, "gm_id": round(point.gm_id, 4), "vgs": round(point.vgs, 6),
        "combination": point.combination, "instances": point.instances,
        "sigma_pct": round(point.sigma * 100, 5),
        "fit_pct": round(point.model(fit_result.squares) * 100, 5),
        "residual_pct": round(fit_result.residual(point) * 100, 3),
    }


def _fit_record(fit_result, kit):
    coefficients = fit_result.coefficients
    point = worst(fit_result.points, fit_result.residual)
    return {
        "coefficients": coefficients.as_dict(),
        "standard_error_pct": {name: round(float(fit_result.spread[index]) * 100, 3) for index, name in enumerate(PARAMETERS)},
        "against_kit_pct": {name: round((getattr(coefficients, name) / getattr(kit, name) - 1) * 100, 3) for name in PARAMETERS},
        "worst_residual_pct": round(fit_result.residual(point) * 100, 3),
        "points": [_point_record(fit_result, item) for item in fit_result.points],
    }


def _prediction_records(model, measured):
    records = []
    for b, gm_id in enumerate(measured.gm_id):
        geometry = measured.geometry
        sigma = float(numpy.std(measured.x[:, b], ddof=1))
        predicted = predict(model, geometry.l_um, float(gm_id), finger_w_um=geometry.w_um, m=geometry.m)
        records.append({"w_um": geometry.w_um, "l_um": geometry.l_um, "m": geometry.m, "gm_id": round(float(gm_id), 4),
                        "instances": int(measured.x.shape[0]), "sigma_pct": round(sigma * 100, 5),
                        "predicted_pct": round(predicted * 100, 5), "error_pct": round((predicted / sigma - 1) * 100, 3)})
    return records


def design_record(settings, devices):
    return {
        "generated": "by dacres mismatch (make mismatch); do not edit",
        "kit": KIT,
        "per": "device: each coefficient is the spread of one device, not of the difference of a pair",
        "formula": "sigma^2(ID)/ID^2 = (k_beta^2 a_beta^2 + (gm/ID)^2 a_vt^2)/(m W L) + (k_w s_w/W)^2 + (k_l s_l/L)^2",
        **settings,
        "devices": devices,
    }


def write_design(record, path):
    """Write the fit, and put it in place only when it reads back whole."""
    write_json(record, path, load_mismatch, "mismatch fit")


def load_mismatch(path):
    """Read build/mismatch.json back into one DeviceModel per device."""
    path = Path(path)

    def fail(reason):
        raise DacresError(f"{path}: {reason}")

    record = read_json(path, "mismatch fit", "make mismatch")
    if record.get("kit") != KIT:
        fail(f"kit {record.get('kit')!r} is not {KIT}")
    devices = record.get("devices")
    if not isinstance(devices, dict) or not devices:
        fail("holds no devices")
    span = record.get("gm_id_span")
    if not (isinstance(span, list) and len(span) == 2 and all(_finite(value) for value in span) and 0 < span[0] < span[1]):
        fail(f"gm_id_span must be two rising positive numbers, not {span!r}")

    models = {}
    for device, entry in devices.items():
        where = f"device {device}"
        if device not in DEVICES:
            fail(f"{where} is not one of {', '.join(DEVICES)}")
        try:
            coefficients = entry["fit"]["coefficients"]
            values = {}
            for name in PARAMETERS:
                unit, scale = UNITS[name]
                key = f"{name}_{unit.replace('*', '_').replace('%', 'pct')}"
                value = coefficients[key]
                if not _finite(value) or value <= 0:
                    fail(f"{where}: {key} must be a positive number, not {value!r}")
                values[name] = value / scale
            table = entry["sensitivity"]
            arrays = {}
            for key in ("gm_id", "w_um", "l_um", "k_w", "k_l", "k_beta"):
                try:
                    arrays[key] = numpy.array(table[key], dtype=float)
                except (TypeError, ValueError):
                    fail(f"{where}: sensitivity {key} is not an array of numbers")
                if not numpy.all(numpy.isfinite(arrays[key])):
                    fail(f"{where}: sensitivity {key} holds a value that is not finite")
        except (KeyError, TypeError) as error:
            fail(f"{where}: missing {error}")
        for key in ("gm_id", "w_um", "l_um"):
            axis = arrays[key]
            if axis.ndim != 1 or len(axis) < 2 or numpy.any(numpy.diff(axis) <= 0) or axis[0] <= 0:
                fail(f"{where}: sensitivity {key} must be at least two rising positive numbers")
        for key, axis in (("k_w", "w_um"), ("k_l", "l_um"), ("k_beta", "l_um")):
            shape = (len(arrays[axis]), len(arrays["gm_id"]))
            if arrays[key].shape != shape:
                fail(f"{where}: sensitivity {key} has shape {arrays[key].shape}, expected {shape}")
            if numpy.any(arrays[key] <= 0):
                fail(f"{where}: sensitivity {key} holds a value that is not positive")
        if span[0] < arrays["gm_id"][0] or span[1] > arrays["gm_id"][-1]:
            fail(f"{where}: the sensitivity grid does not cover gm/ID {span[0]:g} to {span[1]:g}")
        models[device] = DeviceModel(device, Coefficients(**values), Sensitivity(**arrays), tuple(span))
    return models


def _finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


# MAIN

def bias_points(curve, label):
    try:
        return [round(curve.at_gm_id(target, "vgs"), 6) for target in GM_ID_TARGETS]
    except DacresError as error:
        raise DacresError(f"bias points of {label}: {error}") from None


def main(args):
    from .corners import load_corners
    from . import plots

    corners = {corner.name: corner for corner in load_corners(args.limits)}
    if CORNER not in corners:
        raise DacresError(f"{args.limits}: no corner {CORNER}, whose mismatch section the fit uses")
    corner = corners[CORNER]
    devices = args.devices or list(DEVICES)
    unknown = [device for device in devices if device not in DEVICES]
    if unknown:
        raise DacresError(f"unknown device {', '.join(unknown)} (known: {', '.join(DEVICES)})")
    for name, value, least in (("instances", args.instances, MIN_INSTANCES), ("netlists", args.netlists, 1)):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise DacresError(f"--{name} must be a whole number of {least} or more, not {value!r}")
    out = Path(args.out)
    runs_folder = out / "runs"

    # NOMINAL SENSITIVITIES
    print(f"mismatch: sensitivities of {len(devices)} device(s), {sum(len(sensitivity_geometries(d)) for d in devices)} "
          f"geometries, nominal model", file=sys.stderr, flush=True)
    sensitivity = [sensitivity_run(device, corner, runs_folder / device / "sensitivity") for device in devices]
    run_all(sensitivity, args.jobs, label="mismatch")
    curves, tables = {}, {}
    for device, job in zip(devices, sensitivity):
        curves[device] = {geometry.name: read_curve(job.folder, geometry, DEVICES[device])
                          for geometry in sensitivity_geometries(device)}
        tables[device] = sensitivity_tables(device, curves[device])

    # MONTE CARLO
    jobs, index = [], {}
    for device in devices:
        for gi, geometry in enumerate(geometries(device)):
            bias = bias_points(curves[device][geometry.name], f"{device} {geometry.label}")
            for netlist in range(args.netlists):
                run_seed = seed(device, gi, netlist)
                folder = runs_folder / device / f"{geometry.name}_seed{run_seed}"
                index[(device, geometry.name, netlist)] = len(jobs)
                jobs.append((mc_run(device, corner, geometry, bias, args.instances, run_seed, folder), bias))
        draw_geometry = draws_geometry(device)
        bias = bias_points(curves[device][draw_geometry.name], f"{device} {draw_geometry.label}")[:1]
        for tag, run_seed in (("first", seed(device, 90, 0)), ("again", seed(device, 90, 0)), ("other", seed(device, 90, 1))):
            folder = runs_folder / device / f"draws_{tag}_seed{run_seed}"
            index[(device, "draws", tag)] = len(jobs)
            jobs.append((mc_run(device, corner, draw_geometry, bias, args.instances, run_seed, folder, draws=True), bias))
    print(f"mismatch: {len(jobs)} Monte Carlo netlists of {args.instances} instances", file=sys.stderr, flush=True)
    run_all([job for job, _ in jobs], args.jobs, label="mismatch")

    # FIT AND CHECKS
    rows, fits, records, extra = [], {}, {}, {}
    for device in devices:
        sign = DEVICES[device]
        kit = kit_parameters(device)
        measured, pairs = {}, []
        for geometry in geometries(device):
            samples = []
            for netlist in range(args.netlists):
                job, bias = jobs[index[(device, geometry.name, netlist)]]
                samples.append(read_sample(job.folder, args.instances, bias, sign))
            measured[geometry.name] = Measured.from_samples(geometry, samples)
            curve = curves[device][geometry.name]
            for b, vgs in enumerate(samples[0].vgs):
                pairs.append((f"{geometry.label}, VGS {vgs:.3f} V", float(samples[0].gm_id[b]),
                              float(numpy.interp(vgs, curve.vgs, curve.gm_id))))
        fitted = [measured[g.name] for g in geometries(device) if g.role == "fit"]
        weighted = fit(fitted, curves[device])
        plain = fit(fitted)
        fits[device] = (weighted, plain)
        model = DeviceModel(device, weighted.coefficients, tables[device])

        rows += recovery_rows(device, weighted.coefficients, kit)
        held_out = [measured[g.name] for g in geometries(device) if g.role == "held_out"]
        checked = [measured[g.name] for g in geometries(device) if g.role == "check"]
        extra[device] = held_out + checked
        for item in held_out:
            rows += prediction_rows(device, model, item, "left out of the fit:")
        for item in checked:
            rows += prediction_rows(device, model, item, "with m > 1:")
        draws = {tag: read_draws(jobs[index[(device, "draws", tag)]][0].folder, args.instances)
                 for tag in ("first", "again", "other")}
        rows += draw_rows(device, draws_geometry(device), kit, draws["first"], draws["again"], draws["other"])
        rows.append(agreement_row(device, pairs))

        records[device] = {
            "kit": kit.as_dict(),
            "fit": _fit_record(weighted, kit),
            "plain": _fit_record(plain, kit),
            "held_out": [record for item in held_out for record in _prediction_records(model, item)],
            "m_check": [record for item in checked for record in _prediction_records(model, item)],
            "sensitivity": tables[device].as_dict(),
        }

    report = check_report(rows, fits)
    try:
        out.mkdir(parents=True, exist_ok=True)
        (out / "check.txt").write_text(report)
    except OSError as error:
        raise DacresError(f"{out / 'check.txt'}: cannot write the check report ({error})") from None
    sys.stdout.write(report)
    curves = {}
    for device in devices:
        model = DeviceModel(device, fits[device][0].coefficients, tables[device])
        curves[device] = predicted_curves(model, geometries(device))
    written = plots.mismatch_plot(fits, curves, extra, Path(args.plots))
    print(f"mismatch: plot written to {written}", file=sys.stderr)

    failed = [row for row in rows if not row.passed]
    if failed:
        raise DacresError(f"{len(failed)} check(s) of the mismatch fit failed; see {out / 'check.txt'}; "
                          f"{args.json} was not written")
    settings = {"corner": CORNER, "temp_c": corner.temp, "vds_v": VDS, "vsb_v": 0.0,
                "gm_id_targets": list(GM_ID_TARGETS), "gm_id_span": list(GM_ID_SPAN),
                "instances_per_netlist": args.instances, "netlists_per_geometry": args.netlists}
    write_design(design_record(settings, records), args.json)
    print(f"mismatch: {args.json}", file=sys.stderr)
