import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq, least_squares

from efidel import fit
from efidel.channels import (INSTANCES, ExpChannel, FreeChannel, HillChannel, Outcome, free, from_dict, involution_residual,
                             involution_samples, smallest_pulse)

PS = 1e-12
TRUE = ExpChannel(tp=8e-12, tau_up=30e-12, tau_down=22e-12, vth=0.43)


def exact_samples(channel, widths):
    """Samples of both edges as the pulse trains give them: output widths T + delta from small to wide."""
    found = {}
    for edge in ("rise", "fall"):
        star = channel.cancellation_point(edge)
        found[edge] = []
        for width in widths:
            low, high = star, star + width + 10 * channel.scale()
            for _ in range(200):
                middle = (low + high) / 2
                low, high = (middle, high) if middle + channel.delta(edge, middle) < width else (low, middle)
            found[edge].append((low, float(channel.delta(edge, low))))
    return found


@pytest.fixture(scope="module")
def fitted():
    samples = exact_samples(TRUE, np.geomspace(1 * PS, 700 * PS, 16))
    steady = {"rise": TRUE.steady_up, "fall": TRUE.steady_down}
    transitions = {"rise": TRUE.tau_up * math.log(4), "fall": TRUE.tau_down * math.log(4)}
    return FreeChannel.fit(samples, steady, transitions)


def test_exact_exp_samples_are_recovered(fitted):
    unseen = exact_samples(TRUE, np.geomspace(1.5 * PS, 600 * PS, 9))
    worst, _ = fit.unseen_error(fitted, unseen)
    assert worst < 0.05

    # both steady states exactly, and the cancellation point within a small fraction of the 2 ps bound
    assert fitted.delta_up(math.inf) == TRUE.steady_up and fitted.delta_down(math.inf) == TRUE.steady_down
    assert fitted.cancellation_point("rise") == pytest.approx(TRUE.cancellation_point("rise"), abs=0.05 * 2 * PS)


def test_samples_land_on_the_curve(fitted):
    for T in (-5 * PS, 20 * PS, 300 * PS):
        d = fitted.delta_up(T)
        assert fitted.q(T + d) == pytest.approx(T - d, abs=1e-22)
        d = fitted.delta_down(T)
        assert fitted.q(-(T + d)) == pytest.approx(T - d, abs=1e-22)


def test_slope_stays_inside_one(fitted):
    # over the samples' span; beyond it tanh rounds to 1 in float64 while s stays finite and straight
    p = np.linspace(-700 * PS, 700 * PS, 20001)
    slope = fitted.slope(p)
    assert np.all(np.abs(slope) < 1)
    assert fitted.slope(-3000 * PS) < -0.999 and fitted.slope(3000 * PS) > 0.999

    # 2 T and 2 delta_up along the curve: both rise, the second within float64 rounding of 700 ps
    assert np.all(np.diff(p + fitted.q(p)) > 0) and np.all(np.diff(p - fitted.q(p)) > -1e-24)


def test_fitted_curve_is_an_involution(fitted):
    values = involution_samples(fitted, 2e-9)
    residual = involution_residual(fitted, values)
    assert residual.up < 1e-30 and residual.down < 1e-30


def test_first_transition_and_one_after_the_quiet_time(fitted):
    for edge in ("rise", "fall"):
        assert fitted.delta(edge, math.inf) == fitted.steady(edge)
        assert fitted.delta(edge, 2e-9) == pytest.approx(fitted.steady(edge), abs=1e-21)
        assert fitted.delta(edge, np.array([math.inf, 2e-9]))[0] == fitted.steady(edge)


def test_cancellation_just_above_and_below(fitted):
    star = fitted.cancellation_point("rise")
    assert fitted.cancellation_point("fall") == star
    for edge in ("rise", "fall"):
        above, below = star + 0.01 * PS, star - 0.01 * PS
        assert above + fitted.delta(edge, above) > 0
        assert below + fitted.delta(edge, below) < 0
    assert smallest_pulse(fitted, "fall", "rise") == pytest.approx(star + fitted.steady_down, abs=1e-24)


def test_domain_edges(fitted):
    for edge in ("rise", "fall"):
        border = fitted.domain_edge(edge)
        assert fitted.delta(edge, border) == -math.inf
        assert fitted.delta(edge, border - PS) == -math.inf
        assert fitted.delta(edge, -math.inf) == -math.inf
        just_above = fitted.delta(edge, border + 1e-6 * PS)
        assert math.isfinite(just_above) and just_above < -100 * PS
    assert fitted.edge_up == -fitted.steady_down and fitted.edge_down == -fitted.steady_up


