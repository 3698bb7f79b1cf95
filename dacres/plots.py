from pathlib import Path

import numpy

from . import DacresError


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _save(pyplot, figure, path):
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path, dpi=100)
    except OSError as error:
        raise DacresError(f"{path}: cannot write the plot ({error})") from None
    finally:
        pyplot.close(figure)
    return path


def _branch(curve):
    """From the greatest gm/ID on, the part of a VGS sweep that the lookup uses."""
    return slice(int(numpy.argmax(curve)), None)


def table_plots(table, folder, vds, corner="tt"):
    """gm/ID against ID/W, intrinsic gain and noise against gm/ID for every L, one figure per
    finger width at one corner, and one figure of every corner at three lengths."""
    pyplot = _pyplot()
    folder = Path(folder)
    ic = table.corner_index(corner)
    iv = int(numpy.argmin(numpy.abs(table.vds - vds)))
    iv_noise = int(numpy.argmin(numpy.abs(table.vds - table.noise_vds)))
    written = []

    # EVERY LENGTH, ONE FIGURE PER FINGER WIDTH
    for iw, width in enumerate(table.w_um):
        figure, axes = pyplot.subplots(1, 3, figsize=(16, 5.2))
        figure.subplots_adjust(left=0.05, right=0.99, bottom=0.1, top=0.86, wspace=0.22)
        colours = pyplot.cm.viridis(numpy.linspace(0, 0.92, len(table.l_um)))
        for il, (l_um, colour) in enumerate(zip(table.l_um, colours)):
            gm_id = table.values["gm_id"][ic, iw, il, 0, iv]
            branch = _branch(gm_id)
            id_w = table.values["id_w"][ic, iw, il, 0, iv]
            gain = gm_id / table.values["gds_id"][ic, iw, il, 0, iv]
            label = f"L = {l_um:g} um"
            axes[0].semilogx(id_w[branch] * 1e6, gm_id[branch], color=colour, label=label)
            axes[1].semilogy(gm_id[branch], gain[branch], color=colour, label=label)

            noise_gm_id = table.values["gm_id"][ic, iw, il, 0, iv_noise]
            noise_branch = _branch(noise_gm_id)
            current = table.values["id_w"][ic, iw, il, 0, iv_noise]
            thermal = table.noise["noise_thermal_w"][ic, iw, il] / current
            flicker = table.noise["noise_flicker_w"][ic, iw, il] / current
            axes[2].semilogy(noise_gm_id[noise_branch], thermal[noise_branch], color=colour)
            axes[2].semilogy(noise_gm_id[noise_branch], flicker[noise_branch], color=colour, linestyle="--")

        axes[0].set(xlabel="ID/W (uA/um)", ylabel="gm/ID (1/V)", title=f"gm/ID, VDS = {table.vds[iv]:g} V")
        axes[1].set(xlabel="gm/ID (1/V)", ylabel="gm/gds", title=f"intrinsic gain, VDS = {table.vds[iv]:g} V")
        axes[2].set(xlabel="gm/ID (1/V)", ylabel="drain noise density over ID (A/Hz)",
                    title=f"noise at {table.noise_frequency / 1e6:g} MHz, VDS = {table.noise_vds:g} V: "
                          "white solid, flicker dashed")
        for axis in axes:
            axis.grid(True, alpha=0.3)
        axes[0].legend(fontsize=7, ncol=2)
        figure.suptitle(f"{table.device}, one finger of W = {width:g} um, corner {corner} "
                        f"({table.temps[ic]:g} C), VSB = 0")
        written.append(_save(pyplot, figure, folder / f"gmid_{table.device}_w{width:g}.png"))

    # EVERY CORNER AT THREE LENGTHS, WIDEST FINGER
    iw = len(table.w_um) - 1
    lengths = sorted({0, int(numpy.argmin(numpy.abs(numpy.log(table.l_um)))), len(table.l_um) - 1})
    figure, axes = pyplot.subplots(1, 2, figsize=(12, 5.2))
    figure.subplots_adjust(left=0.07, right=0.99, bottom=0.1, top=0.86, wspace=0.22)
    styles = ("-", "--", ":")
    colours = pyplot.cm.tab10(numpy.arange(len(table.corners)))
    for index, (name, colour) in enumerate(zip(table.corners, colours)):
        for il, style in zip(lengths, styles):
            gm_id = table.values["gm_id"][index, iw, il, 0, iv]
            branch = _branch(gm_id)
            id_w = table.values["id_w"][index, iw, il, 0, iv]
            gain = gm_id / table.values["gds_id"][index, iw, il, 0, iv]
            label = f"{name}, L = {table.l_um[il]:g} um"
            axes[0].semilogx(id_w[branch] * 1e6, gm_id[branch], color=colour, linestyle=style, label=label)
            axes[1].semilogy(gm_id[branch], gain[branch], color=colour, linestyle=style)
    axes[0].set(xlabel="ID/W (uA/um)", ylabel="gm/ID (1/V)", title=f"gm/ID, VDS = {table.vds[iv]:g} V")
    axes[1].set(xlabel="gm/ID (1/V)", ylabel="gm/gds", title=f"intrinsic gain, VDS = {table.vds[iv]:g} V")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=6, ncol=2)
    figure.suptitle(f"{table.device}, one finger of W = {table.w_um[iw]:g} um, every corner, VSB = 0")
    written.append(_save(pyplot, figure, folder / f"gmid_{table.device}_corners.png"))
    return written


