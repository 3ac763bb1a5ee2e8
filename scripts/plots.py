#!/usr/bin/env python3
"""Datasheet plots from one signoff run: delay against differential, sense delay, forward bias, offset.

Reads SPEC/values.csv, SPEC/regen/*/run.log and SPEC/offset/*/command.log of a run's spec folder
(signoff run or signoff sim leaves it) and writes small PNGs to doc/img/. Every figure it plots is a
simulation's, and each title says whether its netlist was the schematic or the extraction.
Usage: python3 scripts/plots.py build/signoff/habsense/spec [--label "run that made it"]
"""

import argparse
import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
WHERE = re.compile(r"^(?P<corner>[a-z]+)(?: temp=(?P<temp>-?[0-9.]+))?$")
TRIP = re.compile(r"^trip_mv\s*=\s*([-+0-9.eE]+)\s*$")
DELAY = re.compile(r"^delay_(fast|lp)_([0-9]+)_(rise|fall)_ns\s*=\s*([-+0-9.eE]+)\s*$")
MILLIVOLTS = [1, 5, 20, 70]
# tt at both temperature ends, and the coldest slow-PMOS corner, where the well bias counts most
CURVES = [("tt", -40), ("tt", 105), ("sf", -40)]


class PlotError(Exception):
    pass


