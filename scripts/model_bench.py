#!/usr/bin/env python3
"""Fit the real-number model to the extracted column and judge it at points the fit did not use.

Run by signoff as the command bench `model`, once for each corner: it simulates hs_column (through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the extraction where there is one) with the near-trip
bench's stimulus at several differentials in both modes, at -40 and 105 C at the corner's supply
and at -40 C 0.1 V lower, fits model/hs_sense.sv's parameters to those reads, and then runs the
model in Icarus at 27 C against a transistor run at 27 C, which the fit did not see, with
differentials the fit did not use. It prints delay_err_pct, the worst relative error of the
model's sense delay there, and the fitted parameters. It exits non-zero, with no figure, when a
simulation fails, a read does not resolve or a figure is missing.

The model (model/hs_sense.sv), per mode m:
    t_sense = t_int + tau * ln(V_REF / |dv|)
    t_int = T_INT[m] + T_INT_T[m] (T - 27) + T_INT_V[m] (V - 1.8), tau likewise,
where dv is the differential at the SA inputs as SAE rises (measured in each read).
"""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import make_regen  # noqa: E402

V_REF_MV = 100.0
MODES = ("fast", "lp")
EDGES = make_regen.EDGES
# differentials (mV) read in every run; the fit uses FIT_MV, the judged run all of them
ALL_MV = (1, 2, 5, 10, 20, 40, 70)
FIT_MV = (2, 10, 70)
JUDGE_MV = (1, 5, 20, 40)
# runs: (name, temperature in C, supply offset from the corner's in V)
FIT_RUNS = (("cold", -40.0, 0.0), ("hot", 105.0, 0.0), ("cold_low", -40.0, -0.1))
JUDGE_RUN = ("room", 27.0, 0.0)
PARAMETERS = ("T_INT", "T_INT_T", "T_INT_V", "TAU", "TAU_T", "TAU_V")


class BenchError(Exception):
    pass


def cycles():
    """The near-trip bench's plan at every differential of ALL_MV, each read with both DOUT edges."""
    return make_regen.both_edges(ALL_MV)


def deck_text(header, netlist, temp, vdd):
    """The near-trip bench's lines for these reads, with the header's temperature and supply set."""
    with open(header) as handle:
        text = handle.read()
    if not re.search(r"^\.temp\s", text, re.MULTILINE) or not re.search(r"^\.param vdd=", text,
                                                                        re.MULTILINE):
        raise BenchError(f"{header} sets no .temp or no vdd")
    text = re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.MULTILINE)
    text = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd:.4f}", text, flags=re.MULTILINE)
    plan = cycles()
    idle = plan.index(None)
    lines = make_regen.deck(plan, en_fall=make_regen.PERIOD * (idle - 1) + 7.0,
                            title="Sense delay against differential for the model fit",
                            about="Reads at " + ", ".join(str(mv) for mv in ALL_MV) +
                                  " mV in fast mode, then the same in low power, each with DOUT "
                                  "rising and falling.")
    body = [line for line in lines[1:] if line.strip() != ".end"]
    return "\n".join([lines[0], text, f".include {netlist}"] + body + [".end"]) + "\n"


def simulate(workdir, name, header, netlist, temp, vdd):
    """One transistor run: {(mode, edge, mV): (dv at the SA in mV, delay in ns)}."""
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck_text(header, netlist, temp, vdd))
    program = os.environ.get("HS_NGSPICE", "ngspice")
    result = subprocess.run([program, "-b", path], cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode})")
    return parse_reads(result.stdout, name)


def parse_reads(text, name):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    reads = {}
    for mode in MODES:
        for edge in EDGES:
            for millivolts in ALL_MV:
                tag = make_regen.regen_tag(mode, edge == "rise", millivolts)
                needed = [f"ok_{tag}", f"delay_{tag}_ns", f"dv_{tag}_mv"]
                missing = [key for key in needed if key not in values]
                if missing:
                    raise BenchError(f"{name}: no {', '.join(missing)} in the run's output")
                if values[f"ok_{tag}"] != 1:
                    raise BenchError(f"{name}: the {mode} read at {millivolts} mV, DOUT to "
                                     f"{edge}, did not resolve right")
                reads[(mode, edge, millivolts)] = (values[f"dv_{tag}_mv"], values[f"delay_{tag}_ns"])
    return reads


