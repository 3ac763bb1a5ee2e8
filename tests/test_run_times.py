"""Tests of the review table's run times"""

import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import run_times  # noqa: E402


def make_run(folder, *elapsed, files=()):
    os.makedirs(folder, exist_ok=True)
    if elapsed:
        with open(os.path.join(folder, "run.log"), "w") as handle:
            for seconds in elapsed:
                handle.write(f"Total analysis time (seconds) = 1\nTotal elapsed time (seconds) = {seconds} \n")
    for name, mtime in files:
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (mtime, mtime))


def report(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"drc": {"seconds": 4.0}, "spec": {"seconds": 90.0}}}))
    return str(tmp_path)


def test_sums_ngspice_elapsed_times_per_run(tmp_path):
    make_run(tmp_path / "spec" / "sense" / "tt", 10.5, 2.0)
    make_run(tmp_path / "spec" / "sense" / "ss", 30.0)
    runs = run_times.bench_times(report(tmp_path))["sense"]
    assert sorted(s for _, s, _ in runs) == [12.5, 30.0]
    assert {h for _, _, h in runs} == {"ngspice"}


def test_falls_back_to_the_file_time_span(tmp_path):
    make_run(tmp_path / "spec" / "offset" / "tt", files=[("a.sp", 1000.0), ("b.log", 1042.0)])
    (_, seconds, how), = run_times.bench_times(report(tmp_path))["offset"]
    assert (seconds, how) == (42.0, "files")


def test_table_gives_cpu_minutes_and_counts_fault_reruns(tmp_path):
    make_run(tmp_path / "spec" / "slice" / "tt", 120.0)
    make_run(tmp_path / "spec" / "slice" / "ff", 60.0)
    make_run(tmp_path / "faults" / "cut" / "run" / "spec" / "slice" / "tt", 30.0)
    text = run_times.table(report(tmp_path))
    assert "| slice | 2 | 60.0 to 120.0 s (ngspice) | 3.0 |" in text
    assert "| fault cut: slice | 1 | - | 0.5 |" in text
    assert "benches in all: 3.5 CPU minutes" in text


def test_a_run_with_nothing_to_time_fails(tmp_path):
    os.makedirs(tmp_path / "spec" / "slice" / "tt")
    with pytest.raises(ValueError, match="no elapsed time"):
        run_times.bench_times(report(tmp_path))


def test_a_missing_spec_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_times.bench_times(str(tmp_path))
