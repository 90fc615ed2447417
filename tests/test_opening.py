import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import opening  # noqa: E402
from common import BenchError  # noqa: E402

VDD = 1.8


def test_dac_word_rounds_to_an_eighth_and_carries():
    assert opening.dac_word(534.884) == (534, 7)
    assert opening.dac_word(534.94) == (535, 0)
    assert opening.dac_word(12.0) == (12, 0)
    assert opening.dac_word(1023.9) == (1023, 7)
    for bad in (-0.5, 1023.99, float("nan")):
        with pytest.raises(BenchError):
            opening.dac_word(bad)


def test_level_for_moves_the_code_towards_the_target():
    # 1.1086 MHz slow at 180.5 kHz a code: 6.142 codes up
    assert opening.level_for(534.875, 638.8914e6, 180.5e3) == pytest.approx(541.017, abs=1e-3)
    # a fast ring takes the code down by the same amount
    assert opening.level_for(534.875, 641.1086e6, 180.5e3) == pytest.approx(528.733, abs=1e-3)
    for slope in (0.0, -180.5e3, float("nan")):
        with pytest.raises(BenchError):
            opening.level_for(534.875, 638.8914e6, slope)


def test_frequency_counts_the_edges_in_a_window():
    t = np.linspace(0, 300e-9, 60001)
    v = VDD / 2 * (1 + np.sin(2 * np.pi * 640e6 * t))
    assert opening.frequency(t, v, VDD, (160e-9, 300e-9)) == pytest.approx(640e6, rel=1e-4)
    assert opening.frequency(t, v, VDD, (60e-9, 100e-9)) == pytest.approx(640e6, rel=1e-4)
    with pytest.raises(BenchError):
        opening.frequency(t, v, VDD, (160e-9, 170e-9))


def test_opening_errors_split_at_the_opening():
    ref = 50e-9 + np.arange(40) * opening.T_REF
    errors_ui = np.linspace(-0.02, 0.05, 40)
    div = ref + errors_ui * opening.UI
    opened = ref[15] + 0.5 * opening.T_REF
    pre, post = opening.opening_errors(ref, div, 40e-9, opened)
    assert np.allclose(pre, errors_ui[11:16])
    assert np.allclose(post, errors_ui[16:36])
    # the largest after the opening, of either sign
    assert opening.opening_errors(ref, ref - errors_ui * opening.UI, 40e-9, opened)[1].min() == pytest.approx(-errors_ui[35])
    with pytest.raises(BenchError):
        opening.opening_errors(ref[:30], div[:30], 40e-9, opened)
    with pytest.raises(BenchError):
        opening.opening_errors(ref, div, 40e-9, ref[2])


def test_placed_divider_reads_the_printed_edge():
    assert opening.placed_divider("x\nplace_div = 6.334382000e-08\n") == pytest.approx(63.34382e-9)
    assert opening.placed_divider("place_div           =  6.334382e-08\n") == pytest.approx(63.34382e-9)
    for text in ("", "place_div = nonsense\n", "place_div = 1e-6\n"):
        with pytest.raises((BenchError, ValueError)):
            opening.placed_divider(text)


def test_word_levels_set_code_fine_bits_and_ratio():
    levels = opening.word_levels(VDD, 8, 534, 5)
    assert [levels[f"b{k}"] for k in range(4)] == [0, 0, 0, VDD]
    assert sum(levels[f"t{i}"] > 0 for i in range(31)) == 16
    assert sum(2 ** i for i in range(5) if levels[f"d{i}"] > 0) == 534 % 32
    assert [levels[f"f{i}"] for i in range(3)] == [VDD, 0, VDD]
    # N = 16: the swallow counter's s bits hold N - 12
    assert [levels[f"s{i}"] for i in range(3)] == [0, 0, VDD]


def test_window_mean_and_lines_at():
    t = np.linspace(0, 1e-6, 100001)
    assert opening.window_mean(t, 2 * t, (0.2e-6, 0.4e-6)) == pytest.approx(0.6e-6, rel=1e-3)
    with pytest.raises(BenchError):
        opening.window_mean(t, t, (2e-6, 3e-6))
    data = dict(t=t, nf=np.full_like(t, 0.7435), pf=np.full_like(t, 0.7325), vp=0.9 + 1e-3 * (t > 0.5e-6),
                vmid=np.full_like(t, 0.9), ifine=np.full_like(t, 0.746), itune=np.full_like(t, 0.7435))
    before = opening.lines_at(data, (0.1e-6, 0.4e-6))
    after = opening.lines_at(data, (0.6e-6, 0.9e-6))
    assert before["nf"] == pytest.approx(743.5) and before["pf"] == pytest.approx(732.5)
    assert before["vp - vmid"] == pytest.approx(0.0, abs=1e-9) and after["vp - vmid"] == pytest.approx(1.0)
    assert after["ifine - itune"] == pytest.approx(2.5)
