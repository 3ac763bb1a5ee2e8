"""Datasheet plots: written from a run's figures, refused on missing or garbled input"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import plots  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]


def make_run(folder, trips=(1.0, -2.0, 0.5), drop_row=None, garble=None, drop_regen=None):
    spec = folder / "spec"
    spec.mkdir()
    lines = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        for temp in (-40, 105):
            lines.append(f"sense_delay_fast,{corner} temp={temp},0.5,ns,schematic")
            lines.append(f"sense_delay_lp,{corner} temp={temp},0.6,ns,schematic")
        for temp in (-40.0, 27.0, 105.0):
            lines.append(f"well_forward_bias,{corner} temp={temp},0.31,V,schematic")
    lines.append("offset_sigma,\"tt, sigma of 3 samples\",1.5,mV,schematic")
    for corner in CORNERS:
        for temp in (-40, 105):
            lines.append(f"regen_near_trip,{corner} temp={temp},1,,extracted")
            run = spec / "regen" / f"{corner}_temp_{temp}"
            run.mkdir(parents=True)
            text = "".join(f"delay_{mode}_{mv}_{edge}_ns = {0.3 + 0.1 * index + shift:.4e}\n"
                           for mode in ("fast", "lp") for index, mv in enumerate((1, 5, 20, 70))
                           for edge, shift in (("rise", 0.08), ("fall", 0.0))
                           if (mode, mv, edge) != drop_regen)
            (run / "run.log").write_text("correct_1mv = 1\n" + text)
    if drop_row:
        lines = [line for line in lines if not line.startswith(drop_row + ",")]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for number, trip in enumerate(trips, start=1):
        run = spec / "offset" / f"tt_sample_{number}"
        run.mkdir(parents=True)
        text = f"  dv = +1.0 mV\ntrip_mv = {trip}\n"
        if garble == number:
            text = "  dv = +1.0 mV\ntrip_mv = n/a\n"
        (run / "command.log").write_text(text)
    return spec


def test_writes_three_plots(tmp_path):
    spec = make_run(tmp_path)
    out = tmp_path / "img"
    assert plots.main([str(spec), "--out", str(out), "--label", "test"]) == 0
    for name in ("delay_differential.png", "sense_delay.png", "forward_bias.png", "offset.png"):
        assert (out / name).stat().st_size > 1000


def test_missing_row_fails(tmp_path):
    spec = make_run(tmp_path, drop_row="sense_delay_lp")
    assert plots.main([str(spec), "--out", str(tmp_path / "img")]) == 1


def test_garbled_trip_fails(tmp_path):
    spec = make_run(tmp_path, garble=2)
    assert plots.main([str(spec), "--out", str(tmp_path / "img")]) == 1


def test_missing_values_fails(tmp_path):
    assert plots.main([str(tmp_path), "--out", str(tmp_path / "img")]) == 1


def test_missing_near_trip_delay_fails(tmp_path):
    spec = make_run(tmp_path, drop_regen=("lp", 5, "fall"))
    assert plots.main([str(spec), "--out", str(tmp_path / "img")]) == 1


def test_column_named_extracted_only_from_its_netlist(tmp_path):
    spec = make_run(tmp_path)
    assert plots.column_netlist(str(spec), "schematic") == "schematic"
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "hs_column.spice").write_text("* hs_column\n.subckt hs_column A\n.ends\n")
    assert plots.column_netlist(str(spec), "schematic") == "schematic"
    (netlists / "hs_column.spice").write_text("* hs_column, extracted by Magic\n.subckt hs_column A\n.ends\n")
    assert plots.column_netlist(str(spec), "schematic") == "column extracted"


def test_near_trip_curve_takes_the_slower_edge(tmp_path):
    spec = make_run(tmp_path)
    delays = plots.regen_delays(str(spec), "tt", -40)
    assert abs(delays[("fast", 1)] - 0.38) < 1e-9
    assert abs(delays[("lp", 70)] - 0.68) < 1e-9
