"""Repeating a run whose time step stalls"""

from pathlib import Path

import pytest

from sawvern.spice import STALL_ATTEMPTS, SimulationError, retrying, stalled

STALL = "doAnalyses: TRAN:  Timestep too small; time = 7.375e-09, timestep = 2.5e-24"


def attempts_until(successes_after, message=STALL, log=None):
    """A simulate that fails `successes_after` times, recording each (step, shift) it was given."""
    calls = []

    def simulate(step, shift):
        calls.append((step, shift))
        if len(calls) <= successes_after:
            raise SimulationError(message, log=log)
        return len(calls)

    return simulate, calls


def test_first_run_that_does_not_stall_is_kept():
    simulate, calls = attempts_until(0)
    assert retrying(simulate, 2.0, "case") == 1
    assert calls == [(2.0, 0.0)]


def test_shorter_step_then_moved_stimulus():
    simulate, calls = attempts_until(2)
    assert retrying(simulate, 0.002, "case") == 3
    assert calls == [(0.002, 0.0), (0.0019, 0.0), (0.002, 1e-4)]


def test_every_attempt_stalled_fails():
    simulate, calls = attempts_until(len(STALL_ATTEMPTS))
    with pytest.raises(SimulationError):
        retrying(simulate, 2.0, "case")
    assert len(calls) == len(STALL_ATTEMPTS)


def test_other_failure_is_not_repeated():
    simulate, calls = attempts_until(1, message="measure launched failed")
    with pytest.raises(SimulationError):
        retrying(simulate, 2.0, "case")
    assert calls == [(2.0, 0.0)]


def test_stall_found_in_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\n" + STALL + "\n")
    assert stalled(SimulationError("order: ngspice exited 1", log=log))
    log.write_text("Error: incomplete or empty netlist\n")
    assert not stalled(SimulationError("order: ngspice exited 1", log=log))
    assert not stalled(SimulationError("order: ngspice exited 1"))


def test_missing_log_fails():
    with pytest.raises(FileNotFoundError):
        stalled(SimulationError("order: ngspice exited 1", log=Path("/nonexistent/run.log")))
