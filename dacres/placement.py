import dataclasses
import math

from . import DacresError
from .core import load_core
from .devices import array_grid, layout_constants, strip_slots, strip_um

SMALL_CELLS = 4                     # a source of fewer unit cells sits near the centre
CELL_TRACKS = 7                     # metal3 drain tracks of a row for cell sources, as layout/dac10_csa.tcl draws them
STACK_MARGIN = 2                    # slots by which the block of stacks may be wider than the widest stack
KINDS = ("cell", "stack", "dummy")


@dataclasses.dataclass(frozen=True)
class Item:
    kind: str                       # cell, stack or dummy
    source: int | None
    row: int                        # 0 is the dummy row at the bottom
    column: int                     # first slot; 0 is the dummy column on the left
    slots: int
    devices: int = 1                # source devices of a stack


@dataclasses.dataclass(frozen=True)
class Placement:
    rows: int                       # with the dummy ring
    columns: int
    pitch_x: float                  # um
    pitch_y: float
    items: tuple

    @property
    def width(self):
        return self.columns * self.pitch_x

    @property
    def height(self):
        return self.rows * self.pitch_y

    def centre_of(self, item):
        """(x, y) in um of an item's centre, from the array's centre."""
        return ((item.column + item.slots / 2) * self.pitch_x - self.width / 2,
                (item.row + 0.5) * self.pitch_y - self.height / 2)

    def centroid(self, source):
        points = [self.centre_of(item) for item in self.items if item.source == source]
        if not points:
            raise DacresError(f"source {source} has no place in the array")
        return tuple(sum(values) / len(points) for values in zip(*points))

    def counts(self):
        """{source: unit cells} of the cell sources, {source: devices} of the stacks."""
        found = {}
        for item in self.items:
            if item.kind != "dummy":
                found[item.source] = found.get(item.source, 0) + (1 if item.kind == "cell" else item.devices)
        return found

    def row_sources(self, row):
        return sorted({item.source for item in self.items if item.row == row and item.kind != "dummy"})


# GEOMETRY

def pitches(core, constants=None):
    """(pitch_x, pitch_y, {stack source: slots}) of the array, from the layout's own sizes."""
    if core.source.fingers != 1 or core.cascode.fingers != 1:
        raise DacresError(f"{core.path}: the array layout draws one-finger source and cascode devices, "
                          f"not {core.source.fingers} and {core.cascode.fingers}")
    if abs(core.source.w_um - core.cascode.w_um) > 1e-9:
        raise DacresError(f"{core.path}: the source device ({core.source.w_um:g} um) and the cascode "
                          f"({core.cascode.w_um:g} um) must be equally wide to share a strip")
    constants = constants or layout_constants()
    finger = core.source.w_um
    pitch_x, pitch_y = strip_um(constants, finger, [core.source.l_um, core.cascode.l_um])
    slots = {}
    for source in core.sources:
        if source.kind == "stack":
            width, _ = strip_um(constants, finger, [core.source.l_um] * source.stack + [core.cascode.l_um])
            slots[source.index] = strip_slots(width, pitch_x)
    return pitch_x, pitch_y, slots


# PLACEMENT

