import numpy as np
import pytest

from sim import ngspice

RC_DECK = """rc step
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 10n
wrdata out.txt v(out)
.endc
.end
"""


def test_run_decks_and_read_table(tmp_path):
    folders = ngspice.run_decks({"rc": RC_DECK}, tmp_path, jobs=1)
    table = ngspice.read_table(folders["rc"] / "out.txt")
    assert table.shape[1] == 2
    assert table[-1, 1] == pytest.approx(1.0 - np.exp(-9.0), abs=0.02)


def test_retry_option_follows_the_deck_own_options():
    deck = "title\n.option rshunt=1e12\n.subckt a x\nr1 x 0 1k\n.ends\nxa n a\n.control\nop\n.endc\n.end\n"
    lines = ngspice.with_option(deck, ".option rshunt=1e9").split("\n")
    assert lines[0] == "title"
    assert lines.index(".option rshunt=1e9") == lines.index(".control") - 1
    assert lines.index(".option rshunt=1e9") > lines.index(".ends")
    plain = ngspice.with_option("title\nr1 a 0 1k\n.op\n.end\n", ".option gmin=1e-11").split("\n")
    assert plain[-3:] == [".option gmin=1e-11", ".end", ""]
    with pytest.raises(RuntimeError):
        ngspice.with_option("title\nr1 a 0 1k\n", ".option gmin=1e-11")


def test_a_failing_deck_raises(tmp_path):
    broken = RC_DECK.replace("r1 in out 1k", "r1 in out")
    with pytest.raises(RuntimeError):
        ngspice.run_decks({"broken": broken}, tmp_path, jobs=1)


def test_read_table_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(RuntimeError):
        ngspice.read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2\n3 x\n")
    with pytest.raises(RuntimeError):
        ngspice.read_table(garbled)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("1 2\n3\n")
    with pytest.raises(RuntimeError):
        ngspice.read_table(ragged)


def test_corner_files_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RuntimeError):
        ngspice.corner_header()


def test_core_slots_bound_the_runs_at_once(tmp_path, monkeypatch):
    import threading
    import time

    monkeypatch.setenv("HARCC6_SLOTS", str(tmp_path))
    monkeypatch.setattr(ngspice, "cores", lambda: 2)
    lock = threading.Lock()
    state = {"now": 0, "most": 0}

    def hold():
        with ngspice.core_slot():
            with lock:
                state["now"] += 1
                state["most"] = max(state["most"], state["now"])
            time.sleep(0.3)
            with lock:
                state["now"] -= 1

    threads = [threading.Thread(target=hold) for _ in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert state["most"] == 2
    assert state["now"] == 0
