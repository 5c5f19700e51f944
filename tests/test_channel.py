import json
import math
from dataclasses import dataclass

import mpmath
import numpy as np
import pytest

from efidel.channels import (ExpChannel, cancellation_point, from_dict, involution_residual, involution_samples,
                             smallest_pulse)

PS = 1e-12
BOUND = 1e-18

# unequal taus, Vth off 0.5 on both sides, and one without pure delay
EXACT = [
    ExpChannel(10 * PS, 20 * PS, 15 * PS, 0.5),
    ExpChannel(3 * PS, 8 * PS, 31 * PS, 0.37),
    ExpChannel(0.0, 25 * PS, 6 * PS, 0.71),
    ExpChannel(22 * PS, 4 * PS, 40 * PS, 0.18),
]


@dataclass(frozen=True)
class SplitDelay(ExpChannel):
    """Exp waveforms with their own pure delay per output edge, written from the definition."""

    tp_down: float = 0.0

    def delta_precise(self, edge, T):
        vth = mpmath.mpf(self.vth)
        up, down = mpmath.mpf(self.tau_up), mpmath.mpf(self.tau_down)
        waveform = {"rise": lambda t: 1 - mpmath.exp(-t / up), "fall": lambda t: mpmath.exp(-t / down)}
        inverse = {"rise": lambda v: -up * mpmath.log(1 - v), "fall": lambda v: -down * mpmath.log(v)}
        other = "fall" if edge == "rise" else "rise"
        tp = mpmath.mpf(self.tp if edge == "rise" else self.tp_down)

        # limiter switches at T + Tp from the other waveform
        level = waveform[other](inverse[other](vth) + mpmath.mpf(T) + tp)
        if not (level < 1 if edge == "rise" else level > 0):
            return mpmath.ninf
        return tp + inverse[edge](vth) - inverse[edge](level)


@dataclass(frozen=True)
class PureDelay(ExpChannel):
    """The exp channel's steady state at every T."""

    def delta(self, edge, T):
        return self.steady(edge) + 0.0 * np.asarray(T, dtype=float)


# delay functions
def test_delta_by_hand():
    channel = ExpChannel(10 * PS, 20 * PS, 15 * PS, 0.5)
    # f_down^-1(0.5) = 15 ln 2 = 10.397207708 ps, f_down(10.397207708 + 100 + 10) = 3.26695990e-4
    # f_up^-1(0.5) = 20 ln 2 = 13.862943611 ps, f_up^-1(3.26695990e-4) = 0.006534987 ps
    assert channel.delta_up(100 * PS) == pytest.approx(23.856408624 * PS, rel=1e-10)
    # f_up(13.862943611 + 100 + 10) = 0.997956614, f_down^-1 of it = 0.030682144 ps
    assert channel.delta_down(100 * PS) == pytest.approx(20.366525564 * PS, rel=1e-10)
    assert channel.delta("rise", 100 * PS) == channel.delta_up(100 * PS)
    assert channel.delta("fall", 100 * PS) == channel.delta_down(100 * PS)


@pytest.mark.parametrize("channel", EXACT)
def test_float_path_matches_the_definition(channel):
    reference = SplitDelay(channel.tp, channel.tau_up, channel.tau_down, channel.vth, tp_down=channel.tp)
    times = involution_samples(channel, 1e-9, count=40)

    # 1e-6 tau above the edge, one rounding of the edge in float64 moves delta by about 1e-20 s
    with mpmath.workdps(80):
        for edge in ("rise", "fall"):
            inside = times[times > channel.domain_edge(edge)]
            expected = [float(reference.delta_precise(edge, T)) for T in inside]
            assert channel.delta(edge, inside) == pytest.approx(expected, rel=1e-12, abs=1e-19)


@pytest.mark.parametrize("channel", EXACT)
def test_domain_edge(channel):
    for edge, steady in (("rise", channel.steady_up), ("fall", channel.steady_down)):
        border = channel.domain_edge(edge)
        just_above = channel.delta(edge, border + 1e-6 * min(channel.tau_up, channel.tau_down))
        assert math.isfinite(just_above) and just_above < -5 * min(channel.tau_up, channel.tau_down)
        assert math.isfinite(channel.delta(edge, float(np.nextafter(border, np.inf))))
        assert channel.delta(edge, border) == -math.inf
        assert channel.delta(edge, border - 1 * PS) == -math.inf
        assert channel.delta(edge, math.inf) == steady

        # arrays mixing both sides of the edge
        values = channel.delta(edge, np.array([-math.inf, border - 1 * PS, border, border + 1 * PS, 0.0, math.inf]))
        assert not np.isnan(values).any()
        assert list(np.isinf(values)) == [True, True, True, False, False, False]
        assert values[-1] == steady and values[3] < values[4] < values[5]


def test_steady_state_and_edges():
    channel = ExpChannel(10 * PS, 20 * PS, 15 * PS, 0.5)
    assert channel.steady_up == pytest.approx((10 + 20 * math.log(2)) * PS, rel=1e-14)
    assert channel.steady_down == pytest.approx((10 + 15 * math.log(2)) * PS, rel=1e-14)
    assert channel.edge_up == -channel.steady_down
    assert channel.edge_down == -channel.steady_up


def test_nan_time_fails():
    with pytest.raises(ValueError):
        EXACT[0].delta_up(math.nan)
    with pytest.raises(ValueError):
        EXACT[0].delta_down(np.array([0.0, math.nan]))
    with pytest.raises(ValueError):
        EXACT[0].delta("up", 0.0)


