"""Model sweep: every point comes back, and a model that will not build writes nothing"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import model_sweep  # noqa: E402


def test_every_point_comes_back(tmp_path):
    worst = model_sweep.run_model(str(tmp_path))
    assert len(worst) == (len(model_sweep.MODES) * len(model_sweep.MILLIVOLTS)
                          * len(model_sweep.SUPPLIES) * len(model_sweep.TEMPS))
    # a smaller differential takes longer, a higher supply less
    assert worst[(1, 5.0, 1.80, 27.0)] > worst[(1, 70.0, 1.80, 27.0)]
    assert worst[(1, 70.0, 1.98, 27.0)] < worst[(1, 70.0, 1.62, 27.0)]


def test_broken_model_writes_nothing(tmp_path, monkeypatch):
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "hs_sense.sv").write_text("module hs_sense(; endmodule\n")
    monkeypatch.setattr(model_sweep, "ROOT", str(tmp_path))
    png, table = tmp_path / "sweep.png", tmp_path / "sweep.csv"
    assert model_sweep.main(["--png", str(png), "--table", str(table)]) == 1
    assert not png.exists() and not table.exists()
