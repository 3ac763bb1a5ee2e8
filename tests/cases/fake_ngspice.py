#!/usr/bin/env python3
"""Stand-in for ngspice in pipe mode, for the offset tests"""

# FAKE_MODE:
#   garbled     prints a measure with no number
#   silent      never prints a measure
#   crash       stops at the first tran
#   comparator  an ideal column: it trips at FAKE_TRIP_MV (mV), and each bitline named in the deck's
#               calibration sources falls by qcal / FAKE_CBL_FF (fF) over its pulse, less a drift of
#               FAKE_DRIFT_MV_NS (mV/ns) that every line shows all the time
#   calfail     the comparator, whose calibration measures fail as ngspice's do

import os
import re
import sys

mode = os.environ.get("FAKE_MODE", "garbled")
trip = float(os.environ.get("FAKE_TRIP_MV", "0")) * 1e-3
capacitance = float(os.environ.get("FAKE_CBL_FF", "250")) * 1e-15
drift = float(os.environ.get("FAKE_DRIFT_MV_NS", "0")) * 1e-3 / 1e-9
start_level = {"bl0": 1.765, "blb0": 1.765, "bl1": 1.8, "blb1": 1.8}

# each calibration source's pulse start, from the deck given as ngspice -p DECK
pulses = {}
deck = sys.argv[-1]
if os.path.isfile(deck):
    with open(deck) as handle:
        for line in handle:
            match = re.match(r"^ical\S*\s+(\S+)\s+0\s+pulse\(0\s+\{qcal/1n\}\s+([0-9.]+)n", line, re.I)
            if match:
                pulses[match.group(1).lower()] = float(match.group(2)) * 1e-9

params = {"dv": 0.0, "qcal": 0.0}


def seconds(text):
    return float(text[:-1]) * 1e-9 if text.endswith("n") else float(text)


def level(node, time):
    """A floating bitline: its start level, the drift, and the calibration charge's fall."""
    value = start_level[node] - drift * time
    if node in pulses:
        share = min(max((time - pulses[node]) / 1e-9, 0.0), 1.0)
        value -= params["qcal"] / capacitance * share
    return value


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
    elif words[0] == "alterparam":
        name, value = words[1].split("=")
        params[name] = seconds(value) if name == "tsae" else float(value)
    elif words[0] == "meas" and mode == "garbled":
        print(f"{words[2]} = nan-ish", flush=True)
    elif words[0] == "meas" and mode in ("comparator", "calfail"):
        name, node, time = words[2], words[4][2:-1], seconds(words[5].split("=")[1])
        if node in ("outp", "outn"):
            high = (params["dv"] > trip) == (node == "outp")
            print(f"{name} = {1.8 if high else 0.0:.6e}", flush=True)
        elif mode == "calfail":
            print(f"Error: measure  {name}  :  failed", flush=True)
        else:
            print(f"{name} = {level(node, time):.9e}", flush=True)
