import json
import shutil
import subprocess
from pathlib import Path

import pytest

from efidel import arcs, corners, schedule, stamp
from efidel.characterise import CharacterisationError

CASES = Path(__file__).parent / "cases"
SAMPLE = ["sg13g2_xor2_1"]


def case(name, cell):
    data = json.loads((CASES / f"characterisation_{name}.json").read_text())
    data["cell"] = cell
    return data


@pytest.fixture
def folders(tmp_path):
    """A fresh xor2_1 record in the build and committed records of the other five cells."""
    corner = corners.nominal()
    build, models = tmp_path / "build", tmp_path / "models"
    fresh = build / "char" / corner.name
    fresh.mkdir(parents=True)
    (fresh / "sg13g2_xor2_1.json").write_text(json.dumps(case("xor2", "sg13g2_xor2_1") | {"source": stamp.current()}))
    committed = models / "char" / corner.name
    committed.mkdir(parents=True)
    for cell in arcs.CELLS:
        data = case("nand3", cell) | {"source": stamp.current()}
        if cell == "sg13g2_xor2_1":
            # the committed xor2_1 differs from the fresh one, so the test sees which was taken
            data = case("xor2", cell) | {"source": stamp.current(), "area": 99.0}
        (committed / f"{cell}.json").write_text(json.dumps(data))
    return corner, build, models


def test_the_library_holds_fresh_and_committed_cells(folders):
    corner, build, models = folders
    paths = schedule.records("char", corner, SAMPLE, build, models)
    assert [path.stem for path in paths] == list(arcs.CELLS)
    assert paths[arcs.CELLS.index("sg13g2_xor2_1")] == build / "char" / corner.name / "sg13g2_xor2_1.json"
    assert paths[arcs.CELLS.index("sg13g2_nand3_1")] == models / "char" / corner.name / "sg13g2_nand3_1.json"

    text = schedule.write_liberty(corner, SAMPLE, build, models).read_text()
    assert f"source hash {stamp.current()}" in text.splitlines()[0]
    assert all(f"cell ({cell})" in text for cell in arcs.CELLS)
    xor2 = text.split("cell (sg13g2_xor2_1)")[1].split("\n  cell (")[0]
    assert "area : 99;" not in xor2


def test_a_sample_cell_missing_from_the_fresh_records_fails(folders):
    corner, build, models = folders
    with pytest.raises(CharacterisationError, match="sg13g2_inv_2 has no fresh record"):
        schedule.records("char", corner, SAMPLE + ["sg13g2_inv_2"], build, models)


def test_a_cell_neither_fresh_nor_committed_fails(folders):
    corner, build, models = folders
    for cell in ("sg13g2_buf_8", "sg13g2_inv_2"):
        (models / "char" / corner.name / f"{cell}.json").unlink()
    with pytest.raises(CharacterisationError, match=r"not run and have no record in .*: sg13g2_inv_2 \(char\), "
                                                    r"sg13g2_buf_8 \(char\); run them with --cells$"):
        schedule.records("char", corner, SAMPLE, build, models)


def test_a_cell_not_committed_comes_from_the_build(folders):
    corner, build, models = folders
    (models / "char" / corner.name / "sg13g2_buf_8.json").rename(build / "char" / corner.name / "sg13g2_buf_8.json")
    paths = schedule.records("char", corner, SAMPLE, build, models)
    assert paths[arcs.CELLS.index("sg13g2_buf_8")] == build / "char" / corner.name / "sg13g2_buf_8.json"
    assert paths[arcs.CELLS.index("sg13g2_inv_2")] == models / "char" / corner.name / "sg13g2_inv_2.json"


def test_a_committed_record_of_other_sources_fails(folders):
    corner, build, models = folders
    path = models / "char" / corner.name / "sg13g2_mux2_1.json"
    path.write_text(json.dumps(json.loads(path.read_text()) | {"source": "f" * 64}))
    with pytest.raises(CharacterisationError, match="made by other sources"):
        schedule.records("char", corner, SAMPLE, build, models)


