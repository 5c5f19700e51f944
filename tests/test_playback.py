import json
import math

import pytest

from benches import playback as pb
from efidel import arcs, convergence, corners, fit, pulses, testbench
from efidel.channels import NO_SHIFT, from_dict, smallest_pulse
from efidel.kit import open_kit

CORNER = "typ_1p20V_25C"
LIMITS = "signoff/efidel.limits.toml"
EXP = {"name": "exp", "tp": 5e-12, "tau_up": 60e-12, "tau_down": 60e-12, "vth": 0.45}
INV = arcs.Arc("sg13g2_inv_2", "A", "Y", (), "negative_unate")
# the fit's wide pulse and tail at the entry's delays: 4 * 34 ps + 5 * 33 ps, to the picosecond above
WINDOW = 301e-12


def entry(instance="exp", cell="sg13g2_inv_2", related="A", pin="Y", when="", sense="negative_unate", **changes):
    found = {"instance": instance, "cell": cell, "related": related, "pin": pin, "when": when, "sense": sense,
             "slew": 18.6e-12, "load": 13e-15, "wide": WINDOW, "tail": WINDOW, "step": 2e-12,
             "trtol": pulses.PULSE_TRTOL,
             "steady": {"rise": 34e-12, "fall": 33e-12}, "transition": {"rise": 33e-12, "fall": 27e-12},
             "parameters": dict(EXP) if instance == "exp" else {"name": instance}, "shift": dict(NO_SHIFTS),
             "smallest_pulse": {"high": {"ngspice": 30e-12}, "low": {"ngspice": 32e-12}}}
    found["name"] = fit.channel_name(found, CORNER)
    return found | changes


def write(path, entries, corner=CORNER, source="a" * 64):
    path.write_text(json.dumps({"corner": corner, "source": source, "channels": entries}))
    return path


def inv_state(channels):
    return pb.ArcState(INV, 18.6e-12, 13e-15, WINDOW, 2e-12, {"high": 30e-12, "low": 32e-12}, WINDOW,
                       pulses.PULSE_TRTOL, "negative_unate", channels)


NO_SHIFTS = {polarity: NO_SHIFT.as_dict() | {"edges": list(fit.edges("negative_unate", polarity))}
             for polarity in ("high", "low")}


def played_at(channel, ratios, part="second"):
    """Low pulses through the inverter whose second (fall) or first (rise) edge lies the given ratios of the
    bound after the channel's; every delay here is above 40 ps, so the bound is 5% of it."""
    found = []
    for k, ratio in enumerate(ratios):
        T = 100e-12 + 50e-12 * k
        width = T + channel.steady_up
        first, second = channel.steady_up, float(channel.delta("fall", T))
        assert first > 40e-12 and second > 40e-12
        if part == "second":
            second /= 1 + 0.05 * ratio
        else:
            first /= 1 + 0.05 * ratio
        start = 3e-9 * (k + 1)
        found.append({"polarity": "low", "driver": width, "wide": False, "input": [start, start + width],
                      "output": [start + first, start + width + second]})
    return found


def _results(**ratios):
    return {f"exp/{CORNER}/sg13g2_inv_2/{name}": {"instance": "exp", "ratio": ratio, "first_ratio": 0.1}
            for name, ratio in ratios.items()}


@pytest.mark.parametrize("order", [("A1", "A2"), ("A2", "A1")])
def test_a_listed_miss_whose_playback_exceeds_its_row_in_either_order(order):
    ratios = {"A1": 2.2, "A2": 1.8}
    results = _results(**{name: ratios[name] for name in order})
    listed = {f"exp/{CORNER}/sg13g2_inv_2/A1": {"unseen": 2.0}, f"exp/{CORNER}/sg13g2_inv_2/A2": {"unseen": 2.0}}
    figures = pb.figures("channels", results, set(), listed)
    assert figures["listed_exp"] == pytest.approx(2.2 / 2.05)
    assert figures["released_exp"] == 0 and figures["released_count_exp"] == 0


def test_a_listed_channel_without_a_figure_of_that_kind_is_held_to_the_bound():
    first_edge_only = {f"exp/{CORNER}/sg13g2_inv_2/A": {"first-edge": 2.8}}
    assert pb.figures("channels", _results(A=1.06), set(), first_edge_only)["listed_exp"] == pytest.approx(1.06 / 1.05)
    assert pb.figures("channels", _results(A=1.04), set(), first_edge_only)["listed_exp"] < 1


def test_a_channel_listed_by_its_stop_is_played_and_held_to_no_figure():
    rows = [(f"channel:exp/{CORNER}/sg13g2_inv_2/A/unconverged", "the fit stopped at its limit after 200 evaluations"),
            (f"channel:exp/{CORNER}/sg13g2_inv_2/B/unproven", "its arc state has no step proof")]
    listed = pb.listing(rows, [CORNER])
    assert listed == {f"exp/{CORNER}/sg13g2_inv_2/A": {"stopped": True}, f"exp/{CORNER}/sg13g2_inv_2/B": {}}
    figures = pb.figures("channels", _results(A=7.0, B=0.5), set(), listed)
    assert figures["listed_exp"] == pytest.approx(0.5 / 1.05) and figures["stopped_count_exp"] == 1
    # the unproven one alone is still held to the bound
    assert pb.figures("channels", _results(A=0.5, B=1.2), set(), listed)["listed_exp"] > 1


