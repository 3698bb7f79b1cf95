import dataclasses
import math
from pathlib import Path

from . import DacresError, read_text
from .bench import sample_deck
from .gradients import judge, read_margins

VIEWS = ("schematic", "extracted")


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    design_ua: tuple           # the sizer's current of every source at this corner
    schematic_ua: tuple
    extracted_ua: tuple
    outcome: object            # gradients.Outcome of the extracted currents against the schematic's

    @property
    def worst(self):
        return self.outcome.worst

    @property
    def worst_ratio(self):
        return self.outcome.worst_ratio

    @property
    def full_scale_change(self):
        return sum(self.extracted_ua) / sum(self.schematic_ua) - 1


# RUNS

def nominal_runs(deck_text, netlists, corners, k, folder):
    """One run of the mc deck without mismatch for every view and corner."""
    from .spice import Run
    names = tuple(f"i_{index}" for index in range(k))
    runs = []
    for view in VIEWS:
        for corner in corners:
            deck = sample_deck(deck_text, netlists[view], corner, None, extra=("rusage all",)).split("\n", 1)[1]
            runs.append(Run(name=f"{view} {corner.name}", folder=Path(folder) / view / corner.name,
                            deck=f"* mc bench on the {view} core at {corner.name}, no mismatch\n{deck}",
                            figures=names))
    return runs


# MARGIN

