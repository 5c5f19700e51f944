import json

import pytest

from benches import playback, rows
from efidel import fit

CORNER = "typ_1p20V_25C"
NAME = f"exp/{CORNER}/sg13g2_inv_2/A-Y"


def test_a_row_states_the_worse_of_fit_and_playback_in_either_order():
    assert rows.stated(NAME, "ratio", 4.2424, 4.13) == (4.25, None)
    assert rows.stated(NAME, "ratio", 4.2424, 4.21) == (4.25, None)
    assert rows.stated(NAME, "ratio", 4.21, 4.2424) == (4.25, None)
    assert rows.stated(NAME, "ratio", 3.0, 3.0) == (3.0, None)


def test_no_row_where_the_fit_passes_and_none_possible_where_only_the_playback_misses():
    assert rows.stated(NAME, "ratio", 1.0, 0.99) is None
    assert rows.stated(NAME, "ratio", 0.5, 1.0) is None
    with pytest.raises(rows.RowsError, match="misses where the fit"):
        rows.stated(NAME, "ratio", 1.0, 1.01)
    assert rows.stated(NAME, "ratio", 1.01, 0.2) == (1.01, None)


def test_a_playback_further_above_the_fit_than_the_slack_is_stated_beside_it():
    assert rows.stated(NAME, "ratio", 2.0, 2.05) == (2.05, None)
    assert rows.stated(NAME, "ratio", 2.0, 2.051) == (2.0, 2.06)
    assert rows.stated(NAME, "ratio", 1.7412, 1.9977) == (1.75, 2.0)


def test_a_row_with_both_figures_holds_efidel_run_to_the_fit_and_the_bench_to_the_playback():
    found = rows.entry_rows(_entry(unseen=1.7412, high=0.5, low=0.5, first_edge=0.5),
                            *_played(unseen=1.9977, high=0.5, low=0.5, first_edge=0.5))
    assert found[0] == (f"channel:{NAME}", "unseen points 1.75 times the bound (5% or 2 ps) in the fit and 2.00 in the "
                                           "playback, second edge after the pulse shift: the fit 1.74, the playback "
                                           "2.00; floor 0.00")
    key, reason = found[0]
    assert fit.listed_figure(key, reason) == 1.75
    assert playback.listing(found[:1], [CORNER]) == {NAME: {"unseen": 2.0}}
    pulse = rows.entry_rows(_entry(unseen=0.5, high=1.3, low=0.5, first_edge=0.5), *_played(unseen=0.5, high=1.6, first_edge=0.5))
    assert pulse[-1][1].startswith("smallest pulse 1.30 times the bound from ngspice's in the fit and 1.60 in the "
                                  "playback: the fit 1.30, the playback 1.60")
    assert playback.listing([row for row in pulse if row[0].startswith("pulse:")], [CORNER]) == {NAME: {"high": 1.6}}


def _entry(unseen=4.2424, high=1.2, low=0.9, first_edge=2.5, converged=True):
    return {"name": NAME, "cell": "sg13g2_inv_2", "related": "A", "when": "", "instance": "exp",
            "unseen_ratio": unseen, "floor": 0.0, "cancellation_distance": 0.6e-12,
            "first_edge": {"before": 3.1, "after": first_edge}, "largest_shift": {"shift": 4.7e-12},
            "fit": {"converged": converged, "evaluations": 200, "cost": 36.2}, "step_proof": {"passed": True, "worst": 0.05, "source": "this run"},
            "smallest_pulse": {"high": {"ratio": high}, "low": {"ratio": low}}}


def _played(unseen=4.13, high=1.22, low=0.95, first_edge=2.48):
    return ({NAME: {"ratio": unseen, "first_ratio": first_edge}},
            {NAME: {"polarities": {"high": {"ratio": high}, "low": {"ratio": low}}}})


def test_the_rows_of_one_channel():
    found = rows.entry_rows(_entry(), *_played())
    assert [key for key, _ in found] == [f"channel:{NAME}", f"channel:{NAME}/first-edge", f"pulse:{NAME}/high"]
    assert found[0][1].startswith("unseen points 4.25 times the bound (5% or 2 ps), second edge after the pulse shift: "
                                  "the fit 4.24, the playback 4.13")
    assert found[1][1] == ("first output edge 2.50 times the bound after the pulse shift: the fit 2.50, the playback 2.48; "
                           "3.10 before it, largest shift +4.70 ps")
    assert fit.listed_figure(*found[1]) == 2.5
    assert found[2][1].startswith("smallest pulse 1.22 times the bound from ngspice's: the fit 1.20, the playback 1.22")
    with pytest.raises(rows.RowsError, match="not played back"):
        rows.entry_rows(_entry(), {}, _played()[1])


