#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import common  # noqa: E402
import lines  # noqa: E402

OHMS = 100e3
SLOPES = {"a": 3.0, "b": -2.0}
KIT = "Xkit b 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=20"


def deck(corner, resistances, out):
    body = "\n".join([".subckt known a b", f"Rnative a 0 {OHMS:g}", KIT, ".ends known", ""])
    parts = [f"* known noise at {corner.name}\n", f".include {corner.header}\n", lines.corner_probe(body, resistances),
             "Vin in 0 dc 0 ac 1\nRin in 0 1k\nXknown a b known\n",
             lines.slope_chain({"a": "a", "b": "b"}, SLOPES),
             ".control\nset num_threads=1\noption numdgt=9\n", f"option temp={corner.temp:g}\nop\n"]
    for node in ("a", "b", "fn"):
        parts.append(f"noise v({node}) vin dec 1 1e3 1e6 1\nsetplot noise1\nlet spot = onoise_spectrum[3]\n"
                     f"echo noise_{node} = $&spot\ndestroy all\n")
    parts.append(".endc\n.end\n")
    return "".join(parts)


def main():
    corner = common.Corner("noise_known")
    body = [KIT]
    out = common.run_ngspice(lines.resistance_deck(corner, body, ["xkit"]), corner.workdir("ohms"), "ohms")
    ohms = common.values(out, ["ohms_xkit"])["ohms_xkit"]
    out = common.run_ngspice(deck(corner, {"xkit": ohms}, corner.workdir("noise")), corner.workdir("noise"), "noise")
    found = common.values(out, ["noise_a", "noise_b", "noise_fn"])
    out = common.run_ngspice(deck(corner, {}, corner.workdir("bare")), corner.workdir("bare"), "bare")
    bare = common.values(out, ["noise_b"])["noise_b"]
    kelvin = corner.temp + 273.15
    four_kt = 4 * 1.380649e-23 * kelvin
    print(f"noise_known: a native {OHMS / 1e3:g} kohm and a kit xhigh_po of {ohms / 1e3:.2f} kohm at "
          f"{corner.temp:g} C, .noise at 1 MHz")
    common.emit("noise_known.native_ratio", found["noise_a"] / math.sqrt(four_kt * OHMS))
    common.emit("noise_known.kit_ratio", found["noise_b"] / math.sqrt(four_kt * ohms))
    common.emit("noise_known.kit_bare_ratio", bare / math.sqrt(four_kt * ohms), "the same resistor left as the kit gives it")
    expected = math.sqrt(sum((SLOPES[k] * found[f"noise_{k}"]) ** 2 for k in SLOPES))
    common.emit("noise_known.chain_ratio", found["noise_fn"] / expected)
    common.emit("noise_known.kit_ohms", ohms)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.BenchError as exc:
        print(f"noise_known: {exc}", file=sys.stderr)
        sys.exit(1)
