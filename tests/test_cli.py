import json
from pathlib import Path

import pytest

from efidel import arcs, characterise, cli, corners, fit, pulses, schedule, stamp
from efidel.channels import ExpChannel
from efidel.characterise import CharacterisationError

CASES = Path(__file__).parent / "cases"
CORNER = corners.Corner("c", "tt", 1.2, 25.0)
GOOD, BAD = "sg13g2_inv_2", "sg13g2_xor2_1"
LOAD = 13e-15
NOMINAL, LOW = "typ_1p20V_25C", "typ_0p90V_25C"


def _entry(name, unseen):
    channel = ExpChannel(8e-12, 30e-12, 22e-12, 0.43)
    return {"name": name, "unseen_ratio": unseen, "fitted_ratio": unseen, "floor": 0.1, "sense": "negative_unate",
            "parameters": channel.as_dict(), "steady": {"rise": channel.steady_up, "fall": channel.steady_down},
            "smallest_pulse": {"high": {"ngspice": 30e-12, "model": 31e-12, "ratio": 0.5},
                               "low": {"ngspice": 32e-12, "model": 31e-12, "ratio": 0.5}},
            "first_edge_shift": {"high": {"ratio": 0.5, "shift": 1.234e-12}, "low": {"ratio": 0.5, "shift": -0.5e-12}},
            "first_edge": {"before": 1.26, "after": 0.44}, "largest_shift": {"shift": -3.46e-12},
            "fit": {"converged": True}, "step_proof": {"passed": True, "worst": 0.05, "source": "this run"}}


def _name(cell, corner="c"):
    return f"exp/{corner}/{cell}/A-Y"


def _channels(build, cell, ratio, corner="c", source=None):
    folder = Path(build) / "channels" / corner
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.json"
    path.write_text(json.dumps({"cell": cell, "source": source or stamp.current(), "arcs": [],
                                "channels": [_entry(_name(cell, corner), ratio)]}))
    return path


def _tables(build, cell, corner=NOMINAL, area=None):
    data = json.loads((CASES / "characterisation_nand3.json").read_text())
    data |= {"cell": cell, "source": stamp.current()} | ({"area": area} if area else {})
    folder = Path(build) / "char" / corner
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.json"
    path.write_text(json.dumps(data))
    return path


OTHERS = [cell for cell in arcs.CELLS if cell not in (GOOD, BAD)]
# a listed miss among the cells not fitted, which the fit states only as a count
OTHER_MISS = OTHERS[0]


@pytest.fixture
def fake_fits(tmp_path, monkeypatch):
    """A build whose four other cells were fitted before; the fit writes GOOD and BAD again."""
    def fake(cell, corner, build, slew=None, load=None, models=None):
        return _channels(build, cell, {GOOD: 0.5, BAD: 2.5}[cell])
    monkeypatch.setattr(fit, "fit_cell", fake)
    for cell in OTHERS:
        _channels(tmp_path, cell, 2.5 if cell == OTHER_MISS else 0.5)
    return tmp_path


def _listed(*cells):
    return "".join(f"channel:{_name(cell)}  unseen points 2.5 times the bound\n" for cell in cells)


def test_an_unlisted_miss_stops_the_fit(fake_fits):
    pending = fake_fits / "pending"
    pending.write_text(_listed(OTHER_MISS))
    with pytest.raises(CharacterisationError, match=f"channel:exp/c/{BAD}/A-Y at 2.50"):
        cli.run_fit(CORNER, [GOOD, BAD], fake_fits, 1, pending, load=LOAD)
    released = json.loads((fake_fits / "channels" / "c.json").read_text())["channels"]
    assert [entry["name"] for entry in released] == [_name(cell) for cell in arcs.CELLS if cell not in (BAD, OTHER_MISS)]


