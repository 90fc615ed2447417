import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "tests" / "cases" / "run_path.toml"
IVLNG = Path("/usr/local/lib/ngspice/ivlng.so")

VDD = 1.8
PRESET_CODE = 512
PRESET_BAND = 8
KI_SHIFT = 4

# DECK TIMING
# ref falls at 2.5 ns + k * 25 ns and rises at 15 ns + k * 25 ns. The first
# rising edge is still in reset, early is low for rising edges 1 to 8 and high
# from 9 on. Codes are read 2 ns before each rising edge.
CYCLES = 20
EARLY = [None] + [False] * 8 + [True] * 11
SAMPLE_TIMES = [(13 + 25 * k) * 1e-9 for k in range(CYCLES)]


def expected_codes(early, preset=PRESET_CODE, ki_shift=KI_SHIFT):
    """DAC words (eight a code) after each falling edge; early[k] is early at rising edge k (None in reset)."""
    step = 1 << (10 - ki_shift)
    level = preset << 10
    residue = 0
    words = []
    for k, value in enumerate(early):
        if k == 0:
            words.append(preset << 3)
        else:
            total = residue + ((level >> 1) & 63)
            words.append(min((level >> 7) + (total >> 6), 8191))
            residue = total & 63
        if value is not None:
            level = max(0, level - step) if value else min((1 << 20) - 1, level + step)
    return words


def read_codes(path, times, vdd=VDD):
    """Band and DAC word from the buffered outputs at each time; raises on a missing or mid-rail bit."""
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise ValueError(f"{path} does not hold a table")
    column = {name.lower(): index for index, name in enumerate(names)}
    bits = ([f"band{i}" for i in range(4)] + [f"therm{i}" for i in range(31)] + [f"bin{i}" for i in range(5)]
            + [f"fine{i}" for i in range(3)])
    missing = [bit for bit in bits if bit not in column]
    if missing:
        raise ValueError(f"missing outputs: {', '.join(missing)}")
    time = data[:, 0]
    results = []
    for when in times:
        if not time[0] <= when <= time[-1]:
            raise ValueError(f"{when:g} s is outside the run")
        row = data[np.searchsorted(time, when)]
        levels = {}
        for bit in bits:
            voltage = row[column[bit]]
            if 0.2 * vdd < voltage < 0.8 * vdd:
                raise ValueError(f"{bit} at {voltage:.3f} V at {when:g} s")
            levels[bit] = int(voltage >= 0.8 * vdd)
        band = sum(levels[f"band{i}"] << i for i in range(4))
        ones = sum(levels[f"therm{i}"] for i in range(31))
        binary = sum(levels[f"bin{i}"] << i for i in range(5))
        fine = sum(levels[f"fine{i}"] << i for i in range(3))
        results.append((band, 8 * (32 * ones + binary) + fine))
    return results


# MODEL AND PARSER

def test_model_steps_one_lsb_in_sixteen_cycles():
    words = expected_codes([None] + [False] * 16 + [False] * 3)
    assert words[17] == 513 * 8
    words = expected_codes([None] + [True] * 16 + [True] * 3)
    assert words[17] == 511 * 8


def test_model_direction_depends_on_early():
    raised = expected_codes([None] + [False] * 19)
    lowered = expected_codes([None] + [True] * 19)
    assert max(raised) == 513 * 8 + 1 and min(raised) == 512 * 8
    assert min(lowered) == 511 * 8 - 1 and max(lowered) == 512 * 8
    assert expected_codes(EARLY) != expected_codes([None] + [not e for e in EARLY[1:]])


def write_table(path, rows, names):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def bit_names():
    return ([f"band{i}" for i in range(3, -1, -1)] + [f"therm{i}" for i in range(30, -1, -1)]
            + [f"bin{i}" for i in range(4, -1, -1)] + [f"fine{i}" for i in range(2, -1, -1)])


def test_read_codes_known_answer(tmp_path):
    names = ["time"] + bit_names()
    code, fine, band = 613, 6, 5
    levels = [(band >> i) & 1 for i in range(3, -1, -1)]
    levels += [int(i < code // 32) for i in range(30, -1, -1)]
    levels += [(code >> i) & 1 for i in range(4, -1, -1)]
    levels += [(fine >> i) & 1 for i in range(2, -1, -1)]
    rows = [[0.0] + [VDD * b for b in levels], [1e-9] + [VDD * b for b in levels]]
    write_table(tmp_path / "ok.txt", rows, names)
    assert read_codes(tmp_path / "ok.txt", [0.5e-9]) == [(5, 8 * 613 + 6)]


def test_read_codes_rejects_mid_rail_and_missing(tmp_path):
    names = ["time"] + bit_names()
    rows = [[0.0] + [0.0] * 43, [1e-9] + [0.9] * 43]
    write_table(tmp_path / "mid.txt", rows, names)
    with pytest.raises(ValueError):
        read_codes(tmp_path / "mid.txt", [0.9e-9])
    write_table(tmp_path / "short.txt", [[0.0] + [0.0] * 42, [1e-9] + [0.0] * 42], names[:-1])
    with pytest.raises(ValueError):
        read_codes(tmp_path / "short.txt", [0.5e-9])
    with pytest.raises(ValueError):
        read_codes(tmp_path / "short.txt", [2e-9])


# NGSPICE AND ICARUS

@pytest.mark.slow
@pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("iverilog") is None
                    or not IVLNG.is_file(), reason="ngspice with ivlng or iverilog missing")
def test_cosim_smoke(tmp_path):
    # through the project's run path, so that ngspice starts under the kit's settings
    run = subprocess.run(["signoff", "sim", str(CONFIG), "cosim", "--corner", "tt", "--out", str(tmp_path), "-j", "1"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    results = read_codes(tmp_path / "spec" / "cosim" / "tt" / "smoke" / "cosim_smoke.txt", SAMPLE_TIMES)
    bands = [band for band, _ in results]
    codes = [code for _, code in results]
    assert bands == [PRESET_BAND] * CYCLES
    assert codes == expected_codes(EARLY)

    # early low raises the word, early high lowers it
    assert min(codes[:10]) == 8 * PRESET_CODE and max(codes[:10]) > 8 * PRESET_CODE
    assert min(codes[10:]) < 8 * PRESET_CODE
