import json

import pytest

from efidel import report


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


def _channel(name, when, unseen, pulse=0.5):
    return {"name": name, "when": when, "sense": "negative_unate", "slew": 18.6e-12, "load": 13.4e-15,
            "unseen_ratio": unseen, "fitted_ratio": unseen,
            "parameters": {"tp": 1e-12, "tau_up": 2e-11, "tau_down": 3e-11, "vth": 0.4},
            "involution_residual": [1e-60, 2e-60], "cancellation_distance": 1e-12,
            "history_error": {"rise": 0.0, "fall": 1e-12},
            "smallest_pulse": {"high": {"ngspice": 3e-11, "model": 3.1e-11, "ratio": pulse},
                               "low": {"ngspice": 3e-11, "model": 2.9e-11, "ratio": 0.4}}}


def _channel_files(tmp_path, inverter, nand):
    folder = tmp_path / "channels"
    (folder / "c").mkdir(parents=True)
    (folder / "c" / "inv.json").write_text(json.dumps({"channels": inverter}))
    (folder / "c" / "nand.json").write_text(json.dumps({"channels": nand}))
    return folder


@pytest.mark.parametrize("nand_ratios, verdict", [([2.0, 3.0], "fits worse"), ([3.0, 2.0], "fits worse"),
                                                  ([0.8, 3.0], "does not fit uniformly worse"),
                                                  ([3.0, 0.8], "does not fit uniformly worse")])
def test_multi_input_verdict_in_both_orders(tmp_path, nand_ratios, verdict):
    inverter = [_channel("inv", "", 1.5)]
    nand = [_channel(f"nand{k}", "B&C", ratio) for k, ratio in enumerate(nand_ratios)]
    out = report.write_channels(_channel_files(tmp_path, inverter, nand), "c", tmp_path / "r.md", "a test", ["inv", "nand"])
    text = out.read_text()
    assert f"multi-input cell {verdict} than the inverter" in text
    assert "ranges from 0.80" in text if 0.8 in nand_ratios else "ranges from 2.00" in text


def test_channel_report_lists_every_miss(tmp_path):
    inverter = [_channel("inv", "", 0.9, pulse=1.01)]
    nand = [_channel("nand", "B&C", 1.2), _channel("nand-ok", "A&C", 0.99)]
    text = report.write_channels(_channel_files(tmp_path, inverter, nand), "c", tmp_path / "r.md", "a test",
                                 ["inv", "nand"]).read_text()
    assert "2 of 3 channels miss" in text
    assert "- inv:" in text and "- nand:" in text and "- nand-ok:" not in text


def test_channel_report_needs_every_cell(tmp_path):
    folder = _channel_files(tmp_path, [_channel("inv", "", 0.5)], [_channel("nand", "B&C", 0.5)])
    with pytest.raises(ValueError):
        report.write_channels(folder, "c", tmp_path / "r.md", "a test", ["inv", "nand", "xor"])
