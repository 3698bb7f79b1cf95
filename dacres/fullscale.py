import math
import re
from pathlib import Path

import numpy

from . import DacresError, read_text
from .bench import RAMP, body, header, pwl, ramp_points, start_values
from .devices import COMPLIANCE_LOSS, NOISE_FREQUENCY
from .spice import Run, deck_template

BENCHES = ("fullscale", "rout", "noise", "compliance")
FIGURES = {"fullscale": "ifs", "rout": "rout_dc", "noise": "in_1mhz", "compliance": "vout_max"}
PREDICTIONS = {"fullscale": "full_scale_ma", "rout": "rout_mohm", "noise": "noise_pa", "compliance": "compliance_v"}
UNITS = {"fullscale": "mA", "rout": "MOhm", "noise": "pA/rtHz", "compliance": "V"}
ROUT_STEP_V = 0.01              # the rout bench's central difference, V_OUT +- this
COMPLIANCE_STEP_V = 0.02        # the compliance sweep's step
PREDICTION_BAND = 0.2           # a bench figure further than this from the sizer's prediction is flagged
ROUT_AGREE = 0.01               # most relative difference of the slope from the 1 Hz small-signal Rout
NOISE_AGREE = 0.01              # most relative difference of the hand sum from ngspice's total
SAME_CIRCUIT = 1e-6             # most relative difference of a check deck's figure from its bench's


# DECKS

def full_scale_ports(k):
    """dac10_core's ports with every source on OUTP and VDD on node 0."""
    return ["0", "vss", "iref", *["on"] * k, *["off"] * k, "outp", "outn"]


def output_points(core):
    """{bench: (its OUTP points, the state at which OUTP is at V_OUT, its last state)} after the
    start's points, in V from VDD: fullscale at V_OUT; rout at V_OUT - step, V_OUT, V_OUT + step;
    compliance at V_OUT, from where its deck adds the steps of its rise."""
    start = len(RAMP)
    ramp = ramp_points(core)[:-1]
    at = lambda shift: f"{{{core.v_out + shift:.10g} - vdd}}"
    return {
        "fullscale": (ramp + [(start, at(0))], start, start),
        "rout": (ramp + [(start, at(-ROUT_STEP_V)), (start + 1, at(0)), (start + 2, at(ROUT_STEP_V))], start + 1,
                 start + 2),
        # the deck adds the rise from V_OUT after the start
        "compliance": (ramp + [(start, at(0))], start, start),
    }


def decks(core, design):
    """{bench name: deck text} of the four benches at full scale."""
    v_out = core.v_out
    values = {
        "design": design,
        "iref_ua": f"{core.iref_ua:.10g}",
        "v_out": f"{v_out:.10g}",
        "ports": full_scale_ports(core.k),
        "rout_step_mv": f"{ROUT_STEP_V * 1e3:g}",
        "rout_span": f"{2 * ROUT_STEP_V:g}",
        "noise_hz": f"{NOISE_FREQUENCY:g}",
        "noise_mhz": f"{NOISE_FREQUENCY / 1e6:g}",
        "compliance_step": f"{COMPLIANCE_STEP_V:g}",
        "loss": COMPLIANCE_LOSS,
        "loss_pct": f"{COMPLIANCE_LOSS * 100:g}",
        "start": len(RAMP),
        "ramp_points": len(RAMP),
        "outn": pwl(ramp_points(core), len(RAMP)),
        **start_values(core),
    }
    outputs = output_points(core)
    rendered = {}
    for name in BENCHES:
        # the noise bench holds OUTP at V_OUT and sweeps no state
        sweep = {}
        if name in outputs:
            points, at_v_out, last = outputs[name]
            sweep = {"outp": pwl(points, last), "at_v_out": at_v_out}
        rendered[name] = deck_template(f"{name}.sp.j2").render(bench=name, **sweep, **values)
    return rendered


# OWN RUNS AT EVERY CORNER

def corner_deck(deck_text, netlist, corner, extra=()):
    """A bench deck at one corner without mismatch, as signoff runs it; extra lines go before .endc."""
    lines = []
    for line in body(deck_text):
        if line.strip().lower() == ".endc":
            lines += extra
        lines.append(line)
    return "\n".join([f"* {deck_text.splitlines()[0].lstrip('* ')} at {corner.name}", *header(corner),
                      f'.include "{Path(netlist).resolve()}"', *lines, f".param vdd={corner.vdd:g}", ".end", ""])


