"""Tests of the fast-mode gain table against a small regen run folder (tests/cases/gain_table)"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import gain_table  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "gain_table")


def rows(text):
    return [line for line in text.splitlines() if line.startswith("| ") and "Corner" not in line]


def test_table_names_its_run_and_gives_each_differential(tmp_path):
    out = tmp_path / "gain.md"
    assert gain_table.main([CASE, "--out", str(out), "--command", "signoff sim ... regen"]) == 0
    text = out.read_text()
    assert f"Run folder: {CASE}, made by `signoff sim ... regen`." in text
    table = rows(text)
    # tt (-40 C) before ss, four differentials each
    assert len(table) == 8
    assert table[0].startswith("| tt, 1.8 V, -40 C | 1 | 0.495 | 0.500 | 1.00 | 0.495 | 0.500 | 1.00 |")
    assert table[4].startswith("| ss | 1 | unresolved | 0.800 | unresolved |")


def test_a_slower_fast_mode_shows_a_negative_gain_and_is_named():
    text = gain_table.table(gain_table.sort(gain_table.collect(CASE)), [CASE])
    assert "| tt, 1.8 V, -40 C | 70 | 0.495 | 0.500 | 1.00 | 0.505 | 0.500 | -1.00 |" in text
    assert "Gain from -1.00 to 1.00 %." in text
    assert "Fast mode is slower than low power at: tt, 1.8 V, -40 C, 70 mV, DOUT fall; " \
           "ss, 70 mV, DOUT fall." in text


def test_gain_is_the_share_of_low_power_saved():
    assert gain_table.gain(0.9, 1.0) == pytest.approx(10.0)
    assert gain_table.gain(None, 1.0) is None


def test_a_folder_without_regen_logs_fails(tmp_path, capsys):
    assert gain_table.main([str(tmp_path)]) == 1
    assert "no spec/regen/*/run.log" in capsys.readouterr().err


def test_a_missing_delay_fails(tmp_path):
    folder = tmp_path / "spec" / "regen" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("delay_fast_1_rise_ns = 5.0e-01\n")
    with pytest.raises(gain_table.TableError, match="no delay_fast_1_fall_ns"):
        gain_table.collect(str(tmp_path))
