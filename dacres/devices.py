"""Cascode, switch and bias of the source array, and the predictions of the full-scale rows.

Every device is the kit's sg13_hv_pmos in fingers of the gm/ID table's finger width. Operating
points come from the table through the currents of devices in series (Lookup.at_vgs), at every
locked corner:

- A unit cell is its source device (gate on VB) under a cascode (gate on VC), both in the array's
  n-well on VDD. Its output resistance is r1 + r2 + (gm2 + gmb2) r2 r1.
- The reference is N_R unit cells whose drains are joined at VB, the gate line of every source
  device, and a level-shift device from VB down to VC (gate and drain on VC, body on VB in an
  n-well of its own). IREF is drawn out of VC. The reference cells sit at the array's VSD, which
  the level shift puts at VSG_R + VSG_shift - VSG_cascode, and their cascode at
  VSG_R - VSD_R, which must not fall into triode.
- Every source drives a switch pair whose on device has 0 V on its gate. Its body is either the
  array's n-well (VDD) or an n-well of its own tied to the pair's common source.

Noise is counted at the output at full scale: every source device through its cascode and
switch, the cascodes and switches through their source impedances, the reference cells times
the mirror ratio M = I_FS / IREF through the VB filter where there is one, the filter resistor
times the array's gm, and VC through the source devices' gds. The last is an upper bound: VC moves
the reference cells' VSD as it moves the array's, and the reference takes most of it back.
"""

import dataclasses
import math
import re
from pathlib import Path

from scipy.optimize import brentq

from . import DacresError, read_text
from .mismatch import predict

BOLTZMANN = 1.380649e-23            # J/K
KELVIN = 273.15
LAYOUT_CONSTANTS = Path(__file__).resolve().parent.parent / "layout" / "devices.tcl"
NWELL_SPACE_UM = 1.8                # the kit's rule NW.b1: p-well between n-wells of different nets
ASPECT = (0.8, 1.25)                # width over height of the array's grid of slots
COMPLIANCE_LOSS = 0.001             # the compliance row: full scale within 0.1%
COMPLIANCE_STEP_V = 0.1             # scan step before bisection
BODIES = ("source", "vdd")
REFERENCE_CELLS_TRIAL = 32          # cells of the reference while the cascode is chosen
NOISE_FREQUENCY = 1e6               # Hz, the noise row's in_1mhz


# SETTINGS

@dataclasses.dataclass(frozen=True)
class DeviceSettings:
    source_vsd: float               # V, the reference cells' VSD at the first corner (tt)
    saturation_margin: float        # V, least VSD - VDSsat of source devices and array cascodes
    cascode_fingers: tuple[int, ...]
    rout_mohm: float                # least predicted Rout at full scale, every corner
    switch_l_um: float
    switch_finger_ua: float         # most source current per switch finger at full scale
    bodies: tuple[str, ...]
    reference_cells: tuple[int, int]
    shift_l_um: float
    filter_khz: tuple[float, ...]
    noise_share: float              # predicted noise at most this share of the noise row's limit
    compliance_margin_v: float      # compliance at least V_OUT plus this, every corner
    v_out: float
    confidence: float               # lambda: the full-scale band is lambda times its spread


@dataclasses.dataclass(frozen=True)
class RowLimits:
    """The rows of the specification that the device sizing answers to."""
    rout_mohm: float                # least
    noise_pa: float                 # most, pA/rtHz
    full_scale_ma: tuple[float, float]


# DEVICES AND OPERATING POINTS

@dataclasses.dataclass(frozen=True)
class Device:
    fingers: int
    finger_w_um: float
    l_um: float

    @property
    def w_um(self):
        return self.fingers * self.finger_w_um

    @property
    def gate_area_um2(self):
        return self.w_um * self.l_um

    def label(self):
        return f"{self.w_um:g}/{self.l_um:g} um"

    def as_dict(self):
        return {"w_um": self.w_um, "l_um": self.l_um, "fingers": self.fingers, "finger_w_um": self.finger_w_um}


@dataclasses.dataclass(frozen=True)
class Op:
    """One device at one bias; voltages are magnitudes, noise is drain current noise at the table's
    noise frequency in A^2/Hz."""
    vgs: float
    vds: float
    vsb: float
    current: float
    gm: float
    gds: float
    gmb: float
    vdsat: float
    thermal: float
    flicker: float

    @property
    def noise(self):
        return self.thermal + self.flicker


def current(lookup, device, vgs, vds, vsb=0.0):
    """Drain current of a device; below the table's least VDS (deep triode) it is linear in VDS."""
    least = float(lookup.table.vds[0])
    if vds >= least:
        return lookup.at_vgs(device.l_um, vgs, vds, vsb)["id_w"] * device.w_um
    return lookup.at_vgs(device.l_um, vgs, least, vsb)["id_w"] * device.w_um * vds / least


def operating_point(lookup, device, vgs, vds, vsb, temp_c):
    """Small-signal values and noise of a device. Below the table's least VDS the current and gm
    are linear in VDS and gds is ID / VDS. Noise is the table's at equal gm/ID where the device is
    saturated; in triode it is 4kT (gm + gds), the channel's white noise with gamma at most 1."""
    least = float(lookup.table.vds[0])
    scale = min(vds / least, 1.0)
    values = lookup.at_vgs(device.l_um, vgs, max(vds, least), vsb)
    drain = values["id_w"] * device.w_um * scale
    gm = values["gm_id"] * drain
    gds = drain / vds if scale < 1 else values["gds_id"] * drain
    thermal = None
    if scale == 1 and vds >= values["vdsat"] and gm > 0:
        try:
            point = lookup.point(values["gm_id"], device.l_um, vds, drain, vsb)
            thermal, flicker = point.noise_thermal, point.noise_flicker
        except DacresError:
            thermal = None
    if thermal is None:
        thermal, flicker = 4 * BOLTZMANN * (temp_c + KELVIN) * (max(gm, 0.0) + gds), 0.0
    return Op(vgs=vgs, vds=vds, vsb=vsb, current=drain, gm=gm, gds=gds, gmb=values["gmb_gm"] * gm,
              vdsat=values["vdsat"], thermal=thermal, flicker=flicker)


def solve(function, low, high, what, points=13):
    """The root of a function that rises or falls between low and high, bracketed on a scan of
    points values first, since the table may not reach the bias near either end."""
    previous = None
    for index in range(points):
        x = low + (high - low) * index / (points - 1)
        try:
            value = function(x)
        except DacresError:
            continue
        if value == 0:
            return x
        if previous is not None and (previous[1] < 0) != (value < 0):
            return brentq(function, previous[0], x, xtol=1e-7)
        previous = (x, value)
    raise DacresError(f"{what} has no solution between {low:.4g} and {high:.4g} V within the table")


