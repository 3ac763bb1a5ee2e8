#!/usr/bin/env python3
"""hs_ctrl through the kit's stock OpenROAD-flow-scripts flow (sky130hd), then timed at slow and fast.

Writes a run-time design config (config.mk and the SDC) under build/flow, runs $FLOW_HOME's own
Makefile on it, converts the final netlist to a SPICE subcircuit of kit cells (build/flow/hs_ctrl.spice,
committed as ip/hs_ctrl.spice, which the slice simulates), times the final layout in one OpenSTA
session for each corner with the SDC's 5 % derate, and prints setup_slack_ns, hold_slack_ns (worst
of the two corners) and route_violations. Exits non-zero, printing no figure, when a step fails, a
report is missing or unreadable, or the netlist holds a cell or a pin that the conversion cannot map.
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
KIT_SPICE = LIB.parent / "spice" / "sky130_fd_sc_hd.spice"
KIT_LIBERTY = LIB / "sky130_fd_sc_hd__tt_025C_1v80.lib"
# the subcircuit's ports, in the order of the hand-written hs_ctrl that the benches instantiate
PORTS = ["CLK", "RST_N", "CSEL", "MODE", "DLY", "PRE_N", "S0", "S0_N", "S1", "S1_N", "SAE", "FBB_EN"]
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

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
# no clock tree: see flow/pre_cts.tcl
export PRE_CTS_TCL = {ROOT}/flow/pre_cts.tcl
# output buffers from the buf family: the default picks clkdlybuf4s15_1, a delay cell that would
# slow the clock nets to PRE_N and SAE and is never resized there (3 ns edges into 0.15 pF at
# slow). The inputs are not buffered: CLK and DLY switch every cycle, and a buffer in front of
# them would add its own switching to every read. buf_4 (was buf_8): the flow keeps the cell
# named here whatever set_load says, and on the measured loads (PRE_N 0.10 pF, SAE 0.066 pF)
# buf_8's own switching was a fifth of each drive's energy (doc/notes/col-energy-margin.md)
export BUFFER_PORTS_ARGS = -outputs -buffer_cell sky130_fd_sc_hd__buf_4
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
    (BUILD / "hs_ctrl.spice").unlink(missing_ok=True)  # no netlist of this failed run stands
    sys.exit(1)


def kit_cells():
    """Pin order of each kit subcircuit, and whether it holds a device."""
    cells, name = {}, None
    for line in KIT_SPICE.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "devices": 0}
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0].upper() in "XMRCD":
            cells[name]["devices"] += 1
    return cells


def output_pins():
    """Output pins of each kit cell from the typical Liberty: the only pins that may be left open."""
    outputs, cell, pin = {}, None, None
    for line in KIT_LIBERTY.read_text().splitlines():
        found = re.match(r'\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', line)
        if found:
            cell, pin = found.group(1), None
            outputs[cell] = set()
            continue
        found = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
        if found:
            pin = found.group(1)
            continue
        found = re.match(r'\s*direction\s*:\s*"?(\w+)"?', line)
        if found and cell and pin and found.group(1) == "output":
            outputs[cell].add(pin)
    return outputs


def spice_name(name):
    """A Verilog identifier (escaped or not) as a SPICE name: other than letters, digits and _ become _."""
    return re.sub(r"\W", "_", name.strip().lstrip("\\"))


def parse_verilog(text):
    """Ports, assigns and instances of a flat structural netlist as OpenROAD writes it."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    module = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise ValueError("no module in the netlist")
    body = module.group(3)
    # statements end at ';' outside escaped identifiers, which end at white space
    statements, current, escaped = [], [], False
    for char in body:
        if escaped and char.isspace():
            escaped = False
        elif char == "\\" and not escaped:
            escaped = True
        if char == ";" and not escaped:
            statements.append("".join(current).strip())
            current = []
        else:
            current.append(char)
    ports, assigns, instances = {}, [], []
    for statement in statements:
        words = statement.split()
        if not words:
            continue
        if words[0] in ("input", "output", "inout", "wire"):
            if "[" in statement:
                raise ValueError(f"a bus, which the conversion does not map: {statement!r}")
            if words[0] != "wire":
                for name in " ".join(words[1:]).split(","):
                    ports[name.strip()] = words[0]
        elif words[0] == "assign":
            found = re.fullmatch(r"assign\s+(\\\S+\s|[\w$]+)\s*=\s*(\\\S+\s|[\w$]+|1'b[01])\s*",
                                 statement + " ")
            if not found:
                raise ValueError(f"an assign that is not a plain connection: {statement!r}")
            assigns.append((found.group(1).strip(), found.group(2).strip()))
        else:
            found = re.fullmatch(r"(\S+)\s+(\\\S+|[\w$]+)\s*\((.*)\)", statement, re.S)
            if not found:
                raise ValueError(f"a statement the conversion does not read: {statement!r}")
            pins = {}
            for pin in re.finditer(r"\.(\w+)\s*\(\s*(\\\S+\s|[^)\s]*)\s*\)", found.group(3)):
                pins[pin.group(1)] = pin.group(2).strip()
            instances.append((found.group(1), found.group(2), pins))
    return ports, assigns, instances


def def_components(text):
    """Instance and master of every component of a DEF."""
    section = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not section:
        raise ValueError("no COMPONENTS in the DEF")
    return re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(1), re.M)