def test_a_listed_channel_just_within_and_just_past_its_row():
    listed = {f"exp/{CORNER}/sg13g2_inv_2/A": {"unseen": 3.0}}
    assert pb.figures("channels", _results(A=3.049), set(), listed)["listed_exp"] < 1
    assert pb.figures("channels", _results(A=3.051), set(), listed)["listed_exp"] > 1


@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")])
def test_the_pulse_figure_takes_the_worst_polarity_over_its_own_row(order):
    name = f"hill/{CORNER}/sg13g2_inv_2/A"
    ratios = {"high": 1.5, "low": 3.0}
    results = {name: {"instance": "hill", "polarities": {polarity: {"ratio": ratios[polarity]} for polarity in order}}}
    listed = {name: {"high": 1.2, "low": 3.1}}
    assert pb.figures("pulses", results, set(), listed)["listed_hill"] == pytest.approx(1.5 / 1.25)


# ---- the expected channels, the files and the rows

def _wanted():
    kit = open_kit()
    cells = list(arcs.CELLS)
    return pb.expected(cells, {cell: kit.ports(cell) for cell in cells}, CORNER)


def test_every_arc_state_and_instance_is_expected():
    wanted = _wanted()
    assert len(wanted) == 60
    assert f"free/{CORNER}/sg13g2_a21oi_1/B1-Y@!A1&!A2" in wanted
    assert f"exp/{CORNER}/sg13g2_inv_2/A-Y" in wanted


def _split(wanted, listed_names):
    entries = [{"name": name} for name in wanted]
    released = [item for item in entries if item["name"] not in listed_names]
    missed = [item for item in entries if item["name"] in listed_names]
    return released, missed


def test_files_and_rows_that_agree_have_no_problem():
    wanted = _wanted()
    listed_names = {name for name in wanted if "nand3" in name}
    released, missed = _split(wanted, listed_names)
    listed = {name: {"unseen": 2.0} for name in listed_names}
    assert pb.reconcile(wanted, released, missed, listed, CORNER) == []


def test_an_expected_channel_neither_released_nor_listed_fails():
    wanted = _wanted()
    lost = f"exp/{CORNER}/sg13g2_nand3_1/C-Y@A&B"
    released, missed = _split(wanted, set())
    released = [item for item in released if item["name"] != lost]
    problems = pb.reconcile(wanted, released, missed, {}, CORNER)
    assert problems == [f"{lost} is neither released nor named by a channel: row"]


def test_a_listed_channel_absent_from_the_missed_file_fails():
    wanted = _wanted()
    lost = f"exp/{CORNER}/sg13g2_nand3_1/C-Y@A&B"
    released, missed = _split(wanted, {lost})
    problems = pb.reconcile(wanted, released, [], {lost: {"unseen": 3.0}}, CORNER)
    assert problems == [f"{lost} is named by a pending row but is in neither file, so it cannot be played back"]


def test_a_released_channel_with_a_row_and_a_missed_one_without_fail():
    wanted = _wanted()
    one, other = f"exp/{CORNER}/sg13g2_inv_2/A-Y", f"hill/{CORNER}/sg13g2_inv_2/A-Y"
    released, missed = _split(wanted, {other})
    problems = pb.reconcile(wanted, released, missed, {one: {"unseen": 2.0}}, CORNER)
    assert problems == [f"{one} is released and named by a pending row",
                        f"{other} is in the missed file but no pending row names it"]


def test_a_row_that_names_no_known_channel_fails():
    wanted = _wanted()
    released, missed = _split(wanted, set())
    unknown = f"exp/{CORNER}/sg13g2_inv_2/B-Y"
    assert pb.reconcile(wanted, released, missed, {unknown: {"unseen": 2.0}}, CORNER) == \
        [f"a pending row names {unknown}, which no locked cell calls for"]
    with pytest.raises(pb.PlaybackError, match="not locked"):
        pb.listing([("channel:exp/nokit_1p20V_25C/sg13g2_inv_2/A-Y", "unseen points 2.00 times the bound")],
                   [CORNER])
    with pytest.raises(pb.PlaybackError, match="names no channel figure"):
        pb.listing([(f"pulse:exp/{CORNER}/sg13g2_inv_2/A-Y", "smallest pulse 2.00 times the bound")], [CORNER])
    with pytest.raises(pb.PlaybackError, match="states no figure"):
        pb.listing([(f"channel:exp/{CORNER}/sg13g2_inv_2/A-Y", "misses")], [CORNER])


def test_the_rows_give_each_channel_its_figures():
    name = f"exp/{CORNER}/sg13g2_inv_2/A-Y"
    rows = [(f"channel:{name}", "unseen points 4.93 times the bound (5% or 2 ps)"),
            (f"channel:{name}/first-edge", "first output edge +8.66 ps, 2.83 times the bound"),
            (f"pulse:{name}/low", "smallest pulse 3.28 times the bound from ngspice's"),
            ("brief:simulator", "not built yet")]
    assert pb.listing(rows, [CORNER]) == {name: {"unseen": 4.93, "first-edge": 2.83, "low": 3.28}}


