#!/usr/bin/env python3
# Datasheet plots

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNER_ORDER = ["tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot"]
WAVES_FILE = "slice_read_waves.txt"

# The read of word 6 on the fifth rising edge (20 ns) flips both outputs. Column 1 stores a 1
# there, so BLB1 falls and DOUT1 rises.
WAVE_NAMES = {
    "clk": "v(clk)",
    "wl": "v(xslice.wl6)",
    "sae": "v(xslice.sae)",
    "bl": "v(xslice.bl1)",
    "blb": "v(xslice.blb1)",
    "dout": "v(dout1)",
}
READ_WINDOW_NS = (19.8, 22.8)
OFFSET_LIMIT_MV = 8.0
MODEL_LIMIT_MV = 15.0
FIGURE_INCHES = (6.0, 4.0)
FIGURE_DPI = 100


class PlotError(Exception):
    pass


def progress(message):
    print(f"plots: {message}", flush=True)


def read_figures(path, names):
    """Each name's value from the "name = number" lines of one log."""
    if not path.is_file():
        raise PlotError(f"missing file {path}")
    found = {name: [] for name in names}
    pattern = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
    for line in path.read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if not match or match.group(1) not in found:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise PlotError(f"{path}: garbled line '{line.strip()}'") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}: garbled line '{line.strip()}'")
        found[match.group(1)].append(value)
    for name, values in found.items():
        if not values:
            raise PlotError(f"{path}: no line '{name} = ...'")
        if len(values) > 1:
            raise PlotError(f"{path}: {len(values)} lines '{name} = ...', expected one")
    return {name: values[0] for name, values in found.items()}


