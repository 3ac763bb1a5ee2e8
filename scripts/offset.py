#!/usr/bin/env python3
"""Sense-amplifier offset by bisection

As signoff's command bench it prints trip_mv, the trip point of one mismatch draw (mV), and each
bitline's capacitance, measured in the same deck after the search from a known charge: cbl_bl0_ff
to cbl_blb1_ff, and cbl_ff, the selected pair's line farther from 250 fF (the sense benches' cbl_ff
is a selected line too).
"""

import math
import os
import re
import subprocess
import sys

TOLERANCE_V = 0.2e-3
SEARCH_V = (0.05, 0.15)
DECIDE_AT = "4.5n"
STOP = "4.6n"


class MeasureError(Exception):
    pass


def find_trip(decide, span=SEARCH_V, tolerance=TOLERANCE_V):
    """Signed input differential (V) at which decide() changes from -1 to +1.

    decide(dv) returns +1 when the amplifier judges INP above INN and -1 otherwise; it raises
    MeasureError when the read did not resolve.
    """
    # bracket the trip point, widening once
    for limit in span:
        low, high = -limit, limit
        below, above = decide(low), decide(high)
        if below == -1 and above == +1:
            break
        if below == above:
            continue
        raise MeasureError(f"decision falls as the input rises ({low:+.4f} V gives {below:+d}, "
                           f"{high:+.4f} V gives {above:+d}): outputs swapped")
    else:
        raise MeasureError(f"no trip point within +-{span[-1] * 1e3:.0f} mV")

    # halve the bracket
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if decide(middle) == +1:
            high = middle
        else:
            low = middle

    # confirm the bracket under the same draw
    if decide(low) != -1 or decide(high) != +1:
        raise MeasureError("bracket not repeatable: the mismatch draw changed during the search")
    return 0.5 * (low + high)


