import json
import math

import numpy as np
import pytest

from efidel import arcs, characterise, convergence, corners, pulses, testbench
from efidel.convergence import TOLERANCE, ConvergenceError
from efidel.pulses import Pulse

PS = 1e-12
STEADY = 90 * PS
TAIL = 0.5e-9


def pulse(t, delta):
    """The pulse whose sample is (T, delta) behind a first edge at STEADY."""
    width_in = t + STEADY
    return Pulse((0.0, width_in), (STEADY, STEADY + delta + t))


def dead(t):
    return Pulse((0.0, t + STEADY), None)


# a steep curve, 11 ps per ps near the threshold, and a flat one
STEEP = [(0.0, 10 * PS), (1 * PS, 21 * PS), (2 * PS, 32 * PS)]
FLAT = [(0.0, 50 * PS), (10 * PS, 51 * PS), (20 * PS, 52 * PS)]


def judged(working, reference, smallest=(0.0, 10 * PS), smallest_reference=(0.0, 10 * PS)):
    drivers = [float(k) for k in range(len(working))]
    below = dead(smallest_reference[0] - 0.03 * PS)
    return convergence.judge(drivers, working, reference, pulse(*smallest), pulse(*smallest_reference), below, STEADY)


# vertical and horizontal distance

def test_a_sample_just_past_a_fifth_of_the_bound_vertically_fails():
    bound = 0.05 * 51 * PS
    for excess, passed in ((1.02, False), (0.98, True)):
        sample = (10 * PS, 51 * PS + excess * TOLERANCE * bound)
        verdict = convergence.sample_verdict(sample, FLAT[1], FLAT)
        assert verdict["ratio"] == pytest.approx(excess * TOLERANCE)
        assert verdict["horizontal"] > verdict["vertical"]
        result = judged([pulse(*FLAT[0]), pulse(*sample)], [pulse(*FLAT[0]), pulse(*FLAT[1])],
                        FLAT[0], FLAT[0])
        assert result["passed"] is passed


def test_a_sample_just_past_a_fifth_of_the_bound_horizontally_fails():
    bound = 2 * PS
    for excess, passed in ((1.02, False), (0.98, True)):
        sample = (1 * PS + excess * TOLERANCE * bound, 21 * PS)
        verdict = convergence.sample_verdict(sample, STEEP[1], STEEP)
        assert verdict["ratio"] == pytest.approx(excess * TOLERANCE)
        assert verdict["vertical"] == pytest.approx(11 * verdict["horizontal"])
        result = judged([pulse(*STEEP[0]), pulse(*sample)], [pulse(*STEEP[0]), pulse(*STEEP[1])],
                        STEEP[0], STEEP[0])
        assert result["passed"] is passed


def test_the_curve_runs_on_past_its_end_points():
    assert convergence.vertical((-1 * PS, 0.0), STEEP) == pytest.approx(1 * PS)
    assert convergence.horizontal((3 * PS, 43 * PS), STEEP) == pytest.approx(0.0, abs=1e-18)
    assert convergence.horizontal((0.0, 100 * PS), FLAT[:2]) == pytest.approx(500 * PS)


# threshold difference

def test_a_pulse_that_dies_only_at_the_reference_step_is_a_threshold_difference():
    result = judged([pulse(*STEEP[0]), pulse(*STEEP[1])], [dead(STEEP[0][0]), pulse(*STEEP[1])],
                    smallest=STEEP[0], smallest_reference=(0.2 * PS, 12.2 * PS))
    assert result["samples"][0]["ratio"] == "threshold"
    assert result["samples"][1]["ratio"] == pytest.approx(0.0)
    assert result["smallest"]["ratio"] == pytest.approx(0.2 * PS / (0.05 * (STEADY + 0.2 * PS)))
    assert result["passed"]


