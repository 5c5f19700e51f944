"""Pulse trains and the smallest propagating pulse, with the cell behind sg13g2_inv_2 drivers or ideal ramps."""

from dataclasses import dataclass

import numpy as np

from . import measure, ngspice
from .characterise import FIRST_EDGE, Bench
from .testbench import SLOTS, SPACING, UNUSED, CharacterisationError, Testbench

BISECTION_STEPS = 14
PILOT_TRIES = 5


class PulseError(CharacterisationError):
    """A pulse run or measurement that failed."""


@dataclass
class Pulse:
    """One input pulse at the cell's pin and what came out."""
    width_in: float          # at the cell's input, between its 50% crossings
    width_out: float | None  # None where the output never crossed
    first_delay: float | None
    second_delay: float | None

    @property
    def propagated(self):
        return self.width_out is not None

    def sample(self, steady):
        """(T, delta of the second edge) with the first edge's steady delay d1.

        T = width_in - d1 and delta_2 = width_out - width_in + d1, so that a channel whose first edge
        takes its steady delay puts out this pulse's width.
        """
        if not self.propagated:
            return None
        return self.width_in - steady, self.width_out - self.width_in + steady


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def extract(time, pin, output, vdd, windows, input_first, output_first):
    """Pulses in each window [start, stop): the input must cross twice, the output twice or never."""
    pulses = []
    level = vdd / 2
    for start, stop in windows:
        ins = sorted([(t, "first") for t in measure.crossings(time, pin, level, input_first) if start <= t < stop]
                     + [(t, "second") for t in measure.crossings(time, pin, level, opposite(input_first)) if start <= t < stop])
        outs = sorted([(t, "first") for t in measure.crossings(time, output, level, output_first) if start <= t < stop]
                      + [(t, "second") for t in measure.crossings(time, output, level, opposite(output_first)) if start <= t < stop])
        if not ins:
            pulses.append(None)
            continue
        if [kind for _, kind in ins] != ["first", "second"]:
            raise measure.MeasureError(f"input crosses {len(ins)} times between {start * 1e9:.4g} and {stop * 1e9:.4g} ns, "
                                       "not once each way in order")
        width_in = ins[1][0] - ins[0][0]
        if not outs:
            pulses.append(Pulse(width_in, None, None, None))
            continue
        if [kind for _, kind in outs] != ["first", "second"] or outs[0][0] < ins[0][0]:
            raise measure.MeasureError(f"output crosses {len(outs)} times between {start * 1e9:.4g} and {stop * 1e9:.4g} ns, "
                                       "not once each way after the input")
        pulses.append(Pulse(width_in, outs[1][0] - outs[0][0], outs[0][0] - ins[0][0], outs[1][0] - ins[1][0]))
    return pulses


def train_times(widths, quiet, ramp, lead=None):
    """Start of each slot, each pulse following the quiet time after the previous pulse has ended.

    The first pulse starts lead after the first edge time (default: the quiet time).
    """
    starts, now = [], FIRST_EDGE + (quiet if lead is None else lead)
    for width in widths:
        starts.append(now)
        now += width + min(width, ramp) + quiet
    return starts, now


class PulseBench(Testbench):
    """The pulse trains: an sg13g2_inv_2 driver on the related input, the others held, set by alterparam."""

    error = PulseError
    newest = True

    def run(self, arc, polarity, widths, quiet, slew, load, step, where, condition=True, tail=None):
        """One transient of pulses at the driver's input; returns the pulses seen at the cell.

        polarity is the cell input's pulse: "high" idles low and pulses high. A conditioning pulse of
        the quiet time's width goes first and is not returned, so that every returned pulse follows
        the quiet time after a transition, as every NLDM edge does, and none starts from the operating
        point, where a stack's inner nodes hold another state. The run ends tail after the last pulse,
        by default the quiet time.
        """
        widths = ([quiet] if condition else []) + list(widths)
        if len(widths) > SLOTS:
            raise PulseError(f"{len(widths)} pulses do not fit in {SLOTS} slots")
        ramp = measure.ramp_time(slew)
        # the conditioning pulse starts from the operating point, so it needs no quiet time ahead of it
        starts, stop = train_times(widths, quiet, ramp, 0.0 if condition else None)
        if tail is not None:
            stop += tail - quiet
        settings = {"ramp": ramp, "base": 1.0 if polarity == "high" else 0.0, "cload": load}
        for pin in self.inputs:
            settings[f"select_{pin.lower()}"] = 1.0 if pin == arc.related else 0.0
            settings[f"level_{pin.lower()}"] = float(dict(arc.side).get(pin, 0))
        for k in range(SLOTS):
            settings[f"s{k}"] = starts[k] if k < len(widths) else stop + UNUSED + k * SPACING
            settings[f"w{k}"] = widths[k] if k < len(widths) else 1e-9
        self.runs += 1
        try:
            self.select()
            self.settle(settings)
            self.connect(False, arc.related)
            self.spice.checked("destroy all")
            self.spice.checked(f"tran 1p {stop + FIRST_EDGE:.6e} 0 {step:.3e}")
            time = self.spice.vector("time")
            pin = self.spice.vector(arc.related.lower())
            output = self.spice.vector(self.output.lower())
        except ngspice.SpiceError as error:
            raise PulseError(f"{self.cell} {where}: {error}; log {self.log}") from error
        finally:
            self._flush()
        windows = list(zip(starts, starts[1:] + [stop]))[1 if condition else 0:]
        self.last = (time, pin, output, windows)
        input_first = "rise" if polarity == "high" else "fall"
        output_first = input_first if arc.sense == "positive_unate" else opposite(input_first)
        try:
            return extract(time, pin, output, self.corner.vdd, windows, input_first, output_first)
        except measure.MeasureError as error:
            raise PulseError(f"{self.cell} {where}: {error}; log {self.log}") from error


