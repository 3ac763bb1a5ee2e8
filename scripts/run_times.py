#!/usr/bin/env python3
"""Run time of each bench in a signoff run, for the review table

Each run folder under build/signoff/NAME/spec/BENCH/ is one simulation on one thread: its time is
the sum of ngspice's "Total elapsed time" lines in the folder's logs, or, where no log prints one
(command benches whose own log does not), the span of the folder's file times. Fault reruns are
counted apart, from their own run folders.
"""

import argparse
import json
import os
import re
import sys

ELAPSED = re.compile(r"Total elapsed time \(seconds\) = *([0-9.eE+-]+)")


def run_seconds(folder):
    """(seconds, how) of one run folder: ngspice's own elapsed times, else the file-time span"""
    total, found, times = 0.0, False, []
    for base, _, files in os.walk(folder):
        for name in files:
            path = os.path.join(base, name)
            times.append(os.path.getmtime(path))
            if name.endswith(".log"):
                with open(path, errors="replace") as handle:
                    for match in ELAPSED.finditer(handle.read()):
                        total += float(match.group(1))
                        found = True
    if found:
        return total, "ngspice"
    if len(times) < 2:
        raise ValueError(f"{folder}: no elapsed time and too few files to time")
    return max(times) - min(times), "files"


def bench_times(report_dir):
    """{bench: [(run, seconds, how)]} from a signoff run's spec folder"""
    spec = os.path.join(report_dir, "spec")
    if not os.path.isdir(spec):
        raise FileNotFoundError(f"{spec}: no spec folder")
    benches = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        runs = [run for run in sorted(os.listdir(path)) if os.path.isdir(os.path.join(path, run))]
        if not runs:
            raise ValueError(f"{path}: no run folder")
        benches[bench] = [(run, *run_seconds(os.path.join(path, run))) for run in runs]
    return benches


def check_seconds(report_dir):
    """{check: seconds} as report.json gives them (wall time of each check group)"""
    with open(os.path.join(report_dir, "report.json")) as handle:
        report = json.load(handle)
    return {name: check["seconds"] for name, check in report["checks"].items()}


def table(report_dir):
    lines = [f"{os.path.basename(os.path.normpath(report_dir))}:", "",
             "| bench | runs | time a run | CPU minutes |", "|---|---|---|---|"]
    total = 0.0
    for bench, runs in bench_times(report_dir).items():
        seconds = [s for _, s, _ in runs]
        how = sorted({h for _, _, h in runs})
        total += sum(seconds)
        lines.append(f"| {bench} | {len(runs)} | {min(seconds):.1f} to {max(seconds):.1f} s "
                     f"({', '.join(how)}) | {sum(seconds) / 60:.1f} |")
    faults = os.path.join(report_dir, "faults")
    for fault in sorted(os.listdir(faults)) if os.path.isdir(faults) else []:
        rerun = os.path.join(faults, fault, "run")
        if os.path.isdir(os.path.join(rerun, "spec")):
            for bench, runs in bench_times(rerun).items():
                seconds = sum(s for _, s, _ in runs)
                total += seconds
                lines.append(f"| fault {fault}: {bench} | {len(runs)} | - | {seconds / 60:.1f} |")
    checks = check_seconds(report_dir)
    lines += ["", f"benches in all: {total / 60:.1f} CPU minutes; check groups (wall seconds): " +
              ", ".join(f"{name} {seconds:.0f}" for name, seconds in checks.items() if seconds)]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("reports", nargs="+", help="build/signoff/NAME folders of signoff runs")
    args = parser.parse_args(argv)
    for report_dir in args.reports:
        print(table(report_dir))
        print()


if __name__ == "__main__":
    sys.exit(main())
