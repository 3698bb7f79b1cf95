import dataclasses
import math

import numpy
import pytest

from dacres import DacresError, cli, gmid
from dacres import plots as gmid_plots
from dacres.corners import Corner
from dacres.gmid import (
    BETWEEN_LIMITS, Comparison, Grid, Lookup, Probe, Slope, Table, at_gm_id, between_probes, branch_problem,
    compare, direct_run, direct_values, finger_rows, load_table, noise_quantities, read_finger, read_noise,
    read_sweep, save_table, slopes, table_quantities, thermal_voltage, worst_between,
)
from dacres.spice import read_figures

U_T = thermal_voltage(27)


# SYNTHETIC TABLES
# A smooth long-channel model: gm/ID = (1 - exp(-x)) / (n U_T x) with x = sqrt(ID / I_spec),
# so gm/ID falls steadily from 1/(n U_T) and every quantity is known in closed form.

def synthetic_table(corners=("tt",), temps=(27.0,), widths=(0.5, 5.0), kit="ihp-sg13g2"):
    l_um = numpy.array([0.5, 1.0, 2.0])
    vsb = numpy.array([0.0, 0.5, 1.0])
    vds = numpy.array([0.5, 1.0, 2.0])
    vgs = numpy.round(numpy.arange(0, 3.3001, 0.025), 9)
    w_um = numpy.array(widths)
    n = 1.3
    shape = (len(corners), len(w_um), len(l_um), len(vsb), len(vds), len(vgs))
    grids = numpy.meshgrid(numpy.arange(len(corners)), w_um, l_um, vsb, vds, vgs, indexing="ij")
    _, w, l, b, d, g = grids
    vt = 0.6 + 0.3 * (numpy.sqrt(0.7 + b) - math.sqrt(0.7)) + 0.02 / l
    spec = 2 * n * U_T ** 2 * 2e-4 / l * (1 + 0.02 * w)
    inversion = numpy.log1p(numpy.exp((g - vt) / (2 * n * U_T))) ** 2
    id_w = spec * inversion * (1 + 0.05 * d / l)
    root = numpy.sqrt(inversion)
    gm_id = (1 - numpy.exp(-root)) / (n * U_T * root) * numpy.ones(shape)
    values = {
        "id_w": id_w,
        "gm_id": gm_id,
        "gds_id": 0.05 / l / (1 + 0.05 * d / l),
        "gmb_gm": 0.2 + 0.0 * g,
        "vth": vt,
        "vdsat": 2 * n * U_T * (root + 1) + 0.0 * g,
        "cgg_w": 4e-15 * l + 0.0 * g,
    }
    noise = {
        "noise_thermal_w": 4 * 1.38e-23 * 300 * gm_id[:, :, :, 0, 1] * id_w[:, :, :, 0, 1],
        "noise_flicker_w": 1e-24 * id_w[:, :, :, 0, 1] / l[:, :, :, 0, 1],
    }
    return Table(device="sg13_hv_pmos", kit=kit, corners=tuple(corners), temps=numpy.array(temps),
                 w_um=w_um, l_um=l_um, vsb=vsb, vds=vds, vgs=vgs, noise_vds=1.0, noise_frequency=1e6,
                 values=values, noise=noise)


@pytest.fixture(scope="module")
def table():
    return synthetic_table()


def saved(tmp_path, table, **changes):
    path = tmp_path / "table.npz"
    save_table(table, path)
    if changes:
        with numpy.load(path) as archive:
            data = {name: archive[name] for name in archive.files}
        for name, value in changes.items():
            if value is None:
                del data[name]
            else:
                data[name] = value
        numpy.savez(path, **data)
    return path


# LOOKUP

def test_point_on_the_grid_matches_the_model(table):
    lookup = Lookup(table, "tt", finger_w_um=5.0)
    point = lookup.point(gm_id=10, l_um=1.0, vds=1.0, current=10e-6, vsb=0.0)
    index = (0, 1, 1, 0, 1)
    curve = table.values["gm_id"][index]
    vgs = numpy.interp(-10, -curve[int(numpy.argmax(curve)):], table.vgs[int(numpy.argmax(curve)):])
    assert point.vgs == pytest.approx(vgs, abs=1e-9)
    id_w = numpy.interp(vgs, table.vgs, table.values["id_w"][index])
    assert point.w_um == pytest.approx(10e-6 / id_w, rel=0.01)
    assert point.gm == pytest.approx(1e-4)
    assert point.gds == pytest.approx(0.05 / 1.05 * 10e-6, rel=1e-9)
    assert point.fingers == pytest.approx(point.w_um / 5.0)
    assert point.w_over_l == pytest.approx(point.w_um / 1.0)


def test_width_is_one_of_the_tables(table):
    narrow = Lookup(table, "tt", finger_w_um=0.5).point(10, 1.0, 1.0, 1e-6)
    wide = Lookup(table, "tt", finger_w_um=5.0).point(10, 1.0, 1.0, 1e-6)
    assert narrow.id_w < wide.id_w
    with pytest.raises(DacresError, match="no finger width of 2 um"):
        Lookup(table, "tt", finger_w_um=2.0)


def test_finger_width_is_given_by_keyword_only(table):
    with pytest.raises(TypeError):
        Lookup(table, "tt", 5.0)
    point = Lookup(table, "tt", finger_w_um=0.5).point(10, 1.0, 1.0, 4e-6)
    assert point.finger_w_um == 0.5 and point.fingers == pytest.approx(point.w_um / 0.5)


