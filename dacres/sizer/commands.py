import dataclasses
import pickle
import shutil
import sys
import time
from pathlib import Path

from .. import DacresError, devices
from ..selfcal import codes
from ..spice import Cost, usable_cores
from .behavioural import Behavioural, every_draw_yield, judge, least_yield, screen_place, splits, transfer_example
from .checks import (CHECK_STAGES, SPREAD_TOLERANCE, STACK_CHECK_TOLERANCE, device_checks, spread_check,
                     spread_report, stack_check, stack_check_report)
from .design_file import (cost_rows, design_record, design_rows, k_row, linearity_report, linearity_rows,
                          rst_table, text_table, write_design, write_report, yield_report)
from .ratios import Criterion, full_scale_problem
from .search import geometry, search
from .settings import DEVICE, load_inputs
from .stacks import Checked, check_design, stack_errors, stack_factors, stack_weights, weight_rows
from .unit import unit_trials


# SIZE

DEVICE_TRIES = 3               # designs of the chosen k whose devices are sized before the sizer gives up
SIZE_STAGES = ("unit cells", "ratios and candidates", "screens", "stacks", "stack weights", "full judgements",
               "judgements with stacks", "devices", "report and plots")


@dataclasses.dataclass
class Ledger:
    """What a sizing spent, stage by stage, and both linearity yields of every design it judged:
    (what, k, share of the draws without a gap, share of every draw, the bar it was held to)."""
    costs: dict = dataclasses.field(default_factory=lambda: {stage: Cost() for stage in SIZE_STAGES})
    yields: list = dataclasses.field(default_factory=list)

    def split(self):
        """The judgements whose two yields fall on either side of their bar."""
        return [row for row in self.yields if splits(row)]