@dataclasses.dataclass(frozen=True)
class Cell:
    """A unit cell at its bias: source device, cascode, current and output resistance."""
    source: Op
    cascode: Op
    current: float
    rout: float

    @property
    def vsd(self):
        return self.source.vds

    @property
    def transfer(self):
        """Shares of the source device's and the cascode's noise that reach the cascode's drain."""
        r1 = 1 / self.source.gds
        g2 = self.cascode.gm + self.cascode.gmb + self.cascode.gds
        return g2 * r1 / (1 + g2 * r1), 1 / (1 + g2 * r1)


def cell_point(lookup, unit, cascode, vdd, vb, vc, vd, temp_c):
    """Solve the unit cell for the VSD of its source device, with its drain at vd."""
    vsg = vdd - vb
    least = float(lookup.table.vds[0])

    def balance(y):
        return current(lookup, unit, vsg, y) - current(lookup, cascode, vdd - y - vc, vdd - y - vd, y)

    y = solve(balance, least, vdd - vd - 1e-3,
              f"unit cell with VB {vb:.3f} V, VC {vc:.3f} V and drain {vd:.3f} V at VDD {vdd:g} V")
    source = operating_point(lookup, unit, vsg, y, 0.0, temp_c)
    upper = operating_point(lookup, cascode, vdd - y - vc, vdd - y - vd, y, temp_c)
    r1, r2 = 1 / source.gds, 1 / upper.gds
    return Cell(source, upper, source.current, r1 + r2 + (upper.gm + upper.gmb) * r2 * r1)


@dataclasses.dataclass(frozen=True)
class Reference:
    vb: float
    vc: float
    cell: Cell           # one of the reference's cells, drain on VB
    shift: Op            # the level-shift device


def reference_point(lookup, unit, cascode, shift, vdd, iref, cells, temp_c):
    """Solve the reference. The level shift is a diode with its body on its source, so its VSG at
    IREF does not depend on VB; VB is then where each reference cell carries IREF / N_R."""
    top = float(lookup.table.vgs[-1])
    vsg_shift = solve(lambda v: current(lookup, shift, v, v) - iref, 0.05, top,
                      f"level-shift device {shift.label()} at {iref * 1e6:.4g} uA")
    per_cell = iref / cells

    def balance(vsg):
        vb = vdd - vsg
        return cell_point(lookup, unit, cascode, vdd, vb, vb - vsg_shift, vb, temp_c).current - per_cell

    vsg = solve(balance, 0.3, min(2.0, vdd - vsg_shift - 0.05), f"reference of {cells} cells at {iref * 1e6:.4g} uA")
    vb = vdd - vsg
    cell = cell_point(lookup, unit, cascode, vdd, vb, vb - vsg_shift, vb, temp_c)
    return Reference(vb, vb - vsg_shift, cell, operating_point(lookup, shift, vsg_shift, vsg_shift, 0.0, temp_c))


def switch_point(lookup, switch, body, vdd, vout, current_a, temp_c):
    """The on switch: gate at 0 V, drain at vout; its source voltage for current_a."""
    def vsb(s):
        return 0.0 if body == "source" else vdd - s

    source = solve(lambda s: current(lookup, switch, s, s - vout, vsb(s)) - current_a, vout + 1e-7, vdd,
                   f"switch {switch.label()} with its body on {body} at {current_a * 1e6:.4g} uA")
    return operating_point(lookup, switch, source, source - vout, vsb(source), temp_c)


def over_source(op, rs, body):
    """A device over a source impedance rs: (output resistance, share of the current from below that
    reaches its drain, share of its own noise). A body on the device's own source has no body effect."""
    g = op.gm + op.gds + (op.gmb if body == "vdd" else 0.0)
    rds = 1 / op.gds
    return rs + rds + (g - op.gds) * rds * rs, g * rs / (1 + g * rs), 1 / (1 + g * rs)


# LAYOUT ESTIMATES

def layout_constants(path=LAYOUT_CONSTANTS):
    """The layout's own sizes (the variables of namespace hv), so that the estimates follow them."""
    text = read_text(path, "layout constants")
    values = dict(re.findall(r"^\s*variable\s+(\w+)\s+([0-9.]+)", text, flags=re.M))
    needed = ("sd_end", "sd_inner", "contact", "cont_diff", "well_over", "diff_space", "ring_gap", "ring_w",
              "ring_well", "tgo_over")
    missing = [name for name in needed if name not in values]
    if missing:
        raise DacresError(f"{path}: no variable {', '.join(missing)}")
    return {name: float(values[name]) for name in needed}


def strip_um(constants, finger_w_um, lengths):
    """(width, height) of a strip of gates with its n-tap and the n-well around it, as the unit
    cell's layout draws it."""
    c = constants
    width = (2 * c["well_over"] + c["contact"] + 2 * c["cont_diff"] + c["diff_space"] + 2 * c["sd_end"]
             + (len(lengths) - 1) * c["sd_inner"] + sum(lengths))
    return width, finger_w_um + 2 * c["well_over"]


def ring_um(constants):
    """How far the array's layout reaches past its dummy cells on every side: the n-tap ring, the
    n-well past it and the p-tap ring, as layout/dac10_csa.tcl draws them, and the thick gate oxide
    that Magic writes past the p-tap ring's diffusion."""
    c = constants
    return c["ring_gap"] + 2 * c["ring_w"] + 2 * c["ring_well"] + c["tgo_over"]


def strip_slots(width_um, pitch_x):
    """Unit-cell slots that a stack's strip of width_um takes in a row."""
    return math.ceil(width_um / pitch_x - 1e-9)


def array_grid(slots, widest, pitch_x, pitch_y):
    """(rows, columns) of the least grid that holds the slots, about square, inside the dummy ring."""
    best = None
    for rows in range(1, slots + 1):
        columns = max(math.ceil(slots / rows), widest)
        aspect = columns * pitch_x / (rows * pitch_y)
        if not ASPECT[0] <= aspect <= ASPECT[1]:
            continue
        key = (rows * columns, abs(math.log(aspect)))
        if best is None or key < best[0]:
            best = key, (rows, columns)
    if best is None:
        raise DacresError(f"no grid of {slots} slots is within the aspect ratios {ASPECT[0]:.2f} to {ASPECT[1]:.2f}")
    return best[1]


