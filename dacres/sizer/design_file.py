import sys
from pathlib import Path

import numpy

from .. import DacresError, characterise, devices, read_json, write_json
from ..characterise import Column
from ..spice import KIT
from .behavioural import least_yield, splits
from .ratios import stack_factor
from .settings import DEVICE
from .stacks import Checked

SIGNIFICANT = 6                # digits kept in the design file


# DESIGN FILE

def _round(value):
    return float(f"{value:.{SIGNIFICANT}g}")


def design_record(checked, settings, limits, criterion, inputs, sized):
    design = checked.design
    ratios, unit = design.ratios, design.unit
    names = [corner.name for corner in limits.corners]
    levels = settings.levels
    # The unit cell carries u LSB of the set full scale, as the search sized it, so the sources add up
    # to a little less than the set full scale.
    lsb_ua = settings.full_scale_ma * 1e3 / levels
    sources = []
    predicted = devices.source_sigmas(ratios.sources, sized, names, unit.sigma, checked.factors)
    for index, (source, alpha) in enumerate(zip(ratios.sources, ratios.alphas(levels))):
        nominal = source.alpha(ratios.u_lsb) * lsb_ua
        errors = {name: by_stack[source.stack] for name, by_stack in zip(names, checked.errors)} if source.stack else {}
        bound = index >= criterion.first
        sources.append({
            "index": index,
            "kind": "stack" if source.stack else "cells",
            "cells": source.cells,
            "stack": source.stack,
            "alpha_lsb": _round(alpha),
            "current_ua": _round(nominal * (1 + errors.get("tt", 0.0))),
            "sigma_pct": {name: _round(source.spread(sigma) * stack_factor(source, by_stack) * 100)
                          for name, sigma, by_stack in zip(names, unit.sigma, checked.factors)},
            "spread_factor": {name: _round(stack_factor(source, by_stack)) for name, by_stack in zip(names, checked.factors)},
            "sigma_pred_pct": predicted[index],
            "ratio_error_pct": {name: _round(value * 100) for name, value in errors.items()},
            "delta_lsb": _round(checked.deltas[index] * levels / ratios.total_lsb),
            "confidence": ({name: _round(row[index - criterion.first]) for name, row in zip(names, checked.table)}
                           if bound else None),
        })
    return {
        "generated": "by dacres size (make size); do not edit, make design copies it here",
        "kit": KIT,
        "device": DEVICE,
        "inputs": inputs,
        "bits": settings.bits,
        "k": design.k,
        "full_scale_ma": _round(ratios.total_lsb * lsb_ua * 1e-3),
        "full_scale_setting_ma": settings.full_scale_ma,
        "criterion": settings.criterion,
        "confidence": settings.confidence,
        "redundancy_min_lsb": limits.redundancy_min_lsb,
        "eps_sys": settings.eps_sys,
        "subunit_error": settings.subunit_error,
        "corners": names,
        "unit": {
            "u_lsb": _round(ratios.u_lsb * levels / ratios.total_lsb),
            "current_ua": _round(ratios.u_lsb * lsb_ua),
            "w_um": _round(unit.w_um),
            "fingers": unit.fingers,
            "finger_w_um": unit.finger_w_um,
            "l_um": unit.l_um,
            "vsd_v": settings.source_vsd,
            "gm_id": {name: _round(value) for name, value in zip(names, unit.gm_id)},
            "vdsat_v": {name: _round(value) for name, value in zip(names, unit.vdsat)},
            "sigma_pct": {name: _round(value * 100) for name, value in zip(names, unit.sigma)},
        },
        **devices.record(sized, names),
        "sources": sources,
        "alpha0_lsb": _round(design.alpha0_lsb(levels)),
        "cells": sum(source.cells for source in ratios.sources),
        "stack_devices": sum(source.stack for source in ratios.sources),
        "gate_area_um2": _round(design.gate_area_um2),
        "least_confidence": {"value": _round(checked.least.value), "source": checked.least.source,
                             "corner": names[checked.least.corner]},
        "worst_stack_error_pct": _round(checked.worst_error * 100),
        "linearity": linearity_record(checked, settings, limits),
    }