def test_without_models_the_other_cells_come_from_the_build_or_fail(folders):
    corner, build, models = folders
    with pytest.raises(CharacterisationError, match=r"no record in .*build \(no --models\): sg13g2_inv_2 \(char\), "
                                                    r"sg13g2_nand3_1 \(char\), sg13g2_a21oi_1 \(char\), "
                                                    r"sg13g2_mux2_1 \(char\), sg13g2_buf_8 \(char\); run them with "
                                                    r"--cells or give --models"):
        schedule.records("char", corner, SAMPLE, build)
    for cell in arcs.CELLS:
        if cell not in SAMPLE:
            (models / "char" / corner.name / f"{cell}.json").rename(build / "char" / corner.name / f"{cell}.json")
    assert schedule.records("char", corner, SAMPLE, build) == [build / "char" / corner.name / f"{cell}.json"
                                                                for cell in arcs.CELLS]


def _cells(jobs):
    return [cell for cell, _ in jobs]


def test_the_load_cell_runs_first_and_the_longest_next():
    corner = corners.nominal()
    assert _cells(schedule.plan(["sg13g2_xor2_1", "sg13g2_a21oi_1", "sg13g2_inv_2"], [corner])) == \
        ["sg13g2_inv_2", "sg13g2_a21oi_1", "sg13g2_xor2_1"]
    assert _cells(schedule.plan(["sg13g2_buf_8", "sg13g2_mux2_1"], [corner])) == ["sg13g2_mux2_1", "sg13g2_buf_8"]


def test_both_corners_share_one_pool_with_each_load_cell_first():
    nominal, low = corners.all_corners()
    jobs = schedule.plan(["sg13g2_xor2_1", "sg13g2_inv_2", "sg13g2_a21oi_1"], [nominal, low])
    assert [(cell, corner.name) for cell, corner in jobs] == [
        ("sg13g2_inv_2", nominal.name), ("sg13g2_inv_2", low.name),
        ("sg13g2_a21oi_1", nominal.name), ("sg13g2_a21oi_1", low.name),
        ("sg13g2_xor2_1", nominal.name), ("sg13g2_xor2_1", low.name)]


def _performance(models, corner, cell, seconds):
    for kind, performance in (("char", {"seconds": seconds}), ("channels", {"measure_seconds": 1.0, "fit_seconds": 1.0})):
        folder = models / kind / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{cell}.json").write_text(json.dumps({"performance": performance}))


@pytest.mark.parametrize("slower", ["sg13g2_xor2_1", "sg13g2_a21oi_1"])
def test_the_committed_run_orders_the_cells_in_both_orders(tmp_path, slower):
    corner = corners.nominal()
    cells = ["sg13g2_inv_2", "sg13g2_a21oi_1", "sg13g2_xor2_1"]
    for cell in cells:
        _performance(tmp_path, corner, cell, 900.0 if cell == slower else 700.0)
    faster = ({"sg13g2_xor2_1", "sg13g2_a21oi_1"} - {slower}).pop()
    assert _cells(schedule.plan(cells, [corner], tmp_path)) == ["sg13g2_inv_2", slower, faster]
    # a cell without a committed run sends every cell back to its arc count
    (tmp_path / "char" / corner.name / "sg13g2_xor2_1.json").unlink()
    assert _cells(schedule.plan(cells, [corner], tmp_path)) == ["sg13g2_inv_2", "sg13g2_a21oi_1", "sg13g2_xor2_1"]


@pytest.mark.parametrize("slower", [0, 1])
def test_the_longest_job_of_either_corner_runs_first(tmp_path, slower):
    pair = corners.all_corners()
    cells = ["sg13g2_inv_2", "sg13g2_xor2_1"]
    for position, corner in enumerate(pair):
        for cell in cells:
            _performance(tmp_path, corner, cell, 900.0 if (cell == "sg13g2_xor2_1" and position == slower) else 100.0)
    jobs = schedule.plan(cells, pair, tmp_path)
    assert [(cell, corner.name) for cell, corner in jobs][2:] == [
        ("sg13g2_xor2_1", pair[slower].name), ("sg13g2_xor2_1", pair[1 - slower].name)]


def _whole_build(build, corner, source):
    for kind in ("char", "channels"):
        folder = build / kind / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        for cell in arcs.CELLS:
            performance = {"runs": 10, "points": 5, "seconds": 2.0} if kind == "char" else \
                {"runs": 4, "measure_seconds": 1.0, "fit_seconds": 0.5}
            (folder / f"{cell}.json").write_text(json.dumps({"cell": cell, "source": source,
                                                             "performance": performance}))
    for suffix in ("json", "missed.json", "figures.json"):
        (build / "channels" / f"{corner.name}.{suffix}").write_text(json.dumps({"source": source, "channels": []}))
    (build / "liberty").mkdir(exist_ok=True)
    (build / "liberty" / f"efidel_{corner.name}.lib").write_text(
        f"/* Generated by Efidel (efidel liberty) from corner {corner.name}, source hash {source} */\n")