@dataclasses.dataclass(frozen=True)
class Area:
    cell_um2: float         # one unit cell
    array_um2: float        # cells, stacks, the ring of dummy cells and the guard ring
    switches_um2: float     # the switch pairs
    bias_gate_um2: float    # reference cells, level shift and filter capacitor, in gate area

    @property
    def total_um2(self):
        return self.array_um2 + self.switches_um2 + self.bias_gate_um2


def area_estimate(constants, design, cascode, switch_l_um, fingers, body, bias_gate_um2):
    """Estimate of the layout's areas. The array is taken as the placement lays it out: its cells and
    stacks in the least grid of unit-cell slots that holds them, a ring of dummy cells and the guard
    ring around it. Each switch pair is taken as two strips with a 1.2 um gap, as the switch cell is
    drawn, plus a p-well space between the pairs' n-wells when each pair has its own well."""
    unit = design.unit
    finger_w = unit.finger_w_um
    upper = [cascode.l_um] * cascode.fingers
    pitch_x, pitch_y = strip_um(constants, finger_w, [unit.l_um] * unit.fingers + upper)
    cell = pitch_x * pitch_y
    slots = 0
    widest = 1
    used = 0.0
    for source in design.ratios.sources:
        if source.cells:
            slots += source.cells
            used += source.cells * cell
        else:
            width, height = strip_um(constants, finger_w, [unit.l_um] * source.stack + upper)
            count = strip_slots(width, pitch_x)
            slots += count
            widest = max(widest, count)
            used += width * height
    edge = ring_um(constants)
    try:
        rows, columns = array_grid(slots, widest, pitch_x, pitch_y)
        array = ((columns + 2) * pitch_x + 2 * edge) * ((rows + 2) * pitch_y + 2 * edge)
    except DacresError:
        # A few slots may fit no grid within the placement's aspect ratios; such an array is taken
        # as a square of its cells and stacks, and the placement refuses it later.
        array = (math.sqrt(used) + 2 * pitch_y + 2 * edge) ** 2
    switches = 0.0
    for count in fingers:
        w, h = strip_um(constants, finger_w, [switch_l_um] * count)
        pair = w * (2 * h + 1.2)
        if body == "source":
            pair += NWELL_SPACE_UM * (2 * h + 1.2)
        switches += pair
    return Area(cell, array, switches, bias_gate_um2)


# PREDICTION AT ONE CORNER

@dataclasses.dataclass(frozen=True)
class Bias:
    cells: int                      # unit cells in the reference
    shift: Device
    filter_khz: float | None = None
    filter_ohm: float | None = None
    filter_pf: float | None = None


@dataclasses.dataclass(frozen=True)
class Choice:
    cascode: Device
    switches: tuple                 # Device per source
    body: str
    bias: Bias


@dataclasses.dataclass(frozen=True)
class Noise:
    """Output noise power densities at the noise frequency, A^2/Hz."""
    array: float        # source devices
    upper: float        # cascodes and switches
    reference: float    # reference cells, through the filter
    filter: float       # the filter's resistor
    vc: float           # the cascode bias line, upper bound

    @property
    def total(self):
        return self.array + self.upper + self.reference + self.filter + self.vc

    def without_bias(self):
        return self.array + self.upper + self.vc


@dataclasses.dataclass(frozen=True)
class Prediction:
    corner: str
    temp: float
    vdd: float
    iref: float
    reference: Reference
    cells: tuple            # Cell per source, at its switch's source voltage
    switches: tuple         # Op per source
    full_scale: float       # A
    rout: float             # Ohm
    noise: Noise
    gm_id: float            # the array's source devices
    compliance: float | None = None

    @property
    def worst_cascode(self):
        return min((cell.cascode for cell in self.cells), key=lambda op: op.vds - op.vdsat)


def shares(design, errors):
    """Each source's current in unit-cell currents at one corner: its cells, or 1/n of a cell with
    the stack's simulated ratio error."""
    return [source.cells if source.cells else (1 + errors.get(source.stack, 0.0)) / source.stack
            for source in design.ratios.sources]


def unit_device(design):
    return Device(design.unit.fingers, design.unit.finger_w_um, design.unit.l_um)


def source_currents(lookup, corner, design, choice, reference, parts, vout):
    """Cells and switches of every source with the outputs at vout."""
    cells, switches = [], []
    for part, switch in zip(parts, choice.switches):
        first = switch_point(lookup, switch, choice.body, corner.vdd, vout, part * reference.cell.current, corner.temp)
        cell = cell_point(lookup, unit_device(design), choice.cascode, corner.vdd, reference.vb, reference.vc,
                          first.vgs, corner.temp)
        if abs(cell.current / reference.cell.current - 1) > 1e-4:
            first = switch_point(lookup, switch, choice.body, corner.vdd, vout, part * cell.current, corner.temp)
            cell = cell_point(lookup, unit_device(design), choice.cascode, corner.vdd, reference.vb, reference.vc,
                              first.vgs, corner.temp)
        cells.append(cell)
        switches.append(first)
    return cells, switches


def predict_corner(lookup, corner, design, choice, iref, errors, v_out, noise_frequency):
    """The operating point, full-scale current, Rout and noise of the design at one corner."""
    reference = reference_point(lookup, unit_device(design), choice.cascode, choice.bias.shift, corner.vdd, iref,
                                choice.bias.cells, corner.temp)
    parts = shares(design, errors)
    cells, switches = source_currents(lookup, corner, design, choice, reference, parts, v_out)
    full_scale = sum(part * cell.current for part, cell in zip(parts, cells))
    conductance = array = upper = 0.0
    for part, cell, switch in zip(parts, cells, switches):
        # a source of n cells has rout / n; a stack is taken as a cell scaled to its current, which
        # understates its resistance, as its upper devices degenerate the lowest
        rout, through, own = over_source(switch, cell.rout / part, choice.body)
        conductance += 1 / rout
        source_share, cascode_share = cell.transfer
        # noise powers add over a source's cells; a stack of n carries about 1/n of a cell's noise
        array += part * cell.source.noise * (source_share * through) ** 2
        upper += part * cell.cascode.noise * (cascode_share * through) ** 2 + switch.noise * own ** 2
    gm_id = cells[-1].source.gm / cells[-1].source.current
    gm_array = gm_id * full_scale
    ref = reference.cell
    gm_ref = ref.source.gm * choice.bias.cells
    vb_noise = choice.bias.cells * ref.source.noise * ref.transfer[0] ** 2 / gm_ref ** 2
    kt4 = 4 * BOLTZMANN * (corner.temp + KELVIN)
    attenuation, resistor = 1.0, 0.0
    if choice.bias.filter_khz:
        attenuation = 1 / (1 + (noise_frequency / (choice.bias.filter_khz * 1e3)) ** 2)
        resistor = kt4 * choice.bias.filter_ohm
    shift = reference.shift
    vc_noise = shift.noise / (shift.gm + shift.gds) ** 2
    vc_gain = sum(part * cell.source.gds for part, cell in zip(parts, cells))
    noise = Noise(array, upper, gm_array ** 2 * vb_noise * attenuation, gm_array ** 2 * resistor * attenuation,
                  vc_noise * vc_gain ** 2)
    return Prediction(corner.name, corner.temp, corner.vdd, iref, reference, tuple(cells), tuple(switches),
                      full_scale, 1 / conductance, noise, gm_id)