def size(settings, limits, lookups, model, stack_simulator, stack_weigher, progress=print, accept=None, workers=1,
         ledger=None):
    """Every k of the table; returns k -> Checked, or the reason there is no design.

    Each k takes the design of least area whose linearity yield holds with its nominal ratios (see
    search()). A candidate's stacks are simulated once its screen holds, stack_simulator(designs,
    corner indexes) giving for each design a list over those corners of stack -> ratio error; each
    unit cell, device count and corner is simulated once. A candidate that holds a stack past the
    ratio error budget at some corner is passed over. The design that the search finds for a k has
    the weights of its stacks' devices simulated, stack_weigher(designs, corner indexes) giving for
    each design a list over those corners of stack -> factor of its spread, each unit cell, device
    count and corner once; its confidence and yield are then taken with its simulated stacks and
    their weighted spreads. A design whose confidence then falls below lambda at some corner, or
    whose yield misses the plan at a corner of the linearity row, is refused, and its k is searched
    again, until every k has a design that holds or none. The
    behavioural Monte Carlo runs over workers processes.

    accept() sizes the devices of the least k's design; a design whose devices cannot be sized is
    refused and its k searched again, at most DEVICE_TRIES times."""
    ledger = ledger if ledger is not None else Ledger()
    costs = ledger.costs
    criterion = Criterion.of(settings, limits)
    clock = time.process_time()
    trials = unit_trials(lookups, model, settings)
    costs["unit cells"].add(sum(map(len, trials.values())) * len(lookups), time.process_time() - clock)
    pending = list(range(settings.k_table[0], settings.k_table[1] + 1))
    screened, judged = {}, {}
    stacks = {}         # (unit cell geometry, devices) -> corner index -> simulated ratio error
    weights = {}        # (unit cell geometry, devices) -> corner index -> factor of the stack's spread
    failures = [0] * len(limits.corners)    # candidates whose stacks missed the budget at each corner
    refused = set()     # designs whose confidence or yield with simulated stacks misses its bar

    def key(design):
        return design.k, geometry(design.unit), design.ratios.sources

    def counts(design):
        return sorted({source.stack for source in design.ratios.sources if source.stack})

    def known(design):
        return [stacks.get((geometry(design.unit), count), {}) for count in counts(design)]

    def stack_fails(design):
        return any(abs(value) > criterion.subunit_error for by_place in known(design) for value in by_place.values())

    def prepare(designs):
        """Simulate each design's stacks at every corner, the corner that has failed most often
        first: a design that misses the budget there needs no more runs, and one that holds it is
        simulated at the other corners together."""
        for design in designs:
            order = sorted(range(len(limits.corners)), key=lambda place: -failures[place])
            ran = False
            for group in (order[:1], order[1:]):
                if stack_fails(design):
                    break
                places = [place for place in group if any(place not in by_place for by_place in known(design))]
                if not places:
                    continue
                by_corner = stack_simulator([design], places)[0]
                ran = True
                for place, errors in zip(places, by_corner):
                    for count in counts(design):
                        stacks.setdefault((geometry(design.unit), count), {}).setdefault(place, errors[count])
                    if any(abs(errors[count]) > criterion.subunit_error for count in counts(design)):
                        failures[place] += 1
            simulated.append(ran)

    def skip(design):
        return key(design) in refused or stack_fails(design)

    def weigh(design):
        """The factor of each stack's spread at every corner, simulated where not yet known."""
        places = [place for place in range(len(limits.corners))
                  if any(place not in weights.get((geometry(design.unit), count), {}) for count in counts(design))]
        if places:
            for place, factors in zip(places, stack_weigher([design], places)[0]):
                for count in counts(design):
                    if count not in factors:
                        raise DacresError(f"the weight runs at {limits.corners[place].name} give no factor for the "
                                          f"stack of {count}")
                    weights.setdefault((geometry(design.unit), count), {}).setdefault(place, factors[count])
        return [{count: weights[geometry(design.unit), count][place] for count in counts(design)}
                for place in range(len(limits.corners))]

    def note(what, design, found, bar):
        ledger.yields.append((what, design.k, found.linearity_yield, every_draw_yield(found, limits), bar))

    def lookahead(designs):
        wanted = [design for design in designs if key(design) not in screened]
        jobs = [(design, screen_place(design, limits), settings.plan.screen_draws, None, None) for design in wanted]
        for design, found in zip(wanted, behavioural.yields(jobs, costs["screens"])):
            note("screen", design, found, settings.plan.screen_floor)
            screened[key(design)] = found.linearity_yield

    def screen(design):
        lookahead([design])
        return screened[key(design)]

    def full(design):
        if key(design) not in judged:
            places = limits.linearity_corners
            jobs = [(design, place, settings.plan.draws, None, None) for place in places]
            yields = dict(zip(places, behavioural.yields(jobs, costs["full judgements"])))
            for found in yields.values():
                note("full judgement", design, found, settings.plan.required)
            judged[key(design)] = least_yield(yields)[0]
        return judged[key(design)]

    results = {}
    simulated = []
    rounds = []

    def settle(pending):
        while pending:
            rounds.append(len(rounds) + 1)
            round_ = rounds[-1]
            found = {}
            for k in pending:
                found[k] = search(k, settings, criterion, trials, screen=screen, full=full, skip=skip, prepare=prepare,
                                  lookahead=lookahead)
                design = found[k]
                what = ("no design" if isinstance(design, str) else
                        f"u = {design.ratios.u_lsb}, {design.unit.w_um:g}/{design.unit.l_um:g} um, alpha_0 "
                        f"{design.alpha0_lsb(settings.levels):.3f} LSB"
                        + (f", yield {judged[key(design)] * 100:.2f}% with nominal ratios"
                           if key(design) in judged else ""))
                progress(f"size: round {round_}, k = {k}: {what}; so far {len(screened)} designs screened for "
                         f"linearity, {len(judged)} judged in full, {sum(simulated)} simulated for their stacks")
            pending = []
            for k, design in found.items():
                if isinstance(design, str):
                    results[k] = design
                    continue
                problem = full_scale_problem(design.ratios, settings, limits)
                if problem:
                    results[k] = problem
                    continue
                errors = [{count: stacks[geometry(design.unit), count][place] for count in counts(design)}
                          for place in range(len(limits.corners))]
                factors = weigh(design)     # a weight run that fails stops the sizing
                try:
                    checked = check_design(design, errors, criterion, factors)
                except DacresError as error:
                    # the search walks the unit cell down with the stacks' devices taken alike; a
                    # design whose weighted spreads leave less than lambda gives way to the next
                    progress(f"size: the design of k = {k} is refused ({error})")
                    refused.add(key(design))
                    pending.append(k)
                    continue
                yields = judge(checked, settings, limits, criterion, behavioural, costs["judgements with stacks"])
                for place in limits.linearity_corners:
                    note("judgement with stacks", design, yields[place], settings.plan.required)
                if least_yield(yields)[0] < settings.plan.required:
                    refused.add(key(design))
                    pending.append(k)
                else:
                    results[k] = dataclasses.replace(checked, linearity=yields)
            progress(f"size: round {round_}, {len(found) - len(pending)} of {len(found)} k settled, "
                     f"{len(refused)} designs refused for their confidence or yield with simulated stacks or for "
                     f"their devices")

    with Behavioural(settings, limits, criterion, workers) as behavioural:
        clock = time.process_time()
        settle(pending)
        tries = 0
        sizing_s = 0.0
        while accept is not None and chosen_k(results) is not None:
            k = chosen_k(results)
            started = time.process_time()
            try:
                sized, problem = accept(results[k]), None
            except DacresError as error:
                sized, problem = None, error
            spent = time.process_time() - started
            costs["devices"].add(1, spent)
            sizing_s += spent
            if problem is None:
                results[k] = dataclasses.replace(results[k], devices=sized)
                break
            tries += 1
            progress(f"size: k = {k}: the design is refused for its devices ({problem})")
            if tries >= DEVICE_TRIES:
                raise DacresError(f"{tries} designs in a row were refused for their devices, the last with: "
                                  f"{problem}")
            refused.add(key(results.pop(k).design))
            settle([k])
        costs["ratios and candidates"].add(len(rounds), time.process_time() - clock - sizing_s - behavioural.inline_s)
    return dict(sorted(results.items())), criterion


