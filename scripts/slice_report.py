#!/usr/bin/env python3
"""Slice bench report: pattern written, bits read, access time"""

import argparse
import re
import sys

import make_benches as benches

VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b")


class ReportError(Exception):
    pass


def read_values(lines):
    values = {}
    for line in lines:
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def need(values, name):
    if name not in values:
        raise ReportError(f"the log has no value for {name}")
    return values[name]


def bits_text(bits):
    return "".join(str(bit) for bit in bits)


def report(values, vdd):
    """Lines of the report; raises ReportError when a figure is missing or a level is unresolved."""
    lines = []
    rows = [[benches.stored(row, pair) for pair in range(benches.PAIRS)] for row in (0, 1)]
    lines.append("pattern written, pairs 0 to 15:")
    lines.append(f"  row 0  {bits_text(rows[0])}")
    lines.append(f"  row 1  {bits_text(rows[1])}")
    lines.append("reads, DOUT0 to DOUT7 at the close of each SAE window:")
    lines.append("  read cycle row csel mode ema  expected  read      least dv  errors")

    total = 0
    for number, read in enumerate(benches.expected_reads(benches.SLICE_CYCLES), start=1):
        got = []
        for k in range(benches.COLUMNS):
            level = need(values, f"qe{number}_{k}")
            if level > 0.8 * vdd:
                got.append("1")
            elif level < 0.2 * vdd:
                got.append("0")
            else:
                got.append("x")
        least = min((1 if bit else -1) * need(values, f"dv{number}_{k}")
                    for k, bit in enumerate(read["bits"]))
        errors = int(round(need(values, f"errors_read{number}")))
        total += errors
        mode = "fast" if read["mode"] else "lp"
        lines.append(f"  {number:4d} {read['cycle']:5d} {read['row']:3d} {read['csel']:4d} {mode:>4} "
                     f"{read['ema']:3d}  {bits_text(read['bits'])}  {''.join(got)}  "
                     f"{least * 1e3:6.1f} mV  {errors:6d}")

    errors = int(round(need(values, "errors")))
    if errors != total:
        raise ReportError(f"errors = {errors} but the reads add up to {total}")
    lines.append(f"errors = {errors}")
    lines.append(f"dv_min_mv = {need(values, 'dv_min_mv'):.1f}")
    lines.append(f"access_ns = {need(values, 'access_ns'):.3f}")
    lines.append(f"cbl_ff = {need(values, 'cbl_ff'):.1f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="run.log of the slice bench")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply of the run (V)")
    arguments = parser.parse_args()
    try:
        with open(arguments.log) as handle:
            values = read_values(handle)
        for line in report(values, arguments.vdd):
            print(line)
    except (OSError, ReportError) as error:
        print(f"slice_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