def test_a_stopped_fit_or_unproven_step_lists_the_channel_without_a_figure():
    name = f"free/{CORNER}/sg13g2_xor2_1/A-X@!B"
    for part, listed in (("unconverged", {"stopped": True}), ("unproven", {})):
        rows = [(f"channel:{name}/{part}", "the fit stopped at its evaluation limit, so it is never released")]
        assert pb.listing(rows, [CORNER]) == {name: listed}
    with pytest.raises(pb.PlaybackError, match="names no channel figure"):
        pb.listing([(f"pulse:{name}/unconverged", "the fit stopped")], [CORNER])


def test_a_channel_file_that_is_missing_garbled_or_of_another_corner_fails(tmp_path):
    good = entry()
    assert pb.channel_file(write(tmp_path / "good.json", [good]), CORNER)[1][0] == good
    with pytest.raises(pb.PlaybackError, match="cannot read"):
        pb.channel_file(tmp_path / "missing.json", CORNER)
    (tmp_path / "garbled.json").write_text('{"corner": "typ_1p20V_25C", "channels": [')
    with pytest.raises(pb.PlaybackError, match="cannot read"):
        pb.channel_file(tmp_path / "garbled.json", CORNER)
    with pytest.raises(pb.PlaybackError, match="not a channel file of"):
        pb.channel_file(write(tmp_path / "other.json", [good], corner="typ_0p90V_25C"), CORNER)
    without = {key: value for key, value in good.items() if key != "smallest_pulse"}
    with pytest.raises(pb.PlaybackError, match="lacks smallest_pulse"):
        pb.channel_file(write(tmp_path / "short.json", [without]), CORNER)
    with pytest.raises(pb.PlaybackError, match="not by its own fields"):
        pb.channel_file(write(tmp_path / "renamed.json", [good | {"name": "exp/x/y/z"}]), CORNER)
    with pytest.raises(pb.PlaybackError, match="parameters of another instance"):
        mixed = good | {"instance": "free", "name": good["name"].replace("exp/", "free/", 1)}
        pb.channel_file(write(tmp_path / "mixed.json", [mixed]), CORNER)
    with pytest.raises(pb.PlaybackError, match="exactly the keys"):
        pb.channel_file(write(tmp_path / "params.json", [good | {"parameters": {"name": "exp", "tp": 1e-12}}]), CORNER)
    for key in pb.CONDITIONS:
        with pytest.raises(pb.PlaybackError, match="must be positive"):
            pb.channel_file(write(tmp_path / "negative.json", [good | {key: -good[key]}]), CORNER)
        with pytest.raises(pb.PlaybackError, match=f"lacks {key}"):
            pb.channel_file(write(tmp_path / "short.json", [{k: v for k, v in good.items() if k != key}]), CORNER)
    with pytest.raises(pb.PlaybackError, match="no source stamp"):
        write(tmp_path / "nostamp.json", [good])
        data = json.loads((tmp_path / "nostamp.json").read_text())
        del data["source"]
        (tmp_path / "nostamp.json").write_text(json.dumps(data))
        pb.channel_file(tmp_path / "nostamp.json", CORNER)


def test_instances_of_one_arc_state_must_share_their_conditions():
    wanted = _wanted()
    exp, hill = entry("exp"), entry("hill")
    states = pb.arc_states([exp, hill], wanted)
    (state,) = states.values()
    assert (state.wide, state.tail, state.trtol) == (WINDOW, WINDOW, pulses.PULSE_TRTOL)
    for key, value in (("load", 14e-15), ("wide", 302e-12), ("tail", 302e-12), ("trtol", 0.15)):
        with pytest.raises(pb.PlaybackError, match="other conditions"):
            pb.arc_states([exp, hill | {key: value}], wanted)
    with pytest.raises(pb.PlaybackError, match="written as positive_unate"):
        pb.arc_states([entry("exp", sense="positive_unate")], wanted)


def test_the_wide_pulse_and_tail_are_the_entry_s_own():
    wanted = _wanted()
    # these delays would need 4 * 200 ps + 5 * 100 ps = 1.3 ns by the fit's rule, and the state keeps what is written
    slow = entry(steady={"rise": 200e-12, "fall": 150e-12}, transition={"rise": 100e-12, "fall": 90e-12},
                 wide=1.4e-9, tail=0.9e-9)
    state = next(iter(pb.arc_states([slow], wanted).values()))
    assert (state.wide, state.tail) == (1.4e-9, 0.9e-9)


def test_a_channel_fitted_at_another_truncation_tolerance_runs_no_train():
    bench = object.__new__(pb.PlaybackBench)
    bench.cell = "sg13g2_inv_2"
    state = inv_state({})
    state.trtol = testbench.TRTOL
    # the bench was never loaded, so only the refusal can answer
    with pytest.raises(pb.PlaybackError, match=f"truncation tolerance of 0.15, and the pulse runs take {pulses.PULSE_TRTOL}"):
        bench.train(state, "high", [WINDOW], "here")


