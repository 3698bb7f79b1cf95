import dataclasses
import math
from pathlib import Path

from . import DacresError, read_json
from .core import load_core
from .devices import layout_constants
from .placement import place, row_by_row

AMPLITUDE = 0.01                    # G, as a relative current change


@dataclasses.dataclass(frozen=True)
class Shape:
    name: str
    formula: str
    function: object                # g(x, y, width, height, amplitude)


def _corner_squared(width, height):
    return (width / 2) ** 2 + (height / 2) ** 2


SHAPES = (
    Shape("linear x", "g = G x / W", lambda x, y, width, height, amplitude: amplitude * x / width),
    Shape("linear y", "g = G y / H", lambda x, y, width, height, amplitude: amplitude * y / height),
    Shape("diagonal", "g = G (x / W + y / H) / 2",
          lambda x, y, width, height, amplitude: amplitude * (x / width + y / height) / 2),
    Shape("bowl", "g = G (x^2 + y^2) / r_c^2, r_c^2 = (W/2)^2 + (H/2)^2",
          lambda x, y, width, height, amplitude: amplitude * (x * x + y * y) / _corner_squared(width, height)),
    Shape("quadratic x", "g = G (2 x / W)^2", lambda x, y, width, height, amplitude: amplitude * (2 * x / width) ** 2),
    Shape("quadratic y", "g = G (2 y / H)^2", lambda x, y, width, height, amplitude: amplitude * (2 * y / height) ** 2),
)

PLACEMENTS = (("common centroid", place), ("row by row", row_by_row))


# GEOMETRY

def gate_centres(constants, source_l, devices):
    """x of every source gate's centre in a stack's strip, from the strip's left edge, as
    csa::strip and hv::strip draw it: the n-tap, then the gates from the left."""
    c = constants
    first = c["well_over"] + c["contact"] + 2 * c["cont_diff"] + c["diff_space"] + c["sd_end"]
    return [first + index * (source_l + c["sd_inner"]) + source_l / 2 for index in range(devices)]


def points(placement, item, constants, source_l):
    """(x, y) in um from the array's centre at which an item's devices see the gradient: a unit
    cell at its centre, a stack at each of its source gates."""
    x, y = placement.centre_of(item)
    if item.kind != "stack":
        return [(x, y)]
    offsets = gate_centres(constants, source_l, item.devices)
    if offsets[-1] + source_l / 2 > item.slots * placement.pitch_x + 1e-9:
        raise DacresError(f"the stack of source {item.source} ({item.devices} devices of {source_l:g} um) "
                          f"runs past its {item.slots} slots of {placement.pitch_x:g} um")
    left = item.column * placement.pitch_x - placement.width / 2
    return [(left + offset, y) for offset in offsets]


def mean_gradients(placement, shape, amplitude, constants=None, source_l=None):
    """{source: mean of g over its unit cells, or over its stack's source devices}."""
    values = {}
    for item in placement.items:
        if item.kind == "dummy":
            continue
        if item.kind == "stack" and (constants is None or source_l is None):
            raise DacresError(f"source {item.source} is a stack, and its devices need the layout constants "
                              "and the source length")
        for x, y in points(placement, item, constants, source_l):
            values.setdefault(item.source, []).append(shape.function(x, y, placement.width, placement.height,
                                                                     amplitude))
    return {source: sum(found) / len(found) for source, found in values.items()}


# ERRORS

@dataclasses.dataclass(frozen=True)
class Outcome:
    shape: Shape
    placement: str
    amplitude: float
    eps_sys: float
    alphas: tuple                   # LSB
    gbar: tuple                     # mean relative change of each source
    errors: tuple                   # e_j, relative to the full scale
    changes: tuple                  # dr_j in LSB
    ratios: tuple                   # |dr_j| / (eps_sys alpha_j); None for source 0

    @property
    def worst(self):
        return max(range(1, len(self.ratios)), key=lambda index: (self.ratios[index], -index))

    @property
    def worst_ratio(self):
        return self.ratios[self.worst]

    @property
    def largest_error(self):
        return max(range(len(self.errors)), key=lambda index: (abs(self.errors[index]), -index))

    @property
    def tolerable(self):
        """The amplitude of this shape at which the worst ratio reaches 1."""
        return self.amplitude / self.worst_ratio if self.worst_ratio > 0 else math.inf

    @property
    def covered(self):
        return self.worst_ratio <= 1


