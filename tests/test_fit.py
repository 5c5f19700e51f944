import json
import math
from pathlib import Path

import numpy as np
import pytest

from efidel import corners, fit, pulses, stamp
from efidel.channels import NO_SHIFT, ExpChannel, FreeChannel, HillChannel, PulseShift
from efidel.testbench import CharacterisationError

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
            found = fit.misses(entry(name, worst))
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


def entry(name, unseen, pulse_high=0.5, pulse_low=0.5, first_edge=0.5, converged=True, proven=True):
    return {"name": name, "unseen_ratio": unseen,
            "smallest_pulse": {"high": {"ratio": pulse_high}, "low": {"ratio": pulse_low}},
            "first_edge": {"before": 2.0, "after": first_edge}, "fit": {"converged": converged},
            "step_proof": {"passed": proven, "worst": 0.05 if proven else 0.81, "source": "this run"}}


@pytest.mark.parametrize("first_edge, missed", [(0.99, False), (1.01, True)])
def test_a_first_edge_just_past_the_bound_is_a_miss(first_edge, missed):
    found = fit.misses(entry("free/c/inv/A-Y", 0.3, first_edge=first_edge))
    assert found == ({"channel:free/c/inv/A-Y/first-edge": first_edge} if missed else {})


@pytest.mark.parametrize("worst, passed", [(0.199, True), (0.201, False)])
def test_an_arc_state_whose_step_proof_fails_releases_no_channel(worst, passed):
    proofs = {"high": {"worst": 0.01, "passed": True, "source": "this run"},
              "low": {"worst": worst, "passed": passed, "source": "this run"}}
    summary = fit.proof_summary(proofs)
    assert summary == {"passed": passed, "worst": worst, "source": "this run"}
    found = fit.misses(entry("free/c/inv/A-Y", 0.3) | {"step_proof": summary})
    assert found == ({} if passed else {"channel:free/c/inv/A-Y/unproven": None})
    # in either order of the polarities
    assert fit.proof_summary({"low": proofs["high"], "high": proofs["low"]})["worst"] == worst


def test_an_arc_state_without_a_proof_of_both_polarities_is_not_proven():
    one = {"high": {"worst": 0.01, "passed": True, "source": "this run"}}
    assert fit.proof_summary(None) is None and fit.proof_summary(one) is None
    assert fit.misses(entry("free/c/inv/A-Y", 0.3) | {"step_proof": None}) == {"channel:free/c/inv/A-Y/unproven": None}
    with pytest.raises(CharacterisationError, match="garbled"):
        fit.proof_summary({"high": one["high"], "low": {"worst": "x", "passed": True, "source": "this run"}})
    with pytest.raises(CharacterisationError, match="garbled"):
        fit.proof_summary({"high": one["high"], "low": one["high"] | {"source": "committed run"}})


def test_the_committed_proof_stands_in_only_with_the_current_stamp(tmp_path):
    proof = {"worst": 0.03, "passed": True, "source": "this run"}
    folder = tmp_path / "channels" / "c"
    folder.mkdir(parents=True)
    record = {"related": "A", "when": "", "step_proof": {"high": proof, "low": proof}}
    corner = corners.Corner("c", "tt", 1.2, 25.0)
    for source, works in ((stamp.current(), True), ("0" * 64, False)):
        (folder / "inv.json").write_text(json.dumps({"source": source, "arcs": [record]}))
        if works:
            found = fit.committed_proofs(tmp_path, "inv", corner)[("A", "")]
            assert found["low"] == proof | {"source": "committed run"}
        else:
            with pytest.raises(CharacterisationError, match="no committed step proof"):
                fit.committed_proofs(tmp_path, "inv", corner)
    with pytest.raises(CharacterisationError, match="no committed step proof"):
        fit.committed_proofs(tmp_path, "nand", corner)


