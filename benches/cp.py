#!/usr/bin/env python3
import math
import re
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

IREP = 20e-6  # I_ring/10 at the mid code
OFFSETS_MV = (-150, -100, -50, 0, 50, 100, 150)
END_TEMPS = (-40.0, 125.0)
PERIOD = 25e-9  # 40 MHz reference
START = 2e-9  # pulse start within each cycle
WIDE = 5e-9
NARROW = 0.4e-9  # both outputs of a tri-state PFD are high for its reset time
EDGE = 50e-12
# pattern of each pair of cycles: (up width, dn width); the second cycle of a pair is measured
PATTERNS = (("both", NARROW, NARROW), ("up", WIDE, NARROW), ("down", NARROW, WIDE))


# MEASUREMENT

_number = common.finite


def pump_currents(charge, up_width, down_width):
    """Up and down currents from the charge delivered in three cycles.

    Each argument maps "both", "up" and "down" to that cycle's value: the charge into vp
    (C) and the measured up and dn pulse widths (s). Charge from the edges and from Rp
    is the same in every cycle and drops out of the differences.
    """
    for name, table in (("charge", charge), ("up width", up_width), ("down width", down_width)):
        if not isinstance(table, dict):
            raise common.BenchError(f"{name} must map pattern names to values")
        for pattern in ("both", "up", "down"):
            if pattern not in table:
                raise common.BenchError(f"{name} for pattern '{pattern}' is missing")
    q = {k: _number(charge[k], f"charge '{k}'") for k in ("both", "up", "down")}
    wu = {k: _number(up_width[k], f"up width '{k}'") for k in ("both", "up", "down")}
    wd = {k: _number(down_width[k], f"down width '{k}'") for k in ("both", "up", "down")}
    up_extra = wu["up"] - wu["both"]
    down_extra = wd["down"] - wd["both"]
    if up_extra <= 0 or down_extra <= 0:
        raise common.BenchError("the wide pulses are not wider than the narrow ones")
    if abs(wd["up"] - wd["both"]) > 0.05 * down_extra or abs(wu["down"] - wu["both"]) > 0.05 * up_extra:
        raise common.BenchError("the narrow pulses changed width between cycles")
    up = (q["up"] - q["both"]) / up_extra
    down = -(q["down"] - q["both"]) / down_extra
    return up, down


