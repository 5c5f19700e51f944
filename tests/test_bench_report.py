import json

import pytest

from benches import playback, report

CORNER = "typ_1p20V_25C"
NAME = f"exp/{CORNER}/sg13g2_inv_2/A-Y"
FIGURES = {"released_exp": 0.0, "released_count_exp": 0, "listed_exp": 0.9}


def _played(tmp_path, pulses_source="a" * 64, pulses_name=NAME, corner=CORNER, near_offset=0.0031):
    cost = {"sg13g2_inv_2": {"arc_states": 1, "runs": 4, "seconds": 3.5}}
    channels = {"corner": corner, "source": "a" * 64, "seconds": 61.0, "jobs": 2, "cost": cost, "widths": [1.1, 7.0],
                "near": [0.1, 0.2, 0.35], "bisection_steps": 10, "figures": FIGURES,
                "channels": {NAME: {"released": False, "ratio": 4.13, "first_ratio": 2.71, "near_offset": near_offset,
                                    "stated": {"unseen": 4.25, "first-edge": 2.75}}}}
    pulses = channels | {"source": pulses_source, "seconds": 140.0,
                         "channels": {pulses_name: {"released": False, "stated": {"high": 1.22},
                                                    "polarities": {"high": {"ratio": 1.2}, "low": {"ratio": 0.5}}}}}
    for kind, data in (("channels", channels), ("pulses", pulses)):
        folder = tmp_path / kind / CORNER
        folder.mkdir(parents=True)
        (folder / f"{kind}.json").write_text(json.dumps(data))
    return tmp_path


def test_the_report_holds_figures_cost_and_each_channel(tmp_path):
    out = report.write(CORNER, _played(tmp_path / "spec"), "a test run", tmp_path / "report.md")
    text = out.read_text()
    assert "| listed_exp | 0.9 | 0.9 |" in text
    assert "| sg13g2_inv_2 | 1 | 4 | 3.5 | 4 | 3.5 |" in text
    assert f"| {NAME} | missed | 4.13 | 4.25 | 2.71 | 2.75 | 1.20 | 1.22 | 0.50 | none |" in text
    assert "in a test run" in text
    assert "2 pulses placed from them at 1.1 and 7 times that width, and 3 at 0.1, 0.2 and 0.35 of the way" in text
    assert "landed within 0.003 of that interval" in text


def test_the_report_states_the_bench_s_own_bracket_and_calibration(tmp_path, monkeypatch):
    monkeypatch.setattr(playback, "BRACKET", (0.7, 1.6))
    monkeypatch.setattr(playback, "CALIBRATION", (1.3, 2.5, 4.0))
    text = report.write(CORNER, _played(tmp_path / "spec"), "run", tmp_path / "report.md").read_text()
    assert "halved a bracket of 0.7 to 1.6 times the recorded width 10 times" in text
    assert "wide pulse and 3 calibration pulses at 1.3, 2.5 and 4 times" in text
    assert "0.8 to 1.4" not in text


def test_results_that_are_missing_or_do_not_belong_together_fail(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        report.write(CORNER, tmp_path / "none", "run", tmp_path / "report.md")
    with pytest.raises(ValueError, match="other stamps"):
        report.write(CORNER, _played(tmp_path / "stamps", pulses_source="b" * 64), "run", tmp_path / "report.md")
    with pytest.raises(ValueError, match="other channels"):
        report.write(CORNER, _played(tmp_path / "names", pulses_name=NAME + "x"), "run", tmp_path / "report.md")
    with pytest.raises(ValueError, match="is not of"):
        report.write(CORNER, _played(tmp_path / "corner", corner="typ_0p90V_25C"), "run", tmp_path / "report.md")
    with pytest.raises(ValueError, match="without its near pulses"):
        report.write(CORNER, _played(tmp_path / "near", near_offset=None), "run", tmp_path / "report.md")


@pytest.mark.parametrize("offsets", [(0.004, 0.012), (0.012, 0.004)])
def test_the_near_offset_is_the_largest_of_any_channel(offsets):
    channels = {"channels": {f"{NAME}{k}": {"near_offset": value} for k, value in enumerate(offsets)}}
    assert report._near_offset(channels) == 0.012