def line_fit(points):
    """Least-squares t = a + b x over (x, t) points."""
    count = len(points)
    if count < 2:
        raise BenchError("a line needs two points")
    mean_x = sum(x for x, _ in points) / count
    mean_t = sum(t for _, t in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise BenchError("the fit's differentials are all equal")
    slope = sum((x - mean_x) * (t - mean_t) for x, t in points) / spread
    return mean_t - slope * mean_x, slope


def fit(runs, vdd_corner):
    """Parameters per mode and DOUT edge from the fit runs.

    runs: {name: (temp, vdd, reads)}. For each run, mode and edge, t = t_int + tau ln(V_REF/|dv|)
    over FIT_MV gives t_int and tau; the three runs then fix each one's plane in temperature and
    supply.
    """
    params = {}
    for mode in MODES:
        for edge in EDGES:
            planes = []
            for temp, vdd, reads in runs.values():
                points = [(math.log(V_REF_MV / abs(reads[(mode, edge, mv)][0])),
                           reads[(mode, edge, mv)][1]) for mv in FIT_MV]
                t_int, tau = line_fit(points)
                planes.append((temp, vdd, t_int, tau))
            for index, stem in ((2, "T_INT"), (3, "TAU")):
                base, per_k, per_v = plane([(row[0], row[1], row[index]) for row in planes])
                params[(mode, edge, stem)] = base
                params[(mode, edge, stem + "_T")] = per_k
                params[(mode, edge, stem + "_V")] = per_v
    return params


def plane(points):
    """Exact z = c + a (T - 27) + b (V - 1.8) through three points."""
    if len(points) != 3:
        raise BenchError("the plane needs three runs")
    rows = [[1.0, t - 27.0, v - 1.8, z] for t, v, z in points]
    # Gauss-Jordan on the 3 x 4 system
    for col in range(3):
        pivot = max(range(col, 3), key=lambda r: abs(rows[r][col]))
        if abs(rows[pivot][col]) < 1e-12:
            raise BenchError("the fit runs do not span temperature and supply")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(3):
            if r != col:
                factor = rows[r][col] / rows[col][col]
                rows[r] = [a - factor * b for a, b in zip(rows[r], rows[col])]
    return tuple(rows[i][3] / rows[i][i] for i in range(3))


def parameter_name(mode, edge, stem):
    """model/hs_sense.sv's parameter for one fitted value, e.g. TAU_T_FAST_RISE_NS."""
    return f"{stem}_{mode.upper() if mode == 'fast' else 'LP'}_{edge.upper()}_NS"


def run_model(workdir, reads, params=None, model=None):
    """Run model/hs_sense.sv in Icarus at reads [(tag, fast, dv_mV, vdd, temp)], in order, with
    the fitted params {(mode, edge, stem): value} or, with None, the model's own defaults:
    {tag: (delay_ns, dout)}. Fails when Icarus fails or a read prints nothing."""
    model = model or os.path.join(ROOT, "model", "hs_sense.sv")
    overrides, params_text, pass_text = [], "", ""
    if params is not None:
        for (mode, edge, stem), value in sorted(params.items()):
            overrides += ["-P", f"hs_model_tb.{parameter_name(mode, edge, stem)}={value:.9e}"]
        names = [parameter_name(mode, edge, stem) for mode in MODES for edge in EDGES
                 for stem in PARAMETERS]
        params_text = " #(\n" + ",\n".join(f"    parameter real {name} = 0.0" for name in names) + "\n)"
        pass_text = " #(\n" + ",\n".join(f"        .{name}({name})" for name in names) + "\n    )"
    lines = "\n".join(f"        read({int(fast)}, {dv:.6f}, {vdd:.4f}, {temp:.2f}, \"{tag}\");"
                      for tag, fast, dv, vdd, temp in reads)
    bench = TESTBENCH.replace("@READS@", lines).replace("@PARAMS@", params_text)
    bench = bench.replace("@PASS@", pass_text)
    source = os.path.join(workdir, "hs_model_tb.sv")
    with open(source, "w") as handle:
        handle.write(bench)
    program = os.path.join(workdir, "hs_model_tb.vvp")
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", program, *overrides, model, source],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError("iverilog failed:\n" + compile_run.stdout + compile_run.stderr)
    run = subprocess.run(["vvp", "-n", program], capture_output=True, text=True)
    with open(os.path.join(workdir, "model.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError("vvp failed:\n" + run.stdout + run.stderr)
    found = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^model (\S+) delay_ns = ([-+0-9.eE]+) dout = ([01])$", line.strip())
        if match:
            found[match.group(1)] = (float(match.group(2)), int(match.group(3)))
    for tag, *_ in reads:
        if tag not in found:
            raise BenchError(f"the model printed no delay for {tag}")
    return found


def model_delays(workdir, params, points):
    """The fitted model at points [(mode, edge, mV, dv, vdd, temp)]: {(mode, edge, mV): delay in
    ns}. The points alternate DOUT's edge, so every read flips it."""
    reads = [(f"{mode}_{edge}_{mv}", mode == "fast", dv, vdd, temp)
             for mode, edge, mv, dv, vdd, temp in points]
    found = run_model(workdir, reads, params)
    delays = {}
    for mode, edge, mv, dv, *_ in points:
        delay, dout = found[f"{mode}_{edge}_{mv}"]
        if dout != int(dv > 0):
            raise BenchError(f"the model read the wrong bit for {mode}, {edge}, {mv} mV")
        delays[(mode, edge, mv)] = delay
    return delays


TESTBENCH = """`timescale 1ps / 1fs
// Generated by scripts/model_bench.py: reads the model at the given points
module hs_model_tb@PARAMS@;
    logic sae = 1'b0, mode = 1'b1, dout;
    real dv_mv = 0.0, vdd = 1.8, temp_c = 27.0;
    hs_sense@PASS@ dut (.sae(sae), .mode(mode), .dv_mv(dv_mv), .vdd(vdd), .temp_c(temp_c), .dout(dout));

    task automatic read(input logic m, input real dv, input real v, input real t, input string tag);
        begin
            mode = m; dv_mv = dv; vdd = v; temp_c = t;
            #1000 sae = 1'b1;
            #5000 $display("model %s delay_ns = %.6f dout = %0d", tag, dut.t_last_ns, dout);
            sae = 1'b0;
            #4000;
        end
    endtask

    initial begin
@READS@
        $finish;
    end
endmodule
"""


def main():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print("model_bench: not run by signoff (no " + ", ".join(missing) + ")", file=sys.stderr)
        return 2
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ["SIGNOFF_DIR"]
    vdd_corner = float(os.environ["SIGNOFF_VDD"])
    try:
        runs = {}
        for name, temp, offset in FIT_RUNS:
            runs[name] = (temp, vdd_corner + offset,
                          simulate(workdir, name, header, netlist, temp, vdd_corner + offset))
        params = fit(runs, vdd_corner)
        name, temp, offset = JUDGE_RUN
        judged = simulate(workdir, name, header, netlist, temp, vdd_corner + offset)
        points = []
        for mode in MODES:
            for mv in JUDGE_MV:
                for edge in EDGES:
                    dv = judged[(mode, edge, mv)][0] * (1 if edge == "rise" else -1)
                    points.append((mode, edge, mv, dv, vdd_corner + offset, temp))
        model = model_delays(workdir, params, points)
        worst, where = 0.0, ""
        for mode, edge, mv, *_ in points:
            simulated = judged[(mode, edge, mv)][1]
            modelled = model[(mode, edge, mv)]
            error = 100.0 * abs(modelled - simulated) / simulated
            print(f"{mode}, DOUT to {edge}, {mv} mV at {temp:g} C: transistors {simulated:.4f} ns, "
                  f"model {modelled:.4f} ns, {error:.2f} %")
            if error >= worst:
                worst, where = error, f"{mode}, DOUT to {edge}, {mv} mV"
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print(f"worst at {where}")
    for key, value in sorted(params.items()):
        print(f"{parameter_name(*key).lower()} = {value:.6e}")
    print(f"delay_err_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
