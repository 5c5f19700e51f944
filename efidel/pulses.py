"""Pulses from the operating point and the smallest propagating pulse, with the cell behind sg13g2_inv_2 drivers or ideal ramps."""

import math
from dataclasses import dataclass

import numpy as np

from . import measure, ngspice
from .characterise import FIRST_EDGE, Bench, round_step
from .testbench import CharacterisationError, Testbench

PILOT_TRIES = 5
# truncation-error tolerance of every pulse run, so that the step grows between edges and stays fine on them
PULSE_TRTOL = 0.01
# the output lies this close to its rail, as a fraction of the supply, where it has settled
SETTLED = 0.02


class PulseError(CharacterisationError):
    """A pulse run or measurement that failed."""


class SettleError(PulseError):
    """A pulse run whose output had not settled where it had to."""


@dataclass
class Pulse:
    """One input pulse at the cell's pin and what came out, as the 50% crossings of both pins in the run."""
    input: tuple           # (first, second) edge at the cell's input
    output: tuple | None   # None where the output never crossed

    @property
    def propagated(self):
        return self.output is not None

    @property
    def width_in(self):
        return self.input[1] - self.input[0]

    @property
    def width_out(self):
        return None if self.output is None else self.output[1] - self.output[0]

    @property
    def first_delay(self):
        return None if self.output is None else self.output[0] - self.input[0]

    @property
    def second_delay(self):
        return None if self.output is None else self.output[1] - self.input[1]

    def sample(self, steady):
        """(T, delta of the second edge) with the first edge's steady delay d1.

        T = width_in - d1 and delta_2 = width_out - width_in + d1, so that a channel whose first edge
        takes its steady delay puts out this pulse's width.
        """
        if not self.propagated:
            return None
        return self.width_in - steady, self.width_out - self.width_in + steady

    def as_record(self, driver):
        return {"driver": driver, "input": list(self.input), "output": None if self.output is None else list(self.output)}

    @classmethod
    def from_record(cls, data):
        """A pulse from its record; garbled or missing edge times are an error."""
        def pair(value, what):
            if (not isinstance(value, (list, tuple)) or len(value) != 2
                    or not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) for x in value)):
                raise PulseError(f"the {what} edges {value!r} are not two finite times")
            if not value[1] > value[0]:
                raise PulseError(f"the {what} edges {value!r} are out of order")
            return float(value[0]), float(value[1])

        if not isinstance(data, dict) or "input" not in data or "output" not in data:
            raise PulseError(f"a pulse record needs its input and output edges, not {data!r}")
        edges_in = pair(data["input"], "input")
        edges_out = None if data["output"] is None else pair(data["output"], "output")
        if edges_out is not None and edges_out[0] < edges_in[0]:
            raise PulseError(f"the output edges {edges_out!r} start before the input edges {edges_in!r}")
        return cls(edges_in, edges_out)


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
        edges_in = (ins[0][0], ins[1][0])
        if not outs:
            pulses.append(Pulse(edges_in, None))
            continue
        if [kind for _, kind in outs] != ["first", "second"] or outs[0][0] < ins[0][0]:
            raise measure.MeasureError(f"output crosses {len(outs)} times between {start * 1e9:.4g} and {stop * 1e9:.4g} ns, "
                                       "not once each way after the input")
        pulses.append(Pulse(edges_in, (outs[0][0], outs[1][0])))
    return pulses


def waveform(vdd, polarity, width, ramp):
    """PWL pairs of the driver's input for one pulse at the cell.

    The driver inverts, so a high pulse at the cell is a low one here. A pulse narrower than the ramp
    turns back before it reaches the other rail, as a runt.
    """
    if not (width > 0 and ramp > 0):
        raise PulseError(f"a pulse of {width} s on a ramp of {ramp} s is not a pulse")
    base = vdd if polarity == "high" else 0.0
    rise = min(width, ramp)
    peak = base + (vdd - 2 * base) * rise / ramp
    start = FIRST_EDGE
    back = start + width + 1e-15
    return [(0.0, base), (start, base), (start + rise, peak), (back, peak), (back + rise, base)]