def run_log(folder):
    """The log of one deck or command run."""
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    raise PlotError(f"missing file {folder / 'run.log'} (or command.log)")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": None})
    plt.close(figure)
    progress(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


# read waveform

def read_waves(path):
    """Time in ns and the named voltages inside the read window, from one wrdata table."""
    if not path.is_file():
        raise PlotError(f"missing file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise PlotError(f"{path}: empty")
    header = lines[0].split()
    columns = {}
    for key, name in WAVE_NAMES.items():
        if name not in header:
            raise PlotError(f"{path}: no column {name} in the header")
        columns[key] = header.index(name)
    try:
        rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise PlotError(f"{path}: garbled data ({error})") from None
    if not rows or any(len(row) != len(header) for row in rows):
        raise PlotError(f"{path}: garbled data (rows of other than {len(header)} columns)")
    data = np.array(rows)
    if len(data) < 100:
        raise PlotError(f"{path}: garbled data (only {len(data)} rows)")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: garbled data (not finite)")

    time_ns = data[:, 0] * 1e9
    if np.any(np.diff(time_ns) <= 0):
        raise PlotError(f"{path}: garbled data (time does not rise)")
    start, stop = READ_WINDOW_NS
    if time_ns[0] > start or time_ns[-1] < stop:
        raise PlotError(f"{path}: spans {time_ns[0]:.2f} to {time_ns[-1]:.2f} ns, "
                        f"not the read window {start} to {stop} ns")
    window = (time_ns >= start) & (time_ns <= stop)
    return time_ns[window], {key: data[window, index] for key, index in columns.items()}


def rising_crossing(time_ns, wave, level):
    """Time of the first rise of wave through level, interpolated."""
    above = wave >= level
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if not len(rises):
        return None
    index = rises[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time_ns[index] + fraction * (time_ns[index + 1] - time_ns[index])


def differential_at_sae(time_ns, waves):
    """SAE's rise through half the supply and BL minus BLB there in mV."""
    half = waves["clk"].max() / 2
    sae_ns = rising_crossing(time_ns, waves["sae"], half)
    if sae_ns is None:
        raise PlotError("SAE does not rise through half the supply in the read window")
    differential = np.interp(sae_ns, time_ns, waves["bl"]) - np.interp(sae_ns, time_ns, waves["blb"])
    return sae_ns, differential * 1e3


def plot_read(run, out):
    path = run / "spec" / "slice_read" / "tt" / WAVES_FILE
    progress(f"read waveform from {path}")
    time_ns, waves = read_waves(path)
    try:
        sae_ns, differential_mv = differential_at_sae(time_ns, waves)
    except PlotError as error:
        raise PlotError(f"{path}: {error}") from None
    progress(f"SAE at {sae_ns:.3f} ns, BL1 - BLB1 = {differential_mv:.1f} mV")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_INCHES,
                                         gridspec_kw={"height_ratios": [3, 2]})
    for key, label in (("clk", "CLK"), ("wl", "WL6"), ("sae", "SAE"), ("dout", "DOUT1")):
        top.plot(time_ns, waves[key], label=label, linewidth=1.2)
    top.set_ylabel("V")
    top.legend(loc="center right", fontsize=8)
    top.grid(alpha=0.3)

    # zoom the bitlines on the top of the supply, where the differential builds
    supply = waves["clk"].max()
    bottom.plot(time_ns, waves["bl"], label="BL1", linewidth=1.2)
    bottom.plot(time_ns, waves["blb"], label="BLB1", linewidth=1.2)
    for axes in (top, bottom):
        axes.axvline(sae_ns, color="grey", linestyle=":", linewidth=1)
    bottom.annotate(f"{differential_mv:.1f} mV at SAE", (sae_ns, supply - 0.12),
                    xytext=(5, 0), textcoords="offset points", fontsize=8)
    bottom.set_ylim(supply - 0.45, supply + 0.08)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="lower right", fontsize=8)
    bottom.grid(alpha=0.3)
    top.set_title("Read of word 6, slice_read at tt (extracted column, schematic periphery)",
                  fontsize=9)
    save(figure, out / "read_waveform.png")


# offset before and after trim

def sample_number(folder):
    match = re.search(r"_sample_(\d+)$", folder.name)
    return int(match.group(1)) if match else None


def plot_offset(run, out):
    bench = run / "spec" / "sa_offset"
    progress(f"offset samples from {bench}")
    if not bench.is_dir():
        raise PlotError(f"missing folder {bench}")
    folders = sorted((folder for folder in bench.iterdir() if sample_number(folder) is not None),
                     key=sample_number)
    if not folders:
        raise PlotError(f"{bench}: no sample folders (CORNER_sample_N)")
    corners = {folder.name.rsplit("_sample_", 1)[0] for folder in folders}
    if len(corners) != 1:
        raise PlotError(f"{bench}: samples of several corners {sorted(corners)}, expected one")
    corner = corners.pop()
    samples = [sample_number(folder) for folder in folders]
    figures = [read_figures(folder / "command.log", ("untrimmed_mv", "trimmed_mv"))
               for folder in folders]
    for sample, values in zip(samples, figures):
        progress(f"{corner} sample {sample}: untrimmed {values['untrimmed_mv']:.3f} mV, "
                 f"trimmed {values['trimmed_mv']:.3f} mV")

    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    axes.plot(samples, [abs(f["untrimmed_mv"]) for f in figures], "o", label="untrimmed")
    axes.plot(samples, [abs(f["trimmed_mv"]) for f in figures], "s", label="after the trim search")
    axes.axhline(OFFSET_LIMIT_MV, color="red", linestyle="--", linewidth=1, label="limit after trim")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("offset magnitude (mV)")
    axes.set_xticks(samples)
    axes.set_xlim(min(samples) - 0.5, max(samples) + 0.5)
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Sense-amplifier offset, sa_offset at {corner} (extracted column)", fontsize=9)
    save(figure, out / "offset_trim.png")


# model against transistors

def plot_model(run, out):
    bench = run / "spec" / "model"
    progress(f"model against transistors from {bench}")
    if not bench.is_dir():
        raise PlotError(f"missing folder {bench} (no run of the model bench)")
    folders = [folder for folder in bench.iterdir() if folder.is_dir()]
    if not folders:
        raise PlotError(f"{bench}: no corner folders")
    order = {name: index for index, name in enumerate(CORNER_ORDER)}
    folders.sort(key=lambda folder: (order.get(folder.name, len(order)), folder.name))
    corners = [folder.name for folder in folders]
    figures = [read_figures(run_log(folder), ("dv_model_mv", "dv_sim_mv")) for folder in folders]
    for corner, values in zip(corners, figures):
        progress(f"{corner}: model {values['dv_model_mv']:.1f} mV, "
                 f"transistors {values['dv_sim_mv']:.1f} mV")

    positions = np.arange(len(corners))
    width = 0.38
    model = [f["dv_model_mv"] for f in figures]
    transistors = [f["dv_sim_mv"] for f in figures]
    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    axes.bar(positions - width / 2, model, width, label="model")
    axes.bar(positions + width / 2, transistors, width, label="transistors")
    for position, value_model, value_sim in zip(positions, model, transistors):
        axes.annotate(f"{value_model - value_sim:+.1f}", (position, max(value_model, value_sim)),
                      xytext=(0, 3), textcoords="offset points", ha="center", fontsize=8)
    axes.set_xticks(positions, corners)
    axes.set_ylabel("differential at SAE (mV)")
    axes.grid(axis="y", alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    axes.set_title(f"Differential at SAE, model against transistors (limit ±{MODEL_LIMIT_MV:.0f} mV)",
                   fontsize=9)
    save(figure, out / "model_dv.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff run folders")
    parser.add_argument("--slice", type=Path, help="run folder of slice_read at tt")
    parser.add_argument("--offset", type=Path, help="run folder of sa_offset with mismatch samples")
    parser.add_argument("--model", type=Path, help="run folder of the model bench")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    options = parser.parse_args(argv)
    jobs = [(plot_read, options.slice), (plot_offset, options.offset), (plot_model, options.model)]
    jobs = [(job, run) for job, run in jobs if run is not None]
    if not jobs:
        parser.error("give at least one of --slice, --offset and --model")
    try:
        if not options.out.is_dir():
            raise PlotError(f"missing output folder {options.out}")
        for job, run in jobs:
            if not run.is_dir():
                raise PlotError(f"missing run folder {run}")
        for job, run in jobs:
            job(run, options.out)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
