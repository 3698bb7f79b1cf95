import math
import os
import re
import sys
from pathlib import Path

import numpy

from . import DacresError, read_text, read_toml
from .linearity import worst
from .selfcal import Comparator, measure, redundancy, transfer
from .spice import LOG, Run, deck_template, ngspice_folder

ZSIG_SOURCES = 8               # zsig_lsb0..7 and zsig_msb0..7
CURRENT = re.compile(r"^\s*i_(\d+)\s*=(.*)$", re.IGNORECASE)

# THE START OF EVERY CORE BENCH
# Node 0 of a core bench is VDD, so ngspice's first guess, every node at 0 V, puts every node of
# the core at VDD. With the outputs at VDD no current flows in the array and Newton solves it at
# once. The bias is the one loop that carries current there: at its first points VC is held at
# the sizer's tt value through a conductance, which hands over to the reference current in
# IREF_SHARE's steps, for at fs_cold a bias started from the nodesets alone failed Newton in 3 of
# 200 samples. The sweep's next points then bring the outputs down to V_OUT, as these fractions of
# the way; the steps are finer where the cascodes and then the switches leave the linear region,
# which took the cold corners out of Newton's reach with coarser steps (doc/core.rst, section
# Cost). Only VB and VC, nets of dac10_core's top level, are set or held.
IREF_SHARE = (0.0, 0.3, 0.7)     # the reference current's share at the first points, 1 from then on
HOLD_S = 0.01                    # conductance that holds VC at those points
RAMP = (0.0, 0.0, 0.0, 0.02, 0.05, 0.09, 0.13, 0.17, 0.21, 0.25, 0.29, 0.33, 0.4, 0.5, 0.6, 0.7, 0.78, 0.84, 0.89,
        0.93, 0.96, 0.98)
# The mc bench moves one source at a time from OUTN to OUTP. Its OUTP device turns on while its OUTN
# gate goes only to this voltage, and that gate reaches VDD at the next point, when the device
# carries no current: a full swing in one point is beyond Newton. The OUTN device then carries
# less than 1e-7 of the source (doc/core.rst); each run measures the last source at both.
OFF_STEP_V = 1.2
CODE_STEPS = 4                 # points from one code to the next in the superposition check's code sweep
# On the extracted core KLU's default pivot threshold (1e-3) let a pivot at a stack's inner node
# fall to zero at the first states, and every fallback after it failed; pivrel 0.5 keeps the
# sweep in Newton at every corner (note Core layout and extraction, section Benches on the extracted core).
MC_OPTIONS = "klu reltol=1e-4 abstol=1e-14 vntol=1e-6 pivrel=0.5"


# DECK

def ports(k):
    """dac10_core's ports in the order of its schematic's symbol, with VDD on node 0."""
    return ["0", "vss", "iref", *[f"sp{index}" for index in reversed(range(k))],
            *[f"sn{index}" for index in reversed(range(k))], "outp", "outn"]


def ramp_points(core):
    """(state, V(OUT) - VDD) of the start's points, V_OUT at the state after them."""
    points = [(index, f"{{{fraction:g} * ({core.v_out:g} - vdd)}}") for index, fraction in enumerate(RAMP)]
    return points + [(len(RAMP), f"{{{core.v_out:g} - vdd}}")]


def held_points(points, last_state):
    """The (state, value) points of a pwl() over v(state), held flat before the first point and after
    the last."""
    first, last = points[0], points[-1]
    return [(first[0] - 1, first[1]), *points, (last_state + 1, last[1])]


def pwl(points, last_state):
    """The pwl() arguments over v(state), held flat before the first point and after the last."""
    return ", ".join(f"{state}, {value}" for state, value in held_points(points, last_state))


