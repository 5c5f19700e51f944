import math

import pytest

from efidel.measure import MeasureError, capacitance, charge, crossing, crossings, delay, ramp_time, slew

NS = 1e-9
VDD = 1.2

# piecewise-linear input that rises in two slopes, holds, then falls
TIME = [0.0, 1 * NS, 2 * NS, 5 * NS, 6 * NS, 10 * NS]
RISE_FALL = [0.0, 0.0, 0.8, 1.2, 1.2, 0.2]


def near(value):
    return pytest.approx(value, rel=1e-9, abs=1e-18)


# crossings
def test_crossings_rise_and_fall():
    # 0.6 V: 1 + 0.6 / 0.8 ns up, 6 + 0.6 / 0.25 ns down
    assert crossings(TIME, RISE_FALL, 0.6, "rise") == [near(1.75 * NS)]
    assert crossings(TIME, RISE_FALL, 0.6, "fall") == [near(8.4 * NS)]
    # 1.0 V lies on the second, slower rise: 2 + 0.2 / 0.4 * 3 ns
    assert crossings(TIME, RISE_FALL, 1.0, "rise") == [near(3.5 * NS)]


def test_crossings_bad_edge():
    with pytest.raises(MeasureError, match="edge"):
        crossings(TIME, RISE_FALL, 0.6, "up")


def test_crossing_none():
    with pytest.raises(MeasureError, match="never crosses"):
        crossing(TIME, RISE_FALL, 1.25, "rise")


def test_crossing_twice():
    # two pulses, both through 0.5 V going up
    time = [0.0, 1 * NS, 2 * NS, 3 * NS, 4 * NS]
    values = [0.0, 1.0, 0.1, 0.9, 0.2]
    with pytest.raises(MeasureError, match="2 times"):
        crossing(time, values, 0.5, "rise")
    assert crossing(time, values, 0.5, "rise", 2 * NS, 4 * NS) == near(2.5 * NS)


@pytest.mark.parametrize("start, stop, found", [
    (1.749 * NS, 1.751 * NS, True),
    (1.751 * NS, 3.0 * NS, False),
    (0.0, 1.749 * NS, False),
])
def test_crossing_window_edges(start, stop, found):
    if found:
        assert crossing(TIME, RISE_FALL, 0.6, "rise", start, stop) == near(1.75 * NS)
    else:
        with pytest.raises(MeasureError, match="never crosses"):
            crossing(TIME, RISE_FALL, 0.6, "rise", start, stop)


# delays
def test_delay_positive():
    # output falls from 1.2 V at 2 ns to 0.2 V at 5 ns, through 0.6 V at 3.8 ns
    output = [1.2, 1.2, 1.2, 0.2, 0.0, 0.0]
    assert delay(TIME, RISE_FALL, output, VDD, "rise", "fall", 0.0, 10 * NS) == near(2.05 * NS)


def test_delay_negative():
    # output already through 0.6 V at 1.5 ns, before the input at 1.75 ns
    output = [1.2, 0.9, 0.3, 0.0, 0.0, 0.0]
    assert delay(TIME, RISE_FALL, output, VDD, "rise", "fall", 0.0, 10 * NS) == near(-0.25 * NS)


def test_delay_falling_input():
    # input falls through 0.6 V at 8.4 ns, output rises through it at 9 + 0.6 / 0.75 ns
    time = TIME[:5] + [9 * NS, 10 * NS]
    source = RISE_FALL[:5] + [0.45, 0.2]
    output = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.75]
    assert delay(time, source, output, VDD, "fall", "rise", 6 * NS, 10 * NS) == near(1.4 * NS)


def test_delay_output_never_switches():
    with pytest.raises(MeasureError, match="output never crosses"):
        delay(TIME, RISE_FALL, [1.2] * 6, VDD, "rise", "fall", 0.0, 10 * NS)


