import json
from pathlib import Path

import pytest

from efidel import synth
from efidel.liberty import write_library
from efidel.synth import SynthError

ROOT = Path(__file__).parent.parent
LIBERTY = ROOT / "models" / "liberty" / "efidel_typ_1p20V_25C.lib"
CASES = Path(__file__).parent / "cases"

# cells of designs/small.v mapped onto the committed library of the nominal corner
COUNTS = {"sg13g2_mux2_1": 4, "sg13g2_nand3_1": 12, "sg13g2_xor2_1": 8}


def test_the_small_design_maps_onto_the_committed_library(tmp_path):
    counts = synth.map_design(LIBERTY, tmp_path)
    assert counts == COUNTS
    assert all(cell.startswith("sg13g2_") for cell in counts)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(SynthError, match="missing"):
        synth.map_design(tmp_path / "none.lib", tmp_path)


def test_a_garbled_library_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBERTY.read_text()[:2000])
    with pytest.raises(SynthError, match="yosys failed"):
        synth.map_design(garbled, tmp_path / "run")


def test_a_library_without_the_mapped_cells_fails(tmp_path):
    nand = tmp_path / "nand.lib"
    write_library([json.loads((CASES / "characterisation_nand3.json").read_text())], nand, "nand")
    with pytest.raises(SynthError, match="yosys failed"):
        synth.map_design(nand, tmp_path / "run")


def test_a_warning_fails(tmp_path):
    with pytest.raises(SynthError, match="yosys warned"):
        synth.map_design(LIBERTY, tmp_path, design=CASES / "undriven.v")