def full_scale_at(lookup, corner, design, choice, prediction, errors, vout):
    parts = shares(design, errors)
    cells, _ = source_currents(lookup, corner, design, choice, prediction.reference, parts, vout)
    return sum(part * cell.current for part, cell in zip(parts, cells))


def compliance(lookup, corner, design, choice, prediction, errors, v_out):
    """The highest output voltage at which the full-scale current stays within 0.1% of its value at
    V_OUT: a scan upwards in COMPLIANCE_STEP_V, then bisection. A point where a cell or switch does
    not settle within the table counts as past the limit."""
    base = prediction.full_scale

    def excess(vout):
        try:
            value = full_scale_at(lookup, corner, design, choice, prediction, errors, vout)
        except DacresError:
            return 1.0
        return abs(value / base - 1) - COMPLIANCE_LOSS

    good = v_out
    while good + COMPLIANCE_STEP_V < corner.vdd:
        trial = good + COMPLIANCE_STEP_V
        if excess(trial) > 0:
            return brentq(excess, good, trial, xtol=1e-3)
        good = trial
    return good


# CHOICES

def switch_devices(design, settings):
    """Each source's switch: its full-scale current over the current per finger, at least one finger."""
    unit_ua = design.unit.current_a * 1e6
    devices = []
    for source in design.ratios.sources:
        amount = unit_ua * (source.cells if source.cells else 1 / source.stack)
        fingers = max(1, math.ceil(amount / settings.switch_finger_ua - 1e-9))
        devices.append(Device(fingers, design.unit.finger_w_um, settings.switch_l_um))
    return tuple(devices)


def shift_device(lookup, design, cascode, settings, iref):
    """The level-shift device that puts the reference cells' VSD at the set VSD at the first corner:
    VSG_shift = VSD + VSG_cascode - VSG_R, in whole fingers at the set length."""
    unit = unit_device(design)
    per_cell = design.unit.current_a
    vsd = settings.source_vsd
    vsg_r = solve(lambda v: current(lookup, unit, v, vsd) - per_cell, 0.05, 2.5, "reference source device")
    vds_cascode = vsg_r - vsd
    if vds_cascode < float(lookup.table.vds[0]):
        raise DacresError(f"the set VSD {vsd:g} V is at or above the reference cells' VSG, {vsg_r:.3f} V, so "
                          f"their cascode has no VSD left")
    vsg_c = solve(lambda v: current(lookup, cascode, v, vds_cascode, vsd) - per_cell, 0.05, 3.0, "reference cascode")
    target = vsd + vsg_c - vsg_r
    per_finger = current(lookup, Device(1, design.unit.finger_w_um, settings.shift_l_um), target, target)
    return Device(max(1, round(iref / per_finger)), design.unit.finger_w_um, settings.shift_l_um)


def headroom_problem(prediction, settings):
    """Why a corner leaves a device without its saturation margin, or None."""
    margin = settings.saturation_margin
    cell = prediction.reference.cell
    where = f"at {prediction.corner}"
    if cell.source.vds - cell.source.vdsat < margin:
        return (f"the source devices' VSD is {cell.source.vds:.3f} V against VDSsat {cell.source.vdsat:.3f} V {where}, "
                f"less than the margin of {margin:g} V")
    if cell.cascode.vds < cell.cascode.vdsat:
        return (f"the reference cells' cascode is in triode {where}: VSD {cell.cascode.vds:.3f} V, VDSsat "
                f"{cell.cascode.vdsat:.3f} V")
    worst = prediction.worst_cascode
    if worst.vds - worst.vdsat < margin:
        return (f"an array cascode's VSD is {worst.vds:.3f} V against VDSsat {worst.vdsat:.3f} V {where}, less than "
                f"the margin of {margin:g} V")
    return None


def row_problem(prediction, limits, settings, spread):
    """Why a corner's prediction misses a row of the specification with the sizer's margins, or
    None. spread is the relative spread of the full-scale current (the shared reference term)."""
    where = f"at {prediction.corner}"
    if prediction.rout < settings.rout_mohm * 1e6:
        return f"Rout {prediction.rout / 1e6:.3f} MOhm {where} is below the sizer's {settings.rout_mohm:g} MOhm"
    if prediction.rout < limits.rout_mohm * 1e6:
        return f"Rout {prediction.rout / 1e6:.3f} MOhm {where} is below the rout row's {limits.rout_mohm:g} MOhm"
    noise = math.sqrt(prediction.noise.total) * 1e12
    if noise > settings.noise_share * limits.noise_pa:
        return (f"noise {noise:.2f} pA/rtHz {where} is above {settings.noise_share:g} of the noise row's "
                f"{limits.noise_pa:g} pA/rtHz")
    low, high = limits.full_scale_ma
    value = prediction.full_scale * 1e3
    band = settings.confidence * spread * value
    if value - band < low or value + band > high:
        return (f"full scale {value:.4f} mA +- {band:.4f} mA {where} is not within the fullscale row, "
                f"{low:g} to {high:g} mA")
    if prediction.compliance is not None and prediction.compliance < settings.v_out + settings.compliance_margin_v:
        return (f"compliance {prediction.compliance:.3f} V {where} is below V_OUT {settings.v_out:g} V plus "
                f"{settings.compliance_margin_v:g} V")
    return None



# BIAS

@dataclasses.dataclass(frozen=True)
class Option:
    """One bias: reference cells, filter, the worst noise over corners and the gate area."""
    cells: int
    filter_khz: float | None
    filter_ohm: float | None
    filter_pf: float | None
    noise_pa: float
    gate_area_um2: float


