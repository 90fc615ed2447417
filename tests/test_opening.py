import re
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


UI = opening.T_REF / 16


def test_opening_errors_split_at_the_opening():
    ref = 50e-9 + np.arange(40) * opening.T_REF
    errors_ui = np.linspace(-0.02, 0.05, 40)
    div = ref + errors_ui * UI
    opened = ref[15] + 0.5 * opening.T_REF
    pre, post = opening.opening_errors(ref, div, 40e-9, opened)
    assert np.allclose(pre, errors_ui[11:16])
    assert np.allclose(post, errors_ui[16:36])
    # the largest after the opening, of either sign
    assert opening.opening_errors(ref, ref - errors_ui * UI, 40e-9, opened)[1].min() == pytest.approx(-errors_ui[35])
    # at N = 18 the same times are 18/16 as many UI
    assert np.allclose(opening.opening_errors(ref, div, 40e-9, opened, n_div=18)[1], errors_ui[16:36] * 18 / 16)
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


def closed_data(ppm=+100.0, nf_slope=50e-6 / 1e-6, vp_step=-2e-3):
    """A closed run's waves: the divider's edges fall behind the reference's by a growing time
    for a ring `ppm` slow, nf rises at `nf_slope` V/s, and vp steps at the opening."""
    t_ref = opening.T_REF
    t = np.linspace(0, 1.2e-6, 240001)
    ref = 100e-9 + np.arange(40) * t_ref
    opened = ref[15] + 0.5 * t_ref
    # the divider period is t_ref / (1 + ppm): its edges move away from the reference's
    div = 100e-9 + np.arange(40) * t_ref / (1 + ppm * 1e-6) + 5e-12
    data = dict(t=t, nf=0.7435 + nf_slope * t, pf=np.full_like(t, 0.7325), itune=np.full_like(t, 0.7435),
                ifine=np.full_like(t, 0.746), vp=0.9 + vp_step * (t > opened), vmid=np.full_like(t, 0.9))
    return data, ref, div, opened


def test_cycles_read_offset_error_and_means():
    data, ref, div, opened = closed_data()
    rows = opening.cycles(data, ref, div, opened, 16)
    assert [row["cycle"] for row in rows] == list(range(-5, 20))
    # a ring 100 ppm fast runs the divider's edges ahead: +100 ppm, and errors growing negative
    assert all(row["ppm"] == pytest.approx(100.0, abs=0.5) for row in rows)
    assert rows[-1]["error"] < rows[0]["error"] < 0
    # cycle -5 starts at the fifth reference edge before the opening
    assert rows[0]["error"] == pytest.approx((div[11] - ref[11]) * 16 / opening.T_REF, rel=1e-9)
    # means over each cycle, in mV: vp - vmid is 0 before the opening, -1 over the cycle that it
    # halves, and -2 mV after it
    assert rows[3]["vp - vmid"] == pytest.approx(0.0, abs=1e-9)
    assert rows[4]["vp - vmid"] == pytest.approx(-1.0, abs=1e-3)
    assert rows[5]["vp - vmid"] == pytest.approx(-2.0, abs=1e-3)
    start = rows[7]["start"]
    assert rows[7]["nf"] == pytest.approx(1e3 * (0.7435 + 50 * (start + opening.T_REF / 2)), abs=1e-5)
    assert rows[7]["itune"] == pytest.approx(743.5) and rows[7]["ifine"] == pytest.approx(746.0)
    # a slow ring reads negative
    data, ref, div, opened = closed_data(ppm=-300.0)
    assert opening.cycles(data, ref, div, opened, 16)[3]["ppm"] == pytest.approx(-300.0, abs=0.5)


def test_cycles_fail_on_a_missing_edge_or_a_short_run():
    data, ref, div, opened = closed_data()
    with pytest.raises(BenchError):
        opening.cycles(data, ref, np.delete(div, 20), opened, 16)
    with pytest.raises(BenchError):
        opening.cycles(data, ref[:30], div, opened, 16)


def test_drift_fits_the_cycle_means_in_uv_a_us():
    for slope in (50.0, -770.0):
        data, ref, div, opened = closed_data(nf_slope=slope)
        rows = opening.cycles(data, ref, div, opened, 16)
        assert opening.drift(rows, "nf") == pytest.approx(slope, rel=1e-3)
        assert opening.drift(rows, "pf") == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(BenchError):
        opening.drift(rows[:6], "nf")