def test_between_grid_lines_lies_between_the_neighbours(table):
    lookup = Lookup(table, "tt", finger_w_um=5.0)
    for key, low, middle, high in (("l_um", 1.0, 1.4, 2.0), ("vds", 1.0, 1.5, 2.0), ("vsb", 0.0, 0.3, 0.5)):
        values = {"gm_id": 10, "l_um": 1.0, "vds": 1.0, "current": 1e-6, "vsb": 0.0}
        points = [lookup.point(**{**values, key: value}) for value in (low, middle, high)]
        for name in ("vgs", "w_um", "gds", "vth"):
            ends = sorted((getattr(points[0], name), getattr(points[2], name)))
            assert ends[0] <= getattr(points[1], name) <= ends[1], (key, name)


@pytest.mark.parametrize("key, value, message", [
    ("l_um", 0.4999, "L 0.4999 um is outside"),
    ("l_um", 2.0001, "L 2.0001 um is outside"),
    ("vds", 0.4999, "VDS 0.4999 V is outside"),
    ("vds", 2.0001, "VDS 2.0001 V is outside"),
    ("vsb", -0.0001, "VSB -0.0001 V is outside"),
    ("vsb", 1.0001, "VSB 1.0001 V is outside"),
    ("current", 0.0, "current must be positive"),
    ("gm_id", -1.0, "gm/ID must be positive"),
    ("gm_id", float("nan"), "gm/ID must be a number"),
    ("l_um", "1", "L must be a number"),
])
def test_point_just_outside_each_edge_fails(table, key, value, message):
    values = {"gm_id": 10, "l_um": 1.0, "vds": 1.0, "current": 1e-6, "vsb": 0.0}
    with pytest.raises(DacresError, match=message):
        Lookup(table, "tt", finger_w_um=5.0).point(**{**values, key: value})


def test_edges_themselves_are_inside(table):
    lookup = Lookup(table, "tt", finger_w_um=5.0)
    for l_um, vds, vsb in ((0.5, 0.5, 0.0), (2.0, 2.0, 1.0)):
        lookup.point(10, l_um, vds, 1e-6, vsb)


def test_gm_id_just_past_the_greatest_and_the_least_fails(table):
    lookup = Lookup(table, "tt", finger_w_um=5.0)
    curve = table.values["gm_id"][0, 1, 1, 0, 1]
    greatest, least = curve.max(), curve[-1]
    lookup.point(greatest * 0.9999, 1.0, 1.0, 1e-6)
    lookup.point(least * 1.0001, 1.0, 1.0, 1e-6)
    with pytest.raises(DacresError, match="above its greatest"):
        lookup.point(greatest * 1.0001, 1.0, 1.0, 1e-6)
    with pytest.raises(DacresError, match="below its least"):
        lookup.point(least * 0.9999, 1.0, 1.0, 1e-6)


def one_curve_table(curve):
    """A table whose every VGS sweep is the given gm/ID curve, on a VGS grid of 0.1 V steps."""
    base = synthetic_table(widths=(5.0,))
    vgs = numpy.round(numpy.arange(len(curve)) * 0.1, 9)
    shape = base.values["id_w"].shape[:-1] + (len(curve),)
    values = {name: numpy.broadcast_to(numpy.linspace(1, 2, len(curve)), shape).copy()
              for name in gmid.QUANTITIES}
    values["gm_id"] = numpy.broadcast_to(numpy.array(curve, dtype=float), shape).copy()
    noise = {name: numpy.ones(shape[:3] + (len(curve),)) for name in gmid.NOISE_QUANTITIES}
    return dataclasses.replace(base, vgs=vgs, values=values, noise=noise)


@pytest.mark.parametrize("curve, expected", [
    ([5, 20, 30, 25, 10, 2], 0.3 + 0.1 * 3 / 15),   # greatest in the middle: the rising side is not used
    ([30, 25, 10, 2, 1, 0.5], 0.1 + 0.1 * 3 / 15),   # greatest first
])
def test_branch_starts_at_the_greatest_gm_id(curve, expected):
    point = Lookup(one_curve_table(curve), "tt", finger_w_um=5.0).point(22, 1.0, 1.0, 1e-6)
    assert point.vgs == pytest.approx(expected)


@pytest.mark.parametrize("order", [1, -1])
def test_neighbours_of_l_in_both_orders(order):
    # vth rising with L in one case and falling in the other: the point follows its neighbours
    base = synthetic_table(widths=(5.0,))
    vth = base.values["vth"].copy()
    vth[:, :, :, ...] = numpy.array([0.5, 0.6, 0.8])[::order][None, None, :, None, None, None]
    lookup = Lookup(dataclasses.replace(base, values={**base.values, "vth": vth}), "tt", finger_w_um=5.0)
    point = lookup.point(10, math.sqrt(2.0), 1.0, 1e-6)   # half way between 1 and 2 um in log L
    assert point.vth == pytest.approx(0.7 if order == 1 else 0.55)


def test_noise_scales_with_current(table):
    lookup = Lookup(table, "tt", finger_w_um=5.0)
    small = lookup.point(10, 1.0, 1.0, 1e-6)
    large = lookup.point(10, 1.0, 1.0, 4e-6)
    assert large.noise_thermal == pytest.approx(4 * small.noise_thermal)
    assert large.noise_flicker == pytest.approx(4 * small.noise_flicker)
    assert large.noise_density == pytest.approx(2 * small.noise_density)
    assert small.noise_thermal == pytest.approx(4 * 1.38e-23 * 300 * 10 * 1e-6, rel=1e-3)


