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


def test_window_rules_take_the_longer_edge():
    assert characterise.quiet_needed([1e-10, 3e-10], [5e-10, 2e-10]) == pytest.approx(4 * 3e-10 + 5 * 5e-10)
    assert characterise.quiet_needed([3e-10, 1e-10], [2e-10, 5e-10]) == pytest.approx(4 * 3e-10 + 5 * 5e-10)
    assert characterise.edge_needed([1e-10, 3e-10], [5e-10, 2e-10]) == pytest.approx(2 * 3e-10 + 2 * 5e-10)
    assert characterise.edge_needed([3e-10, 1e-10], [2e-10, 5e-10]) == pytest.approx(2 * 3e-10 + 2 * 5e-10)


def test_the_charge_point_takes_the_longer_window():
    light, heavy = _point([20e-12, 18e-12], [25e-12, 22e-12]), _point([300e-12, 280e-12], [500e-12, 450e-12])
    rows = [(1e-15, light, 100e-15, heavy)]
    assert characterise.predicted(rows, 1e-15)[0] == pytest.approx(1.05 * (2 * 20e-12 + 2 * 25e-12))
    assert characterise.predicted(rows, 1e-15, charge=True)[0] == pytest.approx(1.05 * (4 * 20e-12 + 5 * 25e-12))
    tail = 1.05 * (2 * 20e-12 + 2 * 25e-12)
    assert characterise.window_holds(light, tail, 2e-12)
    assert not characterise.window_holds(light, tail, 2e-12, charge=True)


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
    assert characterise.fine_step([30e-12, 100e-12]) == 2e-12
    assert characterise.fine_step([100e-12, 30e-12]) == 2e-12
    assert characterise.fine_step([100e-12, 200e-12]) == 5e-12
    assert characterise.fine_step([200e-12, 100e-12]) == 5e-12
    assert characterise.fine_step([390e-12, 500e-12]) == 19.5e-12
    assert characterise.fine_step([401e-12, 500e-12]) == 20e-12
    assert characterise.fine_step([-1e-12, 3e-9]) == 2e-12


def test_fine_step_keeps_three_digits():
    assert characterise.fine_step([97.3451e-12]) == 4.87e-12
    assert characterise.fine_step([97.25e-12]) == 4.86e-12
    assert characterise.fine_step([398.9e-12]) == 19.9e-12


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
        points[arc.name, (s, c)] = Point({"rise": rise, "fall": fall}, {"rise": 2 * rise, "fall": 2 * fall}, {}, 2e-9,
                                         1e-12, 2)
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


# windows and steps predicted from measured points

def _point(delays, transitions):
    return Point(dict(zip(("rise", "fall"), delays)), dict(zip(("rise", "fall"), transitions)), {}, 2e-9, 20e-12, 2)


def _needed(point):
    return characterise.edge_needed(point.delay.values(), point.transition.values())


def _figures(point):
    return [*point.delay.values(), *point.transition.values()]


def test_the_prediction_off_the_grid_in_both_axes_and_in_the_last_interval():
    slews, loads = [20e-12, 100e-12, 400e-12], [1e-15, 10e-15, 50e-15]
    measured = {}
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            # every corner differs, and the rise and fall edges swap which is slower
            delays = [60e-12 + 40e-12 * i + 70e-12 * j + 9e-12 * i * j, 90e-12 + 25e-12 * i + 50e-12 * j]
            transitions = [80e-12 + 10e-12 * i + 150e-12 * j + 7e-12 * i * j, 120e-12 + 30e-12 * i + 60e-12 * j]
            measured[s, c] = _point(delays, transitions)
    slew, load = 250e-12, 30e-15
    rows = characterise.bracket(measured, slew, load)
    assert rows == [(10e-15, measured[100e-12, 10e-15], 50e-15, measured[100e-12, 50e-15]),
                    (10e-15, measured[400e-12, 10e-15], 50e-15, measured[400e-12, 50e-15])]

    tails, steps = [], []
    by_log, by_load = math.log(3) / math.log(5), 0.5
    for s in slews[1:]:
        light, heavy = _figures(measured[s, 10e-15]), _figures(measured[s, 50e-15])
        figures = [a * (b / a) ** by_log for a, b in zip(light, heavy)]
        tails.append(2 * max(figures[:2]) + 2 * max(figures[2:]))
        steps.append(min(max(0.05 * 0.8 * (a + by_load * (b - a)), 2e-12) for a, b in zip(light, heavy)))
    tail, step = characterise.predicted(rows, load)
    assert tail == pytest.approx(1.05 * max(tails), rel=1e-12)
    assert step == characterise.round_step(min(steps))
    assert tails[0] != tails[1] and steps[0] != steps[1]

    # on a measured point the rows close on it
    own = measured[100e-12, 10e-15]
    assert characterise.bracket(measured, 100e-12, 10e-15) == [(10e-15, own, 10e-15, own)] * 2
    assert characterise.predicted([(10e-15, own, 10e-15, own)], 10e-15) == characterise.repeat_settings(own)
    assert characterise.bracket(measured, 500e-12, 30e-15) == []
    assert characterise.bracket(measured, 250e-12, 60e-15) == []


