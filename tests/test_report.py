import json
from pathlib import Path

import pytest

from efidel import cli, report


NOTE = "corner typ_0p90V_25C was not compared: the kit ships none of its cells at tt, 0.9 V, 25 C"


def _signoff_report(path, figures, notes):
    path.write_text(json.dumps({"figures": figures, "checks": {"reference": {"status": "pass", "notes": notes}}}))
    return path


def test_kit_median_needs_its_figure(tmp_path):
    path = _signoff_report(tmp_path / "report.json", {"kit_median_error_typ_1p20V_25C_plain_pct": 3.5, "other": 1}, [])
    assert report.kit_median(path, "typ_1p20V_25C") == ({"kit_median_error_typ_1p20V_25C_plain_pct": 3.5}, "")
    with pytest.raises(ValueError, match="no kit median figure for typ_0p90V_25C"):
        report.kit_median(path, "typ_0p90V_25C")
    path.write_text("{not json")
    with pytest.raises(ValueError):
        report.kit_median(path, "typ_1p20V_25C")
    with pytest.raises(ValueError):
        report.kit_median(tmp_path / "missing.json", "typ_1p20V_25C")
    path.write_text(json.dumps({"figures": {"kit_median_error_typ_1p20V_25C_plain_pct": 3.5}}))
    with pytest.raises(ValueError, match="cannot read the reference check"):
        report.kit_median(path, "typ_1p20V_25C")


def test_a_corner_the_kit_does_not_ship_is_quoted_from_the_note(tmp_path):
    path = _signoff_report(tmp_path / "report.json", {"kit_median_error_typ_1p20V_25C_plain_pct": 2.9}, [NOTE])
    assert report.kit_median(path, "typ_0p90V_25C") == ({}, NOTE)
    assert report.kit_median(path, "typ_1p20V_25C")[1] == ""
    # the note of another corner does not stand in
    with pytest.raises(ValueError, match="no kit median figure for nokit_0p90V_25C"):
        report.kit_median(path, "nokit_0p90V_25C")


def _channel(name, when, unseen, pulse=0.5, instance="exp", first=0.3, converged=True):
    parameters = {"exp": {"name": "exp", "tp": 1e-12, "tau_up": 2e-11, "tau_down": 3e-11, "vth": 0.4},
                  "free": {"name": "free", "steady_up": 3e-11, "steady_down": 2e-11, "knots": [-1e-10, 0.0, 1e-10],
                           "shape": [-1.0, 0.0, 1.0], "slope_left": 1e10, "slope_right": 1e10}}[instance]
    return {"name": name, "instance": instance, "cell": name.split("/")[0], "related": "A", "pin": "Y", "when": when,
            "sense": "negative_unate", "slew": 18.6e-12, "load": 13.4e-15,
            "unseen_ratio": unseen, "fitted_ratio": unseen, "floor": 0.2, "parameters": parameters,
            "unseen_worst": {"edge": "rise", "T": 5e-12, "above_cancellation": 2e-12, "ngspice": 3e-11, "model": 3.1e-11},
            "involution_residual": [1e-60, 2e-60], "cancellation_distance": 1e-12,
            "history_error": {"rise": 0.0, "fall": 1e-12},
            "first_edge_shift": {"high": {"edge": "fall", "shift": -4.75e-12, "width": 1.2e-10, "ratio": 0.79},
                                 "low": {"edge": "rise", "shift": 1e-12, "width": 6e-11, "ratio": 0.5}},
            "smallest_pulse": {"high": {"ngspice": 3e-11, "model": 3.1e-11, "ratio": pulse},
                               "low": {"ngspice": 3e-11, "model": 2.9e-11, "ratio": 0.4}},
            "unseen_before": 2 * unseen, "first_edge": {"before": 2.1, "after": first},
            "largest_shift": {"shift": 4.25e-12}, "steady_error": {"rise": 0.61, "fall": 0.0},
            "fit": {"converged": converged, "evaluations": 17 if converged else 1000}, "step_proof": {"passed": True, "worst": 0.05, "source": "this run"}}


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
    inverter = [_channel("inv", "", 1.5), _channel("inv", "", 0.5, instance="free")]
    nand = [_channel(f"nand/{k}", "B&C", ratio) for k, ratio in enumerate(nand_ratios)]
    nand += [_channel(f"nand/{k}", "B&C", 0.4, instance="free") for k in range(2)]
    out = report.write_channels(_channel_files(tmp_path, inverter, nand), "c", tmp_path / "r.md", "a test", ["inv", "nand"])
    text = out.read_text()
    low, high = sorted(nand_ratios)
    assert f"| exp | 1.50 | {low:.2f} to {high:.2f} | the multi-input cell {verdict} than the inverter |" in text
    assert "| free | 0.50 | 0.40 to 0.40 | the multi-input cell does not fit uniformly worse than the inverter |" in text


