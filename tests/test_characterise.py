import argparse
import csv
from pathlib import Path

import pytest

from dacres import DacresError
from dacres.characterise import SWITCH_PINS, cell_pins, device_parameters, main, switch_drop_run, unit_current_run
from dacres.corners import load_corners
from dacres.core import load_core
from dacres.spice import Run, run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CELLS = ROOT / "design" / "dac10.json"
LOCKED = ROOT / "signoff" / "dac10.limits.toml"
NETLIST = CASES / "dac10_unit.spice"


def tt_only(tmp_path):
    text = LOCKED.read_text()
    path = tmp_path / "tt.limits.toml"
    path.write_text(text[:text.index('[[corner]]\nname = "ss_hot"')])
    return path


# UNIT CURRENT

BIASED_DEVICE = """* source device alone at the bias that the bench found
.lib cornerMOShv.lib mos_tt
.temp 27
vg g 0 {vg}
vd d 0 {vd}
vdd vdd 0 3.3
xdevice d g vdd vdd sg13_hv_pmos {parameters}
.control
op
let i_device = i(vd) * 1e6
print i_device
.endc
.end
"""


def test_unit_current_at_tt(tmp_path):
    cells = load_core(CELLS).cells()
    tt = next(corner for corner in load_corners(LOCKED) if corner.name == "tt")
    figures = run(unit_current_run(cells, tt, NETLIST, tmp_path / "tt"))

    # The diode reference sits at VSD = VSG (0.75 V) and the cell's device at about 0.46 V, so
    # the 0.525 um device carries about 1.7 percent less: the cell current is checked against
    # the same device alone at the VB and VSD that the bench found, and the mirror within 3 percent.
    deck = BIASED_DEVICE.format(vg=tt.vdd - figures["vb"], vd=tt.vdd - figures["vsd_source"],
                                parameters=device_parameters(cells.source))
    alone = run(Run("tt device", tmp_path / "device", deck, ("i_device",)))["i_device"]
    assert figures["i_unit"] == pytest.approx(alone, rel=1e-3)
    assert figures["i_unit"] == pytest.approx(cells.unit_current_ua, rel=0.03)
    assert figures["i_unit"] < cells.unit_current_ua
    assert 0 < figures["vsd_source"] < tt.vdd - cells.v_out
    assert figures["vsd_source"] < figures["vb"]


def test_char_command(tmp_path, capsys):
    args = argparse.Namespace(design=str(CELLS), limits=str(tt_only(tmp_path)), netlist=str(NETLIST),
                              switch_netlist=str(CASES / "dac10_switch.spice"), build=str(tmp_path / "build"), jobs=1)
    main(args)
    folder = tmp_path / "build" / "char"

    with open(folder / "unit_current.csv", newline="") as table:
        rows = list(csv.DictReader(table))
    assert [row["corner"] for row in rows] == ["tt"]
    # the diode reference's mirror deficit, as test_unit_current_at_tt finds it
    assert -3 < float(rows[0]["error (%)"]) < 0

    with open(folder / "subunit_ratio.csv", newline="") as table:
        ratios = list(csv.DictReader(table))
    assert 0.12 < float(ratios[0]["ratio c"]) < 0.13
    assert float(ratios[0]["c vs tt (%)"]) == 0

    assert (folder / "unit_current.rst").read_text().startswith(".. table:: Unit current")
    assert (folder / "runs" / "tt" / "subunit_ratio" / "ngspice.log").is_file()
    printed = capsys.readouterr().out
    assert rows[0]["I_unit (uA)"] in printed and ratios[0]["ratio a"] in printed


# NETLIST PINS

def test_pins_follow_netlist(tmp_path):
    netlist = tmp_path / "reordered.spice"
    netlist.write_text(NETLIST.read_text().replace(".subckt dac10_unit VDD VB VC D", ".subckt dac10_unit D VC\n+ VB VDD"))
    assert cell_pins(NETLIST) == ("VDD", "VB", "VC", "D")
    assert cell_pins(netlist) == ("D", "VC", "VB", "VDD")


@pytest.mark.parametrize("old, new, message", [
    (".subckt dac10_unit", ".subckt dac10_other", "no .subckt dac10_unit"),
    ("VDD VB VC D", "VDD VB VC OUT", "has pins VDD VB VC OUT"),
])
def test_netlist_wrong(tmp_path, old, new, message):
    netlist = tmp_path / "wrong.spice"
    netlist.write_text(NETLIST.read_text().replace(old, new))
    with pytest.raises(DacresError, match=message):
        cell_pins(netlist)


