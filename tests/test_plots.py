"""Datasheet plot tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
SCRIPT = ROOT / "doc" / "plots.py"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

VDD = 1.2
SIZE_LIMIT = 60 * 1024
HEADER = ["time", "v(clk)", "v(xslice.wl5)", "v(xslice.wl6)", "v(xslice.rwl)", "v(xslice.sae)",
          "v(xslice.pch_b)", "v(xslice.bl0)", "v(xslice.blb0)", "v(xslice.bl1)",
          "v(xslice.blb1)", "v(dout0)", "v(dout1)"]


def ramp(time_ns, start, stop, low, high):
    return np.interp(time_ns, [start, stop], [low, high])


def read_waves(falling="v(xslice.blb1)"):
    """A read of word 6 with SAE through mid-rail at 21.05 ns and the falling line at -100 mV/ns
    from 20.5 ns, so 55 mV lies between the lines at SAE."""
    time_ns = np.arange(0, 24.0001, 0.01)
    clock_phase = np.mod(time_ns, 4.0)
    waves = {name: np.full_like(time_ns, VDD) for name in HEADER[1:]}
    waves["v(clk)"] = np.where(clock_phase < 2.0, VDD, 0.0)
    waves["v(xslice.wl6)"] = ramp(time_ns, 20.8, 20.9, 0, VDD) - ramp(time_ns, 21.3, 21.4, 0, VDD)
    waves["v(xslice.sae)"] = ramp(time_ns, 21.0, 21.1, 0, VDD) - ramp(time_ns, 22.0, 22.1, 0, VDD)
    waves["v(dout1)"] = ramp(time_ns, 21.4, 21.5, 0, VDD)
    waves[falling] = VDD - 0.1 * np.clip(time_ns - 20.5, 0, None)
    return time_ns, waves


def write_waves(folder, time_ns, waves, rows=None):
    path = folder / "spec" / "slice_read" / "tt" / plots.WAVES_FILE
    path.parent.mkdir(parents=True)
    data = np.column_stack([time_ns * 1e-9] + [waves[name] for name in HEADER[1:]])
    lines = [" ".join(HEADER)] + [" ".join(f"{value:.6e}" for value in row) for row in data]
    if rows is not None:
        lines = rows(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


# differential at SAE

def test_differential_known_answer():
    time_ns, waves = read_waves()
    keys = {value: key for key, value in plots.WAVE_NAMES.items()}
    picked = {keys[name]: waves[name] for name in plots.WAVE_NAMES.values()}
    sae_ns, differential_mv = plots.differential_at_sae(time_ns, picked)
    assert sae_ns == pytest.approx(21.05, abs=1e-3)
    assert differential_mv == pytest.approx(55.0, abs=0.2)


def test_differential_sign_follows_the_falling_line():
    time_ns, waves = read_waves(falling="v(xslice.bl1)")
    keys = {value: key for key, value in plots.WAVE_NAMES.items()}
    picked = {keys[name]: waves[name] for name in plots.WAVE_NAMES.values()}
    _, differential_mv = plots.differential_at_sae(time_ns, picked)
    assert differential_mv == pytest.approx(-55.0, abs=0.2)


def test_read_plot(tmp_path):
    write_waves(tmp_path, *read_waves())
    result = run_script("--slice", tmp_path, "--out", tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "BL1 - BLB1 = 55.0 mV" in result.stdout
    image = tmp_path / "read_waveform.png"
    assert 0 < image.stat().st_size < SIZE_LIMIT


def test_read_missing_waves(tmp_path):
    (tmp_path / "spec" / "slice_read" / "tt").mkdir(parents=True)
    result = run_script("--slice", tmp_path, "--out", tmp_path)
    assert result.returncode == 1
    assert "missing file" in result.stderr and plots.WAVES_FILE in result.stderr


def test_read_garbled_waves(tmp_path):
    def spoil(lines):
        lines[500] = lines[500].replace(lines[500].split()[3], "abc", 1)
        return lines

    write_waves(tmp_path, *read_waves(), rows=spoil)
    result = run_script("--slice", tmp_path, "--out", tmp_path)
    assert result.returncode == 1
    assert "garbled" in result.stderr and plots.WAVES_FILE in result.stderr


def test_read_short_waves(tmp_path):
    write_waves(tmp_path, *read_waves(), rows=lambda lines: lines[:1500])
    result = run_script("--slice", tmp_path, "--out", tmp_path)
    assert result.returncode == 1
    assert "read window" in result.stderr


def test_read_without_sae(tmp_path):
    time_ns, waves = read_waves()
    waves["v(xslice.sae)"] = np.zeros_like(time_ns)
    write_waves(tmp_path, time_ns, waves)
    result = run_script("--slice", tmp_path, "--out", tmp_path)
    assert result.returncode == 1
    assert "SAE does not rise" in result.stderr


# offset before and after trim

def test_offset_plot(tmp_path):
    result = run_script("--offset", CASES / "offset", "--out", tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "tt sample 1: untrimmed -12.250 mV, trimmed 1.375 mV" in result.stdout
    assert "tt sample 2: untrimmed 18.625 mV, trimmed 2.625 mV" in result.stdout
    assert 0 < (tmp_path / "offset_trim.png").stat().st_size < SIZE_LIMIT


def test_offset_garbled(tmp_path):
    result = run_script("--offset", CASES / "offset_garbled", "--out", tmp_path)
    assert result.returncode == 1
    assert "garbled line 'trimmed_mv = nan'" in result.stderr
    assert "tt_sample_1" in result.stderr


def test_offset_missing_log(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "offset", run)
    os.remove(run / "spec" / "sa_offset" / "tt_sample_2" / "command.log")
    result = run_script("--offset", run, "--out", tmp_path)
    assert result.returncode == 1
    assert "missing file" in result.stderr and "tt_sample_2" in result.stderr


def test_offset_two_corners(tmp_path):
    result = run_script("--offset", CASES / "offset_two_corners", "--out", tmp_path)
    assert result.returncode == 1
    assert "several corners" in result.stderr


# model against transistors

def test_model_plot(tmp_path):
    result = run_script("--model", CASES / "model", "--out", tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    corners = [line.split(":")[1].strip() for line in result.stdout.splitlines()
               if "mV, transistors" in line]
    assert corners == plots.CORNER_ORDER
    assert "sf_cold: model 55.0 mV, transistors 58.5 mV" in result.stdout
    assert 0 < (tmp_path / "model_dv.png").stat().st_size < SIZE_LIMIT


def test_model_missing_figure(tmp_path):
    result = run_script("--model", CASES / "model_no_sim", "--out", tmp_path)
    assert result.returncode == 1
    assert "no line 'dv_sim_mv = ...'" in result.stderr


def test_model_missing_corner(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "model", run)
    shutil.rmtree(run / "spec" / "model" / "ss_hot")
    result = run_script("--model", run, "--out", tmp_path)
    assert result.returncode == 1
    assert "no run at ss_hot" in result.stderr


def test_model_missing_run(tmp_path):
    result = run_script("--model", tmp_path / "nothing", "--out", tmp_path)
    assert result.returncode == 1
    assert "missing run folder" in result.stderr


def test_no_run_given(tmp_path):
    result = run_script("--out", tmp_path)
    assert result.returncode != 0
