"""Read SNM measurement tests"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import snm  # noqa: E402

VDD = 1.2
SWEEP = np.linspace(0, VDD, 1201)


def step(inputs, threshold, high=VDD, low=0.0, gain=1000.0):
    """Inverter with a steep linear edge at threshold."""
    return np.clip(high - gain * (inputs - threshold), low, high)


def halves(threshold_q, threshold_qb, high=VDD, low=0.0):
    """Both halves as (Q, QB), with the QB-driving inverter switching at threshold_q."""
    curve_q = (SWEEP, step(SWEEP, threshold_q, high, low))
    curve_qb = (step(SWEEP, threshold_qb, high, low), SWEEP)
    return curve_q, curve_qb


def write_run(folder, curve_q, curve_qb):
    """Write both halves as ngspice wrdata does, with the sweep beside each vector."""
    for name, (q, qb) in (("butterfly_q.txt", curve_q), ("butterfly_qb.txt", curve_qb)):
        np.savetxt(os.path.join(folder, name), np.column_stack([SWEEP, q, SWEEP, qb]))


def run_script(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "snm.py"), str(folder)],
                          capture_output=True, text=True)


# known squares
def test_symmetric_steps_give_half_the_supply():
    print("ideal inverters switching at VDD/2")
    lobe_q0, lobe_q1 = snm.lobes(*halves(0.6, 0.6))
    assert lobe_q0 == pytest.approx(0.6, abs=3e-3)
    assert lobe_q1 == pytest.approx(0.6, abs=3e-3)


def test_smaller_lobe_on_the_q0_side():
    print("Q=0 lobe 0.4 V, Q=1 lobe 0.6 V")
    lobe_q0, lobe_q1 = snm.lobes(*halves(0.4, 0.6))
    assert lobe_q0 == pytest.approx(0.4, abs=3e-3)
    assert lobe_q1 == pytest.approx(0.6, abs=3e-3)


def test_smaller_lobe_on_the_q1_side():
    print("Q=0 lobe 0.6 V, Q=1 lobe 0.4 V")
    lobe_q0, lobe_q1 = snm.lobes(*halves(0.8, 0.6))
    assert lobe_q0 == pytest.approx(0.6, abs=3e-3)
    assert lobe_q1 == pytest.approx(0.4, abs=3e-3)


def test_curves_short_of_the_rails():
    # Read disturb lifts the low level to 0.2 V and the high level stays 50 mV under the
    # supply, so both ends of the butterfly lie off the corners.
    print("levels 0.2 V and 1.15 V, switching at 0.5 V")
    lobe_q0, lobe_q1 = snm.lobes(*halves(0.5, 0.5, high=1.15, low=0.2))
    assert lobe_q0 == pytest.approx(0.3, abs=3e-3)
    assert lobe_q1 == pytest.approx(0.3, abs=3e-3)


def test_single_crossing_has_no_margin():
    print("shallow inverters, one crossing")
    shallow = np.clip(0.9 - 0.5 * SWEEP, 0, VDD)
    assert snm.lobes((SWEEP, shallow), (shallow, SWEEP)) == (0.0, 0.0)


# script on files
def test_script_prints_the_smaller_lobe(tmp_path):
    print("script on an unequal butterfly")
    write_run(tmp_path, *halves(0.8, 0.6))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["snm_mv"]) == pytest.approx(400, abs=3)
    assert float(figures["lobe_q1_mv"]) == pytest.approx(400, abs=3)


def test_missing_file_fails(tmp_path):
    print("script without butterfly files")
    write_run(tmp_path, *halves(0.6, 0.6))
    os.remove(tmp_path / "butterfly_qb.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_garbled_file_fails(tmp_path):
    print("script on a garbled butterfly file")
    write_run(tmp_path, *halves(0.6, 0.6))
    (tmp_path / "butterfly_q.txt").write_text("Error: no such vector v(q)\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_not_finite_values_fail(tmp_path):
    print("script on a butterfly with nan")
    curve_q, curve_qb = halves(0.6, 0.6)
    curve_q[1][500] = np.nan
    write_run(tmp_path, curve_q, curve_qb)
    result = run_script(tmp_path)
    assert result.returncode != 0


def test_truncated_file_fails(tmp_path):
    print("script on a butterfly with three rows")
    write_run(tmp_path, *halves(0.6, 0.6))
    lines = (tmp_path / "butterfly_q.txt").read_text().splitlines()
    (tmp_path / "butterfly_q.txt").write_text("\n".join(lines[:3]) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
