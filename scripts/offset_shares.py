#!/usr/bin/env python3
"""Each device pair's share of the sense amplifier's offset, by gate shifts

A source of +-dV in series with the gates of one side of a pair moves the trip point of the offset
deck (scripts/offset.py, its bisection and decision) by share x dV; the pair's part of the offset
sigma is then

    sigma_pair = sqrt(share_a^2 + share_b^2) x sigma(Vt) of one side,

share_a and share_b the two sides' shares, which is share x sqrt(2) x sigma(Vt) when they are
equal. A device common to both sides (the tail) counts |share| x sigma(Vt). The kit's mismatch is
threshold only, drawn per device (libs.tech/combined/continuous/models_fet.spice, models_global.spice):

    nfet_01v8      sigma(Vt) = 3.356 mV um / sqrt(W L) x (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999)
    pfet_01v8      sigma(Vt) = 5.856 mV um / sqrt(W L)
    pfet_01v8_lvt  sigma(Vt) = 10.89 mV um / sqrt(W L)

n devices shifted together as one side (the input pair's four fingers) have sigma(Vt) / sqrt(n).

It runs on the cells and the nominal header of a signoff run of the offset bench without mismatch,

    signoff sim signoff/habsense.toml offset --corner tt --schematic --samples 0 --out RUN
    python3 scripts/offset_shares.py RUN --work DIR

one ngspice session at a time, and prints a table. A design aid, not a row of signoff.
"""

import argparse
import glob
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import offset  # noqa: E402

# label, subcircuit, one side's devices, the other side's (None for a device common to both);
# hs_precharge is shifted in the selected pair's instance only (XPRE0 in hs_column)
GROUPS = [
    ("input pair, four fingers a side", "hs_senseamp", ["XINP1", "XINP2", "XINP3", "XINP4"],
     ["XINN1", "XINN2", "XINN3", "XINN4"]),
    ("input pair, one finger a side", "hs_senseamp", ["XINP1"], ["XINN1"]),
    ("NMOS latch pair", "hs_senseamp", ["XLATNN"], ["XLATNP"]),
    ("lvt PMOS latch pair", "hs_senseamp", ["XLATPN"], ["XLATPP"]),
    ("tail", "hs_senseamp", ["XTAIL"], None),
    ("output reset pair", "hs_senseamp", ["XRSTON"], ["XRSTOP"]),
    ("XN/XP reset pair", "hs_senseamp", ["XRSTXN"], ["XRSTXP"]),
    ("mux PMOS, selected", "hs_colmux", ["XP0T"], ["XP0C"]),
    ("mux NMOS, selected", "hs_colmux", ["XN0T"], ["XN0C"]),
    ("mux PMOS, unselected", "hs_colmux", ["XP1T"], ["XP1C"]),
    ("precharge pull-up pair", "hs_precharge", ["XPULLBL"], ["XPULLBLB"]),
    ("equaliser", "hs_precharge", ["XEQUAL"], None),
    ("output latch input NMOS", "hs_outlatch", ["XINSN"], ["XINRN"]),
    ("output latch input PMOS", "hs_outlatch", ["XINSP"], ["XINRP"]),
]

# the one instance of a shared subcircuit that is shifted: (parent, instance)
INSTANCE = {"hs_precharge": ("hs_column", "XPRE0")}

# the kit's threshold mismatch (V, W and L in um)
MISMATCH = {
    "sky130_fd_pr__nfet_01v8": (3.356e-3, lambda w, l: (0.064 / l + 0.992) * (0.245 / w + 0.965)
                                * (0.056 / (w * l) + 0.999)),
    "sky130_fd_pr__pfet_01v8": (5.856e-3, lambda w, l: 1.0),
    "sky130_fd_pr__pfet_01v8_lvt": (10.89e-3, lambda w, l: 1.0),
}


def sigma_vt(model, w, l):
    """Threshold sigma (V) of one kit device of W x L um."""
    if model not in MISMATCH:
        raise ValueError(f"no mismatch model for {model}")
    slope, factor = MISMATCH[model]
    return slope / math.sqrt(w * l) * factor(w, l)


