import dataclasses
import json
import math
import types
from pathlib import Path

import numpy
import pytest

from dacres import DacresError, devices
from dacres.devices import (Cell, Comparison, Device, DeviceSettings, Noise, Op, Option, Prediction, Reference,
                            RowLimits, cell_point, over_source, reference_point, switch_point)
from dacres.core import load_core
from dacres.gmid import Lookup, Table
from dacres.placement import place
from dacres.sizer.ratios import Ratios, Source
from dacres.sizer.search import Design
from dacres.sizer.unit import Unit

DESIGN = Path(__file__).resolve().parents[1] / "design" / "dac10.json"
U_T = 0.025852
KT4 = 4 * 1.380649e-23 * 300.15


def wide_table(corners=("tt", "ss_hot"), temps=(27.0, 125.0)):
    """A PMOS-like table in magnitudes on grids wide enough for triode switches and a body on VDD:
    forward and reverse inversion charges as in the EKV model, so that the current runs from
    triode to saturation, with gm/ID and gds/ID the derivatives of its logarithm."""
    l_um = numpy.array([0.4, 0.5, 1.0, 2.0])
    vsb = numpy.array([0.0, 0.5, 1.0, 2.0, 2.7])
    vds = numpy.array([0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 3.3])
    vgs = numpy.round(numpy.arange(0, 3.3001, 0.025), 9)
    w_um = numpy.array([5.0])
    n = 1.3
    shape = (len(corners), 1, len(l_um), len(vsb), len(vds), len(vgs))
    c, _, l, b, d, g = numpy.meshgrid(numpy.arange(len(corners)), w_um, l_um, vsb, vds, vgs, indexing="ij")
    vt = 0.6 + 0.05 * c + 0.3 * (numpy.sqrt(0.7 + b) - math.sqrt(0.7)) + 0.02 / l
    spec = 2 * n * U_T ** 2 * 2e-4 / l
    forward = numpy.log1p(numpy.exp((g - vt) / (2 * n * U_T))) ** 2
    reverse = numpy.log1p(numpy.exp((g - vt - n * d) / (2 * n * U_T))) ** 2
    id_w = spec * (forward - reverse) * (1 + 0.05 * d / l)
    log_id = numpy.log(id_w)
    gm_id = numpy.gradient(log_id, vgs, axis=5)
    gds_id = numpy.gradient(log_id, vds, axis=4)
    values = {
        "id_w": id_w,
        "gm_id": gm_id,
        "gds_id": gds_id,
        "gmb_gm": 0.15 / numpy.sqrt(0.7 + b) + 0.0 * g,    # the threshold's slope with VSB
        "vth": vt,
        "vdsat": 2 * n * U_T * (numpy.sqrt(forward) + 1),
        "cgg_w": 4e-15 * l + 0.0 * g,
    }
    at = (slice(None), slice(None), slice(None), 0, 6)        # VSB = 0, VDS = 1 V
    noise = {
        "noise_thermal_w": KT4 * gm_id[at] * id_w[at],
        "noise_flicker_w": 1e-24 * id_w[at] / l[at],
    }
    assert shape == id_w.shape
    return Table(device="sg13_hv_pmos", kit="ihp-sg13g2", corners=tuple(corners), temps=numpy.array(temps),
                 w_um=w_um, l_um=l_um, vsb=vsb, vds=vds, vgs=vgs, noise_vds=1.0, noise_frequency=1e6,
                 values=values, noise=noise)


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float


CORNERS = (Corner("tt", 3.3, 27.0), Corner("ss_hot", 3.0, 125.0))
UNIT = Device(1, 5.0, 1.0)
CASCODE = Device(1, 5.0, 0.5)
CELL_A = 7.8125e-6


@pytest.fixture(scope="module")
def lookups():
    table = wide_table()
    return [Lookup(table, corner.name, finger_w_um=5.0) for corner in CORNERS]


def settings(**changes):
    values = dict(source_vsd=0.55, saturation_margin=0.1, cascode_fingers=(1, 2), rout_mohm=2.0, switch_l_um=0.4,
                  switch_finger_ua=50.0, bodies=("source", "vdd"), reference_cells=(2, 64), shift_l_um=0.4,
                  filter_khz=(), noise_share=0.9, compliance_margin_v=0.3, v_out=1.0, confidence=4.0)
    values.update(changes)
    return DeviceSettings(**values)


def small_design():
    sources = (Source(stack=2), Source(cells=1), Source(cells=2), Source(cells=4))
    unit = Unit(8, CELL_A, 1, 5.0, 1.0, (8.0, 7.0), (0.2, 0.22), (0.02, 0.021))
    return Design(4, Ratios(sources, 8, sum(source.alpha(8) for source in sources)), unit, None)