def test_edge_ratio_takes_the_corner_end_of_the_range():
    for process, n_div in (("ss", 18), ("ff", 13), ("tt", 16)):
        corner = type("C", (), {"process": process})()
        assert opening.edge_ratio(corner) == n_div


def drift_data(nf_slope, pf_slope, f_ring=640e6, stop=400e-9, ripple=2e-3):
    """An open-loop run whose nf - itune and pf - pd move at the given rates in uV/us, under a
    ring ripple of `ripple` V at the ring's frequency on every line."""
    t = np.linspace(0, stop, 400001)
    wave = np.sin(2 * np.pi * f_ring * t)
    itune, pd = 0.7435 + 0.3e-3 * wave, 0.95 - 0.2e-3 * wave
    return dict(t=t, ck_div=VDD / 2 * (1 + wave), itune=itune, pd=pd,
                nf=itune + 1e-3 + nf_slope * t + ripple * wave, pf=pd - 2e-3 + pf_slope * t - ripple * wave)


def test_line_drift_known_answer_under_the_ring_ripple():
    slopes = opening.line_drift(drift_data(+7.0, -3.5), VDD)
    assert slopes["nf"] == pytest.approx(7.0, abs=0.05) and slopes["pf"] == pytest.approx(-3.5, abs=0.05)
    # a drift of 1 uV/us is still read beside 2 mV of ripple
    slopes = opening.line_drift(drift_data(-1.0, +1.0), VDD)
    assert slopes["nf"] == pytest.approx(-1.0, abs=0.05) and slopes["pf"] == pytest.approx(1.0, abs=0.05)


def test_largest_drift_takes_either_line_in_either_order():
    assert opening.largest_drift(dict(nf=+3.0, pf=-8.0)) == 8.0
    assert opening.largest_drift(dict(nf=-8.0, pf=+3.0)) == 8.0
    assert opening.largest_drift(dict(nf=+9.0, pf=-2.0)) == 9.0


def test_line_drift_fails_without_ring_edges_or_a_line():
    data = drift_data(1.0, 1.0)
    flat = dict(data, ck_div=np.zeros_like(data["t"]))
    with pytest.raises((BenchError, opening.wf.MeasureError)):
        opening.line_drift(flat, VDD)
    with pytest.raises(BenchError):
        opening.line_drift(drift_data(1.0, 1.0, stop=250e-9), VDD)
    with pytest.raises(KeyError):
        opening.line_drift({k: v for k, v in data.items() if k != "pd"}, VDD)


def fake_bench(monkeypatch, process, *flags):
    """The bench's main with its simulations replaced: records what each run was asked for."""
    calls = []
    corner = type("C", (), {"name": process, "process": process, "vdd": VDD, "temp": 27.0, "dir": Path("/nowhere"),
                            "workdir": lambda self, name: self.dir / name})()
    monkeypatch.setattr(opening, "Corner", lambda bench: corner)
    monkeypatch.setattr(opening.common, "report_cpu_time", lambda bench: None)
    # main sets the priority of its runs; restored after the test
    monkeypatch.setattr(opening.common, "NICENESS", 10)
    monkeypatch.setattr(opening.common, "QUEUE_RANK", 10)
    monkeypatch.setattr(sys, "argv", ["opening.py", *flags])

    def preset(corner, n_div=16):
        calls.append(("preset", n_div, corner.dir))
        return 8, 534.5, 180e3

    def open_loop_run(corner, name, word, n_div, line_short, step=opening.STEP, options=(), stop=opening.OPEN_STOP,
                      read=opening.READ):
        calls.append(("open", name, n_div, step, stop, tuple(options)))
        opened = name.startswith("opened")
        f = n_div * opening.F_REF * (1 - 1e-3) * (1 + (2e-4 if opened else 0))
        # the lines drift with the lines open, more at the default setting
        rate = (0.0 if not opened else 60.0 if not options else 5.0)
        return drift_data(rate, -rate / 2, f_ring=f, stop=stop)

    def closed_run(corner, name, word, n_div=16, step=opening.STEP, options=(), settle=opening.SETTLE_CYCLES):
        calls.append(("closed", name, word, n_div, step, settle, tuple(options)))
        return dict(before=0.01, after=0.02 if step == opening.STEP else 0.07)

    monkeypatch.setattr(opening, "preset", preset)
    monkeypatch.setattr(opening, "open_loop_run", open_loop_run)
    monkeypatch.setattr(opening, "closed_run", closed_run)
    return calls


