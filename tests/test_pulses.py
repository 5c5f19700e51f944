import numpy as np
import pytest

from efidel import arcs, characterise, corners, fit, measure, pulses
from efidel.pulses import PulseError, SettleError

VDD = 1.2
# four delays and five transitions of sg13g2_inv_2 at 13 fF come to 0.30 ns at 18.6 ps and at 60 ps of slew, in our runs
TAIL = 0.5e-9


def trace(edges, stop=10e-9, ramp=20e-12):
    """Piecewise-linear rail-to-rail waveform, starting low, with a full ramp at each edge time."""
    times, values, level = [0.0], [0.0], 0.0
    for at in edges:
        times += [at - ramp / 2, at + ramp / 2]
        values += [level, VDD - level]
        level = VDD - level
    times.append(stop)
    values.append(level)
    return np.array(times), np.array(values)


def on_grid(waves, grid):
    return [np.interp(grid, *wave) for wave in waves]


GRID = np.linspace(0, 10e-9, 200001)


def test_a_positive_pulse_through_an_inverter():
    pin = trace([1e-9, 1.3e-9])
    output = trace([1.04e-9, 1.37e-9])
    output = (output[0], VDD - output[1])
    pin, output = on_grid([pin, output], GRID)
    found = pulses.extract(GRID, pin, output, VDD, [(0.5e-9, 5e-9)], "rise", "fall")[0]
    assert found.width_in == pytest.approx(300e-12, abs=1e-15)
    assert found.width_out == pytest.approx(330e-12, abs=1e-15)
    assert found.first_delay == pytest.approx(40e-12, abs=1e-15)
    assert found.second_delay == pytest.approx(70e-12, abs=1e-15)
    T, delta = found.sample(35e-12)
    assert T == pytest.approx(265e-12, abs=1e-15)
    assert delta == pytest.approx(65e-12, abs=1e-15)


def test_a_negative_pulse_through_a_buffer():
    pin = trace([1e-9, 1.3e-9])
    pin = (pin[0], VDD - pin[1])
    output = trace([1.05e-9, 1.32e-9])
    output = (output[0], VDD - output[1])
    pin, output = on_grid([pin, output], GRID)
    found = pulses.extract(GRID, pin, output, VDD, [(0.5e-9, 5e-9)], "fall", "fall")[0]
    assert found.width_in == pytest.approx(300e-12, abs=1e-15)
    assert found.width_out == pytest.approx(270e-12, abs=1e-15)
    T, delta = found.sample(52e-12)
    assert T == pytest.approx(248e-12, abs=1e-15)
    assert delta == pytest.approx(22e-12, abs=1e-15)


def test_a_pulse_that_never_crosses_and_one_that_is_never_seen():
    pin = trace([1e-9, 1.03e-9, 3e-9, 3.2e-9])
    output = np.full_like(GRID, VDD)
    pin = np.interp(GRID, *pin)
    flat = np.zeros_like(GRID)
    found = pulses.extract(GRID, pin, output, VDD, [(0.5e-9, 2e-9), (2e-9, 5e-9)], "rise", "fall")
    assert [pulse.propagated for pulse in found] == [False, False]
    assert found[0].sample(40e-12) is None
    assert pulses.extract(GRID, flat, output, VDD, [(0.5e-9, 2e-9)], "rise", "fall") == [None]


@pytest.mark.parametrize("output_edges", [[1.05e-9], [1.05e-9, 1.2e-9, 1.3e-9, 1.35e-9], [0.8e-9, 1.35e-9]])
def test_a_garbled_output_fails(output_edges):
    pin = np.interp(GRID, *trace([1e-9, 1.3e-9]))
    output = trace(output_edges)
    output = np.interp(GRID, output[0], VDD - output[1])
    with pytest.raises(measure.MeasureError):
        pulses.extract(GRID, pin, output, VDD, [(0.5e-9, 5e-9)], "rise", "fall")


