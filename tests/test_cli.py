import json

import pytest

from efidel import cli, corners, fit
from efidel.characterise import CharacterisationError


def _entry(name, unseen):
    return {"name": name, "unseen_ratio": unseen,
            "smallest_pulse": {"high": {"ratio": 0.5}, "low": {"ratio": 0.5}}}


@pytest.fixture
def fake_fits(tmp_path, monkeypatch):
    def fake(cell, corner, build, slew=None, load=None):
        path = tmp_path / f"{cell}.json"
        ratio = {"good": 0.5, "bad": 2.5}[cell]
        path.write_text(json.dumps({"channels": [_entry(f"exp/c/{cell}/A-Y", ratio)]}))
        return path
    monkeypatch.setattr(fit, "fit_cell", fake)
    (tmp_path / "channels").mkdir()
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
    assert "miss exp/c/bad/A-Y" in capsys.readouterr().out


def test_a_missing_pending_list_fails(fake_fits):
    with pytest.raises(CharacterisationError):
        cli.run_fit(corners.Corner("c", "tt", 1.2, 25.0), ["good"], fake_fits, 1, fake_fits / "missing")
