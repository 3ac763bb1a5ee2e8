"""Tests of the layout density report"""

import os
import sys

import pytest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import layout_density  # noqa: E402


def gds(tmp_path, shapes, tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    for number in range(tops):
        cell = layout.create_cell(f"top{number}")
        for (layer, datatype), box in shapes:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    path = str(tmp_path / "cell.gds")
    layout.write(path)
    return path


def test_a_quarter_and_an_overlap_counted_once(tmp_path):
    path = gds(tmp_path, [((70, 20), (0, 0, 10, 10)),
                          ((68, 20), (0, 0, 5, 20)), ((68, 20), (0, 0, 5, 20)),
                          ((69, 20), (0, 0, 10, 20))])
    name, width, height, covered = layout_density.densities(path)
    assert (name, width, height) == ("top0", 10.0, 20.0)
    assert covered["metal3"] == pytest.approx(0.5)
    assert covered["metal1"] == pytest.approx(0.5)
    assert covered["metal2"] == pytest.approx(1.0)
    assert covered["metal4"] == 0.0


def test_two_top_cells_fail(tmp_path):
    with pytest.raises(ValueError, match="2 top cells"):
        layout_density.densities(gds(tmp_path, [((70, 20), (0, 0, 1, 1))], tops=2))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        layout_density.densities(str(tmp_path / "none.gds"))