# ---- signoff's corner and netlist

def _environ(tmp_path, **changes):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(".subckt sg13g2_inv_2 Y A VDD VSS\n.ends\n")
    found = {"SIGNOFF_CORNER": CORNER, "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
             "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
             "SIGNOFF_DIR": str(tmp_path)}
    return found | changes


def test_the_corner_must_be_a_locked_one_at_its_own_supply(tmp_path):
    assert pb.setting(_environ(tmp_path), LIMITS).corner.vdd == 1.2
    with pytest.raises(pb.PlaybackError, match="did not set SIGNOFF_HEADER"):
        pb.setting(_environ(tmp_path, SIGNOFF_HEADER=""), LIMITS)
    with pytest.raises(pb.PlaybackError, match="not one of the locked corners"):
        pb.setting(_environ(tmp_path, SIGNOFF_CORNER="nokit_tt"), LIMITS)
    with pytest.raises(pb.PlaybackError, match="the specification 1.2 V"):
        pb.setting(_environ(tmp_path, SIGNOFF_VDD="0.9"), LIMITS)
    with pytest.raises(pb.PlaybackError, match="garbled corner"):
        pb.setting(_environ(tmp_path, SIGNOFF_VDD="one volt"), LIMITS)
    with pytest.raises(pb.PlaybackError, match="does not exist"):
        pb.setting(_environ(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "none.spice")), LIMITS)
    with pytest.raises(pb.PlaybackError, match="cannot read the locked"):
        pb.setting(_environ(tmp_path), tmp_path / "none.toml")


def test_a_netlist_without_a_locked_cell_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt sg13g2_inv_2 Y A VDD VSS\n.ends\n")
    assert pb.netlist_ports(tmp_path / "cells.spice", ["sg13g2_inv_2"]) == {"sg13g2_inv_2": ["Y", "A", "VDD", "VSS"]}
    with pytest.raises(pb.PlaybackError, match="lacks sg13g2_nand3_1"):
        pb.netlist_ports(tmp_path / "cells.spice", ["sg13g2_nand3_1"])


# ---- the driver widths, a linear interpolation of the input width in the driver width

CALIBRATION = [(40e-12, 30e-12), (60e-12, 55e-12), (2e-9, 2.004e-9)]


def test_driver_widths_between_beyond_and_in_the_last_interval():
    low, middle, last, beyond = pb.driver_widths(CALIBRATION, [20e-12, 45e-12, 1.0e-9, 3e-9])
    assert low == pytest.approx(40e-12 + (20e-12 - 30e-12) * 20 / 25)
    assert middle == pytest.approx(40e-12 + 15e-12 * 20 / 25)
    slope = (2e-9 - 60e-12) / (2.004e-9 - 55e-12)
    assert last == pytest.approx(60e-12 + (1.0e-9 - 55e-12) * slope)
    assert beyond == pytest.approx(60e-12 + (3e-9 - 55e-12) * slope)
    assert pb.driver_widths(list(reversed(CALIBRATION)), [45e-12]) == [pytest.approx(middle)]


def test_driver_widths_need_two_points_that_grow():
    with pytest.raises(pb.PlaybackError, match="two calibration pulses"):
        pb.driver_widths(CALIBRATION[:1], [40e-12])
    with pytest.raises(pb.PlaybackError, match="does not grow"):
        pb.driver_widths([(40e-12, 30e-12), (60e-12, 30e-12)], [40e-12])


# ---- a second simulation of one point

@pytest.fixture(scope="module")
def signoff_like(tmp_path_factory):
    """A header and netlist such as signoff writes, from the kit's own files."""
    folder = tmp_path_factory.mktemp("signoff")
    kit = open_kit()
    corner = corners.nominal()
    header = folder / "header.spice"
    header.write_text("\n".join([f"* {corner.name}", *kit.model_lines(), f".temp {corner.temp:g}",
                                 f".param vdd={corner.vdd:g}"]) + "\n")
    cells = ["sg13g2_inv_2"]
    ports = pb.netlist_ports(kit.netlist, cells)
    return folder, corner, pb.SignoffKit(header, kit.netlist, ports)


def test_the_playback_repeats_the_fit_at_one_width(signoff_like):
    folder, corner, kit = signoff_like
    width, slew, load, step = 45e-12, 18.6e-12, 13e-15, 2e-12

    fitting = pulses.PulseBench("sg13g2_inv_2", corner, folder / "fit")
    steady = fitting.run(INV, "high", [WINDOW], slew, load, step, "steady", WINDOW, wide=True)[0].first_delay
    T_fit, delta_fit = fitting.run(INV, "high", [width], slew, load, step, "one width", WINDOW)[0].sample(steady)

    playing = pb.PlaybackBench("sg13g2_inv_2", corner, folder / "play", kit=kit)
    state = inv_state({})
    wide, pulse = playing.train(state, "high", [state.wide, width], "one width")
    T_play, delta_play = pulse.sample(wide.first_delay)

    assert T_play == pytest.approx(T_fit, abs=0.05 * fit.limit(delta_fit))
    assert abs(delta_play - delta_fit) < 0.05 * fit.limit(delta_fit)


