"""Noise estimate: the SA's own devices are read, and a failed or silent ngspice gives no figure"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import noise_estimate  # noqa: E402


def test_input_pair_and_tail_are_read_from_the_sa():
    lines = noise_estimate.pair_lines()
    assert sum(line.startswith(("XINP", "XINN")) for line in lines) == 8
    assert any(line.startswith("XTAIL tail sae 0 0 ") for line in lines)


def test_silent_ngspice_gives_no_figure(tmp_path, monkeypatch, capsys):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'sigma_uv = 1.0'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("HS_NGSPICE", str(fake))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert noise_estimate.main([]) == 1
    assert "input_noise_sigma_uv" not in capsys.readouterr().out


def test_no_kit_gives_no_figure(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert noise_estimate.main([]) == 1
    assert "input_noise_sigma_uv" not in capsys.readouterr().out