def test_a_fit_that_stopped_has_a_row_without_a_figure():
    stopped = ("the fit stopped at its limit after 200 evaluations, so it is never released and states no figure")
    found = rows.entry_rows(_entry(unseen=0.5, high=0.5, low=0.5, first_edge=0.5, converged=False),
                            *_played(unseen=0.5, high=0.5, low=0.5, first_edge=0.5))
    assert found == [(f"channel:{NAME}/unconverged", stopped)]
    assert playback.listing(found, [CORNER]) == {NAME: {"stopped": True}}

    # figures that miss are not stated for a stopped fit, which is listed by its stop alone
    found = rows.entry_rows(_entry(converged=False), *_played())
    assert found == [(f"channel:{NAME}/unconverged", stopped)]
    assert set(fit.misses(_entry(converged=False))) == {key for key, _ in found}


def test_an_arc_state_without_a_proven_step_has_a_row_without_a_figure():
    failed = {"passed": False, "worst": 0.81, "source": "committed run"}
    for proof, reason in ((failed, "the step proof of its arc state failed in the committed run: samples near the "
                                    "smallest pulse lie 0.81 of the bound from a 0.2 ps run, where the method allows "
                                    "0.2, so it is never released"),
                          (None, "its arc state has no step proof, so it is never released")):
        found = rows.entry_rows(_entry(unseen=0.5, high=0.5, low=0.5, first_edge=0.5) | {"step_proof": proof},
                                *_played(unseen=0.5, high=0.5, low=0.5, first_edge=0.5))
        assert found == [(f"channel:{NAME}/unproven", reason)]
        assert playback.listing(found, [CORNER]) == {NAME: {}}


def _setup(tmp_path, source="a" * 64, bench_source=None):
    tmp_path.mkdir(parents=True, exist_ok=True)
    missed = tmp_path / "missed.json"
    missed.write_text(json.dumps({"corner": CORNER, "source": source, "channels": [_entry()]}))
    played = tmp_path / "spec"
    for kind, results in zip(("channels", "pulses"), _played()):
        folder = played / kind / CORNER
        folder.mkdir(parents=True)
        (folder / f"{kind}.json").write_text(json.dumps({"corner": CORNER, "source": bench_source or source,
                                                         "channels": results}))
    return missed, played


def test_a_corner_s_first_rows_come_from_the_fit_alone(tmp_path):
    missed, _ = _setup(tmp_path)
    found = rows.corner_rows(CORNER, missed)
    assert [key for key, _ in found] == [f"channel:{NAME}", f"channel:{NAME}/first-edge", f"pulse:{NAME}/high"]
    assert found[0][1].startswith("unseen points 4.25 times the bound (5% or 2 ps), second edge after the pulse shift: "
                                  "the fit 4.24; floor")
    assert found[2][1].startswith("smallest pulse 1.20 times the bound from ngspice's: the fit 1.20; the cell's")


def test_rows_from_files_and_a_bench_of_other_files(tmp_path):
    missed, played = _setup(tmp_path)
    assert len(rows.corner_rows(CORNER, missed, played)) == 3
    missed, played = _setup(tmp_path / "other", bench_source="b" * 64)
    with pytest.raises(rows.RowsError, match="played other channel files"):
        rows.corner_rows(CORNER, missed, played)
    (tmp_path / "garbled.json").write_text("{")
    with pytest.raises(rows.RowsError, match="cannot read"):
        rows.corner_rows(CORNER, tmp_path / "garbled.json", played)


def test_the_corner_rows_are_replaced_where_they_stood():
    text = "\n".join(["# head", "brief:a  one", "",
                      "# channels", f"channel:{NAME}  old 3.00 times the bound",
                      f"channel:exp/typ_0p90V_25C/sg13g2_inv_2/A-Y  other corner 2.00 times the bound",
                      f"pulse:{NAME}/low  old 1.50 times the bound", "", "brief:b  two"]) + "\n"
    new = rows.rewrite(text, CORNER, [(f"channel:{NAME}", "unseen points 4.25 times the bound")], "test")
    lines = new.splitlines()
    assert lines[:4] == ["# head", "brief:a  one", "", "# channels"]
    assert lines[4] == f"# rows of {CORNER} generated by python3 -m benches.rows (test)"
    assert lines[5].split() == [f"channel:{NAME}", "unseen", "points", "4.25", "times", "the", "bound"]
    assert lines[6].startswith("channel:exp/typ_0p90V_25C/") and lines[-1] == "brief:b  two"
    assert rows.rewrite(new, CORNER, [], "again").count("generated by") == 1
    with pytest.raises(rows.RowsError, match="no rows of"):
        rows.rewrite("brief:a  one\n", CORNER, [], "test")


def test_a_corner_without_rows_gets_them_before_the_parts_not_built():
    text = "brief:a  one\n\n# involution channels not built yet\nbrief:b  two\n"
    new = rows.rewrite(text, CORNER, [(f"channel:{NAME}", "unseen points 2.00 times the bound")], "test")
    assert new.splitlines()[2:6] == [f"# rows of {CORNER} generated by python3 -m benches.rows (test)",
                                     f"channel:{NAME}   unseen points 2.00 times the bound", "",
                                     "# involution channels not built yet"]