def test_a_fit_that_stopped_at_its_limit_is_never_released():
    stopped = entry("free/c/inv/A-Y", 0.3, converged=False)
    assert fit.misses(stopped) == {"channel:free/c/inv/A-Y/unconverged": None}
    released, missed, unlisted, *_ = fit.release([stopped], {})
    assert not released and unlisted == {"channel:free/c/inv/A-Y/unconverged": None}

    # its row states no figure, and is stale once the fit converges
    row = {"channel:free/c/inv/A-Y/unconverged": "the fit stopped at its evaluation limit"}
    released, missed, unlisted, stale, misstated = fit.release([stopped], row)
    assert [e["name"] for e in missed] == ["free/c/inv/A-Y"] and not unlisted and not stale and not misstated
    *_, stale, _ = fit.release([entry("free/c/inv/A-Y", 0.3)], row)
    assert stale == ["channel:free/c/inv/A-Y/unconverged"]


def test_a_stopped_fit_is_listed_by_its_stop_and_not_by_its_figures():
    stopped = entry("free/c/inv/A-Y", 4.4, pulse_high=3.7, first_edge=1.08, converged=False)
    assert fit.misses(stopped) == {"channel:free/c/inv/A-Y/unconverged": None}
    unproven = stopped | {"step_proof": {"passed": False, "worst": 0.81, "source": "this run"}}
    assert fit.misses(unproven) == {"channel:free/c/inv/A-Y/unconverged": None,
                                    "channel:free/c/inv/A-Y/unproven": None}
    # the same figures from a converged fit are misses by figure
    assert set(fit.misses(stopped | {"fit": {"converged": True}})) == {
        "channel:free/c/inv/A-Y", "channel:free/c/inv/A-Y/first-edge", "pulse:free/c/inv/A-Y/high"}


def test_the_figures_of_a_stopped_fit_hold_only_what_ngspice_measured():
    record = _exact_record(TRUE, "negative_unate")
    free = fit.fit_record(record, "c")[2]
    assert free["instance"] == "free"
    written = fit.figures(free, True)
    assert {"unseen_ratio", "fitted_ratio", "cancellation_ps", "steady_ps"} <= set(written)
    assert set(written["smallest_pulse_ps"]["high"]) == {"ngspice", "model"}
    stopped = free | {"fit": free["fit"] | {"converged": False, "evaluations": 1000}}
    written = fit.figures(stopped, False)
    assert written["evaluations"] == 1000 and not written["converged"]
    assert not {"unseen_ratio", "fitted_ratio", "cancellation_ps", "steady_ps", "first_edge_ratio"} & set(written)
    assert set(written["smallest_pulse_ps"]["high"]) == {"ngspice"}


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


def _pulse(channel, sense, polarity, T, start=3e-9, moved=None):
    """The edge times of a pulse through a cell that behaves exactly as the channel, moved whole by moved(p)."""
    first, second = fit.edges(sense, polarity)
    steady = channel.steady(first)
    width = T + steady
    second_delay = float(channel.delta(second, T))
    shift = moved(width + second_delay - steady) if moved else 0.0
    return {"driver": width, "input": [start, start + width],
            "output": [start + steady + shift, start + width + second_delay + shift]}