def test_a_figure_that_is_not_positive_at_an_end_goes_straight_in_log_load():
    light, heavy = _point([-5e-12, 20e-12], [10e-12, 12e-12]), _point([35e-12, 80e-12], [90e-12, 40e-12])
    share = math.log(3) / math.log(9)
    rise = -5e-12 + share * 40e-12
    fall = 20e-12 * 4 ** share
    transitions = [10e-12 * 9 ** share, 12e-12 * (40 / 12) ** share]
    tail, _ = characterise.predicted([(1e-15, light, 9e-15, heavy)], 3e-15)
    assert tail == pytest.approx(1.05 * (2 * max(rise, fall) + 2 * max(transitions)), rel=1e-12)


def test_a_row_whose_far_end_breaks_the_predicted_window():
    light = _point([20e-12, 18e-12], [25e-12, 22e-12])
    heavy = _point([300e-12, 280e-12], [500e-12, 450e-12])
    tail, step = characterise.predicted([(1e-15, light, 100e-15, heavy)], 100e-15)
    assert tail == pytest.approx(1.05 * (2 * 300e-12 + 2 * 500e-12)) and step == 11.2e-12

    # the tail, just past and just inside
    for scale, holds in ((1.05 * (1 + 1e-6), False), (1.05 * (1 - 1e-6), True)):
        far = _point([scale * 300e-12, scale * 280e-12], [scale * 500e-12, scale * 450e-12])
        assert characterise.window_holds(far, tail, step) is holds
    # the step, one digit past and at its limit
    for fall, holds in ((222e-12, False), (224e-12, True)):
        far = _point([300e-12, fall], [500e-12, 450e-12])
        assert characterise.window_holds(far, tail, step) is holds


@pytest.mark.parametrize("delays, transitions", [({"rise": 30e-12}, {"rise": 40e-12, "fall": 35e-12}),
                                                 ({"rise": 30e-12, "fall": math.nan}, {"rise": 40e-12, "fall": 35e-12}),
                                                 ({"rise": 30e-12, "fall": "32p"}, {"rise": 40e-12, "fall": 35e-12}),
                                                 ({"rise": 30e-12, "fall": 32e-12}, {"rise": 40e-12, "fall": 0.0}),
                                                 ({"rise": 30e-12, "fall": 32e-12}, {"rise": None, "fall": 35e-12})])
def test_a_missing_or_garbled_pilot_figure_fails(delays, transitions):
    pilot = Point(delays, transitions, {}, 2e-9, 20e-12, 2)
    heavy = _point([300e-12, 280e-12], [500e-12, 450e-12])
    for rows in ([(1e-15, pilot, 100e-15, heavy)], [(1e-15, heavy, 100e-15, pilot)]):
        with pytest.raises(CharacterisationError):
            characterise.predicted(rows, 10e-15)
    with pytest.raises(CharacterisationError):
        characterise.window_holds(pilot, 2e-9, 1e-12)


def test_a_load_outside_its_row_or_no_row_fails():
    light = _point([20e-12, 18e-12], [25e-12, 22e-12])
    heavy = _point([300e-12, 280e-12], [500e-12, 450e-12])
    with pytest.raises(CharacterisationError, match="outside"):
        characterise.predicted([(1e-15, light, 100e-15, heavy)], 120e-15)
    with pytest.raises(CharacterisationError):
        characterise.predicted([], 10e-15)


