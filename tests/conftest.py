import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def edited_design(tmp_path):
    """A copy of the design file in tmp_path/design/, changed by a function of its record, with
    the sizer settings that it names beside it."""
    def edit(change):
        record = json.loads((ROOT / "design" / "dac10.json").read_text())
        change(record)
        path = tmp_path / "design" / "dac10.json"
        path.parent.mkdir(exist_ok=True)
        path.write_text(json.dumps(record))
        (tmp_path / "design" / "dac10.yaml").write_text((ROOT / "design" / "dac10.yaml").read_text())
        return path
    return edit


# WORKERS
# make test runs the tests in two processes, each every second test in the order of collection
# (--shard=0/2 and --shard=1/2), so that both cores of a 2-core machine are busy.
def pytest_addoption(parser):
    parser.addoption("--shard", default=None, metavar="I/N",
                     help="run only the tests whose place in the collection is I modulo N")


def shard_of(text):
    """(I, N) from the option's 'I/N', 0 <= I < N."""
    try:
        index, count = (int(part) for part in text.split("/"))
    except ValueError:
        raise pytest.UsageError(f"--shard={text}: give I/N, two whole numbers such as 0/2") from None
    if count < 1 or not 0 <= index < count:
        raise pytest.UsageError(f"--shard={text}: I must be at least 0 and below N, and N at least 1")
    return index, count


def pytest_configure(config):
    text = config.getoption("--shard")
    if text is not None:
        shard_of(text)                  # a garbled option stops the run before any test is collected


def pytest_collection_modifyitems(config, items):
    text = config.getoption("--shard")
    if text is None:
        return
    index, count = shard_of(text)
    kept = [item for place, item in enumerate(items) if place % count == index]
    config.hook.pytest_deselected(items=[item for place, item in enumerate(items) if place % count != index])
    items[:] = kept