CONVERGED = ("option reltol=1e-6", "option trtol=7000")


def test_bench_runs_both_closed_runs_with_their_own_words(monkeypatch, capsys):
    calls = fake_bench(monkeypatch, "ss", "--closed")
    opening.main()
    out = capsys.readouterr().out
    # the presets come before any run, the second in folders of its own
    assert sorted(calls[:2]) == [("preset", 16, Path("/nowhere")), ("preset", 18, Path("/nowhere/preset_720"))]
    opens = {call[1]: call for call in calls if call[0] == "open"}
    # every run with the lines open, and each shorted run it is read against, at reltol 1e-6
    assert opens["shorted 720 MHz at 20 ps"][2:] == (18, 20e-12, 200e-9, CONVERGED)
    assert opens["shorted"][2:] == (16, opening.STEP, 300e-9, CONVERGED)
    assert opens["opened"][2:] == (16, opening.STEP, 400e-9, CONVERGED)
    assert len(opens) == 3
    closed = {call[1]: call for call in calls if call[0] == "closed"}
    assert closed["closed"][3:] == (16, opening.STEP, 16, CONVERGED)
    assert closed["closed 720 MHz at 20 ps"][3:] == (18, 20e-12, 12, CONVERGED)
    # each word moves the preset up by the shorted run's 0.1% at 180 kHz a code
    for name, n_div in (("closed", 16), ("closed 720 MHz at 20 ps", 18)):
        level = 534.5 + n_div * opening.F_REF * 1e-3 / 180e3
        assert closed[name][2] == (8, *opening.dac_word(level))
    assert "\nstep_ppm = 200" in out
    assert "\nphase_error_ui = 0.02\n" in out and "\nedge_error_ui = 0.07\n" in out
    assert re.search(r"\nline_drift_uv_us = 5\.00", out) and "line_drift_default" not in out
    # the sign-off's longest chain runs at the normal priority
    assert opening.common.NICENESS == 0
    # and its runs queue first for memory
    assert opening.common.QUEUE_RANK == 0


def test_bench_at_tt_runs_one_preset_and_the_default_drift(monkeypatch, capsys):
    calls = fake_bench(monkeypatch, "tt", "--closed")
    opening.main()
    out = capsys.readouterr().out
    assert [call for call in calls if call[0] == "preset"] == [("preset", 16, Path("/nowhere"))]
    closed = {call[1]: call for call in calls if call[0] == "closed"}
    assert closed["closed 640 MHz at 20 ps"][3:] == (16, 20e-12, 12, CONVERGED)
    assert "\nedge_error_ui = 0.07\n" in out
    opens = {call[1]: call for call in calls if call[0] == "open"}
    assert opens["opened at the default setting"][2:] == (16, opening.STEP, 400e-9, ())
    assert re.search(r"\nline_drift_uv_us = 5\.00", out) and re.search(r"\nline_drift_default_uv_us = 60\.0", out)


def test_bench_in_the_sign_off_runs_the_open_loop_pair_alone(monkeypatch, capsys):
    calls = fake_bench(monkeypatch, "ff")
    opening.main()
    out = capsys.readouterr().out
    # one preset, at 640 MHz, and no closed run
    assert [call for call in calls if call[0] == "preset"] == [("preset", 16, Path("/nowhere"))]
    assert not [call for call in calls if call[0] == "closed"]
    opens = {call[1]: call for call in calls if call[0] == "open"}
    assert sorted(opens) == ["opened", "shorted"]
    assert opens["shorted"][2:] == (16, opening.STEP, 300e-9, CONVERGED)
    assert opens["opened"][2:] == (16, opening.STEP, 400e-9, CONVERGED)
    assert "\nstep_ppm = 200" in out and re.search(r"\nline_drift_uv_us = 5\.00", out)
    assert "phase_error_ui" not in out and "edge_error_ui" not in out and "line_drift_default" not in out
    assert opening.common.NICENESS == 0 and opening.common.QUEUE_RANK == 0


def test_bench_in_the_sign_off_at_tt_adds_the_default_drift(monkeypatch, capsys):
    calls = fake_bench(monkeypatch, "tt")
    opening.main()
    out = capsys.readouterr().out
    opens = {call[1]: call for call in calls if call[0] == "open"}
    assert sorted(opens) == ["opened", "opened at the default setting", "shorted"]
    assert re.search(r"\nline_drift_default_uv_us = 60\.0", out) and "edge_error_ui" not in out