def replace_control(deck_text, control):
    """The deck with its .control block replaced by the given lines."""
    lines = deck_text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DacresError("the deck holds no single .control block")
    return "\n".join(lines[:starts[0] + 1] + list(control) + lines[ends[0]:]) + "\n"


def ac_deck(deck_text):
    """The rout bench with a small-signal run at 1 Hz in place of its slope. The ac analysis finds
    its own operating point at V_OUT, by ngspice's gmin stepping as the noise bench does."""
    return replace_control(deck_text, [
        "option noopiter",
        "ac lin 1 1 1",
        "let rout_ac = -1 / real(i(vsense)) / 1e6",
        "print rout_ac",
    ])


def contributions_deck(deck_text):
    """The noise bench with every device's contribution at the output written to contributions.txt."""
    return replace_control(deck_text, [
        f"noise v(sense) voutp lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1",
        "setplot noise1",
        "let in_1mhz = onoise_spectrum * 1e12",
        "print in_1mhz",
        "print all > contributions.txt",
    ])


def bench_runs(bench_decks, netlist, corners, folder):
    extra = {"compliance": ["wrdata compliance.txt ratio"]}
    return [Run(name=f"{name} at {corner.name}", folder=Path(folder) / name / corner.name,
                deck=corner_deck(bench_decks[name], netlist, corner, extra.get(name, ())), figures=(FIGURES[name],))
            for name in BENCHES for corner in corners]


# SECOND CHECKS

DEVICE_TOTAL = re.compile(r"^onoise_n\.(\S+)\.nsg13_hv_pmos\s*=\s*(\S+)\s*$", re.IGNORECASE)
DEVICE_PART = re.compile(r"^onoise_n\.\S+\.nsg13_hv_pmos_\w+\s*=", re.IGNORECASE)
SPECTRUM = re.compile(r"^onoise_spectrum\s*=\s*(\S+)\s*$", re.IGNORECASE)
ROLES = (
    ("array", r"xdut\.xcsa\.xu\d+(\[\d+\])?\.xm1|xdut\.xcsa\.xm\d+_\d+"),
    ("cascodes", r"xdut\.xcsa\.xu\d+(\[\d+\])?\.xm2|xdut\.xcsa\.xmc\d+"),
    ("switches", r"xdut\.xw\d+(\[\d+\])?\.xm[12]"),
    ("reference", r"xdut\.xr(\[\d+\])?\.xm1"),
    ("reference cascodes", r"xdut\.xr(\[\d+\])?\.xm2"),
    ("level shift", r"xdut\.xms"),
)
# the sizer's noise parts, each the sum of these roles
SIZER_PARTS = (("array", ("array",)), ("upper", ("cascodes", "switches")), ("reference", ("reference",)),
               ("vc", ("level shift",)))


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DacresError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value) or value < 0:
        raise DacresError(f"{what} is {text}, not a finite number of 0 or more")
    return value


def read_contributions(text):
    """ngspice's output noise at the noise frequency in V/rtHz: (its total, {device: contribution})."""
    total, devices = None, {}
    for line in text.splitlines():
        line = line.strip()
        if not line.lower().startswith("onoise_"):
            continue
        if match := SPECTRUM.match(line):
            total = number(match[1], "onoise_spectrum")
        elif match := DEVICE_TOTAL.match(line):
            if match[1] in devices:
                raise DacresError(f"the contribution of {match[1]} is given twice")
            devices[match[1]] = number(match[2], f"the contribution of {match[1]}")
        elif not DEVICE_PART.match(line):
            raise DacresError(f"the line {line!r} is no contribution that the hand sum can read")
    if total is None:
        raise DacresError("no onoise_spectrum is given")
    if not devices:
        raise DacresError("no device's contribution is given")
    return total, devices


def role(device):
    for name, pattern in ROLES:
        if re.fullmatch(pattern, device, re.IGNORECASE):
            return name
    raise DacresError(f"the device {device} has no role in the core that the hand sum knows")


def noise_sum(total, devices):
    """The devices' contributions summed in power by role and in all, in pA/rtHz."""
    roles = {name: 0.0 for name, _ in ROLES}
    for device, value in devices.items():
        roles[role(device)] += value ** 2
    summed = math.sqrt(sum(roles.values())) * 1e12
    return {"ngspice": total * 1e12, "sum": summed, "roles": {name: math.sqrt(power) * 1e12
                                                            for name, power in roles.items()}}