# OPERATING POINTS

def test_cell_balances_its_devices_and_its_rout_matches_a_hand_calculation(lookups):
    lookup = lookups[0]
    cell = cell_point(lookup, UNIT, CASCODE, 3.3, 3.3 - 0.9, 1.6, 1.2, 27.0)
    y = cell.vsd
    upper = devices.current(lookup, CASCODE, 3.3 - y - 1.6, 3.3 - y - 1.2, y)
    assert cell.current == pytest.approx(upper, rel=1e-6)
    # the hand calculation takes gm, gds and gmb from the table's gm/ID path, not from at_vgs
    lower = lookup.point(cell.source.gm / cell.source.current, UNIT.l_um, y, cell.current, 0.0)
    top = lookup.point(cell.cascode.gm / cell.cascode.current, CASCODE.l_um, cell.cascode.vds, cell.current, y)
    r1, r2 = 1 / lower.gds, 1 / top.gds
    assert cell.rout == pytest.approx(r1 + r2 + (top.gm + top.gmb) * r1 * r2, rel=0.02)
    # and a second solve 10 mV either side of the drain gives the same resistance
    up = cell_point(lookup, UNIT, CASCODE, 3.3, 3.3 - 0.9, 1.6, 1.21, 27.0).current
    down = cell_point(lookup, UNIT, CASCODE, 3.3, 3.3 - 0.9, 1.6, 1.19, 27.0).current
    assert 0.02 / (down - up) == pytest.approx(cell.rout, rel=0.05)


def test_cell_outside_the_table_fails(lookups):
    with pytest.raises(DacresError, match="unit cell with VB"):
        cell_point(lookups[0], UNIT, CASCODE, 3.3, 3.3 - 0.9, 3.25, 3.2, 27.0)


def test_reference_cells_carry_iref_over_their_count(lookups):
    shift = Device(20, 5.0, 0.4)
    reference = reference_point(lookups[0], UNIT, CASCODE, shift, 3.3, 16 * CELL_A, 16, 27.0)
    assert reference.cell.current == pytest.approx(CELL_A, rel=1e-5)
    assert devices.current(lookups[0], shift, reference.vb - reference.vc, reference.vb - reference.vc) \
        == pytest.approx(16 * CELL_A, rel=1e-5)
    # the cascode of a reference cell sits between VB's VSG and the cell's VSD
    assert reference.cell.cascode.vds == pytest.approx((3.3 - reference.vb) - reference.cell.vsd, abs=1e-6)


@pytest.mark.parametrize("body", ["source", "vdd"])
def test_switch_carries_its_current_with_its_body(lookups, body):
    switch = Device(2, 5.0, 0.4)
    op = switch_point(lookups[0], switch, body, 3.3, 1.0, 100e-6, 27.0)
    assert op.current == pytest.approx(100e-6, rel=1e-5)
    assert op.vsb == (0.0 if body == "source" else pytest.approx(3.3 - op.vgs))
    assert op.vds == pytest.approx(op.vgs - 1.0)


def test_switch_of_a_tiny_current_is_linear_below_the_table(lookups):
    op = switch_point(lookups[0], Device(1, 5.0, 0.4), "source", 3.3, 1.0, 1e-9, 27.0)
    assert op.vds < float(lookups[0].table.vds[0])
    assert op.gds == pytest.approx(op.current / op.vds)


def test_body_on_its_own_source_has_no_body_effect():
    op = Op(vgs=1.5, vds=0.5, vsb=0.0, current=1e-4, gm=1e-3, gds=1e-5, gmb=3e-4, vdsat=0.2, thermal=0.0, flicker=0.0)
    own, _, _ = over_source(op, 1e6, "source")
    well, _, _ = over_source(op, 1e6, "vdd")
    assert own == pytest.approx(1e6 + 1e5 + 1e-3 * 1e5 * 1e6)
    assert well == pytest.approx(1e6 + 1e5 + 1.3e-3 * 1e5 * 1e6)


# PREDICTIONS

@pytest.fixture(scope="module")
def predicted(lookups):
    design = small_design()
    shift = devices.shift_device(lookups[0], design, CASCODE, settings(), 8 * CELL_A)
    choice = devices.Choice(CASCODE, devices.switch_devices(design, settings()), "source", devices.Bias(8, shift))
    return design, choice, [devices.predict_corner(lookup, corner, design, choice, 8 * CELL_A, {2: 0.0}, 1.0, 1e6)
                            for lookup, corner in zip(lookups, CORNERS)]


