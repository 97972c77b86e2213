"""Read model and model bench parser"""

import math
import sys
from pathlib import Path

import numpy as np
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
    "die_window_sigma_ps": 6.0,
    "clk_rwl_ps": 700.0,
    "resolution_ps": 200.0,
    "output_ps": 150.0,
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
    # the cell's 3.5 mV over the 140 ps window, the die's 0.5 mV/ps over 6 ps
    print("checking the spreads and the read failure rates")
    predicted = read_model.predict(NOMINAL)
    assert predicted["dv_sigma_mv"] == pytest.approx(0.6 / 24.0 * 140.0)
    assert predicted["dv_die_sigma_mv"] == pytest.approx(3.0)
    assert predicted["dv_total_sigma_mv"] == pytest.approx(math.hypot(3.5, 3.0))
    assert predicted["trimmed_offset_mv"] == pytest.approx(2.0)
    cell_only = math.log10(0.5 * math.erfc((68.0 / math.hypot(3.5, 1.0)) / math.sqrt(2.0)))
    assert predicted["read_fail_cell_log10"] == pytest.approx(cell_only, rel=1e-6)
    with_die = math.log10(0.5 * math.erfc((68.0 / math.sqrt(3.5 ** 2 + 3.0 ** 2 + 1.0)) / math.sqrt(2.0)))
    assert predicted["read_fail_log10"] == pytest.approx(with_die, rel=1e-6)
    assert cell_only < predicted["read_fail_log10"] < -40


def test_die_term_widens_the_spread():
    print("checking that a wider die spread raises the failure rate and the share below the floor")
    narrow = read_model.predict(dict(NOMINAL, die_window_sigma_ps=2.0))
    wide = read_model.predict(dict(NOMINAL, die_window_sigma_ps=20.0))
    assert wide["dv_die_sigma_mv"] == pytest.approx(10 * narrow["dv_die_sigma_mv"])
    assert wide["read_fail_log10"] > narrow["read_fail_log10"]
    assert wide["die_below_floor_log10"] > narrow["die_below_floor_log10"]


def test_die_share_without_a_die_term():
    # 16 cells at 50 mV with 3 mV each: p = Phi(-10/3), share 1 - (1 - p)^16 = 6.85e-3
    print("checking the share of dies with the die term at zero")
    p = 0.5 * math.erfc((10.0 / 3.0) / math.sqrt(2.0))
    expected = math.log10(1.0 - (1.0 - p) ** 16)
    assert read_model.die_below_floor_log10(50.0, 3.0, 0.0, cells=16) == pytest.approx(expected, abs=1e-9)
    assert read_model.die_below_floor_log10(50.0, 3.0, 0.0, cells=1) == pytest.approx(math.log10(p), abs=1e-9)


def test_die_share_of_the_die_term_alone():
    # with no cell spread a die fails when its own term is 10 mV low, Phi(-2.5) at 4 mV
    print("checking the share of dies with a vanishing cell spread")
    expected = math.log10(0.5 * math.erfc(2.5 / math.sqrt(2.0)))
    assert read_model.die_below_floor_log10(50.0, 1e-6, 4.0, cells=256) == pytest.approx(expected, abs=0.01)


def test_die_share_against_sampled_dies():
    print("checking the share of dies against 200000 sampled dies of 16 cells")
    rng = np.random.default_rng(7)
    dies = 50.0 + rng.normal(0.0, 4.0, (200000, 1)) + rng.normal(0.0, 3.0, (200000, 16))
    sampled = math.log10(np.mean(dies.min(axis=1) < 40.0))
    assert read_model.die_below_floor_log10(50.0, 3.0, 4.0, cells=16) == pytest.approx(sampled, abs=0.01)


def test_die_share_far_below_one():
    print("checking a share far below the smallest double")
    share = read_model.die_below_floor_log10(90.0, 1.0, 1.0, cells=256)
    assert math.isfinite(share) and share < -300


def test_failure_rate_of_a_marginal_read():
    # dV one sigma above the offset fails in 15.9 % of reads
    print("checking a marginal read")
    assert 10 ** read_model.read_fail_log10(5.0, 3.0, 2.0, 0.0) == pytest.approx(0.158655, rel=1e-4)


def test_share_beyond_range():
    print("checking the share beyond the trim range")
    share = 10 ** read_model.beyond_range_log10(30.0, 10.0)
    assert share == pytest.approx(math.erfc(3.0 / math.sqrt(2.0)), rel=1e-9)


def test_read_time():
    # 700 + 120 + 160 + 200 + 150 ps
    print("checking CLK to DOUT against 1.33 ns")
    assert read_model.predict(NOMINAL)["read_model_ns"] == pytest.approx(1.33, abs=1e-12)
    slower = dict(NOMINAL, replica_ps=240.0)
    assert read_model.predict(slower)["read_model_ns"] == pytest.approx(1.45, abs=1e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_split_in_both_orders(order):
    print(f"picking the slower firing, order {order}")
    firings = [{"resolution_ps": 210.0, "output_ps": 90.0}, {"resolution_ps": 180.0, "output_ps": 140.0}]
    if order:
        firings.reverse()
    assert read_model.slowest_split(firings) == (180.0, 140.0)


@pytest.mark.parametrize("firing", [{}, {"resolution_ps": 200.0}, {"resolution_ps": 200.0, "output_ps": None},
                                    {"resolution_ps": "2OO", "output_ps": 90.0},
                                    {"resolution_ps": 200.0, "output_ps": float("nan")},
                                    {"resolution_ps": -5.0, "output_ps": 90.0}])
def test_slowest_split_fails_on_a_missing_or_garbled_time(firing):
    print(f"splitting {firing!r}")
    with pytest.raises(read_model.ModelError):
        read_model.slowest_split([{"resolution_ps": 200.0, "output_ps": 90.0}, firing])
    with pytest.raises(read_model.ModelError):
        read_model.slowest_split([])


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


@pytest.mark.parametrize("value", ["6 ps", float("nan"), -1.0])
def test_garbled_die_spread_raises(value):
    print(f"setting die_window_sigma_ps to {value!r}")
    with pytest.raises(read_model.ModelError):
        read_model.predict(dict(NOMINAL, die_window_sigma_ps=value))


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


def test_parser_accepts_a_singular_matrix_only_before_the_stepping_completed():
    print("parsing a singular matrix of the operating point's direct attempt")
    singular = "Warning: singular matrix:  check node xlead5.xdecoder.xn13.net2\n"
    completed = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert model_bench.parse_figures(singular + completed + "cell_ua = 13.0\n", ["cell_ua"]) == {"cell_ua": 13.0}
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_figures(completed + singular + "cell_ua = 13.0\n", ["cell_ua"])
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_figures(singular + "cell_ua = 13.0\n", ["cell_ua"])
