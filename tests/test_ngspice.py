import pytest

from efidel import ngspice


@pytest.fixture(scope="module")
def spice():
    return ngspice.instance()


def test_a_small_deck_runs(spice):
    spice.circuit(["* divider", "v1 a 0 1.2", "r1 a b 1k", "r2 b 0 3k", ".end"])
    spice.checked("op")
    assert spice.vector("b")[0] == pytest.approx(0.9)


def test_the_library_is_loaded_once_per_process(spice):
    assert ngspice.instance() is spice
    with pytest.raises(ngspice.SpiceError):
        ngspice.NgSpice()


def test_a_bad_deck_fails(spice):
    with pytest.raises(ngspice.SpiceError):
        spice.circuit(["* bad", "x1 a b nosuchcell", ".end"])


def test_an_error_line_fails_the_command(spice):
    spice.circuit(["* divider", "v1 a 0 1.2", "r1 a 0 1k", ".end"])
    with pytest.raises(ngspice.SpiceError):
        spice.checked("tran 1p 1n 0 nonsense")


def test_a_missing_vector_fails(spice):
    with pytest.raises(ngspice.SpiceError):
        spice.vector("no_such_vector")


def test_a_command_just_past_the_line_limit_fails(spice):
    spice.command("echo " + "x" * (ngspice.LONGEST_COMMAND - 5))
    with pytest.raises(ngspice.SpiceError):
        spice.command("echo " + "x" * (ngspice.LONGEST_COMMAND - 4))


def test_an_unknown_parameter_fails_alterparam(spice):
    spice.circuit(["* divider", ".param top=1.2", "v1 a 0 {top}", "r1 a 0 1k", ".end"])
    spice.checked("alterparam top=0.9")
    with pytest.raises(ngspice.SpiceError):
        spice.checked("alterparam Top=0.9")
    with pytest.raises(ngspice.SpiceError):
        spice.checked("alterparam nosuch=0.9")


def test_a_pwl_that_runs_backwards_fails(spice):
    with pytest.raises(ngspice.SpiceError):
        spice.circuit(["* backwards", "v1 a 0 pwl(0 0 2n 1 1n 0)", "r1 a 0 1k", ".end"])
        spice.checked("tran 10p 3n")


def test_an_alter_of_a_missing_device_fails(spice):
    spice.circuit(["* divider", "v1 a 0 pwl(0 0 1n 1)", "c1 a 0 1f", ".end"])
    spice.checked("alter c1 2f")
    with pytest.raises(ngspice.SpiceError):
        spice.checked("alter cnone 2f")
    with pytest.raises(ngspice.SpiceError):
        spice.checked("alter @vnone[pwl] = [ 0 1 1n 1 ]")


def test_a_circuit_is_selected_by_its_title(spice):
    spice.circuit(["* select first", "v1 a 0 1", "r1 a 0 1k", ".end"])
    spice.circuit(["* select second", "v1 a 0 2", "r1 a 0 1k", ".end"])
    spice.select("* select first")
    spice.checked("op")
    assert spice.vector("a")[0] == pytest.approx(1.0)
    spice.select("* select second")
    spice.checked("op")
    assert spice.vector("a")[0] == pytest.approx(2.0)
    with pytest.raises(ngspice.SpiceError):
        spice.select("* select nokit")
    spice.circuit(["* select third", "v1 a 0 3", "r1 a 0 1k", ".end"])
    with pytest.raises(ngspice.SpiceError, match="no longer the newest"):
        spice.select("* select first", newest=True)
    spice.select("* select third", newest=True)
