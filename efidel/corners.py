"""The corners that Efidel characterises."""

from dataclasses import dataclass

from .kit import KitError, open_kit

LOW_SUPPLY_FRACTION = 0.75


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corner_name(process, vdd, temp):
    volts = f"{vdd:.2f}".replace(".", "p")
    return f"{'typ' if process == 'tt' else process}_{volts}V_{temp:g}C"


def nominal(kit=None):
    """The kit's nominal corner, from its typical library's header."""
    header = (kit or open_kit()).header()
    return Corner(corner_name("tt", header.voltage, header.temperature), "tt", header.voltage, header.temperature)


def low_supply(kit=None):
    """The sensor front end's reduced logic supply, 75% of nominal at the nominal temperature."""
    base = nominal(kit)
    vdd = round(base.vdd * LOW_SUPPLY_FRACTION, 6)
    return Corner(corner_name("tt", vdd, base.temp), "tt", vdd, base.temp)


def all_corners(kit=None):
    kit = kit or open_kit()
    return [nominal(kit), low_supply(kit)]


def find(name, kit=None):
    corners = all_corners(kit)
    for corner in corners:
        if corner.name == name:
            return corner
    raise KitError(f"unknown corner {name!r}; corners are {', '.join(c.name for c in corners)}")