def test_channel_report_lists_every_miss(tmp_path):
    inverter = [_channel("inv", "", 0.9, pulse=1.01)]
    nand = [_channel("nand", "B&C", 1.2), _channel("nand-ok", "A&C", 0.99, instance="free")]
    text = report.write_channels(_channel_files(tmp_path, inverter, nand), "c", tmp_path / "r.md", "a test",
                                 ["inv", "nand"]).read_text()
    assert "2 of 3 channels miss" in text
    assert "| -4.75 (0.79) |" in text
    misses, released = text.split("## Released")
    assert "- inv:" in misses and "- nand:" in misses and "- nand-ok:" not in misses
    assert "- nand-ok: unseen points 0.99, first edge 0.30" in released.split("## Convergence")[0]


def test_channel_report_needs_every_cell(tmp_path):
    folder = _channel_files(tmp_path, [_channel("inv", "", 0.5)], [_channel("nand", "B&C", 0.5)])
    with pytest.raises(ValueError):
        report.write_channels(folder, "c", tmp_path / "r.md", "a test", ["inv", "nand", "xor"])


def test_channel_report_needs_channels(tmp_path):
    with pytest.raises(ValueError):
        report.write_channels(_channel_files(tmp_path, [], []), "c", tmp_path / "r.md", "a test", ["inv", "nand"])


def test_a_first_edge_miss_and_a_stopped_fit_are_listed(tmp_path):
    late = _channel("inv", "", 0.3, first=2.34)
    stopped = _channel("inv-free", "", 0.3, instance="free", converged=False)
    text = report.write_channels(_channel_files(tmp_path, [late, stopped], [_channel("nand", "B&C", 0.5)]), "c",
                                 tmp_path / "r.md", "a test", ["inv", "nand"]).read_text()
    assert "2 of 3 channels miss" in text and "- inv: unseen points 0.30, first edge 2.34" in text
    assert "the fit stopped at its limit after 1000 evaluations" in text
    assert "1 fits stopped at their evaluation limit and are never released: inv-free." in text
    assert "| 2.10, 2.34 | +4.25 | 0.61, 0.00 |" in text
    assert "| inv | 0.20 | 0.30 | 0.30 | 0.30 |" not in text and "| inv | 0.20 | 0.30 | 0.30 |" not in text


def _tables_root(tmp_path, with_channels):
    data = json.loads((Path(__file__).parent / "cases" / "characterisation_nand3.json").read_text())
    data |= {"performance": {"runs": 40, "points": 19, "seconds": 8.0, "runs_per_point": 2.0, "pilot_runs": 6,
                             "window_repeats": 1},
             "grid": {"worst_between_ratio": 0.41, "cells_above_margin": 0, "rounds": 0}}
    (tmp_path / "char" / "c").mkdir(parents=True)
    (tmp_path / "char" / "c" / "sg13g2_nand3_1.json").write_text(json.dumps(data))
    if with_channels:
        (tmp_path / "channels" / "c").mkdir(parents=True)
        (tmp_path / "channels" / "c" / "sg13g2_nand3_1.json").write_text(
            json.dumps({"performance": {"runs": 120, "measure_seconds": 100.0, "fit_seconds": 35.0}}))
    return tmp_path