class PulseBench(Testbench):
    """Pulses through an sg13g2_inv_2 driver on the related input, each in a transient of its own."""

    error = PulseError

    def run(self, arc, polarity, widths, slew, load, step, where, tail, wide=False):
        """One transient per width from the operating point of the idle level; returns the pulses at the cell.

        polarity is the cell input's pulse: "high" idles low and pulses high. Each run ends tail after the
        driver's last ramp, and its output must have settled there. With wide, the output must also have
        settled before the second input edge arrives.
        """
        ramp = measure.ramp_time(slew)
        self.select()
        try:
            self.connect(False, arc.related)
            for pin, level in arc.side:
                self.hold(pin, level)
            self.spice.checked(f"alter cload {load:.6e}")
        except ngspice.SpiceError as error:
            raise PulseError(f"{self.cell} {where}: {error}; log {self.log}") from error
        finally:
            self._flush()
        return [self.one(arc, polarity, width, ramp, step, where, tail, wide) for width in widths]

    def drive(self, arc, pairs):
        self.source("v_train", pairs)

    def one(self, arc, polarity, width, ramp, step, where, tail, wide):
        pairs = waveform(self.corner.vdd, polarity, width, ramp)
        stop = pairs[-1][0] + tail
        label = f"{where}, {polarity} pulse of {width * 1e12:.4g} ps"
        self.runs += 1
        try:
            self.drive(arc, pairs + [(stop + 1e-9, pairs[-1][1])])
            self.transient(stop, step, PULSE_TRTOL)
            time = self.spice.vector("time")
            pin = self.spice.vector(arc.related.lower())
            output = self.spice.vector(self.output.lower())
        except ngspice.SpiceError as error:
            raise PulseError(f"{self.cell} {label}: {error}; log {self.log}") from error
        finally:
            self._flush()
        self.last = (time, pin, output, [(0.0, np.inf)])
        input_first = "rise" if polarity == "high" else "fall"
        output_first = input_first if arc.sense == "positive_unate" else opposite(input_first)
        self.settled(time, output, output_first, None, None, label)
        try:
            pulse = extract(time, pin, output, self.corner.vdd, [(0.0, np.inf)], input_first, output_first)[0]
        except measure.MeasureError as error:
            raise PulseError(f"{self.cell} {label}: {error}; log {self.log}") from error
        if wide:
            self.settled(time, output, output_first, pulse, pairs[-2][0], label)
        return pulse

    def settled(self, time, output, output_first, pulse, second, label):
        """The output at its idle rail at the stop and, for a wide pulse, at the other rail when the driver's second edge starts.

        The check of a wide pulse is taken before the cell's input moves, since the input edge couples into the output.
        """
        vdd = self.corner.vdd
        idle = 0.0 if output_first == "rise" else vdd
        if abs(output[-1] - idle) > SETTLED * vdd:
            raise SettleError(f"{self.cell} {label}: the output has not settled by the stop at {time[-1] * 1e9:.4g} ns "
                              f"({output[-1]:.4g} V against {idle:g} V); log {self.log}")
        if second is not None:
            if pulse is None or not pulse.propagated:
                raise SettleError(f"{self.cell} {label}: the wide pulse does not propagate; log {self.log}")
            level = float(np.interp(second, time, output))
            if abs(level - (vdd - idle)) > SETTLED * vdd:
                raise SettleError(f"{self.cell} {label}: the output has not settled before the second input edge at "
                                  f"{second * 1e9:.4g} ns ({level:.4g} V against {vdd - idle:g} V); log {self.log}")


class IdealPulseBench(PulseBench):
    """The same cell and load with ideal ramps on its pins; the slew is then the pin's own."""

    template = "pulses_ideal.sp"

    def deck(self):
        sources = [f"v_{pin} {pin} 0 pwl(0 0 1 0)" for pin in self.inputs]
        return self.substitute(self.template, sources="\n".join(sources))

    def connect(self, ideal, related=None):
        if ideal:
            raise PulseError("the ideal-ramp pulse testbench has no NLDM sources")

    def drive(self, arc, pairs):
        # the pin follows the complement of the driver's input
        self.source(f"v_{arc.related}", [(t, self.corner.vdd - v) for t, v in pairs])


class CellBench(PulseBench, Bench):
    """Both stages of a cell on one loaded deck, so its models are read once per corner."""


def smallest_pulse(bench, arc, polarity, low, high, slew, load, step, where, tail, resolution):
    """Bisection of the driver's input width from a bracket checked at both ends, until it is narrower than resolution.

    Returns the driver width of the narrowest pulse found that propagates, its pulse at the cell and the pulse
    of the bracket's low end, the widest that died.
    """
    def one(width):
        return bench.run(arc, polarity, [width], slew, load, step, where, tail)[0]

    low_pulse, high_pulse = one(low), one(high)
    if low_pulse is not None and low_pulse.propagated:
        raise PulseError(f"{bench.cell} {where}: a {low * 1e12:.4g} ps pulse already propagates, so it brackets nothing")
    if high_pulse is None or not high_pulse.propagated:
        raise PulseError(f"{bench.cell} {where}: a {high * 1e12:.4g} ps pulse does not propagate, so it brackets nothing")
    if not resolution > 0:
        raise PulseError(f"a bisection resolution of {resolution} s is not a width")
    for _ in range(math.ceil(math.log2((high - low) / resolution))):
        middle = (low + high) / 2
        pulse = one(middle)
        if pulse is not None and pulse.propagated:
            high, high_pulse = middle, pulse
        else:
            low, low_pulse = middle, pulse
    return high, high_pulse, low_pulse


def train_widths(smallest, count, span=20.0):
    """Driver widths from the smallest that propagates to span times it, closest near the edge."""
    if count < 3 or not smallest > 0:
        raise PulseError(f"a train needs at least three widths and a positive smallest width, not {count} and {smallest}")
    offsets = np.geomspace(1e-3, 1.0, count - 1)
    return [smallest] + [float(smallest * (1 + (span - 1) * offset)) for offset in offsets]


def halfway(widths):
    return [float((a + b) / 2) for a, b in zip(widths, widths[1:])]


def transition(bench, polarity, arc):
    """The output's 20 to 80% transition of the last run's first output edge, and that edge."""
    time, _, output, _ = bench.last
    input_first = "rise" if polarity == "high" else "fall"
    first = input_first if arc.sense == "positive_unate" else opposite(input_first)
    try:
        middle = (measure.crossing(time, output, bench.corner.vdd / 2, first, name="output")
                  + measure.crossing(time, output, bench.corner.vdd / 2, opposite(first), name="output")) / 2
        return first, measure.slew(time, output, bench.corner.vdd, first, 0.0, middle)
    except measure.MeasureError as error:
        raise PulseError(f"{bench.cell} {arc.name}: {error}; log {bench.log}") from error
