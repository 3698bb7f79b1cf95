import argparse
import dataclasses
from pathlib import Path

import numpy
import pytest
import yaml

from dacres import selfcal
from dacres.gmid import save_table
from dacres.sizer.commands import Ledger, size
from dacres.sizer.ratios import Criterion, Ratios, Source
from dacres.sizer.search import Design
from dacres.sizer.settings import load_inputs
from dacres.sizer.unit import Unit

from test_gmid import synthetic_table
from test_mismatch import design_file


ROOT = Path(__file__).parent.parent


CASES = Path(__file__).parent / "cases"


FIXTURES = Path(__file__).parent / "fixtures"


SETTINGS = CASES / "sizer.yaml"


LIMITS = CASES / "sizer.limits.toml"


BINDING = Criterion(confidence=4.0, allowance=0.0, eps_sys=0.005, subunit_error=0.01, first=1)


def settings_file(tmp_path, change):
    data = yaml.safe_load(SETTINGS.read_text())
    change(data)
    path = tmp_path / "settings.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def unit(sigma, l_um=1.0, u_lsb=8, fingers=1):
    sigmas = tuple(sigma) if isinstance(sigma, (tuple, list)) else (sigma,)
    return Unit(u_lsb, 1e-3 * u_lsb / 1024, fingers, 5.0, l_um, (6.0,) * len(sigmas), (0.2,) * len(sigmas), sigmas)


def _put(*path_and_value):
    *path, value = path_and_value

    def change(data):
        target = data
        for key in path[:-1]:
            target = target[key]
        target[path[-1]] = value
    return change


# TABLE AND FIT

@pytest.fixture(scope="module")
def table():
    return synthetic_table(corners=("tt", "ss_hot"), temps=(27.0, 125.0))


def input_files(folder, table):
    (folder / "tables").mkdir()
    save_table(table, folder / "tables" / "sg13_hv_pmos.npz")
    fit = design_file(folder)
    return argparse.Namespace(settings=str(SETTINGS), limits=str(LIMITS), tables=str(folder / "tables"),
                              mismatch=str(fit), out=str(folder / "design"), plots=str(folder / "plots"), jobs=2)


@pytest.fixture
def inputs(tmp_path, table):
    return input_files(tmp_path, table)


@pytest.fixture(scope="module")
def sized(tmp_path_factory, table):
    """One sizing from the synthetic table and fit, with every stack 0.2% off."""
    settings, limits, lookups, model = load_inputs(input_files(tmp_path_factory.mktemp("sized"), table))
    simulate, calls = fake_stacks()
    ledger = Ledger()
    results, criterion = size(settings, limits, lookups, model, simulate, fake_weights()[0], progress=lambda line: None,
                                    ledger=ledger)
    return settings, limits, results, criterion, calls, ledger


def _design(sigma, k=6):
    # 1.0, 0.889, 1.6, 2.667, 4 and 8 LSB: each at most the sum of those before it
    sources = (Source(stack=8), Source(stack=9), Source(stack=5), Source(stack=3), Source(stack=2), Source(cells=1))
    ratios = Ratios(sources[:k], 8, sum(source.alpha(8) for source in sources[:k]))
    return Design(k, ratios, unit(sigma), None)


# SIZING FROM TABLES

def fake_stacks(error=0.002):
    calls = []

    def simulate(designs, places):
        calls.append(([design.unit for design in designs], tuple(places)))
        return [[{source.stack: error for source in design.ratios.sources if source.stack}] * len(places)
                for design in designs]
    return simulate, calls


def fake_weights(factor=1.05):
    """The sizer's weigher: every stack's factor, in the shape of fake_stacks' errors."""
    return fake_stacks(factor)


def alike(errors, factor=1.0):
    """Factors of every stack of errors at each corner."""
    return [{count: factor for count in by_stack} for by_stack in errors]


def at_required(settings, required=0.99):
    return dataclasses.replace(settings, plan=dataclasses.replace(settings.plan, required=required))


def fake_yield(value, draws=10000):
    passed = round(value * draws)
    return selfcal.Yield(draws=draws, gaps=0, passed=passed, false_flags=0, missed=0, inl_lsb=numpy.zeros(draws),
                         dnl_lsb=numpy.zeros(draws), gap=numpy.zeros(draws, dtype=bool))
