import argparse
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import linear, loop, measure  # noqa: E402
from model.params import ki_checked, nominal, rp_for_k  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PLOT = ROOT / "doc" / "plots" / "model_bandwidth.png"

K_TARGET = 0.21
R_G = 3.2e3
ICP_RATIO = 0.1
RIPPLE_POLE = 7e6
CODE_LOW = 102   # 10% of the DAC span
CODE_HIGH = 921  # 90% of the DAC span

# Random jitter estimate, not a measurement: the ring's period jitter is set so
# the locked loop shows about 6 ps rms of phase error with the reference's 1 ps.
RING_JITTER = 0.85e-12
REF_JITTER = 1.0e-12


def cases(alpha, jitter, ki_track, k_target=K_TARGET):
    noise = dict(ring_jitter=RING_JITTER, ref_jitter=REF_JITTER) if jitter else {}
    common = dict(alpha=alpha, r_g=R_G, icp_ratio=ICP_RATIO, ki_track=ki_track, **noise)
    fixed = ICP_RATIO * float(nominal(**common).ring.current(512))
    k = k_target
    return [
        ("K -15%", nominal(k=0.85 * k, **common)),
        ("nominal", nominal(k=k, **common)),
        ("K +15%", nominal(k=1.15 * k, **common)),
        ("pole 6 MHz", nominal(k=k, ripple_pole=6e6, **common)),
        ("pole 8 MHz", nominal(k=k, ripple_pole=8e6, **common)),
        ("code 10%", nominal(k=k, lock_code=CODE_LOW, **common)),
        ("code 90%", nominal(k=k, lock_code=CODE_HIGH, **common)),
        ("code 10%, fixed I_cp", nominal(k=k, lock_code=CODE_LOW, icp_fixed=fixed, **common)),
        ("code 90%, fixed I_cp", nominal(k=k, lock_code=CODE_HIGH, icp_fixed=fixed, **common)),
    ]


def evaluate(item):
    name, params = item
    k = linear.gain(params)
    sampled = linear.figures(params, form="sampled")
    continuous = linear.figures(params, form="continuous")
    result = measure.bandwidth(params)
    return dict(name=name, params=params, k=k, crossover=params.f_ref * k / (2 * math.pi),
                sampled=sampled, continuous=continuous, measured=result)


def timing(alpha, k, ki_track):
    params = nominal(alpha=alpha, k=k, ki_track=ki_track)
    loop.phase_step(params, 0.5, 4)
    start = time.perf_counter()
    loop.phase_step(params, 0.5, int(round(1.5e-6 * params.f_ref)))
    step = time.perf_counter() - start

    cycles = int(round(10e-3 * params.f_ref))
    drift = (np.array([0.0, 10e-3]), np.array([1.0, 0.94]))
    start = time.perf_counter()
    run = loop.simulate(params, cycles, drift=drift)
    ramp = time.perf_counter() - start
    return step, ramp, run


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, index in zip(axes, (0, 1)):
        for item in results:
            sweep = item["measured"].sweeps[index]
            axis.semilogx(sweep.freq / 1e6, 20 * np.log10(np.abs(sweep.transfer)), label=item["name"], lw=1)
        axis.axhline(-3, color="k", lw=0.5, ls="--")
        axis.set_title(f"event model, {sweep.amplitude_ui:g} UI modulation", fontsize=9)
        axis.set_xlabel("modulation frequency (MHz)")
        axis.grid(True, which="both", lw=0.3)
        axis.set_ylim(-20, 6)
    axes[0].set_ylabel("phase transfer (dB)")
    axes[1].legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rp for a proportional gain K and the loop bandwidth around it.")
    parser.add_argument("--alpha", type=float, default=0.9, help="d ln f / d ln I of the ring")
    parser.add_argument("--no-jitter", action="store_true", help="run without the random jitter estimate")
    parser.add_argument("--k", type=float, default=K_TARGET, help="proportional gain K to centre on")
    parser.add_argument("--ki-track", type=float, default=1 / 64, help="tracking Ki in LSB")
    parser.add_argument("--plot", type=Path, default=PLOT)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    if not math.isfinite(args.alpha) or not 0.3 <= args.alpha <= 1.5:
        parser.error(f"alpha {args.alpha} is outside 0.3 to 1.5")
    if not math.isfinite(args.k) or not 0.05 <= args.k <= 0.5:
        parser.error(f"K {args.k} is outside 0.05 to 0.5")
    if not 1 <= args.workers <= 2:
        parser.error("workers must be 1 or 2")

    wall = time.perf_counter()
    rp = rp_for_k(args.k, args.alpha, R_G, ICP_RATIO)
    cr = 1.0 / (2 * math.pi * rp * RIPPLE_POLE)
    print(f"alpha = {args.alpha:g}, R_g = {R_G / 1e3:g} kohm, I_cp/I_ring = {ICP_RATIO:g}, "
          f"tracking Ki = 1/{round(1 / args.ki_track)} LSB")
    print(f"Rp = {rp / 1e3:.3f} kohm and Cr = {cr * 1e12:.3f} pF for K = {args.k:g} and a {RIPPLE_POLE / 1e6:g} MHz ripple pole")
    print("random jitter: " + ("none" if args.no_jitter else
          f"estimate, ring period {RING_JITTER * 1e12:g} ps rms, reference {REF_JITTER * 1e12:g} ps rms, seed 1"))
    print()

    try:
        ki_checked("ki_track", args.ki_track)
    except ValueError as error:
        parser.error(str(error))
    items = cases(args.alpha, not args.no_jitter, args.ki_track, args.k)
    if args.workers > 1:
        with ProcessPoolExecutor(max_workers=args.workers) as pool:
            results = list(pool.map(evaluate, items))
    else:
        results = [evaluate(item) for item in items]

    header = (f"{'case':<22}{'Rp kohm':>8}{'K':>7}{'f_c MHz':>9}{'lin MHz':>9}{'T/2 MHz':>9}"
              f"{'0.02UI MHz':>11}{'dB':>6}{'0.005UI MHz':>12}{'dB':>6}{'worse MHz':>10}{'dB':>6}")
    print(header)
    for item in results:
        measured = item["measured"]
        high, low = measured.sweeps
        print(f"{item['name']:<22}{item['params'].r_p / 1e3:>8.3f}{item['k']:>7.3f}{item['crossover'] / 1e6:>9.3f}"
              f"{item['sampled'][0] / 1e6:>9.3f}{item['continuous'][0] / 1e6:>9.3f}"
              f"{high.bandwidth / 1e6:>11.3f}{high.peaking:>6.2f}{low.bandwidth / 1e6:>12.3f}{low.peaking:>6.2f}"
              f"{measured.bandwidth / 1e6:>10.3f}{measured.peaking:>6.2f}")
    print()
    print("lin: sampled linear model, proportional path only; T/2: continuous model with the half-cycle delay;")
    print("0.02UI, 0.005UI: event model with sinusoidal reference modulation; worse: worse of the two.")

    step, ramp, run = timing(args.alpha, args.k, args.ki_track)
    print()
    print(f"run time, 1.5 us phase step: {step * 1e3:.1f} ms")
    print(f"run time, 10 ms ramp at 40 MHz (ring drifting -6%): {ramp:.2f} s, "
          f"{run.slips} slips, peak phase error {np.max(np.abs(run.error_ui)):.4f} UI, "
          f"code {run.code[0]:.0f} to {run.code[-1]:.0f}")

    plot(results, args.plot)
    print(f"plot: {args.plot}")
    print(f"wall time {time.perf_counter() - wall:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