def test_with_width_scales_every_extensive_value(table):
    point = Lookup(table, "tt", finger_w_um=5.0).point(10, 1.0, 1.0, 1e-6)
    double = point.with_width(2 * point.w_um)
    for name in ("current", "gm", "gds", "gmb", "cgg", "noise_thermal", "noise_flicker"):
        assert getattr(double, name) == pytest.approx(2 * getattr(point, name))
    assert double.gm_id == point.gm_id and double.vgs == point.vgs


def test_point_at_the_greatest_gm_id_is_the_stored_node(tmp_path, table):
    loaded = load_table(saved(tmp_path, table))
    index = (0, 1, 1, 0, 1)       # the noise is taken at this node too
    curve = loaded.values["gm_id"][index]
    start = int(numpy.argmax(curve))
    point = Lookup(loaded, "tt", finger_w_um=5.0).point(float(curve[start]), 1.0, 1.0, 1e-6)
    assert point.vgs == loaded.vgs[start]
    for name in ("vth", "vdsat"):
        assert getattr(point, name) == loaded.values[name][index][start]
    assert point.id_w == pytest.approx(float(loaded.values["id_w"][index][start]), rel=1e-12)


def test_lookup_repeats_exactly_once_its_nodes_are_kept(table):
    # the same doubles from a lookup that has served many biases and from a fresh one
    used = Lookup(table, "tt", finger_w_um=5.0)
    biases = [(gm_id, l_um, vds, vsb) for gm_id in (6.0, 10.0, 15.0) for l_um in (0.5, 0.7, 1.0, 1.4)
              for vds in (0.5, 0.8, 1.0) for vsb in (0.0, 0.3)]
    for gm_id, l_um, vds, vsb in biases + biases[::-1]:
        vgs = used.point(gm_id, l_um, vds, 1e-6, vsb).vgs
        used.at_vgs(l_um, vgs, vds, vsb)
    for gm_id, l_um, vds, vsb in biases:
        fresh = Lookup(table, "tt", finger_w_um=5.0)
        point = fresh.point(gm_id, l_um, vds, 1e-6, vsb)
        assert used.point(gm_id, l_um, vds, 1e-6, vsb) == point
        assert used.at_vgs(l_um, point.vgs, vds, vsb) == fresh.at_vgs(l_um, point.vgs, vds, vsb)
        assert used.noise_at_vgs(l_um, point.vgs) == fresh.noise_at_vgs(l_um, point.vgs)


@pytest.mark.parametrize("l_um, vgs, message", [
    (math.nan, 1.0, "L must be a number"), ("1u", 1.0, "L must be a number"), (1.0, None, "VGS must be a number"),
    (1.0, math.inf, "VGS must be a number"), (20.0, 1.0, "L 20 um is outside the table"),
    (1.0, 3.4, "VGS 3.4 V is outside the table"),
])
def test_noise_at_a_garbled_or_outside_bias_fails(table, l_um, vgs, message):
    with pytest.raises(DacresError, match=message):
        Lookup(table, "tt", finger_w_um=5.0).noise_at_vgs(l_um, vgs)


# TABLE FILES

def test_round_trip(tmp_path, table):
    loaded = load_table(saved(tmp_path, table))
    assert loaded.corners == ("tt",)
    numpy.testing.assert_allclose(loaded.values["gm_id"], table.values["gm_id"], rtol=1e-6)
    assert Lookup(loaded, "tt", finger_w_um=5.0).point(10, 1.0, 1.0, 1e-6).vgs == pytest.approx(
        Lookup(table, "tt", finger_w_um=5.0).point(10, 1.0, 1.0, 1e-6).vgs, abs=1e-5)


def test_missing_table_fails(tmp_path):
    with pytest.raises(DacresError, match="no such table"):
        load_table(tmp_path / "nothing.npz")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"PK\x03\x04 not a zip archive at all")
    with pytest.raises(DacresError, match="not a readable table"):
        load_table(path)


@pytest.mark.parametrize("changes, message", [
    ({"gm_id": None}, "no gm_id"),
    ({"kit": numpy.array("nokit")}, "kit 'nokit', which is not installed here"),
    ({"l_um": numpy.array([1.0, 0.5, 2.0])}, "grid l_um is not a rising list"),
    ({"vgs": numpy.array(["a", "b"])}, "grid vgs is not a list of numbers"),
    ({"w_um": numpy.array([-1.0, 5.0])}, "grid w_um holds a value that is not positive"),
    ({"id_w": numpy.zeros(3)}, "id_w has shape"),
    ({"temps": numpy.array([27.0, 125.0])}, "corners and their temperatures do not match"),
])
def test_bad_table_fails(tmp_path, table, changes, message):
    with pytest.raises(DacresError, match=message):
        load_table(saved(tmp_path, table, **changes))


def test_table_with_a_value_that_is_not_finite_fails(tmp_path, table):
    gds = table.values["gds_id"].copy()
    gds[0, 0, 0, 0, 0, 5] = numpy.nan
    with pytest.raises(DacresError, match="gds_id holds values that are not finite"):
        load_table(saved(tmp_path, table, gds_id=gds))