# runs in ngspice

@pytest.fixture(scope="module")
def inverter(nominal, tmp_path_factory):
    return Bench("sg13g2_inv_2", nominal, tmp_path_factory.mktemp("inv"))


def _inverter_arc():
    return arcs.Arc("sg13g2_inv_2", "A", "Y", (), "negative_unate")


def _measured(bench, slew, load):
    """A point at the tail and step predicted from a pilot at the same point."""
    pilot = bench.pilot(_inverter_arc(), slew, load)
    return bench.run_point(_inverter_arc(), slew, load, *characterise.predicted([(load, pilot, load, pilot)], load))


def test_a_point_of_the_inverter(inverter):
    pilot = inverter.pilot(_inverter_arc(), 50e-12, 10e-15)
    assert pilot.runs == 2 and pilot.tail == 2e-9 and pilot.step == characterise.PILOT_STEP
    tail, step = characterise.predicted([(10e-15, pilot, 10e-15, pilot)], 10e-15)
    runs = inverter.runs
    point = inverter.run_point(_inverter_arc(), 50e-12, 10e-15, tail, step)
    assert point.runs == 2 and inverter.runs == runs + 2 and not point.repeated
    assert (point.tail, point.step) == (tail, step)
    assert characterise.window_holds(point, tail, step)
    for edge in ("rise", "fall"):
        assert 5e-12 < point.delay[edge] < 100e-12
        assert 5e-12 < point.transition[edge] < 200e-12
    # the source delivers charge on the rise, so its branch current is negative then
    assert point.charge["rise"] < 0 < point.charge["fall"]


def test_a_heavy_point_runs_longer(inverter):
    light = _measured(inverter, 50e-12, 10e-15)
    point = _measured(inverter, 1e-9, 500e-15)
    assert point.tail > 4 * light.tail and point.tail >= _needed(point)


def test_a_point_whose_tail_is_short_runs_once_more(inverter):
    arc = _inverter_arc()
    first = _measured(inverter, 100e-12, 20e-15)
    runs = inverter.runs
    point = inverter.run_point(arc, 100e-12, 20e-15, 0.9 * _needed(first), first.step)
    assert point.repeated and point.runs == 4 and inverter.runs == runs + 4
    assert point.tail == pytest.approx(characterise.WINDOW_MARGIN * _needed(first), rel=1e-3)
    assert characterise.window_holds(point, point.tail, point.step)


def test_a_crossing_past_the_window_doubles_it_at_the_same_step(inverter, monkeypatch):
    # the output rises to 80% about 25 ps after the input ramp; the window check is taken out
    monkeypatch.setattr(characterise, "edge_needed", lambda delays, transitions: 0.0)
    point = inverter.run_point(_inverter_arc(), 100e-12, 20e-15, 15e-12, 2e-12)
    assert point.repeated and point.runs == 4 and (point.tail, point.step) == (30e-12, 2e-12)


def test_a_point_that_fails_twice_is_named(inverter, monkeypatch):
    # a crossing past the window, and again past the doubled window
    with pytest.raises(CharacterisationError, match="never crosses .* in the repeated run") as caught:
        inverter.run_point(_inverter_arc(), 1e-9, 200e-15, 1e-12, 5e-12)
    text = str(caught.value)
    assert "sg13g2_inv_2 A->Y" in text and "slew 1000 ps, load 200 fF" in text and str(inverter.log) in text

    # a repeat whose own window is too short as well
    first = _measured(inverter, 100e-12, 20e-15)
    monkeypatch.setattr(characterise, "WINDOW_MARGIN", 0.5)
    with pytest.raises(CharacterisationError, match="the repeated run at a tail") as caught:
        inverter.run_point(_inverter_arc(), 100e-12, 20e-15, 0.9 * _needed(first), first.step)
    assert "slew 100 ps, load 20 fF" in str(caught.value) and str(inverter.log) in str(caught.value)


