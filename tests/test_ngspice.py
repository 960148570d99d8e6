import pytest

from damtrim.ngspice import Session, SimulationError

DIVIDER = ["* divider", ".param top=1", "v1 a 0 {top}", "r1 a b 1k", "r2 b 0 3k"]


def test_divider_and_alterparam_in_one_session():
    session = Session(DIVIDER)
    session.command("op")
    assert session.value("b") == pytest.approx(0.75, rel=1e-9)
    session.command("alterparam top=2")
    session.command("reset")
    session.command("op")
    assert session.value("b") == pytest.approx(1.5, rel=1e-9)


def test_errors_are_raised():
    session = Session(DIVIDER)
    session.command("op")
    with pytest.raises(SimulationError, match="no vector"):
        session.value("nowhere")
    with pytest.raises(SimulationError):
        session.command("no_such_command_here")
    with pytest.raises(SimulationError):
        session.command("alterparam nothere=1")


def test_a_garbled_netlist_is_refused():
    with pytest.raises(SimulationError):
        Session(["* broken", "v1 a 0 1", "r1 a b"])