def _exact_record(channel, sense, moved=None):
    """What measure_arc returns for a cell that behaves exactly as this channel, every third width unseen."""
    offsets = np.geomspace(1e-12, 700e-12, 24)
    trains = {}
    for polarity in ("high", "low"):
        first, second = fit.edges(sense, polarity)
        star = channel.cancellation_point(second)
        trains[polarity] = {"smallest": _pulse(channel, sense, polarity, star + 1e-15, moved=moved),
                            "train": [_pulse(channel, sense, polarity, star + offset, moved=moved) for offset in offsets],
                            "halfway": [_pulse(channel, sense, polarity, star + offset, moved=moved)
                                        for offset in np.sqrt(offsets[:-1] * offsets[1:])],
                            "near": [_pulse(channel, sense, polarity, star + offsets[0] + fraction * (offsets[1] - offsets[0]),
                                            moved=moved) for fraction in fit.NEAR_FRACTIONS]}
    # a 2 ns pulse and a 1 ns one of each polarity, both as wide at the cell's input
    wide, history = {}, {}
    for polarity in ("high", "low"):
        steady = channel.steady(fit.edges(sense, polarity)[0])
        wide[polarity] = _pulse(channel, sense, polarity, 2e-9 - steady)
        history[polarity] = _pulse(channel, sense, polarity, fit.HISTORY_QUIET - steady)
    return {"cell": "cell", "related": "A", "pin": "Y", "when": "", "sense": sense, "slew": 18.6e-12, "load": 13e-15,
            "wide": 2e-9, "tail": 2e-9, "step": 2e-12, "trtol": pulses.PULSE_TRTOL,
            "steady": {fit.edges(sense, polarity)[0]: pulse["output"][0] - pulse["input"][0]
                       for polarity, pulse in wide.items()},
            "transition": {"rise": channel.tau_up * math.log(4), "fall": channel.tau_down * math.log(4)},
            "steady_pulses": wide, "pulses": trains,
            "step_proof": {polarity: {"worst": 0.05, "passed": True, "source": "this run"} for polarity in ("high", "low")},
            "history_pulses": history}


def test_every_instance_is_fitted_to_one_record():
    entries = fit.fit_record(_exact_record(TRUE, "negative_unate"), "c")
    assert [entry["name"] for entry in entries] == ["exp/c/cell/A-Y", "hill/c/cell/A-Y", "free/c/cell/A-Y"]
    exp, hill, free = entries
    assert exp["unseen_ratio"] < 0.01 and free["unseen_ratio"] < 0.05
    assert exp["first_edge"]["after"] < 0.01 and free["first_edge"]["after"] < 0.05
    assert exp["floor"] == hill["floor"] == free["floor"] < 1e-6
    assert exp["fit"]["converged"] and free["fit"]["converged"]
    for entry in (exp, free):
        for figures in entry["smallest_pulse"].values():
            assert figures["ratio"] < 0.05
    assert max(exp["involution_residual"]) < 1e-18

    # the worst unseen point's distance from the cancellation point of its own edge
    worst = hill["unseen_worst"]
    T = worst["width"] - TRUE.steady(fit.edges("negative_unate", worst["polarity"])[0])
    # the record's smallest pulses lie 1e-15 s above the cancellation point
    assert worst["above_cancellation"] == pytest.approx(T - TRUE.cancellation_point(worst["edge"]) - 1e-15, abs=1e-18)
    assert exp["step_proof"] == {"passed": True, "worst": 0.05, "source": "this run"}
    assert fit.misses(hill) == {} or all(key.startswith(("channel:hill/", "pulse:hill/"))
                                         for key in fit.misses(hill))


def test_the_pulse_shift_of_an_exact_cell_is_recovered():
    true = PulseShift(4.7e-12, -9e-12, 1.5e-12, 20e-12, 4.7e-12)
    entries = fit.fit_record(_exact_record(TRUE, "negative_unate", moved=true), "c")
    exp = entries[0]
    for polarity in ("high", "low"):
        found = PulseShift.from_dict({k: v for k, v in exp["shift"][polarity].items() if k != "edges"})
        p = np.geomspace(2e-12, 200e-12, 30)
        assert np.max(np.abs(found(p) - true(p))) < 0.05 * 2e-12
    assert exp["first_edge"]["before"] > 1.5 and exp["first_edge"]["after"] < 0.05
    assert exp["unseen_ratio"] < 0.05 and exp["unseen_before"] > 1