def test_a_listed_miss_is_left_out_and_reported(fake_fits, capsys):
    pending = fake_fits / "pending"
    pending.write_text(_listed(BAD, OTHER_MISS))
    cli.run_fit(CORNER, [GOOD, BAD], fake_fits, 1, pending, load=LOAD)
    released = json.loads((fake_fits / "channels" / "c.json").read_text())["channels"]
    missed = json.loads((fake_fits / "channels" / "c.missed.json").read_text())
    assert [entry["name"] for entry in released] == [_name(cell) for cell in arcs.CELLS if cell not in (BAD, OTHER_MISS)]
    assert [entry["name"] for entry in missed["channels"]] == [_name(cell) for cell in arcs.CELLS
                                                               if cell in (BAD, OTHER_MISS)]
    assert "never released" in missed["note"]

    # a line per cell fitted and its misses, and one count for the others
    out = capsys.readouterr().out.splitlines()
    assert out == [f"{GOOD} c: 1 released, 0 missed",
                   f"{BAD} c: 0 released, 1 missed",
                   f"miss {_name(BAD)}: channel 2.50 times the bound, left out of the released file",
                   f"c: 4 cells not run, from {fake_fits}: 3 released, 1 missed"]

    # the figures that [[rebuilt]] compares hold both files, fitted figures to 0.1 ps
    figures = {entry["name"]: entry for entry in json.loads((fake_fits / "channels" / "c.figures.json").read_text())["channels"]}
    assert sorted(figures) == sorted(_name(cell) for cell in arcs.CELLS)
    assert [figures[_name(cell)]["released"] for cell in (GOOD, BAD, OTHER_MISS)] == [True, False, False]
    assert figures[_name(BAD)]["steady_ps"] == {"rise": round(ExpChannel(8e-12, 30e-12, 22e-12, 0.43).steady_up * 1e12, 1),
                                       "fall": round(ExpChannel(8e-12, 30e-12, 22e-12, 0.43).steady_down * 1e12, 1)}
    bad = figures[_name(BAD)]
    assert bad["smallest_pulse_ps"]["high"] == {"ngspice": 30.0, "model": 31.0}
    assert bad["first_edge_shift_ps"] == {"high": 1.23, "low": -0.5}
    assert bad["first_edge_ratio"] == {"before": 1.3, "after": 0.4} and bad["largest_shift_ps"] == -3.5
    assert bad["converged"] is True


def test_a_missing_pending_list_fails(fake_fits):
    with pytest.raises(CharacterisationError):
        cli.run_fit(CORNER, [GOOD], fake_fits, 1, fake_fits / "missing", load=LOAD)


def test_a_misstated_or_stale_row_stops_the_fit(fake_fits):
    pending = fake_fits / "pending"
    pending.write_text(_listed(OTHER_MISS) + f"channel:{_name(BAD)}  unseen points 1.9 times the bound\n")
    with pytest.raises(CharacterisationError, match="states 1.90, measured 2.50"):
        cli.run_fit(CORNER, [GOOD, BAD], fake_fits, 1, pending, load=LOAD)
    pending.write_text(_listed(OTHER_MISS, BAD) + f"channel:{_name(GOOD)}  unseen points 1.2 times the bound\n")
    with pytest.raises(CharacterisationError, match=f"now passes, so the row must go: channel:{_name(GOOD)}"):
        cli.run_fit(CORNER, [GOOD, BAD], fake_fits, 1, pending, load=LOAD)


def test_run_takes_both_corners_in_one_pool_and_writes_each(tmp_path, monkeypatch, capsys):
    seen, written = [], []
    monkeypatch.setattr(cli.schedule, "run_cells",
                        lambda chosen, cells, *rest: seen.append(([c.name for c in chosen], cells)) or [])

    def files(corner, *rest, **options):
        written.append(corner.name)
        if corner.name == "typ_1p20V_25C":
            raise CharacterisationError("misses not named")
        return "lib", "channels"
    monkeypatch.setattr(cli.schedule, "write_corner", files)
    pending = tmp_path / "pending"
    pending.write_text("brief:other  not built\n")
    code = cli.main(["run", "--corner", "typ_1p20V_25C", "typ_0p90V_25C", "--cells", "sg13g2_inv_2",
                     "--pending", str(pending)])
    assert code == 1
    assert seen == [(["typ_1p20V_25C", "typ_0p90V_25C"], ["sg13g2_inv_2"])]
    # the refused corner does not keep the other's files from being written
    assert written == ["typ_1p20V_25C", "typ_0p90V_25C"]
    assert "the files of typ_1p20V_25C were refused" in capsys.readouterr().err


