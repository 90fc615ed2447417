import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import common  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "run_path.toml"
BENCH = CASES / "fingers.py"
TRIMMED = ("SPICE_USERINIT_DIR",) + tuple(name for name in os.environ if name.startswith("SIGNOFF_"))


def signoff_sim(bench, out):
    run = subprocess.run(["signoff", "sim", str(CONFIG), bench, "--corner", "tt", "--out", str(out), "-j", "1"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return out / "spec" / bench / "tt"


@pytest.fixture(scope="module")
def fingers(tmp_path_factory):
    return signoff_sim("fingers", tmp_path_factory.mktemp("signoff"))


def bench_alone(folder, startup):
    """The fingers bench with signoff's corner but the given start-up folder, or none."""
    environment = {name: value for name, value in os.environ.items() if name not in TRIMMED}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
                    "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "",
                    "SIGNOFF_HEADER": str(startup["header"]), "SIGNOFF_NETLIST": str(startup["netlist"])}
    if startup.get("init") is not None:
        environment["SPICE_USERINIT_DIR"] = str(startup["init"])
    return subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# UNDER SIGNOFF
def test_fingers_carry_as_many_single_devices(fingers):
    found = common.values((fingers / "command.log").read_text(), ["wide_ma", "unit_ma", "ratio"])
    assert (fingers / "op" / "fingers.log").is_file()
    assert found["unit_ma"] > 0.01
    assert found["ratio"] == pytest.approx(25, rel=0.01)
    assert found["wide_ma"] / found["unit_ma"] == pytest.approx(25, rel=0.01)


# WITHOUT THE KIT'S START-UP SETTINGS
@pytest.mark.parametrize("init", ["unset", "empty", "partial"])
def test_bench_refuses_to_start_without_settings(fingers, tmp_path, init):
    folder = tmp_path / "init"
    folder.mkdir()
    if init == "partial":
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    startup = {"header": fingers / "header.spice", "netlist": fingers / "cells.spice",
               "init": None if init == "unset" else folder}
    run = bench_alone(tmp_path / "run", startup)
    assert run.returncode == 1
    expected = {"unset": "SPICE_USERINIT_DIR is not set", "empty": "holds no readable .spiceinit",
                "partial": "lacks the kit's start-up settings set ngbehavior=hsa"}[init]
    assert expected in run.stderr
    assert not (tmp_path / "run" / "op" / "fingers.log").exists()


def test_run_ngspice_raises_without_settings(monkeypatch, tmp_path):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(common.BenchError, match="SPICE_USERINIT_DIR is not set"):
        common.run_ngspice("* nothing\n.end\n", tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_settings_are_read_from_the_kit(monkeypatch, tmp_path):
    kit = tmp_path / "spinit"
    kit.write_text("* a kit\nset ngbehavior=hsa\n  set   ng_nomodcheck\nset extra_setting=1\n")
    monkeypatch.setattr(common, "KIT_SPINIT", kit)
    assert common.kit_settings() == ["set ngbehavior=hsa", "set ng_nomodcheck", "set extra_setting=1"]
    init = tmp_path / "init"
    init.mkdir()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    with pytest.raises(common.BenchError, match="set extra_setting=1"):
        common.check_startup()
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset extra_setting=1\n")
    common.check_startup()
    kit.write_text("* no settings\n")
    with pytest.raises(common.BenchError, match="holds no set line"):
        common.check_startup()


# OUTSIDE SIGNOFF
def test_bench_outside_signoff_says_how_to_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(common.BenchError, match="signoff sim signoff/rentrack.toml ring --corner tt"):
        common.Corner("ring")


def test_removed_options_name_signoff(capsys):
    parser = common.bench_parser("fvc")
    with pytest.raises(SystemExit):
        parser.parse_args(["--temp", "125"])
    assert "--at temp=125" in capsys.readouterr().err


class _Ran:
    returncode = 0
    stdout = "done\n"
    stderr = ""


@pytest.mark.parametrize("niceness, expected", [(10, ["nice", "-n", "10", "ngspice", "-b", "run.sp"]),
                                                (0, ["ngspice", "-b", "run.sp"])])
def test_run_ngspice_starts_at_the_bench_priority(monkeypatch, tmp_path, niceness, expected):
    seen = []
    monkeypatch.setattr(common, "check_startup", lambda: None)
    monkeypatch.setattr(common, "NICENESS", niceness)
    monkeypatch.setattr(subprocess, "run", lambda command, **kwargs: seen.append(command) or _Ran())
    assert common.run_ngspice("* deck\n.end\n", tmp_path / "run") == "done\n"
    assert seen == [expected]
