#!/usr/bin/env python3
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import ring  # noqa: E402
from common import BenchError  # noqa: E402

# Codes at the ends and middle of the band search's window (32 to 68% of the span), vp at vmid
CODES = (328, 512, 696)
BAND = 8
SPOT = (1e4, 1e6)
BLOCKS = ("bias", "idac", "gm", "cp", "ring")
NAMES = {"bias": "bias", "idac": "idac", "gm": "fine_gm", "cp": "pump and Rp", "ring": "ring"}
# The row covers the currents that the bias, DAC and fine transconductor put into itune
TUNING_BLOCKS = ("bias", "idac", "gm")


# MEASUREMENTS

def block_of(name):
    """The top-level block that a noise vector's device belongs to, or None for the bench's own parts."""
    match = re.match(r"onoise[._][a-z]+\.x(bias|idac|gm|cp|ring)\.", name.lower())
    return match.group(1) if match else None


def sources(names):
    """The noise generators among ngspice's vectors: a device's total is left out where its parts are listed."""
    # A sorted neighbour is not enough: rsilent_x1 sorts before rsilent_x10, not before its own
    # rsilent_x1_thermal, so every name is tested against every longer one that shares its start.
    names = sorted(set(names))
    parents = set()
    for name in names:
        for cut in (m.start() for m in re.finditer(r"[._]", name)):
            parents.add(name[:cut])
    return [name for name in names if name not in parents]


def usable_sources(spectra):
    """(sources, devices) where a device whose part reads NaN is taken by its own total.

    The kit's model gives a fully-on switch at zero Vds a negative channel-noise power, which
    ngspice writes as NaN in the part and sums into the device's total and onoise_spectrum, so
    the total keeps the sum consistent. Any other value that is not finite stays for the caller
    to refuse.
    """
    chosen = sources(spectra)
    whole = []
    for name in chosen:
        if np.all(np.isfinite(np.asarray(spectra[name], dtype=float))):
            continue
        parent = name.rsplit(".", 1)[0]
        if parent != name and parent in spectra and np.all(np.isfinite(np.asarray(spectra[parent], dtype=float))):
            whole.append(parent)
    if not whole:
        return chosen, []
    whole = sorted(set(whole))
    kept = [n for n in chosen if not any(n.startswith(w + ".") for w in whole)]
    return sorted(kept + whole), whole