def test_input_edges_out_of_order_fail():
    pin = np.interp(GRID, *trace([1e-9, 1.3e-9]))
    output = np.full_like(GRID, VDD)
    with pytest.raises(measure.MeasureError):
        pulses.extract(GRID, pin, output, VDD, [(1.2e-9, 5e-9)], "rise", "fall")
    with pytest.raises(measure.MeasureError):
        pulses.extract(GRID, VDD - pin, output, VDD, [(0.5e-9, 5e-9)], "rise", "fall")


def flat(pairs):
    return [value for pair in pairs for value in pair]


def test_the_driver_waveform_of_a_pulse_and_of_a_runt():
    # a high pulse at the cell is a low one at the driver's input, which idles at the supply
    start, ramp = pulses.FIRST_EDGE, 30e-12
    back = start + 100e-12 + 1e-15
    assert flat(pulses.waveform(VDD, "high", 100e-12, ramp)) == pytest.approx(
        flat([(0.0, VDD), (start, VDD), (start + ramp, 0.0), (back, 0.0), (back + ramp, VDD)]), abs=1e-18)
    assert flat(pulses.waveform(VDD, "low", 100e-12, ramp)) == pytest.approx(
        flat([(0.0, 0.0), (start, 0.0), (start + ramp, VDD), (back, VDD), (back + ramp, 0.0)]), abs=1e-18)

    # 10 ps on a 30 ps ramp turns back a third of the way, at 0.8 V
    back = start + 10e-12 + 1e-15
    assert flat(pulses.waveform(VDD, "high", 10e-12, ramp)) == pytest.approx(
        flat([(0.0, VDD), (start, VDD), (start + 10e-12, 0.8), (back, 0.8), (back + 10e-12, VDD)]), abs=1e-15)
    for width in (0.0, -10e-12):
        with pytest.raises(PulseError, match="not a pulse"):
            pulses.waveform(VDD, "high", width, ramp)


# settling, on synthetic waveforms

def settling(tmp_path):
    bench = object.__new__(pulses.PulseBench)
    bench.cell, bench.log, bench.corner = "sg13g2_inv_2", tmp_path / "log", corners.Corner("c", "tt", VDD, 25.0)
    return bench


WIDE = pulses.Pulse((0.1e-9, 1.1e-9), (0.2e-9, 1.2e-9))


@pytest.mark.parametrize("output_first", ["rise", "fall"])
@pytest.mark.parametrize("off, settled", [(0.0201, False), (0.0199, True)])
def test_an_output_off_its_rail_by_more_than_two_percent_has_not_settled(tmp_path, output_first, off, settled):
    bench = settling(tmp_path)
    idle = 0.0 if output_first == "rise" else VDD
    other = VDD - idle
    toward = 1.0 if idle == 0.0 else -1.0
    time = np.array([0.0, 1.0e-9, 1.5e-9, 2.0e-9])

    # at the stop
    output = np.array([idle, other, idle, idle + toward * off * VDD])
    if settled:
        bench.settled(time, output, output_first, WIDE, None, "here")
    else:
        with pytest.raises(SettleError, match="sg13g2_inv_2 here: the output has not settled by the stop"):
            bench.settled(time, output, output_first, WIDE, None, "here")

    # where a wide pulse's second driver edge starts, at 1 ns
    output = np.array([idle, other - toward * off * VDD, idle, idle])
    if settled:
        bench.settled(time, output, output_first, WIDE, 1.0e-9, "here")
    else:
        with pytest.raises(SettleError, match="before the second input edge"):
            bench.settled(time, output, output_first, WIDE, 1.0e-9, "here")
    # a pulse that is not wide is not checked there
    bench.settled(time, output, output_first, WIDE, None, "here")


def test_a_wide_pulse_that_does_not_propagate_fails(tmp_path):
    time, output = np.array([0.0, 2.0e-9]), np.array([VDD, VDD])
    for pulse in (None, pulses.Pulse((0.1e-9, 1.1e-9), None)):
        with pytest.raises(SettleError, match="does not propagate"):
            settling(tmp_path).settled(time, output, "fall", pulse, 1.0e-9, "here")