def capacitor_density(lookup, vsg):
    """Gate capacitance per area (F/um^2) of a PMOS capacitor with its gate on VB and its source,
    drain and body on VDD, at the table's longest length."""
    length = float(lookup.table.l_um[-1])
    return lookup.at_vgs(length, vsg, float(lookup.table.vds[0]), 0.0)["cgg_w"] / length


def bias_options(predictions, lookups, settings, limits, cell_gate_um2, shift, trial_cells, noise_frequency):
    """The bias that meets the noise budget at every corner with the least gate area: without a
    filter, and with each filter corner. The reference noise of the predictions, made with
    trial_cells, falls as 1 / N_R, because M^2 N_R = (I_FS / I_u)^2 / N_R. With a filter, its
    resistor is the largest that holds the budget and its capacitor sets the corner with the
    resistor and the reference's 1 / gm. The resistor's own area is left out."""
    budget = settings.noise_share * limits.noise_pa * 1e-12
    low, high = settings.reference_cells
    shift_per_cell = shift.gate_area_um2 / trial_cells
    density = (min(capacitor_density(lookup, p.vdd - p.reference.vb) for lookup, p in zip(lookups, predictions))
               if settings.filter_khz else None)
    options = []
    for filter_khz in (None, *settings.filter_khz):
        best = None
        for cells in range(low, high + 1):
            gate = cells * (cell_gate_um2 + shift_per_cell)
            scale = trial_cells / cells
            if filter_khz is None:
                worst = max(math.sqrt(p.noise.without_bias() + p.noise.reference * scale) for p in predictions)
                if worst <= budget:
                    best = Option(cells, None, None, None, worst * 1e12, gate)
                    break
                continue
            attenuation = 1 / (1 + (noise_frequency / (filter_khz * 1e3)) ** 2)
            resistor = math.inf
            for p in predictions:
                room = budget ** 2 - p.noise.without_bias() - p.noise.reference * scale * attenuation
                kt4 = 4 * BOLTZMANN * (p.temp + KELVIN)
                resistor = min(resistor, room / (kt4 * (p.gm_id * p.full_scale) ** 2 * attenuation))
            if resistor <= 0:
                continue
            gm_ref = min(p.reference.cell.source.gm for p in predictions) * cells
            capacitance = 1 / (2 * math.pi * (resistor + 1 / gm_ref) * filter_khz * 1e3)
            option = Option(cells, filter_khz, resistor, capacitance * 1e12, budget * 1e12,
                            gate + capacitance / density)
            if best is None or option.gate_area_um2 < best.gate_area_um2:
                best = option
        if best:
            options.append(best)
    return options


def cell_spread(sigma_u, cell, cascode, model, finger_w_um, predictor=predict):
    """sigma(I)/I of one unit cell: its source device's spread and its cascode's share. The cascode's
    spread, referred to its gate, moves the source device's VSD, which moves the current by gds/ID."""
    op = cell.cascode
    gm_id = op.gm / op.current
    # Referred to its gate, sigma(I)/I over gm/ID tends to sigma(VT) towards weak inversion, so a
    # cascode above the fit's span is taken at the span's top.
    taken = min(gm_id, model.span[1])
    cascode_sigma = predictor(model, cascode.l_um, taken, finger_w_um=finger_w_um, fingers=cascode.fingers)
    share = cell.source.gds / cell.source.current * cascode_sigma / taken
    return math.sqrt(sigma_u ** 2 + share ** 2), share


# THE SIZING

@dataclasses.dataclass(frozen=True)
class Sized:
    choice: Choice
    predictions: tuple          # per corner
    area: Area
    cell_sigma: tuple           # per corner, with the cascode's share
    cascode_share: tuple        # per corner
    s_ref: tuple                # per corner
    trials: tuple               # (body, cascode, result) of every cascode tried
    options: tuple              # (body, Option) of the bias options weighed
    bodies: tuple               # (body, Sized-like summary or reason) of the body connections weighed


def cascode_lengths(lookup):
    return [float(value) for value in lookup.table.l_um]


def try_cascode(lookups, corners, design, errors, settings, cascode, switches, body, noise_frequency):
    """Predictions with a trial reference, or the reason the cascode does not hold."""
    iref = REFERENCE_CELLS_TRIAL * design.unit.current_a
    try:
        shift = shift_device(lookups[0], design, cascode, settings, iref)
        choice = Choice(cascode, switches, body, Bias(REFERENCE_CELLS_TRIAL, shift))
        predictions = [predict_corner(lookup, corner, design, choice, iref, by_stack, settings.v_out, noise_frequency)
                       for lookup, corner, by_stack in zip(lookups, corners, errors)]
    except DacresError as error:
        return str(error)
    for prediction in predictions:
        problem = headroom_problem(prediction, settings)
        if problem:
            return problem
        if prediction.rout < settings.rout_mohm * 1e6:
            return f"Rout {prediction.rout / 1e6:.3f} MOhm at {prediction.corner} is below {settings.rout_mohm:g} MOhm"
    return choice, predictions