def test_level_shift_puts_the_reference_at_the_set_vsd(predicted):
    _, _, predictions = predicted
    # whole fingers leave the VSD a little off the set 0.55 V at the first corner
    assert predictions[0].reference.cell.vsd == pytest.approx(0.55, abs=0.02)


def test_full_scale_is_the_sum_of_the_sources(predicted):
    design, _, predictions = predicted
    for prediction in predictions:
        parts = devices.shares(design, {2: 0.0})
        assert prediction.full_scale == pytest.approx(sum(part * cell.current for part, cell in
                                                          zip(parts, prediction.cells)))
        assert prediction.full_scale == pytest.approx(7.5 * CELL_A, rel=0.01)


def test_rout_is_the_sources_in_parallel(predicted):
    design, choice, predictions = predicted
    prediction = predictions[0]
    parts = devices.shares(design, {2: 0.0})
    conductance = sum(1 / over_source(switch, cell.rout / part, "source")[0]
                      for part, cell, switch in zip(parts, prediction.cells, prediction.switches))
    assert prediction.rout == pytest.approx(1 / conductance)
    # the largest source, four cells, sets most of it
    assert prediction.rout < prediction.cells[-1].rout / 4


def test_reference_noise_is_the_mirror_ratio_times_its_cells(predicted):
    design, choice, predictions = predicted
    prediction = predictions[0]
    ref = prediction.reference.cell
    ratio = prediction.full_scale / prediction.iref
    by_hand = ratio ** 2 * 8 * ref.source.noise * ref.transfer[0] ** 2 \
        * (prediction.gm_id / (ref.source.gm / ref.source.current)) ** 2
    assert prediction.noise.reference == pytest.approx(by_hand, rel=1e-6)
    # thermal noise of 7.5 cells at the unit's gm, within the table's flicker share
    assert prediction.noise.array == pytest.approx(7.5 * ref.source.noise, rel=0.05)


def test_compliance_holds_the_full_scale_within_its_loss(lookups, predicted):
    design, choice, predictions = predicted
    prediction = predictions[0]
    value = devices.compliance(lookups[0], CORNERS[0], design, choice, prediction, {2: 0.0}, 1.0)
    below = devices.full_scale_at(lookups[0], CORNERS[0], design, choice, prediction, {2: 0.0}, value - 0.02)
    assert abs(below / prediction.full_scale - 1) <= devices.COMPLIANCE_LOSS
    with pytest.raises(DacresError):
        # just past it the cells have left the table's reach or lost more than 0.1%
        above = devices.full_scale_at(lookups[0], CORNERS[0], design, choice, prediction, {2: 0.0}, value + 0.05)
        if abs(above / prediction.full_scale - 1) > devices.COMPLIANCE_LOSS:
            raise DacresError("past the compliance")
    assert 1.5 < value < 3.3


# LIMITS OF THE ROWS AND HEADROOM

def op(vds, vdsat, current=1e-5):
    return Op(vgs=1.0, vds=vds, vsb=0.0, current=current, gm=1e-4, gds=1e-7, gmb=2e-5, vdsat=vdsat, thermal=1e-24,
              flicker=0.0)


def fake_prediction(rout=3e6, noise=25e-12, full_scale=1e-3, compliance=2.0, source=(0.55, 0.2),
                    reference_cascode=(0.3, 0.2), cascodes=((1.0, 0.2),), corner="tt"):
    cell = Cell(op(*source), op(*reference_cascode), 1e-5, 1e8)
    cells = tuple(Cell(op(*source), op(*pair), 1e-5, 1e8) for pair in cascodes)
    reference = Reference(2.4, 1.7, cell, op(0.7, 0.1))
    return Prediction(corner, 27.0, 3.3, 1e-4, reference, cells, (), full_scale, rout,
                      Noise(noise ** 2, 0.0, 0.0, 0.0, 0.0), 8.0, compliance)


LIMITS = RowLimits(rout_mohm=1.0, noise_pa=30.0, full_scale_ma=(0.9, 1.1))


@pytest.mark.parametrize("changes, message", [
    ({"rout": 1.999e6}, "below the sizer's 2 MOhm"),
    ({"noise": 27.01e-12}, "above 0.9 of the noise row's 30"),
    ({"full_scale": 0.9 / (1 - 4 * 0.004) * 0.9999e-3}, "not within the fullscale row"),
    ({"full_scale": 1.1 / (1 + 4 * 0.004) * 1.0001e-3}, "not within the fullscale row"),
    ({"compliance": 1.299}, "below V_OUT 1 V plus 0.3 V"),
])
def test_prediction_just_past_a_limit_is_refused(changes, message):
    assert devices.row_problem(fake_prediction(), LIMITS, settings(), 0.004) is None
    assert message in devices.row_problem(fake_prediction(**changes), LIMITS, settings(), 0.004)