def test_train_widths():
    widths = pulses.train_widths(80e-12, 24)
    assert len(widths) == 24 and widths[0] == 80e-12
    assert widths[-1] == pytest.approx(20 * 80e-12)
    assert all(b > a for a, b in zip(widths, widths[1:]))
    assert pulses.halfway([1.0, 3.0, 7.0]) == [2.0, 5.0]
    with pytest.raises(PulseError):
        pulses.train_widths(80e-12, 2)
    with pytest.raises(PulseError):
        pulses.train_widths(0.0, 24)


# runs in ngspice

@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    return pulses.PulseBench("sg13g2_inv_2", corners.nominal(), tmp_path_factory.mktemp("pulses"))


def _arc():
    return arcs.Arc("sg13g2_inv_2", "A", "Y", (), "negative_unate")


def test_a_bracket_that_brackets_nothing_fails(inverter):
    with pytest.raises(PulseError, match="brackets nothing"):
        pulses.smallest_pulse(inverter, _arc(), "high", 1e-12, 20e-12, 60e-12, 13e-15, 2e-12, "test", TAIL, 0.04e-12)
    with pytest.raises(PulseError, match="brackets nothing"):
        pulses.smallest_pulse(inverter, _arc(), "high", 300e-12, 600e-12, 60e-12, 13e-15, 2e-12, "test", TAIL, 0.04e-12)
    with pytest.raises(PulseError, match="resolution"):
        pulses.smallest_pulse(inverter, _arc(), "high", 1e-12, 600e-12, 60e-12, 13e-15, 2e-12, "test", TAIL, 0.0)


def test_the_bisection_against_a_second_run(inverter):
    resolution = 0.04e-12
    runs = inverter.runs
    driver, found, below = pulses.smallest_pulse(inverter, _arc(), "high", 1e-12, 600e-12, 60e-12, 13e-15, 2e-12,
                                                 "test", TAIL, resolution)
    # both ends, then halvings of 599 ps down to 0.04 ps
    assert inverter.runs - runs == 2 + 14
    assert found.propagated and (below is None or not below.propagated)
    again = inverter.run(_arc(), "high", [driver], 60e-12, 13e-15, 2e-12, "again", TAIL)[0]
    assert again.width_in == pytest.approx(found.width_in, abs=1e-15)
    assert again.width_out == pytest.approx(found.width_out, abs=1e-15)
    # the bracket ends narrower than the resolution, so a pulse just past it below the driver width dies
    just_past = inverter.run(_arc(), "high", [driver - 1.01 * resolution], 60e-12, 13e-15, 2e-12, "below", TAIL)[0]
    assert just_past is None or not just_past.propagated


@pytest.fixture(scope="module")
def ideal_inverter(tmp_path_factory):
    return pulses.IdealPulseBench("sg13g2_inv_2", corners.nominal(), tmp_path_factory.mktemp("ideal"))


@pytest.fixture(scope="module")
def ideal_nand(tmp_path_factory):
    return pulses.IdealPulseBench("sg13g2_nand3_1", corners.nominal(), tmp_path_factory.mktemp("ideal_nand"))


def test_an_ideal_pulse_keeps_its_width_at_the_pin(ideal_inverter):
    found = ideal_inverter.run(_arc(), "high", [300e-12], 18.6e-12, 13e-15, 1e-12, "test", TAIL)[0]
    time, pin, _, _ = ideal_inverter.last
    assert pin[0] == pytest.approx(0.0, abs=1e-9)
    # the run ends the tail after the last ramp
    ramp = measure.ramp_time(18.6e-12)
    assert time[-1] == pytest.approx(pulses.FIRST_EDGE + 300e-12 + 1e-15 + ramp + TAIL, abs=1e-15)
    assert found.propagated
    assert found.width_in == pytest.approx(300e-12, abs=1e-14)