def subckt_span(lines, name):
    """Indices of the .subckt line and its .ends line."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            start = index
        elif start is not None and words[0].lower() == ".ends":
            return start, index
    raise ValueError(f"no subcircuit {name}")


def device_line(lines, subckt, device):
    start, end = subckt_span(lines, subckt)
    for index in range(start + 1, end):
        words = lines[index].split()
        if words and words[0].lower() == device.lower():
            return index
    raise ValueError(f"no device {device} in {subckt}")


def device_size(text, subckt, device):
    """(model, W, L) of one device line."""
    lines = text.splitlines()
    words = lines[device_line(lines, subckt, device)].split()
    params = {key.lower(): value for key, value in
              (word.split("=", 1) for word in words if "=" in word)}
    model = next(word for word in words[1:] if word.startswith("sky130_fd_pr__"))
    return model, float(params["w"]), float(params["l"])


def shift_gates(text, subckt, devices, shift_v):
    """The netlist with a source of shift_v in series with the gates of devices in subckt: each
    device's gate moves to a new node at its old gate's voltage plus shift_v. For a subcircuit in
    INSTANCE, a copy carries the shift and only that instance uses it."""
    lines = text.splitlines()
    target = subckt
    if subckt in INSTANCE:
        parent, instance = INSTANCE[subckt]
        target = f"{subckt}_shifted"
        start, end = subckt_span(lines, subckt)
        copy = lines[start:end + 1]
        copy[0] = re.sub(rf"(?i)^(\s*\.subckt\s+){subckt}\b", rf"\g<1>{target}", copy[0])
        copy[-1] = f".ends {target}"
        index = device_line(lines, parent, instance)
        words = lines[index].split()
        if words[-1].lower() != subckt.lower():
            raise ValueError(f"{instance} in {parent} is not a {subckt}")
        lines[index] = " ".join(words[:-1] + [target])
        lines += [""] + copy
    gates = {}
    for device in devices:
        index = device_line(lines, target, device)
        words = lines[index].split()
        gate = words[2]
        shifted = gates.setdefault(gate, f"hs_shift_{len(gates)}")
        lines[index] = " ".join(words[:2] + [shifted] + words[3:])
    start, _ = subckt_span(lines, target)
    sources = [f"v{node} {node} {gate} {shift_v:.6e}" for gate, node in gates.items()]
    lines[start + 1:start + 1] = sources
    return "\n".join(lines) + "\n"


def pair_sigma(share_a, share_b, side_sigma):
    """A pair's part of the offset sigma (V) from its sides' shares; share_b None for a device
    common to both sides."""
    if share_b is None:
        return abs(share_a) * side_sigma
    return math.hypot(share_a, share_b) * side_sigma


def trip_of(cells, header, workdir, vdd, tolerance):
    """Trip point (V) of the offset deck on these cells, no mismatch."""
    os.makedirs(workdir, exist_ok=True)
    netlist = os.path.join(workdir, "cells.spice")
    with open(netlist, "w") as handle:
        handle.write(cells)
    deck = os.path.join(workdir, "offset.sp")
    with open(deck, "w") as handle:
        handle.write(offset.DECK.format(header=header, netlist=netlist, decaps=offset.DECAPS,
                                        clump=offset.LUMP, calibration=offset.calibration_sources(),
                                        rows=offset.ROWS, sae_at=offset.SAE_AT))
    session = offset.Ngspice(deck, workdir)
    try:
        return offset.find_trip(offset.column_decider(session, vdd), span=(0.02, 0.05, 0.15),
                                tolerance=tolerance)
    finally:
        session.close()


def share_of(cells, header, work, name, subckt, devices, shift, vdd, tolerance):
    """Trip shift per volt of gate shift, from +shift and -shift."""
    plus = trip_of(shift_gates(cells, subckt, devices, +shift), header,
                   os.path.join(work, f"{name}_plus"), vdd, tolerance)
    minus = trip_of(shift_gates(cells, subckt, devices, -shift), header,
                    os.path.join(work, f"{name}_minus"), vdd, tolerance)
    return (plus - minus) / (2 * shift)


def run_folder(folder):
    """header.spice and cells.spice of a signoff run of the offset bench, and its .spiceinit folder."""
    found = sorted(glob.glob(os.path.join(folder, "spec", "offset", "*", "cells.spice")))
    if len(found) != 1:
        raise ValueError(f"{folder}: {len(found)} offset runs, not one (use --samples 0)")
    place = os.path.dirname(found[0])
    header = os.path.join(place, "header.spice")
    with open(header) as handle:
        text = handle.read()
    if re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*1\b", text):
        raise ValueError(f"{header} draws mismatch: run with --samples 0")
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.]+)", text)
    if not match:
        raise ValueError(f"{header} sets no vdd")
    return header, found[0], os.path.join(folder, "spice"), float(match.group(1))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="--out folder of signoff sim ... offset --samples 0")
    parser.add_argument("--work", required=True, help="folder for the decks and their logs")
    parser.add_argument("--shift-mv", type=float, default=5.0)
    parser.add_argument("--tolerance-mv", type=float, default=0.02)
    parser.add_argument("--only", nargs="*", help="labels of the groups to run (default all)")
    args = parser.parse_args(argv[1:])

    header, netlist, init, vdd = run_folder(args.run)
    os.environ["SPICE_USERINIT_DIR"] = init
    with open(netlist) as handle:
        cells = handle.read()
    shift, tolerance = args.shift_mv * 1e-3, args.tolerance_mv * 1e-3

    nominal = trip_of(cells, header, os.path.join(args.work, "nominal"), vdd, tolerance)
    print(f"# cells {netlist}; shift +-{args.shift_mv:g} mV on one side's gates; bisection to "
          f"{args.tolerance_mv:g} mV; nominal trip {nominal * 1e3:+.3f} mV")
    print("| pair | devices | sigma(Vt) a device | share A | share B | sigma a side | offset sigma |")
    print("|---|---|---|---|---|---|---|")
    total = 0.0
    for number, (label, subckt, side_a, side_b) in enumerate(GROUPS):
        if args.only and label not in args.only:
            continue
        model, w, l = device_size(cells, subckt, side_a[0])
        device_sigma = sigma_vt(model, w, l)
        side_sigma = device_sigma / math.sqrt(len(side_a))
        share_a = share_of(cells, header, args.work, f"{number:02d}a", subckt, side_a, shift, vdd,
                           tolerance)
        share_b = None
        if side_b:
            share_b = share_of(cells, header, args.work, f"{number:02d}b", subckt, side_b, shift,
                               vdd, tolerance)
        part = pair_sigma(share_a, share_b, side_sigma)
        if label != "input pair, one finger a side":
            total += part ** 2
        size = f"{len(side_a)} x {model.replace('sky130_fd_pr__', '')} {w:g}/{l:g}"
        shown_b = "-" if share_b is None else f"{share_b:+.3f}"
        print(f"| {label} | {size} | {device_sigma * 1e3:.2f} mV | {share_a:+.3f} | {shown_b} | "
              f"{side_sigma * 1e3:.2f} mV | {part * 1e3:.2f} mV |", flush=True)
    print(f"root sum (without the one-finger check) = {math.sqrt(total) * 1e3:.2f} mV")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (offset.MeasureError, ValueError, OSError) as error:
        print(f"offset_shares: {error}", file=sys.stderr)
        sys.exit(1)