def test_keep_copies_a_whole_corner_with_its_run(tmp_path):
    corner = corners.nominal()
    build, models = tmp_path / "build", tmp_path / "models"
    _whole_build(build, corner, stamp.current())
    run = json.loads(schedule.keep(corner, build, models, "efidel run on 8 cores").read_text())
    assert run["source"] == stamp.current() and run["run"] == "efidel run on 8 cores"
    assert len(run["files"]) == 2 * len(arcs.CELLS) + 4
    assert (models / "liberty" / f"efidel_{corner.name}.lib").exists()
    assert run["performance"]["sg13g2_a21oi_1"]["tables"]["runs"] == 10


def test_keep_refuses_a_corner_that_is_not_whole_or_not_current(tmp_path):
    corner = corners.nominal()
    build, models = tmp_path / "build", tmp_path / "models"
    _whole_build(build, corner, "e" * 64)
    with pytest.raises(CharacterisationError, match="made by other sources"):
        schedule.keep(corner, build, models, "a run")
    _whole_build(build, corner, stamp.current())
    (build / "channels" / corner.name / "sg13g2_buf_8.json").unlink()
    with pytest.raises(CharacterisationError, match="not whole"):
        schedule.keep(corner, build, models, "a run")
    assert not models.exists()


def test_the_committed_grid_needs_a_current_record(folders):
    corner, _, models = folders
    slews, loads = schedule.committed_grid("sg13g2_nand3_1", corner, models)
    data = case("nand3", "sg13g2_nand3_1")
    assert slews == data["slews"] and loads == data["loads"]
    path = models / "char" / corner.name / "sg13g2_nand3_1.json"
    path.write_text(json.dumps(json.loads(path.read_text()) | {"source": "f" * 64}))
    with pytest.raises(CharacterisationError, match="no committed grid"):
        schedule.committed_grid("sg13g2_nand3_1", corner, models)
    path.unlink()
    with pytest.raises(CharacterisationError, match="no committed grid"):
        schedule.committed_grid("sg13g2_nand3_1", corner, models)


# a corner's files from every cell
NOMINAL_ENTRY = json.loads((CASES / "channel_entry_exp.json").read_text())


def _channels(folder, corner, cell, ratio=0.5, **record):
    path = folder / "channels" / corner.name / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    entry = NOMINAL_ENTRY | {"name": f"exp/{corner.name}/{cell}/A-Y", "unseen_ratio": ratio}
    path.write_text(json.dumps({"cell": cell, "source": stamp.current(), "arcs": [], "channels": [entry]} | record))
    return path


@pytest.fixture
def corner_files(folders, tmp_path):
    """The fresh xor2_1 fitted with one miss, and the committed channels of every cell, nand3_1 with a miss."""
    corner, build, models = folders
    fresh = build / "char" / corner.name / "sg13g2_xor2_1.json"
    fresh.write_text(json.dumps(json.loads(fresh.read_text()) | {"performance": {"seconds": 29.6}}))
    _channels(build, corner, "sg13g2_xor2_1", 1.5, performance={"measure_seconds": 70.2, "fit_seconds": 10.1})
    for cell in arcs.CELLS:
        _channels(models, corner, cell, 2.5 if cell == "sg13g2_nand3_1" else 0.5)
    pending = tmp_path / "pending"
    pending.write_text("".join(f"channel:exp/{corner.name}/{cell}/A-Y  unseen points {ratio} times the bound\n"
                               for cell, ratio in (("sg13g2_xor2_1", 1.5), ("sg13g2_nand3_1", 2.5))))
    return corner, build, models, pending


def test_a_run_prints_a_line_per_cell_run_and_a_count_of_the_others(corner_files, capsys):
    corner, build, models, pending = corner_files
    library, released = schedule.write_corner(corner, SAMPLE, build, pending, models, timed=True)
    assert library.exists() and json.loads(released.read_text())["cells"] == list(arcs.CELLS)
    assert capsys.readouterr().out.splitlines() == [
        f"sg13g2_xor2_1 {corner.name}: tables 30 s, channels 80 s, 0 released, 1 missed",
        f"miss exp/{corner.name}/sg13g2_xor2_1/A-Y: channel 1.50 times the bound, left out of the released file",
        f"{corner.name}: 5 cells not run, from {models}: 4 released, 1 missed"]