def size_body(lookups, corners, design, errors, settings, limits, model, constants, body, progress):
    """The shortest cascode, then the fewest fingers, that holds the headroom and Rout at every
    corner with the switch's body on body; then its bias, compliance and checks of the rows."""
    switches = switch_devices(design, settings)
    noise_frequency = lookups[0].table.noise_frequency
    trials = []
    found = None
    for length in cascode_lengths(lookups[0]):
        for fingers in settings.cascode_fingers:
            cascode = Device(fingers, design.unit.finger_w_um, length)
            result = try_cascode(lookups, corners, design, errors, settings, cascode, switches, body, noise_frequency)
            trials.append((body, cascode, "holds" if not isinstance(result, str) else result))
            progress(f"size: switch body on {body}, cascode {cascode.label()}: "
                     f"{'holds' if not isinstance(result, str) else result}")
            if not isinstance(result, str):
                found = result
                break
        if found:
            break
    if not found:
        return f"no cascode holds with the switch's body on {body}", trials, ()
    choice, predictions = found
    cell_gate = design.unit.gate_area_um2 + choice.cascode.gate_area_um2
    options = bias_options(predictions, lookups, settings, limits, cell_gate, choice.bias.shift,
                           REFERENCE_CELLS_TRIAL, noise_frequency)
    if not options:
        return (f"no reference of {settings.reference_cells[0]} to {settings.reference_cells[1]} cells holds the noise "
                f"budget with the switch's body on {body}"), trials, ()
    best = pick_option(options)
    iref = best.cells * design.unit.current_a
    shift = shift_device(lookups[0], design, choice.cascode, settings, iref)
    bias = Bias(best.cells, shift, best.filter_khz, best.filter_ohm, best.filter_pf)
    choice = dataclasses.replace(choice, bias=bias)
    final = []
    sigmas, cascode_shares, spreads = [], [], []
    for lookup, corner, by_stack, sigma_u in zip(lookups, corners, errors, design.unit.sigma):
        prediction = predict_corner(lookup, corner, design, choice, iref, by_stack, settings.v_out, noise_frequency)
        prediction = dataclasses.replace(prediction, compliance=compliance(lookup, corner, design, choice, prediction,
                                                                           by_stack, settings.v_out))
        sigma, share = cell_spread(sigma_u, prediction.reference.cell, choice.cascode, model, design.unit.finger_w_um)
        final.append(prediction)
        sigmas.append(sigma)
        cascode_shares.append(share)
        spreads.append(sigma / math.sqrt(best.cells))
        progress(f"size: switch body on {body}, {corner.name}: full scale {prediction.full_scale * 1e3:.4f} mA, Rout "
                 f"{prediction.rout / 1e6:.3g} MOhm, noise {math.sqrt(prediction.noise.total) * 1e12:.2f} pA/rtHz, "
                 f"compliance {prediction.compliance:.3f} V")
    bias_gate = best.gate_area_um2
    area = area_estimate(constants, design, choice.cascode, settings.switch_l_um, [s.fingers for s in switches],
                         body, bias_gate)
    sized = Sized(choice, tuple(final), area, tuple(sigmas), tuple(cascode_shares), tuple(spreads), tuple(trials),
                  tuple((body, option) for option in options), ())
    for prediction, spread in zip(final, spreads):
        problem = headroom_problem(prediction, settings) or row_problem(prediction, limits, settings, spread)
        if problem:
            return problem, trials, sized.options
    return sized, trials, sized.options


def pick_option(options):
    """The bias option of the least gate area."""
    return min(options, key=lambda option: option.gate_area_um2)


def pick_body(good):
    """The body connection of the least area estimate; on equal area, the higher least compliance."""
    def rank(body):
        sized = good[body]
        return (round(sized.area.total_um2, 3), -min(p.compliance for p in sized.predictions))
    return min(good, key=rank)


def size_devices(lookups, corners, design, errors, settings, limits, model, constants=None, progress=print):
    """Weigh every body connection of the switch and keep the one with the least area estimate; on
    equal area the one with the higher least compliance."""
    constants = constants or layout_constants()
    frequency = lookups[0].table.noise_frequency
    if not math.isclose(frequency, NOISE_FREQUENCY, rel_tol=1e-9):
        raise DacresError(f"{lookups[0].table.where}: its noise is taken at {frequency:g} Hz, and the noise row's "
                          f"at {NOISE_FREQUENCY:g} Hz")
    results = {}
    trials, options = [], []
    for body in settings.bodies:
        result, tried, weighed = size_body(lookups, corners, design, errors, settings, limits, model, constants, body,
                                           progress)
        results[body] = result
        trials += tried
        options += weighed
    good = {body: result for body, result in results.items() if isinstance(result, Sized)}
    if not good:
        reasons = "; ".join(f"body on {body}: {result}" for body, result in results.items())
        raise DacresError(f"no cascode, switch and bias hold the specification: {reasons}")

    chosen = good[pick_body(good)]
    summary = tuple((body, result) for body, result in results.items())
    return dataclasses.replace(chosen, trials=tuple(trials), options=tuple(options), bodies=summary)


# SECOND CHECKS

CELL_CURRENT_TOLERANCE = 0.01
ROUT_STEP_V = 0.01
ROUT_TOLERANCE = 0.10
CELL_VSD_TOLERANCE_V = 0.01
NOISE_TOLERANCE = 0.10
REFERENCE_INSTANCES = 400
REFERENCE_DEVICES = 400          # most devices in one run, as in the spread check
REFERENCE_SEED = 20300
REFERENCE_TOLERANCE = 0.15


@dataclasses.dataclass(frozen=True)
class Comparison:
    what: str
    predicted: float
    measured: float
    tolerance: float            # relative, or absolute where absolute is set
    unit: str = ""
    scale: float = 1.0
    absolute: bool = False

    @property
    def error(self):
        if self.absolute:
            return self.predicted - self.measured
        return self.predicted / self.measured - 1 if self.measured else math.inf

    @property
    def passed(self):
        return math.isfinite(self.error) and abs(self.error) <= self.tolerance

    def text(self):
        error = (f"{self.error * self.scale:+.4g}{self.unit} (limit +-{self.tolerance * self.scale:g}{self.unit})"
                 if self.absolute else f"{self.error * 100:+.2f}% (limit +-{self.tolerance * 100:g}%)")
        return (f"{self.what}: predicted {self.predicted * self.scale:.5g}{self.unit}, simulated "
                f"{self.measured * self.scale:.5g}{self.unit}, {error}  {'pass' if self.passed else 'FAIL'}")


def device_text(device):
    return f"w={device.w_um:.10g}u l={device.l_um:.10g}u ng={device.fingers} m=1"


def cell_check_runs(corners, design, sized, folder, deck_template, run_class):
    """The unit cell of the smallest source of whole cells at its predicted bias, at every corner."""
    index = cell_source_index(design)
    runs = []
    for corner, prediction in zip(corners, sized.predictions):
        cell = prediction.cells[index]
        deck = deck_template("cell_check.sp.j2").render(
            corner=corner, vdd=corner.vdd, vb=prediction.reference.vb, vc=prediction.reference.vc,
            vd=prediction.switches[index].vgs, vsd=cell.vsd, source=device_text(unit_device(design)),
            cascode=device_text(sized.choice.cascode), frequency=NOISE_FREQUENCY, step=ROUT_STEP_V)
        runs.append(run_class(name=f"{corner.name} unit cell", folder=Path(folder) / corner.name, deck=deck,
                              figures=("cell_ua", "vsd", "cell_up_ua", "cell_down_ua", "cell_noise", "alone_noise")))
    return runs


def cell_source_index(design):
    return next(index for index, source in enumerate(design.ratios.sources) if source.cells)