def judge(gbar, alphas, eps_sys, shape, placement, amplitude):
    """The errors, redundancy changes and ratios of every source from the mean changes gbar."""
    count = len(alphas)
    if count < 2:
        raise DacresError(f"the study needs at least two sources, not {count}")
    if sorted(gbar) != list(range(count)):
        raise DacresError(f"placement {placement!r} holds sources {sorted(gbar)}, not 0 to {count - 1}")
    means = [gbar[index] for index in range(count)]
    mean = sum(alpha * value for alpha, value in zip(alphas, means)) / sum(alphas)
    errors = [value - mean for value in means]
    changes, below = [], 0.0
    for alpha, error in zip(alphas, errors):
        changes.append(below - alpha * error)
        below += alpha * error
    ratios = [None] + [abs(change) / (eps_sys * alpha) for change, alpha in zip(changes[1:], alphas[1:])]
    return Outcome(shape, placement, amplitude, eps_sys, tuple(alphas), tuple(means), tuple(errors),
                   tuple(changes), tuple(ratios))


def study(placement, name, shape, alphas, eps_sys, amplitude=AMPLITUDE, constants=None, source_l=None):
    return judge(mean_gradients(placement, shape, amplitude, constants, source_l), alphas, eps_sys, shape, name,
                 amplitude)


# INPUT

def _positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def read_margins(path, count):
    """(alpha_lsb of every source, eps_sys) from a design file."""
    data = read_json(path, "design file", "make size")
    eps_sys = data.get("eps_sys")
    if not _positive(eps_sys):
        raise DacresError(f"{path}: eps_sys must be a positive number, not {eps_sys!r}")
    sources = data.get("sources")
    if not isinstance(sources, list) or len(sources) != count:
        raise DacresError(f"{path}: sources must list the {count} sources")
    alphas = []
    for index, entry in enumerate(sources):
        value = entry.get("alpha_lsb") if isinstance(entry, dict) else None
        if not _positive(value):
            raise DacresError(f"{path}: sources[{index}].alpha_lsb must be a positive number, not {value!r}")
        alphas.append(float(value))
    return tuple(alphas), float(eps_sys)


# REPORT

def _pct(value):
    return f"{value:.3g}" if math.isfinite(value) else "inf"


def header(design, placements, amplitude, eps_sys):
    first = placements[0][1]
    lines = [f"Gradients across the source array of {design}",
             f"placements: {' and '.join(name for name, _ in placements)} (dacres.placement place and row_by_row), "
             f"each {first.rows} x {first.columns} slots "
             f"of {first.pitch_x:g} x {first.pitch_y:g} um with the dummy ring (W = {first.width:.4g} um, "
             f"H = {first.height:.4g} um)",
             f"amplitude G = {amplitude * 100:g}%, eps_sys = {eps_sys:g}, x and y from the array's centre",
             "shapes:"]
    lines += [f"  {shape.name:<12} {shape.formula}" for shape in SHAPES]
    lines += ["g is the relative current change of a unit cell at its centre, and of each source device of a",
              "stack at its gate's centre; a stack takes the mean over its source devices, with equal weights.",
              "e_j = gbar_j - sum(alpha_i gbar_i) / sum(alpha_i), dr_j = sum(alpha_i e_i, i < j) - alpha_j e_j,",
              "ratio_j = |dr_j| / (eps_sys alpha_j) for j >= 1, tolerable G = G / worst ratio", ""]
    return lines


def shape_table(outcomes):
    """One row per source: e and dr of every placement, and the ratios."""
    shape = outcomes[0].shape
    names = [outcome.placement for outcome in outcomes]
    lines = [f"{shape.name}: {shape.formula}",
             "   j  alpha_lsb" + "".join(f"  {name + ' e (%)':>22}  {'dr (LSB)':>11}  {'ratio':>7}" for name in names)]
    for index, alpha in enumerate(outcomes[0].alphas):
        row = f"  {index:2d}  {alpha:9.4f}"
        for outcome in outcomes:
            ratio = outcome.ratios[index]
            row += (f"  {outcome.errors[index] * 100:22.6f}  {outcome.changes[index]:11.6f}  "
                    f"{'-' if ratio is None else f'{ratio:7.4f}':>7}")
        lines.append(row)
    return lines + [""]