def test_json_round_trip(fitted):
    data = json.loads(json.dumps(fitted.as_dict()))
    again = FreeChannel.from_dict(data)
    assert again == fitted
    values = np.linspace(-20 * PS, 500 * PS, 7)
    assert np.array_equal(again.delta_up(values), fitted.delta_up(values))


@pytest.mark.parametrize("change", [
    {"knots": [1e-12]},
    {"knots": [0.0, -1e-12, 2e-12]},
    {"shape": [0.0, 1.0]},
    {"slope_left": 0.0},
    {"slope_right": -1e10},
    {"steady_up": math.nan},
    {"steady_up": -1e-9},
    {"shape": ["0"] * 11},
])
def test_garbled_parameters_fail(fitted, change):
    data = fitted.as_dict() | change
    with pytest.raises(ValueError):
        FreeChannel.from_dict(data)
    with pytest.raises(ValueError):
        FreeChannel.from_dict({key: value for key, value in fitted.as_dict().items() if key != "shape"})


@pytest.mark.parametrize("samples", [
    {"rise": [], "fall": [(0.0, 3e-11), (1e-11, 3.1e-11)]},
    {"rise": [(0.0, 3e-11), (1e-11, 3.1e-11)]},
    {"rise": [(0.0, 3e-11), (1e-11, math.nan)], "fall": [(0.0, 3e-11), (1e-11, 3.1e-11)]},
    {"rise": [(0.0, 3e-11)], "fall": [(0.0, 3e-11), (1e-11, 3.1e-11)]},
    {"rise": [(0.0, 3e-11, 1.0), (1e-11, 3.1e-11)], "fall": [(0.0, 3e-11), (1e-11, 3.1e-11)]},
])
def test_garbled_or_empty_samples_fail(samples):
    with pytest.raises(ValueError):
        FreeChannel.fit(samples, {"rise": 3e-11, "fall": 3e-11}, {"rise": 2e-11, "fall": 2e-11})
    with pytest.raises(ValueError):
        FreeChannel.fit_outcome(samples, {"rise": 3e-11, "fall": 3e-11}, {"rise": 2e-11, "fall": 2e-11})


def _widths(*widths):
    return [(width * PS / 2, width * PS / 2) for width in widths]


@pytest.mark.parametrize("rise, expected", [
    ((1, 2, 4, 8, 16), (1, 4, 16)),
    ((1, 2, 4, 8, 16, 32), (1, 4, 16, 32)),
    ((32, 16, 8, 4, 2, 1), (1, 4, 16, 32)),
    ((1, 2, 2, 4), (1, 4)),
    ((3, 1), (1, 3)),
])
def test_knots_at_every_second_width_and_the_widest(rise, expected):
    knots = FreeChannel.knot_positions({"rise": _widths(*rise), "fall": _widths(5, 6, 7)})
    assert knots / PS == pytest.approx([-7, -5, 0, *expected])


@pytest.mark.parametrize("rise", [(4,), (4, 4), (0, 4)])
def test_knots_need_two_widths_above_zero(rise):
    with pytest.raises(ValueError, match="two distinct output widths"):
        FreeChannel.knot_positions({"rise": _widths(*rise), "fall": _widths(5, 6, 7)})


def test_slow_approach_to_the_steady_state_is_recovered():
    # with n_down / n_up = 0.3 the rise is still 11 ps short of its steady state at T = 600 ps
    true = HillChannel(tp=8e-12, tau_up=30e-12, tau_down=22e-12, n_up=1.0, n_down=0.3, vth=0.5)
    samples = exact_samples(true, np.geomspace(1 * PS, 700 * PS, 16))
    steady = {"rise": true.steady_up, "fall": true.steady_down}
    transitions = {"rise": 3.75 * true.tau_up, "fall": 3.75 * true.tau_down}
    channel, outcome = FreeChannel.fit_outcome(samples, steady, transitions)
    assert outcome.converged and outcome.status > 0
    worst, _ = fit.unseen_error(channel, exact_samples(true, np.geomspace(1.5 * PS, 600 * PS, 9)))
    assert worst < 0.1


