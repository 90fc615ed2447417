import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import common  # noqa: E402


def test_line_sums_user_and_system():
    line = common.cpu_line("ring", (120.25, 3.5))
    assert "123.8 s" in line and "user 120.2 s" in line and "system 3.5 s" in line
    assert line.startswith("ring bench cpu time:")


@pytest.mark.parametrize("seconds", [(float("nan"), 1.0), (1.0, -2.0), (float("inf"), 0.0)])
def test_line_refuses_what_is_no_time(seconds):
    with pytest.raises(common.BenchError):
        common.cpu_line("ring", seconds)


def test_children_count_once_waited_for():
    before = sum(common.cpu_seconds())
    subprocess.run([sys.executable, "-c", "sum(range(20000000))"], check=True)
    assert sum(common.cpu_seconds()) - before > 0.05


def test_bench_prints_its_time_when_it_fails(tmp_path):
    script = ("import sys; sys.path.insert(0, %r); import common; common.report_cpu_time('demo'); "
              "raise SystemExit(1)" % str(ROOT / "benches"))
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout.strip().startswith("demo bench cpu time:")


def test_ci_time_lines_run_under_set_e(tmp_path):
    """The closing lines of .ci/run, from `times` on, run as CI runs them (set -euo pipefail) and
    print both times; a read that fails at an unterminated line would end the run with exit 1."""
    script = ROOT / ".ci" / "run"
    lines = script.read_text().splitlines()
    tail = lines[next(i for i, line in enumerate(lines) if line.startswith("times ")):]
    body = "set -euo pipefail\nstart=$(date +%s)\nverdict=0\nmkdir -p build\nsleep 0.05\n" + "\n".join(tail) + "\n"
    done = subprocess.run(["bash", "-c", body], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "ci wall time:" in done.stdout and "ci cpu time:" in done.stdout
    broken = body.replace('\\n", $1', '", $1')
    assert subprocess.run(["bash", "-c", broken], cwd=tmp_path, capture_output=True).returncode != 0
