import json
import math

import mpmath
import numpy as np
import pytest

from efidel.channels import HillChannel, involution_residual, involution_samples, smallest_pulse

PS = 1e-12
BOUND = 1e-18

# unequal taus and exponents, Vth on and off 0.5
EXACT = [
    HillChannel(10 * PS, 20 * PS, 15 * PS, 2.0, 3.0, 0.5),
    HillChannel(0.0, 35 * PS, 9 * PS, 1.0, 0.4, 0.5),
    HillChannel(4 * PS, 12 * PS, 30 * PS, 1.7, 1.1, 0.3),
    HillChannel(15 * PS, 8 * PS, 8 * PS, 4.0, 2.5, 0.8),
]


def test_delta_by_hand():
    channel = EXACT[0]
    # f_down^-1(0.5) = 15 ps and f_up^-1(0.5) = 20 ps; f_down(15 + 100 + 10) = 1 / (1 + (125/15)^3)
    # f_up^-1 of that = 20 (15/125)^(3/2) = 0.831384388 ps, so delta_up = 10 + 20 - 0.831384388
    assert channel.delta_up(100 * PS) == pytest.approx(29.168615612 * PS, rel=1e-10)
    # f_up^-1(0.5) + 100 + 10 = 130 ps, and 15 (20/130)^(2/3) = 4.306743642 ps
    assert channel.delta_down(100 * PS) == pytest.approx(20.693256358 * PS, rel=1e-10)
    assert channel.steady_up == pytest.approx(30 * PS) and channel.steady_down == pytest.approx(25 * PS)


def test_delta_off_half_threshold_by_hand():
    channel = EXACT[2]
    # odds 0.3/0.7: f_up^-1 = 12 (3/7)^(1/1.7) = 7.2362 ps, f_down^-1 = 30 (3/7)^(-1/1.1) = 64.4978 ps
    assert channel.steady_up == pytest.approx((4 + 12 * (3 / 7) ** (1 / 1.7)) * PS, rel=1e-12)
    assert channel.steady_down == pytest.approx((4 + 30 * (3 / 7) ** (-1 / 1.1)) * PS, rel=1e-12)
    start = 30 * (3 / 7) ** (-1 / 1.1) + 50 + 4
    expected = 4 + 12 * (3 / 7) ** (1 / 1.7) - 12 * (30 / start) ** (1.1 / 1.7)
    assert channel.delta_up(50 * PS) == pytest.approx(expected * PS, rel=1e-12)


@pytest.mark.parametrize("channel", EXACT)
def test_float_path_matches_the_waveforms(channel):
    values = involution_samples(channel, 1e-9, count=40)

    # 1e-6 tau above the edge, the rounding of the float64 edge moves delta by about 1e-10 of itself
    with mpmath.workdps(60):
        for edge in ("rise", "fall"):
            inside = values[values > channel.domain_edge(edge)]
            expected = [float(channel.delta_precise(edge, T)) for T in inside]
            assert channel.delta(edge, inside) == pytest.approx(expected, rel=1e-9, abs=1e-21)


@pytest.mark.parametrize("channel", EXACT)
def test_exact_channels_are_involutions(channel):
    tau = min(channel.tau_up, channel.tau_down)
    values = np.concatenate([involution_samples(channel, 1e-9),
                             [channel.edge_up + 1e-6 * tau, channel.edge_down + 1e-6 * tau, 1e-9]])
    residual = involution_residual(channel, values)
    assert residual.up < BOUND and residual.down < BOUND


@pytest.mark.parametrize("channel", EXACT)
def test_domain_edge(channel):
    for edge in ("rise", "fall"):
        border = channel.domain_edge(edge)
        assert channel.delta(edge, border) == -math.inf
        assert channel.delta(edge, border - PS) == -math.inf
        assert math.isfinite(channel.delta(edge, float(np.nextafter(border, np.inf))))
        assert channel.delta(edge, math.inf) == pytest.approx(channel.steady(edge), rel=1e-15)


