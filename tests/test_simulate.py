import pytest

from guitank import simulate


@pytest.mark.parametrize("line", ["tran simulation(s) aborted", "doAnalyses: TRAN:  Timestep too small; time = 1e-15",
                                  "Error: no such vector out"])
def test_simulator_failures_are_seen(line):
    assert simulate.FAILURE.search(f"Circuit: guitank\n{line}\nNote: done\n")


def test_a_clean_log_is_no_failure():
    assert not simulate.FAILURE.search("Circuit: guitank\nNo. of Data Rows : 5014\nbinary raw file \"run.raw\"\n")
