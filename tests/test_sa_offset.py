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
    equalizer_lead,
    largest_step,
    lead_error,
    majority,
    measure_offsets,
    parse_output,
    predicted_bracket,
    slowest,
    step_pairs,
    storage_nodes,
    trim_search,
)


def comparator(untrimmed_mv, step_mv, half=0.5):
    """Fake amplifier: DOUT at equal bitlines for a code, fingers move the offset by step_mv a unit.

    BL-side fingers (T4=0) favour BL and pull the offset down, BLB-side fingers push it up.
    With CAL high, a finger of half units sits on the side opposite the sign.
    """
    def decide(code, cal):
        sign = 1 if code & 16 else -1
        offset = untrimmed_mv + sign * ((code & 15) - half * cal) * step_mv
        return 1 if offset < 0 else 0
    return decide


def residual(untrimmed_mv, step_mv, code):
    sign = 1 if code & 16 else -1
    return untrimmed_mv + sign * (code & 15) * step_mv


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
    code = trim_search(lambda c, cal: tried.append((c, cal)) or decide(c, cal))
    assert tried == [(0, 1), (8, 1), (4, 1), (6, 1), (7, 1)]
    assert code == 6


def test_search_negative_offset_trims_on_blb_side():
    assert trim_search(comparator(-17.0, 3.0)) == 16 + 6


def test_search_step_twice_as_large_lands_elsewhere():
    assert trim_search(comparator(17.0, 6.0)) == 3


def test_search_saturates_at_full_magnitude():
    assert trim_search(comparator(-80.0, 3.0)) == 16 + 15


def test_search_rounds_where_truncation_would_not():
    # 18.6 mV is 6.2 steps: the half unit keeps 6, a whole unit would keep 7
    assert trim_search(comparator(18.6, 3.0)) == 6
    assert trim_search(comparator(18.6, 3.0, half=1.0)) == 7
    # 20.1 mV is 6.7 steps: the half unit keeps 7, none would keep 6
    assert trim_search(comparator(20.1, 3.0)) == 7
    assert trim_search(comparator(20.1, 3.0, half=0.0)) == 6


@pytest.mark.parametrize("untrimmed", [-44.0, -30.5, -7.2, -1.6, -0.4, 0.4, 1.4, 2.9, 13.3, 44.0])
def test_search_residual_is_within_half_a_step(untrimmed):
    code = trim_search(comparator(untrimmed, 3.0))
    assert abs(residual(untrimmed, 3.0, code)) <= 1.5, code


def test_search_with_half_unit_on_the_wrong_side_misses():
    misses = [u for u in (-20.1, -13.3, 2.9, 13.3, 20.1)
              if abs(residual(u, 3.0, trim_search(comparator(u, 3.0, half=-0.5)))) > 1.5]
    assert misses


def test_search_holds_cal_until_done():
    search = TrimSearch()
    for decision in (0, 0, 0, 0, 0):
        assert search.cal == 1
        search.update(decision)
    assert search.done and search.cal == 0


def test_search_refuses_extra_or_bad_decisions():
    search = TrimSearch()
    with pytest.raises(BenchError):
        search.update(2)
    for decision in (0, 0, 0, 0, 0):
        search.update(decision)
    assert search.done and search.code == 15
    with pytest.raises(BenchError):
        search.update(0)


# local steps
@pytest.mark.parametrize("final, expected", [
    (0, [(0, 1), (7, 8)]),
    (16 + 5, [(4, 5), (5, 6), (7, 8)]),
    (15, [(7, 8), (14, 15)]),
    (8, [(7, 8), (8, 9)]),
])
def test_step_pairs(final, expected):
    assert step_pairs(final) == expected


def test_step_pairs_refuses_bad_code():
    with pytest.raises(BenchError):
        step_pairs(32)


@pytest.mark.parametrize("offsets", [
    {4: 10.0, 5: 7.0, 6: 2.5, 7: -1.0, 8: -4.0},
    {4: -10.0, 5: -7.0, 6: -2.5, 7: 1.0, 8: 4.0},
])
def test_largest_step_picks_largest_either_sign(offsets):
    assert largest_step(offsets, [(4, 5), (5, 6), (7, 8)]) == pytest.approx(4.5)


def test_largest_step_refuses_missing_offset():
    with pytest.raises(BenchError):
        largest_step({7: 1.0}, [(7, 8)])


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


