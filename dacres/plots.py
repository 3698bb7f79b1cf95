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
