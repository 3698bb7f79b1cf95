import dataclasses
from pathlib import Path

import numpy

from .. import DacresError, devices
from ..spice import Cost, Run, deck_template, run_all
from .ratios import Source, stack_factor

# SPREAD AGAINST THE KIT'S MONTE CARLO
# The unit cell and the design's shortest and longest stacks, at tt and at the corner of the least
# confidence: the kit's own mismatch draws against the spread that the sizer predicts from the fit.

SPREAD_INSTANCES = 400         # sources of each kind at each corner
SPREAD_DEVICES = 400           # devices in one run, each run with its own seed
SPREAD_SEED = 2001
SPREAD_TOLERANCE = 0.15        # four standard errors of a spread from 400 samples (3.5%), rounded up


@dataclasses.dataclass(frozen=True)
class Spread:
    corner: str
    stack: int                 # 1 for the unit cell
    predicted: float           # sigma(I)/I
    measured: float
    mean_ua: float
    samples: int
    tolerance: float = SPREAD_TOLERANCE

    @property
    def label(self):
        return "unit cell" if self.stack == 1 else f"stack of {self.stack}"

    @property
    def error(self):
        return self.predicted / self.measured - 1

    @property
    def passed(self):
        return abs(self.error) <= self.tolerance


def spread_plan(checked, corners):
    """(corner index, stack) of every kind of source that the kit's Monte Carlo is run for."""
    stacks = sorted({source.stack for source in checked.design.ratios.sources if source.stack})
    kinds = sorted({1, *stacks[:1], *stacks[-1:]})
    places = sorted({next(index for index, corner in enumerate(corners) if corner.name == "tt")
                     if any(corner.name == "tt" for corner in corners) else 0, checked.least.corner})
    return [(place, stack) for place in places for stack in kinds]