# predicted brackets on the wide bracket's grid
@pytest.mark.parametrize("final", [0, 4, 15, 16, 21, 31])
@pytest.mark.parametrize("name", [0, 3, 7, 8, 15, "opposite"])
def test_predicted_bracket_on_wide_grid(final, name):
    search = predicted_bracket(final, name)
    for end in (search.start_low, search.start_high):
        assert (end + sa_offset.BRACKET_MV) / sa_offset.RESOLUTION_MV == pytest.approx(
            round((end + sa_offset.BRACKET_MV) / sa_offset.RESOLUTION_MV))
    assert (search.start_high - search.start_low) / 2 ** search.steps == pytest.approx(sa_offset.RESOLUTION_MV)
    assert search.steps < sa_offset.BISECTION_STEPS


@pytest.mark.parametrize("final, name, sign", [(4, 0, 1), (20, 0, -1), (4, 15, -1), (20, 15, 1),
                                               (4, "opposite", 1), (20, "opposite", -1)])
def test_predicted_bracket_follows_sign(final, name, sign):
    search = predicted_bracket(final, name)
    assert sign * (search.start_low + search.start_high) > 0


def test_predicted_bracket_refuses_unknown_code():
    with pytest.raises(BenchError):
        predicted_bracket(4, 16)
    with pytest.raises(BenchError):
        predicted_bracket(40, 0)


def fake_fire(offsets_by_code):
    """Firings against fixed offsets a code: DOUT=1 above the offset."""
    calls = []

    def fire(firings):
        calls.append(len(firings))
        return [{"dout": 1 if dv > offsets_by_code[code] else 0} for code, dv in firings]
    return fire, calls


def wide_result(offset):
    return bisect_offset(lambda dv: 1 if dv > offset else 0, -sa_offset.BRACKET_MV, sa_offset.BRACKET_MV,
                         sa_offset.BISECTION_STEPS)


@pytest.mark.parametrize("step", [4.0, 5.0, 7.5])
def test_measure_offsets_match_wide_bisection(step):
    final = 3
    truth = {0: 16.3 + 0.4 * step - 5.0, 3: 1.7, 2: 1.7 + step, 4: 1.7 - step, 7: 1.7 - 4 * step,
             8: 1.7 - 5.2 * step, 15: 1.7 - 12 * step}
    codes = {m: m for m in truth}
    codes["opposite"] = 31
    by_code = {m: truth[m] for m in truth}
    by_code[31] = truth[0] + 15 * step
    fire, calls = fake_fire(by_code)
    offsets, last, widened = measure_offsets(fire, codes, final)
    for name in codes:
        assert offsets[name] == wide_result(by_code[codes[name]])
    assert len(calls) < sa_offset.BISECTION_STEPS
    assert not widened


def test_measure_offsets_widen_a_missed_bracket():
    codes = {0: 0, 4: 4, 15: 15}
    by_code = {0: 60.3, 4: 2.1, 15: -120.6}
    fire, calls = fake_fire(by_code)
    offsets, last, widened = measure_offsets(fire, codes, 4)
    assert widened == {0, 15}
    for name, code in codes.items():
        assert offsets[name] == wide_result(by_code[code])


def test_measure_offsets_refuse_missing_results():
    def fire(firings):
        return [{"dout": 1}] * (len(firings) - 1)
    with pytest.raises(BenchError):
        measure_offsets(fire, {0: 0, 4: 4}, 4)


def test_measure_offsets_outside_wide_bracket_fails():
    fire, calls = fake_fire({0: 300.0, 4: 1.0})
    with pytest.raises(BenchError):
        measure_offsets(fire, {0: 0, 4: 4}, 4)


# slowest resolution
@pytest.mark.parametrize("values", [[120.0, 150.0], [150.0, 120.0]])
def test_slowest_picks_larger(values):
    assert slowest(values) == 150.0


def test_slowest_refuses_missing():
    with pytest.raises(BenchError):
        slowest([120.0, None])


# equalizer lead of a calibration firing
def test_equalizer_lead_per_corner(monkeypatch):
    monkeypatch.setattr(sa_offset, "EQ_LEAD_PS", {"tt": 180.0, "fs_hot": 240.0})
    assert equalizer_lead("fs_hot") == 240.0
    assert equalizer_lead("tt") == 180.0


@pytest.mark.parametrize("corner", ["ss_cold", "", None])
def test_equalizer_lead_refuses_unknown_corner(corner):
    with pytest.raises(BenchError):
        equalizer_lead(corner)


@pytest.mark.parametrize("lead", [None, 0.0, -50.0, float("nan")])
def test_equalizer_lead_refuses_unset_lead(monkeypatch, lead):
    monkeypatch.setattr(sa_offset, "EQ_LEAD_PS", {"fs_hot": lead})
    with pytest.raises(BenchError):
        equalizer_lead("fs_hot")


def test_every_corner_has_a_lead():
    for corner in ("tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot"):
        assert 50.0 < equalizer_lead(corner) < 500.0


