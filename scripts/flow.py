#!/usr/bin/env python3
"""hs_ctrl through the kit's stock OpenROAD-flow-scripts flow (sky130hd), then timed at slow and fast.

Writes a run-time design config (config.mk and the SDC) under build/flow, runs $FLOW_HOME's own
Makefile on it, times the final layout in one OpenSTA session for each corner with the SDC's 5 %
derate, and prints setup_slack_ns, hold_slack_ns (worst of the two corners) and route_violations.
Exits non-zero, printing no figure, when a step fails or a report is missing or unreadable.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "flow"
WORK = BUILD / "work"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIB = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
# the project's ss (-40 C, 1.62 V) and ff (105 C, 1.98 V) corners, nearest Liberty of the kit
CORNERS = {"slow": LIB / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
           "fast": LIB / "sky130_fd_sc_hd__ff_100C_1v95.lib"}
SDC = ROOT / "flow" / "hs_ctrl.sdc"

CONFIG = f"""\
export DESIGN_NAME = hs_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = {ROOT}/rtl/hs_ctrl.sv
export SDC_FILE = {BUILD}/hs_ctrl.sdc
# SystemVerilog (always_latch, logic) through Yosys's built-in read_slang
export SYNTH_HDL_FRONTEND = slang
# repair at both corners, not the platform's typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = {CORNERS["slow"]}
export FAST_LIB_FILES = {CORNERS["fast"]}
export HOLD_SLACK_MARGIN = 0.1
# about 20 cells: a fixed 60 um square holds them, the 12 pins and two power straps each way
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.4
# port buffers from the buf family: the default picks clkdlybuf4s15_1, a delay cell that would slow
# DLY and, on the clock nets to PRE_N and SAE, is never resized (3 ns edges into 0.15 pF at slow)
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_8
"""

# Worst slack of every timed end. A latch whose data comes while it is open borrows that time, and
# OpenSTA gives its D a slack of exactly 0 (report_worst_slack then says 0 whatever the margin): the
# borrowed time is charged to the paths out of the latch, so such an end counts only when negative.
STA = """\
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
foreach min_max {{max min}} {{
  set worst ""
  foreach end [find_timing_paths -path_delay $min_max -group_path_count 10000 -endpoint_path_count 1] {{
    set slack [$end slack]
    if {{$min_max eq "max" && [$end is_latch_check] && $slack >= 0}} continue
    if {{$worst eq "" || $slack < $worst}} {{ set worst $slack }}
  }}
  if {{$worst ne ""}} {{ puts "worst slack $min_max [sta::format_time $worst 4]" }}
}}
"""


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    if BUILD.exists():
        shutil.rmtree(BUILD)  # no report or netlist of an earlier run is read
    WORK.mkdir(parents=True)
    shutil.copy(SDC, BUILD / "hs_ctrl.sdc")
    (BUILD / "config.mk").write_text(CONFIG)

    log = BUILD / "flow.log"
    start = time.time()
    with open(log, "w") as out:
        run = subprocess.run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={BUILD}/config.mk",
                              f"WORK_HOME={WORK}", "NUM_CORES=4", "finish"],
                             stdout=out, stderr=subprocess.STDOUT)
    minutes = (time.time() - start) / 60
    print(f"flow: ORFS ran {minutes:.1f} min, log {log.relative_to(ROOT)}", file=sys.stderr)
    if run.returncode:
        fail(f"the ORFS flow failed (make exit {run.returncode}); see {log}")

    results = WORK / "results/sky130hd/hs_ctrl/base"
    logs = WORK / "logs/sky130hd/hs_ctrl/base"
    final = {k: results / f"6_final.{k}" for k in ("odb", "spef", "v")}
    for path in final.values():
        if not path.is_file() or path.stat().st_size == 0:
            fail(f"missing {path}")
    shutil.copy(final["v"], BUILD / "hs_ctrl_final.v")

    setup, hold = [], []
    for corner, lib in CORNERS.items():
        tcl = BUILD / f"sta_{corner}.tcl"
        tcl.write_text(STA.format(lib=lib, odb=final["odb"], sdc=SDC, spef=final["spef"]))
        sta = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)],
                             capture_output=True, text=True)
        (BUILD / f"sta_{corner}.log").write_text(sta.stdout + sta.stderr)
        found = dict(re.findall(r"^worst slack (max|min) (-?\d+\.\d+)\s*$", sta.stdout, re.M))
        trouble = re.search(r"^\[(ERROR|WARNING STA)", sta.stdout + sta.stderr, re.M)
        if sta.returncode or len(found) != 2 or trouble:
            fail(f"timing at {corner} did not give both slacks; see {BUILD}/sta_{corner}.log")
        setup.append(float(found["max"]))
        hold.append(float(found["min"]))

    # detailed routing's own count of the final route's violations, and its report of them
    route = logs / "5_2_route.json"
    try:
        violations = json.loads(route.read_text())["detailedroute__route__drc_errors"]
        listed = (WORK / "reports/sky130hd/hs_ctrl/base/5_route_drc.rpt").read_text().count("violation type")
    except (OSError, ValueError, KeyError) as error:
        fail(f"no violation count from detailed routing: {error!r}")
    if not isinstance(violations, int) or violations != listed:
        fail(f"detailed routing counted {violations!r} violations and listed {listed}")

    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
