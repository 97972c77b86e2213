"""Read model and model bench parser"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
import read_model  # noqa: E402

NOMINAL = {
    "replica_cells": 16,
    "cell_ua": 12.0,
    "cell_sigma_ua": 0.6,
    "bitline_ff": 24.0,
    "trip_mv": 480.0,
    "replica_ps": 120.0,
    "lead_ps": 100.0,
    "chain_ps": 160.0,
    "lag_ps": 40.0,
    "noise_mv": 1.0,
    "step_mv": 4.0,
    "range_mv": 60.0,
    "offset_sigma_mv": 10.0,
}


def test_known_differential():
    # 0.5 mV/ps over 120 + 160 - 100 - 40 ps
    print("checking dV against 0.5 x 140 mV")
    assert read_model.predict(NOMINAL)["dv_model_mv"] == pytest.approx(70.0, abs=1e-9)


def test_ideal_replica_reduces_to_the_plan():
    # 480 / 16 = 30 mV at the trip, then 0.5 mV/ps over 60 ps
    print("checking the ideal replica's dV_trip / k form")
    predicted = read_model.predict(NOMINAL)
    assert predicted["dv_ideal_mv"] == pytest.approx(60.0, abs=1e-9)
    assert predicted["replica_ideal_ps"] == pytest.approx(60.0, abs=1e-9)
    ideal = dict(NOMINAL, replica_ps=60.0, lag_ps=0.0)
    assert read_model.predict(ideal)["dv_model_mv"] == pytest.approx(60.0, abs=1e-9)


def test_lead_and_lag_lower_the_differential():
    print("checking the signs of the lead and lag terms")
    assert read_model.predict(dict(NOMINAL, lead_ps=200.0))["dv_model_mv"] == pytest.approx(20.0, abs=1e-9)
    assert read_model.predict(dict(NOMINAL, lag_ps=80.0))["dv_model_mv"] == pytest.approx(50.0, abs=1e-9)
    assert read_model.predict(dict(NOMINAL, chain_ps=200.0))["dv_model_mv"] == pytest.approx(90.0, abs=1e-9)


def test_discharge_time():
    print("checking t = C dV / I")
    assert read_model.discharge_ps(24.0, 60.0, 12.0) == pytest.approx(120.0)


def test_spread_and_failure_rate():
    print("checking the spread and the read failure rate")
    predicted = read_model.predict(NOMINAL)
    assert predicted["dv_sigma_mv"] == pytest.approx(0.6 / 24.0 * 140.0)
    assert predicted["trimmed_offset_mv"] == pytest.approx(2.0)
    spread = math.hypot(3.5, 1.0)
    expected = math.log10(0.5 * math.erfc((68.0 / spread) / math.sqrt(2.0)))
    assert predicted["read_fail_log10"] == pytest.approx(expected, rel=1e-6)
    assert predicted["read_fail_log10"] < -50


def test_failure_rate_of_a_marginal_read():
    # dV one sigma above the offset fails in 15.9 % of reads
    print("checking a marginal read")
    assert 10 ** read_model.read_fail_log10(5.0, 3.0, 2.0, 0.0) == pytest.approx(0.158655, rel=1e-4)


def test_share_beyond_range():
    print("checking the share beyond the trim range")
    share = 10 ** read_model.beyond_range_log10(30.0, 10.0)
    assert share == pytest.approx(math.erfc(3.0 / math.sqrt(2.0)), rel=1e-9)


@pytest.mark.parametrize("name", read_model.PARAMETERS)
def test_missing_parameter_raises(name):
    print(f"dropping {name}")
    parameters = {key: value for key, value in NOMINAL.items() if key != name}
    with pytest.raises(read_model.ModelError):
        read_model.predict(parameters)


@pytest.mark.parametrize("value", ["12,0", "", None, float("nan"), float("inf"), True, -3.0])
def test_garbled_parameter_raises(value):
    print(f"setting cell_ua to {value!r}")
    with pytest.raises(read_model.ModelError):
        read_model.predict(dict(NOMINAL, cell_ua=value))


def test_parser_reads_figures():
    print("parsing a clean log")
    text = "Circuit: x\ncell_ua = 1.3e+01\nbitline_ff = 21.7\n"
    assert model_bench.parse_figures(text, ["cell_ua", "bitline_ff"]) == {"cell_ua": 13.0, "bitline_ff": 21.7}


@pytest.mark.parametrize("text", [
    "cell_ua = 13.0\n",
    "cell_ua = 13.0\nbitline_ff = \n",
    "cell_ua = 13.0\nbitline_ff = 2l.7\n",
    "cell_ua = 13.0\nbitline_ff = nan\n",
    "cell_ua = 13.0\nbitline_ff = 21.7\nError: measure bitline_ff failed\n",
])
def test_parser_fails_on_missing_or_garbled(text):
    print(f"parsing {text!r}")
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_figures(text, ["cell_ua", "bitline_ff"])


def test_mismatch_header():
    print("deriving the mismatch header")
    header = (".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n"
              ".lib /kit/cornerRES.lib res_wcs\n.option seed=1 reltol=1e-4\n")
    derived = model_bench.mismatch_header(header, 11)
    assert "cornerMOSlv.lib mos_ss_mismatch" in derived
    assert "cornerMOShv.lib mos_ss_mismatch" in derived
    assert "seed=11" in derived and "seed=1 " not in derived
    with pytest.raises(model_bench.BenchError):
        model_bench.mismatch_header(".lib /kit/cornerRES.lib res_wcs\n", 11)


def test_parser_accepts_source_stepping_only_when_it_completed():
    print("parsing gmin stepping notes")
    stepped = "Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\ncell_ua = 13.0\n"
    assert model_bench.parse_figures(stepped, ["cell_ua"]) == {"cell_ua": 13.0}
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_figures("Warning: Dynamic gmin stepping failed\ncell_ua = 13.0\n", ["cell_ua"])
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_figures(stepped + "Error: source stepping failed\n", ["cell_ua"])