def gate_points(k, states_before=0):
    """(sp, sn) pwl points of every source in the mc bench, from state 0 (all on OUTN, at the
    point after the start) on: source j's OUTP gate falls at state j + 1, its OUTN gate rises to
    OFF_STEP_V there and to VDD at state j + 2, which is state k + 1 for the last source."""
    gates = []
    for index in range(k):
        moved = states_before + index + 1
        sp = [(moved - 1, "{vdd}"), (moved, "0")]
        sn = [(moved - 1, "0"), (moved, f"{OFF_STEP_V:g}"), (moved + 1, "{vdd}")]
        gates.append((sp, sn))
    return gates


def mc_deck(core, design):
    start = len(RAMP)                           # the point of state 0, all sources on OUTN at V_OUT
    last = start + core.k + 1                   # the last source's OUTN gate at VDD
    gates = gate_points(core.k, start)
    outputs = ramp_points(core)
    return deck_template("mc.sp.j2").render(
        design=design,
        k=core.k,
        iref_ua=f"{core.iref_ua:.10g}",
        ports=ports(core.k),
        outputs=pwl(outputs, last),
        gates=[(pwl(sp, last), pwl(sn, last)) for sp, sn in gates],
        start=start,
        last=last,
        ramp_points=len(RAMP),
        off_step_v=f"{OFF_STEP_V:g}",
        options=MC_OPTIONS,
        **start_values(core),
    )


def start_values(core):
    """VB and VC below VDD at tt from the sizer, the nodesets that every core bench shares, and
    the reference current's share at the start's points."""
    tt = core.prediction("tt")
    share = [(index, f"{value:g}") for index, value in enumerate(IREF_SHARE)] + [(len(IREF_SHARE), "1")]
    return {
        "vb_below_vdd": f"{tt['vdd_v'] - tt['vb_v']:.5f}",
        "vc_below_vdd": f"{tt['vdd_v'] - tt['vc_v']:.5f}",
        "iref_share": pwl(share, len(IREF_SHARE)),
        "hold_s": f"{HOLD_S:g}",
        "iref_full_point": len(IREF_SHARE),
    }


# POST-PROCESSING

def read_currents(text, k):
    """The k source currents in uA that the mc deck printed as i_0 .. i_{k-1}."""
    found = {}
    for line in text.splitlines():
        match = CURRENT.match(line)
        if not match:
            continue
        index, value = int(match[1]), match[2].strip()
        try:
            number = float(value)
        except ValueError:
            raise DacresError(f"the line {line.strip()!r} holds no number") from None
        if not math.isfinite(number) or number <= 0:
            raise DacresError(f"the current of source {index} is {value}, not a positive number of uA")
        if index >= k:
            raise DacresError(f"a current of source {index} is printed, and the design has {k} sources")
        if index in found and found[index] != number:
            raise DacresError(f"the current of source {index} is printed twice, as {found[index]:g} and {number:g}")
        found[index] = number
    missing = [str(index) for index in range(k) if index not in found]
    if missing:
        raise DacresError(f"no current of source {', '.join(missing)} is printed")
    return numpy.array([found[index] for index in range(k)])


def comparator(core):
    settings = core.comparator
    return Comparator(noise_lsb=settings["noise_lsb"], votes=settings["gap_votes"], needed=settings["gap_needed"],
                      search_votes=settings["search_votes"])


def figures(currents_ua, core, corner, seed, inl_max, dnl_max):
    """The mc bench's figures of one run, in print order."""
    currents_ua = numpy.asarray(currents_ua, dtype=float)
    if currents_ua.shape != (core.k,):
        raise DacresError(f"{currents_ua.size} currents for a design of {core.k} sources")
    lsb = currents_ua.sum() / 2 ** core.bits
    alphas = currents_ua / lsb
    values = {"redundancy_lsb": float(redundancy(alphas).min())}

    def zsig(source):
        predicted = source.predicted_ua(core, corner)
        return (currents_ua[source.index] / predicted - 1) / (source.sigma_pred_pct[corner] / 100)

    for order in range(min(ZSIG_SOURCES, core.k)):
        values[f"zsig_lsb{order}"] = zsig(core.sources[order])
    for order in range(min(ZSIG_SOURCES, core.k)):
        values[f"zsig_msb{order}"] = zsig(core.sources[core.k - 1 - order])

    rng = numpy.random.default_rng(seed)
    found = measure(alphas, comparator(core), rng)
    inl, dnl = worst(transfer(found.weights, alphas, core.bits))
    inl, dnl = float(inl[0]), float(dnl[0])
    values["linearity_pass"] = int(inl <= inl_max and dnl <= dnl_max)
    values["inl_lsb"] = inl
    values["dnl_lsb"] = dnl
    values["gaps_flagged"] = int(found.flags.sum())
    return values


