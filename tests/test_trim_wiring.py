"""Trim wiring bench: stimulus against the levels it expects."""

import itertools
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import gen_trim_wiring as wiring  # noqa: E402


def sign_level(deck, column, at_ns):
    """Logic level of a column's sign source at a time, from the deck's PWL."""
    line = next(line for line in deck.splitlines() if line.startswith(f"Vsign{column} "))
    text = re.search(r"pwl\((.*)\)", line).group(1).split()
    points = [(float(time.rstrip("n")), value == "{vdd}") for time, value in zip(text[::2], text[1::2])]
    level = points[0][1]
    for time, value in points:
        if time > at_ns:
            break
        level = value
    return int(level)


def test_every_group_has_its_own_sign_sequence():
    print("checking the sign sequences")
    sequences = [tuple(wiring.signature(column)) for column in range(wiring.COLUMNS)]
    assert len(set(sequences)) == wiring.COLUMNS
    for first, second in itertools.combinations(range(wiring.COLUMNS), 2):
        assert sequences[first] != sequences[second]
    assert all(0 in sequence and 1 in sequence for sequence in sequences)


def test_expected_inverter_levels_follow_the_stimulus():
    print("checking the expected levels against the sign sources")
    deck = wiring.deck()
    for column in range(wiring.COLUMNS):
        misses = next(line for line in deck.splitlines() if line.startswith(f"let column{column}_misses"))
        for phase in range(wiring.PHASES):
            sign = sign_level(deck, column, wiring.sample_ns(phase))
            target = "0" if sign else "supply"
            assert f"abs(column{column}_phase{phase} - {target})" in misses


def test_samples_sit_inside_their_phases():
    print("checking the sample times")
    edges = [wiring.FIRST_EDGE_NS + phase * wiring.PHASE_NS for phase in range(wiring.PHASES - 1)]
    samples = [wiring.sample_ns(phase) for phase in range(wiring.PHASES)]
    assert samples[0] > wiring.RAMP_NS
    for edge, before, after in zip(edges, samples, samples[1:]):
        assert before < edge < edge + wiring.EDGE_NS < after
    assert samples[-1] < wiring.STOP_NS


def test_count_covers_every_column():
    print("checking the printed count")
    deck = wiring.deck()
    count = next(line for line in deck.splitlines() if line.startswith("let trim_wiring_errors"))
    assert sorted(int(found) for found in re.findall(r"column(\d+)_misses gt 0", count)) == list(range(16))
    assert 'echo "trim_wiring_errors = $&trim_wiring_errors"' in deck


def test_committed_deck_matches_its_generator():
    print("checking the committed deck")
    committed = pathlib.Path(wiring.__file__).with_name("trim_wiring.sp").read_text()
    assert committed == wiring.deck()
