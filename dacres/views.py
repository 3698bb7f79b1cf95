from pathlib import Path

import jinja2

from .design import load_cells

SCHEMATICS = ("dac10_unit", "dac10_switch")


def render(design_path):
    """{relative output path: text} for every view that the design file sets."""
    cells = load_cells(design_path)
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("dacres", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    values = {
        "design": Path(design_path).as_posix(),
        "source": _spice(cells.source),
        "cascode": _spice(cells.cascode),
        "switch": _spice(cells.switch),
    }
    views = {f"xschem/{name}.sch": environment.get_template(f"{name}.sch.j2").render(values) for name in SCHEMATICS}
    views["layout/params.tcl"] = environment.get_template("params.tcl.j2").render(values)
    return views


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
