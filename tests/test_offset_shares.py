"""Tests of the offset share script's netlist edits and arithmetic"""

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import offset_shares  # noqa: E402

CELLS = """\
.subckt hs_precharge BL BLB PRE_N VDD
XPULLBL BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 m=1
XPULLBLB BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 m=1
.ends hs_precharge
.subckt hs_senseamp INP INN SAE OUTP OUTN VNW VDD VSS
XINP1 XN INP TAIL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 m=1
XINP2 XN INP TAIL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 m=1
XINN1 XP INN TAIL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 m=1
XLATNN OUTN OUTP XN VSS sky130_fd_pr__nfet_01v8 l=0.35 w=4 nf=1 m=1
.ends hs_senseamp
.subckt hs_column BL0 BLB0 BL1 BLB1 PRE_N VDD
XPRE0 BL0 BLB0 PRE_N VDD hs_precharge
XPRE1 BL1 BLB1 PRE_N VDD hs_precharge
.ends hs_column
"""


def lines_of(text, subckt):
    lines = text.splitlines()
    start, end = offset_shares.subckt_span(lines, subckt)
    return lines[start + 1:end]


@pytest.mark.parametrize("model, w, l, mv", [
    ("sky130_fd_pr__nfet_01v8", 3, 0.15, 8.35),
    ("sky130_fd_pr__nfet_01v8", 4, 0.35, 3.55),
    ("sky130_fd_pr__pfet_01v8_lvt", 1, 0.35, 18.41),
    ("sky130_fd_pr__pfet_01v8", 1.5, 0.3, 8.73),
])
def test_kit_sigma(model, w, l, mv):
    assert offset_shares.sigma_vt(model, w, l) * 1e3 == pytest.approx(mv, abs=0.01)


def test_unknown_model_has_no_sigma():
    with pytest.raises(ValueError):
        offset_shares.sigma_vt("sky130_fd_pr__nfet_05v0_nvt", 1, 1)


def test_fingers_share_one_source_on_their_gate():
    text = offset_shares.shift_gates(CELLS, "hs_senseamp", ["XINP1", "XINP2"], 5e-3)
    body = lines_of(text, "hs_senseamp")
    assert "vhs_shift_0 hs_shift_0 INP 5.000000e-03" in body
    assert sum("hs_shift_0 TAIL" in line for line in body) == 2
    assert "XINN1 XP INN TAIL VSS" in "\n".join(body)
    # the other subcircuits are untouched
    assert lines_of(text, "hs_precharge") == lines_of(CELLS, "hs_precharge")


def test_negative_shift_and_latch_gate():
    text = offset_shares.shift_gates(CELLS, "hs_senseamp", ["XLATNN"], -5e-3)
    body = "\n".join(lines_of(text, "hs_senseamp"))
    assert "vhs_shift_0 hs_shift_0 OUTP -5.000000e-03" in body
    assert "XLATNN OUTN hs_shift_0 XN VSS" in body


def test_shared_subcircuit_shifted_in_one_instance():
    text = offset_shares.shift_gates(CELLS, "hs_precharge", ["XPULLBL"], 5e-3)
    column = "\n".join(lines_of(text, "hs_column"))
    assert "XPRE0 BL0 BLB0 PRE_N VDD hs_precharge_shifted" in column
    assert "XPRE1 BL1 BLB1 PRE_N VDD hs_precharge\n" in column + "\n"
    assert lines_of(text, "hs_precharge") == lines_of(CELLS, "hs_precharge")
    shifted = "\n".join(lines_of(text, "hs_precharge_shifted"))
    assert "XPULLBL BL hs_shift_0 VDD VDD" in shifted


def test_missing_device_fails():
    with pytest.raises(ValueError, match="no device"):
        offset_shares.shift_gates(CELLS, "hs_senseamp", ["XTAIL"], 5e-3)


def test_pair_sigma():
    assert offset_shares.pair_sigma(0.8, -0.8, 4e-3) == pytest.approx(0.8 * math.sqrt(2) * 4e-3)
    assert offset_shares.pair_sigma(0.3, 0.4, 1.0) == pytest.approx(0.5)
    assert offset_shares.pair_sigma(-0.05, None, 2.0) == pytest.approx(0.1)


def test_sizes_read_from_the_line():
    assert offset_shares.device_size(CELLS, "hs_senseamp", "XLATNN") == \
        ("sky130_fd_pr__nfet_01v8", 4.0, 0.35)


def test_every_group_names_devices_of_the_schematic():
    texts = {}
    for name in ("hs_senseamp", "hs_colmux", "hs_precharge", "hs_outlatch"):
        with open(os.path.join(ROOT, "ip", f"{name}.spice")) as handle:
            texts[name] = handle.read()
    for label, subckt, side_a, side_b in offset_shares.GROUPS:
        for device in side_a + (side_b or []):
            model, w, l = offset_shares.device_size(texts[subckt], subckt, device)
            assert offset_shares.sigma_vt(model, w, l) > 0, label
        if side_b:
            # the two sides are the same device
            assert offset_shares.device_size(texts[subckt], subckt, side_a[0]) == \
                offset_shares.device_size(texts[subckt], subckt, side_b[0])


def run_folder(tmp_path, mismatch):
    place = tmp_path / "spec" / "offset" / "tt"
    place.mkdir(parents=True)
    (place / "cells.spice").write_text(CELLS)
    (place / "header.spice").write_text(f".param MC_MM_SWITCH={mismatch}\n.param vdd=1.8\n")
    return str(tmp_path)


def test_run_folder_found(tmp_path):
    header, cells, init, vdd = offset_shares.run_folder(run_folder(tmp_path, 0))
    assert cells.endswith("cells.spice") and header.endswith("header.spice")
    assert init == os.path.join(str(tmp_path), "spice") and vdd == 1.8


def test_run_folder_with_mismatch_refused(tmp_path):
    with pytest.raises(ValueError, match="mismatch"):
        offset_shares.run_folder(run_folder(tmp_path, 1))