def linearity_record(checked, settings, limits):
    if not checked.linearity:
        raise DacresError(f"k = {checked.design.k}: the design has no linearity yield to record")
    plan = settings.plan
    comparator = plan.comparator
    corners = {}
    for place, found in sorted(checked.linearity.items()):
        corners[limits.corners[place].name] = {
            "yield": _round(found.linearity_yield),
            "gap_rate": _round(found.gap_rate),
            "false_flag_rate": _round(found.false_flag_rate),
            "missed_flag_rate": _round(found.missed / found.gaps if found.gaps else 0.0),
            "inl_lsb_p99": _round(float(numpy.percentile(found.inl_lsb[~found.gap], 99))),
            "dnl_lsb_p99": _round(float(numpy.percentile(found.dnl_lsb[~found.gap], 99))),
        }
    return {
        "draws": plan.draws,
        "seed": plan.seed,
        "required_yield": plan.required,
        "search": settings.criterion,
        "comparator": {"noise_lsb": comparator.noise_lsb, "search_votes": comparator.search_votes,
                       "gap_votes": comparator.votes, "gap_needed": comparator.needed},
        "corners": corners,
    }


def write_design(record, path):
    """Write the design file, and put it in place only when it reads back whole."""
    write_json(record, path, load_design, "design file")


DESIGN_KEYS = ("kit", "device", "bits", "k", "full_scale_ma", "criterion", "confidence", "corners", "unit",
               "sources", "least_confidence")


def load_design(path):
    """Read a design file back and check that its sources add up."""
    path = Path(path)

    def fail(reason):
        raise DacresError(f"{path}: {reason}")

    record = read_json(path, "design file", "make size")
    missing = [key for key in DESIGN_KEYS if key not in record]
    if missing:
        fail(f"has no {', '.join(missing)}")
    if record["kit"] != KIT:
        fail(f"kit {record['kit']!r} is not {KIT}")
    sources = record["sources"]
    if not isinstance(sources, list) or len(sources) != record["k"]:
        fail(f"holds {len(sources) if isinstance(sources, list) else 'no list of'} sources, not k = {record['k']}")
    try:
        total = sum(float(source["alpha_lsb"]) for source in sources)
        for source in sources:
            if (source["cells"] > 0) == (source["stack"] > 0):
                fail(f"source {source['index']} is neither whole cells nor a stack")
    except (KeyError, TypeError, ValueError) as error:
        fail(f"a source is garbled ({error})")
    levels = 2 ** record["bits"]
    if abs(total - levels) > 1e-3 * levels:
        fail(f"the sources add up to {total:g} LSB, not {levels}")
    return record


# REPORT

def linearity_rows(checked, limits):
    rows = []
    for place, found in sorted(checked.linearity.items()):
        clean = ~found.gap
        inl, dnl = found.inl_lsb[clean], found.dnl_lsb[clean]
        rows.append({
            "corner": limits.corners[place].name,
            "draws": found.draws,
            "gap rate (%)": f"{found.gap_rate * 100:.2f}",
            "false flags (%)": f"{found.false_flag_rate * 100:.2f}",
            "gaps missed": f"{found.missed} of {found.gaps}",
            "INL median / 99% (LSB)": f"{numpy.median(inl):.3f} / {numpy.percentile(inl, 99):.3f}" if inl.size else "-",
            "DNL median / 99% (LSB)": f"{numpy.median(dnl):.3f} / {numpy.percentile(dnl, 99):.3f}" if dnl.size else "-",
            "linearity yield (%)": f"{found.linearity_yield * 100:.2f}",
        })
    return rows


def linearity_report(checked, settings, limits):
    comparator = settings.plan.comparator
    return (f"Linearity of the k = {checked.design.k} design after self-measurement ({settings.criterion} search) and "
            f"pre-correction, over draws without a gap; comparator noise {comparator.noise_lsb:g} LSB rms, "
            f"{comparator.search_votes} votes per search decision, gap flagged by {comparator.needed} of "
            f"{comparator.votes} votes, seed {settings.plan.seed}\n"
            + text_table(linearity_rows(checked, limits)))


