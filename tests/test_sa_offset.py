"""Tests of the sense-amplifier offset bench"""

import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sa_offset  # noqa: E402
from sa_offset import (  # noqa: E402
    BenchError,
    Bisection,
    TrimSearch,
    bisect_offset,
    majority,
    parse_output,
    slowest,
    trim_search,
)


def comparator(untrimmed_mv, step_mv):
    """Fake amplifier: DOUT at equal bitlines for a code, fingers move the offset by step_mv a unit.

    BL-side fingers (T4=0) favour BL and pull the offset down, BLB-side fingers push it up.
    """
    def decide(code):
        sign = 1 if code & 16 else -1
        offset = untrimmed_mv + sign * (code & 15) * step_mv
        return 1 if offset < 0 else 0
    return decide


# majority of three
@pytest.mark.parametrize("decisions, expected", [
    ([1, 1, 1], 1), ([0, 0, 0], 0),
    ([1, 1, 0], 1), ([0, 1, 1], 1), ([1, 0, 1], 1),
    ([0, 0, 1], 0), ([1, 0, 0], 0), ([0, 1, 0], 0),
])
def test_majority(decisions, expected):
    assert majority(decisions) == expected


@pytest.mark.parametrize("decisions", [[1, 0], [], [1, 2, 0], [1, None, 1]])
def test_majority_refuses_bad_input(decisions):
    with pytest.raises(BenchError):
        majority(decisions)


# trim search against an amplifier with a known offset and step
def test_search_positive_offset_trims_on_bl_side():
    tried = []
    decide = comparator(17.0, 3.0)
    code = trim_search(lambda c: tried.append(c) or decide(c))
    assert tried == [0, 8, 4, 6, 5]
    assert code == 5


def test_search_negative_offset_trims_on_blb_side():
    code = trim_search(comparator(-17.0, 3.0))
    assert code == 16 + 5


def test_search_step_twice_as_large_lands_elsewhere():
    assert trim_search(comparator(17.0, 6.0)) == 2


def test_search_saturates_at_full_magnitude():
    assert trim_search(comparator(-80.0, 3.0)) == 16 + 15


def test_search_residual_is_below_one_step():
    for untrimmed in (-44.0, -30.5, -7.2, -0.4, 0.4, 2.9, 13.3, 44.0):
        code = trim_search(comparator(untrimmed, 3.0))
        sign = 1 if code & 16 else -1
        residual = untrimmed + sign * (code & 15) * 3.0
        assert abs(residual) < 3.0, (untrimmed, code)


def test_search_refuses_extra_or_bad_decisions():
    search = TrimSearch()
    with pytest.raises(BenchError):
        search.update(2)
    for decision in (0, 0, 0, 0, 0):
        search.update(decision)
    assert search.done and search.code == 15
    with pytest.raises(BenchError):
        search.update(0)


# bisection against a comparator with a known offset
@pytest.mark.parametrize("offset", [17.3, -23.9, 0.06, -63.7])
def test_bisection_finds_offset(offset):
    found = bisect_offset(lambda dv: 1 if dv > offset else 0, -64.0, 64.0, 9)
    assert abs(found - offset) <= 0.125


def test_bisection_resolution_is_quarter_millivolt():
    search = Bisection(-64.0, 64.0, 9)
    while not search.done:
        search.update(1 if search.probe > 5.0 else 0)
    assert search.high - search.low == pytest.approx(0.25)


def test_bisection_with_swapped_comparator_fails():
    with pytest.raises(BenchError):
        bisect_offset(lambda dv: 1 if dv < 10.0 else 0, -64.0, 64.0, 9)


@pytest.mark.parametrize("offset", [70.0, -70.0])
def test_bisection_outside_bracket_fails(offset):
    with pytest.raises(BenchError):
        bisect_offset(lambda dv: 1 if dv > offset else 0, -64.0, 64.0, 9)


def test_bisection_result_before_done_fails():
    with pytest.raises(BenchError):
        Bisection(-64.0, 64.0, 9).result()