def test_only_the_exponent_ratio_matters_at_half_threshold():
    one = HillChannel(5 * PS, 20 * PS, 15 * PS, 1.0, 2.0, 0.5)
    scaled = HillChannel(5 * PS, 20 * PS, 15 * PS, 3.0, 6.0, 0.5)
    values = np.linspace(-10 * PS, 800 * PS, 50)
    for edge in ("rise", "fall"):
        assert scaled.delta(edge, values) == pytest.approx(one.delta(edge, values), rel=1e-13)


@pytest.mark.parametrize("channel", EXACT)
def test_smallest_pulse_cancels_both_edges_at_one_point(channel):
    rise = smallest_pulse(channel, "fall", "rise") - channel.steady_down
    fall = smallest_pulse(channel, "rise", "fall") - channel.steady_up
    assert abs(rise - fall) < 1e-20
    assert rise + channel.delta_up(rise) == pytest.approx(0.0, abs=1e-22)


def test_fit_recovers_known_parameters():
    true = HillChannel(6 * PS, 25 * PS, 18 * PS, 1.0, 1.6, 0.5)
    samples = {edge: [(true.domain_edge(edge) + offset, float(true.delta(edge, true.domain_edge(edge) + offset)))
                      for offset in np.geomspace(3 * PS, 900 * PS, 16)] for edge in ("rise", "fall")}
    steady = {"rise": true.steady_up, "fall": true.steady_down}
    transitions = {"rise": 90 * PS, "fall": 70 * PS}
    found = HillChannel.fit(samples, steady, transitions)
    assert found.vth == 0.5 and found.n_up == 1.0
    assert found.tp == pytest.approx(true.tp, abs=0.05 * PS)
    assert found.tau_up == pytest.approx(true.tau_up, rel=0.01)
    assert found.tau_down == pytest.approx(true.tau_down, rel=0.01)
    assert found.ratio == pytest.approx(true.ratio, rel=0.01)


def test_fit_needs_both_edges():
    with pytest.raises(ValueError):
        HillChannel.fit({"rise": [(0.0, 3e-11)], "fall": []}, {"rise": 3e-11, "fall": 3e-11},
                        {"rise": 1e-10, "fall": 1e-10})
    with pytest.raises(ValueError):
        HillChannel.fit({"rise": [(0.0, 3e-11)], "fall": [(0.0, "3e-11")]}, {"rise": 3e-11, "fall": 3e-11},
                        {"rise": 1e-10, "fall": 1e-10})


def test_json_round_trip():
    channel = EXACT[2]
    data = json.loads(json.dumps(channel.as_dict()))
    assert data["name"] == "hill"
    assert HillChannel.from_dict(data) == channel


@pytest.mark.parametrize("data", [
    {"name": "hill", "tp": 1e-11, "tau_up": 2e-11, "tau_down": 1.5e-11, "n_up": 1.0, "vth": 0.5},
    {"name": "exp", "tp": 1e-11, "tau_up": 2e-11, "tau_down": 1.5e-11, "n_up": 1.0, "n_down": 2.0, "vth": 0.5},
    {"name": "hill", "tp": 1e-11, "tau_up": 2e-11, "tau_down": 1.5e-11, "n_up": 0.0, "n_down": 2.0, "vth": 0.5},
    {"name": "hill", "tp": 1e-11, "tau_up": 2e-11, "tau_down": 1.5e-11, "n_up": 1.0, "n_down": 2.0, "vth": 1.0},
    {"name": "hill", "tp": -1e-11, "tau_up": 2e-11, "tau_down": 1.5e-11, "n_up": 1.0, "n_down": 2.0, "vth": 0.5},
    {"name": "hill", "tp": 1e-11, "tau_up": None, "tau_down": 1.5e-11, "n_up": 1.0, "n_down": 2.0, "vth": 0.5},
    "hill",
])
def test_garbled_dict_fails(data):
    with pytest.raises(ValueError):
        HillChannel.from_dict(data)