def test_side_inputs_sit_at_their_levels(ideal_nand):
    sensitised = arcs.Arc("sg13g2_nand3_1", "A", "Y", (("B", 1), ("C", 1)), "negative_unate")
    blocked = arcs.Arc("sg13g2_nand3_1", "A", "Y", (("B", 1), ("C", 0)), "negative_unate")
    assert ideal_nand.run(sensitised, "high", [300e-12], 18.6e-12, 5e-15, 1e-12, "test", TAIL)[0].propagated
    found = ideal_nand.run(blocked, "high", [300e-12], 18.6e-12, 5e-15, 1e-12, "test", TAIL)[0]
    assert not found.propagated
    assert ideal_nand.spice.vector("b") == pytest.approx(VDD, abs=1e-9)
    assert ideal_nand.spice.vector("c") == pytest.approx(0.0, abs=1e-9)


def test_a_run_whose_tail_is_too_short_to_settle_fails(inverter):
    # 50 ps after the driver's last ramp the output was still at 0.86 V on its way to 1.2 V, in our runs
    with pytest.raises(SettleError, match="sg13g2_inv_2 short tail, high pulse of 300 ps: the output has not settled"):
        inverter.run(_arc(), "high", [300e-12], 18.6e-12, 13e-15, 2e-12, "short tail", 50e-12)
    assert inverter.run(_arc(), "high", [300e-12], 18.6e-12, 13e-15, 2e-12, "long tail", TAIL)[0].propagated


def test_the_wide_pulse_s_first_edge_is_a_single_edge_from_the_operating_point(inverter):
    slew, load, step = fit.CHANNEL_SLEW, 13e-15, 2e-12
    ramp = measure.ramp_time(slew)
    wide, single, transitions = {}, {}, []
    for polarity in ("high", "low"):
        pulse = inverter.run(_arc(), polarity, [TAIL], slew, load, step, "wide", TAIL, wide=True)[0]
        edge, transition = pulses.transition(inverter, polarity, _arc())
        wide[edge] = pulse.first_delay
        transitions.append(transition)

        # the driver's first ramp alone, held at its far rail, on the same bench and settings
        pairs = pulses.waveform(VDD, polarity, TAIL, ramp)[:3]
        inverter.source("v_train", pairs + [(1.0, pairs[-1][1])])
        inverter.transient(pairs[-1][0] + TAIL, step, pulses.PULSE_TRTOL)
        time, pin, output = (inverter.spice.vector(name) for name in ("time", "a", "y"))
        input_edge = "rise" if polarity == "high" else "fall"
        single[edge] = measure.delay(time, pin, output, VDD, input_edge, edge, 0.0, time[-1])

    # every figure is below 40 ps, so the fit's step is the 2 ps bound
    assert characterise.fine_step([*wide.values(), *transitions]) == step
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        tolerance = 0.1 * characterise.limit(single[edge])
        assert abs(wide[edge] - single[edge]) < tolerance
        # a swapped edge misses
        assert abs(wide[edge] - single[other]) > tolerance


def test_a_bench_loaded_before_another_runs_its_own_circuit(inverter, tmp_path):
    before = inverter.run(_arc(), "high", [300e-12], 60e-12, 13e-15, 2e-12, "before", TAIL)[0]
    other = pulses.PulseBench("sg13g2_nand3_1", corners.nominal(), tmp_path)
    assert other.title != inverter.title

    # on the nand3 circuit, with B and C at 0 V, the same pulse on A would not come out
    after = inverter.run(_arc(), "high", [300e-12], 60e-12, 13e-15, 2e-12, "after", TAIL)[0]
    assert after.propagated and after.input == before.input and after.output == before.output
    blocked = arcs.Arc("sg13g2_nand3_1", "A", "Y", (("B", 0), ("C", 1)), "negative_unate")
    assert not other.run(blocked, "high", [300e-12], 60e-12, 5e-15, 2e-12, "other", TAIL)[0].propagated
    again = inverter.run(_arc(), "high", [300e-12], 60e-12, 13e-15, 2e-12, "again", TAIL)[0]
    assert again.input == before.input and again.output == before.output