class IdealPulseBench(PulseBench):
    """The same cell and load with ideal ramps on its pins; the slew is then the pin's own."""

    template = "pulses_ideal.sp"

    def connect(self, ideal, related=None):
        if ideal:
            raise PulseError("the ideal-ramp pulse testbench has no NLDM sources")
        self.ideal = False

    def drivers(self):
        # the train idles at the driver's input level, so the pin follows its complement
        return [f"b_{pin} {pin} 0 v={{select_{pin.lower()}}}*({{vdd}}-v(train))+(1-{{select_{pin.lower()}}})*{{vdd*level_{pin.lower()}}}"
                for pin in self.inputs]


class CellBench(PulseBench, Bench):
    """Both stages of a cell on one loaded deck, so its models are read once per corner."""


def smallest_pulse(bench, arc, polarity, low, high, quiet, slew, load, step, where):
    """Bisection of the driver's input width, a fixed count of steps from a bracket checked at both ends.

    Returns (driver width, pulse at the cell) at the smallest width found that propagates.
    """
    def one(width):
        pulse = bench.run(arc, polarity, [width], quiet, slew, load, step, f"{where}, pulse {width * 1e12:.4g} ps")[0]
        return pulse

    low_pulse, high_pulse = one(low), one(high)
    if low_pulse is not None and low_pulse.propagated:
        raise PulseError(f"{bench.cell} {where}: a {low * 1e12:.4g} ps pulse already propagates, so it brackets nothing")
    if high_pulse is None or not high_pulse.propagated:
        raise PulseError(f"{bench.cell} {where}: a {high * 1e12:.4g} ps pulse does not propagate, so it brackets nothing")
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        pulse = one(middle)
        if pulse is not None and pulse.propagated:
            high, high_pulse = middle, pulse
        else:
            low = middle
    return high, high_pulse


def train_widths(smallest, count, span=20.0):
    """Driver widths from the smallest that propagates to span times it, closest near the edge."""
    if count < 3 or not smallest > 0:
        raise PulseError(f"a train needs at least three widths and a positive smallest width, not {count} and {smallest}")
    offsets = np.geomspace(1e-3, 1.0, count - 1)
    return [smallest] + [float(smallest * (1 + (span - 1) * offset)) for offset in offsets]


def halfway(widths):
    return [float((a + b) / 2) for a, b in zip(widths, widths[1:])]


def transitions(bench, polarity, arc):
    """Output 20 to 80% transitions of both edges of the last run's first pulse, by output edge."""
    time, _, output, windows = bench.last
    input_first = "rise" if polarity == "high" else "fall"
    first = input_first if arc.sense == "positive_unate" else opposite(input_first)
    start, stop = windows[0]
    try:
        middle = (measure.crossing(time, output, bench.corner.vdd / 2, first, start, stop, "output")
                  + measure.crossing(time, output, bench.corner.vdd / 2, opposite(first), start, stop, "output")) / 2
        return {first: measure.slew(time, output, bench.corner.vdd, first, start, middle),
                opposite(first): measure.slew(time, output, bench.corner.vdd, opposite(first), middle, stop)}
    except measure.MeasureError as error:
        raise PulseError(f"{bench.cell} {arc.name}: {error}; log {bench.log}") from error