def currents(values, k, where):
    """The k source currents of one run, each a positive finite number."""
    found = []
    for index in range(k):
        value = values.get(f"i_{index}") if isinstance(values, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DacresError(f"{where}: i_{index} must be a positive current, not {value!r}")
        found.append(float(value))
    return tuple(found)


def judge_corner(name, design_ua, schematic_ua, extracted_ua, alphas, eps_sys):
    """Each source's change from the schematic to the extracted core, taken as the gradient study
    takes a gradient: its error against the full scale, the change of every redundancy r_j in LSB
    and that change over the share eps_sys alpha_j of the margin."""
    count = len(alphas)
    for what, values in (("design", design_ua), ("schematic", schematic_ua), ("extracted", extracted_ua)):
        if len(values) != count:
            raise DacresError(f"{name}: {len(values)} {what} currents for {count} sources")
    changes = {index: extracted / schematic - 1 for index, (schematic, extracted)
               in enumerate(zip(schematic_ua, extracted_ua))}
    outcome = judge(changes, alphas, eps_sys, None, "extracted", 1.0)
    return Corner(name, tuple(design_ua), tuple(schematic_ua), tuple(extracted_ua), outcome)


def worst_corner(results):
    """The corner whose worst ratio is greatest; the first listed on a tie."""
    if not results:
        raise DacresError("no corner was judged")
    return max(results, key=lambda result: (result.worst_ratio, -results.index(result)))


def check(results, where):
    """Refuse a core whose extraction moves any redundancy by more than its share of the margin."""
    worst = worst_corner(results)
    if worst.worst_ratio > 1:
        raise DacresError(f"after extraction the redundancy of source {worst.worst} at {worst.name} moves by "
                          f"{worst.worst_ratio:.3f} of its share eps_sys alpha_j of the margin (report {where})")
    return worst


# REPORT

def report(results, eps_sys, design, netlists):
    worst = worst_corner(results)
    lines = [f"mc bench without mismatch on the schematic and the extracted core, design {design}",
             f"schematic {netlists['schematic']}, extracted {netlists['extracted']}",
             "e_j = change of source j less that of the full scale, dr_j = change of r_j in LSB, "
             f"ratio = |dr_j| / (eps_sys alpha_j), eps_sys = {eps_sys:g}",
             f"worst ratio {worst.worst_ratio:.3f} (source {worst.worst} at {worst.name}); the margin holds "
             + ("at every corner" if worst.worst_ratio <= 1 else "NOT at every corner"), ""]
    for result in results:
        lines += [f"{result.name}: full scale {sum(result.schematic_ua) / 1e3:.6f} mA on the schematic, "
                  f"{sum(result.extracted_ua) / 1e3:.6f} mA extracted ({result.full_scale_change * 100:+.3f}%)",
                  "  source  design (uA)  schematic (uA)  extracted (uA)  change (%)  e_j (%)  dr_j (LSB)  "
                  "eps_sys alpha_j (LSB)  ratio"]
        for row in source_rows(result, eps_sys):
            index, _, design, schematic, extracted, change, error, dr, margin, ratio = row
            lines.append(f"  {index:6d}  {design:11.5g}  {schematic:14.6g}  {extracted:14.6g}  {change * 100:10.4f}  "
                         f"{error * 100:7.4f}  {dr:10.6f}  {margin:21.6f}  "
                         + ("    -" if ratio is None else f"{ratio:5.3f}"))
    return lines


def source_rows(result, eps_sys):
    """(source, alpha, design, schematic and extracted current, change, e_j, dr_j, margin share, ratio)."""
    outcome = result.outcome
    return [(index, alpha, result.design_ua[index], result.schematic_ua[index], result.extracted_ua[index],
             outcome.gbar[index], outcome.errors[index], outcome.changes[index], eps_sys * alpha,
             outcome.ratios[index]) for index, alpha in enumerate(outcome.alphas)]


def csv_rows(results, eps_sys):
    rows = ["corner,source,alpha_lsb,design_ua,schematic_ua,extracted_ua,change,error,dr_lsb,margin_lsb,ratio"]
    for result in results:
        for row in source_rows(result, eps_sys):
            rows.append(f"{result.name},{row[0]}," + ",".join(f"{value:.10g}" for value in row[1:-1]) + ","
                        + ("" if row[-1] is None else f"{row[-1]:.10g}"))
    return rows


def main(args):
    from .core import load_core
    from .corners import load_corners
    from .spice import Cost, run_all

    core = load_core(args.design)
    alphas, eps_sys = read_margins(args.design, core.k)
    known = {corner.name: corner for corner in load_corners(args.limits)}
    names = args.corners or list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise DacresError(f"no corner {', '.join(unknown)} in {args.limits}; it has {', '.join(known)}")
    corners = [known[name] for name in names]
    netlists = {"schematic": args.schematic, "extracted": args.extracted}
    for view, path in netlists.items():
        if not Path(path).is_file():
            made = "make netlists" if view == "schematic" else "signoff extract signoff/dac10.toml dac10_core"
            raise DacresError(f"{path}: no such {view} netlist ({made} writes it)")
    deck_text = read_text(args.deck, "mc deck")

    folder = Path(args.out)
    runs = nominal_runs(deck_text, netlists, corners, core.k, folder / "runs")
    cost = Cost()
    found = dict(zip((run.name for run in runs), run_all(runs, args.jobs, label="postlayout", cost=cost)))
    results = []
    for corner in corners:
        design = tuple(source.predicted_ua(core, corner.name) for source in core.sources)
        schematic = currents(found[f"schematic {corner.name}"], core.k, f"schematic run at {corner.name}")
        extracted = currents(found[f"extracted {corner.name}"], core.k, f"extracted run at {corner.name}")
        results.append(judge_corner(corner.name, design, schematic, extracted, alphas, eps_sys))

    lines = report(results, eps_sys, args.design, netlists)
    lines.append(f"ngspice: {cost.runs} runs, {cost.cpu_s:.0f} CPU-s")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "report.txt").write_text("\n".join(lines) + "\n")
        (folder / "margins.csv").write_text("\n".join(csv_rows(results, eps_sys)) + "\n")
    except OSError as error:
        raise DacresError(f"{folder}: cannot write the report ({error})") from None
    print("\n".join(lines))
    check(results, folder / "report.txt")
    print(f"postlayout: every change within eps_sys; report in {folder / 'report.txt'}")
