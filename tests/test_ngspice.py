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


def test_a_repeated_deck_takes_the_stored_output(tmp_path, monkeypatch):
    monkeypatch.setenv("HARCC6_CACHE", str(tmp_path / "store"))
    first = ngspice.run_decks({"rc": RC_DECK}, tmp_path / "a", jobs=1)["rc"]
    (first / "out.txt").write_text("changed after the run\n")
    real_run = ngspice._run_once

    def no_second_run(text, folder, name):
        raise AssertionError("the stored output was not used")

    monkeypatch.setattr(ngspice, "_run_once", no_second_run)
    second = ngspice.run_decks({"rc": RC_DECK}, tmp_path / "b", jobs=1)["rc"]
    table = ngspice.read_table(second / "out.txt")
    assert table[-1, 1] == pytest.approx(1.0 - np.exp(-9.0), abs=0.02)
    assert "out.txt" in {item.name for item in second.iterdir()}
    # a changed value or a changed included file is a new run
    monkeypatch.setattr(ngspice, "_run_once", real_run)
    other = ngspice.run_decks({"rc": RC_DECK.replace("c1 out 0 1p", "c1 out 0 2p")}, tmp_path / "c", jobs=1)["rc"]
    assert ngspice.read_table(other / "out.txt")[-1, 1] == pytest.approx(1.0 - np.exp(-4.5), abs=0.02)
    included = tmp_path / "part.sp"
    included.write_text("c1 out 0 1p\n")
    deck = RC_DECK.replace("c1 out 0 1p", f".include {included}")
    assert ngspice.deck_key(deck, first) != ngspice.deck_key(deck.replace("1k", "2k"), first)
    key = ngspice.deck_key(deck, first)
    included.write_text("c1 out 0 2p\n")
    assert ngspice.deck_key(deck, first) != key


def test_a_failed_deck_is_stored_as_failed(tmp_path, monkeypatch):
    monkeypatch.setenv("HARCC6_CACHE", str(tmp_path / "store"))
    broken = RC_DECK.replace("r1 in out 1k", "r1 in out")
    for folder in ("a", "b"):
        with pytest.raises(RuntimeError):
            ngspice.run_decks({"broken": broken}, tmp_path / folder, jobs=1)


def test_the_store_can_be_turned_off(tmp_path, monkeypatch):
    monkeypatch.setenv("HARCC6_CACHE", "off")
    assert ngspice.cache_folder() is None
    folders = ngspice.run_decks({"rc": RC_DECK}, tmp_path, jobs=1)
    assert (folders["rc"] / "out.txt").is_file()


def test_the_key_covers_the_cells_that_the_deck_reaches(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    cells = tmp_path / "cells.spice"
    used = ".subckt inner a b\nr1 a b 1k\n.ends\n.subckt outer a b\nxi a b inner\n.ends\n"
    unused = ".subckt spare a b\nr1 a b 2k\n.ends\n"
    cells.write_text("* cells of one bench\n" + used + unused)
    deck = f"t\n.include {cells}\nx1 in 0 outer\nv1 in 0 1\n.end\n"
    key = ngspice.deck_key(deck, tmp_path)
    cells.write_text("* cells of another bench\n" + used)
    assert ngspice.deck_key(deck, tmp_path) == key
    cells.write_text(used.replace("r1 a b 1k", "r1 a b 1.1k") + unused)
    assert ngspice.deck_key(deck, tmp_path) != key
    cells.write_text(used + unused + "\n.param extra=1\n")
    assert ngspice.deck_key(deck, tmp_path) != key
    cells.write_text(used.replace("xi a b inner", "xi a b\n+ inner") + unused)
    assert ngspice.deck_key(deck, tmp_path) == key


def test_a_run_ended_by_a_signal_is_not_stored(tmp_path, monkeypatch):
    monkeypatch.setenv("HARCC6_CACHE", str(tmp_path / "store"))
    real_run = ngspice._run_once
    monkeypatch.setattr(ngspice, "_run_once", lambda text, folder, name: (-9, ["killed"], False))
    with pytest.raises(RuntimeError):
        ngspice.run_decks({"rc": RC_DECK}, tmp_path / "a", jobs=1)
    monkeypatch.setattr(ngspice, "_run_once", real_run)
    folders = ngspice.run_decks({"rc": RC_DECK}, tmp_path / "b", jobs=1)
    assert ngspice.read_table(folders["rc"] / "out.txt")[-1, 1] == pytest.approx(1.0 - np.exp(-9.0), abs=0.02)


def test_the_key_finds_the_subcircuit_before_params_and_spaced_values(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    cells = tmp_path / "cells.spice"
    used = ".subckt outer a b w=1\nr1 a b {w}\n.ends\n"
    for call in ("x1 in 0 outer params: w=2", "x1 in 0 outer w = 2"):
        deck = f"t\n.include {cells}\n{call}\nv1 in 0 1\n.end\n"
        cells.write_text(used)
        key = ngspice.deck_key(deck, tmp_path)
        cells.write_text(used.replace("r1 a b {w}", "r1 a b {2*w}"))
        assert ngspice.deck_key(deck, tmp_path) != key, call
