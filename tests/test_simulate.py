"""The core slots that the benches' ngspice processes share."""

import threading
import time

from radix_sar.simulate import core_slot


def test_a_second_deck_waits_for_the_only_core(tmp_path):
    events = []
    held = threading.Event()

    def first():
        with core_slot(tmp_path, count=1):
            events.append("first in")
            held.set()
            time.sleep(0.5)
            events.append("first out")

    def second():
        held.wait()
        with core_slot(tmp_path, count=1):
            events.append("second in")

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert events == ["first in", "first out", "second in"]


def test_two_cores_take_two_decks_at_once(tmp_path):
    with core_slot(tmp_path, count=2) as one:
        with core_slot(tmp_path, count=2) as other:
            assert {one, other} == {0, 1}
    # both are free again
    with core_slot(tmp_path, count=2) as again:
        assert again == 0
