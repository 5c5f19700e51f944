import math

import numpy as np
import pytest

from efidel import fit
from efidel.channels import ExpChannel, FreeChannel, HillChannel

TRUE = ExpChannel(tp=8e-12, tau_up=30e-12, tau_down=22e-12, vth=0.43)


def exact_samples(channel, offsets):
    found = {}
    for edge in ("rise", "fall"):
        edge_time = channel.domain_edge(edge)
        found[edge] = [(edge_time + offset, float(channel.delta(edge, edge_time + offset))) for offset in offsets]
    return found


def test_fit_recovers_an_exact_channel():
    samples = exact_samples(TRUE, np.geomspace(2e-12, 600e-12, 16))
    steady = {"rise": TRUE.steady_up, "fall": TRUE.steady_down}
    # transitions of the exp waveforms themselves, 20 to 80%: tau ln 4
    transitions = {"rise": 1.1 * TRUE.tau_up * math.log(4), "fall": 0.9 * TRUE.tau_down * math.log(4)}
    found = ExpChannel.fit(samples, steady, transitions)
    assert found.tp == pytest.approx(TRUE.tp, abs=0.05e-12)
    assert found.tau_up == pytest.approx(TRUE.tau_up, rel=0.01)
    assert found.tau_down == pytest.approx(TRUE.tau_down, rel=0.01)
    assert found.vth == pytest.approx(TRUE.vth, abs=0.005)
    worst, _ = fit.unseen_error(found, exact_samples(TRUE, np.geomspace(3e-12, 500e-12, 7)))
    assert worst < 0.01


def test_fit_needs_both_edges():
    samples = exact_samples(TRUE, [5e-12, 50e-12])
    with pytest.raises(ValueError):
        ExpChannel.fit({"rise": samples["rise"], "fall": []}, {"rise": 30e-12, "fall": 30e-12},
                       {"rise": 1e-11, "fall": 1e-11})
    with pytest.raises(ValueError):
        ExpChannel.fit(samples, {"rise": 30e-12}, {"rise": 1e-11, "fall": 1e-11})


def test_a_case_just_past_the_unseen_bound_is_a_miss():
    T = 100e-12
    model = float(TRUE.delta_up(T))
    assert model < 40e-12  # so the bound is 2 ps
    for factor, missed in ((0.99, False), (1.01, True)):
        measured = model - factor * 2e-12
        worst, at = fit.unseen_error(TRUE, {"rise": [(T, measured)], "fall": []})
        assert (worst > 1) is missed
        assert at[0] == "rise"


def _instances():
    knots = np.array([-700, -100, -10, -1, 0, 1, 10, 100, 700]) * 1e-12
    shape, left, right = FreeChannel.curve_of(TRUE, knots)
    free = FreeChannel(TRUE.steady_up, TRUE.steady_down, tuple(knots), tuple(shape), left, right)
    return [TRUE, HillChannel(8e-12, 30e-12, 22e-12, 1.0, 1.4, 0.5), free]


@pytest.mark.parametrize("channel", _instances(), ids=lambda channel: channel.name)
def test_a_case_just_past_the_bound_is_a_miss_for_each_instance(channel):
    for edge in ("rise", "fall"):
        T = channel.domain_edge(edge) + 120e-12
        model = float(channel.delta(edge, T))
        assert 0 < model < 40e-12
        for factor, missed in ((0.99, False), (1.01, True)):
            worst, _ = fit.unseen_error(channel, {edge: [(T, model + factor * 2e-12)]})
            assert (worst > 1) is missed
            name = f"{channel.name}/c/cell/A-Y"
            found = fit.misses({"name": name, "unseen_ratio": worst,
                                "smallest_pulse": {"high": {"ratio": 0.5}, "low": {"ratio": 0.5}},
                                "first_edge_shift": {"high": {"ratio": 0.5}, "low": {"ratio": 0.5}}})
            assert (f"channel:{name}" in found) is missed


