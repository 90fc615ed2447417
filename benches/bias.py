#!/usr/bin/env python3
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import loop  # noqa: E402
import ring  # noqa: E402
import waveform as wf  # noqa: E402
from common import BenchError  # noqa: E402

TEMPS = (-40.0, 0.0, 27.0, 85.0, 125.0)

# Output loads at their working levels: itune sits near 0.75 V, the PMOS diodes that the
# NMOS outputs feed about 0.6 V below the supply
ITUNE_VOLTS = 0.75
DIODE_DROP = 0.6

# Wake transient
BAND = 8
CODE = 512
EN_RISE = 20e-9
WAKE_SPAN = 320e-9          # the wake rows' 300 ns after the enable and an 8-cycle window, after which the slow wake run judges
WAKE_STOP = EN_RISE + WAKE_SPAN
HOLD_STOP = 60e-9
STEP = 25e-12
VMID_TOLERANCE = 5e-3
RING_TOLERANCE = 5e-4
RING_WINDOW = 8              # cycles a frequency is taken over; one cycle scatters 0.1% at the 25 ps step
WAKE_SAVED = ("v(vmid)", "v(ck_div)", "v(vp)", "v(itune)", "i(vdd)")

# Slow wake and cold start: the tuning blocks into a copy of the ring's input devices, which
# does not oscillate, over about five time constants of the 2 kHz gate-line filters. The ring
# moves by alpha (below one) times the current's change, so the current's tolerance bounds it.
SLOW_STOP = 400e-6
SLOW_WAKE_AT = SLOW_STOP     # standby first, so the open filter settles on its own leakage
SLOW_STEP = 1e-6            # 50 ns gave the same figures in 16 times the steps
STEADY_SHARE = 0.05          # the last 5% of a slow run is its steady value
STEADY_FLAT = 1e-4           # and the last 10% moves by less than 0.01% of it
SUPPLY_RISE = 1e-6
COLD_AT = 2e-6
F_REF = 40e6
SLOW_SAVED = ("i(vsense)", "v(vmid)")


# MEASUREMENTS

def steady_value(t, y, share=STEADY_SHARE, flat=STEADY_FLAT):
    """Mean of the last `share` of the run, refused unless the last twice that moves by less than
    `flat` of it."""
    t, y = ring._trace(t, y)
    span = t[-1] - t[0]
    tail = y[t >= t[-1] - share * span]
    check = y[t >= t[-1] - 2 * share * span]
    if tail.size < 2:
        raise BenchError("steady value: too few samples at the end of the run")
    value = float(np.mean(tail))
    if not value > 0 or (check.max() - check.min()) > flat * value:
        raise BenchError(f"not settled at the end of the run: {(check.max() - check.min()) / abs(value) * 100:.4f}% "
                         f"over its last {2 * share * 100:g}%")
    return value


def settle_time(t, y, final, tolerance, start):
    """Time after start from which y stays within tolerance of final; 0 if it never leaves."""
    t, y = ring._trace(t, y)
    if not np.isfinite(final) or tolerance <= 0:
        raise BenchError("settle time needs a finite final value and a positive tolerance")
    keep = t >= start
    if np.count_nonzero(keep) < 2:
        raise BenchError("settle time: nothing simulated after the start")
    t, y = t[keep], y[keep]
    try:
        entry = wf.last_entry(t, y - final, tolerance)
    except wf.MeasureError:
        raise BenchError(f"still {abs(y[-1] - final):.3g} from its final value at the end of the run") from None
    return 0.0 if entry == t[0] else float(entry - start)


def last_entry_after(t, y, final, tolerance, after):
    """Time of the last entry of y into final +- tolerance if y leaves the band after `after`, else None."""
    t, y = ring._trace(t, y)
    if not np.isfinite(final) or tolerance <= 0:
        raise BenchError("last entry needs a finite final value and a positive tolerance")
    keep = t >= after
    if np.count_nonzero(keep) < 2:
        raise BenchError(f"nothing simulated after {after:.3g} s")
    t, y = t[keep], y[keep]
    outside = np.nonzero(np.abs(y - final) > tolerance)[0]
    if outside.size == 0:
        return None
    if outside[-1] == t.size - 1:
        raise BenchError(f"still {abs(y[-1] - final) / abs(final) * 100:.3f}% from {final:.4g} at the end of the run")
    return float(t[outside[-1] + 1])


