#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import common  # noqa: E402
import edges  # noqa: E402

BOLTZMANN = 1.380649e-23
OHMS = 10e3
FARAD = 20e-15
EXTRA = 10e-15
GAMMA = 2 / 3  # the long-channel factor of the hand figure 4kT gamma gm
INVERTER = ("Xinv probe_in 0 0 vdd vdd probe_out sky130_fd_sc_hd__inv_2\n"
            "Xload probe_out 0 0 vdd vdd load sky130_fd_sc_hd__inv_2\n")
DEVICES = {"x0": "nfet_01v8", "x1": "pfet_01v8_hvt", "x2": "nfet_01v8", "x3": "pfet_01v8_hvt"}


def transconductances(corner, level, folder):
    """gm of the inverter's four devices with its input at level and its output at mid supply."""
    lines = [f"* inv_2 transconductances at {corner.name}", corner.includes().rstrip(), INVERTER.rstrip(),
             f"Vdd vdd 0 {corner.vdd:g}", f"Vin probe_in 0 {level:.9g}", f"Vhold probe_out 0 {corner.vdd / 2:g}",
             ".control", "set num_threads=1", f"option temp={corner.temp:g}", "op"]
    for name, model in DEVICES.items():
        lines += [f"let gm_{name} = @m.xinv.{name}.msky130_fd_pr__{model}[gm]", f"print gm_{name}"]
    out = common.run_ngspice("\n".join(lines + [".endc", ".end", ""]), folder, "gm")
    found = common.values(out, [f"gm_{name}" for name in DEVICES])
    return {name: common.finite(found[f"gm_{name}"], f"gm of {name}") for name in DEVICES}


def transfer_midpoint(corner, folder):
    """The input at which the inverter's free output crosses mid supply."""
    deck = "".join([f"* inv_2 transfer curve at {corner.name}\n", corner.includes(), INVERTER,
                    f"Vdd vdd 0 {corner.vdd:g}\nVin probe_in 0 0\n",
                    ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n",
                    f"option temp={corner.temp:g}\ndc Vin 0 {corner.vdd:g} {edges.SWEEP_STEP:g}\n",
                    "wrdata transfer.txt v(probe_out)\n.endc\n.end\n"])
    common.run_ngspice(deck, folder, "transfer")
    inputs, outputs = edges.read_sweep(Path(folder) / "transfer.txt", "v(probe_out)")
    return edges.crossing_input(inputs, outputs, corner.vdd / 2)[0]


def stage(corner, circuit, name):
    folder = corner.workdir(name)
    level, inverting, _ = edges.switching_point(corner, circuit, folder)
    s_i, farad, siemens, _, _ = edges.noise_point(corner, circuit, (level, None), folder)
    return dict(level=level, inverting=inverting, s_i=s_i, farad=farad, siemens=siemens)


def main():
    corner = common.Corner("edges_known")
    kt = BOLTZMANN * (corner.temp + 273.15)

    # NATIVE RESISTOR AND CAPACITOR
    resistor = stage(corner, f"Rknown probe_in probe_out {OHMS:g}\nCknown probe_out 0 {FARAD:g}\n", "resistor")
    settled = edges.crossing_variance(resistor["s_i"], 1e-9, resistor["farad"], resistor["siemens"])

    # KIT INVERTER
    inverter = stage(corner, INVERTER, "inverter")
    loaded = stage(corner, INVERTER + f"Cextra probe_out 0 {EXTRA:g}\n", "loaded")
    gm = transconductances(corner, inverter["level"], corner.workdir("gm"))
    midpoint = transfer_midpoint(corner, corner.workdir("transfer"))

    print(f"edges_known: a native {OHMS / 1e3:g} kohm on {FARAD * 1e15:g} fF and a kit inv_2 loaded by another at "
          f"{corner.name}, {corner.temp:g} C, through the edges bench's sweep, .noise and .ac at "
          f"{edges.SPOT / 1e9:g} GHz; the inverter switches at {inverter['level']:.4f} V with gm "
          + ", ".join(f"{name} {value * 1e6:.1f} uS" for name, value in gm.items()))
    common.emit("edges_known.resistor_level", resistor["level"])
    common.emit("edges_known.resistor_inverting", float(resistor["inverting"]))
    common.emit("edges_known.resistor_noise_ratio", resistor["s_i"] / (4 * kt / OHMS), "against 4kT/R")
    common.emit("edges_known.resistor_siemens_ratio", resistor["siemens"] * OHMS)
    common.emit("edges_known.resistor_farad_ratio", resistor["farad"] / FARAD)
    common.emit("edges_known.settled_ratio", settled / (kt / resistor["farad"]), "against kT/C")
    common.emit("edges_known.inverter_inverting", float(inverter["inverting"]))
    common.emit("edges_known.inverter_noise_ratio", inverter["s_i"] / (4 * kt * GAMMA * sum(gm.values())),
                "against 4kT 2/3 of the four devices' gm")
    common.emit("edges_known.inverter_level_mv", (inverter["level"] - midpoint) * 1e3,
                "held switching point against the free transfer curve")
    common.emit("edges_known.extra_ratio", (loaded["farad"] - inverter["farad"]) / EXTRA)
    common.emit("edges_known.extra_noise_ratio", loaded["s_i"] / inverter["s_i"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.BenchError as exc:
        print(f"edges_known: {exc}", file=sys.stderr)
        sys.exit(1)