def linearity_limits(path):
    """Greatest INL and DNL of the specification's rows of mc.inl_lsb and mc.dnl_lsb."""
    rows = read_toml(path, "limits file").get("spec")
    limits = []
    for figure in ("mc.inl_lsb", "mc.dnl_lsb"):
        found = [row for row in rows or [] if isinstance(row, dict) and row.get("figure") == figure]
        value = found[0].get("max") if len(found) == 1 else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DacresError(f"{path}: no single [[spec]] row of {figure} with a number max")
        limits.append(float(value))
    return limits


def printed(values):
    return "".join(f"{name} = {value:.10g}\n" for name, value in values.items())


def post_main(argv=None):
    """The mc bench's post script: reads run.log in $SIGNOFF_DIR and prints the figures."""
    import argparse

    from .core import load_core

    parser = argparse.ArgumentParser(prog="python -m dacres.bench")
    parser.add_argument("--design", default="design/dac10.json")
    parser.add_argument("--limits", default="signoff/dac10.limits.toml")
    args = parser.parse_args(argv)
    try:
        settings = {name: os.environ.get(f"SIGNOFF_{name}", "") for name in ("DIR", "CORNER", "SEED")}
        if not all(settings.values()):
            raise DacresError("SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_SEED must all be set, as signoff sets them")
        if not settings["SEED"].isdigit():
            raise DacresError(f"SIGNOFF_SEED is {settings['SEED']!r}, not a whole number")
        core = load_core(args.design)
        inl_max, dnl_max = linearity_limits(args.limits)
        currents = read_currents(read_text(Path(settings["DIR"]) / "run.log", "log of the mc deck"), core.k)
        sys.stdout.write(printed(figures(currents, core, settings["CORNER"], int(settings["SEED"]), inl_max, dnl_max)))
    except DacresError as error:
        print(f"dacres mc post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(post_main())


# OWN RUNS OF THE MC BENCH

MC_CORNERS = ("tt", "ss_hot", "ff_cold")
MODEL_FILES = (("MOSlv", "mos_{process}"), ("MOShv", "mos_{process}"), ("RES", "res_{res}"), ("CAP", "cap_{cap}"),
               ("HBT", "hbt_typ"))


def header(corner, seed=None):
    """The kit's models, the temperature and VDD as signoff loads them: for a mismatch sample when
    a seed is given, else without mismatch."""
    folder = ngspice_folder() / "models"
    values = {"process": corner.process, "res": corner.res or "typ", "cap": corner.cap or "typ"}
    suffix = "_mismatch" if seed is not None else ""
    lines = [f".lib {folder}/corner{name}.lib {section.format(**values)}{suffix}" for name, section in MODEL_FILES]
    lines.append(f".lib {folder}/cornerDIO.lib dio_{corner.process if corner.process in ('ss', 'ff') else 'tt'}")
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {corner.temp:g}")
    return lines


def body(deck_text):
    """A bench deck less its title, its own .lib lines and .end, as signoff takes it."""
    lines = deck_text.splitlines()[1:]
    return [line for line in lines if not re.match(r"(?i)\s*(\.lib\b|\.end\s*$)", line)]


def sample_deck(deck_text, netlist, corner, seed, extra=()):
    """The deck at one corner and sample as signoff runs it; extra lines go before .endc."""
    lines = []
    for line in body(deck_text):
        if line.strip().lower() == ".endc":
            lines += extra
        lines.append(line)
    # The last .param wins, so the corner's VDD follows the deck's default.
    return "\n".join([f"* mc bench at {corner.name}, sample {seed}", *header(corner, seed),
                      f'.include "{Path(netlist).resolve()}"', *lines,
                      f".param vdd={corner.vdd:g}", ".end", ""])


MC_FIGURES = ("leak_pa", "gate_ppm")
# ngspice's own ways to an operating point once Newton fails at a point of the sweep
FALLBACK = re.compile(r"Starting (dynamic gmin|true gmin|source) stepping|Transient op started", re.IGNORECASE)
ACCOUNT = {"iterations": re.compile(r"^Total iterations = (\d+)\s*$", re.MULTILINE),
           "solve_s": re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)}