def spread_parts(stack):
    """Sources in each run for one kind of source. A stack's inner nodes slow the operating point
    down far faster than their count (100 stacks of 32 did not finish in 16 minutes at ff_cold, 25
    took 19 s), so a run holds at most SPREAD_DEVICES devices."""
    return instance_parts(SPREAD_INSTANCES, max(1, min(100, SPREAD_DEVICES // stack)))


def instance_parts(instances, size):
    """instances split into runs of size, the last run holding what is left."""
    counts = [size] * (instances // size)
    if instances % size:
        counts.append(instances % size)
    return counts


def spread_deck(unit, corner, settings, stack, count):
    """Kit Monte Carlo deck of count sources of one kind (a unit cell's source device, stack 1, or a
    stack) at the unit cell's VB."""
    device = f"w={unit.w_um:.10g}u l={unit.l_um:.10g}u ng={unit.fingers} m=1"
    return deck_template("spread_mc.sp.j2").render(corner=corner, device=device, current_ua=unit.current_a * 1e6,
                                                   vsd=settings.source_vsd, stack=stack, count=count)


def spread_runs(checked, corners, settings, folder):
    runs = []
    for place, stack in spread_plan(checked, corners):
        corner = corners[place]
        for part, count in enumerate(spread_parts(stack), start=1):
            deck = spread_deck(checked.design.unit, corner, settings, stack, count)
            runs.append(Run(name=f"{corner.name} spread of {stack} part {part}",
                            folder=Path(folder) / f"{corner.name}_{stack}_{part}", deck=deck,
                            figures=tuple(f"i_{index}" for index in range(count)),
                            seed=SPREAD_SEED + len(runs)))
    return runs


def spread_rows(checked, corners, figures):
    """One Spread per kind of source and corner from the runs' figures, in the order of the plan."""
    unit = checked.design.unit
    plan = spread_plan(checked, corners)
    expected = sum(len(spread_parts(stack)) for _, stack in plan)
    if len(figures) != expected:
        raise DacresError(f"spread check: {len(figures)} runs for {expected} planned")
    rows = []
    start = 0
    for place, stack in plan:
        parts = len(spread_parts(stack))
        currents = numpy.array([value for run in figures[start:start + parts] for value in run.values()])
        start += parts
        name = "unit cell" if stack == 1 else f"stack of {stack}"
        if currents.size != SPREAD_INSTANCES or not numpy.all(currents > 0):
            raise DacresError(f"spread check: the {name} at {corners[place].name} has {currents.size} currents "
                              f"for {SPREAD_INSTANCES}, or one that is not positive")
        sigma = unit.sigma[place]
        predicted = sigma if stack == 1 else \
            Source(stack=stack).spread(sigma) * stack_factor(Source(stack=stack), (checked.factors or [{}] * len(corners))[place],
                                                             f"spread check at {corners[place].name}")
        rows.append(Spread(corners[place].name, stack, predicted, float(numpy.std(currents, ddof=1) / currents.mean()),
                           float(currents.mean() * 1e6), int(currents.size)))
    return rows


def spread_check(checked, corners, settings, folder, jobs=0, cost=None):
    runs = spread_runs(checked, corners, settings, folder)
    return spread_rows(checked, corners, run_all(runs, jobs, label="size checks", cost=cost))


def spread_report(rows):
    lines = [f"Spread of the design's sources against the kit's Monte Carlo ({SPREAD_INSTANCES} sources of each "
             f"kind, the reference without mismatch), limit {SPREAD_TOLERANCE * 100:g}%\n",
             f"{'corner':8} {'source':>13} {'mean (uA)':>10} {'predicted (%)':>14} {'measured (%)':>13} "
             f"{'error':>8}  result"]
    for row in rows:
        lines.append(f"{row.corner:8} {row.label:>13} {row.mean_ua:10.4f} {row.predicted * 100:14.4f} "
                     f"{row.measured * 100:13.4f} {row.error * 100:+7.2f}%  {'pass' if row.passed else 'FAIL'}")
    return "\n".join(lines) + "\n"


# THE STACKS' SPREAD FROM THEIR WEIGHTS AGAINST THE KIT'S MONTE CARLO
# Two stacks alone, many samples at one corner, against the spread that the weight runs predict
# (section Stack weights of the sizing note): source 0's, one of the two longest stacks, whose
# factors lie furthest from 1, and source 5's, a short one.

STACK_CHECK_SOURCES = (0, 5)   # source 0, a stack of 27, and source 5, a stack of 3, of the k = 16 design
STACK_CHECK_CORNER = "tt"
STACK_CHECK_INSTANCES = 2000   # stacks of each kind
STACK_CHECK_DEVICES = 800      # devices in one run: 28 stacks of 27 took 0.135 CPU-s a stack at tt, 14
                               # stacks 0.155 and 100 stacks 0.208
STACK_CHECK_SEED = 5001
STACK_CHECK_TOLERANCE = 0.05   # 3.2 standard errors of a spread from 2000 samples (1.6%)


def stack_check_plan(checked, corners):
    """(corner index, source index, stack) of the stacks that the check runs."""
    place = next((index for index, corner in enumerate(corners) if corner.name == STACK_CHECK_CORNER), None)
    if place is None:
        raise DacresError(f"stack check: the limits have no corner {STACK_CHECK_CORNER}")
    sources = checked.design.ratios.sources
    plan = []
    for index in STACK_CHECK_SOURCES:
        if index >= len(sources) or not sources[index].stack:
            raise DacresError(f"stack check: source {index} of the chosen design is not a stack; "
                              f"STACK_CHECK_SOURCES names the sources whose stacks the check runs")
        plan.append((place, index, sources[index].stack))
    return plan


def stack_check_parts(stack):
    return instance_parts(STACK_CHECK_INSTANCES, max(1, STACK_CHECK_DEVICES // stack))


def stack_check_runs(checked, corners, settings, folder):
    runs = []
    for place, index, stack in stack_check_plan(checked, corners):
        corner = corners[place]
        for part, count in enumerate(stack_check_parts(stack), start=1):
            deck = spread_deck(checked.design.unit, corner, settings, stack, count)
            runs.append(Run(name=f"{corner.name} source {index}, stack of {stack}, part {part}",
                            folder=Path(folder) / f"{corner.name}_source{index}_{part}", deck=deck,
                            figures=tuple(f"i_{number}" for number in range(count)),
                            seed=STACK_CHECK_SEED + len(runs)))
    return runs


def stack_check_rows(checked, corners, figures):
    """One Spread per stack of the plan, predicted from its weights, from the runs' figures."""
    unit = checked.design.unit
    plan = stack_check_plan(checked, corners)
    expected = sum(len(stack_check_parts(stack)) for _, _, stack in plan)
    if len(figures) != expected:
        raise DacresError(f"stack check: {len(figures)} runs for {expected} planned")
    rows = []
    start = 0
    for place, index, stack in plan:
        parts = len(stack_check_parts(stack))
        currents = numpy.array([value for run in figures[start:start + parts] for value in run.values()])
        start += parts
        if currents.size != STACK_CHECK_INSTANCES or not numpy.all(currents > 0):
            raise DacresError(f"stack check: source {index}, the stack of {stack}, at {corners[place].name} has "
                              f"{currents.size} currents for {STACK_CHECK_INSTANCES}, or one that is not positive")
        source = Source(stack=stack)
        factor = stack_factor(source, (checked.factors or [{}] * len(corners))[place],
                              f"stack check at {corners[place].name}")
        rows.append(Spread(corners[place].name, stack, source.spread(unit.sigma[place]) * factor,
                           float(numpy.std(currents, ddof=1) / currents.mean()), float(currents.mean() * 1e6),
                           int(currents.size), STACK_CHECK_TOLERANCE))
    return rows


def stack_check(checked, corners, settings, folder, jobs=0, cost=None):
    runs = stack_check_runs(checked, corners, settings, folder)
    return stack_check_rows(checked, corners, run_all(runs, jobs, label="size checks", cost=cost))


def stack_check_report(rows, checked, corners):
    """The check's rows beside the spread that the sizer took before the weights, sigma_u / sqrt(n)."""
    names = [corner.name for corner in corners]
    lines = [f"Spread of two stacks from their devices' weights against the kit's Monte Carlo ({STACK_CHECK_INSTANCES} "
             f"stacks of each, the reference without mismatch), limit {STACK_CHECK_TOLERANCE * 100:g}%\n",
             f"{'corner':8} {'source':>13} {'mean (uA)':>10} {'weighted (%)':>13} {'n alike (%)':>12} "
             f"{'measured (%)':>13} {'error':>8} {'n alike':>8}  result"]
    for row in rows:
        alike = Source(stack=row.stack).spread(checked.design.unit.sigma[names.index(row.corner)])
        lines.append(f"{row.corner:8} {row.label:>13} {row.mean_ua:10.4f} {row.predicted * 100:13.4f} "
                     f"{alike * 100:12.4f} {row.measured * 100:13.4f} {row.error * 100:+7.2f}% "
                     f"{(alike / row.measured - 1) * 100:+7.2f}%  {'pass' if row.passed else 'FAIL'}")
    return "\n".join(lines) + "\n"


# UNIT CELL AND REFERENCE

CHECK_STAGES = ("kit Monte Carlo of the spread", "kit Monte Carlo of two stacks", "unit cell at every corner",
                "kit Monte Carlo of the reference", "report")


def device_checks(corners, design, sized, folder, jobs=0, costs=None):
    """The unit cell at its predicted bias in ngspice at every corner, and the kit's Monte Carlo of the
    reference with one unit cell and one unit cell drawn without mismatch at the first corner."""
    costs = costs or {name: Cost() for name in CHECK_STAGES}
    folder = Path(folder)
    cell_runs = devices.cell_check_runs(corners, design, sized, folder / "cell", deck_template, Run)
    reference_runs = devices.reference_runs(corners[0], design, sized, folder / "reference", deck_template, Run)
    cells = run_all(cell_runs, jobs, label="size checks", cost=costs["unit cell at every corner"])
    references = run_all(reference_runs, jobs, label="size checks", cost=costs["kit Monte Carlo of the reference"])
    return devices.cell_check_rows(design, sized, cells) + devices.reference_rows(sized, references)