def summarize(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise MeasureError("at least two trip points are needed for a sigma")
    mean = sum(values) / len(values)
    variance = sum((v - mean) ** 2 for v in values) / (len(values) - 1)
    return mean, math.sqrt(variance)


class Ngspice:
    """One ngspice session in pipe mode, so that one mismatch draw holds through the search."""

    def __init__(self, deck, workdir):
        program = os.environ.get("HS_NGSPICE", "ngspice")
        self.process = subprocess.Popen(
            [program, "-p", deck], cwd=workdir, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.log = open(os.path.join(workdir, "offset.log"), "w")
        self.command(["set num_threads=1"])

    def command(self, lines):
        self.count += 1
        mark = f"@@done{self.count}@@"
        try:
            for line in lines + [f"echo {mark}"]:
                self.process.stdin.write(line + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise MeasureError(f"ngspice stopped: {error}")
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                return output
            output.append(line.rstrip("\n"))
        raise MeasureError("ngspice ended before answering:\n" + "\n".join(output[-20:]))

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        self.process.wait(timeout=60)
        self.log.close()


def read_value(lines, name):
    pattern = re.compile(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$")
    for line in lines:
        match = pattern.match(line)
        if match:
            return float(match.group(1))
    raise MeasureError(f"no value for {name}")


def column_decider(session, vdd):
    """decide() for one hs_column read at differential dv."""
    def decide(dv):
        lines = session.command([
            f"alterparam dv={dv:.6e}", "reset", f"tran 5p {STOP}",
            f"meas tran outp_end find v(outp) at={DECIDE_AT}",
            f"meas tran outn_end find v(outn) at={DECIDE_AT}"])
        errors = [line for line in lines if re.search(r"error|fail", line, re.IGNORECASE)]
        if errors:
            raise MeasureError(f"ngspice at dv = {dv * 1e3:+.3f} mV: {errors[0]}")
        outp, outn = read_value(lines, "outp_end"), read_value(lines, "outn_end")
        print(f"  dv = {dv * 1e3:+8.3f} mV  outp = {outp:.3f} V  outn = {outn:.3f} V", file=sys.stderr)
        low, high = 0.2 * vdd, 0.8 * vdd
        if outn < low and outp > high:
            return +1
        if outp < low and outn > high:
            return -1
        raise MeasureError(f"unresolved read at dv = {dv * 1e3:+.3f} mV "
                           f"(outp {outp:.3f} V, outn {outn:.3f} V)")
    return decide


DECK = """\
* hs_column offset search
.include {header}
.include {netlist}

.param dv=0
.param vcm={{vdd - 0.035}}

* supply; the well from its own generator in fast mode, with the other seven columns' decap
vvdd vdd 0 {{vdd}}
ven en_src 0 {{vdd}}
ren en_src en 1k
xwell en vnw vdd 0 hs_wellbias
{decaps}

* bitlines: set by the sources, floating once the switches open. Each totals 250 fF as in the
* sense benches: the extracted column, the other 240 rows' access devices (at the end of the deck)
* and the sense benches' lump; cbl_*_ff measures the total after the search
vbl0 bl0_src 0 {{vcm + dv/2}}
vblb0 blb0_src 0 {{vcm - dv/2}}
vbl1 bl1_src 0 {{vdd}}
vblb1 blb1_src 0 {{vdd}}
sbl0 bl0_src bl0 hold 0 hsw
sblb0 blb0_src blb0 hold 0 hsw
sbl1 bl1_src bl1 hold 0 hsw
sblb1 blb1_src blb1 hold 0 hsw
.param clump={clump}
cbl0 bl0 0 {{clump}}
cblb0 blb0 0 {{clump}}
cbl1 bl1 0 {{clump}}
cblb1 blb1 0 {{clump}}
vhold hold 0 pwl(0 1 0.8n 1 0.85n 0)
.model hsw sw vt=0.5 vh=0.1 ron=100 roff=1e12

* bitline capacitance: with qcal set and SAE held off, qcal leaves each line in turn (1 ns pulses)
{calibration}

* controls: precharge off, pair 0 selected, sense enable at tsae
.param tsae={sae_at}
vpre pre_n 0 {{vdd}}
vs0 s0 0 {{vdd}}
vs0n s0_n 0 0
vs1 s1 0 0
vs1n s1_n 0 {{vdd}}
vsae sae_src 0 pwl(0 0 {{tsae}} 0 {{tsae + 80p}} {{vdd}})
rsae sae_src sae 50

xcol bl0 blb0 bl1 blb1 pre_n s0 s0_n s1 s1_n sae outp outn vnw vdd 0 hs_column
xlat outn outp q qb vdd 0 hs_outlatch
cq q 0 10f
cqb qb 0 10f

* the other 240 rows of each bitline, as in the sense benches: one access device of 240 cell widths,
* gate at VSS; the stored level at VDD on every line, so that they load the lines alike and leak
* nothing into the differential. Last in the deck, so that the column's mismatch draws come first
{rows}

* start the output latch from a defined state, as a held bit
.ic v(q)=0 v(qb)={{vdd}}

.save v(outp) v(outn) v(bl0) v(blb0) v(bl1) v(blb1)
.options method=gear
.end
"""


DECAPS = "\n".join(
    f"xdecap{k} vnw vdd vnw vnw sky130_fd_pr__pfet_01v8 L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1"
    for k in range(1, 8))

# The bitlines total 250 fF as in the sense benches (benches/sense_lp.sp, sense_fast.sp, column.sp
# and scripts/make_regen.py): the same lump beside the same extracted column and 240 rows, trimmed
# there by cbl_ff from a known charge; tests/test_offset.py holds the two equal
BITLINES = ("bl0", "blb0", "bl1", "blb1")
SELECTED = ("bl0", "blb0")
LUMP = "172f"
ROWS = "\n".join(
    f"xrows{line} {line} 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 "
    "pd=0.71 ps=1.42 m=240" for line in BITLINES)

# Bitline capacitance after the search, SAE held off: the lines are sampled at CAL_START and then
# every CAL_WINDOW; the first window is idle and gives each line's drift, window k + 1 takes
# CAL_CHARGE out of line k (1 ns at qcal/1n from 0.1 ns into the window, 0.3 ns left to settle)
CAL_CHARGE = 20e-15
CAL_START = 1.0
CAL_WINDOW = 1.4
CAL_SAE = "20n"
SAE_AT = "2n"


def calibration_times():
    """Sample times (ns): the idle window's two ends, then the end of each line's window."""
    return [CAL_START + CAL_WINDOW * k for k in range(len(BITLINES) + 2)]


def calibration_sources():
    lines = [".param qcal=0"]
    for k, line in enumerate(BITLINES):
        start = calibration_times()[k + 1] + 0.1
        lines.append(f"ical{line} {line} 0 pulse(0 {{qcal/1n}} {start:.2f}n 20p 20p 0.98n 1)")
    return "\n".join(lines)


def bitline_capacitance(charge, start, end, drift_start, drift_end):
    """Capacitance (F) from a charge taken out between start and end (V), less the drift that the
    same line shows over an idle window of the same length."""
    fall = (start - end) - (drift_start - drift_end)
    if not fall > 0:
        raise MeasureError(f"bitline did not fall under its calibration charge ({fall * 1e3:+.3f} mV)")
    return charge / fall


def selected_pair_worst(bitlines, target=250.0):
    """cbl_ff: of the selected pair's two lines, the one farther from the target (fF). The sense
    benches' cbl_ff is a selected line too; an unselected line lacks the mux channel and the SA's
    input gates (about 23 fF less)."""
    return max((bitlines[line] for line in SELECTED), key=lambda value: abs(value - target))


def measure_bitlines(session):
    """Each bitline's capacitance (fF) by name, from one run with the calibration charge."""
    times = calibration_times()
    stop = times[-1] + 0.05
    commands = ["alterparam dv=0", f"alterparam qcal={CAL_CHARGE:.4g}", f"alterparam tsae={CAL_SAE}",
                "reset", f"tran 5p {stop:.2f}n"]
    for line in BITLINES:
        for k, time in enumerate(times):
            commands.append(f"meas tran cal_{line}_{k} find v({line}) at={time:.2f}n")
    lines = session.command(commands + ["alterparam qcal=0", f"alterparam tsae={SAE_AT}", "reset"])
    errors = [text for text in lines if re.search(r"error|fail", text, re.IGNORECASE)]
    if errors:
        raise MeasureError(f"ngspice in the bitline calibration: {errors[0]}")
    found = {}
    for k, line in enumerate(BITLINES):
        value = [read_value(lines, f"cal_{line}_{j}") for j in range(len(times))]
        farad = bitline_capacitance(CAL_CHARGE, value[k + 1], value[k + 2], value[0], value[1])
        found[line] = farad * 1e15
        print(f"  {line}: {value[k + 1]:.4f} V to {value[k + 2]:.4f} V under {CAL_CHARGE * 1e15:.0f} fC, "
              f"drift {1e3 * (value[0] - value[1]):+.3f} mV: {found[line]:.1f} fF", file=sys.stderr)
    return found


def measure_column():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise MeasureError("not run by signoff: " + ", ".join(missing) + " unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise MeasureError(f"{name} names no file: {os.environ[name]}")
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = os.path.join(workdir, "offset.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(header=os.environ["SIGNOFF_HEADER"],
                                 netlist=os.environ["SIGNOFF_NETLIST"], decaps=DECAPS, clump=LUMP,
                                 calibration=calibration_sources(), rows=ROWS,
                                 sae_at=SAE_AT))

    print(f"offset search, corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"seed {os.environ.get('SIGNOFF_SEED') or 'nominal'}", file=sys.stderr)
    session = Ngspice(deck, workdir)
    try:
        trip = find_trip(column_decider(session, vdd))
        bitlines = measure_bitlines(session)
    finally:
        session.close()
    return trip, bitlines


def read_numbers(path):
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            try:
                values.append(float(text))
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {text!r}")
    return values


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "stats":
            mean, sigma = summarize(read_numbers(argv[2]))
            print(f"trip_mean_mv = {mean:.4g}")
            print(f"trip_sigma_mv = {sigma:.4g}")
        elif len(argv) == 1:
            trip, bitlines = measure_column()
            for line, femtofarad in bitlines.items():
                print(f"cbl_{line}_ff = {femtofarad:.2f}")
            print(f"cbl_ff = {selected_pair_worst(bitlines):.2f}")
            print(f"trip_mv = {trip * 1e3:.4f}")
        else:
            print("usage: offset.py            (command bench of signoff)\n"
                  "       offset.py stats FILE (mean and sigma of trip points, one a line, mV)",
                  file=sys.stderr)
            return 2
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
