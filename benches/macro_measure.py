#!/usr/bin/env python3
"""Figures of the whole-macro benches from their waveform table."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import macro_schedule as schedules  # noqa: E402

WAVES = "macro.txt"
SAMPLE_LEAD_S = 50e-12


class MeasureError(Exception):
    pass


def read_table(path):
    """Read a wrdata table with one time column and named vectors."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform table at {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    if "time" not in table:
        raise MeasureError(f"{path} has no time column")
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return table


def vector(table, name):
    key = name.lower()
    if key not in table:
        raise MeasureError(f"the waveform table has no {name}")
    return table[key]


def crossings(time, values, level, rising=True, start=None, stop=None):
    """Times at which values cross level in one direction, linearly interpolated."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    result = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if start is not None:
        result = result[result > start]
    if stop is not None:
        result = result[result <= stop]
    return result


def value_at(time, values, at):
    return float(np.interp(at, time, values))


def count_edges(edges, after, until):
    """Rising clock edges in (after, until]."""
    edges = np.asarray(edges)
    return int(np.count_nonzero((edges > after) & (edges <= until)))


def average(time, values, start, stop):
    """Time average over [start, stop] on a non-uniform grid."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def word_bits(word, columns=schedules.COLUMNS):
    return [(word >> column) & 1 for column in range(columns)]


def worst(values, pick):
    """The worst of a non-empty list, by max or min."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return pick(values)


def trim_codes(table, time_at, vdd, columns=schedules.COLUMNS):
    """Sign and magnitude of every column's trim group at one time."""
    codes = []
    for column in range(columns):
        bits = [value_at(vector(table, "time"), vector(table, f"trim{5 * column + bit}"), time_at) > 0.5 * vdd
                for bit in range(5)]
        magnitude = sum(int(bit) << index for index, bit in enumerate(bits[:4]))
        codes.append((int(bits[4]), magnitude))
    return codes


def trim_mismatches(codes, injections):
    """Columns whose code disagrees with its injected offset in sign or in order.

    Coupling onto BL favours BLB, which the search cancels with the fingers on the BL side
    (sign 0); coupling onto BLB gives sign 1. Among columns of one side, a larger coupling must
    never end at a smaller magnitude.
    """
    if set(injections) != set(range(len(codes))):
        raise MeasureError("every column needs an injected offset")
    wrong = set()
    for column, (side, _) in injections.items():
        if side not in ("BL", "BLB"):
            raise MeasureError(f"column {column}: unknown bitline {side}")
        if codes[column][0] != (1 if side == "BLB" else 0):
            wrong.add(column)
    for first, (side, coupling) in injections.items():
        for second, (other_side, other_coupling) in injections.items():
            if side != other_side or coupling >= other_coupling:
                continue
            if codes[first][1] > codes[second][1]:
                wrong.update((first, second))
    return sorted(wrong)