def test_a_pulse_that_dies_at_both_steps_gives_no_sample():
    result = judged([dead(0.0), pulse(*STEEP[1])], [dead(0.0), pulse(*STEEP[1])], STEEP[1], STEEP[1])
    assert result["samples"][0]["ratio"] == "dead"
    assert result["worst_sample"] == pytest.approx(0.0)


# smallest pulse

def test_the_smallest_widths_just_past_and_inside_the_tolerance():
    reference = 100 * PS
    for excess, passed in ((1.01, False), (0.99, True)):
        width = reference + excess * TOLERANCE * 5 * PS
        assert convergence.width_verdict(width, reference)["ratio"] == pytest.approx(excess * TOLERANCE)
        assert convergence.width_verdict(2 * reference - width, reference)["ratio"] == pytest.approx(excess * TOLERANCE)
        smallest = (width - STEADY, 10 * PS)
        result = judged([pulse(*STEEP[1]), pulse(*STEEP[2])], [pulse(*STEEP[1]), pulse(*STEEP[2])],
                        smallest=smallest, smallest_reference=(reference - STEADY, 10 * PS))
        assert result["passed"] is passed


# worst of several

def test_the_worst_ratio_is_picked_in_either_order():
    near = (10 * PS, 51 * PS + 0.1 * 2.55 * PS)
    far = (20 * PS, 52 * PS + 0.3 * 2.6 * PS)
    reference = [pulse(*FLAT[1]), pulse(*FLAT[2])]
    one = judged([pulse(*near), pulse(*far)], reference, FLAT[0], FLAT[0])
    other = judged([pulse(*far), pulse(*near)], reference[::-1], FLAT[0], FLAT[0])
    assert one["worst_sample"] == pytest.approx(0.3) and other["worst_sample"] == pytest.approx(0.3)
    assert not one["passed"] and not other["passed"]


def test_the_worst_of_sample_and_smallest_pulse_is_picked_in_either_order():
    sample = (10 * PS, 51 * PS + 0.15 * 2.55 * PS)
    reference = [pulse(*FLAT[0]), pulse(*FLAT[1])]
    small = judged([pulse(*FLAT[0]), pulse(*sample)], reference, (0.1 * 0.05 * STEADY, FLAT[0][1]), FLAT[0])
    large = judged([pulse(*FLAT[0]), pulse(*sample)], reference, (0.18 * 0.05 * STEADY, FLAT[0][1]), FLAT[0])
    assert small["worst"] == pytest.approx(0.15) and large["worst"] == pytest.approx(0.18)


# the threshold end of the curve

def test_the_curve_starts_where_the_output_width_is_zero():
    reference = [pulse(0.0, 20.95 * PS), pulse(3.9 * PS, 36.06 * PS)]
    working = [pulse(0.003 * PS, 19.18 * PS), pulse(3.9 * PS, 36.06 * PS)]
    result = judged(working, reference, (0.003 * PS, 19.18 * PS), (0.0, 20.95 * PS))
    assert result["samples"][0]["horizontal"] < 0.01 * PS and result["passed"]
    alone = convergence.sample_verdict((0.003 * PS, 19.18 * PS), (0.0, 20.95 * PS), [(0.0, 20.95 * PS), (3.9 * PS, 36.06 * PS)])
    assert alone["ratio"] > TOLERANCE


def test_a_runt_below_every_delay_of_the_curve_is_judged_by_its_distance_from_the_edge():
    # zero output width at T = 0, then 0.03 ps wide at T = 0.03 ps and 1.45 ps wide at T = 0.09 ps
    points = [(0.0, 0.0), (0.03 * PS, 0.0), (0.09 * PS, 1.36 * PS), (3 * PS, 6 * PS)]
    for excess in (1.02, 0.98):
        t = excess * TOLERANCE * 2 * PS
        verdict = convergence.sample_verdict((t, -t + 0.01 * PS), points[2], points, edge=0.0)
        assert verdict["horizontal"] == pytest.approx(t)
        assert verdict["ratio"] == pytest.approx(excess * TOLERANCE)
    assert convergence.sample_verdict((t, -t + 0.01 * PS), points[2], points)["ratio"] > 1