def worst_mismatch_pct(pairs):
    """Largest |up - down| over their mean, in %, from (up, down) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise common.BenchError("no up and down currents")
    worst = None
    for up, down in pairs:
        up, down = _number(up, "up current"), _number(down, "down current")
        mean = 0.5 * (up + down)
        if up <= 0 or down <= 0:
            raise common.BenchError(f"pump current of the wrong sign (up {up:g}, down {down:g})")
        value = 100.0 * abs(up - down) / mean
        worst = value if worst is None else max(worst, value)
    return worst


def park_error_mv(pairs):
    """Largest |vp - vmid| in mV from (vp, vmid) pairs in V."""
    pairs = list(pairs)
    if not pairs:
        raise common.BenchError("no parked voltages")
    return max(1000.0 * abs(_number(vp, "vp") - _number(vmid, "vmid")) for vp, vmid in pairs)


def parse_figures(text):
    """{name: value} from 'name = value' lines that ngspice echoed or measured."""
    found = {}
    for match in re.finditer(r"^(\w+)\s*=\s*(\S+)", text, re.M):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return found


# DECK

def _pwl(widths_by_cycle, vdd):
    points = [(0.0, 0.0)]
    for cycle, width in enumerate(widths_by_cycle):
        start = cycle * PERIOD + START
        points += [(start, 0.0), (start + EDGE, vdd), (start + EDGE + width, vdd),
                   (start + 2 * EDGE + width, 0.0)]
    return "pwl(" + " ".join(f"{t:.4e} {v:g}" for t, v in points) + ")"


def testbench(corner, parked):
    vdd = corner.vdd
    up_widths = [w for _, up, _ in PATTERNS for w in (up, up)]
    down_widths = [w for _, _, down in PATTERNS for w in (down, down)]
    lines = [f"* rentrack pump testbench, {corner.name}, {'parked' if parked else 'pumping'}",
             corner.includes(),
             f"Vdd vdd 0 {vdd}", f"Vdrv drv 0 {vdd}",
             f"Vbias_en bias_en_in 0 {vdd}",
             "Xbias_en bias_en_in 0 0 drv drv bias_en sky130_fd_sc_hd__buf_2",
             f"Vcp_en cp_en_in 0 {0 if parked else vdd}",
             "Xcp_en cp_en_in 0 0 drv drv cp_en sky130_fd_sc_hd__buf_2", ""]

    # PFD-like outputs: each pair comes from two kit inverters in a row
    if parked:
        lines += ["Vup_src up_src 0 0", "Vdn_src dn_src 0 0"]
    else:
        lines += [f"Vup_src up_src 0 {_pwl(up_widths, vdd)}",
                  f"Vdn_src dn_src 0 {_pwl(down_widths, vdd)}"]
    lines += [
        "Xup1 up_src 0 0 drv drv upb sky130_fd_sc_hd__inv_2",
        "Xup2 upb 0 0 drv drv up sky130_fd_sc_hd__inv_2",
        "Xdn1 dn_src 0 0 drv drv dnb sky130_fd_sc_hd__inv_2",
        "Xdn2 dnb 0 0 drv drv dn sky130_fd_sc_hd__inv_2",
        "Cw_up up 0 5f", "Cw_upb upb 0 5f", "Cw_dn dn 0 5f", "Cw_dnb dnb 0 5f",
        "",
        common.fast_start_source(vdd).strip(),
        "Xbias bias_en fast_start ibase ibias_dac ibias_fvc vmid vdd 0 rentrack_bias",
        "Xcp up upb dn dnb cp_en iref vp vmid vdd 0 rentrack_cp",
        "Xgm vp vmid ifine vdd 0 rentrack_fine_gm",
        "Xdac_ref ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "Xfvc_ref ibias_fvc ibias_fvc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        # itune stand-in, the ring's diode input
        "Vbase ibase itune 0",
        "Vfine ifine itune 0",
        "Xitune itune itune 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.6 ps=40.6",
        # irep stand-in, an NMOS mirror as in the ring
        f"Iirep vdd irep_ref {IREP}",
        "Xirep_ref irep_ref irep_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Xirep iref_meas irep_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Virep iref iref_meas 0",
        "Cw_vp vp 0 10f", "Cw_vmid vmid 0 20f", "Cw_iref iref 0 20f", "Cw_itune itune 0 30f",
    ]
    if not parked:
        # vp held at vmid plus an offset; the source takes the pump's charge
        lines += ["Evp vp_ref 0 vmid 0 1", "Vforce vp vp_ref 0"]
    return "\n".join(lines) + "\n"


def pump_control(group, vdd):
    half = vdd / 2
    stop = len(PATTERNS) * 2 * PERIOD
    body = ["set num_threads=1", "option method=trap", "option klu", "option reltol=1e-4 abstol=1e-13"]
    for tag, temp in group:
        body.append(f"option temp={temp}")
        for index, offset in enumerate(OFFSETS_MV):
            body += [f"alter vforce dc={offset / 1000:g}", f"tran 5p {stop:.4e} 0 20p"]
            for number, (name, _, _) in enumerate(PATTERNS):
                cycle = 2 * number + 1
                edge = cycle + 1
                label = f"{tag}_{index}_{name}"
                body += [
                    f"meas tran q_{label} integ i(vforce) from={cycle * PERIOD:.4e} to={(cycle + 1) * PERIOD:.4e}",
                    f"meas tran iref_{label} avg i(virep) from={cycle * PERIOD:.4e} to={(cycle + 1) * PERIOD:.4e}",
                    f"meas tran wu_{label} trig v(up) val={half} rise={edge} targ v(up) val={half} fall={edge}",
                    f"meas tran wd_{label} trig v(dn) val={half} rise={edge} targ v(dn) val={half} fall={edge}",
                ]
    return ".control\n" + "\n".join(body) + "\n.endc\n.end\n"


def park_control(temps):
    body = ["set num_threads=1", "option klu"]
    for tag, temp in temps:
        body += [f"option temp={temp}", "op", "let vp_now = v(vp)", "let vmid_now = v(vmid)",
                 f"echo vp_{tag} = $&vp_now", f"echo vmid_{tag} = $&vmid_now"]
    return ".control\n" + "\n".join(body) + "\n.endc\n.end\n"


def main(argv=None):
    common.bench_parser("cp", "Charge pump: current, up/down match, parking").parse_args(argv)
    common.report_cpu_time("cp")
    started = time.time()
    corner = common.Corner("cp")

    temps = sorted({float(corner.temp), *END_TEMPS})
    tags = [(f"t{k}", temp) for k, temp in enumerate(temps)]
    texts, failures = {}, []

    def worker(name, deck):
        try:
            texts[name] = common.run_ngspice(deck, corner.workdir(name), name)
        except common.BenchError as exc:
            failures.append(exc)

    pumping = testbench(corner, parked=False)
    jobs = [("pump0", pumping + pump_control(tags[0::2], corner.vdd)),
            ("pump1", pumping + pump_control(tags[1::2], corner.vdd) if tags[1::2] else None)]
    threads = [threading.Thread(target=worker, args=job) for job in jobs if job[1]]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[0]
    worker("park", testbench(corner, parked=True) + park_control(tags))
    if failures:
        raise failures[0]

    found = parse_figures("\n".join(texts.values()))
    currents = {}
    for tag, temp in tags:
        for index, offset in enumerate(OFFSETS_MV):
            tables = []
            for prefix in ("q", "wu", "wd"):
                table = {}
                for name, _, _ in PATTERNS:
                    key = f"{prefix}_{tag}_{index}_{name}"
                    if key not in found:
                        raise common.BenchError(f"measurement {key} missing at {temp:g} C, {offset} mV")
                    table[name] = found[key]
                tables.append(table)
            currents[(temp, offset)] = pump_currents(*tables)
    parked = []
    for tag, temp in tags:
        if f"vp_{tag}" not in found or f"vmid_{tag}" not in found:
            raise common.BenchError(f"parked voltages missing at {temp:g} C")
        parked.append((found[f"vp_{tag}"], found[f"vmid_{tag}"]))

    up0, down0 = currents[(float(corner.temp), 0)]
    here = [tag for tag, temp in tags if temp == float(corner.temp)][0]
    iref_key = f"iref_{here}_{OFFSETS_MV.index(0)}_both"
    if iref_key not in found:
        raise common.BenchError("iref current missing")
    iref = found[iref_key]
    mismatch = worst_mismatch_pct(currents.values())
    park = park_error_mv(parked)

    print(f"cp: corner {corner.name} ({corner.process}, {corner.vdd} V), schematic, irep {IREP * 1e6:g} uA")
    for temp in temps:
        row = " ".join(f"{offset:+d}:{currents[(temp, offset)][0] * 1e6:.2f}/{currents[(temp, offset)][1] * 1e6:.2f}"
                       for offset in OFFSETS_MV)
        print(f"  {temp:6.1f} C up/down uA at vp - vmid (mV) {row}")
    for (tag, temp), (vp, vmid) in zip(tags, parked):
        print(f"  {temp:6.1f} C parked: vp {vp:.4f} V, vmid {vmid:.4f} V")
    print(f"  simulated: {len(OFFSETS_MV)} offsets x {len(temps)} temperatures "
          f"({', '.join(f'{t:g}' for t in temps)} C), {len(PATTERNS) * 2} reference cycles "
          f"({len(PATTERNS) * 2 * PERIOD * 1e9:.0f} ns) each, plus a DC park point a temperature; "
          f"wall time {time.time() - started:.0f} s")

    common.emit("cp.icp_ua", 0.5 * (up0 + down0) * 1e6, f"mean of up and down at vp = vmid, {corner.temp:g} C")
    common.emit("cp.icp_over_iref", 0.5 * (up0 + down0) / iref, f"iref {iref * 1e6:.2f} uA from the irep stand-in")
    common.emit("cp.mismatch_pct", mismatch, "largest |up - down| / mean over the offsets and temperatures")
    common.emit("cp.park_error_mv", park, "largest |vp - vmid| with en low, irep still pulling")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.BenchError as exc:
        print(f"cp: {exc}", file=sys.stderr)
        sys.exit(1)
