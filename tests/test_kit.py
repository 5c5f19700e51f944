import re
from pathlib import Path

import pytest

from efidel import kit as kit_module
from efidel.kit import (DEFAULT_PDK_ROOT, KIT, KitError, THRESHOLDS, lef_area, liberty_max_capacitance, open_kit, read,
                        read_header, subckt_ports)

CASES = Path(__file__).parent / "cases"

LEF = """\
MACRO efidel_case_nor2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN efidel_case_nor2 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END efidel_case_nor2

MACRO efidel_case_nor2_2
  CLASS CORE ;
  SIZE 3.36 BY 3.78 ;
END efidel_case_nor2_2

MACRO efidel_case_nosize
  CLASS CORE ;
  ORIGIN 0 0 ;
END efidel_case_nosize
"""

LIBERTY = """\
library (efidel_case) {
  capacitive_load_unit (1,pf);
  cell (efidel_case_nand2) {
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.0841;
      timing () {
        related_pin : "A";
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0031;
    }
  }
  cell (efidel_case_nand2_2) {
    pin (Y) {
      direction : output;
      max_capacitance : 0.1726;
      timing () {
        related_pin : "A";
      }
    }
  }
  cell (efidel_case_inv) {
    pin (A) {
      direction : input;
      capacitance : 0.0027;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.0593;
      timing () {
        related_pin : "A";
      }
    }
  }
}
"""


@pytest.fixture(scope="module")
def kit():
    return open_kit()


# library header
def test_real_header(kit):
    header = read_header(read(kit.typical_liberty))
    assert header.library == "sg13g2_stdcell_typ_1p20V_25C"
    assert header.voltage == 1.2
    assert header.temperature == 25
    assert header.thresholds == THRESHOLDS


def test_case_header():
    header = read_header(read(CASES / "header_typical.lib"))
    assert (header.library, header.voltage, header.temperature, header.process) == ("efidel_case_typ", 1.08, 125, 1)


@pytest.mark.parametrize("name, message", [
    ("header_garbled.lib", "nom_voltage is not a number"),
    ("header_no_temperature.lib", "no nom_temperature"),
    ("header_no_library.lib", "no library group"),
    ("header_process_2.lib", "nom_process 2"),
    ("header_threshold_70.lib", "slew_upper_threshold_pct_fall"),
    ("header_derate_half.lib", "slew_derate_from_library"),
])
def test_bad_header(name, message):
    with pytest.raises(KitError, match=message):
        read_header(read(CASES / name))


@pytest.mark.parametrize("voltage, good", [("0", False), ("0.01", True), ("4.99", True), ("5", False)])
def test_header_voltage_limits(voltage, good):
    text = read(CASES / "header_typical.lib").replace("nom_voltage : 1.08;", f"nom_voltage : {voltage};")
    if good:
        assert read_header(text).voltage == float(voltage)
    else:
        with pytest.raises(KitError, match="nom_voltage"):
            read_header(text)


def test_threshold_written_as_float_is_accepted():
    text = read(CASES / "header_typical.lib").replace("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 50.0;")
    assert read_header(text).thresholds["input_threshold_pct_rise"] == 50


# opening the kit
def test_wrong_kit():
    with pytest.raises(KitError, match="nokit"):
        open_kit("nokit")


@pytest.mark.parametrize("value", [None, ""])
def test_an_unset_or_empty_pdk_root_takes_the_default(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    assert open_kit().root == Path(DEFAULT_PDK_ROOT) / KIT


def test_the_default_pdk_root_without_a_kit_says_so(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(kit_module, "DEFAULT_PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=f"PDK_ROOT is not set, so {tmp_path} is taken"):
        open_kit()


def test_a_set_pdk_root_is_taken_over_the_default(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=f"has no {tmp_path}/{KIT}/") as error:
        open_kit()
    assert "PDK_ROOT is not set" not in str(error.value)


def test_setup_takes_the_same_default():
    root = Path(__file__).parent.parent
    for script in (".ci/setup", ".ci/run"):
        defaults = re.findall(r"\$\{PDK_ROOT:-([^}]*)\}", (root / script).read_text())
        assert defaults and set(defaults) == {DEFAULT_PDK_ROOT}, script


def test_empty_pdk_root(tmp_path):
    with pytest.raises(KitError, match="has no"):
        open_kit(pdk_root=tmp_path)


# netlist ports
def test_nand3_ports(kit):
    assert subckt_ports(read(kit.netlist), "sg13g2_nand3_1") == ["Y", "A", "B", "C", "VDD", "VSS"]


@pytest.mark.parametrize("cell", ["sg13g2_nand3", "sg13g2_nand3_1x"])
def test_unknown_subckt(kit, cell):
    with pytest.raises(KitError, match="no subcircuit"):
        subckt_ports(read(kit.netlist), cell)


# cell area
def test_lef_area():
    # 2.4 um by 3.78 um, and the _2 macro that follows is not read instead
    assert lef_area(LEF, "efidel_case_nor2") == pytest.approx(9.072, abs=1e-9)
    assert lef_area(LEF, "efidel_case_nor2_2") == pytest.approx(12.7008, abs=1e-9)


def test_lef_no_size():
    with pytest.raises(KitError, match="no SIZE"):
        lef_area(LEF, "efidel_case_nosize")


def test_lef_no_macro():
    with pytest.raises(KitError, match="no macro"):
        lef_area(LEF, "efidel_case_nor")


# output load limit
def test_max_capacitance_in_farads():
    assert liberty_max_capacitance(LIBERTY, "efidel_case_nand2", "Y") == pytest.approx(84.1e-15, rel=1e-12)
    assert liberty_max_capacitance(LIBERTY, "efidel_case_nand2_2", "Y") == pytest.approx(172.6e-15, rel=1e-12)
    assert liberty_max_capacitance(LIBERTY, "efidel_case_inv", "Y") == pytest.approx(59.3e-15, rel=1e-12)


def test_max_capacitance_without_unit():
    with pytest.raises(KitError, match="pF"):
        liberty_max_capacitance(LIBERTY.replace("(1,pf)", "(1,ff)"), "efidel_case_nand2", "Y")
    with pytest.raises(KitError, match="pF"):
        liberty_max_capacitance(LIBERTY.replace("  capacitive_load_unit (1,pf);\n", ""), "efidel_case_nand2", "Y")


@pytest.mark.parametrize("cell, pin, message", [
    ("efidel_case_nand2", "Z", "no max_capacitance"),
    ("efidel_case_nand2", "A", "no max_capacitance"),
    ("efidel_case_inv", "A", "no max_capacitance"),
    ("efidel_case_nor2", "Y", "no cell"),
])
def test_max_capacitance_missing(cell, pin, message):
    with pytest.raises(KitError, match=message):
        liberty_max_capacitance(LIBERTY, cell, pin)