# involution
@pytest.mark.parametrize("channel", EXACT)
def test_exact_channels_are_involutions(channel):
    tau = min(channel.tau_up, channel.tau_down)
    times = np.concatenate([involution_samples(channel, 1e-9),
                            [channel.edge_up + 1e-6 * tau, channel.edge_down + 1e-6 * tau, 1e-9]])
    residual = involution_residual(channel, times)
    assert residual.up < BOUND and residual.down < BOUND
    assert involution_residual(channel, times[::-1]) == residual


@pytest.mark.parametrize("tp_down", [6 * PS, 14 * PS])
def test_split_pure_delay_is_no_involution(tp_down):
    channel = SplitDelay(10 * PS, 20 * PS, 15 * PS, 0.37, tp_down=tp_down)
    residual = involution_residual(channel, involution_samples(channel, 1e-9))
    assert residual.up > 1e-15 and residual.down > 1e-15


def test_split_with_equal_delays_passes():
    channel = SplitDelay(10 * PS, 20 * PS, 15 * PS, 0.37, tp_down=10 * PS)
    residual = involution_residual(channel, involution_samples(channel, 1e-9))
    assert max(residual) < BOUND


def test_involution_inputs():
    channel = EXACT[1]
    with pytest.raises(ValueError):
        involution_residual(channel, [min(channel.edge_up, channel.edge_down)])
    with pytest.raises(ValueError):
        involution_residual(channel, [0.0, math.nan])
    with pytest.raises(ValueError):
        involution_residual(channel, [0.0, math.inf])
    with pytest.raises(ValueError):
        involution_samples(channel, max(channel.edge_up, channel.edge_down))

    samples = involution_samples(channel, 1e-9)
    assert len(samples) == 200 and np.all(np.diff(samples) >= 0)
    assert samples[0] > min(channel.edge_up, channel.edge_down) and samples[-1] == pytest.approx(1e-9)


# smallest pulse
@pytest.mark.parametrize("channel", EXACT)
def test_smallest_pulse(channel):
    for first, second in (("fall", "rise"), ("rise", "fall")):
        width = smallest_pulse(channel, first, second)
        T = width - channel.steady(first)
        assert abs(width - channel.steady(first) + channel.delta(second, T)) < 1e-24

    # both polarities cancel at the same T, which is -Tp for this instance
    rise = smallest_pulse(channel, "fall", "rise") - channel.steady_down
    fall = smallest_pulse(channel, "rise", "fall") - channel.steady_up
    assert abs(rise - fall) < 1e-21
    assert cancellation_point(channel, "rise") == pytest.approx(-channel.tp, abs=1e-21)


def test_pure_delay_cancels_only_when_the_second_edge_is_faster():
    channel = PureDelay(10 * PS, 20 * PS, 15 * PS, 0.5)
    assert channel.steady_down < channel.steady_up
    assert smallest_pulse(channel, "rise", "fall") == pytest.approx(channel.steady_up - channel.steady_down, rel=1e-12)
    with pytest.raises(ValueError, match="no cancellation point"):
        smallest_pulse(channel, "fall", "rise")


def test_smallest_pulse_needs_opposite_edges():
    with pytest.raises(ValueError):
        smallest_pulse(EXACT[0], "rise", "rise")
    with pytest.raises(ValueError):
        smallest_pulse(EXACT[0], "rise", "falling")


# parameters and JSON
@pytest.mark.parametrize("values", [
    (-1e-18, 20 * PS, 15 * PS, 0.5),
    (10 * PS, 0.0, 15 * PS, 0.5),
    (10 * PS, 20 * PS, -1e-18, 0.5),
    (10 * PS, 20 * PS, 15 * PS, 0.0),
    (10 * PS, 20 * PS, 15 * PS, 1.0),
    (math.nan, 20 * PS, 15 * PS, 0.5),
    (10 * PS, math.inf, 15 * PS, 0.5),
    (10 * PS, 20 * PS, 15 * PS, "0.5"),
    (10 * PS, 20 * PS, 15 * PS, True),
])
def test_invalid_parameters(values):
    with pytest.raises(ValueError):
        ExpChannel(*values)


def test_parameters_at_the_limits():
    channel = ExpChannel(0.0, 1e-18, 1e-18, 1e-9)
    assert channel.tp == 0.0
    assert ExpChannel(0.0, 1e-18, 1e-18, 1 - 1e-9).vth < 1


def test_json_round_trip():
    channel = EXACT[1]
    text = json.dumps(channel.as_dict())
    assert json.loads(text)["name"] == "exp"
    assert ExpChannel.from_dict(json.loads(text)) == channel


@pytest.mark.parametrize("data", [
    {"name": "exp", "tp": 1e-11, "tau_up": 2e-11, "tau_down": 1.5e-11},
    {"name": "exp", "tp": 1e-11, "tau_up": 2e-11, "tau_down": 1.5e-11, "vth": 0.5, "n_up": 2.0},
    {"name": "hill", "tp": 1e-11, "tau_up": 2e-11, "tau_down": 1.5e-11, "vth": 0.5},
    {"name": "exp", "tp": 1e-11, "tau_up": "2e-11", "tau_down": 1.5e-11, "vth": 0.5},
    {"name": "exp", "tp": None, "tau_up": 2e-11, "tau_down": 1.5e-11, "vth": 0.5},
    [1e-11, 2e-11, 1.5e-11, 0.5],
    None,
])
def test_garbled_dict_fails(data):
    with pytest.raises(ValueError):
        ExpChannel.from_dict(data)


def test_instances_by_name():
    channel = EXACT[1]
    assert from_dict(channel.as_dict()) == channel
    with pytest.raises(ValueError, match="unknown channel instance"):
        from_dict({"name": "nokit", "tp": 1e-11})
    with pytest.raises(ValueError):
        from_dict(None)