def test_a_case_just_past_five_percent_is_a_miss():
    T = 100e-12
    slow = ExpChannel(tp=30e-12, tau_up=40e-12, tau_down=30e-12, vth=0.5)
    model = float(slow.delta_up(T))
    assert model > 42e-12  # so the bound is 5% of the measured delay
    for factor, missed in ((0.99, False), (1.01, True)):
        measured = model / (1 + factor * 0.05)
        worst, _ = fit.unseen_error(slow, {"rise": [(T, measured)], "fall": []})
        assert (worst > 1) is missed


def test_the_worst_unseen_sample_in_both_orders():
    near = (60e-12, float(TRUE.delta_up(60e-12)) + 1e-12)
    far = (300e-12, float(TRUE.delta_up(300e-12)) + 3e-12)
    for order in ([near, far], [far, near]):
        worst, at = fit.unseen_error(TRUE, {"rise": order, "fall": []})
        assert at[1] == 300e-12


def test_unseen_error_needs_samples():
    with pytest.raises(ValueError):
        fit.unseen_error(TRUE, {"rise": [], "fall": []})


def test_held_out_is_every_third_width():
    assert [k for k in range(9) if fit.held_out(k)] == [2, 5, 8]


def entry(name, unseen, pulse_high=0.5, pulse_low=0.5, first_edge=(0.5, 0.5)):
    return {"name": name, "unseen_ratio": unseen,
            "smallest_pulse": {"high": {"ratio": pulse_high}, "low": {"ratio": pulse_low}},
            "first_edge_shift": {"high": {"ratio": first_edge[0]}, "low": {"ratio": first_edge[1]}}}


@pytest.mark.parametrize("first_edge, missed", [((0.99, 0.2), False), ((1.01, 0.2), True), ((0.2, 1.01), True),
                                                ((0.2, 0.99), False)])
def test_a_first_edge_just_past_the_bound_is_a_miss(first_edge, missed):
    found = fit.misses(entry("free/c/inv/A-Y", 0.3, first_edge=first_edge))
    assert found == ({"channel:free/c/inv/A-Y/first-edge": max(first_edge)} if missed else {})


def test_a_stale_first_edge_row_is_reported():
    listed = {"channel:free/c/inv/A-Y/first-edge": "first edge 2.34 times the bound"}
    *_, stale, misstated = fit.release([entry("free/c/inv/A-Y", 0.3)], listed)
    assert stale == ["channel:free/c/inv/A-Y/first-edge"] and not misstated


def test_release_leaves_out_listed_misses_and_stops_on_unlisted():
    entries = [entry("exp/c/inv/A-Y", 0.6), entry("exp/c/nand/A-Y@B&C", 2.5, pulse_low=1.2),
               entry("exp/c/nand/B-Y@A&C", 1.01)]
    listed = {"channel:exp/c/nand/A-Y@B&C": "unseen points 2.50 times the bound",
              "pulse:exp/c/nand/A-Y@B&C/low": "smallest pulse 1.20 times the bound"}
    released, missed, unlisted, stale, misstated = fit.release(entries, listed)
    assert [e["name"] for e in released] == ["exp/c/inv/A-Y"]
    assert [e["name"] for e in missed] == ["exp/c/nand/A-Y@B&C", "exp/c/nand/B-Y@A&C"]
    assert unlisted == {"channel:exp/c/nand/B-Y@A&C": 1.01}
    assert stale == [] and misstated == {}


def test_release_reports_a_listed_channel_that_now_passes():
    entries = [entry("exp/c/inv/A-Y", 0.99)]
    listed = {"channel:exp/c/inv/A-Y": "unseen points 1.02 times the bound", "brief:other": "not built yet"}
    released, missed, unlisted, stale, misstated = fit.release(entries, listed)
    assert [e["name"] for e in released] == ["exp/c/inv/A-Y"]
    assert not missed and not unlisted and not misstated
    assert stale == ["channel:exp/c/inv/A-Y"]


