import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import loop  # noqa: E402
from model.params import LEVEL_MAX, nominal  # noqa: E402

INTEGRAL = ROOT / "rtl" / "rentrack_integral.sv"
BENCH = ROOT / "tests" / "rtl" / "tb_rentrack_modulator.sv"
CYCLES = 4096

# Fractions that walk the residue through many states, a level 1/1024 below the major carry
# at 512 and 32, and the top, where the carry meets the word's saturation.
LEVELS = [
    (300 << 10) + 307,
    (700 << 10) + 3,
    (511 << 10) + 1023,
    (31 << 10) + 1022,
    (1023 << 10) + 850,
    LEVEL_MAX,
]


def held_run(level, cycles, fine_bits=3):
    """Words of the event model with the accumulator held; word[k] is in force after k falling edges."""
    params = nominal(integral=False, fine_bits=fine_bits)
    return loop.simulate(params, cycles + 1, state=loop.State(level=level)).word[1:]


def rtl_words(folder, level, cycles):
    image = folder / "modulator.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_rentrack_modulator", "-o", str(image),
                    str(INTEGRAL), str(BENCH)], check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(image), f"+level={level}", f"+cycles={cycles}"],
                         check=True, capture_output=True, text=True).stdout
    rows = [line.split() for line in out.splitlines() if line.startswith("word ")]
    if len(rows) != cycles or any(len(row) != 3 for row in rows):
        raise ValueError(f"expected {cycles} word lines from the RTL, got {len(rows)}")
    words = np.array([int(row[1]) for row in rows])
    codes = np.array([int(row[2]) for row in rows])
    return words, codes


# KNOWN ANSWERS

def test_half_residue_alternates_one_fine_step():
    words = loop.modulator_words((512 << 10) + 64, 6)
    assert words.tolist() == [4096, 4097, 4096, 4097, 4096, 4097]


def test_fine_bits_take_the_level_below_the_code():
    assert loop.modulator_words((700 << 10) + 5 * 128, 3).tolist() == [5605] * 3
    assert loop.modulator_words((700 << 10) + 5 * 128, 3, fine_bits=0).tolist() == [700, 701, 700]


def test_ten_bit_word_dithers_whole_codes():
    assert loop.modulator_words((512 << 10) + 512, 4, fine_bits=0).tolist() == [512, 513, 512, 513]
    # 1/64 LSB carries once in 64 cycles in the ten-bit word, and 1/8 of the time in the 13-bit one
    assert np.sum(loop.modulator_words((512 << 10) + 16, 64, fine_bits=0) - 512) == 1
    assert np.sum(loop.modulator_words((512 << 10) + 16, 64) - 4096) == 8


def test_average_is_the_level_to_the_residue():
    for level in LEVELS[:4]:
        words = loop.modulator_words(level, 64, residue=17)
        assert np.sum(words) == 64 * (level >> 7) + ((level >> 1) & 63)


def test_top_saturates():
    words = loop.modulator_words(LEVEL_MAX, 200)
    assert np.all(words == 8191)
    assert np.all(loop.modulator_words(LEVEL_MAX, 200, fine_bits=0) == 1023)


@pytest.mark.parametrize("level, residue, fine_bits", [
    (-1, 0, 3), (LEVEL_MAX + 1, 0, 3), (512 << 10, 64, 3), (512 << 10, 0, 2), (512.5, 0, 3)])
def test_bad_modulator_input_raises(level, residue, fine_bits):
    with pytest.raises(ValueError):
        loop.modulator_words(level, 10, residue=residue, fine_bits=fine_bits)


@pytest.mark.parametrize("fine_bits", [3, 0])
def test_event_loop_runs_the_same_modulator(fine_bits):
    for level in LEVELS:
        expected = loop.modulator_words(level, 500, fine_bits=fine_bits)
        assert np.array_equal(held_run(level, 500, fine_bits), expected)


def test_word_current_steps_in_eighths_of_the_local_lsb():
    ring = nominal().ring
    table = ring.word_current()
    assert table.shape == (8192,)
    lsb = ring.dac_current[701] - ring.dac_current[700]
    assert table[8 * 700 + 4] - table[8 * 700] == pytest.approx(lsb / 2, rel=1e-12)
    assert table[8 * 700 + 1] - table[8 * 700] == pytest.approx(lsb / 8, rel=1e-12)
    assert table[8191] - table[8 * 1023] == pytest.approx(7 / 8 * (ring.dac_current[1023] - ring.dac_current[1022]))
    assert np.array_equal(ring.word_current(0), ring.dac_current)


# AGAINST THE RTL

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")
@pytest.mark.parametrize("level", LEVELS)
def test_model_words_equal_the_rtl(tmp_path, level):
    words, codes = rtl_words(tmp_path, level, CYCLES)
    assert np.array_equal(codes, words >> 3)
    assert np.array_equal(loop.modulator_words(level, CYCLES), words)
    assert np.array_equal(held_run(level, CYCLES), words)
    # the comparison is not trivial: the word moves, and the carries average to the level
    assert np.ptp(words) >= 1 or level == LEVEL_MAX
    assert abs(np.mean(words) - min(level / 128, 8191)) < 1 / 64 + 0.01


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")
def test_rtl_comparison_catches_a_wrong_residue(tmp_path):
    source = INTEGRAL.read_text()
    old = "level[WORD_SHIFT-1 -: MODULATOR_BITS]"
    assert source.count(old) == 1
    broken = tmp_path / "rentrack_integral.sv"
    broken.write_text(source.replace(old, "level[WORD_SHIFT-2 -: MODULATOR_BITS]"))
    image = tmp_path / "modulator.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_rentrack_modulator", "-o", str(image), str(broken), str(BENCH)],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(image), f"+level={LEVELS[0]}", "+cycles=256"],
                         check=True, capture_output=True, text=True).stdout
    words = np.array([int(line.split()[1]) for line in out.splitlines() if line.startswith("word ")])
    assert words.size == 256
    assert not np.array_equal(loop.modulator_words(LEVELS[0], 256), words)


def test_rtl_words_refuse_a_short_log(tmp_path, monkeypatch):
    class Short:
        stdout = "word 4096 512\n"

    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: Short())
    with pytest.raises(ValueError):
        rtl_words(tmp_path, LEVELS[0], 2)
