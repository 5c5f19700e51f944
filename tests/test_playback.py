import json
import math

import pytest

from benches import playback as pb
from efidel import arcs, corners, fit, pulses
from efidel.channels import from_dict
from efidel.kit import open_kit

CORNER = "typ_1p20V_25C"
LIMITS = "signoff/efidel.limits.toml"
EXP = {"name": "exp", "tp": 5e-12, "tau_up": 60e-12, "tau_down": 60e-12, "vth": 0.45}
INV = arcs.Arc("sg13g2_inv_2", "A", "Y", (), "negative_unate")


def entry(instance="exp", cell="sg13g2_inv_2", related="A", pin="Y", when="", sense="negative_unate", **changes):
    found = {"instance": instance, "cell": cell, "related": related, "pin": pin, "when": when, "sense": sense,
             "slew": 18.6e-12, "load": 13e-15, "quiet": 2e-9, "step": 2e-12,
             "steady": {"rise": 34e-12, "fall": 33e-12}, "transition": {"rise": 33e-12, "fall": 27e-12},
             "parameters": dict(EXP) if instance == "exp" else {"name": instance},
             "smallest_pulse": {"high": {"ngspice": 30e-12}, "low": {"ngspice": 32e-12}}}
    found["name"] = fit.channel_name(found, CORNER)
    return found | changes


def write(path, entries, corner=CORNER, source="a" * 64):
    path.write_text(json.dumps({"corner": corner, "source": source, "channels": entries}))
    return path


def inv_state(channels):
    return pb.ArcState(INV, 18.6e-12, 13e-15, 2e-9, 2e-12, {"high": 30e-12, "low": 32e-12}, 0.5e-9, channels)


def samples_at(channel, ratios):
    """Samples of the fall edge whose delay lies the given ratios of the bound above the channel's."""
    found = []
    for k, ratio in enumerate(ratios):
        T = 100e-12 + 50e-12 * k
        model = float(channel.delta("fall", T))
        # delta + ratio * limit(delta) = model has delta = model / (1 + 0.05 ratio) above 40 ps
        delta = model / (1 + 0.05 * ratio)
        assert model > 40e-12
        found.append({"polarity": "low", "edge": "fall", "driver": T, "width_in": T, "T": T, "delta": delta})
    return found


# ---- the figures

@pytest.mark.parametrize("ratios", [(0.99, 0.5), (0.5, 0.99)])
def test_a_channel_within_its_bound_in_either_order(ratios):
    name = entry()["name"]
    found = pb.channel_ratios(inv_state({name: ("exp", EXP)}), samples_at(from_dict(EXP), ratios))
    assert found[name]["ratio"] == pytest.approx(0.99, abs=1e-9)
    assert pb.figures("channels", found, {name}, {})["released_exp"] == pytest.approx(0.99, abs=1e-9)


@pytest.mark.parametrize("ratios", [(1.01, 0.2), (0.2, 1.01)])
def test_a_channel_just_past_its_bound_in_either_order(ratios):
    name = entry()["name"]
    found = pb.channel_ratios(inv_state({name: ("exp", EXP)}), samples_at(from_dict(EXP), ratios))
    figures = pb.figures("channels", found, {name}, {})
    assert figures["released_exp"] == pytest.approx(1.01, abs=1e-9)
    assert figures["released_count_exp"] == 1 and figures["listed_exp"] == 0


def _results(**ratios):
    return {f"exp/{CORNER}/sg13g2_inv_2/{name}": {"instance": "exp", "ratio": ratio} for name, ratio in ratios.items()}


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
    with pytest.raises(pb.PlaybackError, match="must be positive"):
        pb.channel_file(write(tmp_path / "quiet.json", [good | {"quiet": -2e-9}]), CORNER)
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
    assert state.tail == pytest.approx(4 * 34e-12 if 4 * 34e-12 > 0.5e-9 else 0.5e-9)
    with pytest.raises(pb.PlaybackError, match="other conditions"):
        pb.arc_states([exp, hill | {"load": 14e-15}], wanted)
    with pytest.raises(pb.PlaybackError, match="written as positive_unate"):
        pb.arc_states([entry("exp", sense="positive_unate")], wanted)


def test_the_tail_follows_the_slowest_delay_and_stops_at_the_quiet_time():
    wanted = _wanted()
    slow = entry(steady={"rise": 200e-12, "fall": 150e-12}, transition={"rise": 100e-12, "fall": 90e-12})
    assert next(iter(pb.arc_states([slow], wanted).values())).tail == pytest.approx(800e-12)
    slower = entry(steady={"rise": 600e-12, "fall": 150e-12})
    assert next(iter(pb.arc_states([slower], wanted).values())).tail == pytest.approx(2e-9)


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
    width, quiet, slew, load, step = 45e-12, 2e-9, 18.6e-12, 13e-15, 2e-12

    fitting = pulses.PulseBench("sg13g2_inv_2", corner, folder / "fit")
    steady = fitting.run(INV, "high", [quiet], quiet, slew, load, step, "steady")[0].first_delay
    T_fit, delta_fit = fitting.run(INV, "high", [width], quiet, slew, load, step, "one width")[0].sample(steady)

    playing = pb.PlaybackBench("sg13g2_inv_2", corner, folder / "play", kit=kit)
    state = inv_state({})
    wide, pulse = playing.train(state, "high", [quiet, width], "one width")
    T_play, delta_play = pulse.sample(wide.first_delay)

    assert T_play == pytest.approx(T_fit, abs=0.05 * fit.limit(delta_fit))
    assert abs(delta_play - delta_fit) < 0.05 * fit.limit(delta_fit)


def test_the_smallest_pulse_repeats_the_committed_fit(signoff_like):
    folder, corner, kit = signoff_like
    record = json.loads(open(f"models/channels/{CORNER}/sg13g2_inv_2.json").read())["channels"][0]
    recorded = {polarity: record["smallest_pulse"][polarity]["ngspice"] for polarity in ("high", "low")}
    state = pb.ArcState(INV, record["slew"], record["load"], record["quiet"], record["step"], recorded, 0.5e-9, {})
    playing = pb.PlaybackBench("sg13g2_inv_2", corner, folder / "smallest", kit=kit)
    found = pb.play_pulses(playing, state)
    for polarity in ("high", "low"):
        # both bisections end within their own step above the edge, 0.12 ps for the fit
        assert found[polarity]["step"] < 0.1 * fit.limit(recorded[polarity])
        assert abs(found[polarity]["ngspice"] - recorded[polarity]) < 0.1 * fit.limit(recorded[polarity])
        assert not math.isclose(found[polarity]["ngspice"], 0)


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
    samples = [{"edge": edge, "T": T, "delta": delta} for edge in ("rise", "fall") for T, delta in arc["unseen"][edge]]
    state = pb.ArcState(arcs.Arc("sg13g2_a21oi_1", "B1", "Y", (("A1", 1), ("A2", 0)), "negative_unate"),
                        0, 0, 0, 0, {}, 0, {name: ("free", channel["parameters"])})
    honest = pb.figures("channels", pb.channel_ratios(state, samples), {name}, {})
    state.channels[name] = ("free", _swapped_free(channel["parameters"]))
    swapped = pb.figures("channels", pb.channel_ratios(state, samples), {name}, {})
    assert honest["released_free"] == pytest.approx(channel["unseen_ratio"], abs=1e-6)
    assert honest["released_free"] < 1 < 5 < swapped["released_free"]
