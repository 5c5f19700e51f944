"""One deck per cell and corner, loaded once, for the NLDM runs and the pulse runs alike."""

import itertools
from pathlib import Path
from string import Template

from . import arcs as arc_rules
from . import ngspice
from .kit import open_kit

DECKS = Path(__file__).parent / "decks"

# the switches that put an input on its ideal source or on its driver
CLOSED = 1.0
OPEN = 1e15
TIMESTEP_TOO_SMALL = "Timestep too small"
# truncation-error tolerance of the deck; the pulse runs set their own
TRTOL = 0.15

_SERIAL = itertools.count(1)


class CharacterisationError(RuntimeError):
    """A run or measurement that failed, naming the cell, arc, point and log."""


class Testbench:
    """A cell's deck, loaded once into the process's libngspice, with its own run folder and log.

    Every input has an ideal PWL source behind a resistor that either closes (1 ohm) or opens
    (1e15 ohm), and one sg13g2_inv_2 driver can be switched onto any input the same way, so the NLDM
    runs and the pulse runs share the loaded models. Every run edits its sources and the load in place
    with alter, so no run reloads the deck. The driver has a supply of its own, so that the leakage
    runs see only the cell's.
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
        self.repeats = 0
        self._load()

    def substitute(self, template, **fields):
        """A deck template filled with the kit, corner and cell."""
        text = Template((DECKS / template).read_text()).substitute(
            cell=self.cell, corner=self.corner.name, models="\n".join(self.kit.model_lines()),
            netlist=self.kit.netlist, temp=f"{self.corner.temp:g}", vdd=f"{self.corner.vdd:g}",
            ports=" ".join(self.ports).replace("VDD", "vdd").replace("VSS", "vss"), output=self.output, **fields)
        return text.splitlines()

    def deck(self):
        sources = []
        for pin in self.inputs:
            sources += [f"v_{pin} ideal_{pin} 0 pwl(0 0 1 0)", f"r_ideal_{pin} ideal_{pin} {pin} {CLOSED:g}"]
        return self.substitute(self.template, sources="\n".join(sources), drivers="\n".join(self.drivers()))

    def drivers(self):
        return ["xdrive drive train vdd_drive vss sg13g2_inv_2"] + [f"r_drive_{pin} drive {pin} {OPEN:g}"
                                                                     for pin in self.inputs]

    def connect(self, ideal, related=None):
        """Every input on its ideal source (NLDM runs), or the related one on the driver (pulse runs).

        The source that the run leaves idle goes back to the deck's flat PWL, since the breakpoints of
        the last edge or pulse on it would otherwise move the next run's time steps.
        """
        self.source("v_train" if ideal else f"v_{related}", [(0.0, 0.0), (1.0, 0.0)])
        for pin in self.inputs:
            driven = not ideal and pin == related
            self.spice.checked(f"alter r_ideal_{pin.lower()} {OPEN if driven else CLOSED:g}")
            self.spice.checked(f"alter r_drive_{pin.lower()} {CLOSED if driven else OPEN:g}")

    def hold(self, pin, level):
        """An input's ideal source held at a logic level."""
        volts = self.corner.vdd if level else 0.0
        self.source(f"v_{pin}", [(0.0, volts), (1.0, volts)])

    def source(self, name, pairs):
        """A PWL source edited in place; its breakpoints are the new ones from the next transient on."""
        self.spice.checked(f"alter @{name.lower()}[pwl] = [ {' '.join(f'{t:.6e} {v:.6g}' for t, v in pairs)} ]")

    def transient(self, stop, step, trtol=TRTOL):
        """A transient to stop at the given largest step and truncation tolerance; returns the step that ran.

        ngspice can stop with "Timestep too small" where its time grid lands within rounding of a source's
        breakpoint, which happened once in each of about 5000 NLDM runs of sg13g2_mux2_1 at 0.9 V and the
        pulse runs of sg13g2_xor2_1 at 1.2 V. Such a run is repeated once at half the step, which only
        refines it, and counted. Any other failure, or a second one, is an error.
        """
        try:
            self.spice.checked(f"option trtol={trtol!r}")
            self.spice.checked("destroy all")
            self.spice.checked(f"tran 1p {stop:.6e} 0 {float(step)!r}")
            return step
        except ngspice.SpiceError as error:
            if TIMESTEP_TOO_SMALL not in str(error):
                raise
        finer = float(f"{step / 2:.2e}")
        self.repeats += 1
        self.spice.checked("destroy all")
        self.spice.checked(f"tran 1p {stop:.6e} 0 {finer!r}")
        return finer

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
