"""Slice report against a synthetic log"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import make_benches as benches  # noqa: E402
import slice_report  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "slice_report.py")
VDD = 1.8


def synthetic_log(flip=None):
    """A log whose every read resolved as expected, with 0.1 V at the SA; flip=(read, column) errs."""
    lines = []
    total = 0
    for number, read in enumerate(benches.expected_reads(benches.SLICE_CYCLES), start=1):
        errors = 0
        for k, bit in enumerate(read["bits"]):
            level = bit
            if flip == (number, k):
                level = 1 - bit
                errors += 1
            lines.append(f"qe{number}_{k}             =  {VDD * level:.5e}")
            lines.append(f"dv{number}_{k} = {(0.1 + 0.001 * k) * (1 if bit else -1):.5e}")
        lines.append(f"errors_read{number} = {errors}")
        total += errors
    lines += [f"errors = {total}", "dv_min_mv = 100.0", "access_ns = 2.5", "cbl_ff = 251"]
    return lines


def test_expected_reads_flip_every_dout():
    reads = benches.expected_reads(benches.SLICE_CYCLES)
    assert len(reads) == 7
    for before, after in zip(reads, reads[1:]):
        assert all(a != b for a, b in zip(before["bits"], after["bits"]))


def test_clean_log_reports_bits_read():
    lines = slice_report.report(slice_report.read_values(synthetic_log()), VDD)
    assert "errors = 0" in lines
    assert "access_ns = 2.500" in lines
    reads = benches.expected_reads(benches.SLICE_CYCLES)
    expected = "".join(str(b) for b in reads[0]["bits"])
    assert any(line.split()[6:8] == [expected, expected] for line in lines if line.startswith("     1"))


def test_wrong_bit_shows_in_its_read():
    lines = slice_report.report(slice_report.read_values(synthetic_log(flip=(3, 5))), VDD)
    row = [line for line in lines if line.startswith("     3")][0]
    expected, got = row.split()[6:8]
    assert expected != got and expected[5] != got[5] and expected[:5] == got[:5]
    assert "errors = 1" in lines


def test_least_differential_picks_the_smallest_in_both_orders():
    values = slice_report.read_values(synthetic_log())
    read = benches.expected_reads(benches.SLICE_CYCLES)[0]
    sign = 1 if read["bits"][7] else -1
    values["dv1_7"] = 0.05 * sign
    row = [line for line in slice_report.report(values, VDD) if line.startswith("     1")][0]
    assert "50.0 mV" in row
    values["dv1_7"] = 0.2 * sign
    values["dv1_0"] = 0.04 * (1 if read["bits"][0] else -1)
    row = [line for line in slice_report.report(values, VDD) if line.startswith("     1")][0]
    assert "40.0 mV" in row


def test_unresolved_level_is_marked():
    values = slice_report.read_values(synthetic_log())
    values["qe2_0"] = 0.9
    row = [line for line in slice_report.report(values, VDD) if line.startswith("     2")][0]
    assert "x" in row.split()[7]


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("\n".join(line for line in synthetic_log() if not line.startswith("access_ns")))
    result = subprocess.run([sys.executable, SCRIPT, str(log)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "access_ns" in result.stderr
    assert "access_ns =" not in result.stdout


def test_errors_that_do_not_add_up_fail():
    values = slice_report.read_values(synthetic_log())
    values["errors"] = 3
    with pytest.raises(slice_report.ReportError):
        slice_report.report(values, VDD)


def test_garbled_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: no such vector\n")
    result = subprocess.run([sys.executable, SCRIPT, str(log)], capture_output=True, text=True)
    assert result.returncode != 0