@pytest.mark.parametrize("changes", [
    {"rout": 2.001e6}, {"noise": 26.99e-12}, {"full_scale": 0.9 / (1 - 4 * 0.004) * 1.0001e-3},
    {"full_scale": 1.1 / (1 + 4 * 0.004) * 0.9999e-3}, {"compliance": 1.301},
])
def test_prediction_just_inside_a_limit_is_taken(changes):
    assert devices.row_problem(fake_prediction(**changes), LIMITS, settings(), 0.004) is None


def test_rout_below_the_row_itself_is_named_when_the_sizer_asks_less():
    problem = devices.row_problem(fake_prediction(rout=0.99e6), LIMITS, settings(rout_mohm=0.5), 0.004)
    assert "below the rout row's 1 MOhm" in problem


@pytest.mark.parametrize("changes, message", [
    ({"source": (0.299, 0.2)}, "source devices' VSD"),
    ({"reference_cascode": (0.199, 0.2)}, "reference cells' cascode is in triode"),
    ({"cascodes": ((1.0, 0.2), (0.299, 0.2))}, "array cascode's VSD is 0.299"),
    ({"cascodes": ((0.299, 0.2), (1.0, 0.2))}, "array cascode's VSD is 0.299"),
])
def test_headroom_just_past_a_margin_is_refused(changes, message):
    assert devices.headroom_problem(fake_prediction(source=(0.301, 0.2), reference_cascode=(0.2, 0.2),
                                                    cascodes=((0.301, 0.2), (1.0, 0.2))), settings()) is None
    assert message in devices.headroom_problem(fake_prediction(**changes), settings())


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cascode_is_the_least_margin_in_both_orders(order):
    prediction = fake_prediction(cascodes=((0.9, 0.2), (0.5, 0.1), (0.7, 0.2))[::order])
    assert prediction.worst_cascode.vds == 0.5


# BIAS

def noise_prediction(other_pa, reference_pa, corner="tt"):
    prediction = fake_prediction(corner=corner)
    return dataclasses.replace(prediction, noise=Noise(other_pa ** 2 * 1e-24, 0.0, reference_pa ** 2 * 1e-24, 0.0, 0.0))


def test_fewest_reference_cells_that_hold_the_noise_budget():
    # with 32 trial cells the reference gives 20 pA; it falls as 1 / sqrt(N_R)
    predictions = [noise_prediction(12.0, 20.0), noise_prediction(10.0, 20.0, "ss_hot")]
    budget = 27.0
    need = math.ceil(32 * 20.0 ** 2 / (budget ** 2 - 12.0 ** 2))
    options = devices.bias_options(predictions, [None, None], settings(), LIMITS, 10.0, Device(32, 5.0, 0.4), 32, 1e6)
    assert [option.cells for option in options] == [need]
    assert options[0].noise_pa <= budget
    assert math.sqrt(12.0 ** 2 + 32 * 20.0 ** 2 / (need - 1)) > budget


@pytest.mark.parametrize("order", [1, -1])
def test_the_noisier_corner_sets_the_reference_in_both_orders(order):
    predictions = [noise_prediction(12.0, 20.0), noise_prediction(12.0, 24.0, "ss_hot")][::order]
    options = devices.bias_options(predictions, [None, None], settings(), LIMITS, 10.0, Device(32, 5.0, 0.4), 32, 1e6)
    assert options[0].cells == math.ceil(32 * 24.0 ** 2 / (27.0 ** 2 - 12.0 ** 2))


def test_no_reference_within_the_range_gives_no_option():
    predictions = [noise_prediction(26.9, 20.0)]
    assert devices.bias_options(predictions, [None], settings(), LIMITS, 10.0, Device(32, 5.0, 0.4), 32, 1e6) == []


@pytest.mark.parametrize("order", [1, -1])
def test_least_gate_area_is_picked_in_both_orders(order):
    options = [Option(36, None, None, None, 26.0, 331.0), Option(4, 100.0, 5e4, 25.0, 27.0, 7100.0)][::order]
    assert devices.pick_option(options).cells == 36


@pytest.mark.parametrize("order", [1, -1])
def test_body_with_less_area_then_more_compliance_in_both_orders(order):
    def sized(total, least):
        area = devices.Area(0.0, total, 0.0, 0.0)
        predictions = (fake_prediction(compliance=least), fake_prediction(compliance=least + 0.5))
        return devices.Sized(None, predictions, area, (), (), (), (), (), ())
    assert devices.pick_body(dict([("source", sized(7379.0, 2.19)), ("vdd", sized(7010.0, 2.2))][::order])) == "vdd"
    assert devices.pick_body(dict([("source", sized(7000.0, 2.3)), ("vdd", sized(7000.0, 2.2))][::order])) == "source"


