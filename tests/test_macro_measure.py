"""Whole-macro measurement on synthetic waveforms with known answers."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import macro_measure as measure  # noqa: E402
import macro_schedule as schedules  # noqa: E402
from macro_schedule import COLUMNS, ROWS, Operation, Schedule  # noqa: E402

VDD = 1.2
STEP = 5e-12
PERIOD = schedules.PERIOD_NS * 1e-9


def ramp(time, at, low, high, width=20e-12):
    """A linear edge from low to high starting at time at."""
    return low + (high - low) * np.clip((time - at) / width, 0.0, 1.0)


def small_schedule():
    operations = (
        Operation("write", 2, 0x00FF),
        Operation("read", 2),
        Operation("idle"),
        Operation("write", 3, 0xFF00),
        Operation("read", 3),
    )
    return Schedule("small", 6, operations, {}, Operation("idle"), (0, 4))


def mixed_schedule():
    operations = (
        Operation("write", 2, 0x00FF),
        Operation("read", 3),
        Operation("read", 2),
        Operation("read", 3),
    )
    return Schedule("mixed", 6, operations, {3: 0xFF00}, Operation("idle"), (0, 3))


def synthetic(schedule, read_delay=1.5e-9, late_bit=None, late_delay=None, wrong_bit=None,
              glitch_row=None, current=-1e-3, sae_delay=1.0e-9, differential=0.06, idle_pulse=False,
              after_write_delay=None, after_write_sae_delay=None):
    stop = (schedule.first_operation_edge + len(schedule.operations) + 2) * PERIOD + 4e-9
    time = np.arange(0.0, stop, STEP)
    edges = [schedules.FIRST_EDGE_NS * 1e-9 + k * PERIOD for k in range(int(stop / PERIOD) + 1)]
    clock = np.zeros_like(time)
    for edge in edges:
        clock = np.maximum(clock, ramp(time, edge, 0, VDD) - ramp(time, edge + PERIOD / 2, 0, VDD))
    table = {"time": time, "clk": clock}
    table["rst_n"] = ramp(time, 6e-9, 0, VDD)
    table["ready"] = ramp(time, edges[5] + 0.3e-9, 0, VDD)
    table["supply_current"] = np.full_like(time, current)

    douts = np.zeros((COLUMNS, len(time)))
    sense = np.zeros_like(time)
    bitlines = np.full((COLUMNS, len(time)), VDD)
    bitlines_bar = np.full((COLUMNS, len(time)), VDD)
    wordlines = np.zeros((ROWS, len(time)))
    current_word = 0
    for index, address, expected in schedule.expected_reads():
        start = edges[schedule.first_operation_edge + index]
        follows_write = index > 0 and schedule.operations[index - 1].kind == "write"
        word_delay = after_write_delay if follows_write and after_write_delay else read_delay
        fire = start + (after_write_sae_delay if follows_write and after_write_sae_delay else sae_delay)
        for column in range(COLUMNS):
            bit = (expected >> column) & 1
            if column == wrong_bit:
                bit ^= 1
            old = (current_word >> column) & 1
            delay = late_delay if column == late_bit else word_delay
            douts[column] = np.where(time < start + delay, douts[column],
                                     ramp(time, start + delay, old * VDD, bit * VDD))
            if bit:
                bitlines_bar[column] -= np.where((time > start) & (time < fire + 0.5e-9), differential, 0)
            else:
                bitlines[column] -= np.where((time > start) & (time < fire + 0.5e-9), differential, 0)
        sense += ramp(time, fire, 0, VDD) - ramp(time, fire + 0.3e-9, 0, VDD)
        current_word = 0
        for column in range(COLUMNS):
            current_word |= int(douts[column][-1] > VDD / 2) << column
    for index, operation in enumerate(schedule.operations):
        start = edges[schedule.first_operation_edge + index]
        if operation.kind != "idle":
            wordlines[operation.address] += ramp(time, start + 0.5e-9, 0, VDD) - ramp(time, start + 1.5e-9, 0, VDD)
        if glitch_row is not None and index == 1:
            wordlines[glitch_row] += ramp(time, start + 0.4e-9, 0, 0.2) - ramp(time, start + 0.45e-9, 0, 0.2)
    for column in range(COLUMNS):
        table[f"dout{column}"] = douts[column]
        table[f"bl{column}"] = bitlines[column]
        table[f"blb{column}"] = bitlines_bar[column]
    for row in range(ROWS):
        table[f"wl{row}"] = wordlines[row]
    table["sae"] = sense
    table["pch_b"] = np.maximum(sense, np.where(wordlines.max(axis=0) > 0, VDD, 0.0))
    if idle_pulse:
        at = edges[schedule.first_operation_edge + idle_index(schedule)]
        table["pch_b"] = np.maximum(table["pch_b"], ramp(time, at + 0.5e-9, 0, 0.3) - ramp(time, at + 1e-9, 0, 0.3))
    return table


def idle_index(schedule):
    return next(index for index, operation in enumerate(schedule.operations) if operation.kind == "idle")


def test_clean_run_gives_known_figures():
    print("clean run")
    figures, problems = measure.measure(synthetic(small_schedule()), small_schedule(), VDD)
    assert problems == []
    assert figures["errors"] == 0
    assert figures["read_ns"] == pytest.approx(1.5, abs=0.005)
    assert figures["power_mw"] == pytest.approx(1.2, rel=1e-6)
    assert figures["dv_sae_min_mv"] == pytest.approx(60, abs=1)
    assert figures["dv_sae_max_mv"] == pytest.approx(60, abs=1)
    assert figures["wl_glitch_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["idle_pch_b_max_mv"] == pytest.approx(0, abs=1e-6)


def test_reads_after_a_write_get_their_own_figures_in_either_order():
    print("reads right after a write")
    for after_write, other, sae_after_write in ((1.9e-9, 1.5e-9, 1.03e-9), (1.2e-9, 1.5e-9, 0.97e-9)):
        table = synthetic(mixed_schedule(), read_delay=other, after_write_delay=after_write,
                          after_write_sae_delay=sae_after_write)
        figures, problems = measure.measure(table, mixed_schedule(), VDD)
        assert problems == []
        assert figures["errors"] == 0
        assert figures["read_after_write_ns"] == pytest.approx(after_write * 1e9, abs=0.005)
        assert figures["read_ns"] == pytest.approx(max(after_write, other) * 1e9, abs=0.005)
        assert figures["sae_after_write_ns"] == pytest.approx(sae_after_write * 1e9, abs=0.002)
        assert figures["sae_after_read_ns"] == pytest.approx(1.0, abs=0.002)


def test_read_after_write_that_keeps_dout_is_a_problem():
    print("read after a write with DOUT unchanged")
    operations = (Operation("read", 2), Operation("write", 2, 0x00FF), Operation("read", 2))
    schedule = Schedule("kept", 6, operations, {2: 0x00FF}, Operation("idle"), (0, 2))
    figures, problems = measure.measure(synthetic(schedule, after_write_delay=2.2e-9), schedule, VDD)
    assert "read_after_write_ns" not in figures
    assert figures["read_ns"] == pytest.approx(1.5, abs=0.005)
    assert any("after a write" in problem for problem in problems)


def test_precharge_released_in_idle_cycle_is_reported():
    print("idle precharge")
    figures, _ = measure.measure(synthetic(small_schedule(), idle_pulse=True), small_schedule(), VDD)
    assert figures["idle_pch_b_max_mv"] == pytest.approx(300, abs=1)


def test_calibration_cycles_count_edges_from_reset_to_ready():
    print("calibration cycles")
    figures, _ = measure.measure(synthetic(small_schedule()), small_schedule(), VDD)
    # reset at 6 ns; edges at 8, 12, 16, 20, 24 ns; READY after the edge at 24 ns
    assert figures["cal_cycles"] == 5


def test_slowest_bit_sets_read_time_in_either_column_order():
    print("worst read time")
    for late in (0, COLUMNS - 1):
        table = synthetic(small_schedule(), late_bit=late, late_delay=2.2e-9)
        figures, _ = measure.measure(table, small_schedule(), VDD)
        assert figures["read_ns"] == pytest.approx(2.2, abs=0.005)


def test_wrong_bit_counts_as_error():
    print("error count")
    figures, _ = measure.measure(synthetic(small_schedule(), wrong_bit=4), small_schedule(), VDD)
    assert figures["errors"] == 2


def test_differential_sign_follows_data():
    print("signed differential")
    table = synthetic(small_schedule())
    for column in range(COLUMNS):
        table[f"bl{column}"], table[f"blb{column}"] = table[f"blb{column}"], table[f"bl{column}"]
    figures, _ = measure.measure(table, small_schedule(), VDD)
    assert figures["dv_sae_min_mv"] == pytest.approx(-60, abs=1)


def test_power_scales_with_current():
    print("power")
    figures, _ = measure.measure(synthetic(small_schedule(), current=-2e-3), small_schedule(), VDD)
    assert figures["power_mw"] == pytest.approx(2.4, rel=1e-6)


def test_unselected_word_line_pulse_is_reported():
    print("word-line pulse")
    figures, _ = measure.measure(synthetic(small_schedule(), glitch_row=7), small_schedule(), VDD)
    assert figures["wl_glitch_mv"] == pytest.approx(200, abs=1)


def test_missing_sense_enable_is_a_problem_and_drops_the_figure():
    print("missing SAE")
    table = synthetic(small_schedule())
    table["sae"] = np.zeros_like(table["sae"])
    figures, problems = measure.measure(table, small_schedule(), VDD)
    assert "dv_sae_min_mv" not in figures
    assert any("SAE" in problem for problem in problems)


def test_average_on_uneven_grid():
    print("average")
    time = np.array([0.0, 1.0, 1.5, 4.0])
    values = np.array([0.0, 1.0, 1.0, 1.0])
    assert measure.average(time, values, 0.0, 4.0) == pytest.approx(3.5 / 4.0)


def test_crossings_interpolate_both_directions():
    print("crossings")
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, values, 0.25)[0] == pytest.approx(0.25)
    assert measure.crossings(time, values, 0.25, rising=False)[0] == pytest.approx(2.75)


def test_worst_picks_in_both_orders():
    print("worst")
    assert measure.worst([1.0, 3.0], max) == 3.0
    assert measure.worst([3.0, 1.0], max) == 3.0
    assert measure.worst([1.0, 3.0], min) == 1.0
    assert measure.worst([3.0, 1.0], min) == 1.0
    with pytest.raises(measure.MeasureError):
        measure.worst([], max)


def test_missing_table_fails(tmp_path):
    print("missing table")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "macro.txt")


def test_garbled_table_fails(tmp_path):
    print("garbled table")
    path = tmp_path / "macro.txt"
    path.write_text("time clk\n0 0\n1e-9 zz\n2e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)
    path.write_text("time clk\n0 0\n1e-9\n2e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_missing_vector_fails(tmp_path):
    print("missing vector")
    path = tmp_path / "macro.txt"
    path.write_text("time clk\n0 0\n1e-9 0\n2e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.measure(measure.read_table(path), small_schedule(), VDD)


def test_main_fails_without_table(tmp_path, monkeypatch):
    print("main without table")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert measure.main(["macro_measure.py", "typical"]) == 1


def mapped_codes():
    """Codes that follow the injections: sign by side, magnitude by coupling rank."""
    ranks = {coupling: rank for rank, coupling in enumerate(schedules.INJECTED_FF)}
    return [(1 if side == "BLB" else 0, 2 * ranks[coupling])
            for _, (side, coupling) in sorted(schedules.INJECTIONS.items())]


def test_trim_codes_that_follow_the_offsets_agree():
    print("trim mapping, clean")
    assert measure.trim_mismatches(mapped_codes(), schedules.INJECTIONS) == []


def test_trim_sign_flip_is_found():
    print("trim mapping, sign")
    codes = mapped_codes()
    codes[6] = (1, codes[6][1])
    assert measure.trim_mismatches(codes, schedules.INJECTIONS) == [6]


def test_exchanged_trim_groups_are_found_in_either_order():
    print("trim mapping, exchange")
    for first, second in ((4, 11), (11, 4), (0, 5)):
        codes = mapped_codes()
        codes[first], codes[second] = codes[second], codes[first]
        assert set(measure.trim_mismatches(codes, schedules.INJECTIONS)) >= {first, second}


def test_trim_codes_read_from_the_waveforms():
    print("trim codes from waveforms")
    time = np.array([0.0, 1e-9])
    table = {"time": time}
    for bit in range(5 * COLUMNS):
        table[f"trim{bit}"] = np.zeros(2)
    # column 2 at sign 1 magnitude 5, column 7 at sign 0 magnitude 8
    for bit in (10, 12, 14):
        table[f"trim{bit}"] = np.array([0.0, VDD])
    table["trim38"] = np.array([0.0, VDD])
    codes = measure.trim_codes(table, 1e-9, VDD)
    assert codes[2] == (1, 5)
    assert codes[7] == (0, 8)
    assert codes[0] == (0, 0)


def test_trim_mapping_needs_every_column():
    print("trim mapping, missing column")
    partial = dict(list(schedules.INJECTIONS.items())[:-1])
    with pytest.raises(measure.MeasureError):
        measure.trim_mismatches(mapped_codes(), partial)


def checkerboard_reads():
    """(operation before, DOUT word before, word read) for every checkerboard read."""
    schedule = schedules.checkerboard()
    result = []
    held = None
    for index, _, expected in schedule.expected_reads():
        result.append((schedule.operations[index - 1].kind, held, expected))
        held = expected
    return result


def test_checkerboard_covers_both_patterns_on_every_word():
    print("checkerboard coverage")
    schedule = schedules.checkerboard()
    pattern = {row: 0x5555 if row % 2 == 0 else 0xAAAA for row in range(ROWS)}
    written = {row: set() for row in range(ROWS)}
    read = {row: set() for row in range(ROWS)}
    for operation in schedule.operations:
        if operation.kind == "write":
            written[operation.address].add(operation.data)
    for _, address, expected in schedule.expected_reads():
        read[address].add(expected)
    for row in range(ROWS):
        assert written[row] == {pattern[row], pattern[row] ^ 0xFFFF}
        assert read[row] == {pattern[row], pattern[row] ^ 0xFFFF}


def test_checkerboard_keeps_its_idle_cycles_and_length():
    print("checkerboard idle cycles and length")
    operations = schedules.checkerboard().operations
    assert sum(operation.kind == "idle" for operation in operations) == schedules.IDLE_CYCLES
    assert abs(len(operations) - 68) <= 2


def test_checkerboard_reads_right_after_a_write_flip_every_bit_both_ways():
    print("checkerboard reads right after a write")
    flips = [(held, word) for previous, held, word in checkerboard_reads()
             if previous == "write" and held is not None and held ^ word == 0xFFFF]
    assert len(flips) >= 2
    for column in range(COLUMNS):
        directions = {(word >> column) & 1 for _, word in flips}
        assert directions == {0, 1}


def test_checkerboard_read_after_write_sets_read_time():
    print("checkerboard read time from a read after a write")
    schedule = schedules.checkerboard()
    table = synthetic(schedule, after_write_delay=2.0e-9)
    figures, problems = measure.measure(table, schedule, VDD)
    assert problems == []
    assert figures["errors"] == 0
    assert figures["read_after_write_ns"] == pytest.approx(2.0, abs=0.005)
    assert figures["read_ns"] == pytest.approx(2.0, abs=0.005)


def test_schedule_without_operations_gives_calibration_and_no_power():
    print("schedule with no operation")
    schedule = Schedule("bare", 6, (), {}, Operation("idle"), None)
    figures, problems = measure.measure(synthetic(schedule), schedule, VDD)
    assert problems == []
    assert figures["cal_cycles"] > 0
    assert figures["errors"] == 0
    assert "power_mw" not in figures and "read_ns" not in figures


def test_mapping_stops_after_ready_with_its_injections():
    print("mapping schedule")
    schedule = schedules.mapping()
    assert schedule.operations == () and schedule.power_window is None
    assert schedule.first_operation_edge == schedules.ready_edge() + 1
    assert schedule.stop_ns == schedule.edge_time(schedules.ready_edge() + 2)
    assert len(schedule.injections) == COLUMNS