def cell_check_rows(design, sized, figures_by_corner):
    """Predicted against simulated, per corner in the order of the predictions."""
    if len(figures_by_corner) != len(sized.predictions):
        raise DacresError(f"unit cell check: {len(figures_by_corner)} runs for {len(sized.predictions)} corners")
    rows = []
    for prediction, figures in zip(sized.predictions, figures_by_corner):
        cell = prediction.cells[cell_source_index(design)]
        source_share, cascode_share = cell.transfer
        predicted_noise = math.sqrt(cell.source.noise * source_share ** 2 + cell.cascode.noise * cascode_share ** 2)
        step = figures["cell_down_ua"] - figures["cell_up_ua"]
        where = prediction.corner
        if not step > 0:
            raise DacresError(f"unit cell check at {where}: the current does not fall as the drain rises "
                              f"({figures['cell_down_ua']:g} uA below, {figures['cell_up_ua']:g} uA above)")
        rows += [
            Comparison(f"{where}: unit cell current", cell.current, figures["cell_ua"] * 1e-6, CELL_CURRENT_TOLERANCE,
                       " uA", 1e6),
            Comparison(f"{where}: unit cell Rout", cell.rout, 2 * ROUT_STEP_V / (step * 1e-6), ROUT_TOLERANCE,
                       " MOhm", 1e-6),
            Comparison(f"{where}: source device VSD", cell.vsd, figures["vsd"], CELL_VSD_TOLERANCE_V, " V",
                       absolute=True),
            Comparison(f"{where}: source device noise at 1 MHz, alone", math.sqrt(cell.source.noise),
                       figures["alone_noise"], NOISE_TOLERANCE, " pA/rtHz", 1e12),
            Comparison(f"{where}: unit cell noise at 1 MHz", predicted_noise, figures["cell_noise"], NOISE_TOLERANCE,
                       " pA/rtHz", 1e12),
        ]
    return rows


