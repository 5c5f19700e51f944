import json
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
    (models / "char" / corner.name / "sg13g2_buf_8.json").unlink()
    with pytest.raises(CharacterisationError, match="sg13g2_buf_8 has neither"):
        schedule.records("char", corner, SAMPLE, build, models)


def test_a_committed_record_of_other_sources_fails(folders):
    corner, build, models = folders
    path = models / "char" / corner.name / "sg13g2_mux2_1.json"
    path.write_text(json.dumps(json.loads(path.read_text()) | {"source": "f" * 64}))
    with pytest.raises(CharacterisationError, match="made by other sources"):
        schedule.records("char", corner, SAMPLE, build, models)


def test_without_models_only_the_fresh_cells_are_written(folders):
    corner, build, _ = folders
    assert schedule.records("char", corner, SAMPLE, build) == [build / "char" / corner.name / "sg13g2_xor2_1.json"]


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
