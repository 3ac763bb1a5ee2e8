"""Model fit and comparison: known parameters come back, a swapped mode or sign is caught, a
missing or garbled run fails"""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import model_bench as mb  # noqa: E402

# parameters of a made-up column: (mode, edge, stem) -> value
KNOWN = {}
for mode_index, mode in enumerate(mb.MODES):
    for edge_index, edge in enumerate(mb.EDGES):
        shift = 0.05 * mode_index + 0.08 * edge_index
        KNOWN[(mode, edge, "T_INT")] = 0.50 + shift
        KNOWN[(mode, edge, "T_INT_T")] = 8.0e-4 + 1e-4 * mode_index
        KNOWN[(mode, edge, "T_INT_V")] = -0.60 - 0.1 * edge_index
        KNOWN[(mode, edge, "TAU")] = 0.055 + 0.01 * mode_index
        KNOWN[(mode, edge, "TAU_T")] = 9.0e-5
        KNOWN[(mode, edge, "TAU_V")] = -0.09 + 0.02 * edge_index


def delay(params, mode, edge, dv, temp, vdd):
    def term(stem):
        return (params[(mode, edge, stem)] + params[(mode, edge, stem + "_T")] * (temp - 27.0)
                + params[(mode, edge, stem + "_V")] * (vdd - 1.8))
    return term("T_INT") + term("TAU") * math.log(mb.V_REF_MV / abs(dv))


def synthetic_runs(params, vdd_corner=1.8):
    runs = {}
    for name, temp, offset in mb.FIT_RUNS:
        vdd = vdd_corner + offset
        reads = {}
        for mode in mb.MODES:
            for edge in mb.EDGES:
                for mv in mb.ALL_MV:
                    dv = mv * 0.97  # the SA sees a little less than the bitlines
                    reads[(mode, edge, mv)] = (dv, delay(params, mode, edge, dv, temp, vdd))
        runs[name] = (temp, vdd, reads)
    return runs


def test_known_parameters_come_back():
    fitted = mb.fit(synthetic_runs(KNOWN), 1.8)
    assert set(fitted) == set(KNOWN)
    for key, value in KNOWN.items():
        assert fitted[key] == pytest.approx(value, rel=1e-6, abs=1e-9), key


def test_known_parameters_come_back_at_a_low_corner_supply():
    fitted = mb.fit(synthetic_runs(KNOWN, vdd_corner=1.62), 1.62)
    for key, value in KNOWN.items():
        assert fitted[key] == pytest.approx(value, rel=1e-6, abs=1e-9), key


def points(temp=27.0, vdd=1.8):
    out = []
    for mode in mb.MODES:
        for mv in mb.JUDGE_MV:
            for edge in mb.EDGES:
                out.append((mode, edge, mv, mv if edge == "rise" else -mv, vdd, temp))
    return out


def test_model_gives_each_mode_and_edge_its_own_equation(tmp_path):
    judged = points()
    model = mb.model_delays(str(tmp_path), KNOWN, judged)
    for mode, edge, mv, dv, vdd, temp in judged:
        assert model[(mode, edge, mv)] == pytest.approx(delay(KNOWN, mode, edge, dv, temp, vdd),
                                                         rel=1e-4), (mode, edge, mv)


def test_swapped_mode_is_caught(tmp_path):
    swapped = {(("lp" if mode == "fast" else "fast"), edge, stem): value
               for (mode, edge, stem), value in KNOWN.items()}
    judged = points()
    model = mb.model_delays(str(tmp_path), swapped, judged)
    worst = max(abs(model[(mode, edge, mv)] - delay(KNOWN, mode, edge, dv, temp, vdd))
                / delay(KNOWN, mode, edge, dv, temp, vdd) for mode, edge, mv, dv, vdd, temp in judged)
    assert worst > 0.05


def test_swapped_sign_is_caught(tmp_path):
    # each read given the other sign: the model resolves the other bit through the other edge's
    # terms, so its delays leave the transistors' by more than the rows allow
    judged = [(mode, edge, mv, -dv, vdd, temp) for mode, edge, mv, dv, vdd, temp in points()]
    model = mb.model_delays(str(tmp_path), KNOWN, judged)
    worst = max(abs(model[(mode, edge, mv)] - delay(KNOWN, mode, edge, -dv, temp, vdd))
                / delay(KNOWN, mode, edge, -dv, temp, vdd) for mode, edge, mv, dv, vdd, temp in judged)
    assert worst > 0.05


def test_wrong_bit_from_the_model_fails(tmp_path, monkeypatch):
    # a simulator that reports every read with DOUT at 0
    real_run = mb.subprocess.run

    def run(command, **kwargs):
        result = real_run(command, **kwargs)
        if command[0] == "vvp":
            result.stdout = result.stdout.replace("dout = 1", "dout = 0")
        return result

    monkeypatch.setattr(mb.subprocess, "run", run)
    with pytest.raises(mb.BenchError, match="wrong bit"):
        mb.model_delays(str(tmp_path), KNOWN, points())


def run_output(drop=None, garble=None, unresolved=None):
    lines = []
    for mode in mb.MODES:
        for edge in mb.EDGES:
            for mv in mb.ALL_MV:
                tag = mb.make_regen.regen_tag(mode, edge == "rise", mv)
                values = {f"ok_{tag}": "1", f"delay_{tag}_ns": "5.0e-01", f"dv_{tag}_mv": f"{mv}"}
                if tag == unresolved:
                    values[f"ok_{tag}"] = "0"
                for name, value in values.items():
                    if name == drop:
                        continue
                    if name == garble:
                        value = "nan(ind)"
                    lines.append(f"{name:<20}= {value}")
    return "\n".join(lines)


def test_a_whole_run_is_read():
    reads = mb.parse_reads(run_output(), "test")
    assert len(reads) == len(mb.MODES) * len(mb.EDGES) * len(mb.ALL_MV)


def test_missing_figure_fails():
    with pytest.raises(mb.BenchError, match="no delay_fast_5_rise_ns"):
        mb.parse_reads(run_output(drop="delay_fast_5_rise_ns"), "test")


def test_garbled_figure_fails():
    with pytest.raises(mb.BenchError, match="no dv_lp_20_fall_mv"):
        mb.parse_reads(run_output(garble="dv_lp_20_fall_mv"), "test")


def test_unresolved_read_fails():
    with pytest.raises(mb.BenchError, match="did not resolve"):
        mb.parse_reads(run_output(unresolved="lp_1_rise"), "test")


def test_outside_signoff_gives_no_figure(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert mb.main() != 0
    assert "delay_err_pct" not in capsys.readouterr().out


def test_failed_simulation_gives_no_figure(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* empty\n")
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("HS_NGSPICE", str(fake))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert mb.main() == 1
    assert "delay_err_pct" not in capsys.readouterr().out
