#!/usr/bin/env python3
"""Estimate the SA's input-referred noise from .noise (make noise-estimate; outside CI).

A StrongARM latch is a sampled, time-varying circuit, and .noise only linearises it about one
operating point, so this is an estimate. The point taken is the start of the integration: SAE
high, both inputs at the common mode they have as SAE rises (VDD less 50 mV), XN and XP held at
1.2 V, as they pass on their way down. The input pair and the tail are the SA's own devices,
read from ip/hs_senseamp.spice (XINP*, XINN*, XTAIL), on the schematic. The difference of the two
drain currents is turned into a voltage by a current-controlled source, and ngspice refers its
noise to the differential input. The integrator that the pair drives over t_int has a noise
bandwidth of 1 / (2 t_int); the input-referred density is integrated from 1 MHz to that bandwidth.
Prints the density at 100 MHz and the integrated sigma; exits non-zero when ngspice fails or
prints no figure.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBS = "{pdk}/sky130A/libs.tech/combined"


def pair_lines():
    """The input pair's and the tail's instance lines, with their nets renamed for this deck."""
    path = os.path.join(ROOT, "ip", "hs_senseamp.spice")
    lines = []
    with open(path) as handle:
        for line in handle:
            if re.match(r"^X(INP|INN)\d+\s|^XTAIL\s", line):
                words = line.split()
                nets = {"XN": "xn", "XP": "xp", "INP": "inp", "INN": "inn", "TAIL": "tail",
                        "SAE": "sae", "VSS": "0"}
                lines.append(" ".join([words[0]] + [nets.get(w, w) for w in words[1:5]] + words[5:]))
    if len(lines) != 9:
        raise SystemExit(f"noise_estimate: expected 8 input fingers and a tail in {path}, found "
                         f"{len(lines)} lines")
    return lines


def deck(pdk, corner, vdd, temp, t_int_ns):
    band = 1.0 / (2.0 * t_int_ns * 1e-9)
    libs = LIBS.format(pdk=pdk)
    header = [
        "Input-referred noise of the SA's input pair, estimate",
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {libs}/continuous/parameters_fet_{corner}.spice",
        f".include {libs}/continuous/parameters_res_nom.spice",
        f".include {libs}/continuous/parameters_cap_nom.spice",
        f".include {libs}/continuous/models_global.spice",
        f".include {libs}/continuous/models_fet.spice",
        f".include {libs}/corners/{corner}.spice",
        f".temp {temp:g}",
    ]
    body = [
        f"VSAE sae 0 {vdd:g}",
        f"VCM cm 0 {vdd - 0.05:g}",
        "VD vd 0 dc 0 ac 1",
        "EP inp cm vd 0 0.5",
        "EN inn cm vd 0 -0.5",
        "* XN and XP held where they pass at the start of the integration; the 0 V sources sense",
        "* the drain currents",
        "VXN xn_hold 0 1.2", "VSXN xn_hold xn 0",
        "VXP xp_hold 0 1.2", "VSXP xp_hold xp 0",
        "HOUT vo 0 VSXN 1k",
        "HOUT2 vo2 vo VSXP -1k",
        *pair_lines(),
        ".control",
        f"noise v(vo2) VD dec 40 1e6 {band:.4e}",
        "setplot noise2",
        "let sigma_uv = inoise_total * 1e6",
        "print sigma_uv",
        "setplot noise1",
        "* 40 points a decade from 1 MHz: point 80 is 100 MHz",
        "let density_nv = inoise_spectrum[80] * 1e9",
        "let f_check = frequency[80]",
        "print density_nv f_check",
        ".endc",
        ".end",
    ]
    return "\n".join(header + body) + "\n", band


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--t-int-ns", type=float, default=0.52,
                        help="integration time, the model's t_int at the corner")
    args = parser.parse_args(argv)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("noise_estimate: PDK_ROOT is not set", file=sys.stderr)
        return 1
    text, band = deck(pdk, args.corner, args.vdd, args.temp, args.t_int_ns)
    with tempfile.TemporaryDirectory() as workdir:
        path = os.path.join(workdir, "noise.sp")
        with open(path, "w") as handle:
            handle.write(text)
        program = os.environ.get("HS_NGSPICE", "ngspice")
        run = subprocess.run([program, "-b", path], cwd=workdir, capture_output=True, text=True)
    found = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^\s*(sigma_uv|density_nv|f_check)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if (run.returncode != 0 or set(found) != {"sigma_uv", "density_nv", "f_check"}
            or abs(found["f_check"] / 1e8 - 1) > 1e-6):
        print("noise_estimate: ngspice gave no figure\n" + run.stdout[-2000:] + run.stderr[-2000:],
              file=sys.stderr)
        return 1
    print(f"corner {args.corner}, {args.vdd:g} V, {args.temp:g} C, t_int {args.t_int_ns:g} ns, "
          f"band 1 MHz to {band / 1e6:.0f} MHz")
    print(f"input_density_nv_rthz = {found['density_nv']:.3f}")
    print(f"input_noise_sigma_uv = {found['sigma_uv']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
