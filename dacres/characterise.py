import csv
import dataclasses
import re
import sys
from pathlib import Path

from . import DacresError
from .corners import load_corners
from .core import load_core
from .design import Device
from .spice import Run, deck_template, run_all

UNIT_PINS = ("VDD", "VB", "VC", "D")
SWITCH_PINS = ("S", "SP", "SN", "OUTP", "OUTN", "B")

UNIT_FIGURES = ("i_unit", "vsd_source", "vb", "gm_id_source")
SWITCH_FIGURES = ("vsd_tied", "vsd_well", "i_off_tied", "i_off_well")
SUBUNIT_VSD = 0.77           # V, held across every sub-unit candidate
REFERENCE_CORNER = "tt"


@dataclasses.dataclass(frozen=True)
class Candidate:
    name: str
    label: str
    device: Device
    count: int = 1           # copies in series

    @property
    def parameters(self):
        return device_parameters(self.device)


@dataclasses.dataclass(frozen=True)
class Column:
    header: str
    key: str
    form: str = "{}"


def device_parameters(device):
    return f"w={device.w_um:.10g}u l={device.l_um:.10g}u ng={device.fingers} m=1"


def subunit_candidates(cells):
    source = cells.source
    return (
        Candidate("a", "one device 0.5/1.3 um", Device(0.5, 1.3, 1)),
        Candidate("b", "one device 0.5/2.5 um", Device(0.5, 2.5, 1)),
        Candidate("c", f"8 source devices ({source.w_um:g}/{source.l_um:g} um) in series", source, count=8),
    )


# DECKS

def cell_pins(netlist, cell="dac10_unit", expected=UNIT_PINS):
    """Return the pins of a cell in the netlist's own order."""
    netlist = Path(netlist)
    try:
        text = netlist.read_text(errors="replace")
    except FileNotFoundError:
        raise DacresError(f"{netlist}: no such netlist (make netlists writes it)") from None
    except OSError as error:
        raise DacresError(f"{netlist}: cannot read the netlist ({error})") from None

    # continuation lines belong to the line above
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            pins = [word for word in words[2:] if "=" not in word]
            if sorted(pin.upper() for pin in pins) != sorted(expected):
                raise DacresError(f"{netlist}: {cell} has pins {' '.join(pins)}, expected {' '.join(expected)}")
            return tuple(pin.upper() for pin in pins)
    raise DacresError(f"{netlist}: no .subckt {cell}")


def unit_current_run(cells, corner, netlist, folder, seed=1):
    # xschem takes the pin order from the symbol, and the instance follows it by name
    nodes = {"VDD": "vdd", "VB": "vb", "VC": "vc", "D": "d"}
    deck = deck_template("unit_current.sp.j2").render(
        corner=corner,
        netlist=Path(netlist).resolve(),
        pins=[nodes[pin] for pin in cell_pins(netlist)],
        source=device_parameters(cells.source),
        unit_current_ua=cells.unit_current_ua,
        vc_below_vdd=cells.vc_below_vdd,
        v_out=cells.v_out,
    )
    return Run(name=f"{corner.name} unit_current", folder=Path(folder), deck=deck, figures=UNIT_FIGURES, seed=seed)


def switch_drop_run(cells, corner, netlist, folder, seed=1):
    # one pair with its body on S, one with its body on VDD; SP low steers S to OUTP
    pins = cell_pins(netlist, "dac10_switch", SWITCH_PINS)
    tied = {"S": "s_tied", "SP": "0", "SN": "vdd", "OUTP": "outp_tied", "OUTN": "outn_tied", "B": "s_tied"}
    well = {"S": "s_well", "SP": "0", "SN": "vdd", "OUTP": "outp_well", "OUTN": "outn_well", "B": "vdd"}
    deck = deck_template("switch_drop.sp.j2").render(
        corner=corner,
        netlist=Path(netlist).resolve(),
        tied=[tied[pin] for pin in pins],
        well=[well[pin] for pin in pins],
        current_ua=cells.switch_current_ua,
        v_out=cells.v_out,
    )
    return Run(name=f"{corner.name} switch_drop", folder=Path(folder), deck=deck, figures=SWITCH_FIGURES, seed=seed)


def subunit_ratio_run(cells, corner, folder, seed=1):
    candidates = subunit_candidates(cells)
    deck = deck_template("subunit_ratio.sp.j2").render(
        corner=corner,
        source=device_parameters(cells.source),
        unit_current_ua=cells.unit_current_ua,
        vsd=SUBUNIT_VSD,
        candidates=candidates,
    )
    figures = ("i_source",) + tuple(f"ratio_{candidate.name}" for candidate in candidates)
    return Run(name=f"{corner.name} subunit_ratio", folder=Path(folder), deck=deck, figures=figures, seed=seed)


# TABLES

UNIT_COLUMNS = (
    Column("corner", "corner"),
    Column("process", "process"),
    Column("VDD (V)", "vdd", "{:.2f}"),
    Column("temp (C)", "temp", "{:g}"),
    Column("I_unit (uA)", "i_unit", "{:.4f}"),
    Column("error (%)", "error", "{:+.2f}"),
    Column("VSD source (V)", "vsd_source", "{:.3f}"),
    Column("VSG source (V)", "vb", "{:.3f}"),
    Column("gm/ID source (1/V)", "gm_id_source", "{:.2f}"),
)