def summary_table(outcomes):
    lines = ["summary",
             f"  {'shape':<12}  {'placement':<15}  {'worst j':>7}  {'worst ratio':>11}  {'largest |e| (%)':>15}  "
             f"{'at j':>4}  {'tolerable G (%)':>15}"]
    for outcome in outcomes:
        largest = outcome.largest_error
        lines.append(f"  {outcome.shape.name:<12}  {outcome.placement:<15}  {outcome.worst:7d}  "
                     f"{outcome.worst_ratio:11.4f}  {abs(outcome.errors[largest]) * 100:15.5f}  {largest:4d}  "
                     f"{_pct(outcome.tolerable * 100):>15}")
    return lines


def line(outcome):
    largest = outcome.largest_error
    return (f"gradients: {outcome.shape.name}, {outcome.placement}: worst source {outcome.worst} at ratio "
            f"{outcome.worst_ratio:.4f}, largest |e| {abs(outcome.errors[largest]) * 100:.4f}% at source {largest}, "
            f"tolerable G {_pct(outcome.tolerable * 100)}%")


def csv_tables(outcomes):
    """(every source's numbers, the summary) as CSV text."""
    rows = ["shape,placement,amplitude,eps_sys,j,alpha_lsb,gbar,e,dr_lsb,margin_lsb,ratio"]
    summary = ["shape,placement,amplitude,worst_j,worst_ratio,largest_e_j,largest_e,tolerable_amplitude"]
    for outcome in outcomes:
        for index, alpha in enumerate(outcome.alphas):
            ratio = outcome.ratios[index]
            rows.append(f"{outcome.shape.name},{outcome.placement},{outcome.amplitude:g},{outcome.eps_sys:g},{index},"
                        f"{alpha:.10g},{outcome.gbar[index]:.10g},{outcome.errors[index]:.10g},"
                        f"{outcome.changes[index]:.10g},{outcome.eps_sys * alpha:.10g},"
                        f"{'' if ratio is None else f'{ratio:.10g}'}")
        largest = outcome.largest_error
        summary.append(f"{outcome.shape.name},{outcome.placement},{outcome.amplitude:g},{outcome.worst},"
                       f"{outcome.worst_ratio:.10g},{largest},{outcome.errors[largest]:.10g},{outcome.tolerable:.10g}")
    return "\n".join(rows) + "\n", "\n".join(summary) + "\n"


# RUN

def run(design, amplitude=AMPLITUDE, echo=None):
    """(placements, outcomes) of the design file: every shape for each placement."""
    core = load_core(design)
    alphas, eps_sys = read_margins(design, core.k)
    constants = layout_constants()
    placements = [(name, build(core, constants)) for name, build in PLACEMENTS]
    outcomes = []
    for shape in SHAPES:
        for name, placement in placements:
            outcome = study(placement, name, shape, alphas, eps_sys, amplitude, constants, core.source.l_um)
            outcomes.append(outcome)
            if echo:
                echo(line(outcome))
    return placements, outcomes


def main(args):
    placements, outcomes = run(args.design, echo=print)
    eps_sys = outcomes[0].eps_sys
    report = header(args.design, placements, AMPLITUDE, eps_sys)
    for shape in SHAPES:
        report += shape_table([outcome for outcome in outcomes if outcome.shape is shape])
    report += summary_table(outcomes)
    rows, summary = csv_tables(outcomes)
    folder = Path(args.out)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "report.txt").write_text("\n".join(report) + "\n")
        (folder / "gradients.csv").write_text(rows)
        (folder / "summary.csv").write_text(summary)
    except OSError as error:
        raise DacresError(f"{folder}: cannot write the gradient study ({error})") from None

    from .plots import gradients_plot, placement_plot
    written = [folder / "report.txt", folder / "gradients.csv", folder / "summary.csv",
               gradients_plot(outcomes, eps_sys, args.plots), placement_plot(placements, args.map)]
    for path in written:
        print(f"gradients: wrote {path}")
