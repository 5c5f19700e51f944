"""Where the IHP sg13g2 kit keeps its netlists, models and library header."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"
TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"

# where .ci/setup looks when PDK_ROOT is unset or empty
DEFAULT_PDK_ROOT = "/opt/pdk"

# sections that a tt corner loads, as the sign-off command loads them
MODEL_SECTIONS = (
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"),
    ("cornerHBT.lib", "hbt_typ"),
    ("cornerDIO.lib", "dio_tt"),
)

THRESHOLDS = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}


class KitError(RuntimeError):
    """A kit that is missing, unknown or does not say what we need."""


@dataclass(frozen=True)
class Header:
    library: str
    voltage: float
    temperature: float
    process: float
    thresholds: dict


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def models(self):
        return self.root / "libs.tech" / "ngspice" / "models"

    @property
    def osdi(self):
        return sorted((self.root / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))

    @property
    def netlist(self):
        return self.root / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"

    @property
    def lef(self):
        return self.root / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"

    @property
    def typical_liberty(self):
        return self.root / "libs.ref" / LIBRARY / "lib" / TYPICAL_LIBERTY

    def model_lines(self):
        """The deck lines that load the tt device models."""
        lines = [f".lib {self.models / name} {section}" for name, section in MODEL_SECTIONS]
        return lines + [f".include {self.models / 'sg13g2_bondpad.lib'}"]

    def ports(self, cell):
        """Ports of a cell's subcircuit, in netlist order."""
        return subckt_ports(read(self.netlist), cell)

    def area(self, cell):
        return lef_area(read(self.lef), cell)

    def max_capacitance(self, cell, pin):
        """The design limit on an output's load, from the kit's typical library."""
        return liberty_max_capacitance(read(self.typical_liberty), cell, pin)

    def header(self):
        return read_header(read(self.typical_liberty))


def open_kit(name=KIT, pdk_root=None):
    if name != KIT:
        raise KitError(f"unknown kit {name!r}: Efidel characterises {KIT} only")
    base = pdk_root or os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT
    root = Path(base) / name
    kit = Kit(name, root)
    for path in (kit.netlist, kit.models, kit.typical_liberty, kit.lef):
        if not path.exists():
            unset = "" if pdk_root or os.environ.get("PDK_ROOT") else f" (PDK_ROOT is not set, so {base} is taken)"
            raise KitError(f"kit {name} has no {path}{unset}")
    return kit


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}") from error


def _library_attributes(text):
    match = re.search(r"^\s*library\s*\(\s*([^)\s]+)\s*\)\s*\{", text, re.M)
    if not match:
        raise KitError("no library group in the Liberty header")
    body = text[match.end():]
    end = re.search(r"^\s*(cell|lu_table_template|operating_conditions|wire_load)\b", body, re.M)
    body = body[: end.start()] if end else body
    attributes = dict(re.findall(r"^\s*(\w+)\s*:\s*\"?([^;\"]*)\"?\s*;", body, re.M))
    return match[1], attributes


def _number(attributes, key):
    if key not in attributes:
        raise KitError(f"the Liberty header has no {key}")
    try:
        return float(attributes[key])
    except ValueError as error:
        raise KitError(f"the Liberty header's {key} is not a number: {attributes[key]!r}") from error


def read_header(text):
    """Nominal voltage, temperature and process, and the thresholds, of a Liberty file."""
    library, attributes = _library_attributes(text)
    header = Header(
        library=library,
        voltage=_number(attributes, "nom_voltage"),
        temperature=_number(attributes, "nom_temperature"),
        process=_number(attributes, "nom_process"),
        thresholds={key: _number(attributes, key) for key in THRESHOLDS},
    )

    # nom_process names no model section, so tt comes from this being the typical library
    if header.process != 1:
        raise KitError(f"{library} states nom_process {attributes['nom_process']}, not the typical 1")
    wrong = {key: value for key, value in header.thresholds.items() if value != THRESHOLDS[key]}
    if wrong:
        raise KitError(f"{library} has thresholds we do not measure by: {wrong}")
    if not 0 < header.voltage < 5:
        raise KitError(f"{library} states nom_voltage {header.voltage}")
    return header


def subckt_ports(text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise KitError(f"the kit netlist has no subcircuit {cell}")
    return match[1].split()


def lef_area(text, cell):
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"the kit LEF has no macro {cell}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match[1], re.M)
    if not size:
        raise KitError(f"the kit LEF gives {cell} no SIZE")
    return round(float(size[1]) * float(size[2]), 6)


def liberty_max_capacitance(text, cell, pin):
    if not re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)", text):
        raise KitError("the kit library does not state its loads in pF")
    start = re.search(rf"^\s*cell\s*\(\s*{re.escape(cell)}\s*\)", text, re.M)
    if not start:
        raise KitError(f"the kit library has no cell {cell}")
    following = re.search(r"^\s*cell\s*\(", text[start.end():], re.M)
    body = text[start.end(): start.end() + following.start()] if following else text[start.end():]
    opening = re.search(rf"^\s*pin\s*\(\s*{re.escape(pin)}\s*\)\s*\{{", body, re.M)
    found = opening and re.search(r"^\s*max_capacitance\s*:\s*([\d.eE+-]+)\s*;", _group(body, opening.end()), re.M)
    if not found:
        raise KitError(f"the kit library gives {cell} {pin} no max_capacitance")
    return float(found[1]) * 1e-12


def _group(text, start):
    """Text of a Liberty group from just inside its opening brace to its closing one."""
    depth = 1
    for position in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[start:position]
    raise KitError("a Liberty group is not closed")