def sizer_parts(prediction, roles):
    """(part, the sizer's noise, ngspice's noise of the same devices) for the sizer's parts, in pA/rtHz."""
    parts = prediction.get("noise_parts_pa")
    if not isinstance(parts, dict):
        raise DacresError("the design file gives no noise parts at tt")
    rows = []
    for part, names in SIZER_PARTS:
        predicted = parts.get(part)
        if isinstance(predicted, bool) or not isinstance(predicted, (int, float)):
            raise DacresError(f"the design file gives no number for the noise part {part} at tt")
        rows.append((part, float(predicted), math.sqrt(sum(roles[name] ** 2 for name in names))))
    return rows


def agreement(first, second, tolerance, what):
    """Why two figures of one quantity differ by more than the tolerance, or None."""
    if not (first > 0 and second > 0):
        return f"{what}: {first:.6g} and {second:.6g} are not both positive"
    if abs(first / second - 1) > tolerance:
        return f"{what}: {first:.6g} against {second:.6g} differ by {abs(first / second - 1):.2%}, more than " \
               f"{tolerance:.0%}"
    return None


# REPORT

def worst(values, sense):
    """(corner, value) of the least value when sense is "min", else of the greatest."""
    if not values:
        raise DacresError("no corner to pick a worst from")
    pick = min if sense == "min" else max
    corner = pick(values, key=values.get)
    return corner, values[corner]


SENSES = {"fullscale": None, "rout": "min", "noise": "max", "compliance": "min"}


def comparison_rows(core, corners, found):
    """Per bench and corner: the sizer's prediction, the bench's figure and their ratio."""
    rows = []
    for name in BENCHES:
        for corner in corners:
            predicted = core.prediction(corner.name)[PREDICTIONS[name]]
            measured = found[name][corner.name]
            rows.append({"bench": name, "corner": corner.name, "predicted": predicted, "measured": measured,
                         "ratio": measured / predicted,
                         "flagged": abs(measured / predicted - 1) > PREDICTION_BAND})
    return rows