def reference_parts(cells):
    per_instance = 2 * cells + 5
    size = max(1, REFERENCE_DEVICES // per_instance)
    counts = [size] * (REFERENCE_INSTANCES // size)
    if REFERENCE_INSTANCES % size:
        counts.append(REFERENCE_INSTANCES % size)
    return counts


def reference_runs(corner, design, sized, folder, deck_template, run_class):
    """Kit Monte Carlo of the reference with one unit cell and one unit cell drawn without mismatch
    (review R3)."""
    prediction = sized.predictions[0]
    bias = sized.choice.bias
    index = cell_source_index(design)
    runs = []
    for part, count in enumerate(reference_parts(bias.cells), start=1):
        deck = deck_template("reference_mc.sp.j2").render(
            corner=corner, count=count, cells=bias.cells, source=device_text(unit_device(design)),
            cascode=device_text(sized.choice.cascode), shift=device_text(bias.shift),
            iref_ua=prediction.iref * 1e6, vd=prediction.switches[index].vgs, vb=prediction.reference.vb,
            vc=prediction.reference.vc)
        runs.append(run_class(name=f"{corner.name} reference part {part}", folder=Path(folder) / f"part{part}",
                              deck=deck,
                              figures=tuple(f"{kind}_{i}" for i in range(count) for kind in ("unit", "nominal")),
                              seed=REFERENCE_SEED + part))
    return runs


def reference_rows(sized, figures):
    """s_ref from the unit cell drawn without mismatch, whose current moves with the reference's VB
    and VC alone; and the unit cell's whole spread, its own and the reference's."""
    units = [value for run in figures for name, value in run.items() if name.startswith("unit_")]
    nominals = [value for run in figures for name, value in run.items() if name.startswith("nominal_")]
    if len(units) != REFERENCE_INSTANCES or len(nominals) != REFERENCE_INSTANCES or min(units + nominals) <= 0:
        raise DacresError(f"reference check: {len(units)} unit and {len(nominals)} nominal currents for "
                          f"{REFERENCE_INSTANCES}, or one that is not positive")

    def spread(values):
        mean = sum(values) / len(values)
        return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) / mean

    s_ref = sized.s_ref[0]
    whole = math.sqrt(sized.cell_sigma[0] ** 2 + s_ref ** 2)
    return [
        Comparison("s_ref, the reference's shared spread", s_ref, spread(nominals), REFERENCE_TOLERANCE, " %", 100.0),
        Comparison("one unit cell with its reference", whole, spread(units), REFERENCE_TOLERANCE, " %", 100.0),
    ]


# RECORD AND REPORT

def _round(value, digits=6):
    return None if value is None else float(f"{value:.{digits}g}")


def record(sized, names):
    """The design file's fields of the cascode, switch and bias and the predictions per corner."""
    choice = sized.choice
    bias = choice.bias
    first = sized.predictions[0]
    predictions = {}
    for name, p in zip(names, sized.predictions):
        cell = p.reference.cell
        worst = p.worst_cascode
        predictions[name] = {
            "vdd_v": p.vdd,
            "vb_v": _round(p.reference.vb),
            "vc_v": _round(p.reference.vc),
            "iref_ua": _round(p.iref * 1e6),
            "source_vsd_v": _round(cell.source.vds),
            "source_vdsat_v": _round(cell.source.vdsat),
            "reference_cascode_vsd_v": _round(cell.cascode.vds),
            "reference_cascode_vdsat_v": _round(cell.cascode.vdsat),
            "least_cascode_margin_v": _round(worst.vds - worst.vdsat),
            "switch_source_v": [_round(op.vgs) for op in p.switches],
            "full_scale_ma": _round(p.full_scale * 1e3),
            "rout_mohm": _round(p.rout / 1e6),
            "noise_pa": _round(math.sqrt(p.noise.total) * 1e12),
            "noise_parts_pa": {part: _round(math.sqrt(getattr(p.noise, part)) * 1e12)
                               for part in ("array", "upper", "reference", "filter", "vc")},
            "compliance_v": _round(p.compliance),
            "gm_id": _round(p.gm_id),
        }
    return {
        "cascode": choice.cascode.as_dict(),
        "switch": {"l_um": choice.switches[0].l_um, "finger_w_um": choice.switches[0].finger_w_um,
                   "body": choice.body, "fingers": [device.fingers for device in choice.switches]},
        "bias": {
            "reference_cells": bias.cells,
            "iref_ua": _round(first.iref * 1e6),
            "mirror_ratio": _round(first.full_scale / first.iref),
            "shift": bias.shift.as_dict(),
            "filter": (None if bias.filter_khz is None else
                       {"corner_khz": bias.filter_khz, "ohm": _round(bias.filter_ohm), "pf": _round(bias.filter_pf)}),
        },
        "cell_sigma_pct": {name: _round(value * 100) for name, value in zip(names, sized.cell_sigma)},
        "cascode_share_pct": {name: _round(value * 100) for name, value in zip(names, sized.cascode_share)},
        "s_ref_pct": {name: _round(value * 100) for name, value in zip(names, sized.s_ref)},
        "predictions": predictions,
        "area": {"cell_um2": _round(sized.area.cell_um2), "array_um2": _round(sized.area.array_um2),
                 "switches_um2": _round(sized.area.switches_um2), "bias_gate_um2": _round(sized.area.bias_gate_um2)},
    }


def source_sigmas(sources, sized, names, unit_sigmas, factors):
    """Each source's predicted sigma(I)/I in percent per corner: its own spread from the cell's,
    cascode share included, and the reference's, s_pred^2 = s_j^2 + s_ref^2 (review R3). A stack's
    source devices weigh by its factor (factors: per corner, stack -> factor over sigma_u / sqrt(n),
    from the sizer's weight runs), its cascode as a unit cell's: s_j^2 = ((F sigma_u)^2 + c^2) / n,
    c being the cascode's share."""
    if len(unit_sigmas) != len(names) or not isinstance(factors, (list, tuple)) or len(factors) != len(names):
        raise DacresError(f"source spreads need sigma_u and the stacks' factors at each of {len(names)} corners")
    result = []
    for source in sources:
        row = {}
        for name, sigma_u, cell, share, spread, by_stack in zip(names, unit_sigmas, sized.cell_sigma, sized.cascode_share,
                                                                sized.s_ref, factors):
            if source.stack:
                factor = by_stack.get(source.stack) if isinstance(by_stack, dict) else None
                if not isinstance(factor, (int, float)) or not math.isfinite(factor) or factor <= 0:
                    raise DacresError(f"the stack of {source.stack} has no weighted spread at {name}")
                own = math.sqrt((factor * sigma_u) ** 2 + share ** 2) / math.sqrt(source.stack)
            else:
                own = source.spread(cell)
            row[name] = _round(math.hypot(own, spread) * 100)
        result.append(row)
    return result


def device_rows(record_):
    unit = record_["unit"]
    cascode = record_["cascode"]
    switch = record_["switch"]
    shift = record_["bias"]["shift"]
    fingers = sorted(set(switch["fingers"]))
    return [
        {"device": "source device (every unit cell)", "W/L (um)": f"{unit['w_um']:g}/{unit['l_um']:g}",
         "fingers": unit["fingers"], "body": "n-well on VDD"},
        {"device": "cascode (every unit cell)", "W/L (um)": f"{cascode['w_um']:g}/{cascode['l_um']:g}",
         "fingers": cascode["fingers"], "body": "n-well on VDD"},
        {"device": "switch, each of a pair", "W/L (um)": f"{switch['finger_w_um']:g} per finger/{switch['l_um']:g}",
         "fingers": f"{fingers[0]} to {fingers[-1]} by source", "body":
         "n-well on VDD" if switch["body"] == "vdd" else "own n-well on the pair's common source"},
        {"device": f"reference: {record_['bias']['reference_cells']} unit cells", "W/L (um)": "as the unit cell",
         "fingers": "-", "body": "n-well on VDD"},
        {"device": "level shift, VB to VC", "W/L (um)": f"{shift['w_um']:g}/{shift['l_um']:g}",
         "fingers": shift["fingers"], "body": "own n-well on VB"},
    ]


def prediction_rows(record_):
    rows = []
    for name, p in record_["predictions"].items():
        rows.append({
            "corner": name, "VDD (V)": f"{p['vdd_v']:g}", "VB (V)": f"{p['vb_v']:.3f}", "VC (V)": f"{p['vc_v']:.3f}",
            "VSD source (V)": f"{p['source_vsd_v']:.3f}",
            "VSD ref. cascode (V)": f"{p['reference_cascode_vsd_v']:.3f}",
            "least cascode margin (V)": f"{p['least_cascode_margin_v']:.3f}",
            "full scale (mA)": f"{p['full_scale_ma']:.4f}", "Rout (MOhm)": f"{p['rout_mohm']:.3g}",
            "noise (pA/rtHz)": f"{p['noise_pa']:.2f}", "compliance (V)": f"{p['compliance_v']:.3f}",
            "s_ref (%)": f"{record_['s_ref_pct'][name]:.3f}",
        })
    return rows


def noise_rows(record_):
    rows = []
    for name, p in record_["predictions"].items():
        parts = p["noise_parts_pa"]
        rows.append({"corner": name, "source devices": f"{parts['array']:.2f}",
                     "cascodes and switches": f"{parts['upper']:.3f}", "reference times M": f"{parts['reference']:.2f}",
                     "filter resistor": f"{parts['filter']:.2f}", "VC (bound)": f"{parts['vc']:.3f}",
                     "total (pA/rtHz)": f"{p['noise_pa']:.2f}"})
    return rows


def option_rows(sized):
    rows = []
    chosen = sized.choice
    for body, option in sized.options:
        picked = (body == chosen.body and option.cells == chosen.bias.cells
                  and option.filter_khz == chosen.bias.filter_khz)
        rows.append({
            "switch body": body, "reference cells": option.cells,
            "filter": "none" if option.filter_khz is None else
            f"{option.filter_khz:g} kHz, {option.filter_ohm / 1e3:.3g} kOhm, {option.filter_pf:.3g} pF",
            "worst noise (pA/rtHz)": f"{option.noise_pa:.2f}", "gate area (um2)": f"{option.gate_area_um2:.0f}",
            "result": "chosen" if picked else "",
        })
    return rows


def trial_rows(sized):
    """Every cascode tried, with each switch body, and why it did not hold."""
    return [{"switch body": body, "cascode": cascode.label(), "result": result} for body, cascode, result in sized.trials]


def body_rows(sized):
    rows = []
    for body, result in sized.bodies:
        if isinstance(result, str):
            rows.append({"switch body": body, "cascode": "-", "least Rout (MOhm)": "-", "least compliance (V)": "-",
                         "area estimate (um2)": "-", "result": result})
            continue
        rows.append({
            "switch body": body, "cascode": result.choice.cascode.label(),
            "least Rout (MOhm)": f"{min(p.rout for p in result.predictions) / 1e6:.3g}",
            "least compliance (V)": f"{min(p.compliance for p in result.predictions):.3f}",
            "area estimate (um2)": f"{result.area.total_um2:.0f}",
            "result": "chosen" if body == sized.choice.body else "",
        })
    return rows


def check_report(comparisons):
    return "".join(f"  {row.text()}\n" for row in comparisons)