@pytest.mark.parametrize("name", sorted(INSTANCES))
def test_a_fit_at_its_evaluation_limit_has_not_converged(name):
    samples = exact_samples(TRUE, np.geomspace(1 * PS, 700 * PS, 16))
    steady = {"rise": TRUE.steady_up, "fall": TRUE.steady_down}
    transitions = {"rise": TRUE.tau_up * math.log(4), "fall": TRUE.tau_down * math.log(4)}
    channel, outcome = INSTANCES[name].fit_outcome(samples, steady, transitions, iterations=2)
    # the free fit's start is a fit of its own, with the same limit
    stages = 2 if name == "free" else 1
    assert not outcome.converged and outcome.status == 0 and outcome.evaluations == 2 * stages
    assert channel.name == name

    # the same fit with room to finish
    _, outcome = INSTANCES[name].fit_outcome(samples, steady, transitions)
    assert outcome.converged and outcome.evaluations > 2


def test_shifts_of_many_rows_are_brentq_on_each_row():
    rng = np.random.default_rng(3)
    knots = np.array([-700, -100, -10, -1, 0, 1, 10, 100, 700]) * PS
    shapes = rng.uniform(-3, 3, (20, len(knots)))
    left, right = rng.uniform(1e9, 1e11, 20), rng.uniform(1e9, 1e11, 20)
    found = free._shifts(knots, shapes, left, right, 30 * PS, 25 * PS)
    for shape, slope_left, slope_right, shift in zip(shapes, left, right, found):
        def mismatch(x):
            return free._mismatch(knots, (shape + x)[None], slope_left, slope_right, 30 * PS, 25 * PS)[0]

        low, high = -1.0, 1.0
        while mismatch(low) > 0:
            low *= 2
        while mismatch(high) < 0:
            high *= 2
        assert shift == brentq(mismatch, low, high, xtol=free.SHIFT_XTOL, rtol=free.SHIFT_RTOL,
                               maxiter=free.SHIFT_STEPS)


def test_batched_differences_take_the_steps_of_two_point(monkeypatch):
    found = {}

    def captured(fun, x0, jac, bounds, **options):
        found.update(fun=fun, x0=x0, jac=jac, bounds=bounds)
        return SimpleNamespace(x=x0, status=1, nfev=1, cost=0.0, message="")

    monkeypatch.setattr(free, "least_squares", captured)
    samples = exact_samples(TRUE, np.geomspace(1 * PS, 700 * PS, 16))
    steady = {"rise": TRUE.steady_up, "fall": TRUE.steady_down}
    FreeChannel.fit(samples, steady, {"rise": TRUE.tau_up * math.log(4), "fall": TRUE.tau_down * math.log(4)})
    monkeypatch.undo()

    # a few steps, with every parameter at a bound at least once
    options = {"bounds": found["bounds"], "max_nfev": 6, "method": "trf", "ftol": free.TOLERANCE,
               "xtol": free.TOLERANCE, "gtol": free.TOLERANCE}
    starts = [found["x0"], np.array(found["bounds"][1]) - 1e-9, np.array(found["bounds"][0]) + 1e-9]
    for start in starts:
        by_rows = least_squares(found["fun"], start, jac=found["jac"], **options)
        by_columns = least_squares(found["fun"], start, jac="2-point", **options)
        assert np.array_equal(by_rows.x, by_columns.x) and np.array_equal(by_rows.jac, by_columns.jac)


def _deep_tail_case():
    case = json.loads((Path(__file__).parent / "cases" / "free_xor2_b_low_0p90V.json").read_text())
    return from_dict(case["parameters"]), case["widest"]


def test_the_involution_check_reaches_the_deep_fall_tail():
    """The float64 start of the Newton steps was minus infinity there, and 1 + tanh(s) cancelled to zero."""
    channel, widest = _deep_tail_case()
    assert max(involution_residual(channel, involution_samples(channel, widest))) < 1e-60


def test_newton_steps_that_do_not_settle_fail(monkeypatch):
    channel, widest = _deep_tail_case()
    monkeypatch.setattr(free, "PRECISE_STEPS", 1)
    with pytest.raises(ValueError, match="did not converge in 1 Newton steps"):
        involution_residual(channel, involution_samples(channel, widest))


def test_a_fit_whose_start_stopped_has_not_converged():
    class Stage:
        def __init__(self, status, nfev, message):
            self.status, self.nfev, self.cost, self.message = status, nfev, 1.5, message

    outcome = Outcome.of(Stage(2, 40, "done"), Stage(0, 1000, "limit"))
    assert not outcome.converged and outcome.evaluations == 1040 and "start" in outcome.message
    assert Outcome.of(Stage(2, 40, "done"), Stage(1, 90, "done")).converged
    assert not Outcome.of(Stage(0, 1000, "limit"), Stage(1, 90, "done")).converged
