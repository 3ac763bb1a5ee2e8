"""Tests of the read plots' slice with one ammeter a block, and of their reading of ngspice's measures"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import read_plots  # noqa: E402


def test_every_block_of_the_slice_on_its_own_ammeter():
    with open(os.path.join(ROOT, "ip", "hs_slice.spice")) as handle:
        text = read_plots.split_slice(handle.read())
    lines = text.splitlines()
    instances = [line.split() for line in lines if line[:1] == "X"]
    assert instances and all(words[-3].startswith("VDD_") for words in instances)
    assert sum(words[0].startswith("XCOL") and words[-3] == "VDD_COL" for words in instances) == 8
    for key in ("CTRL", "DELAY", "WELL", "COL", "LAT"):
        assert f"VA{key} VDD VDD_{key} 0" in lines
    # the ammeters sit inside the subcircuit, before its end
    assert lines.index("VACTRL VDD VDD_CTRL 0") < lines.index(".ends hs_slice")


def test_an_instance_of_no_block_is_refused():
    text = ".subckt hs_slice A VDD VSS\nXNEW A VDD VSS hs_new\n.ends hs_slice\n"
    with pytest.raises(read_plots.PlotError, match="XNEW"):
        read_plots.split_slice(text)


def test_a_missing_measure_fails():
    log = "charge = 3.5e-12\nq_ctrl = 1e-13\nq_delay = 1e-14\nq_well = 1e-13\nq_col = 2e-12\n"
    with pytest.raises(read_plots.PlotError, match="q_lat"):
        read_plots.measures(log)
    values = read_plots.measures(log + "q_lat               =   2.18456e-13 from=  3.2e-08 to=  4.2e-08\n")
    assert values["q_lat"] == pytest.approx(2.18456e-13)


def test_header_is_the_signoff_runs_own(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.include /kit/corners/tt.spice\n"
                                     ".option seed=1\n.temp 27\n.param vdd=1.8\n.include cells.spice\n"
                                     "XS a b hs_slice\n")
    header = read_plots.run_header(str(tmp_path / "cells.spice"))
    assert header == ["* run at tt, 1.8 V, 27 C", ".include /kit/corners/tt.spice", ".temp 27",
                      ".param vdd=1.8"]


def test_a_run_without_its_deck_or_at_another_corner_is_refused(tmp_path):
    cells = str(tmp_path / "cells.spice")
    with pytest.raises(read_plots.PlotError, match="run.sp is missing"):
        read_plots.run_header(cells)
    (tmp_path / "run.sp").write_text("* run at ss\n.temp -40\n.param vdd=1.62\n.include cells.spice\n")
    with pytest.raises(read_plots.PlotError, match="27 C and 1.8 V"):
        read_plots.run_header(cells)
    (tmp_path / "run.sp").write_text("* run at tt\n.temp 27\n.param vdd=1.8\n")
    with pytest.raises(read_plots.PlotError, match="does not include cells.spice"):
        read_plots.run_header(cells)