def _committed_inv_state():
    """The arc state of sg13g2_inv_2 A as the committed channel file states it, with no channel to play."""
    record = json.loads(open(f"models/channels/{CORNER}/sg13g2_inv_2.json").read())["channels"][0]
    recorded = {polarity: record["smallest_pulse"][polarity]["ngspice"] for polarity in ("high", "low")}
    return pb.ArcState(INV, recorded=recorded, sense="negative_unate",
                       **{key: float(record[key]) for key in pb.CONDITIONS})


def test_the_smallest_pulse_repeats_the_committed_fit(signoff_like):
    folder, corner, kit = signoff_like
    state = _committed_inv_state()
    recorded = state.recorded
    playing = pb.PlaybackBench("sg13g2_inv_2", corner, folder / "smallest", kit=kit)
    found = pb.play_pulses(playing, state)
    for polarity in ("high", "low"):
        # both bisections end within their own step above the edge, 0.12 ps for the fit
        assert found[polarity]["step"] < 0.1 * fit.limit(recorded[polarity])
        assert abs(found[polarity]["ngspice"] - recorded[polarity]) < 0.1 * fit.limit(recorded[polarity])
        assert not math.isclose(found[polarity]["ngspice"], 0)

    # the same from the committed record's driver widths, in fewer runs
    pb.record_drivers({INV: state}, CORNER, ["models/channels"])
    assert set(state.drivers) == {"high", "low"}
    runs = playing.runs
    centred = pb.play_pulses(playing, state)
    assert playing.runs - runs < runs
    for polarity in ("high", "low"):
        assert abs(centred[polarity]["ngspice"] - recorded[polarity]) < 0.05 * fit.limit(recorded[polarity])
        assert centred[polarity]["driver"] == pytest.approx(found[polarity]["driver"], abs=0.1e-12)


# ---- the pulses bench's bisection from the record's driver width

PS = 1e-12


class Edge:
    """A bench whose pulses propagate from a driver width on, each reaching the cell 0.3 ps narrower."""

    cell, log = "sg13g2_inv_2", "no log"

    def __init__(self, threshold):
        self.threshold, self.runs = threshold, 0

    def run(self, arc, polarity, widths, slew, load, step, where, tail, wide=False):
        self.runs += 1
        return [pulses.Pulse((0.0, width - 0.3 * PS), (30 * PS, width) if width >= self.threshold else None)
                for width in widths]

    def train(self, state, polarity, widths, where):
        return self.run(state.arc, polarity, widths, state.slew, state.load, state.step, where, state.tail)


def test_the_bisection_starts_at_the_record_s_driver_and_ends_within_the_resolution():
    bench = Edge(40.37 * PS)
    state = inv_state({})
    state.drivers = {"high": 40.2 * PS, "low": 40.6 * PS}
    found = pb.play_pulses(bench, state)
    for polarity in ("high", "low"):
        assert 40.37 * PS <= found[polarity]["driver"] < 40.37 * PS + convergence.RESOLUTION
        assert found[polarity]["ngspice"] == pytest.approx(found[polarity]["driver"] - 0.3 * PS)
        assert found[polarity]["centre"] == state.drivers[polarity]
    # a bracket run and five halvings per polarity, against eleven runs from the wide bracket
    assert bench.runs == 12
    name = f"exp/{CORNER}/sg13g2_inv_2/A-Y"
    ratios = pb.pulse_ratios(inv_state({name: ("exp", dict(EXP), dict(NO_SHIFTS))}), found)
    assert {polarity: one["centre"] for polarity, one in ratios[name]["polarities"].items()} == state.drivers
    wide = Edge(40.37 * PS)
    state.drivers = {}
    found = pb.play_pulses(wide, state)
    assert wide.runs == 22 and found["high"]["centre"] is None


def test_a_record_driver_far_from_the_edge_widens_and_one_beyond_every_bracket_fails():
    state = inv_state({})
    state.drivers = {"high": 38 * PS, "low": 38 * PS}
    found = pb.play_pulses(Edge(40.37 * PS), state)
    assert 40.37 * PS <= found["low"]["driver"] < 40.37 * PS + convergence.RESOLUTION
    state.drivers = {"high": 10 * PS, "low": 10 * PS}
    with pytest.raises(pb.PlaybackError, match="no bracket"):
        pb.play_pulses(Edge(200 * PS), state)


def _pulse(driver, width, propagated=True):
    output = [1.03e-9, 1.04e-9 + width] if propagated else None
    return {"driver": driver, "input": [1e-9, 1e-9 + width], "output": output}


def _train(driver, width):
    """The fit's train: the smallest pulse, the first fitted width 2% above it, a held-back one and more."""
    return [_pulse(driver * (1 + 0.02 * k), width * (1 + 0.02 * k)) for k in range(5)]


