"""Running simulations: one folder a run, its CPU time, and runs side by side."""

import time

import pytest

import conversions

RC = """GILFI test deck: an RC step
v1 in 0 pulse(0 1 1n 1n 1n 1 2)
r1 in out 1k
c1 out 0 1p
.control
tran {step} {stop}
meas tran vout find v(out) at={stop}
echo finished
.endc
.end
"""


@pytest.fixture(autouse=True)
def fresh_runs():
    """Each test starts with no run stopped, as each bench does."""
    conversions.STOPPING.clear()
    yield
    conversions.STOPPING.clear()


def test_a_run_goes_in_its_own_folder_and_reports_its_cpu(tmp_path, capsys):
    log = conversions.run_ngspice(RC.format(step="1n", stop="5n"), tmp_path / "rc", "rc")
    assert (tmp_path / "rc/rc.sp").exists() and (tmp_path / "rc/rc.log").read_text() == log
    # 5 ns after a step at 1 ns into 1 ns: 1 - exp(-3.5), within the step's own timing
    value = float(log.split("vout")[1].split("=")[1].split()[0])
    assert value == pytest.approx(0.97, abs=0.02)
    assert "finished" in log
    assert "ngspice: rc took " in capsys.readouterr().out


def test_a_failed_run_ends_the_bench(tmp_path):
    with pytest.raises(SystemExit, match="ngspice failed"):
        conversions.run_ngspice(RC.format(step="1n", stop="5n").replace("v(out) at", "v(nowhere) at"), tmp_path, "bad")


def test_jobs_side_by_side_return_each_result_by_name():
    results = conversions.run_concurrently([("a", lambda x: x + 1, (1,)), ("b", lambda x, y: x * y, (2, 3))])
    assert results == {"a": 2, "b": 6}
    with pytest.raises(ValueError):
        conversions.run_concurrently([("a", abs, (1,)), ("a", abs, (2,))])


def test_one_worker_runs_the_jobs_in_their_order():
    order = []
    jobs = [(name, order.append, (name,)) for name in ("held", "part 1", "part 2", "comparator")]
    conversions.run_concurrently(jobs, workers=1)
    assert order == ["held", "part 1", "part 2", "comparator"]
    with pytest.raises(ValueError):
        conversions.run_concurrently(jobs, workers=0)


def fail_once_another_run_starts():
    """A job that fails as soon as an ngspice run is going beside it."""
    for _ in range(400):
        if conversions.RUNNING:
            raise SystemExit("planted failure")
        time.sleep(0.05)
    raise AssertionError("the other run never started")


def test_a_failing_job_stops_the_runs_beside_it(tmp_path):
    long_deck = RC.format(step="1p", stop="1m")

    with pytest.raises(SystemExit, match="planted failure"):
        conversions.run_concurrently([("long", conversions.run_ngspice, (long_deck, tmp_path, "long")),
                                      ("failing", fail_once_another_run_starts, ())])
    assert not conversions.RUNNING
    assert "finished" not in (tmp_path / "long.log").read_text()
    # and no run starts after it
    with pytest.raises(conversions.Stopped, match="not run"):
        conversions.run_ngspice(RC.format(step="1n", stop="5n"), tmp_path, "after")


def test_the_first_failure_ends_the_bench_not_the_runs_it_stopped(tmp_path):
    long_deck = RC.format(step="1p", stop="1m")

    # The failure comes from a job that runs jobs of its own
    inner = [("failing", fail_once_another_run_starts, ())]
    with pytest.raises(SystemExit, match="planted failure") as raised:
        conversions.run_concurrently([("long", conversions.run_ngspice, (long_deck, tmp_path, "long")),
                                      ("inner", conversions.run_concurrently, (inner,))])
    assert not isinstance(raised.value, conversions.Stopped)
    assert "finished" not in (tmp_path / "long.log").read_text()

