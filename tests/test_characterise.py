import json
import math

import pytest

from efidel import arcs, characterise, corners, measure
from efidel.characterise import Bench, CharacterisationError, Point


@pytest.fixture(scope="module")
def nominal():
    return corners.nominal()


# edges from the operating point, and the quiet time of the pulse trains

def test_each_edge_starts_from_the_operating_point_of_its_level():
    for slew in (18.6e-12, 0.4e-9, 6e-9):
        for edge, before, after in (("rise", 0.0, 0.9), ("fall", 0.9, 0.0)):
            pairs, start, stop = characterise.stimulus(0.9, slew, edge, 0.3e-9)
            ramp = slew / 0.6
            assert [level for _, level in pairs] == [before, before, after, after]
            assert [time for time, _ in pairs] == pytest.approx([0.0, start, start + ramp, stop], abs=1e-18)
            assert start == characterise.FIRST_EDGE
            assert stop - (start + ramp) == pytest.approx(0.3e-9)
    with pytest.raises(CharacterisationError, match="rise or fall"):
        characterise.stimulus(0.9, 50e-12, "up", 1e-9)
    with pytest.raises(CharacterisationError, match="not a positive time"):
        characterise.stimulus(0.9, 50e-12, "rise", 0.0)


def test_quiet_time_rule():
    assert characterise.quiet_time(0.0) == 2e-9
    assert characterise.quiet_time(1.999e-9) == 2e-9
    assert characterise.quiet_time(2.001e-9) == 2.5e-9
    assert characterise.quiet_time(3e-9) == 3e-9
    assert characterise.quiet_needed([1e-10, 3e-10], [5e-10, 2e-10]) == pytest.approx(4 * 3e-10 + 5 * 5e-10)
    assert characterise.quiet_needed([3e-10, 1e-10], [2e-10, 5e-10]) == pytest.approx(4 * 3e-10 + 5 * 5e-10)
    with pytest.raises(CharacterisationError):
        characterise.quiet_time(float("nan"))
    with pytest.raises(CharacterisationError):
        characterise.quiet_time(-1e-12)


def test_quiet_time_rule_at_the_low_supply():
    """Figures of the order of sg13g2_nand3_1 at 0.9 V into the channel load: the rule takes the longer edge."""
    delays, transitions = [112.6e-12, 51.3e-12], [78.4e-12, 43.2e-12]
    need = 4 * 112.6e-12 + 5 * 78.4e-12
    assert characterise.quiet_needed(delays, transitions) == pytest.approx(need)
    assert characterise.quiet_needed(delays[::-1], transitions[::-1]) == pytest.approx(need)
    assert characterise.quiet_time(need) == 2e-9

    # a heavy point: 4 x 300 ps + 5 x 161 ps is 2.005 ns, just past 2 ns
    slow = characterise.quiet_needed([300e-12, 250e-12], [161e-12, 90e-12])
    assert slow == pytest.approx(2.005e-9)
    assert characterise.quiet_time(slow) == 2.5e-9
    assert characterise.quiet_needed([250e-12, 300e-12], [90e-12, 161e-12]) == pytest.approx(slow)
    assert characterise.quiet_time(characterise.quiet_needed([300e-12], [159e-12])) == 2e-9


def test_the_slew_index_ends_at_the_corner_top(nominal):
    low = corners.low_supply()
    assert nominal.slew_top == 2.5e-9 and low.slew_top == 6e-9
    index = characterise.geometric(characterise.SLEW_MIN, low.slew_top, characterise.SLEW_POINTS)
    assert index[0] == pytest.approx(18.6e-12) and index[-1] == pytest.approx(6e-9)


def test_a_corner_without_a_slew_top_is_refused(tmp_path):
    bare = corners.Corner("typ_0p90V_25C", "tt", 0.9, 25.0)
    with pytest.raises(CharacterisationError, match="states no slew index top"):
        characterise.characterise("sg13g2_inv_2", bare, tmp_path)


def test_output_edge_follows_sense():
    assert characterise.output_edge("negative_unate", "rise") == "fall"
    assert characterise.output_edge("negative_unate", "fall") == "rise"
    assert characterise.output_edge("positive_unate", "rise") == "rise"
    with pytest.raises(CharacterisationError):
        characterise.output_edge("non_unate", "rise")


def test_fine_step_follows_the_tightest_limit():
    assert characterise.fine_step([30e-12, 100e-12]) == pytest.approx(2e-12)
    assert characterise.fine_step([100e-12, 30e-12]) == pytest.approx(2e-12)
    assert characterise.fine_step([100e-12, 200e-12]) == pytest.approx(5e-12)
    assert characterise.fine_step([200e-12, 100e-12]) == pytest.approx(5e-12)
    assert characterise.fine_step([399e-12, 500e-12]) == pytest.approx(19.95e-12)
    assert characterise.fine_step([401e-12, 500e-12]) == pytest.approx(20e-12)
    assert characterise.fine_step([-1e-12, 3e-9]) == pytest.approx(2e-12)