# SPREADS

def test_cell_spread_adds_the_cascode_share_by_hand():
    class Model:
        span = (2.0, 15.0)
    cell = Cell(Op(0.9, 0.55, 0.0, 7.8e-6, 6e-5, 3e-7, 1e-5, 0.2, 0.0, 0.0),
                Op(1.0, 0.3, 0.55, 7.8e-6, 7e-5, 1e-7, 1e-5, 0.2, 0.0, 0.0), 7.8e-6, 1e8)
    sigma, share = devices.cell_spread(0.02, cell, CASCODE, Model(), 5.0, predictor=lambda *args, **kw: 0.03)
    gm_id = 7e-5 / 7.8e-6
    assert share == pytest.approx(3e-7 / 7.8e-6 * 0.03 / gm_id)
    assert sigma == pytest.approx(math.sqrt(0.02 ** 2 + share ** 2))


# AREA

def test_strip_of_the_unit_cell_matches_its_layout():
    # the unit cell drawn with a 3.4/1.0 um source and two 3.4/0.4 um cascode fingers measured
    # 23.154 um2 in signoff's figures (dac10_unit.area_um2)
    width, height = devices.strip_um(devices.layout_constants(), 3.4, [1.0, 0.4, 0.4])
    assert width * height == pytest.approx(23.154, abs=0.01)


def test_missing_or_garbled_layout_constants_fail(tmp_path):
    with pytest.raises(DacresError, match="layout constants"):
        devices.layout_constants(tmp_path / "none.tcl")
    path = tmp_path / "devices.tcl"
    path.write_text("namespace eval hv {\n    variable sd_end 0.34\n}\n")
    with pytest.raises(DacresError, match="no variable sd_inner"):
        devices.layout_constants(path)


def test_grid_is_the_least_about_square():
    assert devices.array_grid(284, 8, 3.735, 6.24) == (13, 22)
    rows, columns = devices.array_grid(100, 1, 3.735, 6.24)
    assert rows * columns >= 100 and 0.8 <= columns * 3.735 / (rows * 6.24) <= 1.25


def test_grid_refuses_what_no_grid_holds_about_square():
    # one slot is 3.735 by 6.24 um, an aspect of 0.599, just past the least of 0.8
    with pytest.raises(DacresError, match="aspect ratios"):
        devices.array_grid(1, 1, 3.735, 6.24)
    assert devices.array_grid(1, 1, 5.0, 6.24) == (1, 1)


def test_ring_reaches_as_drawn():
    # n-tap 0.3 out and 0.5 wide, n-well 0.62 past it, p-tap 0.62 out and 0.5 wide, and the thick
    # gate oxide 0.27 past the p-tap; signoff's area of dac10_csa in the CI run of b6faf47 is that of
    # 95.26 x 99.22 um, 2.81 um past the 89.64 x 93.6 um of its slots on every side
    assert devices.ring_um(devices.layout_constants()) == pytest.approx(0.3 + 2 * 0.5 + 2 * 0.62 + 0.27, abs=1e-12)
    assert devices.ring_um(devices.layout_constants()) == pytest.approx(2.81, abs=1e-12)


def committed_array():
    """The committed design's sources and unit cell as the sizer holds them, and its cascode."""
    record = json.loads(DESIGN.read_text())
    sources = tuple(Source(cells=source["cells"]) if source["cells"] else Source(stack=source["stack"])
                    for source in record["sources"])
    unit = record["unit"]
    u_lsb = 4
    ratios = Ratios(sources, u_lsb, sum(source.alpha(u_lsb) for source in sources))
    cell = Unit(u_lsb, unit["current_ua"] * 1e-6, unit["fingers"], unit["finger_w_um"], unit["l_um"], (), (), ())
    cascode = record["cascode"]
    return Design(record["k"], ratios, cell, None), types.SimpleNamespace(l_um=cascode["l_um"],
                                                                          fingers=cascode["fingers"])


def test_array_estimate_is_the_placement_and_the_drawn_area():
    design, cascode = committed_array()
    constants = devices.layout_constants()
    area = devices.area_estimate(constants, design, cascode, 0.4, [1], "vdd", 0.0)
    placement = place(load_core(DESIGN))
    ring = devices.ring_um(constants)
    assert area.array_um2 == pytest.approx((placement.width + 2 * ring) * (placement.height + 2 * ring), rel=1e-12)
    # signoff's area of dac10_csa in the CI run of b6faf47: 95.26 x 99.22 um
    assert area.array_um2 == pytest.approx(9451.6972, rel=1e-3)
    assert area.array_um2 == pytest.approx(95.26 * 99.22, rel=1e-9)


