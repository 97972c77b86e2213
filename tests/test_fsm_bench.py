"""Tests of the calibration logic bench"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "flow"))

import flow_figures  # noqa: E402
import fsm_bench  # noqa: E402
from fsm_bench import (  # noqa: E402
    COLUMNS,
    GROUPS,
    NOISE_EDGES,
    UNIT_UV,
    BenchError,
    amplifier_decision,
    compare,
    make_stimulus,
    parse_log,
    reference,
)
from sa_offset import trim_search  # noqa: E402

TRIALS = [(0, 1000, 500), (1, 2000, 800)]
QUIET = [0] * (NOISE_EDGES + 1)


def good_log(codes=None, ready=19):
    codes = codes or [0] * COLUMNS
    text = " ".join(str(code) for code in codes)
    lines = [f"run {group} ready {ready} gate 0 cal 0 codes {text}" for group in range(GROUPS)]
    lines += [f"reset {trial} group {group} held 0 ready {ready} gate 0 cal 0 codes {text}"
              for trial, (group, _, _) in enumerate(TRIALS)]
    return lines + ["unknown 0", "done"]


# the bench's reference is the offset bench's own search
@pytest.mark.parametrize("offset_uv", [17000, -17000, 0, 2000, -2400, 90000, -90000])
def test_reference_follows_offset_bench_search(offset_uv):
    code, ready_edge, split = reference(offset_uv, QUIET)
    assert code == trim_search(lambda trial, cal: amplifier_decision(offset_uv, trial, cal, 0))
    assert ready_edge == 19
    assert split == 0


def test_reference_trims_toward_zero():
    code, _, _ = reference(17000, QUIET)
    assert code < 16 and abs(17000 - (code & 15) * UNIT_UV) <= UNIT_UV


def test_stimulus_is_fixed_by_its_seed():
    assert make_stimulus() == make_stimulus()
    offsets, noise, trials = make_stimulus()
    assert len(offsets) >= 200 and len(noise) == len(offsets) and trials


# parsing the testbench output
def test_good_log_parses():
    runs, resets, unknown = parse_log("\n".join(good_log()), TRIALS)
    assert len(runs) == GROUPS and len(resets) == len(TRIALS) and unknown == 0


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],
    lambda lines: lines[1:],
    lambda lines: lines[:3] + [lines[3][:-2]] + lines[4:],
    lambda lines: lines[:2] + ["run 2 ready x gate 0 cal 0 codes"] + lines[3:],
    lambda lines: lines + ["ERROR: something"],
    lambda lines: [lines[0]] + lines,
    lambda lines: lines[:-2] + ["unknown", "done"],
    lambda lines: lines[:-2] + ["done"],
    lambda lines: [line for line in lines if not line.startswith("reset 1 ")],
])
def test_broken_log_is_an_error(edit):
    with pytest.raises(BenchError):
        parse_log("\n".join(edit(good_log())), TRIALS)


def test_compare_counts_each_wrong_code_and_gated_edge():
    expected = [(5, 19, 0)] * (GROUPS * COLUMNS)
    record = dict(codes=[5] * COLUMNS, ready=19, cal=0, gate=0)
    assert compare(record, 0, expected, "test") == 0
    record = dict(codes=[5] * (COLUMNS - 2) + [4, 6], ready=20, cal=1, gate=3)
    assert compare(record, 0, expected, "test") == 2 + 1 + 1 + 3


def test_missing_simulator_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError):
        fsm_bench.simulate(tmp_path, tmp_path / "stimulus.txt")


def test_old_icarus_is_an_error(tmp_path, monkeypatch):
    for tool in ("iverilog", "vvp"):
        fake = tmp_path / tool
        fake.write_text("#!/bin/sh\necho 'Icarus Verilog version 12.0 (stable) ()'\n")
        fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    with pytest.raises(BenchError, match="Icarus 13"):
        fsm_bench.simulate(tmp_path, tmp_path / "stimulus.txt")


# the whole bench on the logic as committed
def test_bench_passes_on_the_logic(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "fsm_bench.py")], capture_output=True,
                            text=True, env=environment, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "failures = 0" in result.stdout.splitlines()
    assert "unknown_outputs = 0" in result.stdout.splitlines()


# figures of the flow run
CASES = ROOT / "tests" / "cases"


def run_figures(report, route):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "flow_figures.py"), str(CASES / report),
                           str(CASES / route)], capture_output=True, text=True, timeout=30)


def test_flow_figures_take_the_worse_corner():
    result = run_figures("flow_report.log", "flow_route.json")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "route_violations = 0" in lines
    assert "setup_slack_ns = 1.8792" in lines
    assert "hold_slack_ns = 0.1162" in lines


@pytest.mark.parametrize("report, route", [
    ("flow_report_no_fast_hold.log", "flow_route.json"),
    ("flow_report_garbled.log", "flow_route.json"),
    ("flow_report_ps.log", "flow_route.json"),
    ("flow_report_unclocked.log", "flow_route.json"),
    ("flow_report_no_check.log", "flow_route.json"),
    ("flow_report.log", "flow_route_no_count.json"),
    ("flow_report.log", "missing.json"),
])
def test_flow_figures_fail_on_a_bad_report(report, route):
    result = run_figures(report, route)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_flow_figures_add_up_route_and_antenna_violations():
    result = run_figures("flow_report.log", "flow_route_violations.json")
    assert result.returncode == 0, result.stderr
    assert "route_violations = 3" in result.stdout.splitlines()


def test_flow_figures_reject_an_empty_report():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.corner_slacks("")