def test_a_fresh_record_without_its_time_fails_before_any_file(corner_files):
    corner, build, models, pending = corner_files
    _channels(build, corner, "sg13g2_xor2_1", 1.5)
    with pytest.raises(CharacterisationError, match="sg13g2_xor2_1 at .* state no time"):
        schedule.write_corner(corner, SAMPLE, build, pending, models, timed=True)
    assert not (build / "liberty").exists() and not (build / "channels" / f"{corner.name}.json").exists()


@pytest.mark.parametrize("kind, change", [
    ("channels", lambda data: data["channels"][0].pop("parameters")),
    ("channels", lambda data: data["channels"][0]["smallest_pulse"].update(high="garbled")),
    ("channels", lambda data: data.update(channels={"not": "a list"})),
    ("channels", lambda data: data.update(cell="sg13g2_inv_2")),
    ("char", lambda data: data.pop("slews")),
    ("char", lambda data: data.update(capacitance=[])),
    ("char", lambda data: data["arcs"][0].update(sense="sideways")),
])
def test_a_garbled_record_is_named_before_any_file(corner_files, kind, change):
    corner, build, models, pending = corner_files
    path = models / kind / corner.name / "sg13g2_buf_8.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(CharacterisationError, match=str(path)):
        schedule.write_corner(corner, SAMPLE, build, pending, models)
    assert not (build / "liberty").exists() and not (build / "channels" / f"{corner.name}.json").exists()


# inputs of a run
def _load_cell(folder, corner, capacitance):
    path = folder / "char" / corner.name / "sg13g2_inv_2.json"
    data = json.loads(path.read_text())
    data["capacitance"]["A"] = {"rise": capacitance, "fall": capacitance}
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("capacitance, good", [(0.0, False), (1e-18, True), (-1e-15, False), ("garbled", False)])
def test_the_load_cell_record_must_give_a_positive_load(folders, capacitance, good):
    corner, build, models = folders
    path = _load_cell(models, corner, capacitance)
    if good:
        assert schedule.load_record(corner, build, models) == path
    else:
        with pytest.raises(CharacterisationError, match=str(path)):
            schedule.load_record(corner, build, models)


def test_the_load_cell_record_must_be_there(folders):
    corner, build, models = folders
    (models / "char" / corner.name / "sg13g2_inv_2.json").unlink()
    with pytest.raises(CharacterisationError, match="the channel load needs the tables of sg13g2_inv_2"):
        schedule.load_record(corner, build, models)


def _unreached(monkeypatch):
    def reached(*args, **options):
        raise AssertionError("an ngspice run began")
    monkeypatch.setattr(schedule, "_cell", reached)
    monkeypatch.setattr(schedule.pulses, "CellBench", reached)


def test_a_run_without_its_models_folder_stops_before_the_worker(folders, monkeypatch):
    corner, build, models = folders
    _unreached(monkeypatch)
    with pytest.raises(CharacterisationError, match=f"there is no models folder {models / 'none'}"):
        schedule.run_cells([corner], SAMPLE, build, 1, models / "none")


def test_a_run_with_a_truncated_committed_record_stops_before_the_worker(corner_files, monkeypatch):
    corner, build, models, _ = corner_files
    _unreached(monkeypatch)
    path = models / "channels" / corner.name / "sg13g2_mux2_1.json"
    path.write_text(path.read_text()[:-2])
    with pytest.raises(CharacterisationError, match=str(path)):
        schedule.run_cells([corner], SAMPLE, build, 1, models)


@pytest.mark.parametrize("name", ["a21oi_edge_swap", "shift_sign"])
def test_the_planted_faults_apply_to_the_writer_as_it_stands(tmp_path, name):
    root = Path(__file__).parent.parent
    shutil.copytree(root / "efidel", tmp_path / "efidel")
    patch = root / "tests" / "faults" / f"{name}.patch"
    applied = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(patch)], cwd=tmp_path, capture_output=True,
                             text=True, check=False)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "DELIBERATE TEST BUG" in (tmp_path / "efidel" / "schedule.py").read_text()
