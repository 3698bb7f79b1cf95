import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VENV_STEP = "python3 -m venv .venv"


@pytest.fixture
def clone(tmp_path):
    folder = tmp_path / "dacres"
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", "*.egg-info"))
    return folder


def make(folder, *args, **extra_env):
    # A parent make passes its flags and command-line variables down through MAKEFLAGS.
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "PYTHON")}
    env.update(extra_env)
    return subprocess.run(["make", *args], cwd=folder, env=env, capture_output=True, text=True, timeout=120)


def plan(folder, *args, **extra_env):
    result = make(folder, "-n", *args, **extra_env)
    assert result.returncode == 0, result.stderr
    return result.stdout


def workers_of(steps):
    """The Python of each pytest worker in a plan of make test, by worker."""
    found = re.findall(r"(\S+) -m pytest -q -rx [^\n]*?--shard=(\d)/2", steps)
    return {int(worker): python for python, worker in found}


# FRESH CLONE

def test_make_test_sets_up_the_venv_first(clone):
    steps = plan(clone, "test")
    assert VENV_STEP in steps
    assert steps.index(VENV_STEP) < steps.index(".venv/bin/python -m pip install") \
        < steps.index("touch .venv/dacres.stamp") < steps.index(".venv/bin/python -m pytest")
    assert workers_of(steps) == {0: ".venv/bin/python", 1: ".venv/bin/python"}


def test_make_sets_up_the_venv_before_the_views(clone):
    steps = plan(clone)
    assert VENV_STEP in steps
    assert steps.index(VENV_STEP) < steps.index(".venv/bin/python -m dacres views")
    assert ".venv/bin/python -m dacres char" in steps


def test_python_on_the_command_line_wins(clone):
    steps = plan(clone, "test", "PYTHON=/usr/bin/python3")
    assert "venv" not in steps
    assert workers_of(steps) == {0: "/usr/bin/python3", 1: "/usr/bin/python3"}


def test_python_from_the_environment_does_not_skip_the_venv(clone):
    steps = plan(clone, "test", PYTHON="/usr/bin/python3")
    assert VENV_STEP in steps and ".venv/bin/python -m pytest" in steps


# STAMP

def set_times(clone, stamp_seconds, pyproject_seconds):
    stamp = clone / ".venv/dacres.stamp"
    stamp.parent.mkdir()
    stamp.touch()
    os.utime(stamp, (stamp_seconds, stamp_seconds))
    os.utime(clone / "pyproject.toml", (pyproject_seconds, pyproject_seconds))


def test_installed_venv_is_kept(clone):
    set_times(clone, 1_800_000_001, 1_800_000_000)
    steps = plan(clone, "test")
    assert VENV_STEP not in steps and "pip install" not in steps
    assert workers_of(steps) == {0: ".venv/bin/python", 1: ".venv/bin/python"}


def test_venv_is_installed_again_after_pyproject_changes(clone):
    set_times(clone, 1_800_000_000, 1_800_000_001)
    assert VENV_STEP in plan(clone, "test")


# A PYTHON THAT CANNOT SERVE

def test_python_without_venv_stops_with_the_package_name(clone):
    shadow = clone / "shadow"
    shadow.mkdir()
    (shadow / "venv.py").write_text('raise ModuleNotFoundError("No module named \'venv\'", name="venv")\n')
    result = make(clone, "test", PYTHONPATH=str(shadow))
    assert result.returncode != 0
    assert "has no working venv module; install the package python3-venv" in result.stderr
    assert "Traceback" not in result.stdout + result.stderr
    assert not (clone / ".venv").exists()


@pytest.mark.parametrize("python, message", [
    ("/nonexistent/python3", "/nonexistent/python3 is not found"),
    ("false", "false is not Python 3.11 or newer"),
])
def test_base_python_that_cannot_serve(clone, python, message):
    result = make(clone, "test", f"BASE_PYTHON={python}")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (clone / ".venv").exists()


# TWO WORKERS

def two_tests(clone, first, second):
    """The clone's tests replaced by two, which pass or fail as given; the first goes to the first
    worker and the second to the second."""
    for path in (clone / "tests").glob("test_*.py"):
        path.unlink()
    (clone / "tests" / "test_pair.py").write_text(
        f"def test_first():\n    assert {first}\n\n\ndef test_second():\n    assert {second}\n")


def test_make_test_passes_with_both_workers_passing(clone):
    two_tests(clone, True, True)
    result = make(clone, "test", f"PYTHON={sys.executable}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("1 passed, 1 deselected") == 2
    assert "--- second worker" in result.stdout


@pytest.mark.parametrize("first, second", [(False, True), (True, False)])
def test_make_test_fails_when_either_worker_fails(clone, first, second):
    two_tests(clone, first, second)
    result = make(clone, "test", f"PYTHON={sys.executable}")
    assert result.returncode != 0
    assert result.stdout.count("1 failed, 1 deselected") == 1
    assert result.stdout.count("1 passed, 1 deselected") == 1
    assert "--- second worker" in result.stdout