def between_plot(between, tables, limits, folder):
    """Error of the lookup against direct runs between L grid lines, against L: one row per device,
    one column per quantity, every corner and finger width, with the grid lines and the limits."""
    pyplot = _pyplot()
    grids = {table.device: table.l_um for table in tables}
    devices = [device for device in grids if any(probe.point.device == device for probe, _ in between)]
    if not devices:
        raise DacresError("between-grid plot: no points to draw")
    quantities = ("ID", "gm/ID", "gds")
    figure, axes = pyplot.subplots(len(devices), 3, figsize=(16, 4.2 * len(devices)), squeeze=False)
    figure.subplots_adjust(left=0.05, right=0.99, bottom=0.08, top=0.86, wspace=0.22, hspace=0.35)
    corners = sorted({probe.point.corner for probe, _ in between})
    colours = dict(zip(corners, pyplot.cm.tab10(numpy.arange(len(corners)))))
    for row, device in enumerate(devices):
        for column, (quantity, limit) in enumerate(zip(quantities, limits)):
            axis = axes[row, column]
            for length in grids[device]:
                axis.axvline(length, color="0.85", linewidth=0.6)
            for probe, rows in between:
                point = probe.point
                if point.device != device:
                    continue
                error = next(item.error for item in rows if item.quantity == quantity)
                axis.plot(point.l_um, error * 100, "o" if point.gm_id < 8 else "^", color=colours[point.corner],
                          markerfacecolor="none" if point.finger_w_um < 1 else colours[point.corner], markersize=4)
            for sign in (1, -1):
                axis.axhline(sign * limit * 100, color="r", linestyle="--", linewidth=0.8)
            axis.set_xscale("log")
            axis.set(xlabel="L (um)", ylabel=f"{quantity}: lookup / direct - 1 (%)", title=f"{device}, {quantity}")
            axis.grid(True, axis="y", alpha=0.3)
    handles = [pyplot.Line2D([], [], color=colours[name], marker="s", linestyle="", label=name) for name in corners]
    handles += [pyplot.Line2D([], [], color="k", marker=marker, linestyle="", markerfacecolor=face, label=label)
                for marker, face, label in (("o", "k", "gm/ID 5 /V"), ("^", "k", "gm/ID 12 /V"),
                                            ("o", "k", "filled: 5 um finger"), ("o", "none", "open: 0.5 um finger"))]
    figure.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, 0.955), ncol=len(handles), fontsize=8)
    figure.suptitle("Lookup between L grid lines (grey) against direct operating points, VDS = 1 V, VSB = 0, "
                    "limits dashed")
    return _save(pyplot, figure, Path(folder) / "gmid_between.png")


