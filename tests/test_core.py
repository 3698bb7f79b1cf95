from pathlib import Path

import pytest

from dacres import DacresError
from dacres.core import load_core
from dacres.design import Device

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "dac10.json"


def test_design_file_loads():
    core = load_core(DESIGN)
    assert core.k == 16 and core.bits == 10 and core.v_out == 1.0
    assert core.source == Device(5.0, 0.525, 1) and core.cascode == Device(5.0, 0.4, 1)
    assert core.switch == Device(5.0, 0.4, 1) and core.switch_body == "vdd"
    assert core.shift == Device(3090.0, 0.4, 618) and core.reference_cells == 92
    assert [source.kind for source in core.sources[:7]] == ["stack"] * 7
    assert sum(source.cells for source in core.sources) == 254
    assert sum(source.switch_pairs for source in core.sources) == 32


def test_predicted_currents_add_up_to_the_predicted_full_scale():
    core = load_core(DESIGN)
    for corner in core.corners:
        total = sum(source.predicted_ua(core, corner) for source in core.sources)
        assert total == pytest.approx(core.prediction(corner)["full_scale_ma"] * 1e3, rel=1e-12)


def test_predicted_current_of_a_stack_against_a_hand_calculation():
    # Source 0 is a stack of 27; at tt its current is the unit's over 27, with its ratio
    # error and the tt scale of the whole array.
    core = load_core(DESIGN)
    source = core.sources[0]
    assert source.stack == 27
    expected = 3.90625 / 27 * (1 + source.ratio_error_pct["tt"] / 100) * core.scale("tt")
    assert source.predicted_ua(core, "tt") == pytest.approx(expected, rel=1e-12)
    assert source.predicted_ua(core, "tt") == pytest.approx(0.1447, rel=0.01)


def test_cells_of_the_design():
    cells = load_core(DESIGN).cells()
    assert cells.unit_current_ua == 3.90625
    assert cells.vc_below_vdd == pytest.approx(3.3 - 1.96107)
    # sources 11 and 12 carry 12 and 24 unit cells on one and two pairs
    assert cells.switch_current_ua == pytest.approx(12 * 3.90625)


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(DacresError, match="no such file"):
        load_core(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"k": 16,')
    with pytest.raises(DacresError, match="cannot read the design file"):
        load_core(garbled)


@pytest.mark.parametrize("change, message", [
    (lambda record: record.update(k=15), "one count for each of the 15 sources"),
    (lambda record: record.pop("sources"), "sources must list the 16 sources"),
    (lambda record: record["sources"][4].update(index=5), r"sources\[4\] is not source 4"),
    (lambda record: record["sources"][4].update(kind="wire"), r"sources\[4\].kind must be one of"),
    (lambda record: record["sources"][12].update(stack=3), "of kind cells with 24 cells and a stack of 3"),
    (lambda record: record["sources"][2]["sigma_pred_pct"].pop("ss_hot"), r"sigma_pred_pct.ss_hot must be"),
    (lambda record: record["sources"][2]["ratio_error_pct"].update(tt="x"), r"ratio_error_pct.tt must be a number"),
    (lambda record: record["predictions"]["tt"]["switch_source_v"].pop(), "switch_source_v must hold 16"),
    (lambda record: record["predictions"]["ff_cold"].update(vb_v=None), r"predictions.ff_cold.vb_v must be"),
    (lambda record: record["unit"].update(fingers=0), "unit.fingers must be a whole number of at least 1"),
    (lambda record: record["switch"].update(finger_w_um=0.25), "fingers of 0.25 um, below 0.3 um"),
    (lambda record: record["bias"]["shift"].update(l_um=0.4025), "off the 0.005 um grid"),
    (lambda record: record["linearity"]["comparator"].update(gap_votes=0), "gap_votes must be a whole number"),
    (lambda record: record["inputs"].update(settings=7), "does not name the sizer's settings"),
])
def test_bad_design(edited_design, change, message):
    with pytest.raises(DacresError, match=message):
        load_core(edited_design(change))


def test_settings_without_v_out(tmp_path, edited_design):
    path = edited_design(lambda record: None)
    settings = tmp_path / "design" / "dac10.yaml"
    settings.write_text(settings.read_text().replace("v_out: 1.0", "v_out: -1.0"))
    with pytest.raises(DacresError, match="v_out must be a positive number"):
        load_core(path)