def _record(folder, corner, driver, width, when="", cell="sg13g2_inv_2", related="A", whens=None, train=None):
    path = folder / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    polarities = {p: {"smallest": _pulse(driver, width), "train": train or _train(driver, width)}
                  for p in ("high", "low")}
    path.write_text(json.dumps({"arcs": [{"related": related, "when": each, "pulses": polarities}
                                         for each in (whens or [when])]}))
    return path


def test_the_record_of_the_run_that_wrote_the_files_gives_the_drivers(tmp_path):
    width = 30e-12
    recorded = (1e-9 + width) - 1e-9
    other, same = tmp_path / "build", tmp_path / "models"
    _record(other, CORNER, 33e-12, width + 1e-13)
    _record(same, CORNER, 31e-12, width)
    for folders, expected in (([other, same], 31e-12), ([same, other], 31e-12), ([other], None),
                              ([tmp_path / "none"], None)):
        state = inv_state({})
        state.recorded = {"high": recorded, "low": recorded}
        pb.record_drivers({INV: state}, CORNER, folders)
        assert state.drivers == ({} if expected is None else {"high": expected, "low": expected})
        assert set(state.near) == (set() if expected is None else {"high", "low"})


def test_a_garbled_record_fails(tmp_path):
    path = _record(tmp_path, CORNER, 31e-12, 30e-12)
    for text in ("{not json", json.dumps({"arcs": [{"related": "A", "when": "", "pulses": {"high": {}}}]}),
                 json.dumps({"arcs": [{"related": "A", "when": "", "pulses": {
                     p: {"smallest": {"driver": 31e-12, "input": [2e-9, 1e-9], "output": None}} for p in ("high", "low")}}]})):
        path.write_text(text)
        state = inv_state({})
        with pytest.raises(pb.PlaybackError, match="cannot read the smallest pulses"):
            pb.record_drivers({INV: state}, CORNER, [tmp_path])


# ---- widths near the smallest pulse, placed from the record

def _width(width):
    """A width as the record's edge times give it."""
    return (1e-9 + width) - 1e-9


def _near_state(tmp_path, **record):
    _record(tmp_path, CORNER, 31e-12, 30e-12, **record)
    state = inv_state({})
    state.recorded = {"high": _width(30e-12), "low": _width(30e-12)}
    pb.record_drivers({INV: state}, CORNER, [tmp_path])
    return state


def test_near_widths_lie_at_their_fractions_between_the_smallest_and_the_first_fitted_width(tmp_path):
    state = _near_state(tmp_path)
    (smallest, first), high = state.near["low"]
    assert smallest == pytest.approx((31e-12, 30e-12)) and first == pytest.approx((31.62e-12, 30.6e-12))
    assert high == pytest.approx(30.6e-12)
    targets, drivers = pb.near_widths(state, "low")
    assert pb.NEAR == (0.1, 0.2, 0.35)
    assert targets == pytest.approx([30.06e-12, 30.12e-12, 30.21e-12])
    assert drivers == pytest.approx([31.062e-12, 31.124e-12, 31.217e-12])


def test_the_first_fitted_width_passes_over_held_back_and_narrower_pulses_but_not_dead_ones(tmp_path):
    train = [_pulse(31e-12, 30e-12), {"driver": 30.5e-12, "input": None, "output": None}, _pulse(32e-12, 30.4e-12),
             _pulse(31.5e-12, 29.9e-12), _pulse(32.5e-12, 30.8e-12, propagated=False), _pulse(33e-12, 31.2e-12)]
    assert [fit.held_out(index) for index in range(6)] == [False, False, True, False, False, True]
    state = _near_state(tmp_path, train=train)
    points, high = state.near["high"]
    assert [value for point in points for value in point] == pytest.approx(
        [31e-12, 30e-12, 32e-12, 30.4e-12, 31.5e-12, 29.9e-12, 32.5e-12, 30.8e-12])
    assert high == pytest.approx(30.8e-12)
    # the two nearest points place each width
    assert pb.near_widths(state, "high")[1] == pytest.approx([31.68e-12, 31.76e-12, 31.88e-12])


def test_a_record_without_its_train_or_smallest_pulse_or_any_wider_fitted_pulse_fails(tmp_path):
    path = _record(tmp_path, CORNER, 31e-12, 30e-12)
    smallest = _pulse(31e-12, 30e-12)
    narrow = [_pulse(31e-12, 30e-12), _pulse(30e-12, 29e-12)]
    for polarities in ({"smallest": smallest}, {"smallest": smallest, "train": []},
                       {"smallest": smallest, "train": narrow}, {"train": _train(31e-12, 30e-12)}):
        path.write_text(json.dumps({"arcs": [{"related": "A", "when": "", "pulses": {"high": polarities,
                                                                                    "low": polarities}}]}))
        state = inv_state({})
        state.recorded = {"high": _width(30e-12), "low": _width(30e-12)}
        with pytest.raises(pb.PlaybackError, match="cannot read the smallest pulses and trains"):
            pb.record_drivers({INV: state}, CORNER, [tmp_path])


