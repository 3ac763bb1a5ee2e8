#!/usr/bin/env python3
"""Fast mode's gain in sense delay, as a markdown table, from a signoff run of the regen bench.

Reads RUN/spec/regen/*/run.log of each RUN given (one folder a corner and temperature, as `signoff sim
signoff/habsense.toml regen --out RUN` leaves them) and each run's first line of run.sp ("* run at
tt, 1.8 V, -40 C, ..."), which names the conditions. For every differential (1, 5, 20, 70 mV) and
DOUT edge it gives the sense delay in fast mode and in low power, and the gain of fast mode,
100 * (low power - fast) / low power: positive where fast mode is faster, negative where it is
slower. A read whose ok_ flag is 0 (unresolved in its SAE window) is shown as such.

Usage: python3 scripts/gain_table.py RUN [RUN ...] [--out FILE] [--command "the signoff command"]
Exits non-zero, writing nothing, when a folder holds no regen log or a log lacks a delay.
"""

import argparse
import glob
import os
import re
import sys

MILLIVOLTS = (1, 5, 20, 70)
EDGES = ("rise", "fall")
MODES = ("fast", "lp")
VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
HEADER = re.compile(r"^\*\s*run at\s+(\w+),\s*([0-9.]+)\s*V,\s*(-?[0-9.]+)\s*C")
FOLDER = re.compile(r"^(\w+?)(?:_temp_(-?[0-9.]+))?$")


class TableError(Exception):
    pass


def read_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def conditions(folder):
    """(corner, vdd or None, temperature) of one run folder: from run.sp's first line, else from
    the folder's name (CORNER or CORNER_temp_T, the corner's own temperature left as None)."""
    path = os.path.join(folder, "run.sp")
    if os.path.exists(path):
        with open(path) as handle:
            match = HEADER.match(handle.readline())
        if match:
            return match.group(1), float(match.group(2)), float(match.group(3))
    match = FOLDER.match(os.path.basename(folder))
    if not match:
        raise TableError(f"{folder}: no run.sp header and no corner in its name")
    temp = float(match.group(2)) if match.group(2) is not None else None
    return match.group(1), None, temp


def delays(values, where):
    """{(mode, mV, edge): delay in ns or None if unresolved}"""
    found = {}
    for mode in MODES:
        for millivolts in MILLIVOLTS:
            for edge in EDGES:
                tag = f"{mode}_{millivolts}_{edge}"
                name = f"delay_{tag}_ns"
                if name not in values:
                    raise TableError(f"{where}: no {name}")
                ok = values.get(f"ok_{tag}", 1.0)
                found[(mode, millivolts, edge)] = values[name] if ok == 1.0 else None
    return found


def gain(fast, low_power):
    if fast is None or low_power is None:
        return None
    return 100.0 * (low_power - fast) / low_power


def collect(run):
    folders = sorted(os.path.dirname(path) for path in glob.glob(os.path.join(run, "spec", "regen", "*",
                                                                             "run.log")))
    if not folders:
        raise TableError(f"{run}: no spec/regen/*/run.log")
    runs = []
    for folder in folders:
        with open(os.path.join(folder, "run.log")) as handle:
            values = read_values(handle.read())
        runs.append((conditions(folder), delays(values, folder)))
    return runs


def sort(runs):
    """tt, ss, sf, fs, ff, each from cold to hot"""
    order = {"tt": 0, "ss": 1, "sf": 2, "fs": 3, "ff": 4}
    return sorted(runs, key=lambda item: (order.get(item[0][0], 9), item[0][0],
                                          item[0][2] if item[0][2] is not None else 0.0))


def label(corner, vdd, temp):
    text = corner
    if vdd is not None:
        text += f", {vdd:g} V"
    if temp is not None:
        text += f", {temp:g} C"
    return text


def cell(value, digits):
    return "unresolved" if value is None else f"{value:.{digits}f}"


def table(runs, folders, command=None):
    lines = ["Sense delay (SAE to DOUT at VDD/2, ns) in fast mode and low power, and the gain of fast",
             "mode, 100 * (low power - fast) / low power (%; negative: fast mode is slower).",
             ("Run folder: " if len(folders) == 1 else "Run folders: ") + ", ".join(folders)
             + (f", made by `{command}`" if command else "") + ".", "",
             "| Corner | dV (mV) | DOUT rise: fast | low power | gain % | DOUT fall: fast | low power "
             "| gain % |",
             "|---|---:|---:|---:|---:|---:|---:|---:|"]
    slower = []
    for where, found in runs:
        for millivolts in MILLIVOLTS:
            row = [label(*where), str(millivolts)]
            for edge in EDGES:
                fast, low_power = found[("fast", millivolts, edge)], found[("lp", millivolts, edge)]
                share = gain(fast, low_power)
                row += [cell(fast, 3), cell(low_power, 3), cell(share, 2)]
                if share is not None and share < 0:
                    slower.append(f"{label(*where)}, {millivolts} mV, DOUT {edge}")
            lines.append("| " + " | ".join(row) + " |")
    shares = [gain(found[("fast", mv, edge)], found[("lp", mv, edge)]) for _, found in runs
              for mv in MILLIVOLTS for edge in EDGES]
    shares = [share for share in shares if share is not None]
    lines.append("")
    if shares:
        lines.append(f"Gain from {min(shares):.2f} to {max(shares):.2f} %.")
    if slower:
        lines.append("Fast mode is slower than low power at: " + "; ".join(slower) + ".")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="+", help="folder of a signoff run that holds spec/regen/*/run.log")
    parser.add_argument("--out", help="markdown file to write (default: standard output)")
    parser.add_argument("--command", help="the command that made the run, named in the output")
    args = parser.parse_args(argv)
    try:
        runs = [found for run in args.run for found in collect(run)]
        text = table(sort(runs), args.run, args.command)
    except (OSError, TableError) as error:
        print(f"gain_table: {error}", file=sys.stderr)
        return 1
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
