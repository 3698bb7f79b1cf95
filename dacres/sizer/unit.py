import dataclasses

import numpy
from scipy.optimize import brentq

from .. import DacresError
from ..mismatch import predict

GM_ID_SCAN = tuple(numpy.round(numpy.geomspace(1.0, 30.0, 40), 6))


# UNIT CELL

@dataclasses.dataclass(frozen=True)
class Unit:
    u_lsb: int
    current_a: float          # u LSB of the nominal full scale
    fingers: int
    finger_w_um: float
    l_um: float
    gm_id: tuple              # per corner, in the order of the limits file
    vdsat: tuple
    sigma: tuple              # sigma(I)/I of the source device, per corner

    @property
    def w_um(self):
        return self.fingers * self.finger_w_um

    @property
    def gate_area_um2(self):
        return self.w_um * self.l_um


def gm_id_at(lookup, l_um, vds, current, w_um):
    """gm/ID at which a device of total width w_um carries current, from the table."""
    points = []
    for gm_id in GM_ID_SCAN:
        try:
            points.append((gm_id, lookup.point(gm_id, l_um, vds, current).w_um))
        except DacresError:
            continue
    for (low, w_low), (high, w_high) in zip(points, points[1:]):
        if (w_low - w_um) * (w_high - w_um) <= 0:
            if w_low == w_um:
                return low
            return brentq(lambda gm_id: lookup.point(gm_id, l_um, vds, current).w_um - w_um, low, high, xtol=1e-9)
    widths = [width for _, width in points]
    reach = f"{min(widths):.3g} to {max(widths):.3g} um" if widths else "no width"
    raise DacresError(f"{current * 1e6:.4g} uA in L = {l_um:g} um at corner {lookup.corner} needs a width the table "
                      f"does not reach with W = {w_um:g} um (it gives {reach})")


def unit_cell(lookups, model, settings, u_lsb, fingers, l_um):
    """The unit cell's source device at every corner, or the reason it cannot be used."""
    current = settings.full_scale_ma * 1e-3 * u_lsb / settings.levels
    w_um = fingers * settings.search.finger_w_um
    gm_ids, vdsats, sigmas = [], [], []
    for lookup in lookups:
        try:
            gm_id = gm_id_at(lookup, l_um, settings.source_vsd, current, w_um)
            point = lookup.point(gm_id, l_um, settings.source_vsd, current)
        except DacresError as error:
            return str(error)
        if point.vdsat > settings.source_vsd - settings.saturation_margin:
            return (f"VDSsat {point.vdsat:.3f} V at corner {lookup.corner} leaves less than "
                    f"{settings.saturation_margin:g} V below VSD {settings.source_vsd:g} V")
        try:
            sigma = predict(model, l_um, gm_id, finger_w_um=settings.search.finger_w_um, fingers=fingers)
        except DacresError as error:
            return f"corner {lookup.corner}: {error}"
        gm_ids.append(gm_id)
        vdsats.append(point.vdsat)
        sigmas.append(sigma)
    return Unit(u_lsb, current, fingers, settings.search.finger_w_um, l_um, tuple(gm_ids), tuple(vdsats),
                tuple(sigmas))


def unit_trials(lookups, model, settings):
    lengths = settings.search.lengths()
    return {(u_lsb, fingers): [unit_cell(lookups, model, settings, u_lsb, fingers, l_um) for l_um in lengths]
            for u_lsb in settings.search.unit_lsb for fingers in settings.search.fingers}