def test_performance_per_cell_against_its_records(tmp_path):
    root = _tables_root(tmp_path, True)
    text = report.write(root, "c", tmp_path / "r.md", run_name="a test run", cells=["sg13g2_nand3_1"]).read_text()
    assert "Made by a test run." in text
    # 40 runs in 8 s, 38 of them over 19 points; 120 pulse runs in 100 s, and a job of 8 + 100 + 35 s
    assert "| sg13g2_nand3_1 | 19 | 2.00 | 6 | 1 | 5.0 | 8 | 120 | 1.20 | 100 | 35 | 143 |" in text


def test_a_cell_without_channels_shows_none_and_one_without_tables_fails(tmp_path):
    root = _tables_root(tmp_path, False)
    text = report.write(root, "c", tmp_path / "r.md", cells=["sg13g2_nand3_1"]).read_text()
    assert "| sg13g2_nand3_1 | 19 | 2.00 | 6 | 1 | 5.0 | 8 | - | - | - | - | - |" in text
    with pytest.raises(ValueError, match="no tables records of sg13g2_xor2_1 at c .*efidel run --corner c --cells "
                                         "sg13g2_xor2_1 writes them"):
        report.write(root, "c", tmp_path / "r.md", cells=["sg13g2_nand3_1", "sg13g2_xor2_1"])


def test_the_run_words_come_from_the_run_file(tmp_path):
    (tmp_path / "c.run.json").write_text(json.dumps({"run": "efidel run", "kept": "2026-12-21", "machine": "x86_64, 8 cores"}))
    assert report.run_words(tmp_path, "c") == "efidel run, kept on 2026-12-21 on x86_64, 8 cores"
    (tmp_path / "c.run.json").write_text("{garbled")
    with pytest.raises(ValueError, match="no run named"):
        report.run_words(tmp_path, "c")


def test_a_grid_run_without_the_between_check_says_so(tmp_path):
    root = _tables_root(tmp_path, False)
    path = root / "char" / "c" / "sg13g2_nand3_1.json"
    data = json.loads(path.read_text())
    data["grid"]["worst_between_ratio"] = None
    path.write_text(json.dumps(data))
    text = report.write(root, "c", tmp_path / "r.md", cells=["sg13g2_nand3_1"]).read_text()
    assert "| sg13g2_nand3_1 | 3 | 3 x 3 | not run | 0 | 0 |" in text


def test_the_step_proof_of_each_arc_state_or_its_absence(tmp_path):
    proof = {"step": 1e-12, "worst_sample": 0.137, "runs": 31, "seconds": 12.4,
             "smallest": {"step": 35.41e-12, "reference": 35.39e-12, "ratio": 0.01},
             "samples": [{"ratio": 0.137}, {"ratio": "threshold"}, {"ratio": 0.02}, {"ratio": 0.0}]}
    folder = _channel_files(tmp_path, [_channel("inv", "", 0.5)], [_channel("nand", "B&C", 0.5)])
    for cell, when, found in (("inv", "", {"high": proof, "low": proof}), ("nand", "B&C", None)):
        _arc_record(folder, cell, when, 30e-12, 15e-15, {"rise": 20e-12, "fall": 30e-12}, found)
        _tables(folder, cell, when)
    text = report.write_channels(folder, "c", tmp_path / "r.md", "a test", ["inv", "nand"]).read_text()
    assert "| inv A->Y | high | 1 | 0.137 | 35.41 (35.39) | 0.010 | 1 | 31 | 12 |" in text
    assert "These arc states did not run the proof in this build: nand A->Y when B&C." in text


