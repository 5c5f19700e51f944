import pytest

from efidel import ngspice
from efidel import testbench


class FakeSpice:
    """Answers tran commands from a list of outcomes: None passes, a message fails."""

    def __init__(self, outcomes):
        self.outcomes, self.commands = list(outcomes), []

    def checked(self, text):
        self.commands.append(text)
        if text.startswith("tran"):
            outcome = self.outcomes.pop(0)
            if outcome:
                raise ngspice.SpiceError(f"ngspice: {text}: {outcome}")
        return []


def bench(outcomes):
    found = object.__new__(testbench.Testbench)
    found.spice, found.repeats = FakeSpice(outcomes), 0
    return found


def test_a_transient_that_runs_at_its_step():
    one = bench([None])
    assert one.transient(2e-9, 1e-12) == 1e-12 and one.repeats == 0
    assert one.spice.commands == ["option trtol=0.15", "destroy all", "tran 1p 2.000000e-09 0 1e-12"]


def test_a_run_sets_its_own_truncation_tolerance_ahead_of_the_transient():
    one = bench([None, None])
    one.transient(2e-9, 1e-12, 0.02)
    one.transient(2e-9, 1e-12)
    assert one.spice.commands == ["option trtol=0.02", "destroy all", "tran 1p 2.000000e-09 0 1e-12",
                                  "option trtol=0.15", "destroy all", "tran 1p 2.000000e-09 0 1e-12"]


def test_a_time_step_too_small_is_run_once_more_at_half_the_step():
    one = bench(["doAnalyses: TRAN:  Timestep too small; time = 1.58173e-08", None])
    assert one.transient(2e-9, 2.52e-12) == 1.26e-12 and one.repeats == 1
    assert one.spice.commands[-1] == "tran 1p 2.000000e-09 0 1.26e-12"
    # the repeat keeps the tolerance already set
    assert [command for command in one.spice.commands if command.startswith("option")] == ["option trtol=0.15"]


def test_a_second_failure_or_another_error_fails():
    with pytest.raises(ngspice.SpiceError, match="Timestep too small"):
        bench(["Timestep too small", "Timestep too small"]).transient(2e-9, 1e-12)
    other = bench(["singular matrix"])
    with pytest.raises(ngspice.SpiceError, match="singular matrix"):
        other.transient(2e-9, 1e-12)
    assert other.repeats == 0
