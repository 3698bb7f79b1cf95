import json
from pathlib import Path

import pytest

from dacres import DacresError
from dacres.core import load_core
from dacres.placement import (CELL_TRACKS, SMALL_CELLS, Item, Placement, _check, pitches, place, placement_of,
                              row_by_row, tcl, text_map)

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "dac10.json"


@pytest.fixture(scope="module")
def core():
    return load_core(DESIGN)


@pytest.fixture(scope="module")
def placement(core):
    return place(core)


def wanted(core):
    return {source.index: source.cells or source.stack for source in core.sources}


# COUNTS AND TILING

def test_every_source_gets_its_count(core, placement):
    assert placement.counts() == wanted(core)
    cells = [item for item in placement.items if item.kind == "cell"]
    assert len(cells) == sum(source.cells for source in core.sources)
    stacks = {item.source: item for item in placement.items if item.kind == "stack"}
    for source in core.sources:
        if source.kind == "stack":
            assert stacks[source.index].devices == source.stack


def test_items_tile_the_grid_inside_a_ring_of_dummies(placement):
    covered = {}
    for item in placement.items:
        for column in range(item.column, item.column + item.slots):
            assert (item.row, column) not in covered
            covered[item.row, column] = item.kind
    assert len(covered) == placement.rows * placement.columns
    for (row, column), kind in covered.items():
        if row in (0, placement.rows - 1) or column in (0, placement.columns - 1):
            assert kind == "dummy"


def test_stacks_fill_whole_slots(core):
    pitch_x, pitch_y, slots = pitches(core)
    assert (round(pitch_x, 6), round(pitch_y, 6)) == (3.735, 6.24)
    # a stack of n is 3.735 + 0.905 (n - 1) um wide: 27 devices need 27.265 um, 8 slots
    assert slots == {0: 8, 1: 8, 2: 5, 3: 3, 4: 2, 5: 2, 6: 2}


# COMMON CENTROID

def test_large_sources_centred_within_half_a_pitch(core, placement):
    large = [source.index for source in core.sources if source.kind == "cells" and source.cells >= SMALL_CELLS]
    assert large == [10, 11, 12, 13, 14, 15]
    for index in large:
        x, y = placement.centroid(index)
        assert abs(x) <= placement.pitch_x / 2 and abs(y) <= placement.pitch_y / 2, (index, x, y)


def test_small_sources_and_stacks_sit_near_the_centre(core, placement):
    for item in placement.items:
        x, y = placement.centre_of(item)
        if item.kind == "cell" and core.sources[item.source].cells < SMALL_CELLS:
            assert (x * x + y * y) ** 0.5 <= 2.5 * placement.pitch_y, item
        if item.kind == "stack":
            assert abs(y) <= 1.5 * placement.pitch_y, item


def test_row_by_row_is_far_from_centred(core):
    plain = row_by_row(core)
    assert plain.counts() == wanted(core)
    assert abs(plain.centroid(14)[1]) > plain.pitch_y


@pytest.mark.parametrize("first, second", [(93, 66), (66, 93)])
def test_two_large_sources_in_both_orders(edited_design, first, second):
    def swap(record):
        record["sources"][14]["cells"] = first
        record["sources"][15]["cells"] = second
    placement = placement_of(edited_design(swap))
    assert placement.counts()[14] == first and placement.counts()[15] == second
    for index in (14, 15):
        x, y = placement.centroid(index)
        assert abs(x) <= placement.pitch_x / 2 and abs(y) <= placement.pitch_y / 2


# REFUSALS

@pytest.mark.parametrize("change, message", [
    (lambda record: record["sources"][9].update(cells=-3), r"sources\[9\].cells must be a whole number"),
    (lambda record: record["sources"][12].pop("cells"), r"sources\[12\].cells must be a whole number"),
    (lambda record: record["sources"][2].update(stack="15"), r"sources\[2\].stack must be a whole number"),
    (lambda record: record["unit"].update(fingers=3, w_um=15.0), "one-finger source and cascode"),
])
def test_placement_refuses_a_bad_design(edited_design, change, message):
    with pytest.raises(DacresError, match=message):
        placement_of(edited_design(change))


def test_check_refuses_a_missing_cell(core, placement):
    items = list(placement.items)
    index = next(position for position, item in enumerate(items) if item.source == 13)
    items[index] = Item("dummy", None, items[index].row, items[index].column, 1)
    broken = Placement(placement.rows, placement.columns, placement.pitch_x, placement.pitch_y, tuple(items))
    cells = {source.index: source.cells for source in core.sources if source.kind == "cells"}
    stacks = {source.index: source.stack for source in core.sources if source.kind == "stack"}
    with pytest.raises(DacresError, match="the array holds"):
        _check(broken, cells, stacks)


def test_check_refuses_a_slot_taken_twice(core, placement):
    items = list(placement.items)
    first = next(item for item in items if item.kind == "cell")
    items.append(Item("cell", first.source, first.row, first.column, 1))
    broken = Placement(placement.rows, placement.columns, placement.pitch_x, placement.pitch_y, tuple(items))
    with pytest.raises(DacresError, match="taken twice"):
        _check(broken, {}, {})


def tracks_case(sources):
    """One row of cells of the given sources between dummies, with the ring."""
    columns = len(sources) + 2
    items = [Item("dummy", None, row, column, 1) for row in (0, 2) for column in range(columns)]
    items += [Item("dummy", None, 1, 0, 1), Item("dummy", None, 1, columns - 1, 1)]
    items += [Item("cell", source, 1, column + 1, 1) for column, source in enumerate(sources)]
    return Placement(3, columns, 3.735, 6.24, tuple(items)), {source: sources.count(source) for source in set(sources)}


def test_a_row_holds_at_most_its_tracks():
    placement, cells = tracks_case(list(range(CELL_TRACKS)) * 2)
    _check(placement, cells, {})
    placement, cells = tracks_case(list(range(CELL_TRACKS + 1)))
    with pytest.raises(DacresError, match=f"8 sources .* more than its {CELL_TRACKS} drain tracks"):
        _check(placement, cells, {})


def test_committed_rows_fit_their_tracks(placement):
    for row in range(placement.rows):
        assert len({item.source for item in placement.items if item.row == row and item.kind == "cell"}) <= CELL_TRACKS


# OUTPUT

def test_tcl_lists_every_row_and_slot(core, placement):
    text = tcl(placement, core, "design/dac10.json")
    assert f"set array_rows {placement.rows}\n" in text and f"set array_columns {placement.columns}\n" in text
    rows = text.split("set array_placement {\n")[1].rstrip("}\n").splitlines()
    assert len(rows) == placement.rows
    for line in rows:
        items = line.strip()[1:-1].split("} {")
        assert sum(int(item.strip("{}").split()[2]) for item in items) == placement.columns
    assert "set array_currents {0 0.145073 1 0.135074 " in text
    assert "{stack 0 8 27}" in text


def test_text_map_marks_dummies_and_stacks(placement):
    lines = text_map(placement).splitlines()
    assert len(lines) == placement.rows
    assert set(lines[0].split()) == {"D"}
    assert any("s0" in line for line in lines)
