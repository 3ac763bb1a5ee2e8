"""Tests of the bench writer's lookup of the MODE register in the control block's netlist"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import make_benches as benches  # noqa: E402

CELL = "VSS VSS VDD VDD"


def netlist(tmp_path, *lines):
    path = tmp_path / "hs_ctrl.spice"
    path.write_text("\n".join([".subckt hs_ctrl CLK MODE RST_N VDD VSS", *lines, ".ends hs_ctrl", ""]))
    return str(path)


def test_the_committed_netlist_has_one_mode_register():
    assert benches.mode_register().startswith("x")


def test_finds_the_one_register_by_its_cell(tmp_path):
    path = netlist(tmp_path,
                   f"Xlat CLK MODE RST_N {CELL} Q0 sky130_fd_sc_hd__dlrtn_1",
                   f"Xmode_q__DFF_NN0_ CLK MODE RST_N {CELL} Q1 sky130_fd_sc_hd__dfrtn_1")
    assert benches.mode_register(path) == "xmode_q__dff_nn0_"


@pytest.mark.parametrize("lines, count", [
    ([], 0),
    ([f"XR1 CLK MODE RST_N {CELL} Q1 sky130_fd_sc_hd__dfrtn_1",
      f"XR2 CLK MODE RST_N {CELL} Q2 sky130_fd_sc_hd__dfrtn_1"], 2),
])
def test_refuses_no_register_or_two(tmp_path, lines, count):
    with pytest.raises(ValueError, match=f"{count} sky130_fd_sc_hd__dfrtn_1"):
        benches.mode_register(netlist(tmp_path, *lines))
