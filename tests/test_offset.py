"""Tests of the offset bisection"""

import os
import random
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import offset  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "offset.py")
FAKE = os.path.join(ROOT, "tests", "cases", "fake_ngspice.py")


def comparator(trip, calls=None):
    """Ideal comparator with its trip point at trip (V)."""
    def decide(dv):
        if calls is not None:
            calls.append(dv)
        return +1 if dv > trip else -1
    return decide


def standardised(count):
    """Values of sample mean 0 and sample sigma 1."""
    generator = random.Random(11)
    draws = [generator.gauss(0, 1) for _ in range(count)]
    mean = sum(draws) / count
    spread = (sum((d - mean) ** 2 for d in draws) / (count - 1)) ** 0.5
    return [(d - mean) / spread for d in draws]


@pytest.mark.parametrize("trip_mv", [0.0, 3.7, -3.7, 21.3, -48.9, 97.0])
def test_trip_found_with_its_sign(trip_mv):
    print(f"comparator tripping at {trip_mv:+.1f} mV")
    found = offset.find_trip(comparator(trip_mv * 1e-3))
    assert abs(found * 1e3 - trip_mv) <= 0.2


def test_trip_point_beyond_wider_span_fails():
    with pytest.raises(offset.MeasureError, match="no trip point"):
        offset.find_trip(comparator(0.2))


def test_swapped_outputs_fail():
    def swapped(dv):
        return -1 if dv > 0.004 else +1
    with pytest.raises(offset.MeasureError, match="swapped"):
        offset.find_trip(swapped)


def test_unresolved_read_fails():
    def unresolved(dv):
        if abs(dv) < 0.01:
            raise offset.MeasureError("unresolved read")
        return +1 if dv > 0 else -1
    with pytest.raises(offset.MeasureError, match="unresolved"):
        offset.find_trip(unresolved)


def test_changing_draw_is_caught():
    calls = []

    def drifting(dv):
        calls.append(dv)
        trip = 0.002 if len(calls) < 12 else -0.03
        return +1 if dv > trip else -1
    with pytest.raises(offset.MeasureError, match="repeatable"):
        offset.find_trip(drifting)


@pytest.mark.parametrize("mean_mv, sigma_mv", [(0.0, 6.0), (2.5, 4.0), (-1.5, 12.0)])
def test_known_mean_and_sigma_come_back(mean_mv, sigma_mv):
    trips = [mean_mv + sigma_mv * z for z in standardised(50)]
    found = [offset.find_trip(comparator(t * 1e-3)) * 1e3 for t in trips]
    mean, sigma = offset.summarize(found)
    print(f"set {mean_mv} +- {sigma_mv} mV, found {mean:.3f} +- {sigma:.3f} mV")
    assert abs(mean - mean_mv) <= 0.1
    assert abs(sigma - sigma_mv) <= 0.1


