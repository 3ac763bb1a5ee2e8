#!/usr/bin/env python3
"""Datasheet plots of one read: its waveforms and its energy by block (tt, fast mode, 10 ns cycle).

Runs the energy bench (benches/energy.sp) once more in ngspice, with the cells of a signoff run
(CELLS: that run's cells.spice of bench energy, the extracted column among them) under the model
lines of that run's own deck (run.sp beside CELLS, up to its include of the cells), and with each
block of the slice on its own ammeter: a copy of ip/hs_slice.spice, typed out under build/, puts
the control, the delay line, the well-bias generator, the eight columns and the eight output
latches each on a 0 V source from VDD. The measured read is the bench's (32 to 42 ns); its
charge from each source, times VDD and shared eight ways, is the block's energy per read and
column. The sum is checked against the bench's own ammeter of the whole slice.

Writes doc/img/read_waveforms.png and doc/img/energy_blocks.png, and prints the energies.
Exits non-zero, writing no plot, when ngspice fails, a measure is missing or the blocks' sum is
more than 0.5 % off the slice's.
Usage: python3 scripts/read_plots.py CELLS [--label "run that made the cells"]
"""

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import make_benches  # noqa: E402

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "read_plots")
IMG = os.path.join(ROOT, "doc", "img")
START, STOP = 32.0, 42.0          # ns, the energy bench's measured read
COLUMNS = 8
# block of each instance of the slice, by the start of its name
BLOCKS = [("XCTRL", "ctrl", "control logic (1/8)"),
          ("XDELAY", "delay", "sense-enable delay line (1/8)"),
          ("XWELL", "well", "well-bias generator (1/8)"),
          ("XCOL", "col", "sense column"),
          ("XLAT", "lat", "output latch")]
SIGNALS = [("v(clk)", "CLK"), ("v(xs.pre_n)", "PRE_N"), ("v(wl0)", "WL row 0"),
           ("v(bl0)", "BL0"), ("v(blb0)", "BLB0"), ("v(xs.xcol0.inp)", "SA INP"),
           ("v(xs.xcol0.inn)", "SA INN"), ("v(sae)", "SAE"), ("v(dout0)", "DOUT0")]


class PlotError(Exception):
    pass


def split_slice(text):
    """ip/hs_slice.spice with each block's VDD pin on its own node and ammeter."""
    try:
        lines = make_benches.metered_slice(text, "hs_slice", [(p, k) for p, k, _ in BLOCKS])
    except ValueError as error:
        raise PlotError(str(error)) from error
    return "\n".join(lines) + "\n"


def run_header(cells):
    """The model and corner lines of the signoff run that made CELLS: its run.sp up to the include
    of cells.spice, less any .option line (this run sets its own)."""
    path = os.path.join(os.path.dirname(cells), "run.sp")
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing: CELLS must lie in a signoff run's folder")
    header = []
    with open(path) as handle:
        for line in handle:
            if line.strip() == ".include cells.spice":
                break
            if not line.lower().startswith(".option"):
                header.append(line.rstrip("\n"))
        else:
            raise PlotError(f"{path} does not include cells.spice")
    if not any(line.startswith(".temp 27") for line in header) or not any(
            line.startswith(".param vdd=1.8") for line in header):
        raise PlotError(f"{path} is not a run at 27 C and 1.8 V")
    return header


def deck(header, cells, slice_path, data_path):
    with open(os.path.join(ROOT, "benches", "energy.sp")) as handle:
        bench = handle.read().splitlines()
    if not any(line.startswith(".include ../ip/hs_slice.spice") for line in bench):
        raise PlotError("benches/energy.sp no longer includes ../ip/hs_slice.spice")
    body = []
    for line in bench[1:]:
        if line.startswith(".include ../ip/hs_slice.spice"):
            line = f".include {slice_path}"
        if line.lower().startswith((".tran", ".end")) and not line.lower().startswith(".endc"):
            continue
        body.append(line)
    measures = [f".meas tran q_{key} integ i(v.xs.va{key}) from={START:.3f}n to={STOP:.3f}n"
                for _, key, _ in BLOCKS]
    saves = ".save " + " ".join([s for s, _ in SIGNALS] + [f"i(v.xs.va{key})" for _, key, _ in BLOCKS])
    header = ["Energy per read by block and a read's waveforms, from benches/energy.sp"] + header[1:] + [
        f".include {cells}"]
    control = [".control", "set num_threads=1", f"tran 20p {STOP:.3f}n",
               f"wrdata {data_path} " + " ".join(s for s, _ in SIGNALS), "quit", ".endc", ".end"]
    return "\n".join(header + body + [saves] + measures + control) + "\n"


def measures(log):
    found = dict(re.findall(r"^(charge|q_\w+)\s*=\s*([-+0-9.eE]+)", log, re.M))
    wanted = ["charge"] + [f"q_{key}" for _, key, _ in BLOCKS]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise PlotError(f"ngspice gave no {', '.join(missing)}")
    return {name: float(found[name]) for name in wanted}


