import math

import numpy as np
import pytest

from efidel import fit, pulses
from efidel.channels import (NO_SHIFT, ExpChannel, PulseShift, by_second_edge, fit_shift, interval_shifts,
                             shift_trace)

PS = 1e-12
SHIFT = PulseShift(c0=2 * PS, c1=-3 * PS, c2=1 * PS, width=20 * PS, bound=10 * PS)


def test_shift_at_one_width_by_hand():
    # x = 0.5: (2 - 1.5 + 0.25) exp(-0.25) = 0.75 * 0.778801 ps
    assert SHIFT(10 * PS) == pytest.approx(0.584101 * PS, rel=1e-6)
    assert SHIFT(np.array([10 * PS]))[0] == pytest.approx(0.584101 * PS, rel=1e-6)


def test_the_shift_is_held_within_its_bound():
    steep = PulseShift(c0=50 * PS, c1=0.0, c2=0.0, width=20 * PS, bound=4 * PS)
    assert steep(1 * PS) == 4 * PS
    assert PulseShift(c0=-50 * PS, c1=0.0, c2=0.0, width=20 * PS, bound=4 * PS)(1 * PS) == -4 * PS


def test_a_pulse_of_no_width_dies_whatever_the_shift_says():
    assert SHIFT(0.0) == 0.0 and SHIFT(-3 * PS) == 0.0 and SHIFT(math.inf) == 0.0
    # the channel kills a pulse whose nominal width is zero or less, and moves neither edge
    channel = ExpChannel(tp=8 * PS, tau_up=30 * PS, tau_down=22 * PS, vth=0.43)
    star = channel.cancellation_point("rise")
    for T, alive in ((star - 0.5 * PS, False), (star + 0.5 * PS, True)):
        width = T + channel.steady_down
        pulse = pulses.Pulse((1e-9, 1e-9 + width), (1e-9 + 30 * PS, 1e-9 + 31 * PS))
        big = PulseShift(c0=5 * PS, c1=0.0, c2=0.0, width=50 * PS, bound=5 * PS)
        first, second, nominal = fit.played(channel, big, "negative_unate", "high", pulse)
        assert (nominal > 0) is alive
        assert first == pytest.approx(channel.steady_down + (big(nominal) if alive else 0.0), abs=1e-24)
        assert not alive or big(nominal) > 4 * PS


def test_an_isolated_pulse_keeps_its_width():
    times = [3e-9, 3e-9 + 40 * PS]
    moved, kept = shift_trace(times, [SHIFT(40 * PS)])
    assert kept == 0
    assert moved[0] == times[0] + SHIFT(40 * PS)
    assert moved[1] - moved[0] == pytest.approx(times[1] - times[0], abs=4 * np.spacing(times[1]))


def test_a_transition_between_two_short_intervals_takes_both_shifts():
    # 0, 10, 25 ps: the middle transition closes the 10 ps interval and opens the 15 ps one
    low = PulseShift(c0=3 * PS, c1=0.0, c2=0.0, width=100 * PS, bound=5 * PS)
    high = PulseShift(c0=-1 * PS, c1=0.0, c2=0.0, width=100 * PS, bound=5 * PS)
    first, second = high(10 * PS), low(15 * PS)
    assert first == pytest.approx(-0.99005 * PS, rel=1e-5) and second == pytest.approx(2.93333 * PS, rel=1e-5)
    moved, kept = shift_trace([0.0, 10 * PS, 25 * PS], [first, second])
    assert kept == 0
    assert moved == pytest.approx([first, 10 * PS + first + second, 25 * PS + second], abs=1e-24)


def test_a_run_that_goes_out_of_order_keeps_its_nominal_times_whole():
    # sg13g2_nand3_1 C: +6.03 ps on a high output pulse and -4.89 ps on a low one; a long gap, 3 ps high,
    # 4 ps low, a long gap. Reverting the 3 ps interval alone would leave the 4 ps one at -0.89 ps.
    times = [0.0, 1000 * PS, 1003 * PS, 1007 * PS, 3000 * PS]
    shifts = [0.0, 6.03 * PS, -4.89 * PS, 0.0]
    moved, kept = shift_trace(times, shifts)
    assert kept == 2
    assert moved == times
    assert all(b > a for a, b in zip(moved, moved[1:]))


def test_a_trace_that_stays_in_order_is_shifted():
    times = [0.0, 1000 * PS, 1003 * PS, 1007 * PS, 3000 * PS]
    moved, kept = shift_trace(times, [0.0, -1 * PS, 1 * PS, 0.0])
    assert kept == 0
    assert moved == pytest.approx([0.0, 999 * PS, 1003 * PS, 1008 * PS, 3000 * PS], abs=1e-24)


@pytest.mark.parametrize("times, shifts", [([0.0, 1e-12], []), ([1e-12, 0.0], [0.0]), ([0.0, math.nan], [0.0]),
                                           ([0.0, 1e-12], [math.inf])])
def test_a_garbled_trace_fails(times, shifts):
    with pytest.raises(ValueError):
        shift_trace(times, shifts)


def test_a_pulse_from_two_arcs_takes_its_second_edges_shift():
    a = {"rise": PulseShift(1 * PS, 0.0, 0.0, 50 * PS, 5 * PS), "fall": PulseShift(2 * PS, 0.0, 0.0, 50 * PS, 5 * PS)}
    b = {"rise": PulseShift(-3 * PS, 0.0, 0.0, 50 * PS, 5 * PS), "fall": PulseShift(-4 * PS, 0.0, 0.0, 50 * PS, 5 * PS)}
    trace = [(0.0, "rise", "A"), (20 * PS, "fall", "B"), (50 * PS, "rise", "A")]
    found = interval_shifts(trace, {"A": a, "B": b})
    assert found == pytest.approx([b["fall"](20 * PS), a["rise"](30 * PS)])
    assert found[0] < 0 < found[1]


def test_shifts_by_closing_edge_from_a_channel_file():
    written = {"high": SHIFT.as_dict() | {"edges": ["fall", "rise"]},
               "low": NO_SHIFT.as_dict() | {"edges": ["rise", "fall"]}}
    found = by_second_edge(written)
    assert found["rise"] == SHIFT and found["fall"] == NO_SHIFT
    with pytest.raises(ValueError):
        by_second_edge({"high": SHIFT.as_dict() | {"edges": ["fall", "rise"]},
                        "low": SHIFT.as_dict() | {"edges": ["fall", "rise"]}})
    with pytest.raises(ValueError):
        PulseShift.from_dict({"c0": 0.0, "c1": 0.0, "c2": 0.0, "width": 1e-12})


def test_the_fit_recovers_an_exact_shift():
    p = np.geomspace(1 * PS, 500 * PS, 16)
    true = PulseShift(4.7 * PS, -9 * PS, 1.5 * PS, 20 * PS, 4.7 * PS)
    found = fit_shift(p, true(p), np.full(p.shape, 30 * PS), 100 * PS)
    assert np.max(np.abs(found(p) - true(p))) < 1e-3 * PS
    assert found.bound == pytest.approx(np.max(np.abs(true(p))))


@pytest.mark.parametrize("widths, shifts", [([1e-12] * 3, [0.0] * 3), ([1e-12, 2e-12, -1e-12, 4e-12], [0.0] * 4),
                                            ([1e-12, 2e-12, 3e-12, 4e-12], [0.0, math.nan, 0.0, 0.0])])
def test_a_shift_fit_without_enough_good_pulses_fails(widths, shifts):
    with pytest.raises(ValueError):
        fit_shift(widths, shifts, [30e-12] * len(widths), 100e-12)
