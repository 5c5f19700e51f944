"""The corners that Efidel characterises."""

from dataclasses import dataclass

from .kit import KitError, open_kit

LOW_SUPPLY_FRACTION = 0.75

# Top of the slew index. At the nominal corner it is the kit's 2.5 ns. At 0.9 V the slowest
# transition of the six cells is the sg13g2_nand3_1 fall into its 300 fF max_capacitance, 5.23 ns
# behind a 2.5 ns input and 5.31 ns behind a 6 ns one, so the index there ends at 6 ns.
NOMINAL_SLEW_TOP = 2.5e-9
LOW_SUPPLY_SLEW_TOP = 6e-9


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    slew_top: float | None = None


def corner_name(process, vdd, temp):
    volts = f"{vdd:.2f}".replace(".", "p")
    return f"{'typ' if process == 'tt' else process}_{volts}V_{temp:g}C"


def nominal(kit=None):
    """The kit's nominal corner, from its typical library's header."""
    header = (kit or open_kit()).header()
    return Corner(corner_name("tt", header.voltage, header.temperature), "tt", header.voltage, header.temperature,
                  NOMINAL_SLEW_TOP)


def low_supply(kit=None):
    """The sensor front end's reduced logic supply, 75% of nominal at the nominal temperature."""
    base = nominal(kit)
    vdd = round(base.vdd * LOW_SUPPLY_FRACTION, 6)
    return Corner(corner_name("tt", vdd, base.temp), "tt", vdd, base.temp, LOW_SUPPLY_SLEW_TOP)


def all_corners(kit=None):
    kit = kit or open_kit()
    return [nominal(kit), low_supply(kit)]


def find(name, kit=None):
    corners = all_corners(kit)
    for corner in corners:
        if corner.name == name:
            return corner
    raise KitError(f"unknown corner {name!r}; corners are {', '.join(c.name for c in corners)}")
