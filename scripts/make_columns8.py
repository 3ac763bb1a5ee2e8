#!/usr/bin/env python3
"""Type out the eight-column array bench"""

import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLUMNS = 8

# reads: (start in ns, mux pair, mode); the first one only sets the latches
READS = [(40, 1, "open"), (60, 0, "fast"), (70, 1, "fast"), (90, 0, "lp"), (100, 1, "lp")]


def stored(column, pair):
    """The bit that column k's pair holds: even columns hold 0 in pair 0 and 1 in pair 1, odd
    columns the opposite, so that neighbours always read opposite data."""
    return (pair + column) % 2


def lines_of(column, pair):
    """(falling line, line that stays high) of a read: a 0 pulls BL down, a 1 pulls BLB down."""
    bl, blb = f"bl{2 * column + pair}", f"blb{2 * column + pair}"
    return (bl, blb) if stored(column, pair) == 0 else (blb, bl)


def pwl(points):
    return "PWL(" + " ".join(f"{t} {v}" for t, v in points) + ")"


def deck():
    out = ["Eight sense columns and their latches, reads in both modes", "",
           "* supply", "VDD vdd 0 {vdd}", "",
           "* generator on at 1 ns, off at 80.5 ns, through the control block's output impedance",
           "VEN en_src 0 PWL(0 0 1n 0 1.2n {vdd} 80.5n {vdd} 80.7n 0)",
           "REN en_src en 1k", "XWELL en vnw vdd 0 hs_wellbias", "",
           "* clocks through kit buffers, 30 ohm sources, 60 ps edges",
           "* Between reads the bitlines stay precharged and SAE low, so the SA never fires on equal lines."]

    # precharge off and SAE high for each read
    pre = [(0, 0)]
    sae = [(0, 0)]
    for start, _, _ in READS:
        pre += [(f"{start + 1}n", 0), (f"{start + 1.06:.2f}n", "{vdd}"), (f"{start + 6}n", "{vdd}"),
                (f"{start + 6.06:.2f}n", 0)]
        sae += [(f"{start + 2.6:.1f}n", 0), (f"{start + 2.66:.2f}n", "{vdd}"), (f"{start + 6}n", "{vdd}"),
                (f"{start + 6.06:.2f}n", 0)]
    out += [f"VPRE pre_src 0 {pwl(pre)}", "RPRE pre_src pre_in 30",
            "XBPRE pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_8",
            f"VSAE sae_src 0 {pwl(sae)}", "RSAE sae_src sae_in 30",
            "XBSAE sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8", ""]

    # selects: switch as the precharge of a read that changes pair ends
    out.append("* select the pair of each read, switching as precharge ends")
    for name, pair, inverted in (("S0", 0, False), ("S0N", 0, True), ("S1", 1, False), ("S1N", 1, True)):
        level = lambda selected: "{vdd}" if selected != inverted else 0
        points = [(0, level(READS[0][1] == pair))]
        for (start, now, _), (_, before, _) in zip(READS[1:], READS[:-1]):
            if now != before:
                points += [(f"{start + 1}n", level(before == pair)), (f"{start + 1.06:.2f}n", level(now == pair))]
        net = name.lower().replace("n", "_n")
        out += [f"V{name} {name.lower()}_src 0 {pwl(points)}", f"R{name} {name.lower()}_src {name.lower()}_in 30",
                f"XB{name} {name.lower()}_in 0 0 vdd vdd {net} sky130_fd_sc_hd__buf_8"]
    out.append("")

    # read cells
    out += ["* stand in for the read cells: even columns hold 0 in pair 0 and 1 in pair 1, odd columns the",
            "* opposite. The opening read draws a fixed 17.5 fC. The judged reads draw up to 22 uA until their",
            "* pair differs by dvset, so the differential does not follow the corner's junction capacitance.",
            ".param icell=22u dvset=67.5m qopen=17.5f"]
    windows = {}
    for pair in (0, 1):
        points = [(0, 0)]
        for start, selected, mode in READS:
            if selected == pair and mode != "open":
                points += [(f"{start + 1.4}n", 0), (f"{start + 1.45:.2f}n", 1), (f"{start + 2.35:.2f}n", 1),
                           (f"{start + 2.4}n", 0)]
        windows[pair] = f"win{pair}"
        out.append(f"VWIN{pair} win{pair} 0 {pwl(points)}")
    opening = READS[0]
    for column in range(COLUMNS):
        fall, high = lines_of(column, opening[1])
        out.append(f"ICELLOPEN{column} {fall} 0 PWL(0 0 {opening[0] + 1.4}n 0 {opening[0] + 1.45:.2f}n "
                   f"{{qopen/1n}} {opening[0] + 2.4}n {{qopen/1n}} {opening[0] + 2.45:.2f}n 0)")
        for pair in (0, 1):
            fall, high = lines_of(column, pair)
            out.append(f"BCELL{column}_{pair} {fall} 0 I={{icell}} * v({windows[pair]}) * 0.5 * "
                       f"(1 - tanh((v({high}) - v({fall}) - {{dvset}}) / 1m))")
    out.append("")

    # leakage and lumped capacitance
    out += ["* leak the other 240 rows from the bitline that stays high: the access devices of 240 cells a",
            "* bitline, gate at VSS, source on the stored level, written as kit devices so that every cell",
            "* this bench loads is drawn"]
    for column in range(COLUMNS):
        for pair in (0, 1):
            fall, high = lines_of(column, pair)
            for line, level in ((fall, "vdd"), (high, "0")):
                out.append(f"XOFF_{line} {line} 0 {level} 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 "
                           "ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240")
    out += ["", "* lump the rest of 250 fF a bitline (cbl_ff shows the total)", ".param clump=172f"]
    for line in range(2 * COLUMNS):
        out += [f"CBL{line} bl{line} 0 {{clump}}", f"CBLB{line} blb{line} 0 {{clump}}"]
    out.append("")

    # the array, 10 fF on each DOUT
    bls = " ".join(f"bl{i}" for i in range(2 * COLUMNS))
    blbs = " ".join(f"blb{i}" for i in range(2 * COLUMNS))
    douts = " ".join(f"dout{k}" for k in range(COLUMNS))
    out += ["* the array, 10 fF on each DOUT",
            f"XARR {bls}", f"+ {blbs}", f"+ pre_n s0 s0_n s1 s1_n sae {douts} vnw vdd 0 hs_columns8"]
    out += [f"CDOUT{k} dout{k} 0 10f" for k in range(COLUMNS)]
    out.append("")
    saves = " ".join(f"v(dout{k})" for k in range(COLUMNS))
    probes = " ".join(f"v(xarr.xcol{k}.inp) v(xarr.xcol{k}.inn)" for k in range(COLUMNS))
    fall0, _ = lines_of(0, opening[1])
    out += [f".save v(vdd) v(vnw) v(sae) v({fall0}) {saves}", f".save {probes}", ".tran 10p 107n", ""]

    # bitline capacitance
    start = opening[0]
    out += ["* measure bitline capacitance from the opening read's charge into column 0's falling line",
            "* The same line over the same window of the next read, unselected and not read, gives the drift.",
            f".meas tran vbl_start find v({fall0}) at={start + 1.35}n",
            f".meas tran vbl_end find v({fall0}) at={start + 2.5}n",
            f".meas tran vbl_drift0 find v({fall0}) at={READS[1][0] + 1.35}n",
            f".meas tran vbl_drift1 find v({fall0}) at={READS[1][0] + 2.5}n",
            ".meas tran cbl_ff param='1e15 * qopen / ((vbl_start - vbl_end) - (vbl_drift0 - vbl_drift1))'", "",
            "* forward bias as the first fast read and the first low-power read start",
            ".meas tran vfb_fast_v find par('v(vdd) - v(vnw)') at=61n",
            ".meas tran vfb_lp_mv find par('1000 * (v(vdd) - v(vnw))') at=91n", ""]

    # each judged read of each column: differential, DOUT over the window, delay
    judged = READS[1:]
    out.append("* differential of the right sign at each SA as SAE starts to rise (a 1 reads INP above INN)")
    for column in range(COLUMNS):
        for n, (_, pair, _) in enumerate(judged, start=2):
            sign = "v(xarr.xcol{k}.inp) - v(xarr.xcol{k}.inn)" if stored(column, pair) else \
                "v(xarr.xcol{k}.inn) - v(xarr.xcol{k}.inp)"
            out.append(f".meas tran dv{column}_{n} find par('{sign.format(k=column)}') when v(sae)={{0.1*vdd}} rise={n}")
    out.append("")
    out.append("* DOUT as each judged SAE window opens and closes; a read counts only if DOUT flips inside it")
    oks = []
    for column in range(COLUMNS):
        for n, (start, pair, _) in enumerate(judged, start=2):
            out.append(f".meas tran q{column}_{n}s find v(dout{column}) when v(sae)={{0.1*vdd}} rise={n}")
            out.append(f".meas tran q{column}_{n}e find v(dout{column}) when v(sae)={{vdd/2}} fall={n}")
        terms = []
        for n, (_, pair, _) in enumerate(judged, start=2):
            if stored(column, pair):
                terms.append(f"(q{column}_{n}s < 0.1*vdd ? 1 : 0) * (q{column}_{n}e > 0.9*vdd ? 1 : 0)")
            else:
                terms.append(f"(q{column}_{n}s > 0.9*vdd ? 1 : 0) * (q{column}_{n}e < 0.1*vdd ? 1 : 0)")
        out.append(f".meas tran ok{column} param='{' * '.join(terms)}'")
        oks.append(f"ok{column}")
    out.append(f".meas tran correct param='{' * '.join(oks)}'")
    out.append("")

    out.append("* SAE to DOUT, each judged read of each column")
    fast, slow = [], []
    for column in range(COLUMNS):
        for n, (start, _, mode) in enumerate(judged, start=2):
            out.append(f".meas tran d{column}_{n} trig v(sae) val={{vdd/2}} rise={n} "
                       f"targ v(dout{column}) val={{vdd/2}} td={start + 1}n cross=1")
            (fast if mode == "fast" else slow).append(f"d{column}_{n}")
    nest = lambda op, names: names[0] if len(names) == 1 else \
        f"{op}({nest(op, names[:len(names) // 2])}, {nest(op, names[len(names) // 2:])})"
    dvs = [f"dv{column}_{n}" for column in range(COLUMNS) for n in range(2, 2 + len(judged))]
    out += [f".meas tran delay_fast_ns param='1e9 * {nest('max', fast)}'",
            f".meas tran delay_lp_ns param='1e9 * {nest('max', slow)}'",
            ".meas tran delay_ns param='max(delay_fast_ns, delay_lp_ns)'",
            f".meas tran dv_mv param='1000 * {nest('min', dvs)}'", ".end"]
    return out


if __name__ == "__main__":
    path = os.path.join(ROOT, "benches", "columns8.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck()) + "\n")
    print(f"wrote {os.path.relpath(path, ROOT)}")