def test_a_pulse_below_the_smallest_that_propagates_or_is_wider_fails():
    good = [pulse(*STEEP[0]), pulse(*STEEP[1])]
    for below in (pulse(-0.03 * PS, 9 * PS), dead(0.03 * PS)):
        with pytest.raises(ConvergenceError):
            convergence.judge([0.0, 1.0], good, good, good[0], good[0], below, STEADY)


# missing or garbled input

def test_a_pulse_that_never_reached_the_cell_fails():
    with pytest.raises(ConvergenceError):
        judged([None, pulse(*STEEP[1])], [pulse(*STEEP[0]), pulse(*STEEP[1])])
    with pytest.raises(ConvergenceError):
        judged([pulse(*STEEP[0]), pulse(*STEEP[1])], [pulse(*STEEP[0]), None])


def test_garbled_or_mismatched_input_fails():
    good = [pulse(*STEEP[0]), pulse(*STEEP[1])]
    with pytest.raises(ConvergenceError):
        judged([pulse(*STEEP[0]), Pulse((0.0, math.nan), (1.0, 1.0 + 5 * PS))], good)
    with pytest.raises(ConvergenceError):
        judged([pulse(*STEEP[0]), Pulse((0.0, 100 * PS), (1.0, math.inf))], good)
    with pytest.raises(ConvergenceError):
        judged(good, good[:1])
    with pytest.raises(ConvergenceError):
        convergence.judge([], [], [], pulse(*STEEP[0]), pulse(*STEEP[0]), dead(-1 * PS), STEADY)
    with pytest.raises(ConvergenceError):
        convergence.width_verdict(math.nan, 100 * PS)
    with pytest.raises(ConvergenceError):
        convergence.vertical((0.0, 0.0), STEEP[:1])
    with pytest.raises(ConvergenceError):
        convergence.vertical((0.0, 0.0), [(0.0, 1 * PS), (0.0, 2 * PS)])


def test_a_smallest_pulse_that_does_not_propagate_fails():
    with pytest.raises(ConvergenceError):
        convergence.judge([0.0], [pulse(*STEEP[1])], [pulse(*STEEP[1])], dead(0.0), pulse(*STEEP[0]), dead(-1 * PS), STEADY)


def test_the_verdict_is_plain_json():
    import json
    result = judged([pulse(*STEEP[0]), pulse(*STEEP[1])], [pulse(*STEEP[0]), pulse(*STEEP[1])], STEEP[0], STEEP[0])
    assert json.loads(json.dumps(result))["passed"] is True


# the step in the deck

class Spy:
    """Stands in for libngspice: keeps the commands, and gives flat waveforms with the output at the given level."""

    def __init__(self, output):
        self.commands, self.lines, self.output = [], [], output

    def checked(self, text):
        self.commands.append(text)

    def select(self, title, newest=False):
        pass

    def vector(self, name):
        if name == "time":
            return np.linspace(0.0, 20e-9, 2001)
        return np.full(2001, self.output if name == "y" else 0.0)

    def step(self):
        (step,) = {command.split()[-1] for command in self.commands if command.startswith("tran ")}
        return step


def spied(kind, tmp_path, output=0.0):
    bench = kind.__new__(kind)
    bench.spice, bench.runs, bench.log, bench.cell = Spy(output), 0, tmp_path / "log", "sg13g2_inv_2"
    bench.inputs, bench.output, bench.corner = ["A"], "Y", corners.Corner("c", "tt", 1.2, 25.0)
    bench.title = "deck"
    return bench


@pytest.mark.parametrize("times, written", [([97.35e-12, 139.49e-12], "4.87e-12"), ([57.39e-12, 67.7e-12], "2.87e-12"),
                                            ([1e-9, 2e-9], "2e-11")])