def chosen_k(results):
    """The least k that has a design."""
    held = [k for k, result in results.items() if isinstance(result, Checked)]
    return min(held) if held else None


# STATE OF THE CHOSEN DESIGN

STATE = "sized.pickle"         # the chosen design for the checks, beside the design file


def write_state(state, path):
    partial = path.with_name(path.name + ".partial")
    try:
        with open(partial, "wb") as output:
            pickle.dump(state, output)
        partial.replace(path)
    except OSError as error:
        raise DacresError(f"{path}: cannot write the chosen design for the checks ({error})") from None


def load_state(path):
    path = Path(path)
    try:
        with open(path, "rb") as source:
            state = pickle.load(source)
    except FileNotFoundError:
        raise DacresError(f"{path}: no such file (make size writes it)") from None
    except (OSError, pickle.UnpicklingError, EOFError, AttributeError, ImportError, TypeError) as error:
        raise DacresError(f"{path}: cannot read the chosen design ({error}); make size writes it again") from None
    if not isinstance(state, dict) or set(state) != {"checked", "settings", "limits"} \
            or not isinstance(state["checked"], Checked) or state["checked"].devices is None:
        raise DacresError(f"{path}: does not hold a sized design; make size writes it again")
    return state


# COMMAND SIZE

def main(args):
    ledger = Ledger()
    settings, limits, lookups, model = load_inputs(args)
    out = Path(args.out)
    try:
        if (out / "runs").exists():
            shutil.rmtree(out / "runs")
        for name in ("dac10.json", STATE):
            (out / name).unlink(missing_ok=True)
    except OSError as error:
        raise DacresError(f"{out}: cannot clear the last design and its runs ({error})") from None

    def simulate(designs, places):
        return stack_errors(designs, [limits.corners[place] for place in places], settings, out / "runs" / "stacks",
                            args.jobs, cost=ledger.costs["stacks"])

    weighed = {}        # (unit cell geometry, corner index) -> stack -> StackDevice list
    squares = model.coefficients.squares()

    def weigh(designs, places):
        found = stack_weights(designs, [limits.corners[place] for place in places], settings,
                              out / "runs" / "weights", args.jobs, cost=ledger.costs["stack weights"])
        result = []
        for design, by_corner in zip(designs, found):
            for place, devices_ in zip(places, by_corner):
                weighed.setdefault((geometry(design.unit), place), {}).update(devices_)
            result.append([stack_factors(devices_, design.unit, squares, f"weight runs at {limits.corners[place].name}")
                           for place, devices_ in zip(places, by_corner)])
        return result

    def progress(line):
        print(line, file=sys.stderr, flush=True)

    def accept(checked):
        progress(f"size: cascode, switch and bias of the k = {checked.design.k} design")
        return devices.size_devices(lookups, limits.corners, checked.design, checked.errors, settings.devices,
                                    limits.rows, model, progress=progress)

    results, criterion = size(settings, limits, lookups, model, simulate, weigh, progress, accept,
                              workers=args.jobs or usable_cores(), ledger=ledger)
    clock = time.process_time()
    k = chosen_k(results)
    rows = [k_row(count, result, settings, limits, k) for count, result in results.items()]
    plan = settings.plan
    lines = [f"Designs for k = {settings.k_table[0]} to {settings.k_table[1]} under the {settings.criterion} "
             f"criterion, lambda = {settings.confidence:g}, least linearity yield {plan.required * 100:g}% over "
             f"{plan.draws} draws\n", text_table(rows), "\n", yield_report(ledger)]
    if k is None:
        sys.stdout.write("".join(lines))
        raise DacresError(f"no k from {settings.k_table[0]} to {settings.k_table[1]} has a design that holds the "
                          f"confidence and the linearity yield of {plan.required * 100:g}%")
    chosen = results[k]
    lines += ["\n", linearity_report(chosen, settings, limits)]

    inputs = {"settings": str(args.settings), "limits": str(args.limits),
              "table": str(Path(args.tables) / f"{DEVICE}.npz"), "mismatch": str(args.mismatch)}
    unit = chosen.design.unit
    caption = (f"Sources of the k = {k} design, unit cell {unit.w_um:g}/{unit.l_um:g} um at "
               f"{unit.current_a * 1e6:g} uA")
    sized = chosen.devices
    record = design_record(chosen, settings, limits, criterion, inputs, sized)
    table = design_rows(record)
    tables = {
        "designs.rst": rst_table(rows, "Designs over k"),
        "sources.rst": rst_table(table, caption),
        "devices.rst": rst_table(devices.device_rows(record), "Devices of the core"),
        "predictions.rst": rst_table(devices.prediction_rows(record), "Predictions per corner at full scale"),
        "noise.rst": rst_table(devices.noise_rows(record), "Output noise at 1 MHz by part, pA/rtHz"),
        "bias.rst": rst_table(devices.option_rows(sized), "Bias options that hold the noise budget"),
        "bodies.rst": rst_table(devices.body_rows(sized), "Body connections of the switch"),
        "linearity.rst": rst_table(linearity_rows(chosen, limits), "Linearity after self-measurement and "
                                   "pre-correction, over draws without a gap"),
    }
    names = [corner.name for corner in limits.corners]
    stack_rows = weight_rows([weighed[geometry(unit), place] for place in range(len(names))], names, squares, unit)
    if stack_rows:
        tables["stacks.rst"] = rst_table(stack_rows, "Spread factors of the stacks over sigma_u / sqrt(n)")
    lines += [f"\n{caption}\n", text_table(table),
              "\nDevices of the core\n", text_table(devices.device_rows(record)),
              "\nCascodes tried, shortest first\n", text_table(devices.trial_rows(sized)),
              "\nBody connections of the switch\n", text_table(devices.body_rows(sized)),
              "\nBias options that hold the noise budget\n", text_table(devices.option_rows(sized)),
              "\nPredictions per corner at full scale\n", text_table(devices.prediction_rows(record)),
              "\nOutput noise at 1 MHz by part, pA/rtHz\n", text_table(devices.noise_rows(record))]
    if stack_rows:
        lines += ["\nSpread factors of the stacks over sigma_u / sqrt(n), from their devices' weights\n",
                  text_table(stack_rows)]

    write_design(record, out / "dac10.json")
    write_state({"checked": chosen, "settings": settings, "limits": limits}, out / STATE)
    from ..plots import confidence_plot, devices_plot, linearity_plot, transfer_plot
    confidence_plot(record, settings.confidence, Path(args.plots) / "sizer_confidence.png")
    linearity_plot({limits.corners[place].name: found for place, found in sorted(chosen.linearity.items())},
                   limits.inl_max_lsb, limits.dnl_max_lsb,
                   f"k = {k}: {settings.plan.draws} draws at each corner, seed {settings.plan.seed}",
                   Path(args.plots) / "sizer_linearity.png")
    place = least_yield(chosen.linearity)[1]
    before, after = transfer_example(chosen, place, settings)
    transfer_plot(codes(settings.bits), before, after,
                  f"k = {k}, one draw at {limits.corners[place].name} (seed {settings.plan.seed})",
                  Path(args.plots) / "sizer_transfer.png")
    devices_plot(record, limits.rows.noise_pa, settings.devices.noise_share, limits.rows.rout_mohm,
                 settings.devices.rout_mohm, Path(args.plots) / "sizer_devices.png")
    ledger.costs["report and plots"].add(0, time.process_time() - clock)
    costs = cost_rows(ledger.costs)
    tables["cost.rst"] = rst_table(costs, "Cost of the sizing")
    lines += ["\nCost of the sizing: runs (unit cells: trials at every corner; search rounds; designs sized) and "
              "processor seconds, ngspice and the worker processes included\n", text_table(costs)]
    write_report(out, lines, tables)
    sys.stdout.write(f"\nDesign written to {out / 'dac10.json'}\n")


