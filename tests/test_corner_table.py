import tomllib
from pathlib import Path

import pytest

from efidel import corners
from efidel.kit import KitError

LIMITS = Path(__file__).parent.parent / "signoff" / "efidel.limits.toml"


def test_the_corner_table_is_the_locked_one():
    locked = tomllib.loads(LIMITS.read_text())["corner"]
    table = corners.all_corners()
    assert [corner.name for corner in table] == [entry["name"] for entry in locked]
    for corner, entry in zip(table, locked):
        assert corner.process == entry["process"]
        assert corner.vdd == pytest.approx(entry["vdd"], abs=1e-9)
        assert corner.temp == pytest.approx(entry["temp"], abs=1e-9)


def test_the_low_supply_corner_is_three_quarters_of_nominal():
    nominal, low = corners.all_corners()
    assert low.vdd == pytest.approx(0.75 * nominal.vdd) and low.temp == nominal.temp
    assert corners.find("typ_0p90V_25C") == low and corners.find("typ_1p20V_25C") == nominal


def test_a_wrong_corner_name_lists_the_known_ones():
    with pytest.raises(KitError, match=r"unknown corner 'nokit_0p90V_25C'; corners are typ_1p20V_25C, typ_0p90V_25C"):
        corners.find("nokit_0p90V_25C")
    with pytest.raises(KitError, match="unknown corner 'typ_0p9V_25C'"):
        corners.find("typ_0p9V_25C")


def test_corner_names():
    assert corners.corner_name("tt", 0.9, 25.0) == "typ_0p90V_25C"
    assert corners.corner_name("tt", 1.2, 25.0) == "typ_1p20V_25C"
    assert corners.corner_name("ss", 1.08, -40.0) == "ss_1p08V_-40C"