def test_table_whose_gm_id_rises_again_fails(tmp_path, table):
    gm_id = table.values["gm_id"].copy()
    gm_id[0, 0, 0, 0, 0, -3] = gm_id[0, 0, 0, 0, 0, -4] + 0.01
    with pytest.raises(DacresError, match="does not fall steadily"):
        load_table(saved(tmp_path, table, gm_id=gm_id))


def test_missing_corner_fails(table):
    with pytest.raises(DacresError, match="no corner 'ss_hot'"):
        Lookup(table, "ss_hot", finger_w_um=5.0)


# READING THE RUNS

GRID = Grid("sg13_hv_nmos", +1, (1.0,), w_um=(5.0,), vgs_step=0.5, vgs_stop=1.0, vds=(0.5, 1.0), vsb=(0.0,))


def sweep_text(rows=None, sign=+1):
    lines = []
    for vds in GRID.vds:
        for vgs in GRID.vgs:
            lines.append(" ".join(f"{value:.6e}" for value in
                                  (sign * vgs, 1e-6 * (1 + vgs), 1e-5, 1e-7, 1e-6, 0.6, 0.2, 1e-14)))
    return "\n".join(lines[:rows]) + "\n"


def test_sweep_is_read_in_grid_order(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(sweep_text())
    raw = read_sweep(path, GRID)
    assert raw["ide"].shape == (1, 2, 3)
    assert raw["ide"][0, 1, 2] == pytest.approx(2e-6)


@pytest.mark.parametrize("text, message", [
    (None, "no sweep output"),
    (sweep_text(rows=5), "stopped short"),
    (sweep_text().replace("1.000000e-05", "garbled", 1), "unreadable sweep output"),
    (sweep_text().replace("1.000000e-05", "nan", 1), "not finite"),
    (sweep_text(sign=-1), "gate voltages of the sweep are not the grid's"),
])
def test_bad_sweep_fails(tmp_path, text, message):
    path = tmp_path / "sweep.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DacresError, match=message):
        read_sweep(path, GRID)


def noise_text(points=3, flicker=True, total=True, extra=""):
    blocks = []
    for index in range(points):
        blocks.append(f"noise_point {index}\nfrequency = 1.000000e+06\ninoise_spectrum = 1.0e-08\n")
        if flicker:
            blocks.append("onoise_n.xdut.nsg13_hv_nmos_flicker = 0.000000e+00\n"
                          "onoise_n.xdut.nsg13_hv_nmos_flicker = 3.000000e-12\n")
        blocks.append("onoise_n.xdut.nsg13_hv_nmos_idid = 4.000000e-12\n")
        if total:
            blocks.append("onoise_spectrum = 5.000000e-12\n")
        blocks.append(extra)
    return "".join(blocks)


def test_noise_points_are_split_into_white_and_flicker(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(noise_text())
    total, flicker = read_noise(path, GRID)
    assert total == pytest.approx([25e-24] * 3)
    assert flicker == pytest.approx([9e-24] * 3)
    values = noise_quantities(total, flicker, 5.0, "run")
    assert values["noise_thermal_w"] == pytest.approx([16e-24 / 5] * 3)


@pytest.mark.parametrize("text, message", [
    (None, "no noise output"),
    (noise_text(points=2), "2 noise points, expected 3"),
    (noise_text(flicker=False), "no flicker contribution"),
    (noise_text(total=False), "no onoise_spectrum"),
    (noise_text(extra="Warning: something odd\n"), "unparsed line"),
    (noise_text().replace("4.000000e-12", "4.0e-1x"), "not a number"),
    (noise_text().replace("noise_point 1", "noise_point 2"), "expected noise_point 1"),
    (noise_text().replace("1.000000e+06", "2.000000e+06"), "is not at 1e\\+06 Hz"),
])
def test_bad_noise_output_fails(tmp_path, text, message):
    path = tmp_path / "noise.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DacresError, match=message):
        read_noise(path, GRID)


def test_white_part_lost_in_flicker_fails():
    total = numpy.array([1.0, 1.0])
    noise_quantities(total, numpy.array([0.0, 1 - 1.1e-5]), 1.0, "run")
    with pytest.raises(DacresError, match="noise point 1 the white part is lost"):
        noise_quantities(total, numpy.array([0.0, 1 - 0.9e-5]), 1.0, "run")


def raw_sweep(ide):
    ide = numpy.array(ide, dtype=float)[None, None, :]
    gm = numpy.array([1e-6, 4e-6, 2e-6, 1e-6])[None, None, :]
    return {"ide": ide, "gm": gm, "gds": 0.01 * ide, "gmb": 0.2 * gm, "vth": -0.6 + 0 * ide,
            "vdss": -0.2 + 0 * ide, "cgg": 1e-14 + 0 * ide}


def test_table_quantities_are_magnitudes_per_width():
    values = table_quantities(raw_sweep([1e-7, 2e-7, 3e-7, 4e-7]), 2.0, "run")
    assert values["id_w"][0, 0, 1] == pytest.approx(1e-7)
    assert values["gm_id"][0, 0, 1] == pytest.approx(20)
    assert values["vth"][0, 0, 0] == pytest.approx(0.6)
    assert values["vdsat"][0, 0, 0] == pytest.approx(0.2)


def test_drain_current_that_is_not_positive_fails():
    with pytest.raises(DacresError, match="drain current is not positive at grid index"):
        table_quantities(raw_sweep([1e-7, 0.0, 3e-7, 4e-7]), 2.0, "run")


def test_gm_id_that_rises_after_its_greatest_fails():
    raw = raw_sweep([1e-7, 2e-7, 3e-7, 4e-7])
    raw["gm"] = numpy.array([1e-6, 4e-6, 2e-6, 4e-6])[None, None, :]
    with pytest.raises(DacresError, match="does not fall steadily"):
        table_quantities(raw, 2.0, "run")


def test_branch_with_gds_that_is_not_positive_fails():
    values = {"gm_id": numpy.array([[5.0, 20.0, 10.0, 2.0]]), "gds_id": numpy.array([[-1.0, 0.1, 0.1, 0.0]])}
    assert "gds is not positive" in branch_problem(values)
    values["gds_id"][0, 3] = 0.1
    assert branch_problem(values) is None


# SECOND CHECK

def check_figures(index=0, noise=True, **changes):
    figures = {"id": 1e-6, "gm_model": 1e-5, "gds_model": 2e-8, "id_gate_up": 1.01e-6, "id_gate_down": 0.99e-6,
               "id_drain_up": 1.00002e-6, "id_drain_down": 0.99998e-6}
    if noise:
        figures.update({"sid": 4e-24, "sfl": 3e-18, "ef": 1.0})
    figures.update(changes)
    return {f"{name}_{index}": value for name, value in figures.items()}


def test_direct_values_from_central_differences():
    direct = direct_values(check_figures(index=3), 3, 1e6, noise=True)
    assert direct["gm"] == pytest.approx(1e-5)
    assert direct["gds"] == pytest.approx(2e-8)
    assert direct["gm_model"] == 1e-5 and direct["gds_model"] == 2e-8
    assert direct["noise_flicker"] == pytest.approx(3e-24)
    assert direct_values(check_figures(ef=1.1), 0, 1e6, noise=True)["noise_flicker"] == pytest.approx(3e-18 / 1e6 ** 1.1)
    assert "noise_thermal" not in direct_values(check_figures(noise=False), 0, 1e6)


def test_direct_run_without_a_figure_or_current_fails():
    figures = check_figures()
    del figures["sfl_0"]
    with pytest.raises(DacresError, match="gave no sfl_0"):
        direct_values(figures, 0, 1e6, noise=True)
    with pytest.raises(DacresError, match="gave no id_1"):
        direct_values(check_figures(), 1, 1e6)
    with pytest.raises(DacresError, match="drain current 0 is not positive"):
        direct_values(check_figures(id=0.0), 0, 1e6)


def direct_log(count=2, drop=None, replace=None):
    lines = ["Circuit: * direct operating points"]
    for index in range(count):
        for name, value in check_figures(index, noise=False).items():
            lines.append(f"{name} = {value:.12e}")
    text = "\n".join(line for line in lines if drop is None or not line.startswith(drop + " ")) + "\n"
    return text.replace(*replace) if replace else text


def probes(count=2):
    table = synthetic_table()
    point = Lookup(table, "tt", finger_w_um=5.0).point(10, 1.0, 1.0, 1e-6)
    return [Probe(point, f"p{index}", BETWEEN_LIMITS) for index in range(count)]


def test_direct_run_output_is_read_whole(tmp_path):
    run = direct_run(probes(), Corner("tt", "tt", 3.3, 27.0), -1, tmp_path, "direct")
    figures = read_figures(direct_log(), run.figures)
    assert direct_values(figures, 1, 1e6)["gds"] == pytest.approx(2e-8)


@pytest.mark.parametrize("drop, replace, message", [
    ("gds_model_1", None, "figure gds_model_1 not printed"),
    ("id_drain_down_0", None, "figure id_drain_down_0 not printed"),
    (None, ("id_gate_up_1 = 1.010000000000e-06", "id_gate_up_1 = 1.01.0e-06"), "id_gate_up_1 is not a number"),
    (None, ("id_0 = 1.000000000000e-06", "id_0 = nan"), "id_0 is not finite"),
])
def test_missing_or_garbled_direct_run_output_fails(tmp_path, drop, replace, message):
    run = direct_run(probes(), Corner("tt", "tt", 3.3, 27.0), -1, tmp_path, "direct")
    with pytest.raises(DacresError, match=message):
        read_figures(direct_log(drop=drop, replace=replace), run.figures)


def test_direct_run_deck_holds_every_probe(tmp_path):
    run = direct_run(probes(3), Corner("tt", "tt", 3.3, 27.0), -1, tmp_path, "direct")
    assert run.deck.count("\nx") == 3 and "xdut" not in run.deck
    assert "set numdgt=12" in run.deck and "reltol=1e-8" in run.deck
    # a PMOS is biased with negative drain and gate voltages and its current taken out of the drain
    assert "vd2 d2 0 -1\n" in run.deck and "let id_2 = 1 * i(vd2)" in run.deck
    assert run.figures[:2] == ("id_0", "gm_model_0") and "sid_0" not in run.figures
    assert run.deck.count("\nop\n") == 5


def test_direct_run_of_two_kinds_of_device_is_refused(tmp_path):
    mixed = probes()
    mixed[1] = dataclasses.replace(mixed[1], point=dataclasses.replace(mixed[1].point, device="sg13_hv_nmos"))
    with pytest.raises(DacresError, match="devices of one kind, not 2"):
        direct_run(mixed, Corner("tt", "tt", 3.3, 27.0), -1, tmp_path, "direct")


@pytest.mark.parametrize("ratio, passed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_comparison_just_inside_and_past_the_tolerance(ratio, passed):
    assert Comparison("d", "", "ID", ratio * 1e-6, 1e-6, 0.01).passed is passed
    assert Comparison("d", "", "ID", ratio * 1e-6, 1e-6, None).passed


@pytest.mark.parametrize("reference", [0.0, math.nan])
def test_comparison_against_nothing_fails(reference):
    assert not Comparison("d", "", "ID", 1e-6, reference, 0.01).passed


def direct_for(point, **errors):
    """Direct values that the lookup's point misses by the given relative errors."""
    direct = {"id": point.current, "gm": point.gm, "gds": point.gds, "gm_model": point.gm, "gds_model": point.gds,
              "noise_thermal": point.noise_thermal, "noise_flicker": point.noise_flicker}
    for name, error in errors.items():
        direct[name] = direct[name] / (1 + error)
    return direct


QUANTITY_KEYS = {"ID": "id", "gm/ID": "gm", "gds": "gds"}


@pytest.mark.parametrize("quantity, limit", [("ID", 0.01), ("gm/ID", 0.01), ("gds", 0.03)])
@pytest.mark.parametrize("sense", [1, -1])
def test_between_grid_point_just_inside_and_past_each_limit(quantity, limit, sense):
    point = Lookup(synthetic_table(), "tt", finger_w_um=5.0).point(10, 1.0, 1.0, 1e-6)
    probe = Probe(point, "0.5-1", BETWEEN_LIMITS)
    key = QUANTITY_KEYS[quantity]
    for factor, passed in ((0.99, True), (1.01, False)):
        error = sense * limit * factor
        direct = direct_for(point, **{key: error})
        if key == "id":
            direct["gm"] = direct["gm"] / (1 + error)     # the same gm/ID at another current
        direct["gm_model"], direct["gds_model"] = direct["gm"], direct["gds"]
        rows = {row.quantity: row for row in compare(probe, direct)}
        assert rows[quantity].error == pytest.approx(error, rel=1e-9)
        assert rows[quantity].passed is passed, (quantity, error)
        assert [row.quantity for row in rows.values() if not row.passed] == ([] if passed else [quantity])


@pytest.mark.parametrize("quantity, key, limit", [
    ("gm difference/model", "gm_model", 0.001), ("gds difference/model", "gds_model", 0.003)])
def test_difference_that_misses_the_model_by_a_tenth_of_the_limit_fails(quantity, key, limit):
    point = Lookup(synthetic_table(), "tt", finger_w_um=5.0).point(10, 1.0, 1.0, 1e-6)
    probe = Probe(point, "0.5-1", BETWEEN_LIMITS)
    for factor, passed in ((0.99, True), (1.01, False), (-0.99, True), (-1.01, False)):
        direct = direct_for(point)
        direct[key] = direct[key.split("_")[0]] / (1 + factor * limit)
        rows = {row.quantity: row for row in compare(probe, direct)}
        assert rows[quantity].passed is passed, (quantity, factor)


def test_compare_sets_table_against_direct(table):
    point = Lookup(table, "tt", finger_w_um=5.0).point(10, 1.0, 1.0, 1e-6)
    direct = direct_for(point, id=0.02, noise_thermal=1.0)
    rows = {row.quantity: row for row in compare(Probe(point, "W 5 um", gmid.CHECK_LIMITS, noise=True), direct)}
    assert rows["ID"].name == "W 5 um ID"
    assert not rows["ID"].passed and rows["ID"].error == pytest.approx(0.02)
    assert not rows["gm/ID"].passed          # gm/ID follows the direct current too
    assert rows["gds"].passed
    assert not rows["thermal noise"].passed   # a factor of 2 is caught
    assert rows["thermal noise"].tolerance == gmid.CHECK_THERMAL_TOLERANCE
    assert rows["flicker noise"].passed
    assert len(compare(Probe(point, "", gmid.CHECK_LIMITS), direct)) == 5
    shown = compare(Probe(point, "", None, noise=True), direct)
    assert all(row.tolerance is None and row.passed for row in shown)


def test_between_probes_sit_at_the_middle_of_every_interval(table):
    groups = between_probes(table, "tt")
    assert sorted(groups) == [0.5, 5.0]
    group = groups[5.0]
    assert len(group) == (len(table.l_um) - 1) * len(gmid.BETWEEN_GM_ID)
    assert [probe.point.l_um for probe in group[::2]] == pytest.approx([math.sqrt(0.5), math.sqrt(2.0)])
    assert [probe.point.gm_id for probe in group[:2]] == list(gmid.BETWEEN_GM_ID)
    assert group[2].label == "1-2" and group[2].limits == BETWEEN_LIMITS
    assert all(probe.point.w_um == 5.0 and probe.point.vds == 1.0 and probe.point.vsb == 0.0 for probe in group)


def between_row(device, quantity, error, label):
    point = Lookup(synthetic_table(), "tt", finger_w_um=5.0).point(10, 1.0, 1.0, 1e-6)
    probe = Probe(dataclasses.replace(point, device=device), label, BETWEEN_LIMITS)
    rows = [Comparison(device, label, name, 1 + (error if name == quantity else 0.001), 1.0, 0.01)
            for name in ("ID", "gm/ID", "gds")]
    return probe, rows


@pytest.mark.parametrize("order", [1, -1])
def test_worst_between_picks_the_greatest_error_in_both_orders(order):
    items = [between_row("d", "ID", 0.004, "a"), between_row("d", "ID", -0.007, "b"), between_row("e", "gds", 0.002, "c")]
    worst = worst_between(items[::order])
    assert worst[("d", "ID")][0].label == "b"
    assert worst[("d", "ID")][1].error == pytest.approx(-0.007)
    assert worst[("e", "gds")][0].label == "c"
    assert worst[("d", "gm/ID")][1].error == pytest.approx(0.001)


def test_between_plot_without_points_fails(tmp_path, table):
    with pytest.raises(DacresError, match="no points to draw"):
        gmid_plots.between_plot([], [table], BETWEEN_LIMITS, tmp_path)


# FINGER WIDTH

def exponential_sweep(width, scale, slope=25.0, step=0.01):
    """ID = width scale exp(slope VGS) / (1 + exp(slope (VGS - 0.7))): gm/ID falls from slope."""
    vgs = numpy.round(numpy.arange(0, 1.5001, step), 9)
    shape = numpy.exp(slope * vgs) / (1 + numpy.exp(slope * (vgs - 0.7)))
    current = width * scale * shape
    gm_id = slope - slope * numpy.exp(slope * (vgs - 0.7)) / (1 + numpy.exp(slope * (vgs - 0.7)))
    return vgs, current, gm_id * current


def test_at_gm_id_against_a_hand_calculation():
    vgs, current, gm = exponential_sweep(1.0, 1e-9, step=0.0005)
    # gm/ID = 25 / (1 + exp(25 (VGS - 0.7))) reaches 12.5 at VGS = 0.7 V, where ID = 1e-9 exp(17.5) / 2
    at, level = at_gm_id(vgs, current, gm, 12.5, "sweep")
    assert at == pytest.approx(0.7, abs=1e-6)
    assert level == pytest.approx(1e-9 * math.exp(17.5) / 2, rel=1e-5)
    with pytest.raises(DacresError, match="gm/ID 26 /V is not on the sweep's branch"):
        at_gm_id(vgs, current, gm, 26.0, "sweep")


def test_finger_rows_on_both_bases():
    # the 1 um finger carries twice the current per width of the 5 um one at every VGS, and its
    # gm/ID curve is shifted 20 mV lower, so at equal gm/ID it carries 2 f(0.68 V) / f(0.7 V) times as
    # much, with f the shape of exponential_sweep
    wide = exponential_sweep(5.0, 1e-9)
    vgs, current, _ = exponential_sweep(1.0, 2e-9)
    shifted = exponential_sweep(1.0, 2e-9)
    gm_id = numpy.interp(vgs + 0.02, vgs, shifted[2] / shifted[1])
    rows = finger_rows("d", {5.0: wide, 1.0: (vgs, current, gm_id * current)}, 12.5)
    assert [row.w_um for row in rows] == [1.0, 5.0]
    assert rows[1].gm_id_basis == pytest.approx(0.0, abs=1e-12) and rows[1].vgs_basis == pytest.approx(0.0, abs=1e-12)
    assert rows[0].vgs_basis == pytest.approx(1.0, rel=1e-6)
    expected = 2 * math.exp(-25 * 0.02) * (1 + math.exp(0)) / (1 + math.exp(-25 * 0.02)) - 1
    assert rows[0].gm_id_basis == pytest.approx(expected, rel=2e-3)
    with pytest.raises(DacresError, match="no sweep of the 5 um reference finger"):
        finger_rows("d", {1.0: wide}, 12.5)


def finger_text(rows=None, sign=-1):
    vgs = numpy.arange(round(gmid.FINGER_VGS_STOP / gmid.FINGER_VGS_STEP) + 1) * gmid.FINGER_VGS_STEP
    lines = [f"{sign * value:.8e} {1e-6 * (1 + value):.8e} {1e-5:.8e}" for value in vgs]
    return "\n".join(lines[:rows]) + "\n"


def test_finger_sweep_is_read(tmp_path):
    path = tmp_path / "finger.dat"
    path.write_text(finger_text())
    vgs, current, gm = read_finger(path)
    assert vgs[1] == pytest.approx(gmid.FINGER_VGS_STEP) and current[0] == pytest.approx(1e-6)


@pytest.mark.parametrize("text, message", [
    (None, "no finger sweep output"),
    (finger_text(rows=10), "10 rows of 3 columns"),
    (finger_text().replace("1.00000000e-05", "garbled", 1), "unreadable finger sweep output"),
    (finger_text().replace("1.00000000e-05", "inf", 1), "not finite"),
    (finger_text().replace("1.00000000e-03 ", "2.00000000e-03 ", 1), "gate voltages are not 0 to 1.5 V"),
])
def test_bad_finger_sweep_fails(tmp_path, text, message):
    path = tmp_path / "finger.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DacresError, match=message):
        read_finger(path)


@pytest.mark.parametrize("factor, passed", [(0.999, True), (1.001, False)])
def test_slope_factor_just_either_side_of_one(factor, passed):
    assert Slope("d", "tt", 27.0, factor / U_T, "").passed is passed


@pytest.mark.parametrize("position", [0, -1])
def test_slopes_pick_the_greatest_gm_id_in_both_orders(table, position):
    values = table.values["gm_id"].copy()
    values[0, 0, 0, 0, 0, position] = 35.0
    rows = slopes(dataclasses.replace(table, values={**table.values, "gm_id": values}))
    assert rows[0].gm_id == 35.0
    assert rows[0].where.endswith(f"VGS = {table.vgs[position]:g} V")


def test_slopes_of_every_corner():
    rows = slopes(synthetic_table(corners=("tt", "ff_cold"), temps=(27.0, -40.0)))
    assert [row.corner for row in rows] == ["tt", "ff_cold"]
    assert rows[1].n == pytest.approx(rows[0].n * (27 + 273.15) / (-40 + 273.15))


# COMMAND

def test_kit_that_is_not_here_fails(tmp_path, capsys):
    status = cli.main(["tables", "--limits", "tests/cases/nokit.limits.toml", "--out", str(tmp_path)])
    assert status == 1
    assert "kit 'nokit' is not installed here" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_unknown_device_fails(capsys):
    assert cli.main(["tables", "--devices", "sg13_lv_nmos"]) == 1
    assert "no grid for sg13_lv_nmos" in capsys.readouterr().err


SMALL_GRIDS = {
    device: dataclasses.replace(grid, w_um=(5.0,), l_um=(1.0, 1.3), vds=(0.4, 1.0), vsb=(0.0, 0.5))
    for device, grid in gmid.GRIDS.items()
}


def test_small_tables_against_direct_runs(tmp_path, monkeypatch, capsys):
    # real ngspice runs of both devices on a small grid, through the whole command
    monkeypatch.setattr(gmid, "GRIDS", SMALL_GRIDS)
    out, plots = tmp_path / "tables", tmp_path / "plots"
    status = cli.main(["tables", "--limits", "tests/cases/tt.limits.toml", "--out", str(out),
                       "--plots", str(plots), "--jobs", "2"])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    report = (out / "check.txt").read_text()
    assert "FAIL" not in report
    # per device: seven rows at the check point, one interval at two gm/ID, one slope
    assert report.count("  pass") == 2 * (7 + 2 + 1), report
    assert report.count("  shown") == 2 * 5
    fingers = report.split("Current per width")[1].split("Greatest gm/ID")[0]
    for device in SMALL_GRIDS:
        assert len([line for line in report.splitlines() if line.startswith(device) and " 1-1.3 " in line and line.endswith("pass")]) == 2
        assert len([line for line in fingers.splitlines() if line.startswith(device)]) == len(gmid.FINGER_WIDTHS_UM)

    for device in SMALL_GRIDS:
        table = load_table(out / f"{device}.npz")
        assert table.values["gm_id"].shape == (1, 1, 2, 2, 2, 133)
        for name in ("w5", "corners"):
            assert (plots / f"gmid_{device}_{name}.png").stat().st_size > 10000
        point = Lookup(table, "tt", finger_w_um=5.0).point(8, 1.0, 1.0, 10e-6)
        assert 0.5 < point.vgs < 1.2 and point.noise_thermal > 0 and point.noise_flicker > 0
    assert (plots / "gmid_between.png").stat().st_size > 10000


def test_gm_of_zero_fails_as_a_value_that_is_not_finite():
    raw = raw_sweep([1e-7, 2e-7, 3e-7, 4e-7])
    raw["gm"] = numpy.array([0.0, 4e-6, 2e-6, 1e-6])[None, None, :]
    with pytest.raises(DacresError, match="gmb_gm is not finite at grid index"):
        table_quantities(raw, 2.0, "run")


@pytest.mark.parametrize("changes, message", [
    ({"temps": numpy.array(["hot"])}, "temps is not a list of numbers"),
    ({"noise_vds": numpy.array("one volt")}, "noise_vds is not a list of numbers"),
    ({"noise_vds": numpy.array(0.7)}, "noise VDS 0.7 V is not on the VDS grid"),
    ({"noise_frequency": numpy.array(-1.0)}, "noise frequency -1 Hz is not positive"),
])
def test_garbled_figures_of_a_table_fail(tmp_path, table, changes, message):
    with pytest.raises(DacresError, match=message):
        load_table(saved(tmp_path, table, **changes))


# LOOKUP AT A GIVEN VGS

def test_at_vgs_on_the_grid_is_the_table(table):
    lookup = Lookup(table, "tt", finger_w_um=5.0)
    index = (0, 1, 1, 1, 1)
    vgs = float(table.vgs[40])
    values = lookup.at_vgs(1.0, vgs, 1.0, 0.5)
    for name in ("id_w", "gm_id", "gds_id", "vth"):
        assert values[name] == pytest.approx(table.values[name][index][40], rel=1e-9)


@pytest.mark.parametrize("gm_id", [6.0, 15.0])
def test_at_vgs_between_grid_lines_agrees_with_point(table, gm_id):
    # L, VDS and VSB all between grid lines: at equal overdrive the current per width agrees with the
    # gm/ID path at that point's VGS
    lookup = Lookup(table, "tt", finger_w_um=5.0)
    point = lookup.point(gm_id, 1.4, 1.3, 10e-6, vsb=0.3)
    assert lookup.at_vgs(1.4, point.vgs, 1.3, 0.3)["id_w"] == pytest.approx(point.id_w, rel=0.005)


@pytest.mark.parametrize("where", [
    {"l_um": 3.0}, {"vgs": 3.4}, {"vds": 0.4}, {"vsb": 1.1}, {"vgs": float("nan")}, {"l_um": "1"},
])
def test_at_vgs_outside_the_table_or_garbled_fails(table, where):
    lookup = Lookup(table, "tt", finger_w_um=5.0)
    bias = {"l_um": 1.0, "vgs": 1.0, "vds": 1.0, "vsb": 0.0, **where}
    with pytest.raises(DacresError):
        lookup.at_vgs(bias["l_um"], bias["vgs"], bias["vds"], bias["vsb"])