def mc_runs(core, deck_text, netlist, corners, runs, seed, folder):
    names = (*(f"i_{index}" for index in range(core.k)), *MC_FIGURES)
    return [Run(name=f"{corner.name} sample {sample}", folder=Path(folder) / corner.name / f"sample{sample}",
                deck=sample_deck(deck_text, netlist, corner, sample, extra=("rusage all",)), figures=names,
                seed=sample)
            for corner in corners for sample in range(seed, seed + runs)]


def run_account(log_text, where):
    """Newton iterations, solve CPU-s and the fallbacks that one ngspice run's log reports."""
    found = {}
    for name, pattern in ACCOUNT.items():
        values = pattern.findall(log_text)
        if not values:
            raise DacresError(f"{where}: the log gives no {name.replace('_', ' ')}")
        try:
            found[name] = float(values[-1])
        except ValueError:
            raise DacresError(f"{where}: the {name.replace('_', ' ')} {values[-1]!r} is no number") from None
    found["fallbacks"] = len(FALLBACK.findall(log_text))
    return found


def spreads(core, corner, rows):
    """Measured sigma(I)/I of every source over the runs at one corner, in %, with the predictions."""
    currents = numpy.array([row["currents"] for row in rows])
    measured = currents.std(axis=0, ddof=1) / currents.mean(axis=0) * 100
    return currents.mean(axis=0), measured, [source.sigma_pred_pct[corner.name] for source in core.sources]


def summary(core, corners, results, inl_max, dnl_max):
    """Report lines of the own mc runs: the rows' figures at each corner and the spread of every source."""
    lines = []
    for corner in corners:
        rows = [result for result in results if result["corner"] == corner.name]
        values = {name: numpy.array([row["figures"][name] for row in rows]) for name in rows[0]["figures"]}
        lines += [f"{corner.name}: {len(rows)} runs, seeds {rows[0]['seed']} to {rows[-1]['seed']}",
                  f"  redundancy_lsb least {values['redundancy_lsb'].min():.4f} LSB",
                  f"  linearity_pass mean {values['linearity_pass'].mean():.4f}",
                  f"  inl_lsb greatest {values['inl_lsb'].max():.4f}, dnl_lsb greatest {values['dnl_lsb'].max():.4f} "
                  f"(each at most {inl_max:g} and {dnl_max:g})",
                  f"  leakage into OUTP with every source on OUTN, taken out of every source: "
                  f"{min(row['extra']['leak_pa'] for row in rows):.4g} to {max(row['extra']['leak_pa'] for row in rows):.4g} pA",
                  f"  source {core.k - 1} with its OUTN gate at VDD less at {OFF_STEP_V:g} V: "
                  f"{min(row['extra']['gate_ppm'] for row in rows):.3g} to {max(row['extra']['gate_ppm'] for row in rows):.3g} ppm",
                  f"  fallbacks: {sum(1 for row in rows if row['account']['fallbacks'])} of {len(rows)} runs"]
        if len(rows) > 1:
            lines.append("  zsig standard deviation: " + ", ".join(
                f"{name[5:]} {values[name].std(ddof=1):.3f}" for name in values if name.startswith("zsig_")))
            means, measured, predictions = spreads(core, corner, rows)
            lines.append("  source  I mean (uA)  I predicted (uA)  sigma measured (%)  sigma predicted (%)  ratio")
            for source, mean, spread, predicted in zip(core.sources, means, measured, predictions):
                lines.append(f"  {source.index:6d}  {mean:11.5g}  {source.predicted_ua(core, corner.name):16.5g}  "
                             f"{spread:18.4f}  {predicted:19.4f}  {spread / predicted:5.3f}")
    return lines