def _arc_record(folder, cell, when, slew, load, steady, proof=None):
    path = folder / "c" / f"{cell}.json"
    data = json.loads(path.read_text())
    data["arcs"] = [{"cell": cell, "related": "A", "pin": "Y", "when": when, "slew": slew, "load": load,
                     "steady": steady, "step_proof": proof}]
    path.write_text(json.dumps(data))


def _tables(folder, cell, when):
    # rise delays with every corner different, in ps; the fall table is twice the rise
    rise = [[10e-12, 12e-12, 15e-12], [11e-12, 14e-12, 18e-12], [13e-12, 17e-12, 22e-12]]
    path = folder.parent / "char" / "c" / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"slews": [10e-12, 20e-12, 40e-12], "loads": [1e-15, 10e-15, 20e-15],
                                "arcs": [{"related": "A", "pin": "Y", "when": when, "cell_rise": rise,
                                          "cell_fall": [[2 * value for value in row] for row in rise]}]}))
    return path


def test_the_liberty_against_the_channels_by_hand(tmp_path):
    # off the grid in both axes, in the last interval: 16 ps at 20 ps, 19.5 ps at 40 ps, so 17.75 ps at 30 ps and 15 fF
    folder = _channel_files(tmp_path, [_channel("inv", "", 0.5)], [_channel("nand", "B&C", 0.5)])
    _arc_record(folder, "inv", "", 30e-12, 15e-15, {"rise": 19.75e-12, "fall": 34.0e-12})
    _tables(folder, "inv", "")
    text = report.write_channels(folder, "c", tmp_path / "r.md", "a test", ["inv"]).read_text()
    assert "| inv A->Y | rise | 17.75 | 19.75 | +2.00 | 1.00 |" in text
    assert "| inv A->Y | fall | 35.50 | 34.00 | -1.50 | 0.75 |" in text

    # in the first interval of both axes: 11 ps at 10 ps, 12.5 ps at 20 ps, so 11.75 ps at 15 ps and 5.5 fF
    _arc_record(folder, "inv", "", 15e-12, 5.5e-15, {"rise": 11.75e-12, "fall": 23.5e-12})
    text = report.write_channels(folder, "c", tmp_path / "r.md", "a test", ["inv"]).read_text()
    assert "| inv A->Y | rise | 11.75 | 11.75 | +0.00 | 0.00 |" in text


def test_the_liberty_gap_needs_the_tables_of_the_arc(tmp_path):
    folder = _channel_files(tmp_path, [_channel("inv", "", 0.5)], [_channel("nand", "B&C", 0.5)])
    _arc_record(folder, "inv", "", 30e-12, 15e-15, {"rise": 19.75e-12, "fall": 34.0e-12})
    with pytest.raises(ValueError):
        report.write_channels(folder, "c", tmp_path / "r.md", "a test", ["inv"])
    _tables(folder, "inv", "B")
    with pytest.raises(ValueError, match="holds 0 arcs for inv A->Y"):
        report.write_channels(folder, "c", tmp_path / "r.md", "a test", ["inv"])
    assert not (tmp_path / "r.md").exists()


# what a build holds
def test_without_cells_every_cell_with_a_record_is_reported(tmp_path):
    root = _tables_root(tmp_path, True)
    text = report.write(root, "c", tmp_path / "r.md", run_name="a test").read_text()
    assert "| sg13g2_nand3_1 | 19 | 2.00 | 6 | 1 | 5.0 | 8 | 120 | 1.20 | 100 | 35 | 143 |" in text
    folder = _channel_files(tmp_path / "both", [_channel("inv", "", 0.5)], [_channel("nand", "B&C", 0.5)])
    text = report.write_channels(folder, "c", tmp_path / "c.md", "a test").read_text()
    assert "- inv:" in text and "- nand:" in text