def test_array_of_no_grid_within_the_aspect_ratios_is_taken_as_a_square():
    # the small design: 7 cells of 4.31 x 6.24 um (a 1.0 um source and a 0.5 um cascode) and a stack of
    # 2 of 5.69 um in 2 slots; 9 slots fit no grid from 0.8 to 1.25
    constants = devices.layout_constants()
    design = small_design()
    width, height = devices.strip_um(constants, 5.0, [1.0, 0.5])
    stack_width, _ = devices.strip_um(constants, 5.0, [1.0, 1.0, 0.5])
    assert (width, stack_width, height) == (pytest.approx(4.31), pytest.approx(5.69), pytest.approx(6.24))
    assert devices.strip_slots(stack_width, width) == 2
    with pytest.raises(DacresError, match="no grid of 9 slots"):
        devices.array_grid(9, 2, width, height)
    area = devices.area_estimate(constants, design, CASCODE, 0.4, [1], "vdd", 0.0)
    side = math.sqrt(7 * width * height + stack_width * height) + 2 * height + 2 * 2.81
    assert area.array_um2 == pytest.approx(side * side, rel=1e-12)


def test_own_wells_cost_their_spaces():
    constants = devices.layout_constants()
    design = small_design()
    switches = [1, 1, 1, 1]
    shared = devices.area_estimate(constants, design, CASCODE, 0.4, switches, "vdd", 0.0)
    own = devices.area_estimate(constants, design, CASCODE, 0.4, switches, "source", 0.0)
    width, height = devices.strip_um(constants, 5.0, [0.4])
    assert own.switches_um2 - shared.switches_um2 == pytest.approx(4 * devices.NWELL_SPACE_UM * (2 * height + 1.2))


# SECOND CHECKS

