import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def edited_design(tmp_path):
    """A copy of the design file in tmp_path/design/, changed by a function of its record, with
    the sizer settings that it names beside it."""
    def edit(change):
        record = json.loads((ROOT / "design" / "dac10.json").read_text())
        change(record)
        path = tmp_path / "design" / "dac10.json"
        path.parent.mkdir(exist_ok=True)
        path.write_text(json.dumps(record))
        (tmp_path / "design" / "dac10.yaml").write_text((ROOT / "design" / "dac10.yaml").read_text())
        return path
    return edit
