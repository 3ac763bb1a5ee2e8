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


def slice_lines():
    _, reads, _ = benches.stimulus(benches.SLICE_CYCLES, with_writes=True)
    return reads, benches.slice_measures(reads)


def test_slice_share_takes_each_read_selected_pair():
    reads, lines = slice_lines()
    # read 3 is the first with CSEL = 1: column 2 reads pair 5
    assert reads[2]["csel"] == 1
    assert ".meas tran vbl3_2 find v(bl5) when v(sae)='vdd/2' rise=3" in lines
    assert ".meas tran vblb3_2 find v(blb5) when v(sae)='vdd/2' rise=3" in lines
    assert ".meas tran share3_2 param='100 * dv3_2 / (vbl3_2 - vblb3_2)'" in lines


def test_slice_share_per_direction_and_least():
    reads, lines = slice_lines()
    ones = sum(bit for read in reads for bit in read["bits"])
    zeros = sum(1 - bit for read in reads for bit in read["bits"])
    one = next(line for line in lines if line.startswith(".meas tran sa_share_one_pct"))
    zero = next(line for line in lines if line.startswith(".meas tran sa_share_zero_pct"))
    least = next(line for line in lines if line.startswith(".meas tran sa_share_min_pct"))
    assert one.count("share") == ones + 1 and one.endswith(f"/ {ones}'")
    assert zero.count("share") == zeros + 1 and zero.endswith(f"/ {zeros}'")
    # the first read's column 0 reads pair 0 of row 1, a 0: it counts among the zeros
    assert reads[0]["bits"][0] == 0 and "share1_0 " in zero and "share1_0," in least
    assert least.count("share") == ones + zeros + 1


def slice_text():
    with open(os.path.join(ROOT, "ip", "hs_slice.spice")) as handle:
        return handle.read()


def test_idle_slice_has_one_ammeter_a_block():
    lines = benches.metered_slice(slice_text())
    assert lines[[line.split()[:1] for line in lines].index([".subckt"])].startswith(".subckt hs_slice_idle ")
    instances = [line.split() for line in lines if line[:1] == "X"]
    assert instances and all(words[-3].startswith("VDD_") for words in instances)
    assert sum(words[-3] == "VDD_COL" for words in instances) == 8
    assert sum(words[-3] == "VDD_LAT" for words in instances) == 8
    for key in ("CTRL", "DELAY", "WELL", "COL", "LAT"):
        assert lines.index(f"VA{key} VDD VDD_{key} 0") < lines.index(".ends hs_slice_idle")


def test_idle_slice_refuses_an_unknown_block():
    with pytest.raises(ValueError, match="XNEW"):
        benches.metered_slice(".subckt hs_slice A VDD VSS\nXNEW A VDD VSS hs_new\n.ends hs_slice\n")


def test_idle_bench_resets_reads_then_idles_in_each_mode():
    lines = benches.idle_bench(slice_text())
    text = "\n".join(lines)
    assert "XS clk rst_n mode ema csel wlt" in text and "hs_slice_idle" in text
    # reset low at the start, released before the read's CLK rise
    assert "VRST rst_n_src 0 PWL(0 0 5.000n 0 5.080n {vdd})" in lines
    # MODE rises inside CLK low before the switch's cycle; CLK falls at 310 ns to take it
    assert "VMODE mode_src 0 PWL(0 0 5001.000n 0 5001.080n {vdd})" in lines
    assert "5010.000n {vdd} 5010.080n 0" in text
    # each mode's current after its switch: low power before 5005 ns, fast mode from 5010 ns + 190
    for name, start, end in (("idle_lp_na", 4000, 5000), ("idle_fast_ua", 5300, 5400)):
        line = next(line for line in lines if line.startswith(f".meas tran {name} "))
        assert line.endswith(f"from={start}n to={end}n")
    for key in ("ctrl", "delay", "well", "col", "lat"):
        assert any(line.startswith(f".meas tran idle_fast_{key}_ua avg par('1e6*i(v.xs.va{key})')")
                   for line in lines)
    assert lines[-3:] == [".option method=gear", ".tran 0.1n 5400n 0 2n", ".end"]


def test_committed_benches_are_the_scripts():
    """benches/idle.sp as scripts/make_benches.py types it out, and the slice with its share"""
    with open(os.path.join(ROOT, "benches", "idle.sp")) as handle:
        assert handle.read() == "\n".join(benches.idle_bench(slice_text())) + "\n"
    with open(os.path.join(ROOT, "benches", "slice.sp")) as handle:
        assert "sa_share_min_pct" in handle.read()


def test_restore_takes_the_line_each_last_write_pulled_low():
    lines = benches.restore_measures(benches.SLICE_CYCLES)
    # the last write is cycle 1 (row 1); the next CLK rise is the first read's, 22 ns
    at = benches.rise(2)
    for pair in range(benches.PAIRS):
        bit = benches.stored(1, pair)
        low, high = ("blb", "bl") if bit else ("bl", "blb")
        assert f".meas tran rlo{pair} find v({low}{pair}) at={at:.3f}n" in lines
        assert f".meas tran rhi{pair} find v({high}{pair}) at={at:.3f}n" in lines
    assert any(line.startswith(".meas tran restore_mv param='1000 * max(") for line in lines)
    assert any(line.startswith(".meas tran restore_pair_mv param='1000 * max(") for line in lines)
    with open(os.path.join(ROOT, "benches", "slice.sp")) as handle:
        assert "restore_pair_mv" in handle.read()
