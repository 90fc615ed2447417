#!/usr/bin/env python3
import sys
import time
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from divider import integral, duty_cycles, edges, read_columns  # noqa: E402

DUTY_MHZ = (520.0, 720.0)
POWER_MHZ = 640.0
SETTLE_PERIODS = 3
RUN_PERIODS = 23
SOURCE_EDGE = 60e-12


def testbench(corner):
    vdd = corner.vdd
    return "\n".join([
        f"* rentrack output buffer testbench, {corner.name}",
        corner.includes(),
        f"vdrv drv 0 {vdd}",
        f"vbuf vbuf 0 {vdd}",
        "vck src 0 pulse(0 0 0 60p 60p 1n 2n)",

        # tap-like drive, about 40 ps edges
        "Xta src 0 0 drv drv tm sky130_fd_sc_hd__inv_2",
        "Xtb tm 0 0 drv drv tap sky130_fd_sc_hd__inv_4",
        "Cw_tap tap 0 3f",

        "Xdut tap out vbuf 0 rentrack_outbuf",

        # sampler and 200 um of route
        "Xsampler out 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2",
        "Cw_out out 0 20f",
    ]) + "\n"


def control(corner):
    lines = [common.CONTROL_PREAMBLE, "set wr_singlescale", "set wr_vecnames"]
    for mhz in DUTY_MHZ + (POWER_MHZ,):
        period = 1e-6 / mhz
        width = period / 2 - SOURCE_EDGE
        lines += [
            f"alter @vck[pulse] = [ 0 {corner.vdd} 0.2n {SOURCE_EDGE} {SOURCE_EDGE} {width:.6e} {period:.6e} ]",
            f"tran {period / 50:.4e} {0.2e-9 + RUN_PERIODS * period:.4e}",
            f"wrdata run_f{int(mhz)}.txt v(tap) v(out) i(vbuf)",
        ]
    return "\n".join(lines)


def analyse(path, vdd):
    columns = read_columns(path)
    time_s = columns["time"]
    rise = edges(time_s, columns["v(out)"], vdd / 2)
    if rise.size < SETTLE_PERIODS + 3:
        raise common.BenchError(f"{path}: output made {rise.size} rising edges")
    start, end = rise[SETTLE_PERIODS], rise[-1]
    keep = (time_s >= start) & (time_s <= end)
    out_duty = duty_cycles(time_s[keep], columns["v(out)"][keep], vdd / 2)
    in_duty = duty_cycles(time_s[keep], columns["v(tap)"][keep], vdd / 2)
    charge = integral(columns["i(vbuf)"][keep], time_s[keep])
    return {"duty": out_duty, "tap_duty": in_duty, "power_mw": -charge / (end - start) * vdd * 1e3,
            "tap_edges": rise.size}


def main(argv=None):
    common.bench_parser("outbuf", "Duty cycle and power of the output buffer").parse_args(argv)
    common.report_cpu_time("outbuf")
    started = time.time()
    corner = common.Corner("outbuf")
    folder = corner.workdir("run")
    deck = testbench(corner) + ".control\n" + control(corner) + "\n.endc\n.end\n"
    common.run_ngspice(deck, folder, name="outbuf")
    results = {mhz: analyse(folder / f"run_f{int(mhz)}.txt", corner.vdd) for mhz in DUTY_MHZ + (POWER_MHZ,)}

    worst = None
    print(f"outbuf: corner {corner.name} ({corner.process}, {corner.vdd} V, {corner.temp} C), schematic")
    for mhz, result in results.items():
        low, high = result["duty"].min(), result["duty"].max()
        print(f"  {mhz:.0f} MHz: output duty {low:.2f} to {high:.2f} %, tap duty {result['tap_duty'].mean():.2f} %, "
              f"{result['power_mw']:.3f} mW")
        if mhz in DUTY_MHZ:
            for value in (low, high):
                if worst is None or abs(value - 50) > abs(worst - 50):
                    worst = value
    print(f"  simulated: {len(results)} points of {RUN_PERIODS} periods at {corner.temp:g} C; "
          f"wall time {time.time() - started:.0f} s")
    common.emit("outbuf.duty_pct", worst, "farthest from 50 % at 520 and 720 MHz")
    common.emit("outbuf.power_mw", results[POWER_MHZ]["power_mw"], "640 MHz into 250 fF and 20 fF of route")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.BenchError as exc:
        print(f"outbuf: {exc}", file=sys.stderr)
        sys.exit(1)