def measure(table, schedule, vdd):
    time = vector(table, "time")
    clock = vector(table, "clk")
    half = 0.5 * vdd
    edges = crossings(time, clock, half)
    figures = {}
    problems = []

    # calibration cycles
    release = crossings(time, vector(table, "rst_n"), half)
    ready = crossings(time, vector(table, "ready"), half)
    if len(release) == 0:
        raise MeasureError("reset is never released")
    if len(ready) == 0:
        problems.append("READY never rises")
    else:
        figures["cal_cycles"] = count_edges(edges, release[0], ready[0])

    needed = schedule.first_operation_edge + len(schedule.operations) + 1
    if len(edges) < needed:
        raise MeasureError(f"{len(edges)} clock edges, the schedule needs {needed}")

    douts = [vector(table, f"dout{column}") for column in range(schedules.COLUMNS)]
    sense = vector(table, "sae")
    bitlines = [(vector(table, f"bl{column}"), vector(table, f"blb{column}"))
                for column in range(schedules.COLUMNS)]
    wordlines = [vector(table, f"wl{row}") for row in range(schedules.ROWS)]

    errors = 0
    read_times = []
    after_write_times = []
    reads_after_write = 0
    sense_delays = {"write": [], "read": []}
    differentials = []
    glitch = 0.0
    for index, address, expected in schedule.expected_reads():
        start = edges[schedule.first_operation_edge + index]
        stop = edges[schedule.first_operation_edge + index + 1]
        expected_bits = word_bits(expected if expected is not None else 0)
        if expected is None:
            problems.append(f"read {index} of word {address} has no written value")
        previous = schedule.operations[index - 1].kind if index else None
        if previous == "write":
            reads_after_write += 1

        # data at the end of the cycle
        for column, bit in enumerate(expected_bits):
            sampled = value_at(time, douts[column], stop - SAMPLE_LEAD_S) > half
            if expected is None or sampled != bool(bit):
                errors += 1

        # clock to data for every bit that must change
        for column, bit in enumerate(expected_bits):
            before = value_at(time, douts[column], start) > half
            if before == bool(bit):
                continue
            found = crossings(time, douts[column], half, rising=bool(bit), start=start, stop=stop)
            delay = found[0] - start if len(found) else stop - start
            read_times.append(delay)
            if previous == "write":
                after_write_times.append(delay)

        # bitline differential at sense enable, signed toward the data
        fired = crossings(time, sense, half, start=start, stop=stop)
        if len(fired) == 0:
            problems.append(f"SAE does not fire in read {index}")
            continue
        if previous in sense_delays:
            sense_delays[previous].append(fired[0] - start)
        for column, bit in enumerate(expected_bits):
            bl, blb = bitlines[column]
            difference = value_at(time, bl, fired[0]) - value_at(time, blb, fired[0])
            differentials.append(difference if bit else -difference)

    # word-line pulses on rows that are not selected, and precharge held in idle cycles
    precharge = vector(table, "pch_b")
    idle_release = None
    for index, operation in enumerate(schedule.operations):
        start = edges[schedule.first_operation_edge + index]
        stop = edges[schedule.first_operation_edge + index + 1]
        window = (time >= start) & (time <= stop)
        if operation.kind == "idle":
            highest = float(np.max(precharge[window]))
            idle_release = highest if idle_release is None else max(idle_release, highest)
        for row, wordline in enumerate(wordlines):
            if operation.kind != "idle" and row == operation.address:
                continue
            glitch = max(glitch, float(np.max(wordline[window])))

    figures["errors"] = errors
    if read_times:
        figures["read_ns"] = worst(read_times, max) * 1e9
    if after_write_times:
        figures["read_after_write_ns"] = worst(after_write_times, max) * 1e9
    elif reads_after_write:
        problems.append("no read right after a write changes DOUT")
    for previous, delays in sense_delays.items():
        if delays:
            figures[f"sae_after_{previous}_ns"] = worst(delays, max) * 1e9
    if differentials:
        figures["dv_sae_min_mv"] = worst(differentials, min) * 1e3
        figures["dv_sae_max_mv"] = worst(differentials, max) * 1e3
    figures["wl_glitch_mv"] = glitch * 1e3
    if idle_release is not None:
        figures["idle_pch_b_max_mv"] = idle_release * 1e3

    # trim codes against the injected offsets
    if schedule.injections:
        codes = trim_codes(table, float(time[-1]), vdd)
        for column, (sign, magnitude) in enumerate(codes):
            side, coupling = schedule.injections[column]
            print(f"column {column}: {coupling:g} fF on {side}, code sign {sign} magnitude {magnitude}")
        figures["trim_mismatches"] = len(trim_mismatches(codes, schedule.injections))

    # supply power over the alternating window
    if schedule.power_window is not None:
        first, last = schedule.power_window
        window_start = edges[schedule.first_operation_edge + first]
        window_stop = edges[schedule.first_operation_edge + last + 1]
        current = vector(table, "supply_current")
        figures["power_mw"] = -vdd * average(time, current, window_start, window_stop) * 1e3
    return figures, problems


def main(argv):
    if len(argv) != 2 or argv[1] not in schedules.SCHEDULES:
        print(f"usage: macro_measure.py {{{','.join(schedules.SCHEDULES)}}}", file=sys.stderr)
        return 2
    schedule = schedules.SCHEDULES[argv[1]]()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("macro_measure: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    print(f"measuring {schedule.name} in {folder}")
    try:
        figures, problems = measure(read_table(folder / WAVES), schedule, vdd)
    except MeasureError as error:
        print(f"macro_measure: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"problem: {problem}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
