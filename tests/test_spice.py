import re

import pytest

from dacres import DacresError
from dacres.spice import Cost, Run, read_figures, run, run_all, timed_run

DIVIDER = """* resistor divider with one random parameter
.param x = agauss(0, 1, 1)
vsupply top 0 2
rupper top middle 1k
rlower middle 0 3k
vx px 0 {x}
.control
op
let middle = v(middle)
let x = v(px)
print middle x
.endc
.end
"""

ECHO = """* figure printed as given
vsupply top 0 1
rload top 0 1k
.control
op
echo "figure = {value}"
.endc
.end
"""

UNKNOWN_VECTOR = """* figure computed from a node that does not exist
vsupply top 0 1
rload top 0 1k
.control
op
let figure = v(nowhere)
print figure
.endc
.end
"""

UNKNOWN_MODEL = """* device with a model the kit does not have
vsupply top 0 1
xdevice top top 0 0 sg13_no_such_device w=1u l=1u
.control
op
let current = i(vsupply)
print current
.endc
.end
"""


# GOOD RUNS

def test_divider_and_seed(tmp_path, capsys):
    stale = tmp_path / "first" / "stale.txt"
    stale.parent.mkdir()
    stale.write_text("left over from an earlier run")
    runs = [
        Run("first", tmp_path / "first", DIVIDER, ("middle", "x"), seed=7),
        Run("again", tmp_path / "again", DIVIDER, ("middle", "x"), seed=7),
        Run("other", tmp_path / "other", DIVIDER, ("middle", "x"), seed=8),
    ]
    first, again, other = run_all(runs, jobs=2, label="test")

    assert first["middle"] == pytest.approx(1.5, rel=1e-9)
    assert first["x"] == again["x"]
    assert first["x"] != other["x"]
    assert not stale.exists()
    for name in ("first", "again", "other"):
        assert (tmp_path / name / ".spiceinit").is_file()

    progress = [re.fullmatch(r"test: (\w+) done \((\d)/3\)", line) for line in capsys.readouterr().err.splitlines()]
    assert all(progress)
    assert sorted(line[1] for line in progress) == ["again", "first", "other"]
    assert [line[2] for line in progress] == ["1", "2", "3"]


def test_duplicate_figure_with_equal_value_is_accepted():
    assert read_figures("x = 1.5\nx = 1.5e+00\n", ("x",)) == {"x": 1.5}


def test_cost_counts_every_run_and_the_ngspice_processor_time(tmp_path):
    runs = [Run(f"divider {index}", tmp_path / str(index), DIVIDER, ("middle",), seed=index) for index in range(3)]
    cost = Cost()
    run_all(runs, jobs=2, label="test", cost=cost)
    assert cost.runs == 3 and cost.cpu_s > 0
    figures, seconds = timed_run(Run("alone", tmp_path / "alone", DIVIDER, ("middle",)))
    assert figures["middle"] == pytest.approx(1.5, rel=1e-9)
    # ngspice loads the kit's compiled models at start-up, which takes processor time of its own
    assert 0 < seconds < 60
    before = cost.cpu_s
    cost.add(2, 1.5)
    assert cost.runs == 5 and cost.cpu_s == pytest.approx(before + 1.5)


# FAILED RUNS

def test_missing_figure(tmp_path):
    with pytest.raises(DacresError, match=r"absent not printed.*ngspice\.log") as error:
        run(Run("missing", tmp_path / "missing", DIVIDER, ("middle", "absent")))
    assert str(tmp_path / "missing") in str(error.value)


@pytest.mark.parametrize("value", ["abc", "nan"])
def test_garbled_value(tmp_path, value):
    with pytest.raises(DacresError, match="figure figure is not"):
        run(Run("garbled", tmp_path / "garbled", ECHO.format(value=value), ("figure",)))


def test_duplicate_figure_with_different_values():
    with pytest.raises(DacresError, match="printed twice"):
        read_figures("x = 1.5\nx = 1.6\n", ("x",))


@pytest.mark.parametrize("deck, message", [
    (UNKNOWN_MODEL, "exited with 1 and reported 'Error: unknown subckt"),
    (UNKNOWN_VECTOR, "reported 'Warning from checkvalid: vector nowhere is not available"),
])
def test_ngspice_error(tmp_path, deck, message):
    with pytest.raises(DacresError, match=message) as error:
        run(Run("unknown", tmp_path / "unknown", deck, ("figure",)))
    assert str(tmp_path / "unknown" / "ngspice.log") in str(error.value)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(DacresError, match="ngspice is not on PATH"):
        run(Run("nopath", tmp_path / "nopath", DIVIDER, ("middle",)))


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    with pytest.raises(DacresError, match=r"\.spiceinit is missing"):
        run(Run("nokit", tmp_path / "nokit", DIVIDER, ("middle",)))


def test_first_failure_raised_after_drain(tmp_path, capsys):
    runs = [
        Run("bad", tmp_path / "bad", UNKNOWN_MODEL, ("current",)),
        Run("good", tmp_path / "good", DIVIDER, ("middle",)),
    ]
    with pytest.raises(DacresError, match="run bad in"):
        run_all(runs, jobs=1, label="test")
    assert "middle = " in (tmp_path / "good" / "ngspice.log").read_text()
    progress = capsys.readouterr().err
    assert "test: bad failed" in progress and "test: good done" in progress


def test_shared_folder(tmp_path):
    runs = [Run(name, tmp_path / "shared", DIVIDER, ("middle",)) for name in ("one", "two")]
    with pytest.raises(DacresError, match="given to two runs"):
        run_all(runs, jobs=2)