@pytest.mark.parametrize("polarity, edge", [("high", "fall"), ("low", "rise")])
def test_an_exp_channel_whose_steady_delay_is_off_misses_on_its_first_edge(polarity, edge):
    # ngspice's wide pulse puts its first edge 1.5 bounds (2 ps each here) after the channel's delta(inf)
    found = fit.measured_pulses(_exact_record(TRUE, "negative_unate"))
    for factor, missed in ((1.5, True), (0.95, False)):
        moved = found.wide[polarity]
        wide = found.wide | {polarity: pulses.Pulse(moved.input, (moved.output[0] + factor * 2e-12, moved.output[1]))}
        figures = fit.judge(TRUE, {"high": NO_SHIFT, "low": NO_SHIFT}, "negative_unate", found.pulses, wide)
        assert figures["first"][0] == pytest.approx(factor, rel=1e-6)
        assert figures["first"][1]["kind"] == "steady" and figures["first"][1]["edge"] == edge
        assert figures["first"][1]["polarity"] == polarity
        entry = {"name": "exp/c/cell/A-Y", "unseen_ratio": figures["unseen_second"][0],
                 "smallest_pulse": {"high": {"ratio": 0.0}, "low": {"ratio": 0.0}},
                 "first_edge": {"before": figures["first_before"][0], "after": figures["first"][0]},
                 "fit": {"converged": True}, "step_proof": {"passed": True, "worst": 0.0, "source": "this run"}}
        assert ("channel:exp/c/cell/A-Y/first-edge" in fit.misses(entry)) is missed


@pytest.mark.parametrize("garble", ["no steady pulses", "no output key", "reversed output", "text input",
                                    "one edge", "steady disagrees", "dead smallest", "one history pulse"])
def test_missing_or_garbled_edge_times_fail(garble):
    record = _exact_record(TRUE, "negative_unate")
    pulse = record["pulses"]["low"]["train"][4]
    if garble == "no steady pulses":
        del record["steady_pulses"]
    elif garble == "no output key":
        del pulse["output"]
    elif garble == "reversed output":
        pulse["output"] = pulse["output"][::-1]
    elif garble == "text input":
        pulse["input"] = ["3e-9", pulse["input"][1]]
    elif garble == "one edge":
        pulse["input"] = pulse["input"][:1]
    elif garble == "dead smallest":
        record["pulses"]["high"]["smallest"]["output"] = None
    elif garble == "one history pulse":
        del record["history_pulses"]["low"]
    else:
        record["steady"]["rise"] *= 1.001
    with pytest.raises(CharacterisationError):
        fit.fit_record(record, "c")


def _garbled(garble):
    record = _exact_record(TRUE, "negative_unate")
    kind, polarity, change = garble.split()
    found = record[kind]
    if change == "missing":
        del found[polarity]
    elif change == "listed":
        record[kind] = [found["high"], found["low"]]
    elif change == "pair":
        found[polarity] = [found[polarity], found[polarity]]
    elif change == "dead":
        found[polarity]["output"] = None
    elif change == "reversed":
        found[polarity]["output"] = found[polarity]["output"][::-1]
    elif change == "text":
        found[polarity]["input"] = ["3e-9", found[polarity]["input"][1]]
    else:
        del record[kind]
    return record


@pytest.mark.parametrize("garble", [f"{kind} {polarity} {change}" for kind in ("steady_pulses", "history_pulses")
                                    for polarity, change in (("high", "missing"), ("low", "missing"), ("both", "listed"),
                                                             ("low", "pair"), ("high", "dead"), ("low", "dead"),
                                                             ("high", "reversed"), ("low", "text"), ("both", "gone"))])
def test_a_missing_or_garbled_wide_or_history_pulse_fails(garble):
    with pytest.raises(CharacterisationError, match="the record of cell A when"):
        fit.measured_pulses(_garbled(garble))


def test_a_short_pulse_takes_the_first_delay_of_the_wide_pulse_of_its_polarity():
    record = _exact_record(TRUE, "negative_unate")
    # the 13th low train pulse, the ninth fitted one, comes out 6 ps later on its first edge (a rise)
    k = 12
    index = sum(not fit.held_out(j) for j in range(k))
    entry = record["pulses"]["low"]["train"][k]
    entry["output"][0] += 6e-12
    high, low = (pulses.Pulse.from_record(record["steady_pulses"][polarity]) for polarity in ("high", "low"))
    short = pulses.Pulse.from_record(entry)
    assert short.first_delay - low.first_delay == pytest.approx(6e-12, abs=1e-18)

    T, delta = fit.measured_pulses(record).samples["fall"][index]
    assert T == short.width_in - low.first_delay
    assert delta == short.width_out - short.width_in + low.first_delay
    # its own first edge, or the high wide pulse's, gives another T by 6 ps and 1.7 ps
    assert abs(T - (short.width_in - short.first_delay)) > 5e-12
    assert abs(T - (short.width_in - high.first_delay)) > 1e-12


