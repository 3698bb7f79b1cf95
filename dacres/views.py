from pathlib import Path

import jinja2

from .bench import mc_deck
from .core import load_core
from .fullscale import decks

CELLS = ("dac10_unit", "dac10_switch", "dac10_csa", "dac10_core")
SYMBOLS = ("dac10_csa", "dac10_core")      # the unit cell's and the switch pair's do not depend on the design
PITCH_X = 400
PITCH_Y = 400
STACK_PITCH_Y = 100


def render(design_path):
    """{relative output path: text} for every view that the design file sets."""
    core = load_core(design_path)
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("dacres", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    values = {
        "design": Path(design_path).as_posix(),
        "k": core.k,
        "source": _spice(core.source),
        "cascode": _spice(core.cascode),
        "switch": _spice(core.switch),
        "shift": _spice(core.shift),
        "body": core.switch_body,
        "reference_cells": core.reference_cells,
        **_array(core),
        "switches": [{"index": source.index, "name": _bus(f"xw{source.index}", source.switch_pairs),
                      "x": 200 * source.index} for source in core.sources],
        "drains": [f"D{index}" for index in reversed(range(core.k))],
    }
    views = {f"xschem/{name}.sch": environment.get_template(f"{name}.sch.j2").render(values) for name in CELLS}
    views |= {f"xschem/{name}.sym": environment.get_template(f"{name}.sym.j2").render(values) for name in SYMBOLS}
    views["layout/params.tcl"] = environment.get_template("params.tcl.j2").render(values)
    views["benches/mc.sp"] = mc_deck(core, Path(design_path).as_posix())
    views |= {f"benches/{name}.sp": text for name, text in decks(core, Path(design_path).as_posix()).items()}
    return views


def _array(core):
    """Places of the array's unit-cell groups and stacks in its schematic."""
    cells, stacks = [], []
    for source in core.sources:
        x = source.index * PITCH_X
        y = 0 if source.kind == "stack" else -PITCH_Y
        if source.kind == "cells":
            cells.append({"index": source.index, "count": source.cells, "x": x, "y": y,
                          "name": _bus(f"xu{source.index}", source.cells)})
            continue
        nodes = ["VDD"] + [f"S{source.index}_{stage}" for stage in range(1, source.stack)] + [f"M{source.index}"]
        devices = [{"name": f"M{source.index}_{stage + 1}", "x": x, "y": y + stage * STACK_PITCH_Y,
                    "s": nodes[stage], "d": nodes[stage + 1]} for stage in range(source.stack)]
        stacks.append({"index": source.index, "x": x, "y": y, "devices": devices,
                       "cascode_y": y + source.stack * STACK_PITCH_Y})
    return {"cells": cells, "stacks": stacks, "unit_cells": sum(source.cells for source in core.sources),
            "stack_devices": sum(source.stack for source in core.sources)}


def _bus(name, count):
    return f"{name}[{count - 1}:0]" if count > 1 else name


def _spice(device):
    return {
        "w": f"{device.w_um:g}u",
        "l": f"{device.l_um:g}u",
        "fingers": device.fingers,
        "w_um": f"{device.w_um:g}",
        "l_um": f"{device.l_um:g}",
    }


def main(args):
    views = render(args.design)
    for name, text in views.items():
        path = Path(args.out) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"views: wrote {path}")
