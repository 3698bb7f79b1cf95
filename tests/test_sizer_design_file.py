import dataclasses
import json
import math

import pytest

from dacres import DacresError, devices
from dacres.plots import confidence_plot, devices_plot
from dacres.sizer.commands import Ledger
from dacres.sizer.design_file import design_record, load_design, write_design, yield_report, yield_rows
from dacres.sizer.ratios import Source

from test_devices import fake_sized
from sizer_helpers import _design, sized, table


@pytest.mark.parametrize("order", [1, -1])
def test_yield_report_names_the_greatest_difference_and_every_split_in_both_orders(order):
    screens = [("screen", 15, 0.9810, 0.9800, 0.98056), ("screen", 14, 0.95, 0.9502, 0.98056)][::order]
    ledger = Ledger(yields=[*screens, ("full judgement", 16, 0.9992, 0.9990, 0.99)])
    table = {row["judgement"]: row for row in yield_rows(ledger)}
    assert table["screen"]["designs"] == 2 and table["screen"]["greatest difference (points)"] == "0.10"
    assert table["screen"]["on either side of the bar"] == 1
    assert table["full judgement"]["greatest difference (points)"] == "0.02"
    assert table["full judgement"]["on either side of the bar"] == 0
    text = yield_report(ledger)
    assert "k = 15, screen: 98.10% without gaps, 98.00% of every draw, bar 98.06%" in text
    assert "k = 14" not in text and "k = 16" not in text


# DESIGN FILE

@pytest.fixture
def record(sized):
    settings, limits, results, criterion, *_ = sized
    return design_record(results[15], settings, limits, criterion, {}, fake_sized(results[15].design,
                                                                                          ["tt", "ss_hot"]))


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("unit"), "has no unit"),
    (lambda record: record.update(kit="nokit"), "kit 'nokit' is not"),
    (lambda record: record["sources"].pop(), "sources, not k = 15"),
    (lambda record: record["sources"][3].update(alpha_lsb=record["sources"][3]["alpha_lsb"] + 2), "add up to"),
    (lambda record: record["sources"][0].update(cells=2), "neither whole cells nor a stack"),
    (lambda record: record["sources"][0].pop("stack"), "a source is garbled"),
])
def test_garbled_design_file_fails(tmp_path, record, change, message):
    change(record)
    path = tmp_path / "dac10.json"
    path.write_text(json.dumps(record))
    with pytest.raises(DacresError, match=message):
        load_design(path)
    with pytest.raises(DacresError, match=message):
        write_design(record, tmp_path / "out" / "dac10.json")
    assert not (tmp_path / "out" / "dac10.json").exists()


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(DacresError, match="no such file \\(make size writes it\\)"):
        load_design(tmp_path / "dac10.json")
    (tmp_path / "dac10.json").write_text("[1, 2]")
    with pytest.raises(DacresError, match="the design file is not a table"):
        load_design(tmp_path / "dac10.json")


def test_devices_plot_of_no_predictions_fails(tmp_path, record):
    record = dict(record, predictions={})
    with pytest.raises(DacresError, match="holds no predictions"):
        devices_plot(record, 30.0, 0.9, 1.0, 2.0, tmp_path / "devices.png")


def test_confidence_plot_of_no_sources_fails(tmp_path, record):
    record["sources"] = []
    with pytest.raises(DacresError, match="holds no sources"):
        confidence_plot(record, 4.0, tmp_path / "plot.png")


def test_source_sigmas_weigh_the_stack_and_refuse_a_missing_factor():
    sources = (Source(stack=4), Source(cells=2))
    sized = dataclasses.replace(fake_sized(_design((0.02,)), ["tt"], s_ref=0.004, cell_sigma=0.025),
                                cascode_share=(0.015,))
    rows = devices.source_sigmas(sources, sized, ["tt"], (0.02,), [{4: 1.07}])
    # the stack: sqrt((1.07 * 2%)^2 + 1.5%^2) / 2 with the reference's 0.4%; the cells: 2.5% / sqrt(2)
    assert rows[0]["tt"] == pytest.approx(math.hypot(math.sqrt(0.0214 ** 2 + 0.015 ** 2) / 2, 0.004) * 100, rel=1e-5)
    assert rows[1]["tt"] == pytest.approx(math.hypot(0.025 / math.sqrt(2), 0.004) * 100, rel=1e-5)
    with pytest.raises(DacresError, match="stack of 4 has no weighted spread at tt"):
        devices.source_sigmas(sources, sized, ["tt"], (0.02,), [{}])
    with pytest.raises(DacresError, match="at each of 1 corners"):
        devices.source_sigmas(sources, sized, ["tt"], (0.02,), None)