def test_the_history_error_is_the_steady_delay_less_the_second_delay_after_1_ns():
    record = _exact_record(TRUE, "negative_unate")
    record["history_pulses"]["high"]["output"][1] += 3e-12
    found = fit.measured_pulses(record).figures["history_error"]
    # the high pulse's second edge is a rise and the low one's a fall, and the exact channel has settled after 1 ns
    assert found["rise"] == pytest.approx(-3e-12, abs=1e-16)
    assert found["fall"] == pytest.approx(0.0, abs=1e-16)


def test_the_fits_never_read_the_unseen_pulses():
    record = _exact_record(TRUE, "negative_unate")
    garbled = _exact_record(TRUE, "negative_unate")
    rng = np.random.default_rng(7)
    for polarity in ("high", "low"):
        kinds = garbled["pulses"][polarity]
        for k, pulse in enumerate(kinds["train"]):
            if fit.held_out(k):
                pulse["output"] = sorted(pulse["input"][0] + rng.uniform(0, 500e-12, 2))
        for pulse in kinds["halfway"]:
            pulse["output"] = sorted(pulse["input"][0] + rng.uniform(0, 500e-12, 2))
    for clean, messy in zip(fit.fit_record(record, "c"), fit.fit_record(garbled, "c")):
        assert clean["parameters"] == messy["parameters"]
        assert clean["shift"] == messy["shift"]
        assert messy["unseen_ratio"] > clean["unseen_ratio"]


def test_pulse_edges_follow_the_sense():
    assert fit.edges("positive_unate", "high") == ("rise", "fall")
    assert fit.edges("positive_unate", "low") == ("fall", "rise")
    assert fit.edges("negative_unate", "high") == ("fall", "rise")
    assert fit.edges("negative_unate", "low") == ("rise", "fall")


def test_near_widths_lie_between_the_smallest_pulse_and_the_first_fitted_width():
    widths = [10.0, 12.0, 13.0, 15.0]
    assert fit.near_widths(widths) == pytest.approx([10.0 + 2.0 * fraction for fraction in fit.NEAR_FRACTIONS])
    assert all(10.0 < width < 11.0 for width in fit.near_widths(widths))
    with pytest.raises(CharacterisationError, match="no fitted width above"):
        fit.near_widths([10.0])
    with pytest.raises(CharacterisationError, match="no fitted width above"):
        fit.near_widths([10.0, 9.0, 13.0])


def _near_record(ratio_at_near):
    """An exact record whose first near pulse of the low polarity puts the exp channel ratio_at_near off."""
    record = _exact_record(TRUE, "negative_unate")
    entry = record["pulses"]["low"]["near"][0]
    second = entry["output"][1] - entry["input"][1]
    error = 0.0
    for _ in range(50):
        error = ratio_at_near * fit.limit(second + error)
    entry["output"][1] += error
    return record


@pytest.mark.parametrize("ratio_at_near, pulled", [(1.03, True), (0.97, False)])
def test_a_release_judges_the_widths_next_to_the_smallest_pulse(ratio_at_near, pulled):
    exp = fit.fit_record(_near_record(ratio_at_near), "c")[0]
    assert exp["instance"] == "exp"
    assert exp["unseen_ratio"] == pytest.approx(ratio_at_near, abs=0.02)
    assert exp["unseen_worst"]["polarity"] == "low"
    assert ("channel:exp/c/cell/A-Y" in fit.misses(exp)) is pulled