def test_the_deck_holds_the_recorded_step_to_the_digit(tmp_path, times, written):
    step = characterise.fine_step(times)
    assert repr(step) == written

    bench = spied(characterise.Bench, tmp_path)
    bench._transient(1e-9, "here", step)
    assert bench.spice.step() == written and float(bench.spice.step()) == step

    # a high pulse into the inverter leaves its output idling at the supply
    bench = spied(pulses.PulseBench, tmp_path, output=1.2)
    arc = arcs.Arc("sg13g2_inv_2", "A", "Y", (), "negative_unate")
    bench.run(arc, "high", [100e-12], 18.6e-12, 13.39e-15, np.float64(step), "here", TAIL)
    assert bench.spice.step() == written and float(bench.spice.step()) == step


def test_every_pulse_run_takes_the_pulse_tolerance_and_the_nldm_runs_the_deck_s(tmp_path):
    assert pulses.PULSE_TRTOL == 0.01 and testbench.TRTOL == 0.15
    step = characterise.round_step(0.123456e-12)

    # a low pulse into the inverter leaves its output idling at 0 V
    bench = spied(pulses.PulseBench, tmp_path)
    arc = arcs.Arc("sg13g2_inv_2", "A", "Y", (), "negative_unate")
    bench.run(arc, "low", [100e-12, 120e-12], 18.6e-12, 13.39e-15, step, "here", TAIL)
    runs = [k for k, command in enumerate(bench.spice.commands) if command.startswith("tran ")]
    assert len(runs) == 2 and bench.runs == 2
    assert all(bench.spice.commands[k - 2] == "option trtol=0.01" for k in runs)
    assert bench.spice.step() == "1.23e-13" and float(bench.spice.step()) == step

    nldm = spied(characterise.Bench, tmp_path)
    nldm._transient(1e-9, "here", step)
    assert nldm.spice.commands[0] == "option trtol=0.15"


# the runner, on a bench that answers from a threshold

class Threshold:
    """A bench whose pulses propagate from a driver width that depends on the step."""

    cell = "sg13g2_inv_2"

    def __init__(self, thresholds, garbled=None):
        self.thresholds, self.garbled, self.runs, self.tails = thresholds, garbled, 0, set()

    def run(self, arc, polarity, widths, slew, load, step, where, tail, wide=False):
        self.runs += 1
        self.tails.add(tail)
        found = []
        for width in widths:
            if width == self.garbled:
                found.append(None)
            elif width >= self.thresholds[step]:
                found.append(pulse(width - STEADY, 10 * PS + 11 * (width - self.thresholds[step])))
            else:
                found.append(Pulse((0.0, width), None))
        return found


def proof(bench, centre=100 * PS):
    drivers = pulses.train_widths(centre, 24)[:4]
    return convergence.step_proof(bench, None, "high", drivers, centre, 18.6e-12, 13.39e-15, 1e-12, STEADY, "here", TAIL)


def test_the_bisection_ends_within_the_resolution_above_the_threshold():
    for threshold in (100.3 * PS, 99.2 * PS, 112 * PS):
        bench = Threshold({1e-12: threshold})
        driver, found, below = convergence.smallest_near(bench, None, "high", 100 * PS, 18.6e-12, 13.39e-15, 1e-12,
                                                         "here", TAIL)
        assert threshold <= driver < threshold + convergence.RESOLUTION and found.propagated
        assert driver - convergence.RESOLUTION < below.width_in < threshold and not below.propagated


def test_a_threshold_outside_every_bracket_fails():
    bench = Threshold({1e-12: 200 * PS})
    with pytest.raises(ConvergenceError):
        convergence.smallest_near(bench, None, "high", 100 * PS, 18.6e-12, 13.39e-15, 1e-12, "here", TAIL)


