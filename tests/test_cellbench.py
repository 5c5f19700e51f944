import pytest

from efidel import arcs, characterise, corners, measure, pulses

VDD = 1.2
# past the fit's window for sg13g2_inv_2 here, four delays and five transitions (4 * 34 ps + 5 * 33 ps = 0.3 ns)
TAIL = 0.5e-9


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return pulses.CellBench("sg13g2_inv_2", corners.nominal(), tmp_path_factory.mktemp("cell"))


def _arc():
    return arcs.Arc("sg13g2_inv_2", "A", "Y", (), "negative_unate")


def _pulse(bench):
    return bench.run(_arc(), "high", [200e-12], 18.6e-12, 13e-15, 2e-12, "test", TAIL)[0]


def test_both_stages_share_one_loaded_deck(bench):
    loaded = len(bench.spice.command("setcirc"))
    point = bench.run_point(_arc(), 50e-12, 10e-15, TAIL, 2e-12)
    pulse = _pulse(bench)
    again = bench.run_point(_arc(), 50e-12, 10e-15, TAIL, 2e-12)
    repeated = _pulse(bench)
    assert again.delay == point.delay and again.transition == point.transition
    assert repeated.width_out == pulse.width_out and repeated.first_delay == pulse.first_delay
    assert len(bench.spice.command("setcirc")) == loaded


def test_the_nldm_runs_see_the_ideal_ramp_and_the_pulses_the_driver(bench):
    # the same 50 ps ramp of the driver's input comes out slower from the driver into the pin
    bench.run_point(_arc(), 50e-12, 10e-15, TAIL, 2e-12)
    # the last run of a point is its falling input edge
    time, pin = bench.spice.vector("time"), bench.spice.vector("a")
    start = characterise.FIRST_EDGE
    ideal = measure.slew(time, pin, VDD, "fall", start - 1e-12, start + 1e-9)
    assert ideal == pytest.approx(50e-12, rel=0.01)

    bench.run(_arc(), "high", [300e-12], 50e-12, 10e-15, 2e-12, "test", TAIL)
    time, pin, _, _ = bench.last
    driven = measure.slew(time, pin, VDD, "rise", 0.0, start + 300e-12)
    assert driven < 0.8 * ideal


def test_leakage_against_a_deck_without_drivers(bench):
    # loads a second circuit into the process's libngspice, so this test comes last
    states = {state["when"]: state["power"] for state in bench.leakage()}
    lines = [line for line in bench.deck() if not line.lower().startswith(("xdrive ", "r_drive_", "vdd_drive"))]
    spice = bench.spice
    spice.circuit(lines)
    try:
        for when, level in (("!A", 0.0), ("A", VDD)):
            spice.checked(f"alter @v_a[pwl] = [ 0 {level} 1 {level} ]")
            spice.checked("op")
            power = -VDD * float(spice.vector("vdd#branch")[0]) - level * float(spice.vector("v_a#branch")[0])
            assert states[when] == pytest.approx(power, rel=1e-3)
    finally:
        spice.lines.clear()


def test_side_inputs_sit_at_their_levels_behind_the_driver(tmp_path):
    # a bench of its own, loaded after the others
    nand = pulses.CellBench("sg13g2_nand3_1", corners.nominal(), tmp_path)
    sensitised = arcs.Arc("sg13g2_nand3_1", "B", "Y", (("A", 1), ("C", 1)), "negative_unate")
    blocked = arcs.Arc("sg13g2_nand3_1", "B", "Y", (("A", 0), ("C", 1)), "negative_unate")
    assert nand.run(sensitised, "high", [300e-12], 18.6e-12, 5e-15, 2e-12, "test", TAIL)[0].propagated
    assert not nand.run(blocked, "high", [300e-12], 18.6e-12, 5e-15, 2e-12, "test", TAIL)[0].propagated
    assert nand.spice.vector("a") == pytest.approx(0.0, abs=1e-3)
    assert nand.spice.vector("c") == pytest.approx(VDD, abs=1e-3)