@pytest.mark.parametrize("measured, stated, wrong", [(2.5, 2.451, False), (2.5, 2.549, False), (2.5, 2.449, True),
                                                     (2.5, 2.551, True), (9.0, 2.50, True)])
def test_a_listed_figure_just_past_its_slack_is_misstated(measured, stated, wrong):
    entries = [entry("free/c/nand/B-Y@A&C", measured)]
    listed = {"channel:free/c/nand/B-Y@A&C": f"unseen points {stated} times the bound; the floor is 2.04"}
    *_, misstated = fit.release(entries, listed)
    assert (misstated == {"channel:free/c/nand/B-Y@A&C": (stated, measured)}) is wrong


def test_a_listed_row_without_a_figure_fails():
    with pytest.raises(ValueError, match="states no figure"):
        fit.release([entry("free/c/nand/B-Y@A&C", 2.5)], {"channel:free/c/nand/B-Y@A&C": "misses its bound"})


def _exact_record(channel, sense):
    """What measure_arc returns for a cell that behaves exactly as this channel, every third width unseen."""
    offsets = np.geomspace(1e-12, 700e-12, 24)
    samples, unseen, smallest = {"rise": [], "fall": []}, {"rise": [], "fall": []}, {}
    for polarity in ("high", "low"):
        first, second = fit.edges(sense, polarity)
        star = channel.cancellation_point(second)
        smallest[polarity] = {"ngspice": star + channel.steady(first), "cancelled": second, "cancellation": star}
        for k, offset in enumerate(offsets):
            point = (star + offset, float(channel.delta(second, star + offset)))
            (unseen if fit.held_out(k) else samples)[second].append(point)
    return {"cell": "cell", "related": "A", "pin": "Y", "when": "", "sense": sense, "slew": 18.6e-12, "load": 13e-15,
            "quiet": 2e-9, "step": 2e-12, "steady": {"rise": channel.steady_up, "fall": channel.steady_down},
            "transition": {"rise": channel.tau_up * math.log(4), "fall": channel.tau_down * math.log(4)},
            "samples": samples, "unseen": unseen, "widest": 800e-12, "smallest_pulse": smallest,
            "first_edge_shift": {polarity: {"edge": fit.edges(sense, polarity)[0], "shift": 0.0, "width": 1e-10, "ratio": 0.0}
                                 for polarity in ("high", "low")},
            "cancellation_distance": 0.0, "history_error": {"rise": 0.0, "fall": 0.0}}


def test_every_instance_is_fitted_to_one_record():
    entries = fit.fit_record(_exact_record(TRUE, "negative_unate"), "c")
    assert [entry["name"] for entry in entries] == ["exp/c/cell/A-Y", "hill/c/cell/A-Y", "free/c/cell/A-Y"]
    exp, hill, free = entries
    assert exp["unseen_ratio"] < 0.01 and free["unseen_ratio"] < 0.05
    assert exp["floor"] == hill["floor"] == free["floor"] < 1e-6
    for entry in (exp, free):
        for figures in entry["smallest_pulse"].values():
            assert figures["ratio"] < 0.05
    assert max(exp["involution_residual"]) < 1e-18

    # the worst unseen point's distance from the cancellation point of its own edge
    worst = hill["unseen_worst"]
    assert worst["above_cancellation"] == pytest.approx(worst["T"] - TRUE.cancellation_point(worst["edge"]), abs=1e-18)
    assert fit.misses(hill) == {} or all(key.startswith(("channel:hill/", "pulse:hill/")) for key in fit.misses(hill))


def test_pulse_edges_follow_the_sense():
    assert fit.edges("positive_unate", "high") == ("rise", "fall")
    assert fit.edges("positive_unate", "low") == ("fall", "rise")
    assert fit.edges("negative_unate", "high") == ("fall", "rise")
    assert fit.edges("negative_unate", "low") == ("rise", "fall")
