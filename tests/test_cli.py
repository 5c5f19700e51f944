import json

import pytest

from efidel import cli, corners, fit, stamp
from efidel.channels import ExpChannel
from efidel.characterise import CharacterisationError


def _entry(name, unseen):
    channel = ExpChannel(8e-12, 30e-12, 22e-12, 0.43)
    return {"name": name, "unseen_ratio": unseen, "fitted_ratio": unseen, "floor": 0.1, "sense": "negative_unate",
            "parameters": channel.as_dict(), "steady": {"rise": channel.steady_up, "fall": channel.steady_down},
            "smallest_pulse": {"high": {"ngspice": 30e-12, "model": 31e-12, "ratio": 0.5},
                               "low": {"ngspice": 32e-12, "model": 31e-12, "ratio": 0.5}},
            "first_edge_shift": {"high": {"ratio": 0.5, "shift": 1.234e-12}, "low": {"ratio": 0.5, "shift": -0.5e-12}}}


@pytest.fixture
def fake_fits(tmp_path, monkeypatch):
    def fake(cell, corner, build, slew=None, load=None, models=None):
        path = tmp_path / "channels" / corner.name / f"{cell}.json"
        ratio = {"good": 0.5, "bad": 2.5}[cell]
        path.write_text(json.dumps({"cell": cell, "source": stamp.current(),
                                    "channels": [_entry(f"exp/c/{cell}/A-Y", ratio)]}))
        return path
    monkeypatch.setattr(fit, "fit_cell", fake)
    (tmp_path / "channels" / "c").mkdir(parents=True)
    return tmp_path


def test_an_unlisted_miss_stops_the_fit(fake_fits):
    pending = fake_fits / "pending"
    pending.write_text("brief:other  not built\n")
    with pytest.raises(CharacterisationError, match="channel:exp/c/bad/A-Y at 2.50"):
        cli.run_fit(corners.Corner("c", "tt", 1.2, 25.0), ["good", "bad"], fake_fits, 1, pending)
    released = json.loads((fake_fits / "channels" / "c.json").read_text())["channels"]
    assert [entry["name"] for entry in released] == ["exp/c/good/A-Y"]


def test_a_listed_miss_is_left_out_and_reported(fake_fits, capsys):
    pending = fake_fits / "pending"
    pending.write_text("channel:exp/c/bad/A-Y  unseen points 2.5 times the bound\n")
    cli.run_fit(corners.Corner("c", "tt", 1.2, 25.0), ["good", "bad"], fake_fits, 1, pending)
    released = json.loads((fake_fits / "channels" / "c.json").read_text())["channels"]
    missed = json.loads((fake_fits / "channels" / "c.missed.json").read_text())
    assert [entry["name"] for entry in released] == ["exp/c/good/A-Y"]
    assert [entry["name"] for entry in missed["channels"]] == ["exp/c/bad/A-Y"]
    assert "never released" in missed["note"]
    assert "miss exp/c/bad/A-Y: channel 2.50 times the bound" in capsys.readouterr().out

    # the figures that [[rebuilt]] compares hold both files, fitted figures to 0.1 ps
    figures = json.loads((fake_fits / "channels" / "c.figures.json").read_text())["channels"]
    assert [(entry["name"], entry["released"]) for entry in figures] == [("exp/c/bad/A-Y", False), ("exp/c/good/A-Y", True)]
    assert figures[0]["steady_ps"] == {"rise": round(ExpChannel(8e-12, 30e-12, 22e-12, 0.43).steady_up * 1e12, 1),
                                       "fall": round(ExpChannel(8e-12, 30e-12, 22e-12, 0.43).steady_down * 1e12, 1)}
    assert figures[0]["smallest_pulse_ps"]["high"] == {"ngspice": 30.0, "model": 31.0}
    assert figures[0]["first_edge_shift_ps"] == {"high": 1.23, "low": -0.5}


def test_a_missing_pending_list_fails(fake_fits):
    with pytest.raises(CharacterisationError):
        cli.run_fit(corners.Corner("c", "tt", 1.2, 25.0), ["good"], fake_fits, 1, fake_fits / "missing")


def test_a_misstated_or_stale_row_stops_the_fit(fake_fits):
    pending = fake_fits / "pending"
    pending.write_text("channel:exp/c/bad/A-Y  unseen points 1.9 times the bound\n")
    with pytest.raises(CharacterisationError, match="states 1.90, measured 2.50"):
        cli.run_fit(corners.Corner("c", "tt", 1.2, 25.0), ["good", "bad"], fake_fits, 1, pending)
    pending.write_text("channel:exp/c/bad/A-Y  unseen points 2.5 times the bound\n"
                       "channel:exp/c/good/A-Y  unseen points 1.2 times the bound\n")
    with pytest.raises(CharacterisationError, match="now passes, so the row must go: channel:exp/c/good/A-Y"):
        cli.run_fit(corners.Corner("c", "tt", 1.2, 25.0), ["good", "bad"], fake_fits, 1, pending)


def test_run_takes_both_corners_in_one_pool_and_writes_each(tmp_path, monkeypatch, capsys):
    seen, written = [], []
    monkeypatch.setattr(cli.schedule, "run_cells",
                        lambda chosen, cells, *rest: seen.append(([c.name for c in chosen], cells)) or [])
    monkeypatch.setattr(cli.schedule, "write_liberty", lambda corner, *rest: written.append(corner.name) or "lib")

    def channels(corner, *rest):
        if corner.name == "typ_1p20V_25C":
            raise CharacterisationError("misses not named")
        return "channels"
    monkeypatch.setattr(cli.schedule, "write_channels", channels)
    pending = tmp_path / "pending"
    pending.write_text("brief:other  not built\n")
    code = cli.main(["run", "--corner", "typ_1p20V_25C", "typ_0p90V_25C", "--cells", "sg13g2_inv_2",
                     "--pending", str(pending)])
    assert code == 1
    assert seen == [(["typ_1p20V_25C", "typ_0p90V_25C"], ["sg13g2_inv_2"])]
    # the refused corner does not keep the other's files from being written
    assert written == ["typ_1p20V_25C", "typ_0p90V_25C"]
    assert "the channel files of typ_1p20V_25C were refused" in capsys.readouterr().err


def test_run_refuses_an_unknown_corner(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("brief:other  not built\n")
    assert cli.main(["run", "--corner", "typ_1p20V_25C", "nokit_0p90V_25C", "--pending", str(pending)]) == 1
    assert "unknown corner 'nokit_0p90V_25C'" in capsys.readouterr().err
