"""Memory admission of ngspice runs: the count of kit devices, the estimate and the ledger."""
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import common  # noqa: E402
import memory  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "memory"


def test_count_flattens_subcircuits_and_keeps_the_first_definition():
    text = (CASES / "deck.sp").read_text()
    assert memory.kit_devices(text, CASES) == 18


def test_count_takes_the_first_definition_in_either_order():
    text = (CASES / "deck.sp").read_text()
    # the ten-device definition first: cell counts 10, a pair 21, the deck 2 * 21 + 10 + 1
    moved = text.replace(".include cell.spice\n", "").replace("\n.end\n", "\n.include cell.spice\n.end\n")
    assert memory.kit_devices(moved, CASES) == 53


def test_kit_model_files_are_not_read(monkeypatch, tmp_path):
    kit = tmp_path / "pdk" / "sky130A" / "libs.tech" / "models.spice"
    kit.parent.mkdir(parents=True)
    kit.write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b\nXa d g s b missing_model\n.ends\n")
    monkeypatch.setattr(memory, "PDK_ROOT", tmp_path / "pdk")
    deck = f".include {kit}\nX1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.end\n"
    assert memory.kit_devices(deck, tmp_path) == 1


def test_missing_include_and_undefined_subcircuit_fail(tmp_path):
    with pytest.raises(common.BenchError, match="can't be read"):
        memory.kit_devices(".include nowhere.spice\n.end\n", tmp_path)
    with pytest.raises(common.BenchError, match="neither it nor its includes define"):
        memory.kit_devices("X1 a b unknown_cell\n.end\n", tmp_path)
    with pytest.raises(common.BenchError, match="no .ends"):
        memory.kit_devices(".subckt open a\nX1 a a sky130_fd_pr__nfet_01v8\n.end\n", tmp_path)


def test_estimate_follows_the_fitted_decks():
    # the whole top level (2341 devices) took 1352 MB and a ring deck (363) 229 MB once parsed
    assert 1352 <= memory.estimate_mb(2341) <= 1.25 * 1352
    assert 229 <= memory.estimate_mb(363) <= 1.25 * 229
    with pytest.raises(common.BenchError):
        memory.estimate_mb(-1)


def test_machine_memory_and_garbled_input():
    assert memory.machine_mb("MemTotal:       24101316 kB\nMemFree: 1 kB\n") == pytest.approx(23536.4, abs=0.1)
    with pytest.raises(common.BenchError, match="MemTotal"):
        memory.machine_mb("MemFree: 1 kB\n")
    with pytest.raises(common.BenchError, match="not 'rank seq pid"):
        memory.parse_ledger("0 1 2 run 10.0\n10 2 3 going 5\n")
    with pytest.raises(common.BenchError, match="not 'rank seq pid"):
        memory.parse_ledger("1 2 run 10.0\n")
    assert memory.parse_ledger("0 1 2 run 10.0\n10 2 3 wait 5\n") == [(0, 1, 2, "run", 10.0), (10, 2, 3, "wait", 5.0)]


@pytest.mark.parametrize("running, mine, expected", [(600, 300, True), (600, 500, False), (None, 5000, True)])
def test_a_run_starts_when_it_fits_or_runs_alone(running, mine, expected):
    entries = ([] if running is None else [(0, 1, 10, "run", running)]) + [(0, 2, 11, "wait", mine)]
    assert memory.may_start(entries, 2, 1000) is expected


def test_runs_start_in_the_order_they_asked():
    entries = [(0, 1, 10, "run", 600), (0, 2, 11, "wait", 900), (0, 3, 12, "wait", 10)]
    assert memory.may_start(entries, 2, 1000) is False
    # the small run would fit, but not beside the room the earlier one waits for
    assert memory.may_start(entries, 3, 1000) is False
    assert memory.may_start(entries, 3, 1510) is True
    assert memory.may_start(entries, 2, 1510) is True
    # the same two the other way round: the small one fits and the large one waits
    entries = [(0, 1, 10, "run", 600), (0, 2, 11, "wait", 10), (0, 3, 12, "wait", 900)]
    assert memory.may_start(entries, 2, 1000) is True
    assert memory.may_start(entries, 3, 1000) is False
    # nothing running: the first to ask starts whatever its size, the next waits behind it
    entries = [(0, 2, 11, "wait", 5000), (0, 3, 12, "wait", 10)]
    assert memory.may_start(entries, 2, 1000) is True
    assert memory.may_start(entries, 3, 1000) is False


def test_a_lower_rank_queues_first():
    # the later run of the long chains goes before an earlier one of rank 10, in either order
    entries = [(0, 1, 10, "run", 600), (10, 2, 11, "wait", 300), (0, 3, 12, "wait", 350)]
    assert memory.may_start(entries, 3, 1000) is True
    assert memory.may_start(entries, 2, 1000) is False
    entries = [(0, 1, 10, "run", 600), (0, 2, 11, "wait", 350), (10, 3, 12, "wait", 300)]
    assert memory.may_start(entries, 2, 1000) is True
    assert memory.may_start(entries, 3, 1000) is False


def test_admission_waits_for_the_run_before_it(tmp_path):
    ledger = tmp_path / "ledger"
    order, first_in = [], threading.Event()
    release = threading.Event()

    def first():
        with memory.admitted(700, path=ledger, budget=1000, poll=0.01):
            order.append("first in")
            first_in.set()
            release.wait()
            order.append("first out")

    def second():
        first_in.wait()
        with memory.admitted(400, path=ledger, budget=1000, poll=0.01):
            order.append("second in")

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for thread in threads:
        thread.start()
    first_in.wait()
    # the second asks while the first runs
    for _ in range(500):
        if " wait " in ledger.read_text():
            break
        time.sleep(0.01)
    assert " wait " in ledger.read_text()
    release.set()
    for thread in threads:
        thread.join()
    assert order == ["first in", "first out", "second in"]
    assert ledger.read_text() == ""


def test_an_ended_process_holds_no_memory(tmp_path):
    ended = subprocess.Popen(["true"])
    ended.wait()
    ledger = tmp_path / "ledger"
    ledger.write_text(f"0 1 {ended.pid} run 100000.0\n")
    with memory.admitted(10, path=ledger, budget=1000, poll=0.01):
        assert memory.parse_ledger(ledger.read_text()) == [(0, 1, os.getpid(), "run", 10.0)]


class _Ran:
    returncode = 0
    stdout = "done\n"
    stderr = ""


def test_a_deck_not_counted_runs_alone(monkeypatch, tmp_path, capsys):
    ledger = tmp_path / "ledger"
    seen = []
    monkeypatch.setattr(memory, "LEDGER", ledger)
    monkeypatch.setattr(common, "check_startup", lambda: None)
    monkeypatch.setattr(subprocess, "run", lambda command, **kwargs: seen.append(ledger.read_text()) or _Ran())
    assert common.run_ngspice("X1 a b unknown_cell\n.end\n", tmp_path / "run") == "done\n"
    assert seen == [f"{common.QUEUE_RANK} 1 {os.getpid()} run inf\n"]
    assert "memory not estimated" in capsys.readouterr().out
    common.run_ngspice("X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.end\n", tmp_path / "run")
    assert seen[1] == f"{common.QUEUE_RANK} 1 {os.getpid()} run {memory.estimate_mb(1):.1f}\n"