def test_a_near_pulse_that_died_is_judged_by_the_channels_smallest_pulse():
    record = _exact_record(TRUE, "negative_unate")
    killed = record["pulses"]["high"]["near"][1]
    killed["output"] = None
    found = fit.measured_pulses(record)
    assert len(found.dead["high"]) == 1 and not found.dead["low"]
    exp = fit.fit_record(record, "c")[0]
    # the exact channel passes that width, so the distance of its smallest pulse counts, a few fs here
    smallest = exp["smallest_pulse"]["high"]["model"]
    width = killed["input"][1] - killed["input"][0]
    assert width > smallest
    assert exp["unseen_ratio"] >= fit.ratio(smallest, width)


def test_a_record_without_its_near_pulses_fails():
    record = _exact_record(TRUE, "negative_unate")
    del record["pulses"]["low"]["near"]
    with pytest.raises(CharacterisationError, match="lacks its pulses"):
        fit.measured_pulses(record)
    record = _exact_record(TRUE, "negative_unate")
    record["pulses"]["low"]["near"] = record["pulses"]["low"]["near"][:1]
    with pytest.raises(CharacterisationError, match="near widths"):
        fit.measured_pulses(record)


def test_the_channel_load_comes_from_the_build_unless_the_committed_record_is_asked_for_first(tmp_path):
    corner = corners.find("typ_1p20V_25C")
    for folder, capacitance in (("build", 3e-15), ("models", 5e-15)):
        path = tmp_path / folder / "char" / corner.name / f"{fit.LOAD_CELL}.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps({"capacitance": {"A": {"rise": capacitance, "fall": capacitance}}}))
    build, models = tmp_path / "build", tmp_path / "models"
    assert fit.characteristic_load(build, corner, models) == pytest.approx(6e-15)
    assert fit.characteristic_load(build, corner, models, committed_first=True) == pytest.approx(10e-15)
    assert fit.characteristic_load(build, corner, None, committed_first=True) == pytest.approx(6e-15)
    with pytest.raises(CharacterisationError, match="needs sg13g2_inv_2"):
        fit.characteristic_load(tmp_path / "none", corner, None)


def _committed_record(corner, cell, related, when):
    path = Path(__file__).parents[1] / "models" / "channels" / corner / f"{cell}.json"
    records = [record for record in json.loads(path.read_text())["arcs"]
               if record["related"] == related and record["when"] == when]
    assert len(records) == 1
    return records[0]


def _row_figures(entry):
    """The keys of a channel's pending rows and the figure that efidel run reads from each, as benches.rows writes them."""
    from benches import rows
    return {key: None if key.endswith(("/unconverged", "/unproven")) else fit.listed_figure(key, reason)
            for key, reason in rows.entry_rows(entry)}


# the ill-conditioned free fit that followed the processor, and a converged arc state of a released channel
@pytest.mark.parametrize("corner, cell, related, when", [
    pytest.param("typ_0p90V_25C", "sg13g2_xor2_1", "A", "!B", marks=pytest.mark.xfail(
        strict=True, reason="listed as miss:fit-row-figure-rounding-edge in signoff/pending")),
    ("typ_0p90V_25C", "sg13g2_inv_2", "A", "")])
def test_the_figures_hold_when_the_samples_move_by_one_part_in_1e15(monkeypatch, corner, cell, related, when):
    record = _committed_record(corner, cell, related, when)
    measured = fit.measured_pulses
    found = []
    for factor in (1e-15, -1e-15):
        def moved(record, factor=factor):
            result = measured(record)
            result.samples = {edge: [(T * (1 + factor), delta * (1 + factor)) for T, delta in points]
                              for edge, points in result.samples.items()}
            return result
        monkeypatch.setattr(fit, "measured_pulses", moved)
        entries = fit.fit_record(record, corner)
        assert all(entry["fit"]["converged"] for entry in entries)
        found.append([(fit.figures(entry, False), _row_figures(entry)) for entry in entries])
    assert found[0] == found[1]