def design_rows(record):
    typical = "tt" if "tt" in record["corners"] else record["corners"][0]
    rows = []
    for source in record["sources"]:
        confidence = source["confidence"]
        least = min(confidence.values()) if confidence else None
        rows.append({
            "j": source["index"],
            "made of": (f"{source['cells']} cell{'s' if source['cells'] > 1 else ''}" if source["cells"]
                        else f"stack of {source['stack']}"),
            "alpha_j (LSB)": f"{source['alpha_lsb']:.4f}",
            "I_j (uA)": f"{source['current_ua']:.4f}",
            f"sigma(I)/I {typical} (%)": f"{source['sigma_pct'][typical]:.3f}",
            f"with s_ref {typical} (%)": f"{source['sigma_pred_pct'][typical]:.3f}",
            "worst sigma(I)/I (%)": f"{max(source['sigma_pct'].values()):.3f}",
            "delta_j (LSB)": f"{source['delta_lsb']:.4f}",
            "least confidence": "-" if least is None else f"{least:.2f}",
            "at corner": "-" if least is None else min(confidence, key=confidence.get),
        })
    return rows


def text_table(rows):
    return characterise.text_table(tuple(Column(key, key) for key in rows[0]), rows)


def rst_table(rows, caption):
    return characterise.rst_table(tuple(Column(key, key) for key in rows[0]), rows, caption)


def k_row(k, result, settings, limits, chosen=None):
    if isinstance(result, str):
        return {"k": k, "u (LSB)": "-", "W/L (um)": "-", "alpha_0 (LSB)": "-", "stacks": "-", "cells": "-",
                "devices": "-", "gate area (um2)": "-", "least confidence": "-", "linearity yield": "-",
                "result": f"no design: {result}"}
    design = result.design if isinstance(result, Checked) else result
    least = result.least
    unit = design.unit
    stacks = [source.stack for source in design.ratios.sources if source.stack]
    return {
        "k": k,
        "u (LSB)": design.ratios.u_lsb,
        "W/L (um)": f"{unit.w_um:g}/{unit.l_um:g}",
        "alpha_0 (LSB)": f"{design.alpha0_lsb(settings.levels):.4f}",
        "stacks": "-".join(str(count) for count in stacks) or "none",
        "cells": sum(source.cells for source in design.ratios.sources),
        "devices": design.devices,
        "gate area (um2)": f"{design.gate_area_um2:.1f}",
        "least confidence": f"{least.value:.3f} (j = {least.source}, {limits.corners[least.corner].name})",
        "linearity yield": (f"{least_yield(result.linearity)[0] * 100:.2f}% "
                            f"({limits.corners[least_yield(result.linearity)[1]].name})"
                            if isinstance(result, Checked) and result.linearity else "-"),
        "result": "design" if k == chosen else "",
    }


def write_report(out, lines, tables):
    try:
        out.mkdir(parents=True, exist_ok=True)
        for name, text in tables.items():
            (out / name).write_text(text)
        (out / "report.txt").write_text("".join(lines))
    except OSError as error:
        raise DacresError(f"{out}: cannot write the report ({error})") from None
    sys.stdout.write("".join(lines))


def cost_rows(costs):
    rows = [{"stage": stage, "runs": cost.runs, "CPU (s)": f"{cost.cpu_s:.1f}"} for stage, cost in costs.items()]
    rows.append({"stage": "total", "runs": sum(cost.runs for cost in costs.values()),
                 "CPU (s)": f"{sum(cost.cpu_s for cost in costs.values()):.1f}"})
    return rows


def yield_rows(ledger):
    """Per kind of judgement: how many, the greatest difference between the two yields, and how many
    fell on either side of their bar."""
    rows = {}
    for judgement in ledger.yields:
        what, _, clean, every, _ = judgement
        row = rows.setdefault(what, {"judgement": what, "designs": 0, "greatest difference (points)": 0.0,
                                     "on either side of the bar": 0})
        row["designs"] += 1
        row["greatest difference (points)"] = max(row["greatest difference (points)"], abs(clean - every) * 100)
        row["on either side of the bar"] += splits(judgement)
    return [dict(row, **{"greatest difference (points)": f"{row['greatest difference (points)']:.2f}"})
            for row in rows.values()]


def yield_report(ledger):
    """Both linearity yields of every design the search judged, and those on either side of their bar."""
    lines = ["Linearity yield over the draws without a gap, which the sizer holds, against the share of every draw, "
             "which the linearity row counts\n"]
    rows = yield_rows(ledger)
    lines.append(text_table(rows) if rows else "no design was judged\n")
    for what, k, clean, every, bar in ledger.split():
        lines.append(f"  k = {k}, {what}: {clean * 100:.2f}% without gaps, {every * 100:.2f}% of every draw, "
                     f"bar {bar * 100:.2f}%\n")
    return "".join(lines)