def test_netlist_missing(tmp_path):
    with pytest.raises(DacresError, match="no such netlist"):
        cell_pins(tmp_path / "absent.spice")


# SWITCH DROP

# ngspice lines that find where the vector current first reaches at
CROSSING = """let index = 0
while current[index] < at
  let index = index + 1
end
let fraction = (at - current[index - 1]) / (current[index] - current[index - 1])"""

SWITCH_NETLIST = CASES / "dac10_switch.spice"

SWEEP = """* switch pair with its body on S, S swept
.lib cornerMOShv.lib mos_tt
.temp 27
.include "{netlist}"
vdd vdd 0 3.3
vs s 0 1
voutp outp 0 {v_out}
voutn outn 0 {v_out}
xpair {pins} dac10_switch
.control
dc vs {v_out} {top} 0.001
let current = -i(vs)
let at = {current}e-6
{crossing}
let vsd = v(s)[index - 1] + fraction * (v(s)[index] - v(s)[index - 1]) - {v_out}
print vsd
.endc
.end
"""


def test_switch_drop_against_sweep(tmp_path):
    # The bench forces the current and reads the drop; the sweep forces S and finds
    # the voltage where the same current flows. Both must give the same drop.
    cells = load_core(CELLS).cells()
    tt = next(corner for corner in load_corners(LOCKED) if corner.name == "tt")
    figures = run(switch_drop_run(cells, tt, SWITCH_NETLIST, tmp_path / "op"))

    nodes = {"S": "s", "SP": "0", "SN": "vdd", "OUTP": "outp", "OUTN": "outn", "B": "s"}
    pins = " ".join(nodes[pin] for pin in cell_pins(SWITCH_NETLIST, "dac10_switch", SWITCH_PINS))
    deck = SWEEP.format(netlist=SWITCH_NETLIST, pins=pins, v_out=cells.v_out, top=cells.v_out + 1.0,
                        current=cells.switch_current_ua, crossing=CROSSING)
    swept = run(Run("tt sweep", tmp_path / "sweep", deck, ("vsd",)))

    assert figures["vsd_tied"] == pytest.approx(swept["vsd"], rel=0.01)
    assert 0 < figures["vsd_tied"] < figures["vsd_well"]
    assert abs(figures["i_off_tied"]) < 1 and abs(figures["i_off_well"]) < 1


def test_switch_pins_checked(tmp_path):
    netlist = tmp_path / "switch.spice"
    netlist.write_text(SWITCH_NETLIST.read_text().replace("OUTN B", "OUTN"))
    with pytest.raises(DacresError, match="dac10_switch has pins"):
        cell_pins(netlist, "dac10_switch", SWITCH_PINS)


# GM/ID OF THE SOURCE DEVICE

DIODE_SWEEP = """* source device as a diode, VSG swept
.lib cornerMOShv.lib mos_tt
.temp 27
vdd vdd 0 3.3
vg g 0 2.5
xdevice g g vdd vdd sg13_hv_pmos {parameters}
.control
dc vg 2.9 2.2 -0.001
let current = i(vg)
let vsg = 3.3 - v(g)
let slope = deriv(current) / deriv(vsg)
let at = {current}e-6
{crossing}
let gm_id = (slope[index - 1] + fraction * (slope[index] - slope[index - 1])) / at
print gm_id
.endc
.end
"""


def test_gm_id_against_sweep(tmp_path):
    # The bench steps the reference current by 1 percent; the sweep differentiates the
    # diode's I-V curve at the same current. Below 1/U_T whatever the slope factor.
    cells = load_core(CELLS).cells()
    tt = next(corner for corner in load_corners(LOCKED) if corner.name == "tt")
    stepped = run(unit_current_run(cells, tt, NETLIST, tmp_path / "step"))["gm_id_source"]
    deck = DIODE_SWEEP.format(parameters=device_parameters(cells.source), current=cells.unit_current_ua,
                              crossing=CROSSING)
    swept = run(Run("tt diode sweep", tmp_path / "sweep", deck, ("gm_id",)))["gm_id"]

    assert stepped == pytest.approx(swept, rel=0.02)
    assert 1 < stepped < 1 / (1.380649e-23 * 300.15 / 1.602176634e-19)