@pytest.mark.parametrize("leads", [[230.0, 262.0, 236.0], [262.0, 236.0, 230.0]])
def test_lead_error_picks_farthest(leads):
    assert lead_error(leads, 240.0) == pytest.approx(22.0)


@pytest.mark.parametrize("leads", [[230.0, None], [], [float("nan")]])
def test_lead_error_refuses_missing(leads):
    with pytest.raises(BenchError):
        lead_error(leads, 240.0)


# storage nodes of the column
PORTS = "BL BLB " + " ".join(f"WL{row}" for row in range(16)) + " PCH_B EQ_B WDEN D DB SAE SB RB T0 T1 T2 T3 T4 CAL VDD VSS"


def extracted_column(skip=None, swap_sides=False):
    """Flat column as an extractor writes it, access devices with numbered nets."""
    lines = ["* column, extracted", f".subckt column {PORTS}"]
    for row in range(16):
        if row == skip:
            continue
        near, far = f"net_{row}_a", f"net_{row}_b"
        if swap_sides:
            lines.append(f"X{2 * row} {near} WL{row} BL VSS sg13_lv_nmos ad=0.1p w=0.15u l=1.2u")
        else:
            lines.append(f"X{2 * row} BL WL{row} {near} VSS sg13_lv_nmos ad=0.1p w=0.15u l=1.2u")
        lines.append(f"X{2 * row + 1} BLB WL{row}")
        lines.append(f"+ {far} VSS sg13_lv_nmos ad=0.1p w=0.15u l=1.2u")
        lines.append(f"X{100 + row} {far} {near} VDD VDD sg13_lv_pmos w=0.15u l=1.5u")
    lines += ["X200 BL PCH_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u", "C1 BL VSS 2f", ".ends", ""]
    return "\n".join(lines)


def schematic_column():
    lines = [f".subckt column {PORTS}"]
    lines += [f"Xcell{row} BL BLB WL{row} Q{row} QB{row} VDD VSS bitcell" for row in range(16)]
    return "\n".join(lines + [".ends column", ""])


@pytest.mark.parametrize("swap_sides", [False, True])
def test_storage_nodes_from_extracted_column(swap_sides):
    nodes = storage_nodes(extracted_column(swap_sides=swap_sides))
    assert nodes[0] == ("net_0_a", "net_0_b")
    assert nodes[15] == ("net_15_a", "net_15_b")
    assert len(nodes) == 16


def test_storage_nodes_from_schematic_column():
    nodes = storage_nodes(schematic_column())
    assert nodes[3] == ("Q3", "QB3") and len(nodes) == 16


@pytest.mark.parametrize("text", [
    extracted_column(skip=7),
    extracted_column().replace("X15 BLB", "X15 BLX"),
    extracted_column().replace(".subckt column", ".subckt sense_amp"),
    "",
])
def test_storage_nodes_refuses_incomplete_column(text):
    with pytest.raises(BenchError):
        storage_nodes(text)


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
def run_bench(tmp_path, ngspice_body, extra_env=None, arguments=()):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n" + ngspice_body)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    work = tmp_path / "work"
    work.mkdir()
    env = dict(os.environ)
    (work / "cells.spice").write_text(extracted_column())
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
        [sys.executable, str(ROOT / "benches" / "sa_offset.py"), *arguments],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120,
    )


def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(extracted_column())
    return path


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


def test_script_with_equal_cells_fails_at_a_corner_without_lead(tmp_path):
    run = run_bench(tmp_path, "exit 0\n", {"SIGNOFF_CORNER": "typical"}, ["--equal-cells"])
    assert run.returncode != 0
    assert "no equalizer lead" in run.stderr


def test_deck_has_every_cell_and_measure(tmp_path):
    column = sa_offset.Column(tmp_path, "header.spice", netlist(tmp_path), 1.2)
    text, names = column.deck([(5, 0.0), (21 + sa_offset.CAL_BIT, 60.0)], timed=[1])
    assert text.count(" column\n") == 1
    for cell in ("bitcell", "precharge", "sense_amp", "cparasitic c=11.4f"):
        assert cell not in text
    for cell in ("out_latch", "sg13g2_buf_8"):
        assert f" {cell}\n" in text
    assert f"XCOL bl blb {'0 ' * 16}pch_b eq_b 0 0 vdd sae sb rb t0 t1 t2 t3 t4 cal vdd 0 column" in text
    assert "resolve1" in names and "resolve0" not in names
    assert {"dout0", "dout1", "blmin1", "blbpre0"} <= set(names)
    assert not any(name.startswith("eqlead") for name in names)
    cells = (tmp_path / "column_cells.spice").read_text()
    assert ".subckt out_latch" in cells and ".subckt bitcell" not in cells


