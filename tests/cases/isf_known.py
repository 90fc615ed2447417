#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import common  # noqa: E402
import isf  # noqa: E402
import ring  # noqa: E402

# An ideal tank with a cubic negative conductance, g1 V - g3 V^3, which settles at A = sqrt(4 g1 / 3 g3).
# Its g1 is a fiftieth of omega C, so the wave is a sine within a few tenths of a percent. The
# amplitude recovers over some 16 cycles, longer than the spacing, which leaves a sine's crossings
# where they are.
FREQUENCY = 100e6
CAPACITANCE = 1e-12
AMPLITUDE = 1.0
TANK_Q = 50      # omega C over g1
KICKS = 24
CHARGE = 10e-15  # a phase step of 0.01 rad at most
WIDTH = 1e-10    # a hundredth of the cycle
SPACING = 6
WINDOW = 3.0     # cycles read on each side of a kick, as the tank has two trains where the ring has ten
STEPS = 200


def tank():
    inductance = 1 / ((2 * math.pi * FREQUENCY) ** 2 * CAPACITANCE)
    g1 = 2 * math.pi * FREQUENCY * CAPACITANCE / TANK_Q
    g3 = 4 * g1 / (3 * AMPLITUDE ** 2)
    return inductance, g1, g3


def deck(out, pulses, stop):
    inductance, g1, g3 = tank()
    return "\n".join([
        "* LC tank with a behavioural negative conductance, kicked by known charges",
        "Vvss vss 0 0",
        f"L1 tank 0 {inductance:.6e} ic=0",
        f"C1 tank 0 {CAPACITANCE:.6e} ic={AMPLITUDE:g}",
        f"B1 0 tank I = {g1:.6e} * V(tank) - {g3:.6e} * V(tank) * V(tank) * V(tank)",
        *isf.kick_lines(pulses, WIDTH),
        ".control", common.CONTROL_PREAMBLE.strip(), "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        f"tran {1 / (STEPS * FREQUENCY):.4e} {stop:.4e} 0 {1 / (STEPS * FREQUENCY):.4e} uic",
        f"wrdata {out} v(tank)", ".endc", ".end", ""])


def slope(measured, expected):
    return float(np.sum(measured * expected) / np.sum(expected ** 2))


def main():
    corner = common.Corner("isf_known")
    folder = corner.workdir("tank")
    period = 1 / FREQUENCY
    plan = isf.kick_plan(0.75 * period, period, 3 * period, KICKS, nodes=("tank",), spacing=SPACING)
    times = np.array([t for t, _ in plan])
    charges = np.array([CHARGE if k % 2 == 0 else -CHARGE for k in range(len(plan))])
    stop = times[-1] + SPACING * period
    common.run_ngspice(deck(folder / "tank.txt", {"tank": list(zip(times, charges))}, stop), folder, "tank")
    wave = ring.read_wrdata(folder / "tank.txt", ["v(tank)"])
    t, v = wave["time"], wave["v(tank)"]
    isf.check_resolved(t, times, WIDTH)
    trains = [ring.crossing_times(t, v, 0.0, "rise"), ring.crossing_times(t, v, 0.0, "fall")]
    measured_period = isf.mean_period(trains[0][trains[0] < times[0]])
    amplitude = float(np.max(np.abs(v[(t > period) & (t < times[0])])))
    delays, phases, scatter = isf.kick_steps(trains, times, measured_period, window=WINDOW)
    margin = isf.check_measurable("tank", delays, scatter)
    h = isf.response(delays, measured_period, charges)
    expected = np.cos(2 * math.pi * phases / measured_period) / (CAPACITANCE * amplitude)
    positive, negative = charges > 0, charges < 0
    print(f"isf_known: ideal LC tank at {1 / measured_period / 1e6:.3f} MHz, amplitude {amplitude:.4f} V, "
          f"{len(plan)} kicks of +-{CHARGE * 1e15:g} fC over the cycle, against h = cos(phase) / (C A)")
    common.emit("isf_known.slope", slope(h, expected), "measured h over cos(phase) / (C A), fitted through zero")
    common.emit("isf_known.slope_positive", slope(h[positive], expected[positive]))
    common.emit("isf_known.slope_negative", slope(h[negative], expected[negative]))
    common.emit("isf_known.worst_pct", float(np.max(np.abs(h - expected)) * CAPACITANCE * amplitude * 100),
                "largest departure, in % of the largest h")
    common.emit("isf_known.phase_spread", float(np.ptp(phases) / measured_period), "of a cycle")
    common.emit("isf_known.kicks", len(plan))
    common.emit("isf_known.margin", margin, "largest step over the fits' scatter")
    common.emit("isf_known.amplitude_v", amplitude)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.BenchError as exc:
        print(f"isf_known: {exc}", file=sys.stderr)
        sys.exit(1)