# slews
def test_slew_rise():
    # 0.24 V at 1.3 ns, 0.96 V at 2 + 0.16 / 0.4 * 3 = 3.2 ns
    assert slew(TIME, RISE_FALL, VDD, "rise", 0.0, 6 * NS) == near(1.9 * NS)


def test_slew_fall():
    # 0.96 V at 6 + 0.24 / 0.25 = 6.96 ns, 0.24 V at 6 + 0.96 / 0.25 = 9.84 ns
    assert slew(TIME, RISE_FALL, VDD, "fall", 5.5 * NS, 10 * NS) == near(2.88 * NS)


def test_slew_derate():
    assert slew(TIME, RISE_FALL, VDD, "rise", 0.0, 6 * NS, derate=0.6) == near(1.9 / 0.6 * NS)


@pytest.mark.parametrize("lower, upper", [(0.8, 0.2), (0.5, 0.5), (0.0, 0.8), (0.2, 1.0)])
def test_slew_thresholds_out_of_order(lower, upper):
    with pytest.raises(MeasureError, match="thresholds"):
        slew(TIME, RISE_FALL, VDD, "rise", 0.0, 6 * NS, lower, upper)


# garbled waveforms
@pytest.mark.parametrize("time, values, message", [
    ([0.0, 1 * NS, 2 * NS], [0.0, math.nan, 1.2], "finite"),
    ([0.0, math.nan, 2 * NS], [0.0, 0.6, 1.2], "finite"),
    ([0.0, 2 * NS, 1 * NS], [0.0, 0.6, 1.2], "backwards"),
    ([0.0, 1 * NS, 2 * NS], [0.0, 1.2], "shape"),
    ([0.0], [0.0], "fewer than two"),
    ([[0.0, 1 * NS]], [[0.0, 1.2]], "shape"),
])
def test_garbled_waveform(time, values, message):
    with pytest.raises(MeasureError, match=message):
        crossings(time, values, 0.6, "rise")


# charge and capacitance
def test_charge_of_constant_current():
    time = [0.0, 1 * NS, 2 * NS, 3 * NS, 4 * NS, 5 * NS]
    current = [2.5e-6] * 6
    # 2.5 uA for 2.5 ns, with both window ends off the samples
    assert charge(time, current, 1.2 * NS, 3.7 * NS) == pytest.approx(6.25e-15, rel=1e-12)


def test_charge_of_a_ramp():
    # 0 to 4 uA over 4 ns, taken from 1 to 3 ns: mean 2 uA for 2 ns
    time = [0.0, 2 * NS, 4 * NS]
    assert charge(time, [0.0, 2e-6, 4e-6], 1 * NS, 3 * NS) == pytest.approx(4e-15, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(1 * NS, 5.001 * NS), (-0.001 * NS, 2 * NS), (3 * NS, 2 * NS)])
def test_charge_window_outside(start, stop):
    time = [0.0, 1 * NS, 2 * NS, 3 * NS, 4 * NS, 5 * NS]
    with pytest.raises(MeasureError, match="outside"):
        charge(time, [2.5e-6] * 6, start, stop)


def test_capacitance():
    # 3 fF over a 1.2 V swing moves 3.6 fC, either way round
    assert capacitance(3.6e-15, VDD) == pytest.approx(3e-15, rel=1e-12)
    assert capacitance(-3.6e-15, VDD) == pytest.approx(3e-15, rel=1e-12)


@pytest.mark.parametrize("swing", [0.0, -1.2])
def test_capacitance_bad_swing(swing):
    with pytest.raises(MeasureError, match="swing"):
        capacitance(3.6e-15, swing)


# input ramps
def test_ramp_time():
    assert ramp_time(0.6) == pytest.approx(1.0, rel=1e-12)
    assert ramp_time(0.15 * NS, 0.1, 0.9) == pytest.approx(0.1875 * NS, rel=1e-12)


@pytest.mark.parametrize("value", [0.0, -0.6])
def test_ramp_time_bad_slew(value):
    with pytest.raises(MeasureError, match="not positive"):
        ramp_time(value)