def shares(spectra, frequencies, total):
    """Noise power of each block at each frequency (A^2/Hz), from per-device spectra.

    spectra maps a vector name to its values at frequencies; total is onoise_spectrum,
    whose square must equal the sum of the device powers within 2%.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    total = np.asarray(total, dtype=float)
    if total.shape != frequencies.shape or not np.all(np.isfinite(total)) or np.any(total <= 0):
        raise BenchError("noise: the total spectrum is missing or not positive")
    power = {block: np.zeros_like(frequencies) for block in BLOCKS}
    other = np.zeros_like(frequencies)
    for name in usable_sources(spectra)[0]:
        values = np.asarray(spectra[name], dtype=float)
        if values.shape != frequencies.shape or not np.all(np.isfinite(values)):
            raise BenchError(f"noise: vector {name} does not match the frequencies")
        block = block_of(name)
        if block is None:
            other += values ** 2
        else:
            power[block] += values ** 2
    summed = sum(power.values()) + other
    if np.any(np.abs(summed / total ** 2 - 1) > 0.02):
        raise BenchError(f"noise: device powers add to {np.sqrt(summed)} against a total of {total}")
    power["other"] = other
    return power


def relative(power, current, blocks=TUNING_BLOCKS):
    """Noise of the named blocks as a fraction of the tuning current per rtHz."""
    if not current > 0:
        raise BenchError(f"tuning current {current!r} A is not positive")
    return np.sqrt(sum(power[b] for b in blocks)) / current


def worst_code(figures):
    """(value, code) of the largest figure over codes."""
    if not figures:
        raise BenchError("no code to compare")
    code = max(figures, key=lambda c: figures[c])
    if not np.isfinite(figures[code]):
        raise BenchError(f"figure at code {code} is not finite")
    return float(figures[code]), code


# DECK

def _buffered(net, level):
    return f"V{net}_src {net}_src 0 {level:g}\n" + ring._buffer(f"b{net}", f"{net}_src", net)


def circuit(vdd, band, code):
    """Bias, DAC, fine transconductor and the idle pump into the ring, as locked."""
    therm, binary = ring.code_bits(code)
    lines = [f"Vdd vdd 0 dc {vdd} ac 1\n", _buffered("en", vdd), _buffered("pd_en", vdd)]
    lines += [_buffered(f"b{k}", vdd if (band >> k) & 1 else 0) for k in range(4)]
    lines += [_buffered(f"t{i}", vdd if bit else 0) for i, bit in enumerate(therm)]
    lines += [_buffered(f"d{i}", vdd if bit else 0) for i, bit in enumerate(binary)]
    ports = " ".join([f"t{i}" for i in range(31)] + [f"d{i}" for i in range(5)])
    lines += [
        "Vfast fast_start 0 0\nVf0 f0 0 0\nVf1 f1 0 0\nVf2 f2 0 0\n",
        "Xbias en fast_start itune ibias_dac ibias_fvc vmid vdd 0 rentrack_bias\n",
        f"Xidac fast_start {ports} f0 f1 f2 ibias_dac itune vdd 0 rentrack_idac\n",
        "Xgm vp vmid ifine vdd 0 rentrack_fine_gm\n",
        # Idle pump: up and down off, so Rp holds vp at vmid
        _buffered("up", 0), _buffered("upb", vdd), _buffered("dn", 0), _buffered("dnb", vdd),
        "Xcp up upb dn dnb pd_en irep vp vmid vdd 0 rentrack_cp\n",
        # Sense of the current into the ring's two tuning inputs, read as a voltage across 1 ohm;
        # the fine current reaches the same diode through R_f
        "Vsense itune itune_r 0\nVsense_fine ifine ifine_r 0\n",
        "Hsense sense_coarse 0 Vsense 1\nHsense_fine sense sense_coarse Vsense_fine 1\n",
        _buffered("short", 0),
        "Xring en b0 b1 b2 b3 itune_r ifine_r irep short ck_div ck_out vdd 0 rentrack_ring\n",
        "Xfvc_ref ibias_fvc ibias_fvc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n",
        "Xpre ck_div 0 0 vdd vdd pre_in sky130_fd_sc_hd__inv_2\n",
        "Xob ck_out 0 0 vdd vdd ob_in sky130_fd_sc_hd__inv_4\n",
    ]
    return "".join(lines)


def noise_deck(corner, band, code, out_dir, sweep=(1, SPOT[0], SPOT[-1])):
    lines = [f"rentrack tuning current noise, {corner.name}, code {code}\n", corner.includes(),
             circuit(corner.vdd, band, code)]
    # KLU gives wrong .noise results, so this deck keeps the default solver
    lines.append(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n")
    lines.append(f"option temp={corner.temp:g}\nop\nlet tuning_current = i(vsense) + i(vsense_fine)\nprint tuning_current\n")
    per_decade, start, stop = sweep
    lines.append(f"noise v(sense) vdd dec {int(per_decade)} {start:g} {stop:g} 1\n")
    lines.append(f"setplot noise1\nwrdata {out_dir}/noise.txt all\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def read_spectra(path):
    """Frequencies and every vector of the noise plot from a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing noise table {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: too short")
    header = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: unreadable number") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise BenchError(f"{path}: ragged rows")
    columns = {name.lower(): data[:, i] for i, name in enumerate(header)}
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise BenchError(f"{path}: no frequency or onoise_spectrum column")
    return columns


# RUNS

def run_noise(corner, code, band=BAND, tag=None, sweep=(1, SPOT[0], SPOT[-1])):
    """Block shares of the itune current noise at one code: (frequencies, power by block, current).

    sweep is (points a decade, first and last frequency in Hz); ngspice's .noise runs at the
    corner's temperature with vp held at vmid by the idle pump."""
    folder = corner.workdir(tag or f"noise{code}")
    out = common.run_ngspice(noise_deck(corner, band, code, folder, sweep), folder, "noise")
    found = re.findall(r"^tuning_current\s*=\s*(\S+)", out, re.M)
    if len(found) != 1:
        raise BenchError(f"{folder}: no tuning current printed")
    current = float(found[0])
    columns = read_spectra(folder / "noise.txt")
    frequencies = columns.pop("frequency")
    total = columns.pop("onoise_spectrum")
    columns.pop("inoise_spectrum", None)
    spectra = {name: values for name, values in columns.items() if re.match(r"onoise[._]", name)}
    if not spectra:
        raise BenchError(f"{folder}: the noise plot holds no device spectra")
    return frequencies, shares(spectra, frequencies, total), current


def at(frequencies, values, frequency):
    index = np.nonzero(np.isclose(frequencies, frequency, rtol=1e-6))[0]
    if index.size != 1:
        raise BenchError(f"no noise point at {frequency:g} Hz")
    return float(values[index[0]])


def main(argv=None):
    parser = common.bench_parser("tuning")
    parser.parse_args(argv)
    common.report_cpu_time("tuning")
    corner = common.Corner("tuning")
    begin = time.time()

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(CODES, pool.map(lambda code: run_noise(corner, code), CODES)))

    print(f"corner {corner.name}: process {corner.process}, vdd {corner.vdd} V, {corner.temp:g} C; band {BAND}, "
          f"vp held at vmid by the idle pump's Rp; .noise of the current into the ring's tuning inputs")
    spot = {f: {} for f in SPOT}
    for code, (frequencies, power, current) in runs.items():
        rel = relative(power, current)
        print(f"code {code}: I_itune {current * 1e6:.1f} uA; bias, idac and fine_gm together "
              + ", ".join(f"{at(frequencies, rel, f) * 1e9:.1f} ppb/rtHz at {f / 1e3:g} kHz" for f in SPOT))
        for f in SPOT:
            total = sum(at(frequencies, power[b], f) for b in BLOCKS + ("other",))
            print(f"  at {f / 1e3:g} kHz: " + ", ".join(
                f"{NAMES.get(b, b)} {math.sqrt(at(frequencies, power[b], f)) / current * 1e9:.1f} ppb "
                f"({at(frequencies, power[b], f) / total * 100:.0f}%)" for b in BLOCKS + ("other",)))
        for f in SPOT:
            spot[f][code] = at(frequencies, rel, f)

    for f, name in zip(SPOT, ("tuning.noise_10khz_ppb", "tuning.noise_1mhz_ppb")):
        value, code = worst_code(spot[f])
        common.emit(name, value * 1e9, f"worst code {code}")
    print(f"simulated {len(CODES)} operating points with .noise at {len(SPOT) + 1} frequencies, "
          f"wall time {time.time() - begin:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        print(f"tuning bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