def mc_main(args):
    from .core import load_core
    from .corners import load_corners
    from .spice import Cost, run_all

    if args.runs < 1 or args.seed < 1:
        raise DacresError(f"RUNS and SEED must be whole numbers of at least 1, not {args.runs} and {args.seed}")
    core = load_core(args.design)
    inl_max, dnl_max = linearity_limits(args.limits)
    known = {corner.name: corner for corner in load_corners(args.limits)}
    unknown = [name for name in args.corners if name not in known]
    if unknown:
        raise DacresError(f"no corner {', '.join(unknown)} in {args.limits}; it has {', '.join(known)}")
    corners = [known[name] for name in args.corners]
    deck_text = read_text(args.deck, "mc deck")
    if not Path(args.netlist).is_file():
        raise DacresError(f"{args.netlist}: no such netlist (make netlists writes it)")

    folder = Path(args.out)
    runs = mc_runs(core, deck_text, args.netlist, corners, args.runs, args.seed, folder / "runs")
    cost = Cost()
    found = run_all(runs, args.jobs, label="mc", cost=cost)
    results = []
    for run, values in zip(runs, found):
        corner = run.name.split()[0]
        currents = numpy.array([values[f"i_{index}"] for index in range(core.k)])
        account = run_account(read_text(Path(run.folder) / LOG, f"log of {run.name}"), run.name)
        results.append({"corner": corner, "seed": run.seed, "currents": currents, "account": account,
                        "extra": {name: values[name] for name in MC_FIGURES},
                        "figures": figures(currents, core, corner, run.seed, inl_max, dnl_max)})

    names = list(results[0]["figures"])
    table = ["corner,seed," + ",".join(f"i_{index}" for index in range(core.k)) + "," + ",".join(names) + ","
             + ",".join(MC_FIGURES) + ",iterations,solve_s,fallbacks"]
    table += [f"{row['corner']},{row['seed']}," + ",".join(f"{value:.10g}" for value in row["currents"]) + ","
              + ",".join(f"{row['figures'][name]:.10g}" for name in names) + ","
              + ",".join(f"{row['extra'][name]:.10g}" for name in MC_FIGURES) + ","
              + f"{row['account']['iterations']:.0f},{row['account']['solve_s']:.4g},{row['account']['fallbacks']}"
              for row in results]
    solve = sum(row["account"]["solve_s"] for row in results)
    fell_back = [f"{row['corner']} sample {row['seed']} ({row['account']['fallbacks']})" for row in results
                 if row["account"]["fallbacks"]]
    report = [f"mc bench of {args.design}, {args.runs} runs from seed {args.seed} at {', '.join(args.corners)}",
              f"netlist {args.netlist}, deck {args.deck}",
              f"ngspice: {cost.runs} runs, {cost.cpu_s:.0f} CPU-s, {cost.cpu_s / cost.runs:.2f} CPU-s a run: "
              f"{solve / cost.runs:.2f} in the analysis (ngspice's own count) and {(cost.cpu_s - solve) / cost.runs:.2f} "
              f"before it, which is mostly reading the netlist with the kit's mismatch",
              f"Newton iterations a run: {min(row['account']['iterations'] for row in results):.0f} to "
              f"{max(row['account']['iterations'] for row in results):.0f}",
              "runs that fell back to ngspice's gmin or source stepping or its transient start: "
              + (", ".join(fell_back) if fell_back else "none"), ""]
    report += summary(core, corners, results, inl_max, dnl_max)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "runs.csv").write_text("\n".join(table) + "\n")
        (folder / "report.txt").write_text("\n".join(report) + "\n")
    except OSError as error:
        raise DacresError(f"{folder}: cannot write the mc report ({error})") from None
    plotted = [(corner.name, range(core.k), *spreads(core, corner, rows)[1:], len(rows))
               for corner in corners if len(rows := [row for row in results if row["corner"] == corner.name]) > 1]
    if plotted:
        from .plots import mc_spread_plot
        mc_spread_plot(plotted, args.plots)
    print("\n".join(report))
    print(f"mc: report in {folder / 'report.txt'}, every run in {folder / 'runs.csv'}"
          + (f", spread of every source in {args.plots}" if plotted else ""))


