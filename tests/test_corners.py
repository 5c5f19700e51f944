import pytest

from benches import corners

LIMITS = """
[[corner]]
name = "typ_1p20V_25C"
vdd = 1.2
[[corner]]
name = "typ_0p90V_25C"
vdd = 0.9
"""


def _files(tmp_path, libs, rows):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text("".join(f'[[corner]]\nname = "{name}"\nlib = ["{name}.lib"]\n' for name in libs))
    (tmp_path / "pending").write_text("".join(f"brief:library-{name}  tool: no lib yet\n" for name in rows))
    return tmp_path / "config.toml", tmp_path / "limits.toml", tmp_path / "pending"


def test_each_corner_has_a_lib_or_a_row(tmp_path):
    assert corners.problems(*_files(tmp_path, ["typ_1p20V_25C"], ["typ_0p90V_25C"])) == []
    assert corners.problems(*_files(tmp_path, ["typ_1p20V_25C", "typ_0p90V_25C"], [])) == []


def test_a_corner_with_neither_fails(tmp_path):
    assert corners.problems(*_files(tmp_path, ["typ_1p20V_25C"], [])) == \
        [f"typ_0p90V_25C has no lib in {tmp_path / 'config.toml'} and no row brief:library-typ_0p90V_25C in "
         f"{tmp_path / 'pending'}"]


def test_a_row_for_a_corner_with_a_lib_or_no_corner_fails(tmp_path):
    assert corners.problems(*_files(tmp_path, ["typ_1p20V_25C", "typ_0p90V_25C"], ["typ_0p90V_25C"])) == \
        ["typ_0p90V_25C has a lib, so the row brief:library-typ_0p90V_25C must go"]
    assert corners.problems(*_files(tmp_path, ["typ_1p20V_25C", "typ_0p90V_25C"], ["nokit_1p20V_25C"])) == \
        ["the row brief:library-nokit_1p20V_25C names no locked corner"]


def test_missing_or_garbled_inputs_fail(tmp_path):
    config, limits, pending = _files(tmp_path, ["typ_1p20V_25C"], ["typ_0p90V_25C"])
    with pytest.raises(corners.CornerError, match="cannot read"):
        corners.problems(tmp_path / "none.toml", limits, pending)
    limits.write_text("[[corner]\nname = ")
    with pytest.raises(corners.CornerError, match="cannot read"):
        corners.problems(config, limits, pending)
    limits.write_text("kind = 'models'\n")
    with pytest.raises(corners.CornerError, match="without a name"):
        corners.problems(config, limits, pending)
    limits.write_text(LIMITS)
    pending.write_text("brief:library-typ_0p90V_25C\n")
    with pytest.raises(corners.CornerError, match="not a key and a reason"):
        corners.problems(config, limits, pending)


def test_the_project_itself_agrees():
    assert corners.problems("signoff/efidel.toml", "signoff/efidel.limits.toml", "signoff/pending") == []