def test_without_a_record_the_channels_bench_places_nothing_and_fails_before_any_run(tmp_path):
    state = inv_state({})
    pb.record_drivers({INV: state}, CORNER, [tmp_path / "none"])
    assert state.near == {}
    with pytest.raises(pb.PlaybackError, match="no width near the smallest pulse can be placed"):
        pb.near_widths(state, "high")
    bench = Edge(20 * PS)
    with pytest.raises(pb.PlaybackError, match="no width near the smallest pulse can be placed"):
        pb.play_channels(bench, state)
    assert bench.runs == 0


def test_every_record_is_read_once_per_cell_and_folder(tmp_path, monkeypatch):
    whens = ["!A1&!A2", "A1&!A2", "!A1&A2"]
    for folder, width in (("build", 30.1e-12), ("models", 30e-12)):
        _record(tmp_path / folder, CORNER, 31e-12, width, cell="sg13g2_a21oi_1", related="B1", whens=whens)
    states = {}
    for when in whens:
        side = tuple((name.lstrip("!"), 0 if name.startswith("!") else 1) for name in when.split("&"))
        arc = arcs.Arc("sg13g2_a21oi_1", "B1", "Y", side, "negative_unate")
        states[arc] = pb.ArcState(arc, 18.6e-12, 13e-15, WINDOW, 1e-12, {"high": _width(30e-12), "low": _width(30e-12)},
                                  WINDOW, pulses.PULSE_TRTOL)
    reads = []
    read = pb.read_record
    monkeypatch.setattr(pb, "read_record", lambda path: reads.append(path) or read(path))
    pb.record_drivers(states, CORNER, [tmp_path / "none", tmp_path / "build", tmp_path / "models"])
    assert sorted(reads) == [tmp_path / "build" / CORNER / "sg13g2_a21oi_1.json",
                             tmp_path / "models" / CORNER / "sg13g2_a21oi_1.json"]
    assert all(set(state.near) == {"high", "low"} for state in states.values())


def test_the_second_train_holds_the_near_widths_and_keeps_those_that_die(tmp_path):
    state = _near_state(tmp_path)
    state.near = {polarity: ([(30.3e-12, 30e-12), (30.9e-12, 30.6e-12)], 30.6e-12) for polarity in ("high", "low")}
    bench = Edge(30.45e-12)
    played = pb.play_channels(bench, state)
    assert bench.runs == 4
    near = [found for found in played if found["near"] is not None]
    assert [found["near"] for found in near] == [0.1, 0.2, 0.35] * 2
    assert [found["output"] is None for found in near] == [True, True, False] * 2
    assert [found["driver"] for found in near] == pytest.approx([30.36e-12, 30.42e-12, 30.51e-12] * 2)
    assert max(abs(found["offset"]) for found in near) < 1e-9
    assert all(found["output"] is not None for found in played if found["near"] is None)
    with pytest.raises(pb.PlaybackError, match="did not propagate"):
        pb.play_channels(Edge(34e-12), state)


# ---- a near pulse that dies in ngspice

def _dead(width):
    """A low pulse of this input width through the inverter that never came out."""
    return {"polarity": "low", "driver": width, "wide": False, "near": 0.1, "offset": 0.0,
            "input": [1e-9, 1e-9 + width], "output": None}


def _channel_smallest():
    return float(smallest_pulse(from_dict(EXP), *fit.edges("negative_unate", "low")))


def _dead_at(ratio):
    """The dead pulse whose distance from the channel's smallest pulse is ratio times the bound (2 ps below 40 ps)."""
    width = _channel_smallest() + ratio * 2e-12
    assert width < 40e-12
    return _dead(width)


def test_a_pulse_that_dies_in_ngspice_and_in_the_channel_agrees():
    name = f"exp/{CORNER}/sg13g2_inv_2/A-Y"
    channel = from_dict(EXP)
    state = inv_state({name: ("exp", dict(EXP), dict(NO_SHIFTS))})
    played = played_at(channel, [0.5]) + [_dead(_channel_smallest() - 1e-12)]
    result = pb.channel_ratios(state, played)[name]
    assert result["ratio"] == pytest.approx(0.5, abs=1e-6) and not result["at"]["died"]
    assert result["near_offset"] == 0.0
    # just below and just above the channel's own smallest pulse
    below = pb.channel_ratios(state, played_at(channel, [0.0]) + [_dead(_channel_smallest() - 0.01e-12)])[name]
    assert below["ratio"] == pytest.approx(0.0, abs=1e-6) and not below["at"]["died"]
    above = pb.channel_ratios(state, played_at(channel, [0.0]) + [_dead(_channel_smallest() + 0.01e-12)])[name]
    assert above["ratio"] == pytest.approx(0.005, rel=0.01) and above["at"]["died"]