def to_spice(verilog, layout_def):
    """The final netlist as one SPICE subcircuit of kit cells; raises ValueError on what it cannot map."""
    cells, outputs = kit_cells(), output_pins()
    ports, assigns, instances = parse_verilog(verilog)
    if sorted(p.upper() for p in ports) != sorted(PORTS) or len(ports) != len(PORTS):
        raise ValueError(f"ports {sorted(ports)} are not those of hs_ctrl {PORTS}")

    # an assign shorts two nets: one name for both, a port's where there is one
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in assigns:
        a, b = root(left), root(right)
        if a == b:
            continue
        if a in ports and b in ports:
            raise ValueError(f"assign {left} = {right} joins two ports, which renaming cannot do")
        if b in ports or b.startswith("1'b"):
            a, b = b, a
        if b.startswith("1'b"):
            raise ValueError(f"assign {left} = {right} ties a port to a constant")
        parent[b] = a

    names = {p.upper() for p in PORTS} | {"VDD", "VSS"}
    nets = {}

    def net_name(net):
        net = root(net)
        if net in ports:
            return net.upper()
        if net == "1'b0":
            return "VSS"
        if net == "1'b1":
            return "VDD"
        if net not in nets:
            name = spice_name(net)
            if name.upper() in names:
                raise ValueError(f"net {net} would be named {name}, which is taken")
            names.add(name.upper())
            nets[net] = name
        return nets[net]

    lines, left_out, seen = [], {}, set()
    for master, instance, pins in instances:
        if master not in cells:
            raise ValueError(f"cell {master} ({instance}) is not in {KIT_SPICE}")
        name = "X" + spice_name(instance)
        if name.upper() in seen:
            raise ValueError(f"instance {instance} would be named {name}, which is taken")
        seen.add(name.upper())
        if not cells[master]["devices"]:
            left_out[master] = left_out.get(master, 0) + 1
            continue
        unknown = set(pins) - set(cells[master]["pins"])
        if unknown:
            raise ValueError(f"{instance} ({master}) has pins {sorted(unknown)} that its subcircuit lacks")
        row = []
        for pin in cells[master]["pins"]:
            if pin in SUPPLY:
                row.append(SUPPLY[pin])
            elif pins.get(pin):
                row.append(net_name(pins[pin]))
            elif pin in outputs.get(master, ()):
                row.append(net_name(f"{spice_name(instance)}_{pin}_open"))  # a load cell's unused output
            else:
                raise ValueError(f"{instance} ({master}) leaves pin {pin} open, and it is no output")
        lines.append(f"{name} {' '.join(row)} {master}")

    # OpenROAD leaves physical-only cells out of the Verilog: take them from the layout, keep those
    # with devices (decaps) on the rails, and count the empty ones (fill, tap)
    listed = {spice_name(instance) for _, instance, _ in instances}
    for instance, master in def_components(layout_def):
        if spice_name(instance.replace("\\", "")) in listed:
            continue
        if master not in cells:
            raise ValueError(f"cell {master} ({instance}) of the layout is not in {KIT_SPICE}")
        if not cells[master]["devices"]:
            left_out[master] = left_out.get(master, 0) + 1
            continue
        if not set(cells[master]["pins"]) <= set(SUPPLY):
            raise ValueError(f"{instance} ({master}) has signal pins but is not in the netlist")
        name = "X" + spice_name(instance.replace("\\", ""))
        if name.upper() in seen:
            raise ValueError(f"instance {instance} would be named {name}, which is taken")
        seen.add(name.upper())
        lines.append(f"{name} {' '.join(SUPPLY[p] for p in cells[master]['pins'])} {master}")

    empty = [f"{count} {master.replace('sky130_fd_sc_hd__', '')}"
             for master, count in sorted(left_out.items())]
    head = ["* Read-path control: generated by scripts/flow.py from rtl/hs_ctrl.sv through the kit's",
            "* stock OpenROAD flow (sky130hd), the slice's netlist. Do not edit: run `make flow` and copy",
            "* build/flow/hs_ctrl.spice over ip/hs_ctrl.spice (signoff holds the two equal).",
            "* One line a cell of the final netlist and the layout's decaps, pins in the kit's SPICE order.",
            f"* Left out of the layout's cells, having no devices: {', '.join(empty) or 'none'}.",
            "",
            f".subckt hs_ctrl {' '.join(PORTS)} VDD VSS"]
    return "\n".join(head + lines + [".ends hs_ctrl", ""])


def main():
    # no report or netlist of an earlier run is read. The SPICE netlist alone stays until this run
    # replaces it at once: signoff's rebuilt check reads it side by side with the flow bench, after
    # `make flow` built it (the Makefile's signoff target)
    BUILD.mkdir(parents=True, exist_ok=True)
    for path in BUILD.iterdir():
        if path.name == "hs_ctrl.spice":
            continue
        if path.is_dir() and not path.is_symlink():
            shutil.rmtree(path)
        else:
            path.unlink()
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
    try:
        spice = to_spice(final["v"].read_text(), (results / "6_final.def").read_text())
    except (OSError, ValueError) as error:
        fail(f"no SPICE netlist from {final['v'].name}: {error}")
    (BUILD / "hs_ctrl.spice.new").write_text(spice)
    os.replace(BUILD / "hs_ctrl.spice.new", BUILD / "hs_ctrl.spice")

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
