#!/usr/bin/env python3
import math
import re
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

UNITS = 31
UNIT_LSB = 32
FULL_SCALE = UNITS * UNIT_LSB + UNIT_LSB - 1  # 1023
END_TEMPS = (-40.0, 125.0)
LOAD = "sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.6 ps=40.6"


# MEASUREMENT

def code_bits(code):
    """Thermometer and binary inputs for one code: (t0..t30, d0..d4) as 0/1 lists."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= FULL_SCALE:
        raise common.BenchError(f"code {code!r} is not an integer in 0..{FULL_SCALE}")
    units, binary = divmod(code, UNIT_LSB)
    return [1 if k < units else 0 for k in range(UNITS)], [(binary >> k) & 1 for k in range(5)]


def sweep_codes():
    """Codes the bench simulates: both ends, every binary carry and both sides of every unit carry."""
    codes = {0, FULL_SCALE}
    for bit in range(5):
        codes.update({(1 << bit) - 1, 1 << bit})
    for unit in range(1, UNITS + 1):
        codes.update({unit * UNIT_LSB - 1, unit * UNIT_LSB})
    return sorted(codes)


def dac_figures(currents):
    """Span, end-point LSB, worst unit carry and worst DNL from {code: current in A}.

    Carry and DNL errors are in LSB, signed, and the worst is the largest magnitude.
    Every step between two simulated adjacent codes counts towards the DNL.
    """
    if not isinstance(currents, dict) or not currents:
        raise common.BenchError("no DAC currents")
    table = {}
    for code, value in currents.items():
        code_bits(code)
        try:
            value = float(value)
        except (TypeError, ValueError) as exc:
            raise common.BenchError(f"current at code {code} is not a number") from exc
        if not math.isfinite(value):
            raise common.BenchError(f"current at code {code} is not finite")
        table[code] = value
    for code in (0, FULL_SCALE):
        if code not in table:
            raise common.BenchError(f"code {code} was not simulated")
    span = table[FULL_SCALE] - table[0]
    if span <= 0:
        raise common.BenchError("full scale does not exceed zero code")
    lsb = span / FULL_SCALE

    carries = {}
    for unit in range(1, UNITS + 1):
        low, high = unit * UNIT_LSB - 1, unit * UNIT_LSB
        if low not in table or high not in table:
            raise common.BenchError(f"unit carry {low} to {high} was not simulated")
        carries[high] = (table[high] - table[low]) / lsb - 1.0
    steps = {code: (table[code] - table[code - 1]) / lsb - 1.0
             for code in table if code - 1 in table}
    worst_carry = max(carries.values(), key=abs)
    worst_step = max(steps.values(), key=abs)
    return {"span": span, "lsb": lsb, "carries": carries, "steps": steps,
            "worst_carry": worst_carry, "dnl": worst_step}


def parse_currents(text, temp_tags):
    """{tag: {code: current}} from lines 'i_<tag>_<code> = value' in an ngspice log."""
    found = {}
    for match in re.finditer(r"^i_(\w+?)_(\d+) = (\S+)\s*$", text, re.M):
        tag, code, value = match.group(1), int(match.group(2)), match.group(3)
        try:
            found.setdefault(tag, {})[code] = float(value)
        except ValueError as exc:
            raise common.BenchError(f"garbled current for code {code}: {value}") from exc
    for tag in temp_tags:
        if tag not in found:
            raise common.BenchError(f"no currents printed for run {tag}")
    return found


# DECK

def testbench(corner):
    vdd = corner.vdd
    inputs = [f"t{k}" for k in range(UNITS)] + [f"d{k}" for k in range(5)]
    lines = [f"* rentrack idac testbench, {corner.name}", corner.includes(),
             f"Vdd vdd 0 {vdd}", f"Vdrv drv 0 {vdd}", f"Ven_in en_in 0 {vdd}",
             "Xen en_in 0 0 drv drv en sky130_fd_sc_hd__buf_2", ""]

    # code inputs through kit buffers, as from the logic
    for name in inputs:
        lines += [f"Vc_{name} c_{name} 0 0",
                  f"Xbuf_{name} c_{name} 0 0 drv drv {name} sky130_fd_sc_hd__buf_2",
                  f"Cw_{name} {name} 0 5f"]
    lines += [
        "",
        "Vfast fast_start 0 0",
        "Vf0 f0 0 0", "Vf1 f1 0 0", "Vf2 f2 0 0",
        "Xbias en fast_start ibase ibias_dac ibias_gm ibias_fvc vmid vdd 0 rentrack_bias",
        f"Xdac en fast_start {' '.join(inputs)} f0 f1 f2 ibias_dac idac vdd 0 rentrack_idac",
        "Xgm_ref ibias_gm ibias_gm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "Xfvc_ref ibias_fvc ibias_fvc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "Vmeas idac itune 0",
        "Vbase ibase itune 0",
        # itune stand-in: the ring's diode input, carrying I_base as well
        f"Xitune itune itune 0 0 {LOAD}",
        "Cw_itune itune 0 30f",
        "",
    ]
    return "\n".join(lines) + "\n"


def control(codes, temps, vdd):
    names = [f"t{k}" for k in range(UNITS)] + [f"d{k}" for k in range(5)]
    # The 16-high stack of d0 needs tight tolerances: at ngspice's defaults its
    # current came out 5% of an LSB off.
    body = ["set num_threads=1", "option method=trap", "option klu", "option reltol=1e-5 abstol=1e-14 vntol=1e-8"]
    for tag, temp in temps:
        body.append(f"option temp={temp}")
        previous = [0] * len(names)
        for code in codes:
            therm, binary = code_bits(code)
            bits = therm + binary
            for name, old, new in zip(names, previous, bits):
                if old != new:
                    body.append(f"alter vc_{name} dc={vdd if new else 0}")
            previous = bits
            body += ["op", "let i_meas = i(vmeas)", f"echo i_{tag}_{code} = $&i_meas"]
        for name, old in zip(names, previous):
            if old:
                body.append(f"alter vc_{name} dc=0")
    return ".control\n" + "\n".join(body) + "\n.endc\n.end\n"


def main(argv=None):
    common.bench_parser("idac", "Current DAC: span, LSB, unit carries and DNL").parse_args(argv)
    started = time.time()
    corner = common.Corner("idac")

    temps = sorted({float(corner.temp), *END_TEMPS})
    tags = [(f"t{k}", temp) for k, temp in enumerate(temps)]
    codes = sweep_codes()
    bench = testbench(corner)
    groups = [tags[0::2], tags[1::2]]
    texts, failures = {}, []

    def worker(index, group):
        try:
            deck = bench + control(codes, group, corner.vdd)
            texts[index] = common.run_ngspice(deck, corner.workdir(f"sweep{index}"), "sweep")
        except common.BenchError as exc:
            failures.append(exc)

    threads = [threading.Thread(target=worker, args=(k, group)) for k, group in enumerate(groups) if group]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[0]
    found = parse_currents("\n".join(texts.values()), [tag for tag, _ in tags])

    results = {}
    for tag, temp in tags:
        if set(found[tag]) != set(codes):
            raise common.BenchError(f"run at {temp:g} C printed {len(found[tag])} of {len(codes)} codes")
        results[temp] = dac_figures(found[tag])
    here = results[float(corner.temp)]
    worst_carry = max((r["worst_carry"] for r in results.values()), key=abs)
    worst_dnl = max((r["dnl"] for r in results.values()), key=abs)
    mismatch = _mismatch_on(corner)

    print(f"idac: corner {corner.name} ({corner.process}, {corner.vdd} V), schematic, "
          f"mismatch {'on, seed ' + str(corner.seed) if mismatch else 'switch not set in the header'}")
    for temp in temps:
        r = results[temp]
        carries = " ".join(f"{r['carries'][32 * u]:+.2f}" for u in range(1, UNITS + 1))
        print(f"  {temp:6.1f} C: span {r['span'] * 1e6:.2f} uA, LSB {r['lsb'] * 1e9:.2f} nA, "
              f"worst carry {r['worst_carry']:+.3f} LSB, DNL {r['dnl']:+.3f} LSB")
        print(f"           carry errors (LSB) at 32..992: {carries}")
    print(f"  simulated: {len(codes)} DC points at each of {', '.join(f'{t:g}' for t in temps)} C "
          f"into an NMOS diode (W=20 L=0.3) that also takes I_base; no transient time; "
          f"wall time {time.time() - started:.0f} s")

    common.emit("idac.span_ua", here["span"] * 1e6, f"at {corner.temp:g} C")
    common.emit("idac.lsb_na", here["lsb"] * 1e9, f"end-point LSB at {corner.temp:g} C")
    common.emit("idac.worst_carry_lsb", abs(worst_carry),
                f"largest unit-carry error magnitude over {', '.join(f'{t:g}' for t in temps)} C "
                f"(signed {worst_carry:+.3f})")
    common.emit("idac.dnl_lsb", abs(worst_dnl), f"largest DNL magnitude over the simulated steps (signed {worst_dnl:+.3f})")
    return 0


def _mismatch_on(corner):
    text = corner.header.read_text()
    return bool(re.search(r"MC_MM_SWITCH\s*=\s*1\b", text) or re.search(r"^\.lib\s+\S+\s+\w+_mm\s*$", text, re.M))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.BenchError as exc:
        print(f"idac: {exc}", file=sys.stderr)
        sys.exit(1)
