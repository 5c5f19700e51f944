import json

import numpy as np
import pytest

from efidel import report


def _arc(when, scale):
    table = (np.arange(6).reshape(2, 3) + 1.0) * scale
    return {"when": when, "cell_rise": table.tolist()}


def test_slowest_state_in_both_orders():
    slow, fast = _arc("B", 2e-12), _arc("!B", 1e-12)
    assert (report.slowest_states([slow, fast], "cell_rise") == 0).all()
    assert (report.slowest_states([fast, slow], "cell_rise") == 1).all()


def test_slowest_state_per_entry_and_ties():
    first, second = _arc("B", 1e-12), _arc("!B", 1e-12)
    second["cell_rise"][1][2] = 9e-12
    picked = report.slowest_states([first, second], "cell_rise")
    assert picked[1][2] == 1
    assert picked[0][0] == 0


def test_slowest_state_of_garbled_tables_fails():
    ragged = _arc("B", 1e-12)
    ragged["cell_rise"] = [[1e-12, 2e-12], [3e-12, float("nan")]]
    with pytest.raises(ValueError):
        report.slowest_states([ragged, _arc("!B", 1e-12)], "cell_rise")
    with pytest.raises(ValueError):
        report.slowest_states([ragged], "cell_rise")


def test_kit_median_needs_its_figure(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"kit_median_error_typ_1p20V_25C_plain_pct": 3.5, "other": 1}}))
    assert report.kit_median(path, "typ_1p20V_25C") == {"kit_median_error_typ_1p20V_25C_plain_pct": 3.5}
    with pytest.raises(ValueError):
        report.kit_median(path, "typ_0p90V_25C")
    path.write_text("{not json")
    with pytest.raises(ValueError):
        report.kit_median(path, "typ_1p20V_25C")
    with pytest.raises(ValueError):
        report.kit_median(tmp_path / "missing.json", "typ_1p20V_25C")
