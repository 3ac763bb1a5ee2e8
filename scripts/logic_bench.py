#!/usr/bin/env python3
"""The logic bench: the control logic's self-checking bench and its reset test, in Icarus.

Compiles each testbench in tests/logic with rtl/hs_ctrl.sv (and the sense column's model for the
self-checking bench), runs it with vvp in $SIGNOFF_DIR/logic (build/logic without signoff), and
prints the two figures:

    failures = N          failed checks of tests/logic/hs_ctrl_tb.sv
    unknown_outputs = N   x or z output bits seen by tests/logic/hs_ctrl_reset_tb.sv

A bench that fails to compile or run, ends early (no "end of bench" line, no checks) or prints
its figure missing, twice or garbled makes the script exit non-zero with no figure at all.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = "rtl/hs_ctrl.sv"
MODEL = "model/hs_sense.sv"
IVERILOG = ["iverilog", "-g2012"]
TIMEOUT_S = 300
END = "end of bench"

# (name, testbench, sources after it, figure): the testbench first, so its timescale leads
BENCHES = [
    ("hs_ctrl_tb", "tests/logic/hs_ctrl_tb.sv", [RTL, MODEL], "failures"),
    ("hs_ctrl_reset_tb", "tests/logic/hs_ctrl_reset_tb.sv", [RTL], "unknown_outputs"),
]


class BenchError(Exception):
    """A bench that could not give its figure."""


def figure(text, name):
    """The one count printed as 'name = N' in a bench's output, after which it must have ended."""
    lines = text.splitlines()
    found = [i for i, line in enumerate(lines) if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not found:
        raise BenchError(f"no '{name}' line: the bench ended early or failed")
    if len(found) > 1:
        raise BenchError(f"'{name}' printed {len(found)} times")
    match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", lines[found[0]])
    if not match:
        raise BenchError(f"unreadable figure line: {lines[found[0]].strip()!r}")
    if END not in (line.strip() for line in lines[found[0] + 1:]):
        raise BenchError(f"no '{END}' line after '{name}': the bench ended early")
    checks = [re.fullmatch(r"\s*checks\s*=\s*(\d+)\s*", line) for line in lines]
    checks = [int(m.group(1)) for m in checks if m]
    if len(checks) != 1 or checks[0] == 0:
        raise BenchError("the bench ran no checks, or did not say how many")
    return int(match.group(1))


def run(cmd, log, cwd):
    """Runs cmd in cwd, its output to log; returns the output, raises BenchError on failure."""
    try:
        result = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise BenchError(f"{cmd[0]} not found: {error}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(cmd)} timed out after {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(cmd)} exited with {result.returncode}:\n{output.strip()}")
    return result.stdout


def run_bench(name, testbench, sources, figure_name, work):
    """Compiles and runs one testbench in work; returns its figure."""
    paths = [os.path.join(ROOT, p) for p in [testbench] + sources]
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"{os.path.relpath(path, ROOT)} is missing")
    image = os.path.join(work, name + ".vvp")
    if os.path.exists(image):
        os.remove(image)
    includes = sorted({"-I" + os.path.dirname(p) for p in paths})
    run(IVERILOG + includes + ["-o", image] + paths, os.path.join(work, name + ".compile.log"), work)
    output = run(["vvp", "-n", image], os.path.join(work, name + ".log"), work)
    for line in output.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(f"{name}: {line}")
    return figure(output, figure_name)


def main():
    work = os.path.join(os.environ["SIGNOFF_DIR"], "logic") if os.environ.get("SIGNOFF_DIR") \
        else os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)
    figures = []
    try:
        for name, testbench, sources, figure_name in BENCHES:
            figures.append((figure_name, run_bench(name, testbench, sources, figure_name, work)))
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1
    for figure_name, value in figures:
        print(f"{figure_name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