def test_column_refuses_missing_netlist(tmp_path):
    with pytest.raises(BenchError):
        sa_offset.Column(tmp_path, "header.spice", tmp_path / "absent.spice", 1.2)


def source_levels(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"{name} "))
    values = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(t.rstrip("n")), float(v)) for t, v in zip(values[::2], values[1::2])]


def test_deck_raises_cal_only_with_cal_bit(tmp_path):
    column = sa_offset.Column(tmp_path, "header.spice", netlist(tmp_path), 1.2)
    text, _ = column.deck([(16 + 3, 0.0), (16 + 3 + sa_offset.CAL_BIT, 0.0)])
    cal = source_levels(text, "VT5")
    sign = source_levels(text, "VT4")
    assert " cal control5 " in text
    assert [v for t, v in cal if t < sa_offset.PERIOD] == [0.0]
    assert cal[-1] == (pytest.approx(sa_offset.PERIOD + sa_offset.TRIM_AT + sa_offset.EDGE), 1.2)
    assert sign[-1][1] == 1.2 and sign[-1][0] < sa_offset.PERIOD


def test_deck_refuses_stimulus_out_of_range(tmp_path):
    column = sa_offset.Column(tmp_path, "header.spice", netlist(tmp_path), 1.2)
    with pytest.raises(BenchError):
        column.deck([(2 * sa_offset.CAL_BIT, 0.0)])


def test_floating_firing_releases_late_without_level_switches(tmp_path):
    column = sa_offset.Column(tmp_path, "header.spice", netlist(tmp_path), 1.2, eq_lead_ps=240.0)
    text, names = column.deck([(sa_offset.CAL_BIT, None)])
    release = source_levels(text, "VREL")
    assert release[1] == (pytest.approx(sa_offset.SAE_AT - 0.24), 0.0)
    assert release[2][1] == 1.2 and release[3] == (pytest.approx(sa_offset.RESTORE_AT), 1.2)
    assert source_levels(text, "VSW") == [(0.0, 0.0)]
    assert "XEQ eq_b release " in text and "XPCH pch_b release " in text
    assert "eqlead0" in names
    assert "trig v(eq_b)" in text and "targ v(sae)" in text


@pytest.mark.parametrize("measured, lag", [(223.0, 75.0), (130.0, -18.0)])
def test_align_lead_moves_release_by_the_lag(tmp_path, monkeypatch, measured, lag):
    column = sa_offset.Column(tmp_path, "header.spice", netlist(tmp_path), 1.2, eq_lead_ps=148.0)
    fired = []
    monkeypatch.setattr(column, "fire", lambda firings, settle: fired.append(firings) or [{"eq_lead_ps": measured}])
    assert column.align_lead() == measured
    assert column.sae_lag_ps == pytest.approx(lag)
    assert fired == [[(sa_offset.CAL_BIT, None)]]
    text, _ = column.deck([(sa_offset.CAL_BIT, None)])
    assert source_levels(text, "VREL")[1][0] == pytest.approx(sa_offset.SAE_AT - 1e-3 * (148.0 - lag))


def test_align_lead_refuses_missing_lead(tmp_path, monkeypatch):
    column = sa_offset.Column(tmp_path, "header.spice", netlist(tmp_path), 1.2, eq_lead_ps=148.0)
    monkeypatch.setattr(column, "fire", lambda firings, settle: [{"eq_lead_ps": None}])
    with pytest.raises(BenchError):
        column.align_lead()


def test_floating_firing_needs_a_lead(tmp_path):
    column = sa_offset.Column(tmp_path, "header.spice", netlist(tmp_path), 1.2)
    with pytest.raises(BenchError):
        column.deck([(sa_offset.CAL_BIT, None)])


def test_level_firing_releases_early(tmp_path):
    column = sa_offset.Column(tmp_path, "header.spice", netlist(tmp_path), 1.2, eq_lead_ps=240.0)
    text, _ = column.deck([(0, 10.0)])
    assert source_levels(text, "VREL")[1] == (pytest.approx(sa_offset.RELEASE_AT), 0.0)


@pytest.mark.parametrize("equal, zeros", [(False, 8), (True, 16)])
def test_deck_cell_data(tmp_path, equal, zeros):
    column = sa_offset.Column(tmp_path, "header.spice", netlist(tmp_path), 1.2)
    column.equal_cells = equal
    text, _ = column.deck([(0, 0.0)])
    held_low = [cell for cell in range(16) if f"v(xcol.net_{cell}_a)=0" in text]
    assert len(held_low) == zeros
    assert held_low[:2] == ([0, 1] if equal else [0, 2])
    if not equal:
        assert "v(xcol.net_1_b)=0" in text
