import concurrent.futures
import dataclasses
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from . import DacresError

KIT = "ihp-sg13g2"
DEFAULT_PDK_ROOT = "/opt/pdk"

DECK = "deck.sp"
CONTROL = "control.sp"
LOG = "ngspice.log"
TEMPLATES = Path(__file__).parent / "templates"

# log lines that void a run even when ngspice exits with 0
VOIDING_PATTERNS = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"\berror\b",
    r"could not find a valid modelname",
    r"can't find model",
    r"doAnalyses:.*failed",
    r"no such vector",
    r"is not available or has zero length",
    r"simulation\(s\) aborted",
)]


@dataclasses.dataclass(frozen=True)
class Run:
    name: str                 # shown in progress lines and messages
    folder: Path              # created fresh for this run only
    deck: str                 # circuit text with its own .control analysis
    figures: tuple[str, ...]  # printed by the deck as "name = number"
    seed: int = 1


@dataclasses.dataclass
class Cost:
    """Runs and processor seconds spent on one stage of a job, its ngspice processes included."""
    runs: int = 0
    cpu_s: float = 0.0

    def add(self, runs, cpu_s):
        self.runs += runs
        self.cpu_s += cpu_s


# KIT LOCATION

def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


def ngspice_folder():
    return pdk_root() / KIT / "libs.tech" / "ngspice"


def kit_problem():
    """Return why the kit cannot be used here, or None when it can."""
    folder = ngspice_folder()
    if not (folder / ".spiceinit").is_file():
        return f"{folder / '.spiceinit'} is missing"
    if not (folder / "models" / "cornerMOShv.lib").is_file():
        return f"{folder / 'models'} holds no cornerMOShv.lib"
    return None


# DECKS

def deck_template(name):
    # jinja2 is imported here, so that the mc bench's post script, which signoff runs once for
    # every sample, does not load it
    import jinja2
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    environment.filters["g"] = lambda value: f"{value:.10g}"
    return environment.get_template(name)


# ONE RUN

def run(job):
    """Run one deck in its own folder and return its figures as floats."""
    folder = Path(job.folder)
    log = folder / LOG

    def fail(reason):
        raise DacresError(f"run {job.name} in {folder}: {reason} (log {log})")

    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()))
    ngspice = shutil.which("ngspice", path=environment.get("PATH", ""))
    if ngspice is None:
        fail("ngspice is not on PATH")
    problem = kit_problem()
    if problem:
        fail(f"kit {KIT} is not usable, {problem}")

    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copyfile(ngspice_folder() / ".spiceinit", folder / ".spiceinit")
        (folder / DECK).write_text(job.deck)
        (folder / CONTROL).write_text(control_script(job.seed))
    except OSError as error:
        fail(f"cannot prepare the run folder ({error})")

    with open(log, "w") as output:
        result = subprocess.run(
            [ngspice, "-b", CONTROL],
            cwd=folder, env=environment,
            stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT,
        )
    text = log.read_text(errors="replace")

    voiding = next((line.strip() for line in text.splitlines()
                    if any(pattern.search(line) for pattern in VOIDING_PATTERNS)), None)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}" + (f" and reported {voiding!r}" if voiding else ""))
    if voiding:
        fail(f"ngspice reported {voiding!r}")
    try:
        return read_figures(text, job.figures)
    except DacresError as error:
        fail(str(error))


def timed_run(job):
    """run() with the processor seconds of its ngspice process."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = run(job)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return figures, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


def control_script(seed):
    # The kit draws mismatch while the circuit is parsed, so the seed is set before
    # the deck is sourced. In ngspice 45 "set rndseed" here reaches only the random
    # functions of the control language, and setseed reseeds what the parser draws.
    return "\n".join([
        "* dacres run",
        ".control",
        "set num_threads=1",
        f"set rndseed={int(seed)}",
        f"setseed {int(seed)}",
        f"source {DECK}",
        ".endc",
        ".end",
        "",
    ])


def read_figures(text, wanted):
    """Pick the wanted "name = number" lines out of an ngspice log."""
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip().lower()
        if not equals or name not in wanted:
            continue
        try:
            number = float(value.strip())
        except ValueError:
            raise DacresError(f"figure {name} is not a number: {value.strip()!r}") from None
        if not math.isfinite(number):
            raise DacresError(f"figure {name} is not finite: {value.strip()!r}")
        if name in values and values[name] != number:
            raise DacresError(f"figure {name} is printed twice, as {values[name]:g} and {number:g}")
        values[name] = number

    missing = [name for name in wanted if name not in values]
    if missing:
        raise DacresError(f"figure {', '.join(missing)} not printed")
    return {name: values[name] for name in wanted}


# MANY RUNS

def usable_cores():
    """Cores this process may run on, which taskset or a container can hold below the machine's."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except (AttributeError, OSError):
        return os.cpu_count() or 1


def run_all(runs, jobs=0, label="run", cost=None):
    """Run decks over a process pool and return their figures in the order given; cost, a Cost,
    is given the runs and the processor seconds of their ngspice processes."""
    runs = list(runs)
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 0:
        raise DacresError(f"jobs must be a whole number of 0 or more, not {jobs!r}")
    folders = [Path(job.folder).resolve() for job in runs]
    for index, folder in enumerate(folders):
        if folder in folders[:index]:
            raise DacresError(f"run {runs[index].name}: folder {folder} is given to two runs")
    if not runs:
        return []

    workers = min(jobs or usable_cores(), len(runs))
    results = [None] * len(runs)
    failures = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        pending = {pool.submit(timed_run, job): index for index, job in enumerate(runs)}
        for done, future in enumerate(concurrent.futures.as_completed(pending), start=1):
            index = pending[future]
            try:
                results[index], seconds = future.result()
                if cost is not None:
                    cost.add(1, seconds)
                outcome = "done"
            except DacresError as error:
                failures[index] = error
                outcome = "failed"
            print(f"{label}: {runs[index].name} {outcome} ({done}/{len(runs)})", file=sys.stderr, flush=True)

    if failures:
        first = failures[min(failures)]
        if len(failures) > 1:
            raise DacresError(f"{first} and {len(failures) - 1} more run(s) failed") from first
        raise first
    return results