def test_the_runner_passes_a_step_that_moves_the_threshold_little_and_fails_one_that_moves_it_more():
    bench = Threshold({1e-12: 100.1 * PS, convergence.REFERENCE_STEP: 100.0 * PS})
    close = proof(bench)
    assert close["passed"] and close["runs"] > 4 and json.loads(json.dumps(close))
    assert close["trtol"] == pulses.PULSE_TRTOL and bench.tails == {TAIL}
    far = proof(Threshold({1e-12: 101.2 * PS, convergence.REFERENCE_STEP: 100.0 * PS}))
    assert not far["passed"] and far["smallest"]["ratio"] > TOLERANCE


def test_the_fit_s_own_working_runs_are_judged_and_only_the_reference_step_runs():
    thresholds = {1e-12: 100.1 * PS, convergence.REFERENCE_STEP: 100.0 * PS}
    drivers = pulses.train_widths(100 * PS, 24)[:4]
    args = (None, "high", drivers, 100 * PS, 18.6e-12, 13.39e-15)
    alone = Threshold(thresholds)
    working = convergence.measure(alone, *args, 1e-12, "fit", TAIL)
    whole, given = proof(Threshold(thresholds)), Threshold(thresholds)
    found = convergence.step_proof(given, *args, 1e-12, STEADY, "here", TAIL, working=working)
    assert found["runs"] == alone.runs == whole["runs"] - alone.runs
    assert {k: v for k, v in found.items() if k not in ("runs", "seconds")} == \
        {k: v for k, v in whole.items() if k not in ("runs", "seconds")}


def test_working_runs_of_another_step_or_width_count_or_garbled_fail():
    drivers = pulses.train_widths(100 * PS, 24)[:4]
    args = (None, "high", drivers, 100 * PS, 18.6e-12, 13.39e-15)
    bench = Threshold({1e-12: 100.1 * PS, 2e-12: 100.1 * PS, convergence.REFERENCE_STEP: 100.0 * PS})
    other_step = convergence.measure(bench, *args, 2e-12, "fit", TAIL)
    fewer = convergence.measure(bench, None, "high", drivers[:3], *args[3:], 1e-12, "fit", TAIL)
    garbled = {"step": 1e-12, "pulses": []}
    for working in (other_step, fewer, garbled, "nothing"):
        with pytest.raises(ConvergenceError):
            convergence.step_proof(bench, *args, 1e-12, STEADY, "here", TAIL, working=working)


def test_the_runner_fails_on_a_pulse_that_never_reached_the_cell():
    bench = Threshold({1e-12: 100 * PS, convergence.REFERENCE_STEP: 100 * PS},
                      garbled=pulses.train_widths(100 * PS, 24)[2])
    with pytest.raises(ConvergenceError):
        proof(bench)


# widths that die between propagating ones

def test_no_curve_bridges_a_width_that_dies():
    reference = [pulse(0.0, 10 * PS), dead(1 * PS), pulse(2 * PS, 12 * PS), pulse(3 * PS, 23 * PS)]
    working = reference[:2] + [pulse(2 * PS, 11 * PS), reference[3]]
    result = judged(working, reference, (0.0, 10 * PS), (0.0, 10 * PS))
    assert result["samples"][1]["ratio"] == "dead"
    assert result["samples"][2]["horizontal"] == pytest.approx(1 * PS / 11)
    assert result["passed"]
    bridged = convergence.sample_verdict((2 * PS, 11 * PS), (2 * PS, 12 * PS), [(0.0, 10 * PS), (2 * PS, 12 * PS)])
    assert bridged["ratio"] > TOLERANCE


def test_a_lone_sample_between_two_widths_that_die_is_judged_vertically():
    reference = [pulse(0.0, 10 * PS), dead(1 * PS), pulse(2 * PS, 12 * PS), dead(3 * PS)]
    for excess, passed in ((1.02, False), (0.98, True)):
        working = reference[:2] + [pulse(2 * PS, 12 * PS + excess * TOLERANCE * 2 * PS), reference[3]]
        result = judged(working, reference, (0.0, 10 * PS), (0.0, 10 * PS))
        assert result["samples"][2]["ratio"] == pytest.approx(excess * TOLERANCE)
        assert result["passed"] is passed
