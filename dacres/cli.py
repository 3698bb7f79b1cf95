import argparse
import sys

from . import DacresError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dacres", description=__import__("dacres").__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    views = commands.add_parser("views", help="schematics and layout parameters from the design file")
    views.add_argument("--design", default="design/dac10.json")
    views.add_argument("--out", default="build/views", help="folder for the generated views")

    char = commands.add_parser("char", help="unit current, sub-unit ratios and switch drop at every locked corner")
    char.add_argument("--design", default="design/dac10.json")
    char.add_argument("--limits", default="signoff/dac10.limits.toml")
    char.add_argument("--netlist", default="build/xschem/dac10_unit.spice")
    char.add_argument("--switch-netlist", default="build/xschem/dac10_switch.spice")
    char.add_argument("--build", default="build")
    char.add_argument("--jobs", type=int, default=0, help="worker processes (0: one per core)")

    tables = commands.add_parser("tables", help="gm/ID tables of the hv devices at every locked corner")
    tables.add_argument("--limits", default="signoff/dac10.limits.toml")
    tables.add_argument("--out", default="build/tables", help="folder for the tables, the runs and the check")
    tables.add_argument("--plots", default="build/plots")
    tables.add_argument("--devices", nargs="+", help="devices to sweep (default: both)")
    tables.add_argument("--jobs", type=int, default=0, help="worker processes (0: one per core)")

    from .mismatch import INSTANCES, NETLISTS
    mismatch = commands.add_parser("mismatch", help="mismatch coefficients of the hv devices fitted from the kit's Monte Carlo")
    mismatch.add_argument("--limits", default="signoff/dac10.limits.toml")
    mismatch.add_argument("--out", default="build/mismatch", help="folder for the runs and the check")
    mismatch.add_argument("--json", default="build/mismatch.json", help="the fit, written only when its check passes")
    mismatch.add_argument("--plots", default="build/plots")
    mismatch.add_argument("--devices", nargs="+", help="devices to fit (default: both)")
    mismatch.add_argument("--instances", type=int, default=INSTANCES, help="instances in each Monte Carlo netlist (at least 400)")
    mismatch.add_argument("--netlists", type=int, default=NETLISTS, help="Monte Carlo netlists of each geometry, each with its own seed")
    mismatch.add_argument("--jobs", type=int, default=0, help="worker processes (0: one per core)")

    size = commands.add_parser("size", help="ratios, unit cells, stacks, k and devices of the core from the tables and the fit")
    size.add_argument("--settings", default="design/dac10.yaml")
    size.add_argument("--limits", default="signoff/dac10.limits.toml")
    size.add_argument("--tables", default="build/tables", help="folder of the gm/ID tables")
    size.add_argument("--mismatch", default="build/mismatch.json")
    size.add_argument("--out", default="build/design", help="folder for the design file, the report and the runs")
    size.add_argument("--plots", default="build/plots")
    size.add_argument("--jobs", type=int, default=0, help="worker processes (0: one per core)")

    checks = commands.add_parser("size-checks", help="the chosen design's spread, reference and unit cell against "
                                                     "the kit's Monte Carlo and ngspice")
    checks.add_argument("--state", default="build/design/sized.pickle", help="the chosen design that make size leaves")
    checks.add_argument("--out", default="build/design", help="folder of the design; the checks go into its checks/")
    checks.add_argument("--jobs", type=int, default=0, help="worker processes (0: one per core)")

    from .bench import MC_CORNERS
    mc = commands.add_parser("mc", help="the mc bench over the kit's mismatch at any count of runs and seed")
    mc.add_argument("--design", default="design/dac10.json")
    mc.add_argument("--limits", default="signoff/dac10.limits.toml")
    mc.add_argument("--netlist", default="build/xschem/dac10_core.spice")
    mc.add_argument("--deck", default="benches/mc.sp")
    mc.add_argument("--runs", type=int, default=40)
    mc.add_argument("--seed", type=int, default=1, help="seed of the first run; run N has seed + N")
    mc.add_argument("--corners", nargs="+", default=list(MC_CORNERS))
    mc.add_argument("--out", default="build/mc")
    mc.add_argument("--plots", default="build/plots/mc_spread.png", help="plot of the measured and predicted spreads")
    mc.add_argument("--jobs", type=int, default=0, help="worker processes (0: one per core)")

    superposition = commands.add_parser("superposition", help="every corrected code at transistor level against the "
                                                              "sum of the per-source currents of one sample")
    superposition.add_argument("--design", default="design/dac10.json")
    superposition.add_argument("--limits", default="signoff/dac10.limits.toml")
    superposition.add_argument("--netlist", default="build/xschem/dac10_core.spice")
    superposition.add_argument("--deck", default="benches/mc.sp")
    superposition.add_argument("--corner", default="tt")
    superposition.add_argument("--seed", type=int, default=1)
    superposition.add_argument("--out", default="build/superposition")

    benches = commands.add_parser("benches", help="the full-scale, rout, noise and compliance benches at every corner "
                                                  "against the sizer's predictions, with their second checks at tt")
    benches.add_argument("--design", default="design/dac10.json")
    benches.add_argument("--limits", default="signoff/dac10.limits.toml")
    benches.add_argument("--netlist", default="build/xschem/dac10_core.spice")
    benches.add_argument("--benches", default="benches", help="folder of the bench decks")
    benches.add_argument("--out", default="build/benches")
    benches.add_argument("--plots", default="build/plots/compliance.png", help="plot of the compliance sweeps")
    benches.add_argument("--jobs", type=int, default=0, help="worker processes (0: one per core)")

    gradients = commands.add_parser("gradients", help="ratio error of every source under process gradients, for the "
                                                      "common-centroid and the row-by-row placement, against eps_sys")
    gradients.add_argument("--design", default="design/dac10.json")
    gradients.add_argument("--out", default="build/gradients", help="folder for the report and the tables")
    gradients.add_argument("--plots", default="build/plots/gradients.png", help="plot of the errors of every source")
    gradients.add_argument("--map", default="build/plots/placement.png", help="map of both placements")

    postlayout = commands.add_parser("postlayout", help="each source's nominal current on the extracted core against "
                                                        "the schematic's, and the change of every redundancy against eps_sys")
    postlayout.add_argument("--design", default="design/dac10.json")
    postlayout.add_argument("--limits", default="signoff/dac10.limits.toml")
    postlayout.add_argument("--deck", default="benches/mc.sp")
    postlayout.add_argument("--schematic", default="build/xschem/dac10_core.spice")
    postlayout.add_argument("--extracted", default="build/extracted/dac10_core.spice")
    postlayout.add_argument("--corners", nargs="+", help="corners to run (default: every locked corner)")
    postlayout.add_argument("--out", default="build/postlayout")
    postlayout.add_argument("--jobs", type=int, default=0, help="worker processes (0: one per core)")

    args = parser.parse_args(argv)
    try:
        if args.command == "views":
            from .views import main as command
        elif args.command == "tables":
            from .gmid import main as command
        elif args.command == "mismatch":
            from .mismatch import main as command
        elif args.command == "size":
            from .sizer.commands import main as command
        elif args.command == "size-checks":
            from .sizer.commands import checks_main as command
        elif args.command == "mc":
            from .bench import mc_main as command
        elif args.command == "superposition":
            from .bench import superposition_main as command
        elif args.command == "benches":
            from .fullscale import benches_main as command
        elif args.command == "postlayout":
            from .postlayout import main as command
        elif args.command == "gradients":
            from .gradients import main as command
        else:
            from .characterise import main as command
        command(args)
    except DacresError as error:
        print(f"dacres {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