# COMMAND SIZE-CHECKS
# The kit's Monte Carlo of the spread and of the reference, and the unit cell in ngspice at every
# corner, against the sizer's predictions. They run once on the design that make size chose, from
# the state it leaves beside the design file.

CHECKED = "checks.txt"          # written only when every check passes


def checks_main(args):
    state = load_state(args.state)
    checked, settings, limits = state["checked"], state["settings"], state["limits"]
    out = Path(args.out)
    try:
        (out / CHECKED).unlink(missing_ok=True)
        if (out / "checks").exists():
            shutil.rmtree(out / "checks")
    except OSError as error:
        raise DacresError(f"{out}: cannot clear the last checks ({error})") from None
    runs = out / "checks" / "runs"
    costs = {name: Cost() for name in CHECK_STAGES}

    spreads = spread_check(checked, limits.corners, settings, runs / "spread", args.jobs,
                           cost=costs["kit Monte Carlo of the spread"])
    weighted = stack_check(checked, limits.corners, settings, runs / "stacks", args.jobs,
                           cost=costs["kit Monte Carlo of two stacks"])
    comparisons = device_checks(limits.corners, checked.design, checked.devices, runs, args.jobs, costs)

    clock = time.process_time()
    first = limits.corners[0]
    lines = [spread_report(spreads), "\n", stack_check_report(weighted, checked, limits.corners),
             f"\nSecond checks: one unit cell in ngspice at every corner, and a kit Monte Carlo of "
             f"{devices.REFERENCE_INSTANCES} references at {first.name}, each with one unit cell and one unit cell "
             f"drawn without mismatch\n",
             devices.check_report(comparisons)]
    costs["report"].add(0, time.process_time() - clock)
    rows = cost_rows(costs)
    lines += ["\nCost of the checks: ngspice runs and processor seconds\n", text_table(rows)]
    write_report(out / "checks", lines, {"cost.rst": rst_table(rows, "Cost of the checks of the chosen design")})

    failed_spreads = [row for row in spreads if not row.passed]
    failed_stacks = [row for row in weighted if not row.passed]
    failed = [row for row in comparisons if not row.passed]
    problems = []
    if failed_spreads:
        problems.append(f"the predicted spread of {len(failed_spreads)} kind(s) of source misses the kit's Monte Carlo "
                        f"by more than {SPREAD_TOLERANCE * 100:g}% (worst "
                        f"{max(abs(row.error) for row in failed_spreads) * 100:.1f}%)")
    if failed_stacks:
        problems.append(f"the spread of {len(failed_stacks)} stack(s) from their devices' weights misses the kit's "
                        f"Monte Carlo by more than {STACK_CHECK_TOLERANCE * 100:g}% (worst "
                        f"{max(abs(row.error) for row in failed_stacks) * 100:.1f}%)")
    if failed:
        problems.append(f"{len(failed)} second check(s) of the cascode, switch and bias predictions fail: "
                        f"{'; '.join(row.what for row in failed)}")
    if problems:
        raise DacresError("; ".join(problems) + f"; the design is not to be committed ({out / 'checks' / 'report.txt'})")
    try:
        (out / CHECKED).write_text("".join(lines))
    except OSError as error:
        raise DacresError(f"{out / CHECKED}: cannot write ({error})") from None
    sys.stdout.write(f"\nEvery check of the chosen design passes: {out / CHECKED}\n")
