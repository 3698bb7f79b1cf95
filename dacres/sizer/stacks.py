import dataclasses
import math
from pathlib import Path

import numpy

from .. import DacresError
from ..mismatch import FACTUO_STEP, Geometry, loadings
from ..mismatch import STEP as MISMATCH_STEP
from ..spice import Run, deck_template, run_all
from .ratios import Least, confidences, least_confidence
from .search import Design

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