# slowest resolution
@pytest.mark.parametrize("values", [[120.0, 150.0], [150.0, 120.0]])
def test_slowest_picks_larger(values):
    assert slowest(values) == 150.0


def test_slowest_refuses_missing():
    with pytest.raises(BenchError):
        slowest([120.0, None])


# ngspice output
GOOD_OUTPUT = """
Circuit: sa_offset firing sequence
No. of Data Rows : 1698
dout0               =  1.199990e+00
blmin0              =  8.492822e-01 at=  2.200000e-09
resolve1            =  1.460304e-10 targ=  2.074896e-09 trig=  1.928865e-09
"""


def test_parse_reads_measures():
    values = parse_output(GOOD_OUTPUT, ["dout0", "blmin0", "resolve1"])
    assert values == {"dout0": 1.19999, "blmin0": 0.8492822, "resolve1": 1.460304e-10}


def test_parse_missing_measure_fails():
    with pytest.raises(BenchError):
        parse_output(GOOD_OUTPUT, ["dout0", "dout1"])


@pytest.mark.parametrize("text", [
    GOOD_OUTPUT + " meas tran dout1 find v(dout) at=7.8n failed!\n",
    GOOD_OUTPUT + "Error: no such vector xsa.q\n",
    GOOD_OUTPUT + "doAnalyses: TRAN:  Timestep too small\n",
    GOOD_OUTPUT.replace("1.199990e+00", "nan"),
    GOOD_OUTPUT.replace("1.199990e+00", "1.19q9"),
    "",
])
def test_parse_failure_or_garble_fails(text):
    with pytest.raises(BenchError):
        parse_output(text, ["dout0", "blmin0", "resolve1"])


# whole script
def run_bench(tmp_path, ngspice_body, extra_env=None):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n" + ngspice_body)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    work = tmp_path / "work"
    work.mkdir()
    env = dict(os.environ)
    env.update({
        "PATH": f"{tools}{os.pathsep}{env.get('PATH', '')}",
        "SIGNOFF_DIR": str(work),
        "SIGNOFF_HEADER": str(work / "header.spice"),
        "SIGNOFF_NETLIST": str(work / "cells.spice"),
        "SIGNOFF_VDD": "1.2",
        "SIGNOFF_CORNER": "tt",
        "PDK_ROOT": env.get("PDK_ROOT", "/opt/pdk"),
    })
    env.update(extra_env or {})
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "sa_offset.py")],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120,
    )


def test_script_fails_when_simulator_reports_error(tmp_path):
    run = run_bench(tmp_path, "echo 'Error: unknown subckt: sense_amp'\nexit 0\n")
    assert run.returncode != 0
    assert "simulator reported" in run.stderr


def test_script_fails_when_simulator_prints_nothing(tmp_path):
    run = run_bench(tmp_path, "exit 0\n")
    assert run.returncode != 0
    assert "missing" in run.stderr


def test_script_fails_when_simulator_exits_nonzero(tmp_path):
    run = run_bench(tmp_path, "exit 3\n")
    assert run.returncode != 0


def test_script_fails_outside_signoff(tmp_path):
    run = run_bench(tmp_path, "exit 0\n", {"SIGNOFF_HEADER": ""})
    assert run.returncode != 0
    assert "SIGNOFF_HEADER" in run.stderr


def test_deck_has_every_cell_and_measure(tmp_path):
    column = sa_offset.Column(tmp_path, "header.spice", "cells.spice", 1.2)
    text, names = column.deck([(5, 0.0), (21, 60.0)], timed=[1])
    assert text.count(" bitcell\n") == 16
    for cell in ("precharge", "sense_amp", "out_latch", "sg13g2_buf_8"):
        assert f" {cell}\n" in text
    assert "resolve1" in names and "resolve0" not in names
    assert {"dout0", "dout1", "blmin1", "blbpre0"} <= set(names)
    cells = (tmp_path / "column_cells.spice").read_text()
    assert ".subckt bitcell" in cells and ".subckt out_latch" in cells
