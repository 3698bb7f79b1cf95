import dataclasses

from .ratios import Least, Ratios, build_ratios, confidences, least_confidence
from .unit import Unit

# SEARCH

@dataclasses.dataclass(frozen=True)
class Design:
    k: int
    ratios: Ratios
    unit: Unit
    least: Least

    @property
    def devices(self):
        return sum(source.devices for source in self.ratios.sources)

    @property
    def gate_area_um2(self):
        return self.devices * self.unit.gate_area_um2

    def alpha0_lsb(self, levels):
        return self.ratios.alphas(levels)[0]


def shrink_steps(ratios, units, start, criterion):
    """Walk the unit cell down the lengths from units[start] while the least confidence over sources
    and corners stays at least lambda, giving each index and its least confidence."""
    for index in range(start, -1, -1):
        unit = units[index]
        if isinstance(unit, str):
            return
        least = least_confidence(confidences(ratios.sources, ratios.u_lsb, unit.sigma, criterion), criterion.first)
        if least.value < criterion.confidence:
            return
        yield index, least


def geometry(unit):
    return unit.u_lsb, unit.fingers, unit.l_um


def candidates(k, settings, criterion, units_by_trial):
    """Every design over unit currents, finger counts and lengths, least source gate area first, or
    the commonest reason none was found, with one example of it."""
    found = {}
    reasons = {}

    def note(kind, example):
        count, first = reasons.get(kind, (0, example))
        reasons[kind] = (count + 1, first)

    for (u_lsb, fingers), units in units_by_trial.items():
        for start, unit in enumerate(units):
            if isinstance(unit, str):
                note("unit cell not usable", unit)
                continue
            ratios = build_ratios(k, u_lsb, max(unit.sigma), criterion, settings)
            if isinstance(ratios, str):
                note("ratios not built", ratios)
                continue
            alpha0 = ratios.alphas(settings.levels)[0]
            if alpha0 > settings.alpha0_max_lsb:
                note(f"alpha_0 above {settings.alpha0_max_lsb:g} LSB", f"{alpha0:.3f} LSB at u = {u_lsb}")
                continue
            # every length down to the shrink's last one is a candidate, so that a design passed over
            # for its stacks leaves the next longer unit cell with the same ratios in the running
            for index, least in shrink_steps(ratios, units, start, criterion):
                found.setdefault((geometry(units[index]), ratios.sources), Design(k, ratios, units[index], least))
    if not found:
        if not reasons:
            return "no trial met lambda at any length"
        kind, (count, example) = max(reasons.items(), key=lambda item: item[1][0])
        return f"{kind} in {count} of {sum(count for count, _ in reasons.values())} trials, e.g. {example}"
    return sorted(found.values(), key=lambda design: design.gate_area_um2)


SCREEN_BATCH = 8               # candidates whose screens run together, over the cores


def search(k, settings, criterion, units_by_trial, screen=None, full=None, skip=None, prepare=None, lookahead=None):
    """The design of least source gate area whose linearity yield holds, or why there is none.

    Candidates are taken in order of area, and each meets the cheapest test first. Its yield is
    screened at one corner with few draws; one below the plan's floor is passed over. lookahead()
    is given the next SCREEN_BATCH candidates before a screen, so that their screens can run
    together. prepare() is then given the candidate, to simulate its stacks, and one for which
    skip() is true is passed over. The rest is judged with all draws at every corner of the
    linearity row (full), with its nominal ratios. Without a screen, the first candidate that is
    not skipped.

    The screen, the stacks and the full judgement each depend on the candidate alone, so the
    design found is the first in area order that passes all three, whatever their order."""
    found = candidates(k, settings, criterion, units_by_trial)
    if isinstance(found, str):
        return found
    best = None
    screened = judged = skipped = 0
    for position, design in enumerate(found):
        if screen is not None:
            if lookahead is not None:
                lookahead(found[position:position + SCREEN_BATCH])
            value = screen(design)
            screened += 1
            if value < settings.plan.screen_floor:
                if best is None or value > best[0]:
                    best = (value, design)
                continue
        if prepare is not None:
            prepare([design])
        if skip is not None and skip(design):
            skipped += 1
            continue
        if screen is None:
            return design
        judged += 1
        value = full(design)
        if value >= settings.plan.required:
            return design
        if best is None or value > best[0]:
            best = (value, design)
    if best is None:
        return (f"each of the {len(found)} designs that passed the screen holds a stack that missed the ratio "
                f"error budget, or was refused for its yield with simulated stacks or for its devices")
    value, design = best
    return (f"no design holds {settings.plan.required * 100:g}% linearity yield: {screened} screened, {skipped} "
            f"passed over for their stacks or refused, {judged} judged in full, best {value * 100:.2f}% "
            f"(u = {design.ratios.u_lsb}, {design.unit.w_um:g}/{design.unit.l_um:g} um, alpha_0 "
            f"{design.alpha0_lsb(settings.levels):.3f} LSB)")
