#!/usr/bin/env python3
"""Stand-in for ngspice in pipe mode, for the offset tests"""

import sys

# FAKE_MODE: garbled prints a measure with no number, silent never prints it, crash stops at the first tran
import os

mode = os.environ.get("FAKE_MODE", "garbled")
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "quit":
        break
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "tran" and mode == "crash":
        print("doAnalyses: TRAN:  Timestep too small", flush=True)
        sys.exit(1)
    elif words[0] == "meas" and mode == "garbled":
        print(f"{words[2]} = nan-ish", flush=True)