def read_compliance_curve(path, core):
    """(V(OUTP), the current over its value at V_OUT) of the compliance sweep from its wrdata file of
    (state, ratio): the start's points go, and the state after them is V_OUT."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DacresError(f"{path}: cannot read the compliance sweep ({error})") from None
    if table.shape[1] != 2 or not numpy.all(numpy.isfinite(table)):
        raise DacresError(f"{path}: not a sweep of two finite columns")
    rise = table[table[:, 0] >= len(RAMP)]
    if len(rise) < 2:
        raise DacresError(f"{path}: fewer than two points after the start's {len(RAMP)}")
    return core.v_out + (rise[:, 0] - len(RAMP)) * COMPLIANCE_STEP_V, rise[:, 1]


def benches_main(args):
    from .core import load_core
    from .corners import load_corners
    from .spice import Cost, run_all, timed_run

    core = load_core(args.design)
    corners = load_corners(args.limits)
    typical = next((corner for corner in corners if corner.name == "tt"), None)
    if typical is None:
        raise DacresError(f"{args.limits} has no corner tt for the second checks")
    if not Path(args.netlist).is_file():
        raise DacresError(f"{args.netlist}: no such netlist (make netlists writes it)")
    bench_decks = {name: read_text(Path(args.benches) / f"{name}.sp", f"{name} bench") for name in BENCHES}
    folder = Path(args.out)

    runs = bench_runs(bench_decks, args.netlist, corners, folder / "runs")
    cost = Cost()
    values = run_all(runs, args.jobs, label="benches", cost=cost)
    found = {name: {} for name in BENCHES}
    for run, value in zip(runs, values):
        name, _, corner = run.name.partition(" at ")
        found[name][corner] = value[FIGURES[name]]
    rows = comparison_rows(core, corners, found)

    checks = [Run(name="rout at 1 Hz at tt", folder=folder / "checks" / "rout_ac",
                  deck=corner_deck(ac_deck(bench_decks["rout"]), args.netlist, typical), figures=("rout_ac",)),
              Run(name="noise contributions at tt", folder=folder / "checks" / "noise",
                  deck=corner_deck(contributions_deck(bench_decks["noise"]), args.netlist, typical),
                  figures=("in_1mhz",))]
    second = []
    for check in checks:
        value, seconds = timed_run(check)
        cost.add(1, seconds)
        second.append(value)
    rout_ac = second[0]["rout_ac"]
    total, devices = read_contributions(read_text(folder / "checks" / "noise" / "contributions.txt",
                                                  "noise contributions"))
    summed = noise_sum(total, devices)
    problems = [problem for problem in (
        agreement(found["rout"]["tt"], rout_ac, ROUT_AGREE, "rout_dc at tt against the 1 Hz small-signal Rout"),
        agreement(summed["sum"], summed["ngspice"], NOISE_AGREE, "hand sum of the device contributions against "
                                                                 "ngspice's output noise at tt"),
        agreement(second[1]["in_1mhz"], found["noise"]["tt"], SAME_CIRCUIT, "in_1mhz of the check deck against "
                                                                            "the noise bench at tt"),
    ) if problem]

    report = [f"full-scale benches of {args.design} on {args.netlist}, decks in {args.benches}/, every corner "
              f"without mismatch",
              f"ngspice: {cost.runs} runs, {cost.cpu_s:.0f} CPU-s", "",
              "bench       corner   predicted    bench        bench/predicted"]
    for row in rows:
        report.append(f"{row['bench']:<11} {row['corner']:<8} {row['predicted']:<12.5g} {row['measured']:<12.5g} "
                      f"{row['ratio']:.4f}" + (f"  off by more than {PREDICTION_BAND:.0%}" if row["flagged"] else ""))
    report.append("")
    for name in BENCHES:
        if SENSES[name]:
            corner, value = worst(found[name], SENSES[name])
            report.append(f"{FIGURES[name]}: {'least' if SENSES[name] == 'min' else 'greatest'} {value:.5g} "
                          f"{UNITS[name]} at {corner}")
        else:
            report.append(f"{FIGURES[name]}: {min(found[name].values()):.5g} to {max(found[name].values()):.5g} "
                          f"{UNITS[name]}")
    report += ["", "second checks at tt",
               f"  rout_dc {found['rout']['tt']:.5g} MOhm (slope over V_OUT +- {ROUT_STEP_V * 1e3:g} mV), small-signal "
               f"at 1 Hz {rout_ac:.5g} MOhm, ratio {found['rout']['tt'] / rout_ac:.5f} (within {ROUT_AGREE:.0%})",
               f"  in_1mhz {found['noise']['tt']:.5g} pA/rtHz, ngspice's total {summed['ngspice']:.5g}, hand sum of "
               f"{len(devices)} device contributions {summed['sum']:.5g}, ratio {summed['sum'] / summed['ngspice']:.6f} "
               f"(within {NOISE_AGREE:.0%})",
               "  role                 ngspice (pA/rtHz)"]
    report += [f"  {name:<20} {value:.4g}" for name, value in summed["roles"].items()]
    report.append("  sizer's part         sizer (pA/rtHz)  ngspice (pA/rtHz)")
    for part, predicted, measured in sizer_parts(core.prediction("tt"), summed["roles"]):
        report.append(f"  {part:<20} {predicted:<16.4g} {measured:.4g}")
    report += [f"  check failed: {problem}" for problem in problems] or ["  both checks pass"]

    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "report.txt").write_text("\n".join(report) + "\n")
        (folder / "figures.csv").write_text("bench,corner,predicted,bench_figure,ratio\n" + "".join(
            f"{row['bench']},{row['corner']},{row['predicted']:.10g},{row['measured']:.10g},{row['ratio']:.10g}\n"
            for row in rows))
    except OSError as error:
        raise DacresError(f"{folder}: cannot write the report ({error})") from None
    curves = [(corner.name, *read_compliance_curve(folder / "runs" / "compliance" / corner.name / "compliance.txt", core),
               found["compliance"][corner.name], core.prediction(corner.name)["compliance_v"]) for corner in corners]
    from .plots import compliance_plot
    compliance_plot(curves, COMPLIANCE_LOSS, args.plots)
    print("\n".join(report))
    print(f"benches: report in {folder / 'report.txt'}, figures in {folder / 'figures.csv'}, compliance sweeps in "
          f"{args.plots}")
    if problems:
        raise DacresError("; ".join(problems))