def mismatch_plot(fits, curves, extra, folder):
    """sigma(ID)/ID times sqrt(W L) against gm/ID: the Monte Carlo points of every geometry, the
    fit's prediction for each (lines, given in curves as gm/ID and sigma(ID)/ID per geometry), and
    the area law alone (dashed); one panel per device. extra holds the geometries left out of the
    fit, drawn as open markers."""
    pyplot = _pyplot()
    devices = list(fits)
    figure, axes = pyplot.subplots(2, len(devices), figsize=(7.5 * len(devices), 9.0), squeeze=False,
                                   gridspec_kw={"height_ratios": (2, 1)})
    figure.subplots_adjust(left=0.07, right=0.99, bottom=0.06, top=0.92, wspace=0.18, hspace=0.28)
    for column, device in enumerate(devices):
        axis = axes[0, column]
        weighted = fits[device][0]
        groups = {}
        for point in weighted.points:
            if not point.combination:
                groups.setdefault(point.geometry, []).append(point)
        for measured in extra.get(device, []):
            sigma = numpy.std(measured.x, axis=0, ddof=1)
            groups[measured.geometry] = [(float(g), float(s)) for g, s in zip(measured.gm_id, sigma)]
        colours = pyplot.cm.tab10(numpy.arange(len(groups)) % 10)
        for (geometry, items), colour in zip(groups.items(), colours):
            area = numpy.sqrt(geometry.m * geometry.w_um * geometry.l_um)
            left_out = geometry.role != "fit"
            pairs = [(item.gm_id, item.sigma) if not isinstance(item, tuple) else item for item in items]
            axis.plot([g for g, _ in pairs], [s * area * 100 for _, s in pairs], "o", color=colour,
                      markerfacecolor="none" if left_out else colour,
                      label=geometry.label + (" (left out)" if geometry.role == "held_out" else
                                              " (check)" if geometry.role == "check" else ""))
            if geometry not in curves[device]:
                raise DacresError(f"mismatch plot: no predicted curve for {device} {geometry.label}")
            span, sigma = curves[device][geometry]
            axis.plot(span, numpy.asarray(sigma) * area * 100, color=colour, linestyle=":" if left_out else "-",
                      linewidth=1)
        coefficients = weighted.coefficients
        span = next(iter(curves[device].values()))[0]
        law = numpy.sqrt(coefficients.a_beta ** 2 + (span * coefficients.a_vt) ** 2) * 100
        axis.plot(span, law, "k--", linewidth=1.2, label="area law alone")
        axis.set(xlabel="gm/ID (1/V)", ylabel="sigma(ID)/ID * sqrt(m W L)  (% um)",
                 title=f"{device}: A_VT {coefficients.a_vt * 1000:.3g} mV um, A_beta {coefficients.a_beta * 100:.3g} % um, "
                       f"s_W {coefficients.s_w * 1000:.3g} nm, s_L {coefficients.s_l * 1000:.3g} nm")
        axis.title.set_fontsize(9)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, ncol=2)

        # RESIDUALS OF BOTH FITS
        axis = axes[1, column]
        for result, marker, label in ((weighted, "o", "with the model's sensitivities"),
                                      (fits[device][1], "x", "plain area law (every k = 1)")):
            points = [point for point in result.points if not point.combination]
            axis.plot([point.gm_id for point in points], [result.residual(point) * 100 for point in points],
                      marker, markerfacecolor="none" if marker == "o" else None, label=label)
        axis.axhline(0, color="k", linewidth=0.8)
        axis.set(xlabel="gm/ID (1/V)", ylabel="fit / measured - 1 (%)", title="residuals at the fitted geometries")
        axis.title.set_fontsize(9)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("Mismatch of one device, kit Monte Carlo at tt: points measured, lines the fit (W/L in um)")
    return _save(pyplot, figure, Path(folder) / "mismatch.png")