def test_limit_is_the_larger_of_five_percent_and_two_ps():
    assert characterise.limit(20e-12) == 2e-12
    assert characterise.limit(-100e-12) == pytest.approx(5e-12)
    assert characterise.limit(40e-12) == pytest.approx(2e-12)
    assert characterise.limit(41e-12) == pytest.approx(2.05e-12)


# between-point check

def _synthetic(arc, slews, loads, bump=None):
    points = {}
    grid = [(s, c) for s in slews for c in loads]
    middles = [((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
               for i in range(len(slews) - 1) for j in range(len(loads) - 1)]
    for s, c in grid + middles:
        rise = 10e-12 + 0.3 * s + 2000 * c
        fall = 12e-12 + 0.2 * s + 1500 * c
        if bump and (s, c) == bump[0]:
            fall += bump[1]
        points[arc.name, (s, c)] = Point({"rise": rise, "fall": fall}, {"rise": 2 * rise, "fall": 2 * fall}, {}, 2e-9, 1)
    return points


def test_grid_check_passes_a_plane_and_marks_a_miss():
    arc = arcs.Arc("sg13g2_inv_2", "A", "Y", (), "negative_unate")
    slews, loads = [20e-12, 100e-12, 400e-12], [1e-15, 10e-15, 50e-15]
    worst, cells = characterise.grid_check([arc], _synthetic(arc, slews, loads), slews, loads)
    assert worst < 1e-6 and cells == {}

    middle = ((slews[1] + slews[2]) / 2, (loads[0] + loads[1]) / 2)
    fall = 12e-12 + 0.2 * middle[0] + 1500 * middle[1]
    share = characterise.REFINE_MARGIN * characterise.ARC_LIMIT_PCT / 100
    assert characterise.limit(fall) > characterise.ARC_LIMIT_S
    just_over = 1.02 * share * fall / (1 - 1.02 * share)
    worst, cells = characterise.grid_check([arc], _synthetic(arc, slews, loads, (middle, just_over)), slews, loads)
    assert worst > characterise.REFINE_MARGIN
    assert list(cells) == [(1, 0)]

    just_under = 0.98 * share * fall / (1 - 0.98 * share)
    worst, cells = characterise.grid_check([arc], _synthetic(arc, slews, loads, (middle, just_under)), slews, loads)
    assert cells == {}


def test_refinement_splits_only_the_marked_intervals():
    index = [1.0, 2.0, 4.0, 8.0]
    assert characterise._refined(index, {2}) == [1.0, 2.0, 4.0, 6.0, 8.0]
    assert characterise._refined(index, {0, 2}) == [1.0, 1.5, 2.0, 4.0, 6.0, 8.0]
    assert characterise._refined(index, set()) == index


def test_splits_go_to_the_worst_intervals_first_within_the_room():
    cells = {(0, 3): 0.6, (2, 1): 0.9, (2, 3): 0.7, (5, 0): 0.55}
    assert characterise.to_split(cells, 0, 10) == {0, 2, 5}
    assert characterise.to_split(cells, 0, 1) == {2}
    assert characterise.to_split(cells, 1, 2) == {1, 3}
    assert characterise.to_split(cells, 1, 0) == set()
    assert characterise.to_split(cells, 1, -2) == set()
    reversed_order = dict(reversed(list(cells.items())))
    assert characterise.to_split(reversed_order, 0, 2) == {0, 2}
    assert characterise.to_split(cells, 0, 2) == {0, 2}


def test_grid_check_fails_on_a_missing_point():
    arc = arcs.Arc("sg13g2_inv_2", "A", "Y", (), "negative_unate")
    slews, loads = [20e-12, 100e-12], [1e-15, 10e-15]
    points = _synthetic(arc, slews, loads)
    del points[arc.name, (slews[1], loads[1])]
    with pytest.raises(KeyError):
        characterise.grid_check([arc], points, slews, loads)


# runs in ngspice

@pytest.fixture(scope="module")
def inverter(nominal, tmp_path_factory):
    return Bench("sg13g2_inv_2", nominal, tmp_path_factory.mktemp("inv"))


def _inverter_arc():
    return arcs.Arc("sg13g2_inv_2", "A", "Y", (), "negative_unate")


def test_a_point_of_the_inverter(inverter):
    point = inverter.run_point(_inverter_arc(), 50e-12, 10e-15)
    assert point.runs == 4
    assert point.tail >= characterise.quiet_needed(point.delay.values(), point.transition.values())
    for edge in ("rise", "fall"):
        assert 5e-12 < point.delay[edge] < 100e-12
        assert 5e-12 < point.transition[edge] < 200e-12
    # the source delivers charge on the rise, so its branch current is negative then
    assert point.charge["rise"] < 0 < point.charge["fall"]


def test_a_heavy_point_runs_longer(inverter):
    light = inverter.run_point(_inverter_arc(), 50e-12, 10e-15)
    point = inverter.run_point(_inverter_arc(), 1e-9, 500e-15)
    needed = characterise.quiet_needed(point.delay.values(), point.transition.values())
    assert point.tail > 4 * light.tail and point.tail >= needed


@pytest.mark.parametrize("slew, load", [(characterise.SLEW_MIN, characterise.LOAD_MIN), (55e-12, 1e-15),
                                        (100e-12, 20e-15), (1e-9, 200e-15)])
def test_a_crossing_repeated_at_the_fine_setting(inverter, monkeypatch, slew, load):
    """The settings may take a fifth of the arc limit; the fine run is 0.2 ps steps at reltol 1e-4."""
    arc = _inverter_arc()
    coarse = inverter.run_point(arc, slew, load)
    monkeypatch.setattr(characterise, "fine_step", lambda times: 0.2e-12)
    inverter.spice.command("option reltol=1e-4")
    try:
        fine = inverter.run_point(arc, slew, load)
    finally:
        inverter.spice.command("option reltol=1e-3")
    for edge in ("rise", "fall"):
        assert abs(coarse.delay[edge] - fine.delay[edge]) < 0.2 * characterise.limit(fine.delay[edge])
        assert abs(coarse.transition[edge] - fine.transition[edge]) < 0.2 * characterise.limit(fine.transition[edge])


@pytest.mark.parametrize("slew, load", [(characterise.SLEW_MIN, characterise.LOAD_MIN), (1e-9, 200e-15)])
def test_the_short_tail_leaves_the_point_as_it_was(inverter, monkeypatch, slew, load):
    """The run ends the point's need after the edge, and a run four times as long measures the same."""
    arc = _inverter_arc()
    short = inverter.run_point(arc, slew, load)
    full = characterise.Bench._run
    monkeypatch.setattr(characterise.Bench, "_run", lambda self, arc, slew, step, where, tail:
                        full(self, arc, slew, step, where, 4 * tail))
    whole = inverter.run_point(arc, slew, load)
    assert short.delay == whole.delay and short.transition == whole.transition


def test_a_failed_run_names_cell_arc_point_and_log(inverter, monkeypatch):
    monkeypatch.setattr(characterise, "PILOT_STEP", float("nan"))
    with pytest.raises(CharacterisationError) as caught:
        inverter.run_point(_inverter_arc(), 37e-12, 11e-15)
    text = str(caught.value)
    assert "sg13g2_inv_2" in text and "A->Y" in text
    assert "slew 37 ps" in text and "load 11 fF" in text
    assert str(inverter.log) in text


def test_pin_capacitance_against_an_rc_charge(inverter, nominal):
    """Charge over swing, against the time that a 20 kohm source takes to charge the pin to half the supply."""
    point = inverter.run_point(_inverter_arc(), characterise.SLEW_MIN, characterise.LOAD_MIN)
    by_charge = measure.capacitance(point.charge["rise"], nominal.vdd)
    assert by_charge == pytest.approx(measure.capacitance(point.charge["fall"], nominal.vdd), rel=0.1)

    spice = inverter.spice
    lines = inverter.deck()
    lines = [line for line in lines if not line.lower().startswith(("v_a ", "r_ideal_a ", "r_drive_a "))]
    lines.insert(-1, "v_src src 0 pwl(0 0 10p {vdd})")
    lines.insert(-1, "r_src src a 20k")
    spice.circuit(lines)
    try:
        spice.checked("tran 1p 3n 0 5p")
        time, volts = spice.vector("time"), spice.vector("a")
        half = measure.crossing(time, volts, nominal.vdd / 2, "rise")
        by_delay = (half - 5e-12) / (20e3 * math.log(2))
    finally:
        spice.lines.clear()
        inverter._load()
    assert by_charge == pytest.approx(by_delay, rel=0.25)


def test_leakage_of_both_inverter_states(inverter):
    states = {state["when"]: state["power"] for state in inverter.leakage()}
    assert set(states) == {"!A", "A"}
    assert all(1e-12 < power < 1e-8 for power in states.values())


def test_a_given_grid_without_the_between_check_gives_the_same_tables(inverter, nominal, tmp_path):
    slews, loads = [50e-12, 60e-12], [10e-15, 12e-15]
    checked = json.loads(characterise.characterise("sg13g2_inv_2", nominal, tmp_path / "checked", slews, loads,
                                                   bench=inverter).read_text())
    plain = json.loads(characterise.characterise("sg13g2_inv_2", nominal, tmp_path / "plain", slews, loads,
                                                 bench=inverter, between=False).read_text())
    assert checked["performance"]["points"] == 5 and plain["performance"]["points"] == 4
    assert checked["grid"]["rounds"] == 0 and checked["grid"]["worst_between_ratio"] < 0.5
    assert plain["grid"]["worst_between_ratio"] is None and plain["grid"]["between_points"] == 0
    for name in characterise.TABLES:
        assert plain["arcs"][0][name] == checked["arcs"][0][name]
    assert plain["capacitance"] == checked["capacitance"]