@pytest.mark.parametrize("dead_first", [False, True])
def test_a_pulse_that_dies_in_ngspice_and_passes_the_channel_counts_its_distance(dead_first):
    name = f"exp/{CORNER}/sg13g2_inv_2/A-Y"
    channel = from_dict(EXP)
    state = inv_state({name: ("exp", dict(EXP), dict(NO_SHIFTS))})
    for dead, regular, expected in ((1.3, 0.5, 1.3), (0.2, 0.5, 0.5)):
        played = [_dead_at(dead)] + played_at(channel, [regular])
        if not dead_first:
            played.reverse()
        result = pb.channel_ratios(state, played)[name]
        assert result["ratio"] == pytest.approx(expected, abs=1e-6)
        assert result["at"]["died"] == (dead > regular)
    # just within and just past the bound
    assert pb.channel_ratios(state, [_dead_at(0.99)] + played_at(channel, [0.1]))[name]["ratio"] < 1
    past = pb.channel_ratios(state, [_dead_at(1.01)] + played_at(channel, [0.1]))[name]
    assert past["ratio"] > 1 and past["at"]["smallest_model"] == pytest.approx(_channel_smallest())
    figures = pb.figures("channels", {name: past}, {name}, {})
    assert figures["released_exp"] > 1
    (line,) = pb.describe("channels", {"channels": {name: past | {"released": True, "stated": {}}}})
    assert "dies in ngspice and passes the channel" in line


def test_a_channel_judged_only_by_dead_pulses_fails():
    name = f"exp/{CORNER}/sg13g2_inv_2/A-Y"
    state = inv_state({name: ("exp", dict(EXP), dict(NO_SHIFTS))})
    with pytest.raises(pb.PlaybackError, match="no pulse to judge it by"):
        pb.channel_ratios(state, [_dead_at(0.5)])


def test_the_near_widths_land_on_their_targets_in_ngspice(signoff_like):
    folder, corner, kit = signoff_like
    state = _committed_inv_state()
    pb.record_drivers({INV: state}, CORNER, ["models/channels"])
    playing = pb.PlaybackBench("sg13g2_inv_2", corner, folder / "near", kit=kit)
    played = pb.play_channels(playing, state)
    near = [found for found in played if found["near"] is not None]
    # every pulse is a run of its own: the wide, calibration, placed and near pulses of both polarities
    assert playing.runs == 2 * (1 + len(pb.CALIBRATION) + len(pb.WIDTHS) + len(pb.NEAR)) and len(near) == 6
    # a straight line through the record's two pulses put them within 0.003 ps on this machine
    assert max(abs(found["offset"]) for found in near) < 0.02


# ---- the planted swap on a released channel

def _swapped_free(parameters):
    swapped = dict(parameters)
    swapped["steady_up"], swapped["steady_down"] = parameters["steady_down"], parameters["steady_up"]
    swapped["knots"] = [-x for x in reversed(parameters["knots"])]
    swapped["shape"] = [-x for x in reversed(parameters["shape"])]
    swapped["slope_left"], swapped["slope_right"] = parameters["slope_right"], parameters["slope_left"]
    return swapped


def test_the_edge_swap_takes_a_released_channel_past_the_bound():
    record = json.loads(open(f"models/channels/{CORNER}/sg13g2_a21oi_1.json").read())
    name = f"free/{CORNER}/sg13g2_a21oi_1/B1-Y@A1&!A2"
    (channel,) = [found for found in record["channels"] if found["name"] == name]
    (arc,) = [found for found in record["arcs"] if found["related"] == "B1" and found["when"] == "A1&!A2"]
    # the unseen pulses of the committed run: the held-back train widths, the halfway ones and the near ones, which
    # are judged as the fit judges them where they died
    played = [{"polarity": polarity, "input": entry["input"], "output": entry["output"]}
              for polarity, trains in arc["pulses"].items()
              for entry in [entry for k, entry in enumerate(trains["train"]) if fit.held_out(k)] + trains["halfway"]
              if entry["output"] is not None]
    played += [{"polarity": polarity, "input": entry["input"], "output": entry["output"]}
               for polarity, trains in arc["pulses"].items() for entry in trains["near"]]
    state = pb.ArcState(arcs.Arc("sg13g2_a21oi_1", "B1", "Y", (("A1", 1), ("A2", 0)), "negative_unate"),
                        0, 0, 0, 0, {}, 0, 0, "negative_unate", {name: ("free", channel["parameters"], channel["shift"])})
    honest = pb.channel_ratios(state, played)[name]
    state.channels[name] = ("free", _swapped_free(channel["parameters"]), channel["shift"])
    swapped = pb.channel_ratios(state, played)[name]
    assert honest["ratio"] == pytest.approx(channel["unseen_ratio"], abs=1e-6)
    assert max(honest["ratio"], honest["first_ratio"]) < 5 < min(swapped["ratio"], swapped["first_ratio"])


@pytest.mark.parametrize("offsets", [(-0.02, 0.01), (0.01, -0.02)])
def test_the_near_offset_is_the_largest_distance_of_any_near_pulse(offsets):
    name = f"exp/{CORNER}/sg13g2_inv_2/A-Y"
    channel = from_dict(EXP)
    state = inv_state({name: ("exp", dict(EXP), dict(NO_SHIFTS))})
    played = played_at(channel, [0.5, 0.5])
    for found, offset in zip(played, offsets):
        found |= {"near": 0.1, "offset": offset}
    assert pb.channel_ratios(state, played)[name]["near_offset"] == 0.02