def confidence_plot(record, confidence, path):
    """Each source's ratio, spread and confidence at every corner, from a design file's record, with
    lambda as a line."""
    pyplot = _pyplot()
    sources = record["sources"]
    if not sources:
        raise DacresError("confidence plot: the design holds no sources")
    corners = record["corners"]
    index = numpy.array([source["index"] for source in sources])
    figure, axes = pyplot.subplots(1, 2, figsize=(14, 5.0))
    figure.subplots_adjust(left=0.06, right=0.99, bottom=0.11, top=0.86, wspace=0.2)

    # RATIOS
    axis = axes[0]
    colours = ["tab:orange" if source["stack"] else "tab:blue" for source in sources]
    axis.bar(index, [source["alpha_lsb"] for source in sources], color=colours)
    axis.set_yscale("log")
    for source in sources:
        label = f"{source['cells']}" if source["cells"] else f"1/{source['stack']}"
        axis.annotate(label, (source["index"], source["alpha_lsb"]), ha="center", va="bottom", fontsize=7)
    axis.set(xlabel="source j", ylabel="alpha_j (LSB)", xticks=index,
             title="ratios: unit cells (blue) and stacks of source devices (orange, 1/n of a cell)")
    axis.title.set_fontsize(9)
    axis.grid(True, axis="y", alpha=0.3)

    # CONFIDENCE
    axis = axes[1]
    markers = "osD^v<>"
    for number, corner in enumerate(corners):
        bound = [source for source in sources if source["confidence"] is not None]
        axis.plot([source["index"] for source in bound], [source["confidence"][corner] for source in bound],
                  markers[number % len(markers)], markerfacecolor="none", label=corner)
    axis.axhline(confidence, color="r", linestyle="--", linewidth=1, label=f"lambda = {confidence:g}")
    axis.set_yscale("log")
    axis.set(xlabel="source j", ylabel="(E{r_j} - m_j) / sigma_rj", xticks=index,
             title="confidence of every bound source at every corner")
    axis.title.set_fontsize(9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    least = record["least_confidence"]
    figure.suptitle(f"k = {record['k']}, unit cell {record['unit']['w_um']:g}/{record['unit']['l_um']:g} um at "
                    f"{record['unit']['current_ua']:g} uA; least confidence {least['value']:.3f} "
                    f"(source {least['source']}, {least['corner']})")
    return _save(pyplot, figure, Path(path))


NOISE_PARTS = (("array", "source devices"), ("upper", "cascodes and switches"), ("reference", "reference times M"),
               ("filter", "filter resistor"), ("vc", "VC (bound)"))


def devices_plot(record, noise_limit, noise_share, rout_limit, rout_target, path):
    """Noise by part and Rout at every corner, from a design file's record, with the rows' limits and
    the sizer's targets as lines."""
    pyplot = _pyplot()
    predictions = record.get("predictions")
    if not predictions:
        raise DacresError("devices plot: the design holds no predictions")
    corners = list(predictions)
    index = numpy.arange(len(corners))
    figure, axes = pyplot.subplots(1, 2, figsize=(12, 4.6))
    figure.subplots_adjust(left=0.07, right=0.99, bottom=0.12, top=0.85, wspace=0.25)

    # NOISE: the parts add as powers, so the bars stack their squares
    axis = axes[0]
    bottom = numpy.zeros(len(corners))
    for key, label in NOISE_PARTS:
        power = numpy.array([predictions[corner]["noise_parts_pa"][key] ** 2 for corner in corners])
        axis.bar(index, power, bottom=bottom, label=label)
        bottom += power
    axis.axhline(noise_limit ** 2, color="r", linestyle="--", linewidth=1, label=f"noise row, {noise_limit:g} pA/rtHz")
    axis.axhline((noise_share * noise_limit) ** 2, color="tab:gray", linestyle=":", linewidth=1,
                 label=f"sizer's budget, {noise_share * noise_limit:g} pA/rtHz")
    axis.set(xticks=index, xticklabels=corners, ylabel="noise power at 1 MHz (pA^2/Hz)",
             title="output noise at full scale by part, as powers")
    axis.title.set_fontsize(9)
    axis.set_ylim(0, 1.5 * noise_limit ** 2)
    axis.legend(fontsize=7, loc="upper center", ncol=3)
    axis.grid(True, axis="y", alpha=0.3)

    # ROUT
    axis = axes[1]
    axis.bar(index, [predictions[corner]["rout_mohm"] for corner in corners], color="tab:blue")
    axis.axhline(rout_limit, color="r", linestyle="--", linewidth=1, label=f"rout row, {rout_limit:g} MOhm")
    axis.axhline(rout_target, color="tab:gray", linestyle=":", linewidth=1, label=f"sizer's least, {rout_target:g} MOhm")
    axis.set_yscale("log")
    axis.set(xticks=index, xticklabels=corners, ylabel="Rout at full scale (MOhm)",
             title=f"output resistance, switch body on {record['switch']['body']}")
    axis.title.set_fontsize(9)
    axis.legend(fontsize=7)
    axis.grid(True, axis="y", alpha=0.3)
    figure.suptitle(f"k = {record['k']}: cascode {record['cascode']['w_um']:g}/{record['cascode']['l_um']:g} um, "
                    f"{record['bias']['reference_cells']} reference cells, M = {record['bias']['mirror_ratio']:g}",
                    fontsize=10)
    return _save(pyplot, figure, Path(path))


def linearity_plot(yields, inl_max, dnl_max, title, path):
    """Histograms of the greatest |INL| and |DNL| over the draws without a gap, one outline per
    corner, with the limits as lines. yields maps a corner's name to its selfcal.Yield."""
    if not yields:
        raise DacresError("linearity plot: no corners to show")
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(1, 2, figsize=(12, 4.4))
    figure.subplots_adjust(left=0.07, right=0.99, bottom=0.12, top=0.85, wspace=0.2)
    for axis, key, limit, name in ((axes[0], "inl_lsb", inl_max, "INL"), (axes[1], "dnl_lsb", dnl_max, "DNL")):
        values = [getattr(found, key)[~found.gap] for found in yields.values()]
        top = max(limit * 1.6, max(float(value.max()) for value in values if value.size) if any(
            value.size for value in values) else limit)
        bins = numpy.linspace(0, top, 80)
        for corner, value in zip(yields, values):
            axis.hist(value, bins=bins, histtype="step", label=f"{corner} ({value.size} draws)")
        axis.axvline(limit, color="r", linestyle="--", linewidth=1, label=f"limit, {limit:g} LSB")
        axis.set(xlabel=f"greatest |{name}| of a draw (LSB)", ylabel="draws", yscale="log",
                 title=f"{name} after self-measurement and pre-correction")
        axis.title.set_fontsize(9)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(title, fontsize=10)
    return _save(pyplot, figure, Path(path))


def transfer_plot(codes, before, after, title, path):
    """One draw's transfer curve and INL: pre-corrected with the design's nominal ratios as weights
    (before) and with the measured weights (after). before and after are selfcal transfer curves
    of one draw in LSB."""
    from .linearity import end_point
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(2, 1, figsize=(11, 7), sharex=True)
    figure.subplots_adjust(left=0.08, right=0.98, bottom=0.08, top=0.92, hspace=0.1)
    for levels, label, colour in ((before, "nominal ratios as weights", "tab:orange"),
                                  (after, "measured weights", "tab:blue")):
        levels = numpy.asarray(levels, dtype=float)
        found = end_point(levels)
        axes[0].plot(codes, levels, color=colour, linewidth=1,
                     label=f"{label}: |INL| {found.inl_lsb:.2f}, |DNL| {found.dnl_lsb:.2f} LSB")
        axes[1].plot(codes, found.inl, color=colour, linewidth=0.8, label=label)
    axes[0].set(ylabel="OUTP current (LSB)", title=title)
    axes[0].title.set_fontsize(9)
    axes[0].legend(fontsize=8)
    axes[1].set(xlabel="code", ylabel="INL (LSB, end-point line)")
    axes[1].legend(fontsize=8)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    return _save(pyplot, figure, Path(path))


def mc_spread_plot(rows, path):
    """Measured against predicted spread of every source, one marker set per corner, and the ratio
    with the sigma rows' band. rows: (corner, source indexes, measured %, predicted %, runs)."""
    pyplot = _pyplot()
    figure, (spread, ratio) = pyplot.subplots(2, 1, figsize=(8, 7), sharex=True)
    for corner, indexes, measured, predicted, runs in rows:
        line, = spread.semilogy(indexes, measured, "o", label=f"{corner}, {runs} runs")
        spread.semilogy(indexes, predicted, "_", markersize=14, color=line.get_color())
        ratio.plot(indexes, numpy.asarray(measured) / numpy.asarray(predicted), "o", color=line.get_color())
    spread.set_ylabel("sigma(I)/I (%)")
    spread.set_title("mc bench: measured (dots) and predicted (bars) spread of every source")
    spread.legend()
    for bound in (0.75, 1.25):
        ratio.axhline(bound, color="grey", linestyle="--")
    ratio.axhline(1.0, color="grey", linewidth=0.5)
    ratio.set_xlabel("source")
    ratio.set_ylabel("measured / predicted")
    figure.tight_layout()
    return _save(pyplot, figure, Path(path))


def compliance_plot(curves, loss, path):
    """Full-scale current against V(OUTP) at every corner, relative to its value at V_OUT, with the
    compliance row's loss and each corner's vout_max and prediction. curves: (corner, V(OUTP),
    I/I(V_OUT), vout_max, predicted)."""
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(8, 5))
    for corner, vout, ratio, measured, predicted in curves:
        line, = axis.plot(vout, (numpy.asarray(ratio) - 1) * 100, label=corner)
        axis.plot([measured], [-loss * 100], "o", color=line.get_color())
        axis.plot([predicted], [-loss * 100], "x", markersize=9, color=line.get_color())
    axis.axhline(-loss * 100, color="grey", linestyle="--")
    axis.set_ylim(-5 * loss * 100, loss * 100)
    axis.set_xlabel("V(OUTP) (V)")
    axis.set_ylabel("I(OUTP) / I(V_OUT) - 1 (%)")
    axis.set_title("compliance bench: vout_max (dots) and the sizer's prediction (crosses)")
    axis.legend()
    figure.tight_layout()
    return _save(pyplot, figure, Path(path))


