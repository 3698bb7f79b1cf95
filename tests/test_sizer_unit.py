import dataclasses
import math

import pytest

from dacres import DacresError
from dacres.gmid import Lookup
from dacres.sizer.settings import load_inputs
from dacres.sizer.unit import Unit, gm_id_at, unit_cell

from test_gmid import U_T
from sizer_helpers import inputs, table


# UNIT CELL

def test_gm_id_at_against_the_closed_form(table):
    # the synthetic table: ID/W = I_spec x^2 (1 + 0.05 VDS / L), I_spec = 2 n U_T^2 2e-4 / L (1 + 0.02 W),
    # gm/ID = (1 - exp(-x)) / (n U_T x); L = 1.4 um lies between grid lines
    lookup = Lookup(table, "tt", finger_w_um=5.0)
    n = 1.3
    for l_um in (1.0, 1.4):
        current, w_um, vds = 31.25e-6, 5.0, 1.0
        spec = 2 * n * U_T ** 2 * 2e-4 / l_um * (1 + 0.02 * 5.0)
        x = math.sqrt(current / w_um / spec / (1 + 0.05 * vds / l_um))
        expected = (1 - math.exp(-x)) / (n * U_T * x)
        assert gm_id_at(lookup, l_um, vds, current, w_um) == pytest.approx(expected, rel=5e-3)


def test_gm_id_at_a_width_out_of_reach_fails(table):
    lookup = Lookup(table, "tt", finger_w_um=5.0)
    with pytest.raises(DacresError, match="needs a width the table does not reach"):
        gm_id_at(lookup, 1.0, 1.0, 1e-2, 5.0)


def test_unit_cell_just_past_the_saturation_margin_is_refused(inputs):
    settings, limits, lookups, model = load_inputs(inputs)
    found = unit_cell(lookups, model, settings, 8, 1, 1.0)
    assert isinstance(found, Unit)
    worst = max(found.vdsat)
    for margin, usable in ((settings.source_vsd - worst - 1e-4, True), (settings.source_vsd - worst + 1e-4, False)):
        changed = dataclasses.replace(settings, saturation_margin=margin)
        result = unit_cell(lookups, model, changed, 8, 1, 1.0)
        assert isinstance(result, Unit) is usable
        if not usable:
            assert "VDSsat" in result