def read_data(path):
    """Columns of wrdata: time and value for each signal, side by side."""
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing")
    rows = []
    with open(path) as handle:
        for line in handle:
            if line.strip():
                rows.append([float(word) for word in line.split()])
    if not rows or len(rows[0]) != 2 * len(SIGNALS):
        raise PlotError(f"{path}: not {2 * len(SIGNALS)} columns")
    time = [row[0] * 1e9 for row in rows]
    return time, [[row[2 * k + 1] for row in rows] for k in range(len(SIGNALS))]


def plot_waveforms(time, values, label):
    keep = [k for k, t in enumerate(time) if START - 1.0 <= t <= STOP]
    t = [time[k] for k in keep]
    panels = [("clock and precharge", ["CLK", "PRE_N"]), ("wordline and sense enable", ["WL row 0", "SAE"]),
              ("bitlines, pair 0", ["BL0", "BLB0"]), ("SA inputs, column 0", ["SA INP", "SA INN"]),
              ("output", ["DOUT0"])]
    names = [name for _, name in SIGNALS]
    fig, axes = plt.subplots(len(panels), 1, figsize=(6.4, 6.4), sharex=True)
    for axis, (title, shown) in zip(axes, panels):
        for name in shown:
            axis.plot(t, [values[names.index(name)][k] for k in keep], label=name, linewidth=1)
        axis.set_ylabel("V")
        axis.legend(loc="center right", fontsize=7, title=title, title_fontsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    fig.suptitle(f"A fast-mode read at tt, 1.8 V, 27 C (column extracted)\n{label}", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(IMG, "read_waveforms.png"), dpi=90)
    plt.close(fig)


def plot_energy(energy, total, label):
    names = [title for _, _, title in BLOCKS]
    values = [energy[key] for _, key, _ in BLOCKS]
    fig, axis = plt.subplots(figsize=(6.4, 2.8))
    bars = axis.barh(names[::-1], values[::-1], color="tab:blue")
    for bar, value in zip(bars, values[::-1]):
        axis.text(bar.get_width(), bar.get_y() + bar.get_height() / 2, f" {value:.1f}", va="center",
                  fontsize=8)
    axis.set_xlabel("energy per read and column (fJ)")
    axis.set_xlim(0, max(values) * 1.18)
    axis.set_title(f"Energy per read and column by block: {total:.1f} fJ in all (tt, fast mode)\n{label}",
                   fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(IMG, "energy_blocks.png"), dpi=90)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", help="cells.spice of a signoff run's bench energy at tt")
    parser.add_argument("--label", default="own run", help="the run that made the cells")
    args = parser.parse_args(argv)
    try:
        if not os.path.exists(args.cells):
            raise PlotError(f"{args.cells} is missing")
        with open(args.cells) as handle:
            if "hs_column, extracted by Magic" not in handle.read():
                raise PlotError(f"{args.cells} does not hold the extracted column")
        os.makedirs(BUILD, exist_ok=True)
        with open(os.path.join(ROOT, "ip", "hs_slice.spice")) as handle:
            split = split_slice(handle.read())
        slice_path = os.path.join(BUILD, "hs_slice_split.spice")
        data_path = os.path.join(BUILD, "read.data")
        for path in (data_path,):
            if os.path.exists(path):
                os.remove(path)
        with open(slice_path, "w") as handle:
            handle.write("* Generated by scripts/read_plots.py from ip/hs_slice.spice: one ammeter a block\n")
            handle.write(split)
        deck_path = os.path.join(BUILD, "read.sp")
        with open(deck_path, "w") as handle:
            handle.write(deck(run_header(args.cells), os.path.abspath(args.cells), slice_path, data_path))
        program = os.environ.get("HS_NGSPICE", "ngspice")
        run = subprocess.run([program, "-b", deck_path], capture_output=True, text=True, cwd=BUILD,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
        with open(os.path.join(BUILD, "read.log"), "w") as handle:
            handle.write(run.stdout + run.stderr)
        if run.returncode:
            raise PlotError(f"ngspice exited {run.returncode}; see {BUILD}/read.log")
        charge = measures(run.stdout + run.stderr)
        energy = {key: 1.8 * charge[f"q_{key}"] * 1e15 for _, key, _ in BLOCKS}
        for key in ("ctrl", "delay", "well", "col", "lat"):
            energy[key] /= COLUMNS
        whole = 1.8 * charge["charge"] / COLUMNS * 1e15
        total = sum(energy.values())
        if abs(total - whole) > 0.005 * abs(whole):
            raise PlotError(f"the blocks sum to {total:.2f} fJ, the slice's ammeter gives {whole:.2f} fJ")
        time, values = read_data(data_path)
    except (OSError, ValueError, PlotError) as error:
        print(f"read_plots: {error}", file=sys.stderr)
        return 1
    os.makedirs(IMG, exist_ok=True)
    plot_waveforms(time, values, args.label)
    plot_energy(energy, whole, args.label)
    for _, key, title in BLOCKS:
        print(f"energy_{key}_fj = {energy[key]:.2f}   # {title}")
    print(f"energy_slice_fj = {whole:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
