"""Tests of the logic bench's script: a figure comes only from a bench that ran to its end"""

import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import logic_bench  # noqa: E402

GOOD = "FAIL 12.000 ns: something\nchecks = 40\nfailures = 1\nend of bench\n"
FIGURE = re.compile(r"^\s*(failures|unknown_outputs)\s*=", re.M)

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not on PATH")


def test_figure_read():
    assert logic_bench.figure(GOOD, "failures") == 1


@pytest.mark.parametrize("text", [
    "checks = 40\nend of bench\n",                                # missing
    "checks = 40\nfailures = \nend of bench\n",                   # empty
    "checks = 40\nfailures = n/a\nend of bench\n",                # garbled
    "checks = 40\nfailures = -1\nend of bench\n",                 # negative
    "checks = 40\nfailures = 0.5\nend of bench\n",                # not a count
    "checks = 40\nfailures = 0 1\nend of bench\n",                # trailing rubbish
    "checks = 40\nfailures = 0\nfailures = 0\nend of bench\n",    # twice
    "checks = 40\nfailures = 0\n",                                # ended early
    "checks = 0\nfailures = 0\nend of bench\n",                   # no check ran
    "failures = 0\nend of bench\n",                               # checks not said
])
def test_bad_figure_raises(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(text, "failures")


@pytest.fixture
def project(tmp_path):
    """A copy of what the logic bench reads, to break on purpose."""
    for folder in ("rtl", "model", "tests/logic"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    (tmp_path / "scripts").mkdir()
    shutil.copy(os.path.join(ROOT, "scripts", "logic_bench.py"), tmp_path / "scripts")
    return tmp_path


def run_script(project):
    env = dict(os.environ, SIGNOFF_DIR=str(project / "out"))
    os.makedirs(env["SIGNOFF_DIR"], exist_ok=True)
    result = subprocess.run([sys.executable, str(project / "scripts" / "logic_bench.py")],
                            cwd=project, env=env, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@needs_icarus
def test_clean_copy_gives_both_figures(project):
    result = run_script(project)
    assert result.returncode == 0
    assert "failures = 0" in result.stdout.splitlines()
    assert "unknown_outputs = 0" in result.stdout.splitlines()
    assert (project / "out" / "logic" / "hs_ctrl_tb.log").is_file()


@needs_icarus
def test_compile_error_fails(project):
    with open(project / "rtl" / "hs_ctrl.sv", "a") as handle:
        handle.write("\nmodule broken (input logic a;\n")
    result = run_script(project)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


@needs_icarus
def test_missing_model_fails(project):
    os.remove(project / "model" / "hs_sense.sv")
    result = run_script(project)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


@needs_icarus
@pytest.mark.parametrize("line", ['$display("failures = n/a");', '$display("fails = %0d", failures);'])
def test_garbled_or_missing_figure_fails(project, line):
    edit(project / "tests" / "logic" / "hs_ctrl_tb.sv", '$display("failures = %0d", failures);', line)
    result = run_script(project)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


@needs_icarus
def test_early_end_fails(project):
    edit(project / "tests" / "logic" / "hs_ctrl_reset_tb.sv", '#10.0 look("released, two cycles on");',
         '#10.0 $finish;')
    result = run_script(project)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


@needs_icarus
def test_failed_check_is_counted(project):
    # PRE_N inverted: every sample of the self-checking bench sees it
    edit(project / "rtl" / "hs_ctrl.sv", "assign pre_n = clk;", "assign pre_n = ~clk;")
    result = run_script(project)
    assert result.returncode == 0
    counted = re.search(r"^failures = (\d+)$", result.stdout, re.M)
    assert counted and int(counted.group(1)) > 0
    assert "FAIL" in result.stdout
