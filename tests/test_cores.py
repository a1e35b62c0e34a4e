# ============================================================================
# test_cores.py    core locks shared by simulator runs
# ============================================================================

import threading

import pytest

from sim import cores


def test_two_holders_get_two_cores(tmp_path):
    with cores.core(tmp_path, cores=2) as first, cores.core(tmp_path, cores=2) as second:
        assert {first, second} == {0, 1}


def test_third_run_waits_for_a_free_core(tmp_path):
    entered = threading.Event()
    order = []

    def third():
        with cores.core(tmp_path, cores=2, poll=0.01) as index:
            order.append(("third", index))
            entered.set()

    with cores.core(tmp_path, cores=2), cores.core(tmp_path, cores=2) as second:
        waiting = threading.Thread(target=third)
        waiting.start()
        assert not entered.wait(0.3)
        order.append(("freed", second))
    waiting.join(5)
    assert entered.is_set()
    assert order[0][0] == "freed" and order[1][0] == "third"


def test_core_is_freed_after_an_error(tmp_path):
    with pytest.raises(RuntimeError):
        with cores.core(tmp_path, cores=1):
            raise RuntimeError("run failed")
    with cores.core(tmp_path, cores=1) as index:
        assert index == 0


class Waited(Exception):
    pass


def test_a_hurried_process_looks_more_often(monkeypatch, tmp_path):
    monkeypatch.setattr(cores, "_poll", cores.POLL)
    waits = []

    def sleep(seconds):
        waits.append(seconds)
        raise Waited

    monkeypatch.setattr(cores.time, "sleep", sleep)
    with cores.core(tmp_path, cores=1):
        for _ in range(2):
            with pytest.raises(Waited):
                with cores.core(tmp_path, cores=1):
                    pass
            cores.hurry()
    assert waits == [cores.POLL, cores.HURRY]