# SUPERPOSITION CHECK

SUPERPOSITION_LSB = 0.01       # most difference between the swept and the summed transfer curve
SAME_SAMPLE = 1e-6             # most relative difference of a source's current between the two runs


def code_deck(deck_text, k, signs):
    """The mc deck with the codes given ([code, source], true on OUTP) after its states: from the
    point with every source on OUTP at full swing, every code follows in CODE_STEPS points with the
    gates moving linearly. Every point's I(OUTP) goes to levels.txt."""
    start = len(RAMP)
    last = start + k + 1
    codes = numpy.asarray(signs, dtype=bool)
    gates = gate_points(k, start)
    lines = []
    for line in deck_text.splitlines():
        if re.match(r"(?i)bs[pn]\d+ ", line):
            continue
        if line.startswith("* CORE"):
            end = last + CODE_STEPS * len(codes)
            for index, (sp, sn) in enumerate(gates):
                steps = [last + CODE_STEPS * (code + 1) for code in range(len(codes))]
                # every source at full swing on OUTP at the last state, then the codes
                sp = sp + [(last, "0")] if sp[-1][0] < last else sp
                sn = sn + [(last, "{vdd}")] if sn[-1][0] < last else sn
                sp = sp + [(step, "0" if on else "{vdd}") for step, on in zip(steps, codes[:, index])]
                sn = sn + [(step, "{vdd}" if on else "0") for step, on in zip(steps, codes[:, index])]
                for name, points in ((f"bsp{index} sp{index}", sp), (f"bsn{index} sn{index}", sn)):
                    pairs = [f"{state}, {value}" for state, value in held_points(points, end)]
                    lines.append(f"{name} vss v = pwl(v(state,vss),")
                    lines += ["+ " + ", ".join(pairs[at:at + 16]) + ("," if at + 16 < len(pairs) else ")")
                              for at in range(0, len(pairs), 16)]
            lines.append("")
        if line.startswith(".control"):
            lines += [".control", f"dc vstate 0 {last + CODE_STEPS * len(codes)} 1", "let current = i(voutp) * 1e6",
                      "wrdata levels.txt current", "let points = length(current)", "print points", ".endc", ".end"]
            break
        lines.append(line)
    return "\n".join(lines) + "\n"