def read_values(spec):
    """{row: {(corner, temp): value}} from values.csv; temp is None where the row has no sweep."""
    path = os.path.join(spec, "values.csv")
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing")
    rows, netlists = {}, {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            netlists[record["row"]] = record.get("netlist") or "netlist not stated"
            match = WHERE.match(record["where"])
            if not match:
                continue  # mismatch samples and statistics
            temp = match.group("temp")
            key = (match.group("corner"), float(temp) if temp is not None else None)
            rows.setdefault(record["row"], {})[key] = float(record["value"])
    return rows, netlists


def column_netlist(spec, stated):
    """How the sense column was simulated: signoff's values.csv states one word for a whole
    configuration of kind models, so the run's own copy of hs_column's netlist (SPEC/../netlists)
    tells whether the column was its Magic extraction; without that copy the stated word stands."""
    path = os.path.join(spec, "..", "netlists", "hs_column.spice")
    if not os.path.exists(path):
        return stated
    with open(path) as handle:
        first = handle.readline()
    return "column extracted" if "extracted" in first else stated


def need(rows, name):
    if name not in rows:
        raise PlotError(f"values.csv has no row {name}")
    return rows[name]


def trip_points(spec):
    values = []
    for log in sorted(glob.glob(os.path.join(spec, "offset", "tt_sample_*", "command.log"))):
        with open(log) as handle:
            found = [float(m.group(1)) for m in (TRIP.match(line) for line in handle) if m]
        if len(found) != 1:
            raise PlotError(f"{log}: expected one trip_mv line, found {len(found)}")
        values.append(found[0])
    if len(values) < 2:
        raise PlotError("fewer than two offset samples")
    return values


def regen_delays(spec, corner, temp):
    """{(mode, mV): delay_ns} of one near-trip run, the slower of DOUT's two edges (the bench reads
    each differential with DOUT rising and falling; the edges differ by the output latch)."""
    log = os.path.join(spec, "regen", f"{corner}_temp_{temp:g}", "run.log")
    if not os.path.exists(log):
        raise PlotError(f"{log} is missing")
    delays = {}
    with open(log) as handle:
        for line in handle:
            match = DELAY.match(line.strip())
            if match:
                delays[(match.group(1), int(match.group(2)), match.group(3))] = float(match.group(4))
    slower = {}
    for mode in ("fast", "lp"):
        for millivolts in MILLIVOLTS:
            both = []
            for edge in ("rise", "fall"):
                if (mode, millivolts, edge) not in delays:
                    raise PlotError(f"{log}: no delay_{mode}_{millivolts}_{edge}_ns")
                both.append(delays[(mode, millivolts, edge)])
            slower[(mode, millivolts)] = max(both)
    return slower


def new_axes(width):
    return plt.subplots(figsize=(width, 3.0), dpi=100)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_regen(curves, label, netlist, path):
    figure, axes = new_axes(4.8)
    for number, ((corner, temp), delays) in enumerate(curves):
        for mode, style, name in (("fast", "-", "fast"), ("lp", "--", "low power")):
            axes.plot(MILLIVOLTS, [delays[(mode, mv)] for mv in MILLIVOLTS], style, marker="o",
                      color=f"C{number}", label=f"{corner} {temp:g} C, {name}")
    axes.set_xscale("log")
    axes.set_xticks(MILLIVOLTS, [str(mv) for mv in MILLIVOLTS])
    axes.set_xlabel("differential at the SA inputs, mV")
    axes.set_ylabel("SAE to DOUT, slower edge, ns")
    axes.set_title(f"Sense delay against differential, {netlist} ({label})", fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    save(figure, path)


def plot_delay(rows, label, netlist, path):
    fast, lp = need(rows, "sense_delay_fast"), need(rows, "sense_delay_lp")
    temps = sorted({t for (_, t) in fast})
    names = [f"{c}\n{t:g} C" for c in CORNERS for t in temps]
    x = range(len(names))
    figure, axes = new_axes(6.4)
    axes.bar([i - 0.2 for i in x], [fast[(c, t)] for c in CORNERS for t in temps], 0.4,
             label="fast mode")
    axes.bar([i + 0.2 for i in x], [lp[(c, t)] for c in CORNERS for t in temps], 0.4,
             label="low power")
    axes.axhline(1.2, color="C0", linestyle="--", linewidth=0.8, label="limit, fast 1.2 ns")
    axes.axhline(1.6, color="C1", linestyle="--", linewidth=0.8, label="limit, low power 1.6 ns")
    axes.set_xticks(list(x), names, fontsize=7)
    axes.set_ylabel("sense delay, ns")
    axes.set_title(f"Sense delay, 70 mV on 250 fF, {netlist} ({label})", fontsize=8)
    axes.legend(fontsize=7, ncol=2)
    save(figure, path)


def plot_bias(rows, label, netlist, path):
    fbb = need(rows, "well_forward_bias")
    figure, axes = new_axes(4.8)
    for corner in CORNERS:
        points = sorted((t, v) for (c, t), v in fbb.items() if c == corner)
        if not points:
            raise PlotError(f"no forward bias at {corner}")
        axes.plot([t for t, _ in points], [v for _, v in points], marker="o", label=corner)
    axes.axhspan(0.25, 0.40, color="0.9", zorder=0, label="limits")
    axes.set_xlabel("temperature, C")
    axes.set_ylabel("VDD - VNW, V")
    axes.set_title(f"Forward bias, fast mode, {netlist} ({label})", fontsize=8)
    axes.legend(fontsize=7, ncol=3)
    save(figure, path)


def plot_offset(values, label, netlist, path):
    mean = sum(values) / len(values)
    sigma = (sum((v - mean) ** 2 for v in values) / (len(values) - 1)) ** 0.5
    figure, axes = new_axes(4.8)
    axes.hist(values, bins=12)
    axes.set_xlabel("trip point, mV")
    axes.set_ylabel("samples")
    axes.set_title(f"Offset, {len(values)} samples at tt: mean {mean:+.2f} mV, sigma {sigma:.2f} mV\n"
                   f"{netlist} ({label})", fontsize=8)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", help="a run's spec folder")
    parser.add_argument("--label", default="signoff run", help="the run that made the figures")
    parser.add_argument("--out", default=os.path.join(os.path.dirname(__file__), "..", "doc", "img"))
    args = parser.parse_args(argv)
    try:
        rows, netlists = read_values(args.spec)
        trips = trip_points(args.spec)
        curves = [((corner, temp), regen_delays(args.spec, corner, temp)) for corner, temp in CURVES]
        os.makedirs(args.out, exist_ok=True)
        print(f"plots: {args.spec} to {args.out}")
        plot_regen(curves, args.label,
                   column_netlist(args.spec, netlists.get("regen_near_trip", "netlist not stated")),
                   os.path.join(args.out, "delay_differential.png"))
        plot_delay(rows, args.label, column_netlist(args.spec, netlists["sense_delay_fast"]),
                   os.path.join(args.out, "sense_delay.png"))
        plot_bias(rows, args.label, netlists["well_forward_bias"],
                  os.path.join(args.out, "forward_bias.png"))
        plot_offset(trips, args.label,
                    column_netlist(args.spec, netlists.get("offset_sigma", "netlist not stated")),
                    os.path.join(args.out, "offset.png"))
    except (PlotError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
