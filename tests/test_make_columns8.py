"""Tests of the eight-column array bench's writer"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import make_columns8 as columns8  # noqa: E402


def test_neighbours_hold_opposite_data():
    for pair in (0, 1):
        for column in range(columns8.COLUMNS - 1):
            assert columns8.stored(column, pair) != columns8.stored(column + 1, pair)


def test_every_read_flips_every_dout():
    for column in range(columns8.COLUMNS):
        bits = [columns8.stored(column, pair) for _, pair, _ in columns8.READS]
        assert all(a != b for a, b in zip(bits, bits[1:]))


def test_a_zero_pulls_bl_and_a_one_blb():
    assert columns8.lines_of(0, 0) == ("bl0", "blb0")
    assert columns8.lines_of(0, 1) == ("blb1", "bl1")
    assert columns8.lines_of(3, 0) == ("blb6", "bl6")


def test_judged_reads_cover_both_modes_and_pairs():
    judged = [(pair, mode) for _, pair, mode in columns8.READS[1:]]
    assert sorted(judged) == [(0, "fast"), (0, "lp"), (1, "fast"), (1, "lp")]


def test_the_committed_bench_is_the_writer_output():
    with open(os.path.join(ROOT, "benches", "columns8.sp")) as handle:
        assert handle.read() == "\n".join(columns8.deck()) + "\n"