def gradients_plot(outcomes, eps_sys, path):
    """e_j of every source against j, one panel per gradient shape with every placement, and the
    systematic margin eps_sys as lines."""
    shapes = list(dict.fromkeys(outcome.shape for outcome in outcomes))
    if not shapes:
        raise DacresError("gradients plot: no outcomes to show")
    pyplot = _pyplot()
    columns = min(3, len(shapes))
    rows = -(-len(shapes) // columns)
    figure, axes = pyplot.subplots(rows, columns, figsize=(5.2 * columns, 3.8 * rows), squeeze=False, sharex=True)
    figure.subplots_adjust(left=0.06, right=0.99, bottom=0.08, top=0.9, wspace=0.22, hspace=0.22)
    markers = ("o", "s", "^", "v")
    for axis, shape in zip(axes.flat, shapes):
        chosen = [outcome for outcome in outcomes if outcome.shape is shape]
        for outcome, marker in zip(chosen, markers):
            label = f"{outcome.placement}, worst ratio {outcome.worst_ratio:.2f} (j = {outcome.worst})"
            axis.plot(range(len(outcome.errors)), numpy.asarray(outcome.errors) * 100, marker=marker, markersize=4,
                      linewidth=0.8, label=label)
        for sign in (1, -1):
            axis.axhline(sign * eps_sys * 100, color="grey", linestyle="--", linewidth=0.8,
                         label="eps_sys" if sign > 0 else None)
        axis.axhline(0, color="grey", linewidth=0.4)
        axis.set_title(f"{shape.name}: {shape.formula}", fontsize=8)
        axis.set_ylabel("e_j (%)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=6)
    for axis in axes[-1]:
        axis.set_xlabel("source j")
    for axis in list(axes.flat)[len(shapes):]:
        axis.set_visible(False)
    amplitude = outcomes[0].amplitude * 100
    figure.suptitle(f"error of every source against the full scale under gradients of G = {amplitude:g}%", fontsize=10)
    return _save(pyplot, figure, Path(path))


def placement_plot(placements, path):
    """Placements side by side as maps of the grid: one colour per source, stacks as wide boxes
    with their source number, dummies grey. placements: (name, Placement)."""
    if not placements:
        raise DacresError("placement plot: no placements to show")
    from matplotlib.patches import Rectangle
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(1, len(placements), figsize=(7.5 * len(placements), 7.5), squeeze=False)
    figure.subplots_adjust(left=0.06, right=0.99, bottom=0.07, top=0.95, wspace=0.15)
    sources = sorted({item.source for _, placement in placements for item in placement.items if item.kind != "dummy"})
    # Take tab20 dark hues first and leave out its greys, which belong to the dummies.
    palette = [pyplot.cm.tab20(index) for index in list(range(0, 20, 2)) + list(range(1, 20, 2))
               if index not in (14, 15)]
    colours = {source: palette[position % len(palette)] for position, source in enumerate(sources)}
    for axis, (name, placement) in zip(axes[0], placements):
        left, bottom = -placement.width / 2, -placement.height / 2
        for item in placement.items:
            x = left + item.column * placement.pitch_x
            y = bottom + item.row * placement.pitch_y
            width = item.slots * placement.pitch_x
            colour = "0.85" if item.kind == "dummy" else colours[item.source]
            axis.add_patch(Rectangle((x, y), width, placement.pitch_y, facecolor=colour, edgecolor="white",
                                     linewidth=0.6 if item.kind == "cell" else 1.5))
            if item.kind != "dummy":
                label = f"s{item.source}" if item.kind == "stack" else str(item.source)
                axis.text(x + width / 2, y + placement.pitch_y / 2, label, ha="center", va="center",
                          fontsize=8 if item.kind == "stack" else 5)
        axis.set_xlim(left, -left)
        axis.set_ylim(bottom, -bottom)
        axis.set_aspect("equal")
        axis.set_xlabel("x (um)")
        axis.set_ylabel("y (um)")
        axis.set_title(f"{name}: {placement.rows} x {placement.columns} slots with the dummy ring", fontsize=9)
    return _save(pyplot, figure, Path(path))