def unit_rows(cells, corners, figures):
    return [
        {
            "corner": corner.name,
            "process": corner.process,
            "vdd": corner.vdd,
            "temp": corner.temp,
            "i_unit": values["i_unit"],
            "error": (values["i_unit"] / cells.unit_current_ua - 1) * 100,
            "vsd_source": values["vsd_source"],
            "vb": values["vb"],
            "gm_id_source": values["gm_id_source"],
        }
        for corner, values in zip(corners, figures)
    ]


SWITCH_COLUMNS = (
    Column("corner", "corner"),
    Column("VSD, body on S (V)", "vsd_tied", "{:.3f}"),
    Column("VSD, body on VDD (V)", "vsd_well", "{:.3f}"),
    Column("off side, body on S (nA)", "i_off_tied", "{:.3g}"),
    Column("off side, body on VDD (nA)", "i_off_well", "{:.3g}"),
)


def switch_rows(corners, figures):
    return [{"corner": corner.name, **values} for corner, values in zip(corners, figures)]


def subunit_columns(candidates, reference):
    columns = [Column("corner", "corner")]
    for candidate in candidates:
        columns.append(Column(f"ratio {candidate.name}", f"ratio_{candidate.name}", "{:.4f}"))
        columns.append(Column(f"{candidate.name} vs {reference} (%)", f"change_{candidate.name}", "{:+.2f}"))
    return tuple(columns)


def subunit_rows(candidates, corners, figures, reference):
    base = figures[[corner.name for corner in corners].index(reference)]
    rows = []
    for corner, values in zip(corners, figures):
        row = {"corner": corner.name}
        for candidate in candidates:
            key = f"ratio_{candidate.name}"
            row[key] = values[key]
            row[f"change_{candidate.name}"] = (values[key] / base[key] - 1) * 100
        rows.append(row)
    return rows


def _cells(columns, rows):
    return [[column.header for column in columns]] + [
        [column.form.format(row[column.key]) for column in columns] for row in rows
    ]


def text_table(columns, rows):
    table = _cells(columns, rows)
    widths = [max(len(line[index]) for line in table) for index in range(len(columns))]
    lines = ["  ".join(cell.ljust(width) if index == 0 else cell.rjust(width)
                       for index, (cell, width) in enumerate(zip(line, widths))).rstrip()
             for line in table]
    return "\n".join(lines) + "\n"


def rst_table(columns, rows, caption):
    table = _cells(columns, rows)
    widths = [max(len(line[index]) for line in table) for index in range(len(columns))]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in table]
    lines = [rule, body[0], rule, *body[1:], rule]
    return f".. table:: {caption}\n\n" + "".join(f"   {line}\n" for line in lines)


def write_tables(folder, stem, columns, rows, caption):
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with open(folder / f"{stem}.csv", "w", newline="") as output:
            writer = csv.writer(output)
            writer.writerows(_cells(columns, rows))
        (folder / f"{stem}.rst").write_text(rst_table(columns, rows, caption))
    except OSError as error:
        raise DacresError(f"{folder}: cannot write the {stem} tables ({error})") from None


# COMMAND

def main(args):
    cells = load_core(args.design).cells()
    corners = load_corners(args.limits)
    names = [corner.name for corner in corners]
    reference = REFERENCE_CORNER if REFERENCE_CORNER in names else names[0]
    folder = Path(args.build) / "char"
    runs_folder = folder / "runs"

    runs = []
    for corner in corners:
        runs.append(unit_current_run(cells, corner, args.netlist, runs_folder / corner.name / "unit_current"))
        runs.append(subunit_ratio_run(cells, corner, runs_folder / corner.name / "subunit_ratio"))
        runs.append(switch_drop_run(cells, corner, args.switch_netlist, runs_folder / corner.name / "switch_drop"))
    figures = run_all(runs, args.jobs, label="char")

    unit_caption = f"Unit current at V_OUT = {cells.v_out:g} V against {cells.unit_current_ua:g} uA"
    rows = unit_rows(cells, corners, figures[0::3])
    write_tables(folder, "unit_current", UNIT_COLUMNS, rows, unit_caption)

    candidates = subunit_candidates(cells)
    subunit_caption = (f"Current of sub-unit candidates over the source device, "
                       f"all at VSD = {SUBUNIT_VSD:g} V and the same VB")
    columns = subunit_columns(candidates, reference)
    ratios = subunit_rows(candidates, corners, figures[1::3], reference)
    write_tables(folder, "subunit_ratio", columns, ratios, subunit_caption)

    switch_caption = (f"Drop across the on switch at {cells.switch_current_ua:g} uA, "
                      f"outputs at {cells.v_out:g} V, SP at 0 V and SN at VDD")
    drops = switch_rows(corners, figures[2::3])
    write_tables(folder, "switch_drop", SWITCH_COLUMNS, drops, switch_caption)

    out = sys.stdout
    out.write(f"{unit_caption}\n\n{text_table(UNIT_COLUMNS, rows)}\n")
    out.write(f"{subunit_caption}\n")
    for candidate in candidates:
        out.write(f"  {candidate.name}: {candidate.label}\n")
    out.write(f"\n{text_table(columns, ratios)}\n")
    out.write(f"{switch_caption}\n\n{text_table(SWITCH_COLUMNS, drops)}")
    out.write(f"\nTables written to {folder} as unit_current, subunit_ratio and switch_drop (.csv and .rst)\n")