@pytest.mark.parametrize("slew, load", [(characterise.SLEW_MIN, characterise.LOAD_MIN), (55e-12, 1e-15),
                                        (100e-12, 20e-15), (1e-9, 200e-15)])
def test_a_crossing_repeated_at_the_fine_setting(inverter, monkeypatch, slew, load):
    """The coarsest step that a point accepts may take a fifth of the arc limit.

    The fine run is 0.2 ps steps at reltol 1e-4.
    """
    arc = _inverter_arc()
    first = _measured(inverter, slew, load)
    coarse = inverter.run_point(arc, slew, load, first.tail, characterise.fine_step(_figures(first)))
    assert coarse.step == characterise.fine_step(_figures(first))
    inverter.spice.command("option reltol=1e-4")
    try:
        fine = inverter.run_point(arc, slew, load, coarse.tail, 0.2e-12)
    finally:
        inverter.spice.command("option reltol=1e-3")
    for edge in ("rise", "fall"):
        assert abs(coarse.delay[edge] - fine.delay[edge]) < 0.2 * characterise.limit(fine.delay[edge])
        assert abs(coarse.transition[edge] - fine.transition[edge]) < 0.2 * characterise.limit(fine.transition[edge])


@pytest.mark.parametrize("slew, load", [(characterise.SLEW_MIN, characterise.LOAD_MIN), (1e-9, 200e-15)])
def test_the_short_tail_leaves_the_point_as_it_was(inverter, slew, load):
    """The run ends its window after the edge, and a run four times as long measures the same."""
    short = _measured(inverter, slew, load)
    whole = inverter.run_point(_inverter_arc(), slew, load, 4 * short.tail, short.step)
    assert not whole.repeated
    assert short.delay == whole.delay and short.transition == whole.transition


def test_a_failed_run_names_cell_arc_point_and_log(inverter, monkeypatch):
    monkeypatch.setattr(characterise, "PILOT_STEP", float("nan"))
    for run in (lambda: inverter.pilot(_inverter_arc(), 37e-12, 11e-15),
                lambda: inverter.run_point(_inverter_arc(), 37e-12, 11e-15, 1e-9, float("nan"))):
        with pytest.raises(CharacterisationError) as caught:
            run()
        text = str(caught.value)
        assert "sg13g2_inv_2" in text and "A->Y" in text
        assert "slew 37 ps" in text and "load 11 fF" in text
        assert str(inverter.log) in text


def test_pin_capacitance_against_an_rc_charge(inverter, nominal):
    """Charge over swing, against the time that a 20 kohm source takes to charge the pin to half the supply."""
    point = _measured(inverter, characterise.SLEW_MIN, characterise.LOAD_MIN)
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
    # pilots at both ends of two rows, and the middle point from the grid
    for record in (checked, plain):
        performance, leakage = record["performance"], len(record["leakage"])
        assert performance["pilot_runs"] == 8 and performance["window_repeats"] == 0
        assert performance["runs"] == leakage + 8 + 2 * performance["points"]
        assert performance["runs_per_point"] == pytest.approx((performance["runs"] - leakage) / performance["points"])
    assert checked["grid"]["rounds"] == 0 and checked["grid"]["worst_between_ratio"] < 0.5
    assert plain["grid"]["worst_between_ratio"] is None and plain["grid"]["between_points"] == 0
    for name in characterise.TABLES:
        assert plain["arcs"][0][name] == checked["arcs"][0][name]
    assert plain["capacitance"] == checked["capacitance"]


def test_points_run_twice_are_counted_in_the_record(inverter, nominal, tmp_path, monkeypatch):
    predicted = characterise.predicted
    monkeypatch.setattr(characterise, "predicted", lambda rows, load, charge=False: (
        0.5 * predicted(rows, load, charge)[0], predicted(rows, load, charge)[1]))
    record = json.loads(characterise.characterise("sg13g2_inv_2", nominal, tmp_path, [50e-12, 60e-12], [10e-15, 12e-15],
                                                  bench=inverter, between=False).read_text())
    performance = record["performance"]
    assert performance["window_repeats"] == 4 and performance["pilot_runs"] == 8
    assert performance["runs_per_point"] == pytest.approx((8 + 4 * 4) / 4)
