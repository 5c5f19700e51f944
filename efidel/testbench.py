"""One deck per cell and corner, loaded once, for the NLDM runs and the pulse trains alike."""

import itertools
from pathlib import Path
from string import Template

from . import arcs as arc_rules
from . import ngspice
from .kit import open_kit

DECKS = Path(__file__).parent / "decks"

# pulse slots of the train source
SLOTS = 48
UNUSED = 1e-6  # unused slots wait this long past the end of the run
SPACING = 1e-8

# the switches that put an input on its ideal source or on its driver
CLOSED = 1.0
OPEN = 1e15

_SERIAL = itertools.count(1)


class CharacterisationError(RuntimeError):
    """A run or measurement that failed, naming the cell, arc, point and log."""


class Testbench:
    """A cell's deck, loaded once into the process's libngspice, with its own run folder and log.

    Every input has an ideal PWL source behind a resistor that either closes (1 ohm) or opens
    (1e15 ohm), and one sg13g2_inv_2 driver can be switched onto any input the same way, so the NLDM
    runs and the pulse trains share the loaded models. The driver has a supply of its own, so that
    the leakage runs see only the cell's.
    """

    error = CharacterisationError
    newest = False
    template = "cell.sp"

    def __init__(self, cell, corner, run_folder, kit=None):
        self.kit = kit or open_kit()
        self.cell, self.corner = cell, corner
        self.folder = Path(run_folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log = self.folder / "ngspice.log"
        self.log.write_text("")
        self.ports = self.kit.ports(cell)
        self.output = arc_rules.FUNCTIONS[cell][0]
        self.inputs = arc_rules.inputs_of(self.ports, self.output)
        self.spice = ngspice.instance()
        self.runs = 0
        self.ideal = None
        self._load()

    def substitute(self, template, **fields):
        """A deck template filled with the kit, corner and cell."""
        text = Template((DECKS / template).read_text()).substitute(
            cell=self.cell, corner=self.corner.name, models="\n".join(self.kit.model_lines()),
            netlist=self.kit.netlist, temp=f"{self.corner.temp:g}", vdd=f"{self.corner.vdd:g}",
            ports=" ".join(self.ports).replace("VDD", "vdd").replace("VSS", "vss"), output=self.output, **fields)
        return text.splitlines()

    def defaults(self):
        """The deck's own parameters of the train and the drivers."""
        values = {"ramp": 100e-12, "base": 0.0, "cload": 1e-15}
        for k in range(SLOTS):
            values |= {f"s{k}": UNUSED + k * SPACING, f"w{k}": 1e-9}
        for pin in self.inputs:
            values |= {f"select_{pin.lower()}": 0.0, f"level_{pin.lower()}": 0.0}
        return values

    def deck(self):
        values = self.defaults()
        head = ("ramp", "base", "cload")
        slots = " ".join(f"{name}={value:.9e}" for name, value in values.items() if name not in head)
        points = ["0 {base*vdd}"]
        for k in range(SLOTS):
            rise = f"min(w{k},ramp)"
            peak = f"{{vdd*(base+(1-2*base)*{rise}/ramp)}}"
            points += [f"{{s{k}}} {{base*vdd}}", f"{{s{k}+{rise}}} {peak}", f"{{s{k}+w{k}+1f}} {peak}",
                       f"{{s{k}+w{k}+1f+{rise}}} {{base*vdd}}"]
        sources = []
        for pin in self.inputs:
            level = f"{{vdd*level_{pin.lower()}}}"
            sources += [f"v_{pin} ideal_{pin} 0 pwl(0 {level} 1 {level})", f"r_ideal_{pin} ideal_{pin} {pin} {CLOSED:g}"]
        return self.substitute(self.template, parameters=f".param {slots}", train=" ".join(points),
                               sources="\n".join(sources), drivers="\n".join(self.drivers()),
                               head=" ".join(f"{name}={values[name]:.9e}" for name in head))

    def drivers(self):
        return ["xdrive drive train vdd_drive vss sg13g2_inv_2"] + [f"r_drive_{pin} drive {pin} {OPEN:g}"
                                                                     for pin in self.inputs]

    def settle(self, settings):
        """Set the deck's parameters and reload the circuit from its deck, with every other one at its default."""
        for name, value in (self.defaults() | settings).items():
            self.spice.checked(f"alterparam {name}={value:.9e}")
        self.spice.checked("reset")
        self.ideal = None

    def connect(self, ideal, related=None):
        """Every input on its ideal source (NLDM runs), or the related one on the driver (pulse trains).

        A reset brings back the deck's own values, so the NLDM runs begin from the deck's parameters,
        and the last train's breakpoints cannot move their time steps.
        """
        if ideal and self.ideal is not True:
            self.settle({})
        self.ideal = ideal
        for pin in self.inputs:
            driven = not ideal and pin == related
            self.spice.checked(f"alter r_ideal_{pin.lower()} {OPEN if driven else CLOSED:g}")
            self.spice.checked(f"alter r_drive_{pin.lower()} {CLOSED if driven else OPEN:g}")

    def _flush(self):
        with self.log.open("a") as handle:
            handle.write("\n".join(self.spice.lines) + "\n")
        self.spice.lines.clear()

    def select(self):
        self.spice.select(self.title, self.newest)

    def _load(self):
        lines = self.deck()
        lines[0] = f"{lines[0]}, bench {next(_SERIAL)}"
        self.title = lines[0]
        (self.folder / "deck.sp").write_text("\n".join(lines) + "\n")
        for path in self.kit.osdi:
            self.spice.checked(f"osdi {path}")
        try:
            self.spice.circuit(lines)
        except ngspice.SpiceError as error:
            raise self.error(f"{self.cell} at {self.corner.name}: {error}; log {self.log}") from error
        finally:
            self._flush()