@pytest.mark.parametrize("measured, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_comparison_just_inside_and_past_its_tolerance(measured, passed):
    # the error is predicted / measured - 1, limit 10%
    row = Comparison("x", measured, 1.0, 0.1)
    assert row.passed is passed


def test_absolute_comparison_both_ways():
    assert Comparison("vsd", 0.5, 0.5099, 0.01, absolute=True).passed
    assert not Comparison("vsd", 0.5, 0.5101, 0.01, absolute=True).passed
    assert not Comparison("vsd", 0.5101, 0.5, 0.01, absolute=True).passed


def test_reference_check_of_missing_or_garbled_runs_fails():
    sized = devices.Sized(None, (), None, (0.02,), (0.0,), (0.004,), (), (), ())
    good = [{f"unit_{i}": 7.8e-6 * (1 + 0.02 * math.sin(i)), f"nominal_{i}": 7.9e-6 * (1 + 0.004 * math.cos(i))}
            for i in range(devices.REFERENCE_INSTANCES)]
    rows = devices.reference_rows(sized, good)
    assert [row.what for row in rows] == ["s_ref, the reference's shared spread", "one unit cell with its reference"]
    with pytest.raises(DacresError, match="399 unit and 400 nominal currents"):
        devices.reference_rows(sized, good[:-1] + [{"nominal_399": 7.9e-6}])
    with pytest.raises(DacresError, match="not positive"):
        devices.reference_rows(sized, good[:-1] + [{"unit_399": -1e-6, "nominal_399": 7.9e-6}])


def test_reference_check_takes_s_ref_from_the_cell_without_mismatch():
    # the cell without mismatch spreads by s_ref itself, not by sqrt(2) s_ref as a copy of the
    # reference's cells would, so its sample spread is taken as it is
    sized = devices.Sized(None, (), None, (0.02,), (0.0,), (0.004,), (), (), ())
    nominal = 7.9e-6 * (1 + 0.004 * numpy.sqrt(2) * numpy.sin(numpy.arange(devices.REFERENCE_INSTANCES)))
    unit = 7.8e-6 * (1 + 0.02 * numpy.sqrt(2) * numpy.cos(numpy.arange(devices.REFERENCE_INSTANCES)))
    figures = [{f"unit_{i}": float(unit[i]), f"nominal_{i}": float(nominal[i])} for i in range(len(unit))]
    shared, whole = devices.reference_rows(sized, figures)
    assert shared.measured == pytest.approx(numpy.std(nominal, ddof=1) / nominal.mean(), rel=1e-12)
    assert shared.measured == pytest.approx(0.004, rel=0.01)
    assert whole.predicted == pytest.approx(math.hypot(0.02, 0.004))
    assert whole.measured == pytest.approx(numpy.std(unit, ddof=1) / unit.mean(), rel=1e-12)


def test_reference_runs_hold_their_instances_within_the_device_count():
    for cells in (1, 36, 92, 99, 128):
        counts = devices.reference_parts(cells)
        assert sum(counts) == devices.REFERENCE_INSTANCES
        assert max(counts) * (2 * cells + 5) <= max(devices.REFERENCE_DEVICES, 2 * cells + 5)
    assert devices.reference_parts(92) == [2] * 200



def test_reference_decks_start_every_instance_at_the_sizers_vb_and_vc(tmp_path):
    from dacres.corners import Corner as KitCorner
    from dacres.spice import Run, deck_template
    design = small_design()
    sized = fake_sized(design, ["tt"])
    runs = devices.reference_runs(KitCorner("tt", "tt", 3.3, 27.0), design, sized, tmp_path, deck_template, Run)
    counts = devices.reference_parts(sized.choice.bias.cells)
    assert len(runs) == len(counts)
    for run, count in zip(runs, counts):
        # the fake prediction's reference sits at VB = 2.4 V and VC = 1.7 V
        assert [line for line in run.deck.splitlines() if line.startswith(".nodeset")] == \
            [f".nodeset v(vb{index})=2.4 v(vc{index})=1.7" for index in range(count)]


# A SIZED DESIGN FOR THE SIZER'S TESTS

def fake_sized(design, corner_names, s_ref=0.004, cell_sigma=0.02):
    """Cascode, switch and bias of a design with made-up operating points, for tests of the design
    file and the report that do not run the device sizing."""
    count = len(design.ratios.sources)
    predictions = []
    for name in corner_names:
        prediction = fake_prediction(corner=name, cascodes=((1.0, 0.2),) * count)
        switch = op(0.2, 0.1, 1e-4)
        predictions.append(dataclasses.replace(prediction, switches=(dataclasses.replace(switch, vgs=1.2),) * count))
    choice = devices.Choice(CASCODE, (Device(1, 5.0, 0.4),) * count, "vdd", devices.Bias(32, Device(70, 5.0, 0.4)))
    area = devices.Area(23.0, 6000.0, 700.0, 330.0)
    options = (("vdd", Option(32, None, None, None, 26.0, 330.0)),)
    trials = (("vdd", CASCODE, "holds"),)
    sized = devices.Sized(choice, tuple(predictions), area, (cell_sigma,) * len(corner_names),
                          (1e-4,) * len(corner_names), (s_ref,) * len(corner_names), trials, options, ())
    return dataclasses.replace(sized, bodies=(("vdd", sized), ("source", "no cascode holds")))


@pytest.mark.parametrize("order", [1, -1])
def test_filter_resistor_is_the_least_over_corners_in_both_orders(lookups, order):
    # two corners with unequal room in the budget: the resistor is the one the tighter corner allows
    predictions = [noise_prediction(12.0, 20.0), noise_prediction(20.0, 20.0, "ss_hot")][::order]
    options = devices.bias_options(predictions, lookups[:2][::order], settings(filter_khz=(100.0,)), LIMITS, 10.0,
                                   Device(32, 5.0, 0.4), 32, 1e6)
    filtered = [option for option in options if option.filter_khz]
    assert filtered
    option = filtered[0]
    attenuation = 1 / (1 + 10 ** 2)
    scale = 32 / option.cells
    gm_array = 8.0 * 1e-3
    room = (27e-12) ** 2 - (20e-12) ** 2 - (20e-12) ** 2 * scale * attenuation
    assert option.filter_ohm == pytest.approx(room / (KT4 * gm_array ** 2 * attenuation), rel=1e-6)
    # the gate area counts the capacitor at the lesser density of the two corners
    assert option.gate_area_um2 > option.cells * (10.0 + 1.0)


def test_table_with_noise_at_another_frequency_fails(lookups):
    table = dataclasses.replace(lookups[0].table, noise_frequency=1e5)
    lookup = Lookup(table, "tt", finger_w_um=5.0)
    with pytest.raises(DacresError, match="noise is taken at 100000 Hz"):
        devices.size_devices([lookup], CORNERS[:1], small_design(), [{2: 0.0}], settings(), LIMITS, None,
                             constants=devices.layout_constants(), progress=lambda line: None)


def test_size_devices_of_a_small_design(lookups, tmp_path):
    from dacres.mismatch import load_mismatch
    from test_mismatch import design_file
    model = load_mismatch(design_file(tmp_path))["sg13_hv_pmos"]
    lines = []
    limits = dataclasses.replace(LIMITS, full_scale_ma=(0.05, 0.07))    # the small design's full scale
    sized = devices.size_devices(lookups, CORNERS, small_design(), [{2: 0.0}, {2: 0.001}],
                                 settings(reference_cells=(2, 16)), limits, model, progress=lines.append)
    assert sized.choice.body in ("source", "vdd")
    assert [body for body, _ in sized.bodies] == ["source", "vdd"]
    for prediction in sized.predictions:
        assert devices.headroom_problem(prediction, settings()) is None
        assert prediction.rout >= 2e6
        assert prediction.compliance >= 1.3
    assert sized.s_ref[0] == pytest.approx(sized.cell_sigma[0] / math.sqrt(sized.choice.bias.cells))
    assert any("holds" in line for line in lines)
    rows = devices.trial_rows(sized)
    assert [row["switch body"] for row in rows][0] == "source" and rows[-1]["result"] == "holds"
    assert {row["switch body"] for row in rows} == {"source", "vdd"}


def test_cascode_above_the_fit_is_taken_at_its_top():
    class Model:
        span = (2.0, 15.0)
    asked = []

    def predictor(model, l_um, gm_id, **keywords):
        asked.append(gm_id)
        return 0.03
    cell = Cell(Op(0.9, 0.55, 0.0, 7.8e-6, 6e-5, 3e-7, 1e-5, 0.2, 0.0, 0.0),
                Op(0.8, 0.3, 0.55, 7.8e-6, 20 * 7.8e-6, 1e-7, 1e-5, 0.1, 0.0, 0.0), 7.8e-6, 1e8)
    _, share = devices.cell_spread(0.02, cell, CASCODE, Model(), 5.0, predictor=predictor)
    assert asked == [15.0]
    assert share == pytest.approx(3e-7 / 7.8e-6 * 0.03 / 15.0)


def matching_figures(design, sized, rout_factor=1.0):
    """Simulated figures that equal the predictions, the Rout one scaled by rout_factor."""
    figures = []
    for prediction in sized.predictions:
        cell = prediction.cells[devices.cell_source_index(design)]
        source_share, cascode_share = cell.transfer
        step = 2 * devices.ROUT_STEP_V / (cell.rout * rout_factor) * 1e6
        figures.append({"cell_ua": cell.current * 1e6, "vsd": cell.vsd, "cell_up_ua": cell.current * 1e6 - step / 2,
                        "cell_down_ua": cell.current * 1e6 + step / 2, "alone_noise": math.sqrt(cell.source.noise),
                        "cell_noise": math.sqrt(cell.source.noise * source_share ** 2
                                                + cell.cascode.noise * cascode_share ** 2)})
    return figures


def test_cell_check_per_corner_and_its_rout_past_the_tolerance():
    design = small_design()
    sized = fake_sized(design, ["tt", "ss_hot"])
    rows = devices.cell_check_rows(design, sized, matching_figures(design, sized))
    assert len(rows) == 10 and all(row.passed for row in rows)
    assert rows[5].what == "ss_hot: unit cell current"
    rows = devices.cell_check_rows(design, sized, matching_figures(design, sized, rout_factor=2.0))
    assert [row.what for row in rows if not row.passed] == ["tt: unit cell Rout", "ss_hot: unit cell Rout"]


def test_cell_check_of_missing_or_garbled_runs_fails():
    design = small_design()
    sized = fake_sized(design, ["tt", "ss_hot"])
    figures = matching_figures(design, sized)
    with pytest.raises(DacresError, match="1 runs for 2 corners"):
        devices.cell_check_rows(design, sized, figures[:1])
    figures[1] = dict(figures[1], cell_up_ua=figures[1]["cell_down_ua"])
    with pytest.raises(DacresError, match="at ss_hot: the current does not fall as the drain rises"):
        devices.cell_check_rows(design, sized, figures)


def test_cell_check_decks_step_the_drain_at_every_corner(tmp_path):
    from dacres.corners import Corner as KitCorner
    from dacres.spice import Run, deck_template
    design = small_design()
    sized = fake_sized(design, ["tt", "ss_hot"])
    corners = [KitCorner("tt", "tt", 3.3, 27.0), KitCorner("ss_hot", "ss", 3.0, 125.0, "wcs", "wcs")]
    runs = devices.cell_check_runs(corners, design, sized, tmp_path, deck_template, Run)
    assert [run.name for run in runs] == ["tt unit cell", "ss_hot unit cell"]
    assert "alter vd dc = 1.21" in runs[0].deck and "alter vd dc = 1.19" in runs[0].deck
    assert ".lib cornerMOShv.lib mos_ss" in runs[1].deck