def place(core, constants=None):
    """The common-centroid placement of the design's sources on a grid of unit-cell slots in rows,
    inside a ring of dummy cells. A unit cell fills one slot, and a stack fills as many as its
    strip needs.

    - The stacks form a block about the centre: they fill the rows nearest the centre row, largest
      first, at most STACK_MARGIN slots more than the widest stack in each row, each row's stacks
      centred. Of the margins from 0 to 14 slots, 2 gave the least worst ratio over the six shapes
      of the gradient study (note Gradients across the source array).
    - Every free slot and its mirror image through the array's centre form a pair. The small
      sources take the slots nearest the centre, and each large source takes its pairs spread
      over every distance from the centre, so that a linear gradient cancels within each pair and
      a quadratic one is averaged alike over every large source.
    - A source of odd count takes one slot nearest the centre whose mirror image is a stack, or
      else one slot of the pair nearest the centre, leaving the other free.
    - Spare slots become dummies in the pairs farthest from the centre.
    """
    pitch_x, pitch_y, stack_slots, cells, stacks, inner_rows, inner_columns = _frame(core, constants)
    rows, columns = inner_rows + 2, inner_columns + 2
    items = []

    # STACKS
    taken = set()
    order = sorted(stack_slots, key=lambda index: (-stack_slots[index], index))
    block = min(inner_columns, max(stack_slots.values(), default=0) + STACK_MARGIN)
    for row in _rows_from_centre(inner_rows):
        if not order:
            break
        chosen, used = [], 0
        for index in list(order):
            if used + stack_slots[index] <= block:
                chosen.append(index)
                used += stack_slots[index]
                order.remove(index)
        column = (inner_columns - used) // 2
        for index in sorted(chosen):
            items.append(Item("stack", index, row + 1, column + 1, stack_slots[index], stacks[index]))
            taken |= {(row, column + offset) for offset in range(stack_slots[index])}
            column += stack_slots[index]
    if order:
        raise DacresError(f"stacks of sources {', '.join(map(str, sorted(order)))} find no row in a grid of "
                          f"{inner_rows} x {inner_columns} slots")

    # PAIRS AND SINGLES
    def mirror(slot):
        return inner_rows - 1 - slot[0], inner_columns - 1 - slot[1]

    def radius(slot):
        return math.hypot((slot[1] + 0.5 - inner_columns / 2) * pitch_x, (slot[0] + 0.5 - inner_rows / 2) * pitch_y)

    def angle(slot):
        return math.atan2((slot[0] + 0.5 - inner_rows / 2) * pitch_y, (slot[1] + 0.5 - inner_columns / 2) * pitch_x)

    def order_key(group):
        return radius(group[0]), min(angle(slot) % math.pi for slot in group), group

    free = [(row, column) for row in range(inner_rows) for column in range(inner_columns) if (row, column) not in taken]
    pairs = sorted({tuple(sorted((slot, mirror(slot)))) for slot in free
                    if mirror(slot) != slot and mirror(slot) not in taken}, key=order_key)
    singles = sorted(((slot,) for slot in free if mirror(slot) == slot or mirror(slot) in taken), key=order_key)
    placed = {}

    def single():
        if not singles:
            if not pairs:
                raise DacresError("the grid has no slot left")
            first, second = pairs.pop(0)
            singles.append((second,))
            singles.sort(key=order_key)
            return first
        return singles.pop(0)[0]

    # SMALL SOURCES AND ODD COUNTS
    small = sorted(index for index, count in cells.items() if count < SMALL_CELLS)
    large = sorted(index for index, count in cells.items() if count >= SMALL_CELLS)
    for index in small:
        if cells[index] % 2:
            placed[single()] = index
        for _ in range(cells[index] // 2):
            for slot in pairs.pop(0):
                placed[slot] = index
    for index in large:
        if cells[index] % 2:
            placed[single()] = index

    # DUMMIES
    spare = 2 * len(pairs) + len(singles) - sum(2 * (cells[index] // 2) for index in large)
    if spare < 0:
        raise DacresError("the grid has too few slots for the unit cells")
    dummies = set()
    while spare:
        if not pairs:
            dummies.add(singles.pop()[0])
            spare -= 1
        elif spare % 2:
            outer, inner = sorted(pairs.pop(), key=radius, reverse=True)
            dummies.add(outer)
            singles.append((inner,))
            singles.sort(key=order_key)
            spare -= 1
        else:
            dummies |= set(pairs.pop())
            spare -= 2
    # Singles that are left pair up in order of distance for the large sources.
    pairs = sorted(pairs + [tuple(slot for (slot,) in singles[position:position + 2])
                            for position in range(0, len(singles), 2)], key=order_key)

    # LARGE SOURCES
    needs = {index: cells[index] // 2 for index in large}
    got = dict.fromkeys(large, 0)
    for step, pair in enumerate(pairs):
        index = max(large, key=lambda index: (needs[index] * (step + 1) / len(pairs) - got[index], needs[index], -index))
        got[index] += 1
        for slot in pair:
            placed[slot] = index

    for row, column in free:
        if (row, column) in placed:
            items.append(Item("cell", placed[row, column], row + 1, column + 1, 1))
        else:
            items.append(Item("dummy", None, row + 1, column + 1, 1))
    return _finish(items, rows, columns, pitch_x, pitch_y, cells, stacks)


def row_by_row(core, constants=None):
    """The plain placement on the same grid, for comparison: the stacks and then the unit cells in
    order of source, row by row from the bottom left."""
    pitch_x, pitch_y, stack_slots, cells, stacks, inner_rows, inner_columns = _frame(core, constants)
    items, row, column = [], 0, 0
    for source in core.sources:
        pieces = [stack_slots[source.index]] if source.kind == "stack" else [1] * source.cells
        for slots in pieces:
            if column + slots > inner_columns:
                items.extend(Item("dummy", None, row + 1, spare + 1, 1) for spare in range(column, inner_columns))
                row, column = row + 1, 0
            if row >= inner_rows:
                raise DacresError(f"the sources do not fit row by row in {inner_rows} x {inner_columns} slots")
            kind = "stack" if source.kind == "stack" else "cell"
            items.append(Item(kind, source.index, row + 1, column + 1, slots, stacks.get(source.index, 1)))
            column += slots
    for spare_row in range(row, inner_rows):
        items.extend(Item("dummy", None, spare_row + 1, spare + 1, 1)
                     for spare in range(column if spare_row == row else 0, inner_columns))
    return _finish(items, inner_rows + 2, inner_columns + 2, pitch_x, pitch_y, cells, stacks)


def _finish(items, rows, columns, pitch_x, pitch_y, cells, stacks):
    """The placement with its dummy ring, checked."""
    for row in range(rows):
        for column in range(columns):
            if row in (0, rows - 1) or column in (0, columns - 1):
                items.append(Item("dummy", None, row, column, 1))
    placement = Placement(rows, columns, pitch_x, pitch_y, tuple(sorted(items, key=lambda item: (item.row, item.column))))
    _check(placement, cells, stacks)
    return placement


def _frame(core, constants):
    """The pitches, the slots of every stack, the counts of cells and stack devices, and the grid
    inside the dummy ring."""
    pitch_x, pitch_y, stack_slots = pitches(core, constants)
    cells = {source.index: source.cells for source in core.sources if source.kind == "cells"}
    stacks = {source.index: source.stack for source in core.sources if source.kind == "stack"}
    inner_rows, inner_columns = array_grid(sum(cells.values()) + sum(stack_slots.values()),
                                           max(stack_slots.values(), default=1), pitch_x, pitch_y)
    return pitch_x, pitch_y, stack_slots, cells, stacks, inner_rows, inner_columns


def _rows_from_centre(rows):
    centre = (rows - 1) / 2
    return sorted(range(rows), key=lambda row: (abs(row - centre), row))


def _check(placement, cells, stacks):
    """Every slot holds exactly one item, and every source its count."""
    covered = {}
    for item in placement.items:
        if item.kind not in KINDS:
            raise DacresError(f"placement: unknown kind {item.kind!r}")
        for column in range(item.column, item.column + item.slots):
            if (item.row, column) in covered:
                raise DacresError(f"placement: slot ({item.row}, {column}) is taken twice")
            covered[item.row, column] = item
    if len(covered) != placement.rows * placement.columns or not all(
            0 <= row < placement.rows and 0 <= column < placement.columns for row, column in covered):
        raise DacresError("placement: the items do not tile the grid")
    wanted = {**cells, **stacks}
    if placement.counts() != wanted:
        raise DacresError(f"placement: the array holds {placement.counts()}, not {wanted}")
    for row in range(placement.rows):
        sources = {item.source for item in placement.items if item.row == row and item.kind == "cell"}
        if len(sources) > CELL_TRACKS:
            raise DacresError(f"placement: row {row} holds cells of {len(sources)} sources "
                              f"({', '.join(map(str, sorted(sources)))}), more than its {CELL_TRACKS} drain tracks")


def placement_of(design_path):
    return place(load_core(design_path))


# OUTPUT

def tcl(placement, core, design):
    """The placement as Tcl for layout/dac10_csa.tcl: one list per row from the bottom, each item
    {kind source slots devices} from the left, and the full-scale current of every source."""
    currents = " ".join(f"{source.index} {source.current_ua:.6g}" for source in core.sources)
    lines = [f"# Generated by dacres views from {design}; one list per row from the bottom, each item",
             "# {kind source slots devices} from the left, dummies with source -1; currents in uA.",
             f"set array_currents {{{currents}}}",
             f"set array_rows {placement.rows}",
             f"set array_columns {placement.columns}",
             f"set array_pitch_x {placement.pitch_x:.4f}",
             f"set array_pitch_y {placement.pitch_y:.4f}",
             "set array_placement {"]
    for row in range(placement.rows):
        entries = [f"{{{item.kind} {-1 if item.source is None else item.source} {item.slots} {item.devices}}}"
                   for item in placement.items if item.row == row]
        lines.append("    {" + " ".join(entries) + "}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def text_map(placement):
    """The grid as text from the top row down: the source of every slot, D for a dummy."""
    lines = []
    for row in reversed(range(placement.rows)):
        cells = []
        for item in (item for item in placement.items if item.row == row):
            label = "D" if item.kind == "dummy" else (f"s{item.source}" if item.kind == "stack" else str(item.source))
            cells.extend([f"{label:>3}"] + ["  -"] * (item.slots - 1))
        lines.append(" ".join(cells))
    return "\n".join(lines) + "\n"
