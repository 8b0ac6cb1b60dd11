"""The rule that a command bench starts a second ngspice process only on free cores."""

import threading
import time

import pytest

from benches import whole


@pytest.fixture(autouse=True)
def quick(monkeypatch, tmp_path):
    monkeypatch.setattr(whole, "POLL_SECONDS", 0.01)
    monkeypatch.setattr(whole, "LOCK", tmp_path / "lock")


class Work:
    """Jobs that record how many run at once; job 'fail' raises."""

    def __init__(self):
        self.now = self.most = 0
        self.order = []
        self.guard = threading.Lock()

    def __call__(self, job, started):
        with self.guard:
            self.now += 1
            self.most = max(self.most, self.now)
            self.order.append(job)
        started()
        time.sleep(0.05)
        with self.guard:
            self.now -= 1
        if job == "fail":
            raise whole.SimulationError("planted")
        return job * 10


def test_results_in_the_order_of_the_jobs():
    work = Work()
    assert whole.run_all(range(6), work, running=lambda: 0, cores=lambda: 8) == [0, 10, 20, 30, 40, 50]
    assert sorted(work.order) == list(range(6))


def test_one_at_a_time_when_the_cores_are_taken():
    work = Work()
    whole.run_all(range(5), work, running=lambda: 7, cores=lambda: 8)
    assert work.most == 1
    assert work.order == list(range(5))


def test_more_at_a_time_on_free_cores_after_the_first_job():
    work = Work()
    whole.run_all(range(9), work, running=lambda: 5, cores=lambda: 8)
    assert work.most == 1 + whole.EXTRA
    assert work.order[0] == 0


def test_extras_stop_at_the_free_cores():
    """A start that the count refuses once the command's own processes fill the cores."""
    work = Work()
    whole.run_all(range(9), work, running=lambda: 5 + work.now, cores=lambda: 8)
    assert work.most == 2


def test_no_second_process_before_one_has_ended():
    starts = []
    work = Work()

    def recorded(job, started):
        starts.append((job, time.monotonic()))
        return work(job, started)
    whole.run_all(range(2), recorded, running=lambda: 0, cores=lambda: 8)
    assert starts[1][1] - starts[0][1] >= 0.04


def test_an_error_is_raised_and_stops_the_rest():
    work = Work()
    with pytest.raises(whole.SimulationError):
        whole.run_all(["fail", 1, 2, 3, 4, 5, 6, 7], work, running=lambda: 8, cores=lambda: 8)
    assert len(work.order) < 8


def test_threshold_leaves_cores_for_the_pool():
    assert whole.may_add_process(6, 8)
    assert not whole.may_add_process(7, 8)
    assert not whole.may_add_process(1, 2)


def test_counts_ngspice_processes(tmp_path):
    for pid, name in ((1, "ngspice"), (2, "python3"), (30, "ngspice"), (4, "ngspice-x")):
        (tmp_path / str(pid)).mkdir()
        (tmp_path / str(pid) / "comm").write_text(name + "\n")
    (tmp_path / "self").mkdir()
    (tmp_path / "55").mkdir()           # a process that ended while /proc was read
    assert whole.ngspice_processes(tmp_path) == 2


def test_after_an_earlier_run_two_may_start_at_once():
    work = Work()
    whole.run_all(range(2), work, first_done=True, running=lambda: 0, cores=lambda: 8, extra=1)
    assert work.most == 2