def superposition_main(args):
    """All codes of the pre-correction at transistor level against the sum of the per-source
    currents of the same mismatch sample."""
    from .core import load_core
    from .corners import load_corners
    from .selfcal import precorrect
    from .spice import timed_run

    core = load_core(args.design)
    corner = {corner.name: corner for corner in load_corners(args.limits)}.get(args.corner)
    if corner is None:
        raise DacresError(f"no corner {args.corner} in {args.limits}")
    deck_text = read_text(args.deck, "mc deck")
    if not Path(args.netlist).is_file():
        raise DacresError(f"{args.netlist}: no such netlist (make netlists writes it)")
    folder = Path(args.out)

    (sources,) = mc_runs(core, deck_text, args.netlist, [corner], 1, args.seed, folder)
    found, first_seconds = timed_run(sources)
    currents = numpy.array([found[f"i_{index}"] for index in range(core.k)])
    lsb = currents.sum() / 2 ** core.bits
    measured = measure(currents / lsb, comparator(core), numpy.random.default_rng(args.seed))
    signs, _ = precorrect(measured.weights, core.bits)
    signs = signs[0]

    codes_text = code_deck(deck_text, core.k, signs)
    sweep = Run(name=f"{corner.name} sample {args.seed} codes", folder=folder / "codes",
                deck=sample_deck(codes_text, args.netlist, corner, args.seed), figures=("points",), seed=args.seed)
    swept, seconds = timed_run(sweep)
    states, levels = read_levels(folder / "codes" / "levels.txt", swept["points"], core.k, len(signs))
    result = compare(currents, states, levels, signs, core.bits)
    lines = [f"superposition at {corner.name}, sample {args.seed}: {len(signs)} codes of the pre-correction, "
             f"code sweep {seconds + first_seconds:.0f} CPU-s with the first run",
             f"per-source currents of the two runs differ by at most {result['drift']:.2e} of each "
             f"(at most {SAME_SAMPLE:g}, else the runs drew two samples)",
             f"swept against summed: greatest difference {result['greatest_lsb']:.5f} LSB at code "
             f"{result['code']} (at most {SUPERPOSITION_LSB} LSB)",
             f"INL {result['inl'][0]:.5f} swept, {result['inl'][1]:.5f} summed; "
             f"DNL {result['dnl'][0]:.5f} swept, {result['dnl'][1]:.5f} summed (LSB)"]
    try:
        (folder / "report.txt").write_text("\n".join(lines) + "\n")
        numpy.savetxt(folder / "levels.csv", numpy.column_stack([result["codes"], result["swept"], result["summed"],
                                                                  result["difference"]]),
                      delimiter=",", header="code,swept_ua,summed_ua,difference_lsb", comments="", fmt="%.10g")
    except OSError as error:
        raise DacresError(f"{folder}: cannot write the report ({error})") from None
    print("\n".join(lines))
    if result["failure"]:
        raise DacresError(result["failure"])


def read_levels(path, points, k, codes):
    """I(OUTP) of the code sweep from its wrdata file: the k + 1 states of the mc deck (state j with
    sources 0 to j-1 on OUTP) and every code."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DacresError(f"{path}: cannot read the swept levels ({error})") from None
    start = len(RAMP)
    last = start + k + 1
    wanted = last + CODE_STEPS * codes + 1
    if table.shape[1] != 2 or len(table) != points or len(table) != wanted:
        raise DacresError(f"{path}: {len(table)} points of {table.shape[1]} columns, not the {wanted} points of "
                          f"{k + 1} states and {codes} codes in two columns")
    if not numpy.all(numpy.isfinite(table)):
        raise DacresError(f"{path}: a swept level is not finite")
    return table[start:start + k + 1, 1], table[last + CODE_STEPS::CODE_STEPS, 1]


def compare(currents, states, levels, signs, bits):
    """The swept code levels against the sum of the sources that each code puts on OUTP, in LSB of
    the summed full scale. states are the k + 1 cumulative states of the same sweep, whose steps
    are the sources again and whose first is the leakage into OUTP, which every level holds."""
    again = numpy.diff(states)
    swept = levels - states[0]
    drift = float(numpy.max(numpy.abs(again / currents - 1)))
    summed = signs.astype(float) @ again
    lsb = again.sum() / 2 ** bits
    difference = (swept - summed) / lsb
    place = int(numpy.argmax(numpy.abs(difference)))
    greatest = float(abs(difference[place]))
    curves = [worst(curve[None, :]) for curve in (swept, summed)]
    failure = ""
    if not drift <= SAME_SAMPLE:
        failure = f"the code sweep's per-source currents differ from the first run's by {drift:.2e}, so the two runs " \
                  f"did not draw one sample"
    elif not greatest <= SUPERPOSITION_LSB:
        failure = f"the swept transfer curve differs from the summed one by {greatest:.5f} LSB, more than " \
                  f"{SUPERPOSITION_LSB} LSB"
    return {"drift": drift, "greatest_lsb": greatest, "code": place - 2 ** (bits - 1),
            "codes": numpy.arange(len(swept)) - 2 ** (bits - 1), "swept": swept, "summed": summed,
            "difference": difference, "inl": [float(curve[0][0]) for curve in curves],
            "dnl": [float(curve[1][0]) for curve in curves], "failure": failure}
