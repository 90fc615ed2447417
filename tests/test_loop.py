import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from common import BenchError  # noqa: E402

VDD = 1.8


def square(t, edges, width):
    """Square wave, high for `width` after each rising edge, with 20 ps ramps."""
    v = np.zeros_like(t)
    for edge in edges:
        v += np.clip((t - edge) / 20e-12, 0, 1) - np.clip((t - edge - width) / 20e-12, 0, 1)
    return VDD * np.clip(v, 0, 1)


def synthetic_run(pump_sign=+1, level_sign=+1, skip_ring_edge=False):
    """A locked run as the transistor bench sees it, with the reference offsets of the bench."""
    first_div = 40e-9
    period = loop.T_REF
    ks = np.arange(-2, loop.TRANSISTOR_CYCLES + 2)
    shift = np.where((ks >= 1) & (ks <= loop.OFFSET_CYCLES), -loop.OFFSET,
                     np.where((ks > loop.OFFSET_CYCLES) & (ks <= 2 * loop.OFFSET_CYCLES), loop.OFFSET, 0.0))
    ref_edges = first_div + ks * period + shift * loop.T_REF
    release = first_div + 2e-9
    stop = first_div + (loop.TRANSISTOR_CYCLES + 0.6) * period
    t = np.arange(0, stop, 5e-12)
    ring_edges = np.arange(0, stop, loop.UI) + 0.3e-9
    if skip_ring_edge:
        ring_edges = np.delete(ring_edges, 16 * 6 + 40)
    div_edges = first_div + np.arange(-1, loop.TRANSISTOR_CYCLES + 1) * period
    data = {"t": t, "ref": square(t, ref_edges, period / 2), "div": square(t, div_edges, period / 2),
            "ck_div": square(t, ring_edges, loop.UI / 2), "vmid": np.full_like(t, 0.9),
            "idd": np.full_like(t, -5e-3)}
    # the pump answers the offset: up while the divider lags, down while it leads
    lag = (t > ref_edges[ks == 1][0]) & (t < ref_edges[ks == loop.OFFSET_CYCLES + 1][0] - 1e-9)
    lead = (t > ref_edges[ks == loop.OFFSET_CYCLES + 1][0]) & (t < ref_edges[ks == 2 * loop.OFFSET_CYCLES + 1][0])
    data["vp"] = 0.9 + pump_sign * 0.01 * (lag.astype(float) - lead.astype(float))
    data["clk_out"] = VDD / 2 * (1 + np.cos(2 * np.pi * loop.F_OUT * t + 0.002 * np.sin(2 * np.pi * loop.F_REF * t)))
    # the accumulator rises while the divider lags and falls while it leads
    rows = []
    level = 550 * 1024
    for k, edge in zip(ks, ref_edges):
        fall = edge + period / 2
        if fall > stop:
            break
        if fall > release:
            if 1 <= k <= loop.OFFSET_CYCLES:
                level += level_sign * 64
            elif loop.OFFSET_CYCLES < k <= 2 * loop.OFFSET_CYCLES:
                level -= level_sign * 64
        rows.append([fall, level // 1024, 0, 1, level])
    return data, np.array(rows), ref_edges, ks, release


def test_transistor_analysis_known_answers():
    data, trace, ref_edges, ks, release = synthetic_run()
    result = loop.analyse_transistor(data, trace, ref_edges, ks, release, VDD)
    assert result["count_errors"] == 0
    assert all(count == loop.N_DIV for count in result["counts"])
    assert all(pump_ok and level_ok for pump_ok, level_ok, _, _ in result["checks"])
    assert result["power"] == pytest.approx(9.0, rel=1e-3)
    # phase modulation of 0.002 rad gives sidebands near -60 dBc
    assert -63 < result["spur"] < -57


@pytest.mark.parametrize("pump_sign, level_sign", [(-1, +1), (+1, -1)])
def test_transistor_analysis_catches_a_wrong_sign(pump_sign, level_sign):
    data, trace, ref_edges, ks, release = synthetic_run(pump_sign, level_sign)
    result = loop.analyse_transistor(data, trace, ref_edges, ks, release, VDD)
    wrong = sum(int(not ok) for check in result["checks"] for ok in check[:2])
    assert wrong == 2


def test_transistor_analysis_counts_a_dropped_ring_edge():
    data, trace, ref_edges, ks, release = synthetic_run(skip_ring_edge=True)
    result = loop.analyse_transistor(data, trace, ref_edges, ks, release, VDD)
    assert result["count_errors"] == 1


def test_logic_trace_parses_and_refuses_garbage():
    text = "noise\ndac_code 12.500 550 0 1 563200 0 0\ndac_code 37.500 551 1 1 564224 1 5\n"
    rows = loop.logic_trace(text)
    assert rows.shape == (2, 7)
    assert rows[1, 0] == pytest.approx(37.5e-9)
    assert rows[1, 4] == 564224
    assert rows[:, 5].tolist() == [0, 1]
    assert rows[:, 6].tolist() == [0, 5]
    with pytest.raises(BenchError):
        loop.logic_trace("dac_code 12.5 550\n")
    with pytest.raises(BenchError):
        loop.logic_trace("dac_code 12.500 550 0 1 563200 0\n")


def test_reference_wave_rises_where_asked():
    edges = [10e-9, 35e-9]
    text = loop.ref_pwl(edges, VDD, 100e-9)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(values[:, 0]) > 0)
    rising = values[1:][(values[1:, 1] == VDD) & (values[:-1, 1] == 0.0)][:, 0]
    assert rising[1:] == pytest.approx(np.array(edges) + 40e-12)


def test_settling_top_swaps_ring_and_divider():
    text = loop.settling_top()
    assert "ring_divider_model" in text
    assert "rentrack_prescaler" not in text and "rentrack_swallow" not in text
    assert ".subckt rentrack_settling" in text
    assert "Xring en_k b0_k b1_k b2_k b3_k itune ifine irep line_short_k div ck_out vdd vss ring_divider_model" in text


def test_step_count_reads_rusage_and_refuses_a_missing_line():
    text = "Transient analysis time = 412.5\n\nTransient timepoints = 10800\n"
    assert loop.step_count(text) == (10800, pytest.approx(412.5))
    with pytest.raises(BenchError):
        loop.step_count("Transient analysis time = 412.5\n")
    with pytest.raises(BenchError):
        loop.step_count("Transient timepoints = many\nTransient analysis time = 1\n")


def test_track_shift_reads_the_loop_logic(tmp_path):
    assert loop.track_shift() == 4
    other = tmp_path / "logic.sv"
    other.write_text("  parameter int TRACK_SHIFT = 9   // once lock is flagged\n")
    assert loop.track_shift(other) == 9
    other.write_text("  parameter int KI_SHIFT = 4\n")
    with pytest.raises(BenchError):
        loop.track_shift(other)


def test_ring_sense_device_copies_one_diode_without_drain_junction():
    devices = loop.ring_input_devices()
    sense, count = loop.ring_sense_device(devices)
    fields = sense.splitlines()[0].split()
    assert fields[:5] == ["Xsense", "dsense", "itune", "ssense", "vss"]
    assert sense.splitlines()[1] == "Essense ssense vss dsrc vss 1"
    assert "Xrep irep itune rsrc vss" in devices and "Xdsw dsrc vdd vss vss" in devices
    assert "ad=0" in fields and "pd=0" in fields
    diodes = [line for line in devices.splitlines() if line.split()[1:3] == ["itune", "itune"]]
    assert count == len(diodes) > 1
    assert [f for f in fields if f.startswith(("w=", "l="))] == [f for f in diodes[0].split() if f.startswith(("w=", "l="))]


def test_ring_fine_devices_copy_r_f_with_the_lines_shorted():
    devices = loop.ring_fine_devices().splitlines()
    assert [line.split()[0] for line in devices] == ["Xpf", "Xpd", "Xfsw", "Xpsw", "Xfs", "Xfg", "Vfg", "Xfr"]
    text = "\n".join(devices)
    assert "Xfr ifine vg itune itune " in text and "Xfs vg pd vdd vdd " in text
    # R_f's bias current is read apart from the diodes' current
    assert "Xfg vg vg fg_source itune " in text and "Vfg fg_source itune 0" in text
    assert "Xpf pd itune fsrc vss " in text
    # no line node is left, and the devices keep their sizes
    assert not any(field in ("nf", "pf") for line in devices for field in line.split())
    assert "pd=42" in text


def test_ring_model_adds_the_fine_tails_through_r_f():
    text = loop.ring_model_spice(300.0, (0.01, 1.2, 640.0), 0.0, 30e-9, VDD, 5.8)
    assert "*(1+5.8*(v(ifine)-v(itune)))" in text and "-i(vfg)*1e6-300.000000)" in text
    assert "Vfine" not in text and "Xfr ifine vg itune itune" in text


def test_ring_sense_device_refuses_unlike_or_missing_diodes():
    like = "Xa itune itune vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1 pd=1\n"
    assert loop.ring_sense_device(like * 3)[1] == 3
    assert loop.ring_sense_device(like * 3)[0].split()[:4] == ["Xsense", "dsense", "itune", "vss"]
    with pytest.raises(BenchError):
        loop.ring_sense_device(like + "Xb itune itune vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=1 pd=1\n")
    with pytest.raises(BenchError):
        loop.ring_sense_device("Xrep irep itune vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3\n")


def test_swallow_output_cell():
    assert loop.swallow_output_cell() == "sky130_fd_sc_hd__buf_4"
    line = "Xout qa vss vss vdd vdd div sky130_fd_sc_hd__clkbuf_8 $ comment\n"
    assert loop.swallow_output_cell(line) == "sky130_fd_sc_hd__clkbuf_8"
    with pytest.raises(BenchError):
        loop.swallow_output_cell(line + line)
    with pytest.raises(BenchError):
        loop.swallow_output_cell("Xout qa vss vss vdd vdd divx sky130_fd_sc_hd__buf_4\n")


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")
def test_probe_rows_parse_from_an_edge_before_reset(tmp_path):
    image = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_loop_probe", "-o", str(image)]
                   + [str(p) for p in loop.RTL] + [str(ROOT / "tests" / "rtl" / "tb_loop_probe.sv")],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    rows = loop.logic_trace(out)
    assert rows.shape[0] >= 10
    assert rows[0, 3] == 0 and rows[-1, 3] == 1
    assert np.all(rows[:, 1] == 457) or np.ptp(rows[:, 1]) <= 1
    assert rows[0, 4] == 457 * 1024


def test_open_loop_check_refuses_a_far_ring():
    loop.check_open_loop(639.35e6)
    loop.check_open_loop(652e6)
    loop.check_open_loop(628e6)
    for wrong in (730.69e6, 320e6, 1280e6, float("nan")):
        with pytest.raises(BenchError):
            loop.check_open_loop(wrong)


class _StubCorner:
    name = "tt"
    vdd = 1.8

    @staticmethod
    def includes():
        return "* models"


def _options(text):
    return [line for line in text.splitlines() if line.startswith("option ")]


def test_settling_and_transistor_decks_turn_bypass_off(tmp_path):
    vvp = tmp_path / "loop_probe.vvp"
    edges = [1e-9 + k * loop.T_REF for k in range(3)]
    settling = loop.deck(_StubCorner, "rentrack_settling", 9, 524, edges, 2e-9, 80e-9, 4e-10, vvp)
    whole = loop.deck(_StubCorner, "rentrack", 9, 524, edges, 2e-9, 80e-9, 3.1e-11, vvp, xtrtol=7)
    for text in (settling, whole):
        assert "option bypass=0" in _options(text)
        assert not any("bypass=1" in line for line in _options(text))
    assert f"option itl1={loop.OP_ITERATIONS}" in _options(whole)


def test_deck_drives_the_fine_bits_from_the_logic(tmp_path):
    vvp = tmp_path / "loop_probe.vvp"
    edges = [1e-9 + k * loop.T_REF for k in range(3)]
    text = loop.deck(_StubCorner, "rentrack", 9, 524, edges, 2e-9, 80e-9, 3.1e-11, vvp, xtrtol=7)
    lines = text.splitlines()
    assert not any(re.match(r"^Vf[0-2] ", line) for line in lines)
    logic_out = next(index for index, line in enumerate(lines) if line.startswith("Alogic "))
    bridge = next(index for index, line in enumerate(lines) if line.startswith("Aout "))
    digital = lines[logic_out + 1].split("]")[0].lstrip("+ [").split()
    analog = lines[bridge + 1].split("]")[0].lstrip("+ [").split()
    assert digital[-4:] == ["fine2_d", "fine1_d", "fine0_d", "line_short_d"]
    assert analog[-4:] == ["f2", "f1", "f0", "line_short"]
    assert lines[bridge].split("[")[1].split("]")[0].split() == digital
    assert len(digital) == len(analog) == 4 + 31 + 5 + 3 + 1


def _ring_table(step=1.084, span=0.3):
    """A ring whose bands rise by `step` and whose code spans `span` of f, in MHz."""
    return {(b, c): 560 * step ** (b - 8) * (1 + span * (c / 1023 - 0.5)) for b in range(16) for c in range(1024)}


def _full_scan(table, target):
    best = loop.best_band(table, range(16), target)
    return best[0], int(round(best[1]))


@pytest.mark.parametrize("target", [430.0, 517.3, 560.0, 601.9, 640.0, 688.8, 720.0, 905.0])
def test_preset_search_matches_the_full_scan_with_fewer_points(target):
    table = _ring_table()
    asked = []

    def measure(pairs):
        asked.extend(pairs)
        return [table[p] for p in pairs]
    assert loop.search_preset(measure, target) == _full_scan(table, target)
    assert len(asked) <= 10


def test_preset_search_known_answer():
    # bands rise 8.4% and codes span 30% of f: band 9 spans 516 to 698 MHz and needs code 697
    # for 640 MHz, band 10 spans 559 to 757 MHz and needs 418, nearer mid-scale
    table = _ring_table()
    assert loop.search_preset(lambda pairs: [table[p] for p in pairs], 640.0) == (10, 418)


def test_preset_search_scans_every_band_where_the_pair_does_not_reach():
    # narrow bands leave a gap at 700 MHz between bands 10 and 11; only band 3, out of order,
    # reaches it
    table = _ring_table(span=0.01)
    for c in range(1024):
        table[(3, c)] = 600 + 200 * c / 1023
    asked = []

    def measure(pairs):
        asked.extend(pairs)
        return [table[p] for p in pairs]
    assert loop.search_preset(measure, 700.0) == (3, 512)
    assert {(b, 0) for b in range(16)} <= set(asked)


def test_preset_search_refuses_a_target_no_band_reaches():
    table = _ring_table()
    with pytest.raises(BenchError, match="no band reaches"):
        loop.search_preset(lambda pairs: [table[p] for p in pairs], 2000.0)


def test_preset_search_refuses_a_short_answer():
    with pytest.raises(BenchError, match="2 points"):
        loop.search_preset(lambda pairs: [600.0], 640.0)


# PLACEMENT OF THE REFERENCE IN THE CLOSED RUN

def test_open_loop_edges_known_answer():
    # divider rising edges at 11, 36.01 and 61.03 ns; ring at 640.5 MHz from 0.4 ns
    t = np.arange(0.0, 70e-9, 5e-12)
    ring_period = 1 / 640.5e6
    ck = np.where(((t - 0.4e-9) % ring_period) < ring_period / 2, VDD, 0.0)
    div = np.zeros_like(t)
    for rise in (11e-9, 36.01e-9, 61.03e-9):
        div[(t > rise) & (t < rise + 12.5e-9)] = VDD
    data = {"t": t, "ck_div": ck, "div": div}
    first_div, f_ring = loop.open_loop_edges(data, VDD)
    assert first_div == pytest.approx(61.03e-9, abs=5e-12)
    assert f_ring == pytest.approx(640.5e6, rel=2e-4)
    # ending the ring's count earlier still reads the ring, not the divider's count
    assert loop.open_loop_edges(data, VDD, last=50e-9)[1] == pytest.approx(640.5e6, rel=2e-4)
    # a divider that stops after two edges fails
    with pytest.raises(BenchError):
        loop.open_loop_edges({"t": t, "ck_div": ck, "div": np.where(t < 50e-9, div, 0.0)}, VDD)


def test_reference_shifts_lag_then_lead_then_return():
    ks = np.arange(-2, loop.TRANSISTOR_CYCLES + 2)
    shifts = loop.reference_shifts(ks)
    assert shifts[ks == 1][0] == -loop.OFFSET and shifts[ks == loop.OFFSET_CYCLES][0] == -loop.OFFSET
    assert shifts[ks == loop.OFFSET_CYCLES + 1][0] == loop.OFFSET
    assert np.all(shifts[(ks < 1) | (ks > 2 * loop.OFFSET_CYCLES)] == 0.0)


def test_placement_control_places_every_edge_and_the_release():
    before, after = loop.placement_control(VDD)
    assert before == [f"stop when time > {loop.DIV_RELEASE + 1.75 * loop.T_REF:.6e}"]
    text = "\n".join(after)
    assert after.count("resume") == 2 and after[-1] == "delete all"
    assert "rise=3 td=1.000000e-08" in text and "rise=17 td=$&place_from" in text
    ref = next(line for line in after if line.startswith("alter @vref[pwl]"))
    # the reset pulse, then four corners for each of the cycles after the placement
    assert ref.count("$&ref_") == 4 * (loop.TRANSISTOR_CYCLES + 1)
    assert "let ref_1_0 = place_div + 1 * place_period + -5.000000e-10 + -4.000000e-11" in text
    assert "let ref_3_1 = place_div + 3 * place_period + 5.000000e-10 + 4.000000e-11" in text
    assert "let place_release = place_div + 2e-9" in text
    assert "alter @vpden[pwl] = [ 0 0 $&place_release 0 $&place_release_end 1.8 ]" in text


def test_placed_values_parse_and_refuse():
    text = ("place_div = 6.114385e-08\nplace_period = 2.501e-08\nplace_last = 6.11e-08\n"
            "place_gap = 0.000000e+00\n")
    first_div, f_ring, last = loop.placed_values(text)
    assert first_div == pytest.approx(61.14385e-9)
    assert f_ring == pytest.approx(loop.N_DIV / 25.01e-9)
    assert last == pytest.approx(61.1e-9)
    with pytest.raises(BenchError, match="period"):
        loop.placed_values(text.replace("place_period = 2.501e-08\n", ""))
    with pytest.raises(BenchError, match="placed a period"):
        loop.placed_values(text.replace("2.501e-08", "-2.501e-08"))
    with pytest.raises(BenchError, match="last edge"):
        loop.placed_values(text.replace("place_gap = 0.000000e+00", "place_gap = 1.5e-12"))


def test_deck_saves_only_its_probes_and_every_vector_the_placement_reads(tmp_path):
    vvp = tmp_path / "loop_probe.vvp"
    before, after = loop.placement_control(VDD)
    text = loop.deck(_StubCorner, "rentrack", 9, 524, [], 2e-6, 1e-6, 3.1e-11, vvp, probes=loop.RING_PROBES,
                     xtrtol=7, before_tran=before, after_tran=after)
    lines = text.splitlines()
    saves = [line for line in lines if line.startswith("save ")]
    assert saves == ["save " + " ".join(probe for probe, _ in loop.RING_PROBES)]
    saved = set(saves[0].split()[1:])
    read = set()
    for line in lines:
        if line.startswith(("meas ", "stop when", "wrdata ")):
            read |= set(re.findall(r"[vi]\([\w.]+\)", line))
    assert read and read <= saved
    assert lines.index(saves[0]) < next(i for i, line in enumerate(lines) if line.startswith("tran "))


def test_release_past_the_bound_keeps_the_pwl_times_increasing(tmp_path):
    vvp = tmp_path / "loop_probe.vvp"
    text = loop.deck(_StubCorner, "rentrack", 9, 524, [], 2 * 4e-7, 4e-7, 3.1e-11, vvp)
    pwl = next(line for line in text.splitlines() if line.startswith("Vpden "))
    times = [float(x) for x in pwl.split("PWL(")[1].rstrip(")").split()[0::2]]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert times[1] > 4e-7


def test_settle_time_follows_the_constants():
    assert loop.SETTLE_TIME == pytest.approx(loop.SLOWEST_SETTLED * loop.SETTLE_MARGIN
                                             + loop.LOCK_CYCLES * loop.T_REF)
    assert loop.settle_time(1e-6, 2.0, 10) == pytest.approx(2e-6 + 10 * loop.T_REF)
    # a margin above one, and shorter than the 2 us run it replaced
    assert loop.SETTLE_MARGIN > 1
    assert loop.SETTLE_TIME < 2e-6


def _settling_errors(settled, length=None):
    """Reference edges after the release as the settling run pairs them, and phase errors that stay
    at 0.2 UI until `settled` and at 0.01 UI from there."""
    length = loop.SETTLE_TIME if length is None else length
    edges = loop.SETTLE_FIRST_DIV - loop.START_ERROR * loop.T_REF + np.arange(100) * loop.T_REF
    times = edges - (loop.SETTLE_FIRST_DIV + loop.RELEASE_AFTER)
    times = times[(times > 0) & (times <= length)]
    errors = np.where(times < settled, 0.2, 0.01) * loop.UI
    return times, errors


def test_settled_entry_accepts_the_slowest_corner_with_its_margin():
    times, errors = _settling_errors(loop.SLOWEST_SETTLED * loop.SETTLE_MARGIN)
    settled, left = loop.settled_entry(times, errors)
    assert settled >= loop.SLOWEST_SETTLED * loop.SETTLE_MARGIN
    assert settled < loop.SLOWEST_SETTLED * loop.SETTLE_MARGIN + loop.T_REF
    assert left >= loop.LOCK_CYCLES
    # the last LOCK_CYCLES errors, which the rows read, all lie after the entry
    assert np.all(np.abs(errors[-loop.LOCK_CYCLES:]) <= loop.SETTLED_UI * loop.UI)


def test_settled_entry_refuses_an_entry_too_late_for_the_lock_cycles():
    times, _ = _settling_errors(0.0)
    # entry on the edge that leaves exactly LOCK_CYCLES cycles, and on the one after it
    exact = times[-loop.LOCK_CYCLES]
    settled, left = loop.settled_entry(times, np.where(times < exact, 0.2, 0.01) * loop.UI)
    assert settled == pytest.approx(exact) and left == loop.LOCK_CYCLES
    late = np.where(times < times[-loop.LOCK_CYCLES + 1], 0.2, 0.01) * loop.UI
    with pytest.raises(BenchError, match=f"{loop.LOCK_CYCLES - 1} cycles before the run's end"):
        loop.settled_entry(times, late)
    # a loop that settles a cycle past the margin's deadline in a run of SETTLE_TIME
    times, errors = _settling_errors(loop.SETTLE_TIME - (loop.LOCK_CYCLES - 1) * loop.T_REF)
    with pytest.raises(BenchError):
        loop.settled_entry(times, errors)


def test_settled_entry_refuses_a_run_that_ends_outside_the_band():
    times, errors = _settling_errors(0.0)
    errors[-1] = 0.08 * loop.UI
    with pytest.raises(BenchError, match="ends outside"):
        loop.settled_entry(times, errors)


def _subckt_ports(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    ports = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    return ports


def _instance_nodes(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(f"{name} "))
    nodes = lines[start].split()[1:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        nodes += line[1:].split()
    return nodes[:-1]


def test_deck_wires_every_top_port_and_the_divider_to_the_logic(tmp_path):
    vvp = tmp_path / "loop_probe.vvp"
    text = loop.deck(_StubCorner, "rentrack", 9, 524, [1e-9], 2e-9, 80e-9, 3.1e-11, vvp, xtrtol=7)
    ports = _subckt_ports(loop.TOP.read_text(), "rentrack")
    nodes = _instance_nodes(text, "Xdut")
    assert len(nodes) == len(ports)
    assert nodes[ports.index("div_logic")] == "div_logic"
    assert ports[ports.index("done") + 1] == "div_logic"
    lines = text.splitlines()
    bridge = next(line for line in lines if line.startswith("Ain "))
    logic_in = next(line for line in lines if line.startswith("Alogic "))
    assert bridge.split("]")[0].split()[-1] == "div_logic"
    assert logic_in.split("[")[1].split("]")[0].split() == ["ref_d", "rst_n_d", "early_d", "div_d"]


def test_top_port_reader_refuses_a_missing_subcircuit():
    with pytest.raises(StopIteration):
        _subckt_ports(".subckt other a b\n.ends\n", "rentrack")
