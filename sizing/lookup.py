#!/usr/bin/env python3

import argparse
import csv
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent / "tables"
CORNERS = ("tt", "ss", "ff")
DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
VDS_VALUES = (0.9, 0.3)
MOS_COLUMNS = ("vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "vstar", "cgg_per_um")


class TableMissingError(FileNotFoundError):
    """A table that sizing/tables.py has not written."""


class OutOfRangeError(ValueError):
    """A request outside the span of a table."""


class TableFormatError(ValueError):
    """A table whose columns or values cannot be read."""


# TABLE READING
@lru_cache(maxsize=None)
def read_table(path, required=()):
    path = Path(path)
    if not path.is_file():
        raise TableMissingError(f"no table {path}; build it with make sizing (sizing/tables.py under signoff)")
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise TableMissingError(f"table {path} holds no rows")
    missing = [name for name in required if name not in rows[0]]
    if missing:
        raise TableFormatError(f"table {path} lacks the columns {', '.join(missing)}")
    numeric = [name for name in required if name != "nmos"]
    for number, row in enumerate(rows, start=2):
        for name in numeric:
            try:
                float(row[name])
            except (TypeError, ValueError):
                raise TableFormatError(f"table {path} row {number}: bad {name} '{row[name]}'") from None
    return rows


def mos_path(device, corner, vds, tables):
    if corner not in CORNERS:
        raise OutOfRangeError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    device = device.removeprefix("sky130_fd_pr__")
    if device not in DEVICES:
        raise OutOfRangeError(f"no tables for device '{device}' (tabled: {', '.join(DEVICES)})")
    if not any(abs(vds - value) < 1e-6 for value in VDS_VALUES):
        raise OutOfRangeError(f"no tables at VDS = {vds:g} V (tabled: {', '.join(map(str, VDS_VALUES))})")
    name = f"{device}_{corner}_vds{vds:.1f}".replace(".", "p")
    return Path(tables or TABLES) / f"{name}.csv"


def mos_curve(device, l, corner="tt", vds=0.9, tables=None):
    """Columns of one length, restricted to the branch where gm/ID falls as VGS rises."""
    rows = read_table(mos_path(device, corner, vds, tables), ("l",) + MOS_COLUMNS)
    lengths = sorted({float(row["l"]) for row in rows})
    match = [length for length in lengths if abs(length - l) < 1e-6]
    if not match:
        raise OutOfRangeError(f"{device} has no table at L = {l:g} um "
                              f"(tabled: {', '.join(f'{x:g}' for x in lengths)})")
    selected = [row for row in rows if abs(float(row["l"]) - l) < 1e-6]
    curve = {name: np.array([float(row[name]) for row in selected]) for name in MOS_COLUMNS}

    # below the peak, leakage bends gm/ID back down; keep the strictly falling part only
    gm_id = curve["gm_id"]
    start = int(np.argmax(gm_id))
    keep = [start]
    for index in range(start + 1, len(gm_id)):
        if gm_id[index] < gm_id[keep[-1]]:
            keep.append(index)
    if len(keep) < 3:
        raise OutOfRangeError(f"{device} L = {l:g} um: too few usable rows in the table")
    return {name: values[keep] for name, values in curve.items()}


def interpolate(x, xs, ys, what, log=False):
    """Linear interpolation on increasing xs (log of ys if asked); outside the span raises."""
    if not np.isfinite(x):
        raise OutOfRangeError(f"{what} is not a finite number")
    low, high = xs[0], xs[-1]
    if x < low - 1e-12 * abs(low) or x > high + 1e-12 * abs(high):
        raise OutOfRangeError(f"{what} = {x:g} is outside the table span {low:g} to {high:g}")
    if log:
        return float(np.exp(np.interp(x, xs, np.log(ys))))
    return float(np.interp(x, xs, ys))


# GM/ID LOOK-UPS
def operating_point(device, l, gm_id, corner="tt", vds=0.9, tables=None):
    """Every tabled quantity at a given gm/ID (1/V)."""
    curve = mos_curve(device, l, corner, vds, tables)
    order = slice(None, None, -1)  # gm/ID falls along the curve
    xs = curve["gm_id"][order]
    point = {"gm_id": float(gm_id)}
    for name in MOS_COLUMNS:
        if name == "gm_id":
            continue
        log = name in ("id_per_um", "ft_hz")
        point[name] = interpolate(gm_id, xs, curve[name][order], f"gm/ID of {device} L={l:g}", log)
    return point


def current_density(device, l, gm_id, corner="tt", vds=0.9, tables=None):
    """Drain current per um of width (A/um) at a given gm/ID."""
    return operating_point(device, l, gm_id, corner, vds, tables)["id_per_um"]


def width(device, l, gm_id, drain_current, corner="tt", vds=0.9, tables=None):
    """Width in um that carries drain_current (A) at the given gm/ID.

    The tables are taken at W = 4 um. Narrower devices carry less per um at the same gm/ID
    (nfet_01v8 at L = 0.15 um: about 25% less at W = 0.5 um, 10% less at W = 2 um), so
    widen a small result by that much.
    """
    if not drain_current > 0:
        raise OutOfRangeError(f"drain current must be positive, got {drain_current:g} A")
    return drain_current / current_density(device, l, gm_id, corner, vds, tables)


def gm_id_at(device, l, id_per_um, corner="tt", vds=0.9, tables=None):
    """gm/ID (1/V) at a given current density (A/um)."""
    if not id_per_um > 0:
        raise OutOfRangeError(f"current density must be positive, got {id_per_um:g} A/um")
    curve = mos_curve(device, l, corner, vds, tables)
    return interpolate(np.log(id_per_um), np.log(curve["id_per_um"]), curve["gm_id"],
                       f"log current density of {device} L={l:g}")


# DELAY LOOK-UPS
def inverter_delay_ps(wn, fanout, nmos="nfet_01v8", corner="tt", edge="tpd", tables=None):
    """Delay (ps) of the kit inverter of NMOS width wn (um, Wp = 2 Wn, L = 0.15) at a fanout."""
    rows = read_table(Path(tables or TABLES) / f"inverter_{corner}.csv",
                      ("nmos", "wn", "fanout", f"{edge}_ps"))
    nmos = nmos.removeprefix("sky130_fd_pr__")
    rows = [row for row in rows if row["nmos"] == nmos]
    if not rows:
        raise OutOfRangeError(f"no inverter with NMOS {nmos} in the {corner} table")
    widths = np.array(sorted({float(row["wn"]) for row in rows}))
    fanouts = np.array(sorted({float(row["fanout"]) for row in rows}))
    grid = np.zeros((len(widths), len(fanouts)))
    for row in rows:
        grid[np.searchsorted(widths, float(row["wn"])),
             np.searchsorted(fanouts, float(row["fanout"]))] = float(row[f"{edge}_ps"])

    # log width, then linear in fanout, which is how the delay behaves
    by_width = [interpolate(np.log(wn), np.log(widths), grid[:, column], "log Wn")
                for column in range(len(fanouts))]
    return interpolate(fanout, fanouts, np.array(by_width), "fanout")


def starved_delay_ps(current, wn=1.0, l=0.15, corner="tt", edge="tpd", tables=None):
    """Delay (ps) of the current-starved stage at a starving current (A), per tabled core size."""
    rows = read_table(Path(tables or TABLES) / f"starved_{corner}.csv",
                      ("wn", "l", "current_ua", f"{edge}_ps"))
    rows = [row for row in rows
            if abs(float(row["wn"]) - wn) < 1e-6 and abs(float(row["l"]) - l) < 1e-6]
    if not rows:
        raise OutOfRangeError(f"no starved stage with Wn = {wn:g} um, L = {l:g} um in the {corner} table")
    currents = np.array([float(row["current_ua"]) * 1e-6 for row in rows])
    delays = np.array([float(row[f"{edge}_ps"]) for row in rows])
    order = np.argsort(currents)
    if not current > 0:
        raise OutOfRangeError(f"starving current must be positive, got {current:g} A")
    return interpolate(np.log(current), np.log(currents[order]), delays[order],
                       "log starving current", log=True)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Look up sizes and delays in sizing/tables.")
    parser.add_argument("--tables", type=Path, default=None)
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--vds", type=float, default=0.9)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("width", help="width (um) for a device, L, gm/ID and ID (A)")
    command.add_argument("device")
    command.add_argument("l", type=float)
    command.add_argument("gm_id", type=float)
    command.add_argument("current", type=float)

    command = commands.add_parser("point", help="every tabled quantity at a gm/ID")
    command.add_argument("device")
    command.add_argument("l", type=float)
    command.add_argument("gm_id", type=float)

    command = commands.add_parser("gmid", help="gm/ID at a current density (A/um)")
    command.add_argument("device")
    command.add_argument("l", type=float)
    command.add_argument("id_per_um", type=float)

    command = commands.add_parser("inverter", help="inverter delay (ps)")
    command.add_argument("wn", type=float)
    command.add_argument("fanout", type=float)
    command.add_argument("--nmos", default="nfet_01v8")

    command = commands.add_parser("starved", help="starved stage delay (ps) at a current (A)")
    command.add_argument("current", type=float)
    command.add_argument("--wn", type=float, default=1.0)
    command.add_argument("--l", type=float, default=0.15)

    args = parser.parse_args(argv)
    try:
        if args.command == "width":
            result = width(args.device, args.l, args.gm_id, args.current, args.corner, args.vds, args.tables)
            print(f"w_um = {result:.4g}")
        elif args.command == "point":
            point = operating_point(args.device, args.l, args.gm_id, args.corner, args.vds, args.tables)
            for name, value in point.items():
                print(f"{name} = {value:.5g}")
        elif args.command == "gmid":
            result = gm_id_at(args.device, args.l, args.id_per_um, args.corner, args.vds, args.tables)
            print(f"gm_id = {result:.4g}")
        elif args.command == "inverter":
            for edge in ("tphl", "tplh", "tpd"):
                result = inverter_delay_ps(args.wn, args.fanout, args.nmos, args.corner, edge, args.tables)
                print(f"{edge}_ps = {result:.4g}")
        else:
            for edge in ("tphl", "tplh", "tpd"):
                result = starved_delay_ps(args.current, args.wn, args.l, args.corner, edge, args.tables)
                print(f"{edge}_ps = {result:.4g}")
    except (TableMissingError, TableFormatError, OutOfRangeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