def test_run_refuses_an_unknown_corner(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("brief:other  not built\n")
    assert cli.main(["run", "--corner", "typ_1p20V_25C", "nokit_0p90V_25C", "--pending", str(pending)]) == 1
    assert "unknown corner 'nokit_0p90V_25C'" in capsys.readouterr().err


# corner files from every cell
@pytest.fixture
def refit(tmp_path, monkeypatch):
    """Two cells fitted in the build, the other four in the models, and a refit that marks its cell."""
    build, models = tmp_path / "build", tmp_path / "models"
    for cell in (GOOD, BAD):
        _channels(build, cell, 0.5, NOMINAL)
    for cell in OTHERS:
        _channels(models, cell, 0.5, NOMINAL)
    refitted = []

    def fake(cell, corner, build):
        refitted.append(cell)
        return _channels(build, cell, 0.4, corner.name)
    monkeypatch.setattr(fit, "refit_cell", fake)
    pending = tmp_path / "pending"
    pending.write_text("brief:other  not built\n")
    return build, models, pending, refitted


@pytest.mark.parametrize("named", [True, False])
def test_a_refit_of_one_cell_keeps_every_cell_in_the_corner_files(refit, monkeypatch, named):
    build, models, pending, refitted = refit
    if not named:
        # the models folder in the working folder is taken without --models
        monkeypatch.chdir(models.parent)
    extra = ["--models", str(models)] if named else []
    assert cli.main(["--build", str(build), "fit", "--corner", NOMINAL, "--cells", GOOD, "--refit",
                     "--pending", str(pending)] + extra) == 0
    assert refitted == [GOOD]
    released = json.loads((build / "channels" / f"{NOMINAL}.json").read_text())
    assert released["cells"] == list(arcs.CELLS)
    assert [entry["name"] for entry in released["channels"]] == [_name(cell, NOMINAL) for cell in arcs.CELLS]
    assert [entry["unseen_ratio"] for entry in released["channels"]][:2] == [0.4, 0.5]
    figures = json.loads((build / "channels" / f"{NOMINAL}.figures.json").read_text())
    assert len(figures["channels"]) == len(arcs.CELLS)


def test_a_refit_with_cells_in_neither_the_build_nor_the_models_refuses(refit, capsys):
    build, models, pending, refitted = refit
    for cell in ("sg13g2_buf_8", "sg13g2_mux2_1"):
        (models / "channels" / NOMINAL / f"{cell}.json").unlink()
    assert cli.main(["--build", str(build), "fit", "--corner", NOMINAL, "--cells", GOOD, "--refit",
                     "--pending", str(pending), "--models", str(models)]) == 1
    err = capsys.readouterr().err
    assert "sg13g2_mux2_1 (channels), sg13g2_buf_8 (channels)" in err and len(err.splitlines()) == 1
    assert refitted == [] and not (build / "channels" / f"{NOMINAL}.json").exists()


def test_the_help_states_the_models_default(capsys):
    with pytest.raises(SystemExit):
        cli.main(["run", "--help"])
    assert "(default: models, when that folder exists)" in " ".join(capsys.readouterr().out.split())


# inputs read before any run
class Reached(Exception):
    pass


@pytest.fixture
def no_ngspice(tmp_path, monkeypatch):
    """Committed records of every cell and a worker and testbenches that must not be reached."""
    def reached(*args, **options):
        raise Reached("an ngspice run began")
    for owner, name in ((schedule, "_cell"), (pulses, "CellBench"), (characterise, "Bench")):
        monkeypatch.setattr(owner, name, reached)
    build, models = tmp_path / "build", tmp_path / "models"
    for cell in arcs.CELLS:
        _tables(models, cell)
        _channels(models, cell, 0.5, NOMINAL)
    pending = tmp_path / "pending"
    pending.write_text("brief:other  not built\n")
    return build, models, pending


def _run(build, models, pending, *extra):
    return cli.main(["--build", str(build), "run", "--corner", NOMINAL, "--cells", BAD, "--jobs", "1",
                     "--models", str(models), "--pending", str(pending), *extra])


def test_whole_inputs_reach_the_worker(no_ngspice):
    with pytest.raises(Reached):
        _run(*no_ngspice, "--proof-cells")


def test_a_missing_models_folder_stops_the_run_first(no_ngspice, capsys):
    build, models, pending = no_ngspice
    assert _run(build, models.parent / "nomodels", pending) == 1
    assert f"there is no models folder {models.parent / 'nomodels'}" in capsys.readouterr().err


@pytest.mark.parametrize("kind, cell, extra", [
    ("char", "sg13g2_nand3_1", ()),          # a cell not run
    ("channels", "sg13g2_nand3_1", ()),
    ("char", "sg13g2_inv_2", ()),            # the load cell
    ("channels", BAD, ("--proof-cells",)),   # the committed proof of the cell run
    ("char", BAD, ("--committed-grid",)),    # the committed grid of the cell run
])
def test_a_truncated_record_stops_the_run_first(no_ngspice, capsys, kind, cell, extra):
    build, models, pending = no_ngspice
    path = models / kind / NOMINAL / f"{cell}.json"
    path.write_text(path.read_text()[:40])
    assert _run(build, models, pending, *extra) == 1
    err = capsys.readouterr().err
    assert str(path) in err and len(err.splitlines()) == 1


def test_a_garbled_channel_record_leaves_the_liberty_untouched(tmp_path, capsys):
    build, pending = tmp_path / "build", tmp_path / "pending"
    pending.write_text("brief:other  not built\n")
    for cell in arcs.CELLS:
        _tables(build, cell)
        _channels(build, cell, 0.5, NOMINAL)
    command = ["--build", str(build), "liberty", "--corner", NOMINAL, "--pending", str(pending),
               "--models", str(tmp_path)]
    assert cli.main(command) == 0
    files = [build / "liberty" / f"efidel_{NOMINAL}.lib"] + \
        [build / "channels" / f"{NOMINAL}.{suffix}" for suffix in ("json", "missed.json", "figures.json")]
    before = [path.read_bytes() for path in files]

    # the tables change, so a Liberty written again would differ
    _tables(build, "sg13g2_nand3_1", area=99.0)
    garbled = build / "channels" / NOMINAL / "sg13g2_buf_8.json"
    garbled.write_text(garbled.read_text()[:-30])
    capsys.readouterr()
    assert cli.main(command) == 1
    assert str(garbled) in capsys.readouterr().err
    assert [path.read_bytes() for path in files] == before


# unknown cells
@pytest.mark.parametrize("command", [
    ["run", "--corner", NOMINAL], ["fit", "--corner", NOMINAL], ["liberty", "--corner", NOMINAL],
    ["report", "--corner", NOMINAL, "--out", "r.md"], ["report", "--corners", NOMINAL, LOW, "--out", "r.md"]])
def test_an_unknown_cell_lists_the_known_ones(tmp_path, capsys, command):
    pending = tmp_path / "pending"
    pending.write_text("brief:other  not built\n")
    extra = ["--pending", str(pending)] if command[0] in ("run", "fit", "liberty") else []
    assert cli.main(["--build", str(tmp_path), *command, "--cells", GOOD, "nokit_cell", *extra]) == 1
    assert f"unknown cells: nokit_cell; the cells are {', '.join(arcs.CELLS)}" in capsys.readouterr().err