def test_an_empty_build_names_the_folder_and_the_command(tmp_path):
    with pytest.raises(ValueError, match=f"no tables records under {tmp_path / 'char' / 'c'}; efidel run --corner c "
                                         "writes them"):
        report.write(tmp_path, "c", tmp_path / "r.md")
    with pytest.raises(ValueError, match=f"no channel records under {tmp_path / 'channels' / 'c'}; efidel run "
                                         "--corner c writes them"):
        report.write_channels(tmp_path / "channels", "c", tmp_path / "r.md", "a test")
    assert not (tmp_path / "r.md").exists()


def test_named_cells_without_records_are_all_named(tmp_path):
    folder = _channel_files(tmp_path, [_channel("inv", "", 0.5)], [_channel("nand", "B&C", 0.5)])
    with pytest.raises(ValueError, match="no channel records of xor, mux at c .*--cells xor mux writes them"):
        report.write_channels(folder, "c", tmp_path / "r.md", "a test", ["inv", "xor", "nand", "mux"])


@pytest.mark.parametrize("change", [lambda data: data.pop("grid"), lambda data: data.pop("arcs"),
                                    lambda data: data["performance"].update(seconds=0.0),
                                    lambda data: data["arcs"][0].pop("cell_rise")])
def test_a_garbled_tables_record_is_named(tmp_path, change):
    root = _tables_root(tmp_path, False)
    path = root / "char" / "c" / "sg13g2_nand3_1.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=f"{path} or its channel record lacks what the report reads"):
        report.write(root, "c", tmp_path / "r.md")


@pytest.mark.parametrize("change", [lambda entry: entry.pop("fit"), lambda entry: entry.update(parameters="garbled")])
def test_a_garbled_channel_record_is_refused(tmp_path, change):
    entry = _channel("nand", "B&C", 0.5)
    change(entry)
    folder = _channel_files(tmp_path, [_channel("inv", "", 0.5)], [entry])
    with pytest.raises(ValueError, match="a channel record of inv, nand under .* lacks what the report reads"):
        report.write_channels(folder, "c", tmp_path / "r.md", "a test")
    (folder / "c" / "nand.json").write_text("{garbled")
    with pytest.raises(ValueError, match="cannot read"):
        report.write_channels(folder, "c", tmp_path / "r.md", "a test")


NOMINAL = "typ_1p20V_25C"


def _one_cell_build(root):
    _tables_root(root / "tables", True)
    for kind in ("char", "channels"):
        (root / kind / NOMINAL).mkdir(parents=True)
    (root / "char" / NOMINAL / "sg13g2_nand3_1.json").write_bytes(
        (root / "tables" / "char" / "c" / "sg13g2_nand3_1.json").read_bytes())
    (root / "channels" / NOMINAL / "sg13g2_nand3_1.json").write_text(json.dumps(
        {"channels": [_channel("sg13g2_nand3_1", "", 0.5)],
         "performance": {"runs": 120, "measure_seconds": 100.0, "fit_seconds": 35.0}}))
    return root


@pytest.mark.parametrize("channels", [[], ["--channels"]])
def test_the_command_on_a_one_cell_and_an_empty_build(tmp_path, capsys, channels):
    build, out = _one_cell_build(tmp_path / "build"), tmp_path / "r.md"
    command = ["report", "--corner", NOMINAL, "--out", str(out), *channels]
    assert cli.main(["--build", str(build), *command]) == 1
    assert capsys.readouterr().err.splitlines() == [
        f"efidel: no run named for {NOMINAL}: {build / f'{NOMINAL}.run.json'} is missing (efidel keep writes one "
        "beside the committed records), so give --run WORDS"]
    assert cli.main(["--build", str(build), *command, "--run", "a one-cell run"]) == 0
    assert "sg13g2_nand3_1" in out.read_text()

    kind = "channel" if channels else "tables"
    folder = tmp_path / "empty" / ("channels" if channels else "char") / NOMINAL
    assert cli.main(["--build", str(tmp_path / "empty"), *command, "--run", "a run"]) == 1
    assert capsys.readouterr().err.splitlines() == [
        f"efidel: no {kind} records under {folder}; efidel run --corner {NOMINAL} writes them"]