def cycle_frequencies(t, v, level, start=0.0):
    """Frequency of every whole cycle from rising crossings, with the time each cycle ends."""
    rises = ring.crossing_times(t, v, level, "rise", start)
    if rises.size < 3:
        raise BenchError(f"ring did not restart ({rises.size} rising crossings after {start:.3g} s)")
    return rises[1:], 1.0 / np.diff(rises)


def window_frequencies(ends, freqs, cycles):
    """Mean frequency over each run of `cycles` whole cycles, with the time the run ends."""
    ends = np.asarray(ends, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if cycles < 1 or ends.shape != freqs.shape or ends.size < cycles:
        raise BenchError(f"window of {cycles} cycles needs that many cycles, got {ends.size}")
    if not (np.all(np.isfinite(freqs)) and np.all(freqs > 0)):
        raise BenchError("window frequencies: a cycle that is not a positive finite frequency")
    elapsed = np.concatenate(([0.0], np.cumsum(1.0 / freqs)))
    return ends[cycles - 1:], cycles / (elapsed[cycles:] - elapsed[:-cycles])


def ring_settle(ends, freqs, target, tolerance, start):
    """Time after start from which every cycle is within tolerance of target, and whether it
    settled. Unsettled, the time is the last cycle's end, a lower bound."""
    ends = np.asarray(ends, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if ends.size < 2 or ends.shape != freqs.shape or not target > 0:
        raise BenchError("ring settle needs two or more cycles and a positive target")
    if not (np.all(np.isfinite(ends)) and np.all(np.isfinite(freqs))):
        raise BenchError("ring settle: non-finite cycle")
    error = freqs / target - 1.0
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if outside.size and outside[-1] == ends.size - 1:
        return float(ends[-1] - start), False
    settled = ends[outside[-1] + 1] - start if outside.size else ends[0] - start
    return float(settled), True


def restart_error(freqs, retained):
    """The first cycle's frequency error after the wake, as a fraction of the retained frequency."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.size == 0 or not np.isfinite(freqs[0]) or not retained > 0:
        raise BenchError("restart error needs a first cycle and a positive retained frequency")
    return float(freqs[0] / retained - 1.0)


def standby_draw(t, supply_current, before):
    """Mean current drawn from the supply before the wake edge, from the supply source's branch current."""
    t, current = ring._trace(t, supply_current)
    keep = t < before
    if not np.any(keep):
        raise BenchError("standby draw: nothing simulated before the wake edge")
    return float(-np.mean(current[keep]))


# DECKS

def dc_deck(corner):
    vdd = corner.vdd
    lines = [f"rentrack bias bench, {corner.name}\n", corner.includes(),
             f"Vdd vdd 0 {vdd}\nVen en 0 {vdd}\n",
             common.fast_start_source(vdd) + "Xbias en fast_start ibase ibias_dac ibias_fvc vmid vdd 0 rentrack_bias\n",
             f"Vbase ibase 0 {ITUNE_VOLTS}\n",
             f"Vdac vdd ibias_dac {DIODE_DROP}\nVfvc vdd ibias_fvc {DIODE_DROP}\n",
             ".control\n" + common.CONTROL_PREAMBLE]
    for temp in TEMPS:
        lines.append(f"option temp={temp:g}\nop\n")
        lines.append("print i(vbase) i(vdac) i(vfvc) v(vmid) i(vdd)\ndestroy all\n")
    # Standby draw: the core and vmid stay up, the outputs are switched off
    lines.append(f"alter ven dc=0\noption temp={corner.temp:g}\nop\nprint i(vdd) v(vmid)\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def tuning_blocks(vdd, irep, fine="itune"):
    """Bias, idac at CODE, fine_gm onto fine, the parked pump on irep and the FVC's load, onto itune."""
    therm, binary = ring.code_bits(CODE)
    lines = [f"Vt{i} t{i} 0 {vdd if bit else 0}\n" for i, bit in enumerate(therm)]
    lines += [f"Vd{i} d{i} 0 {vdd if bit else 0}\n" for i, bit in enumerate(binary)]
    ports = " ".join([f"t{i}" for i in range(31)] + [f"d{i}" for i in range(5)] + [f"f{i}" for i in range(3)])
    lines += [
        "Vf0 f0 0 0\nVf1 f1 0 0\nVf2 f2 0 0\n",
        "Xbias en fast_start itune ibias_dac ibias_fvc vmid vdd 0 rentrack_bias\n",
        f"Xidac fast_start {ports} ibias_dac itune vdd 0 rentrack_idac\n",
        f"Xgm vp vmid {fine} vdd 0 rentrack_fine_gm\n",
        # PUMP PARKED
        f"Vpd pd 0 0\nVup up 0 0\nVupb upb 0 {vdd}\nVdn dn 0 0\nVdnb dnb 0 {vdd}\n",
        f"Xcp up upb dn dnb pd {irep} vp vmid vdd 0 rentrack_cp\n",
        ring._device("Xfvc", "ibias_fvc", "ibias_fvc", "vdd", "vdd", "pfet_01v8", 2, 1),
    ]
    return lines


def wake_deck(corner, out_dir, wake):
    """bias, ring, idac, fine_gm and the parked pump; wake: from standby, otherwise held on."""
    vdd = corner.vdd
    en = (f"PWL(0 0 {EN_RISE:.4g} 0 {EN_RISE + 100e-12:.4g} {vdd})" if wake else f"{vdd}")
    lines = [f"rentrack bias wake, {corner.name}\n", corner.includes(),
             f"Vdd vdd 0 {vdd}\nVen en_src 0 {en}\n", ring._buffer("ben", "en_src", "en")]
    for k in range(4):
        lines.append(f"Vb{k} b{k} 0 {vdd if (BAND >> k) & 1 else 0}\n")
    # the logic keeps the ring's line filters shorted through standby and wake
    lines += [common.fast_start_source(vdd), f"Vshort short_src 0 {vdd}\n", ring._buffer("bshort", "short_src", "short")]
    lines += tuning_blocks(vdd, "irep", "ifine") + [
        "Xring en b0 b1 b2 b3 itune ifine irep short ck_div ck_out vdd 0 rentrack_ring\n",
        # LOADS
        "Xpre ck_div 0 0 vdd vdd pre_in sky130_fd_sc_hd__inv_2\n",
        "Xob ck_out 0 0 vdd vdd ob_in sky130_fd_sc_hd__inv_4\n",
    ]
    stop = WAKE_STOP if wake else HOLD_STOP
    lines.append(".control\n" + common.CONTROL_PREAMBLE + "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n")
    lines.append("save " + " ".join(WAKE_SAVED) + "\n")
    lines.append(f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}\n")
    lines.append(f"wrdata {out_dir}/wake.txt " + " ".join(WAKE_SAVED) + "\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def ring_input_lines():
    """The ring's itune diodes and pump replica with their source switches, renamed onto this bench's nets.

    They stay biased in standby, so the wake moves none of them.
    """
    lines = loop.ring_input_devices().splitlines()
    renamed = [re.sub(r"\b(itune|irep|dsrc|rsrc)\b", r"\1_r", re.sub(r"\bvss\b", "0", line)) for line in lines]
    return "\n".join(f"{line.split()[0]}_r {' '.join(line.split()[1:])}" for line in renamed) + "\n"


def slow_deck(corner, out_dir, mode):
    """The tuning blocks into the ring's input devices. mode: wake (from standby), held (enabled
    operating point only) or cold (supply ramp, then the logic's cold start with fast_start)."""
    vdd = corner.vdd
    fast_cycles = common.rtl_parameter("FAST_START_CYCLES")
    # fast_start is high through the operating point only (common.fast_start_source)
    opened = f"PWL(0 {vdd} 1n {vdd} 1.1n 0)"
    if mode == "wake":
        supply, en, fast = f"{vdd}", f"PWL(0 0 {SLOW_WAKE_AT:.6e} 0 {SLOW_WAKE_AT + 100e-12:.6e} {vdd})", opened
    elif mode == "held":
        supply, en, fast = f"{vdd}", f"{vdd}", opened
    elif mode == "cold":
        fall = COLD_AT + fast_cycles / F_REF
        supply = f"PWL(0 0 {SUPPLY_RISE:.6e} {vdd})"
        en = f"PWL(0 0 {COLD_AT:.6e} 0 {COLD_AT + 100e-12:.6e} {vdd})"
        fast = f"PWL(0 0 {COLD_AT:.6e} 0 {COLD_AT + 100e-12:.6e} {vdd} {fall:.6e} {vdd} {fall + 100e-12:.6e} 0)"
    else:
        raise BenchError(f"unknown slow run {mode!r}")
    lines = [f"rentrack bias {mode}, {corner.name}\n", corner.includes(),
             f"Vdd vdd 0 {supply}\nVen en_src 0 {en}\nVfast fast_src 0 {fast}\n",
             ring._buffer("ben", "en_src", "en"), ring._buffer("bfast", "fast_src", "fast_start")]
    lines += tuning_blocks(vdd, "irep_r") + [
        # RING INPUT
        "Vsense itune itune_r 0\n",
        ring_input_lines(),
    ]
    # Gear, because trap's step-to-step ringing of the branch currents after the wake edge barely
    # decays at 50 ns steps and read as a slow drift of 1.6% (bias note)
    lines.append(".control\nset num_threads=1\noption method=gear\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n")
    if mode == "held":
        lines.append("op\nprint i(vsense)\n")
    else:
        lines.append("save " + " ".join(SLOW_SAVED) + "\n")
        stop = SLOW_WAKE_AT + SLOW_STOP if mode == "wake" else SLOW_STOP
        lines.append(f"tran 1n {stop:.4e} 0 {SLOW_STEP:.3e}\n")
        lines.append(f"wrdata {out_dir}/slow.txt " + " ".join(SLOW_SAVED) + "\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


# RUNS

def run_slow(corner, mode):
    folder = corner.workdir(f"slow_{mode}")
    out = common.run_ngspice(slow_deck(corner, folder, mode), folder, "slow")
    if mode == "held":
        found = re.findall(r"^i\(vsense\)\s*=\s*(\S+)", out, re.M)
        if len(found) != 1 or not float(found[0]) > 0:
            raise BenchError(f"{folder}: no positive tuning current at the enabled operating point")
        return float(found[0])
    return ring.read_wrdata(folder / "slow.txt", SLOW_SAVED)


def run_dc(corner):
    folder = corner.workdir("dc")
    out = common.run_ngspice(dc_deck(corner), folder, "dc")
    columns = {}
    for name in ("i(vbase)", "i(vdac)", "i(vfvc)", "v(vmid)", "i(vdd)"):
        columns[name] = [float(m) for m in re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", out, re.M)]
    want = len(TEMPS)
    if any(len(columns[n]) != want for n in ("i(vbase)", "i(vdac)", "i(vfvc)")) or \
            len(columns["v(vmid)"]) != want + 1 or len(columns["i(vdd)"]) != want + 1:
        raise BenchError(f"{folder}: expected {want} operating points and one in standby")
    return columns


def run_wake(corner, wake):
    folder = corner.workdir("wake" if wake else "held")
    common.run_ngspice(wake_deck(corner, folder, wake), folder, "wake")
    return ring.read_wrdata(folder / "wake.txt", WAKE_SAVED)


def main(argv=None):
    parser = common.bench_parser("bias")
    parser.parse_args(argv)
    common.report_cpu_time("bias")
    corner = common.Corner("bias")
    begin = time.time()

    # longest first, and never more than two simulations at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        wake_job = pool.submit(run_wake, corner, True)
        held_job = pool.submit(run_wake, corner, False)
        slow_job = pool.submit(run_slow, corner, "wake")
        cold_job = pool.submit(run_slow, corner, "cold")
        dc_job = pool.submit(run_dc, corner)
        enabled_job = pool.submit(run_slow, corner, "held")
        held, woken, slow, cold = held_job.result(), wake_job.result(), slow_job.result(), cold_job.result()
        dc, enabled = dc_job.result(), enabled_job.result()

    # CURRENTS AND VMID AGAINST TEMPERATURE
    base = [x * 1e6 for x in dc["i(vbase)"]]
    dac = [x * 1e6 for x in dc["i(vdac)"]]
    fvc = [x * 1e6 for x in dc["i(vfvc)"]]
    vmid = dc["v(vmid)"][:len(TEMPS)]
    if min(base + dac + fvc) <= 0:
        raise BenchError("an output current of the bias flows the wrong way or not at all")
    at27 = TEMPS.index(27.0)
    print(f"corner {corner.name}: process {corner.process}, vdd {corner.vdd} V, outputs at itune {ITUNE_VOLTS} V "
          f"and {DIODE_DROP} V below the supply")
    print(f"{'temp C':>7}{'I_base uA':>11}{'I_dac uA':>10}{'I_fvc uA':>10}{'vmid V':>9}{'supply uA':>11}")
    for k, temp in enumerate(TEMPS):
        print(f"{temp:7g}{base[k]:11.2f}{dac[k]:10.3f}{fvc[k]:10.3f}{vmid[k]:9.4f}"
              f"{-dc['i(vdd)'][k] * 1e6:11.1f}")
    standby_ua = -dc["i(vdd)"][-1] * 1e6
    print(f"standby at {corner.temp:g} C: {standby_ua:.1f} uA from the supply, vmid {dc['v(vmid)'][-1]:.4f} V "
          f"(core, divider and vmid buffer stay on)")
    ratios = [b / base[at27] for b in base]
    dac_ratio = [d / b / (dac[at27] / base[at27]) for d, b in zip(dac, base)]
    print(f"I_base against 27 C: {ratios[0]:.3f} at -40 C, {ratios[-1]:.3f} at 125 C; I_dac/I_base moves "
          f"{(min(dac_ratio) - 1) * 100:+.2f} to {(max(dac_ratio) - 1) * 100:+.2f}% over temperature")

    # WAKE
    vdd = corner.vdd
    _, freqs = cycle_frequencies(held["time"], held["v(ck_div)"], vdd / 2, 10e-9)
    retained = float(np.mean(freqs[len(freqs) // 2:]))
    w_ends, w_freqs = cycle_frequencies(woken["time"], woken["v(ck_div)"], vdd / 2, EN_RISE)
    first_error = restart_error(w_freqs, retained)
    m_ends, m_freqs = window_frequencies(w_ends, w_freqs, RING_WINDOW)
    ring_ns, settled = ring_settle(m_ends, m_freqs, retained, RING_TOLERANCE, EN_RISE)
    last_error = m_freqs[-1] / retained - 1
    vmid_final = float(held["v(vmid)"][-1])
    vmid_ns = settle_time(woken["time"], woken["v(vmid)"], vmid_final, VMID_TOLERANCE, EN_RISE)
    first_edge = (w_ends[0] - 1.0 / w_freqs[0]) - EN_RISE
    blocks_ua = standby_draw(woken["time"], woken["i(vdd)"], EN_RISE) * 1e6
    print(f"wake at band {BAND}, code {CODE}, pump parked: ring restarts {first_edge * 1e9:.2f} ns after en, "
          f"first cycle {first_error * 100:+.2f}% from the retained {retained / 1e6:.2f} MHz, "
          + (f"within {RING_TOLERANCE * 100:g}% over {RING_WINDOW} cycles after {ring_ns * 1e9:.0f} ns" if settled else
             f"still {last_error * 100:+.3f}% at the end of the {WAKE_STOP * 1e9:.0f} ns run, so the printed "
             f"{ring_ns * 1e9:.0f} ns is a lower bound")
          + f"; vmid within {VMID_TOLERANCE * 1e3:g} mV of {vmid_final:.4f} V after {vmid_ns * 1e9:.0f} ns")
    print(f"standby draw of bias, ring, idac at code {CODE}, fine transconductor and parked pump: {blocks_ua:.1f} uA")

    # SLOW WAKE AND COLD START
    # Judged against each run's own steady end: the operating point is found with the filters
    # shorted, and any leakage into the open filters' lines would move them a little
    steady = steady_value(slow["time"], slow["i(vsense)"])
    slow_entry = last_entry_after(slow["time"], slow["i(vsense)"], steady, RING_TOLERANCE * steady,
                                  SLOW_WAKE_AT + WAKE_SPAN)
    if slow_entry is not None:
        ring_ns = max(ring_ns, slow_entry - SLOW_WAKE_AT)
        settled = True
    cold_final = steady_value(cold["time"], cold["i(vsense)"])
    cold_ns = settle_time(cold["time"], cold["i(vsense)"], cold_final, RING_TOLERANCE * cold_final, COLD_AT) * 1e9
    wait_ns = (common.rtl_parameter("BIAS_CYCLES") + common.rtl_parameter("RING_CYCLES")) / F_REF * 1e9
    print(f"slow wake after {SLOW_WAKE_AT * 1e6:.0f} us of standby, over {SLOW_STOP * 1e6:.0f} us, tuning current into a "
          f"copy of the ring's input devices: "
          + (f"within {RING_TOLERANCE * 100:g}% of its steady {steady * 1e6:.3f} uA from {WAKE_SPAN * 1e9:.0f} ns on"
             if slow_entry is None else
             f"last entered {RING_TOLERANCE * 100:g}% of its steady {steady * 1e6:.3f} uA at "
             f"{(slow_entry - SLOW_WAKE_AT) * 1e9:.0f} ns")
          + f"; the operating point with the filters shorted reads {(enabled / steady - 1) * 100:+.4f}% from it")
    print(f"cold start: supply ramp of {SUPPLY_RISE * 1e6:g} us, enable and fast_start at {COLD_AT * 1e6:g} us, "
          f"fast_start for {common.rtl_parameter('FAST_START_CYCLES')} cycles: tuning current within "
          f"{RING_TOLERANCE * 100:g}% of its steady {cold_final * 1e6:.3f} uA after {cold_ns:.0f} ns, against the logic's "
          f"bias and ring waits of {wait_ns:.0f} ns")

    common.emit("bias.ibase_ua", base[at27])
    common.emit("bias.ibase_cold_ratio", ratios[0])
    common.emit("bias.ibase_hot_ratio", ratios[-1])
    common.emit("bias.vmid_offset_mv", max(abs(v - vdd / 2) for v in vmid) * 1e3)
    common.emit("bias.standby_ua", standby_ua)
    common.emit("bias.standby_blocks_ua", blocks_ua, f"bias, ring, idac at code {CODE}, fine transconductor, parked pump")
    common.emit("bias.vmid_wake_ns", vmid_ns * 1e9)
    common.emit("bias.ring_wake_ns", ring_ns * 1e9, None if settled else "not settled in the run, a lower bound")
    common.emit("bias.restart_error_pct", abs(first_error) * 100)
    common.emit("bias.cold_start_ns", cold_ns, "from enable to the tuning current within 0.05%, fast_start included")
    print(f"simulated {len(TEMPS) + 2} operating points, {(WAKE_STOP + HOLD_STOP) * 1e9:.0f} ns of transient with the ring "
          f"and {SLOW_WAKE_AT * 1e6 + 2 * SLOW_STOP * 1e6:.0f} us with its input devices, "
          f"wall time {time.time() - begin:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        print(f"bias bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
