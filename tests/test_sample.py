import tomllib
from pathlib import Path

import pytest

from benches import sample

ROOT = Path(__file__).parent.parent


def _list(tmp_path, text):
    path = tmp_path / "sample"
    path.write_text(text)
    return path


def test_the_ci_sample_covers_every_locked_corner():
    found = sample.read(ROOT / sample.SAMPLE)
    locked = [corner["name"] for corner in tomllib.loads((ROOT / "signoff/efidel.limits.toml").read_text())["corner"]]
    assert list(found) == locked
    assert found == {"typ_1p20V_25C": ["sg13g2_inv_2", "sg13g2_a21oi_1"],
                     "typ_0p90V_25C": ["sg13g2_inv_2", "sg13g2_xor2_1"]}


def test_ci_runs_the_sample_from_the_list():
    script = (ROOT / ".ci/run").read_text()
    assert "benches.sample" in script and "sg13g2_xor2_1" not in script


def test_the_list_prints_one_line_per_corner(tmp_path, capsys):
    path = _list(tmp_path, "# comment\ntyp_1p20V_25C sg13g2_inv_2 sg13g2_nand3_1  # two\n\ntyp_0p90V_25C sg13g2_inv_2\n")
    assert sample.main(["--list", str(path)]) == 0
    assert capsys.readouterr().out == "typ_1p20V_25C sg13g2_inv_2 sg13g2_nand3_1\ntyp_0p90V_25C sg13g2_inv_2\n"


@pytest.mark.parametrize("text, message", [
    ("typ_1p20V_25C sg13g2_inv_2 sg13g2_nand9_1\n", "unknown cells sg13g2_nand9_1"),
    ("nokit_1p20V_25C sg13g2_inv_2\n", "unknown corner nokit_1p20V_25C"),
    ("typ_1p20V_25C sg13g2_a21oi_1\n", "needs sg13g2_inv_2"),
    ("typ_1p20V_25C sg13g2_inv_2\ntyp_1p20V_25C sg13g2_inv_2\n", "listed twice"),
    ("typ_1p20V_25C sg13g2_inv_2 sg13g2_inv_2\n", "listed twice"),
    ("# nothing\n", "lists no corner"),
])
def test_a_wrong_list_fails(tmp_path, capsys, text, message):
    path = _list(tmp_path, text)
    with pytest.raises(sample.SampleError, match=message):
        sample.read(path)
    assert sample.main(["--list", str(path)]) == 1
    assert message in capsys.readouterr().err


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(sample.SampleError, match="cannot read"):
        sample.read(tmp_path / "none")
