import numpy as np
import pytest

from efidel import arcs, corners, measure, pulses
from efidel.pulses import PulseError

VDD = 1.2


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


def test_train_times_keep_the_quiet_time():
    starts, stop = pulses.train_times([50e-12, 300e-12], 2e-9, 100e-12)
    assert starts[0] == pytest.approx(pulses.FIRST_EDGE + 2e-9)
    assert starts[1] - (starts[0] + 50e-12 + 50e-12) == pytest.approx(2e-9)
    assert stop - (starts[1] + 300e-12 + 100e-12) == pytest.approx(2e-9)
    led, _ = pulses.train_times([50e-12, 300e-12], 2e-9, 100e-12, lead=0.0)
    assert led[0] == pulses.FIRST_EDGE and led[1] - led[0] == pytest.approx(starts[1] - starts[0])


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
        pulses.smallest_pulse(inverter, _arc(), "high", 1e-12, 20e-12, 2e-9, 60e-12, 13e-15, 2e-12, "test")
    with pytest.raises(PulseError, match="brackets nothing"):
        pulses.smallest_pulse(inverter, _arc(), "high", 300e-12, 600e-12, 2e-9, 60e-12, 13e-15, 2e-12, "test")


def test_the_bisection_against_a_second_run(inverter):
    driver, found = pulses.smallest_pulse(inverter, _arc(), "high", 1e-12, 600e-12, 2e-9, 60e-12, 13e-15, 2e-12, "test")
    assert found.propagated
    again = inverter.run(_arc(), "high", [driver], 2e-9, 60e-12, 13e-15, 2e-12, "again")[0]
    assert again.width_in == pytest.approx(found.width_in, abs=1e-15)
    assert again.width_out == pytest.approx(found.width_out, abs=1e-15)
    step = (600e-12 - 1e-12) / 2**pulses.BISECTION_STEPS
    below = inverter.run(_arc(), "high", [driver - 2 * step], 2e-9, 60e-12, 13e-15, 2e-12, "below")[0]
    assert below is None or not below.propagated


@pytest.fixture(scope="module")
def ideal_inverter(tmp_path_factory):
    return pulses.IdealPulseBench("sg13g2_inv_2", corners.nominal(), tmp_path_factory.mktemp("ideal"))


@pytest.fixture(scope="module")
def ideal_nand(tmp_path_factory):
    return pulses.IdealPulseBench("sg13g2_nand3_1", corners.nominal(), tmp_path_factory.mktemp("ideal_nand"))


def test_an_ideal_pulse_keeps_its_width_at_the_pin(ideal_inverter):
    found = ideal_inverter.run(_arc(), "high", [300e-12], 2e-9, 18.6e-12, 13e-15, 1e-12, "test")[0]
    _, pin, _, _ = ideal_inverter.last
    assert pin[0] == pytest.approx(0.0, abs=1e-9)
    assert found.propagated
    assert found.width_in == pytest.approx(300e-12, abs=1e-14)


def test_side_inputs_sit_at_their_levels(ideal_nand):
    sensitised = arcs.Arc("sg13g2_nand3_1", "A", "Y", (("B", 1), ("C", 1)), "negative_unate")
    blocked = arcs.Arc("sg13g2_nand3_1", "A", "Y", (("B", 1), ("C", 0)), "negative_unate")
    assert ideal_nand.run(sensitised, "high", [300e-12], 2e-9, 18.6e-12, 5e-15, 1e-12, "test")[0].propagated
    found = ideal_nand.run(blocked, "high", [300e-12], 2e-9, 18.6e-12, 5e-15, 1e-12, "test")[0]
    assert not found.propagated
    assert ideal_nand.spice.vector("b") == pytest.approx(VDD, abs=1e-9)
    assert ideal_nand.spice.vector("c") == pytest.approx(0.0, abs=1e-9)


def test_a_bench_loaded_before_another_refuses_to_run(inverter, tmp_path):
    # every bench of this module shares the process's libngspice, so this test comes last
    other = pulses.IdealPulseBench("sg13g2_inv_2", corners.nominal(), tmp_path)
    assert other.title != inverter.title
    with pytest.raises(PulseError, match="no longer the newest circuit"):
        inverter.run(_arc(), "high", [300e-12], 2e-9, 60e-12, 13e-15, 2e-12, "after")