def test_summary_of_unequal_values():
    mean, sigma = offset.summarize([1.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(2 ** 0.5)
    assert offset.summarize([3.0, 1.0]) == (mean, sigma)


def run_script(args, env_extra, tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(env_extra)
    return subprocess.run([sys.executable, SCRIPT] + args, cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def signoff_environment(tmp_path, mode):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text(".subckt hs_column a\n.ends hs_column\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt",
            "HS_NGSPICE": FAKE, "FAKE_MODE": mode}


@pytest.mark.parametrize("mode", ["garbled", "silent", "crash"])
def test_bad_simulator_output_fails_without_figure(tmp_path, mode):
    result = run_script([], signoff_environment(tmp_path, mode), tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "trip_mv" not in result.stdout


def test_missing_netlist_fails_without_figure(tmp_path):
    environment = signoff_environment(tmp_path, "garbled")
    environment["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    result = run_script([], environment, tmp_path)
    assert result.returncode != 0
    assert "trip_mv" not in result.stdout


def test_outside_signoff_fails_without_figure(tmp_path):
    result = run_script([], {}, tmp_path)
    assert result.returncode != 0
    assert "trip_mv" not in result.stdout


def test_stats_of_file(tmp_path):
    values = tmp_path / "trips.txt"
    values.write_text("# trip points, mV\n1.0\n3.0\n")
    result = run_script(["stats", str(values)], {}, tmp_path)
    assert result.returncode == 0
    assert "trip_mean_mv = 2" in result.stdout
    assert "trip_sigma_mv = 1.414" in result.stdout


@pytest.mark.parametrize("text", ["1.0\nabc\n", "", "2.0\n"])
def test_stats_of_bad_file_fails_without_figure(tmp_path, text):
    values = tmp_path / "trips.txt"
    values.write_text(text)
    result = run_script(["stats", str(values)], {}, tmp_path)
    assert result.returncode != 0
    assert "trip_" not in result.stdout


def test_stats_of_missing_file_fails(tmp_path):
    result = run_script(["stats", str(tmp_path / "absent.txt")], {}, tmp_path)
    assert result.returncode != 0
    assert "trip_" not in result.stdout


# bitlines: the sense benches' load and the deck's own capacitance measurement

def bench_lump(name):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == [".param"] and words[1].startswith("clump="):
                return words[1].split("=")[1]
    raise AssertionError(f"benches/{name} has no clump")


@pytest.mark.parametrize("bench", ["sense_lp.sp", "sense_fast.sp", "column.sp"])
def test_lump_is_the_sense_benches(bench):
    assert offset.LUMP == bench_lump(bench)


def test_deck_carries_rows_lump_and_calibration():
    deck = offset.DECK.format(header="h.spice", netlist="n.spice", decaps=offset.DECAPS,
                              clump=offset.LUMP, calibration=offset.calibration_sources(),
                              rows=offset.ROWS, sae_at=offset.SAE_AT)
    for line in offset.BITLINES:
        assert f" {line} 0 {{clump}}" in deck
        assert f"xrows{line} {line} 0 vdd 0 sky130_fd_pr__nfet_01v8" in deck
        assert f"ical{line} {line} 0 pulse(0 {{qcal/1n}}" in deck
    assert ".param clump=172f" in deck
    assert "250f" not in deck
    # the rows come after the column and latch, so that the column keeps its mismatch draws
    assert deck.index("xrowsbl0") > deck.index("xlat ")


def test_calibration_windows_are_apart():
    times = offset.calibration_times()
    assert times[0] > 0.85  # the switches have opened
    assert offset.SAE_AT == "2n" and float(offset.CAL_SAE[:-1]) > times[-1]
    sources = offset.calibration_sources().splitlines()[1:]
    for k, source in enumerate(sources):
        start = float(source.split()[5][:-1])
        # the pulse and its edges lie inside the line's own window, with time to settle after
        assert times[k + 1] < start and start + 1.0 + 0.2 <= times[k + 2]


@pytest.mark.parametrize("drift_mv", [0.0, 0.5, -0.3])
def test_capacitance_from_known_charge_less_drift(drift_mv):
    farad = 250e-15
    fall = 20e-15 / farad
    found = offset.bitline_capacitance(20e-15, 1.765, 1.765 - fall - drift_mv * 1e-3,
                                       1.8, 1.8 - drift_mv * 1e-3)
    assert found == pytest.approx(farad, rel=1e-9)


def test_capacitance_without_fall_fails():
    with pytest.raises(offset.MeasureError, match="did not fall"):
        offset.bitline_capacitance(20e-15, 1.765, 1.765, 1.8, 1.8)


def test_cbl_ff_is_the_selected_pair_worst():
    lines = {"bl0": 252.5, "blb0": 248.0, "bl1": 227.0, "blb1": 227.5}
    assert offset.selected_pair_worst(lines) == 252.5
    lines["blb0"] = 246.0
    assert offset.selected_pair_worst(lines) == 246.0


@pytest.mark.parametrize("trip_mv, cbl_ff, drift", [(0.0, 250.0, "0"), (-6.3, 251.7, "0.02"),
                                                     (11.9, 227.5, "-0.01")])
def test_whole_search_with_a_fake_column(tmp_path, trip_mv, cbl_ff, drift):
    environment = signoff_environment(tmp_path, "comparator")
    environment.update({"FAKE_TRIP_MV": str(trip_mv), "FAKE_CBL_FF": str(cbl_ff),
                        "FAKE_DRIFT_MV_NS": drift})
    result = run_script([], environment, tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    for line in offset.BITLINES:
        assert float(figures[f"cbl_{line}_ff"]) == pytest.approx(cbl_ff, abs=0.02)
    assert float(figures["cbl_ff"]) == pytest.approx(cbl_ff, abs=0.02)
    assert abs(float(figures["trip_mv"]) - trip_mv) <= 0.2


def test_failed_calibration_fails_without_figure(tmp_path):
    result = run_script([], signoff_environment(tmp_path, "calfail"), tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "trip_mv" not in result.stdout
    assert "cbl_" not in result.stdout
