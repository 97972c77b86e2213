"""Calibration logic bench"""

import os
import random
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from sa_offset import BenchError, TrimSearch, majority  # noqa: E402

SEED = 20240611
COLUMNS = 16
GROUPS = 13
VOTES = 3
RESET_TRIALS = 64

# clock and stimulus timing in ps, amplifier figures in uV
PERIOD_PS = 4000
RELEASE_LEAD_PS = 300
# a trim unit as drawn at tt (4.65 to 4.90 mV in sa_offset) and the half-unit CAL finger
UNIT_UV = 4700
HALF_UNIT_UV = UNIT_UV // 2
# Offsets reach past the 70 mV a side that 15 units trim, so some columns end at full code.
OFFSET_SPAN_UV = 80000
# Noise of about a third of a unit splits votes near the decision point.
NOISE_SIGMA_UV = 1500
# a draw for every edge up to READY at edge 19, with room for a late search
NOISE_EDGES = 40

# edges from the release of RST_N: two synchroniser stages and one settle cycle ahead of the
# first vote, one finishing cycle after the last
SYNC_EDGES = 2
SETTLE_EDGES = 1
FINISH_EDGES = 1
FIRST_VOTE_EDGE = SYNC_EDGES + SETTLE_EDGES + 1

SIMULATION_SECONDS = 90
MIN_ICARUS = 13
CELL_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
SOURCES = ("rtl/gemsift_cal.sv", "tb/gemsift_cal_tb.sv")

RUN_LINE = re.compile(r"run (\d+) ready (\d+) gate (\d+) cal (\d+) codes((?: \d+){%d})" % COLUMNS)
RESET_LINE = re.compile(r"reset (\d+) group (\d+) held (\d+) ready (\d+) gate (\d+) cal (\d+) codes((?: \d+){%d})"
                        % COLUMNS)
UNKNOWN_LINE = re.compile(r"unknown (\d+)")


def edge_ps(edge):
    """Time of a rising edge after the release of RST_N, which falls RELEASE_LEAD_PS after a falling edge."""
    return PERIOD_PS // 2 - RELEASE_LEAD_PS + (edge - 1) * PERIOD_PS


def amplifier_decision(offset_uv, code, cal, noise_uv):
    """DOUT of a column with the trim code and CAL applied: 1 when the amplifier favours BL."""
    sign = 1 if code & 16 else -1
    residual = offset_uv + sign * ((code & 15) * UNIT_UV - HALF_UNIT_UV * cal) + noise_uv
    return 1 if residual < 0 else 0


def reference(offset_uv, noise_uv):
    """Final code and READY edge of one column, from the offset bench's own search.

    noise_uv[edge] is the decision noise on the vote taken at that rising edge.
    """
    search = TrimSearch()
    edge = FIRST_VOTE_EDGE
    split = 0
    while not search.done:
        votes = []
        for _ in range(VOTES):
            votes.append(amplifier_decision(offset_uv, search.code, search.cal, noise_uv[edge]))
            edge += 1
        split += len(set(votes)) > 1
        search.update(majority(votes))
    ready_edge = edge - 1 + FINISH_EDGES
    return search.code, ready_edge, split


def make_stimulus(seed=SEED):
    """Offsets, noise and reset trials, all from one seed."""
    generator = random.Random(seed)
    offsets = [generator.randint(-OFFSET_SPAN_UV, OFFSET_SPAN_UV) for _ in range(GROUPS * COLUMNS)]
    noise = [[0] + [round(generator.gauss(0.0, NOISE_SIGMA_UV)) for _ in range(NOISE_EDGES)]
             for _ in offsets]

    # reset on the edges that matter, then at random times
    ready_edge = FIRST_VOTE_EDGE + 5 * VOTES - 1 + FINISH_EDGES
    marked = [edge_ps(SYNC_EDGES), edge_ps(FIRST_VOTE_EDGE), edge_ps(ready_edge), edge_ps(ready_edge) - 1,
              edge_ps(ready_edge) + 1, edge_ps(ready_edge) + PERIOD_PS // 2, edge_ps(ready_edge - 1)]
    trials = []
    for index in range(RESET_TRIALS):
        if index < len(marked):
            assert_ps = marked[index]
        else:
            assert_ps = generator.randint(1, (ready_edge + 2) * PERIOD_PS)
        hold_ps = generator.randint(100, 3 * PERIOD_PS)
        trials.append((generator.randrange(GROUPS), assert_ps, hold_ps))
    return offsets, noise, trials


def write_stimulus(path, offsets, noise, trials):
    lines = [f"groups {GROUPS} edges {NOISE_EDGES} trials {len(trials)}",
             f"period_ps {PERIOD_PS} release_lead_ps {RELEASE_LEAD_PS} unit {UNIT_UV} half_unit {HALF_UNIT_UV}"]
    for offset, draws in zip(offsets, noise):
        lines.append(" ".join(str(value) for value in [offset] + draws[1:]))
    lines += [f"{group} {assert_ps} {hold_ps}" for group, assert_ps, hold_ps in trials]
    Path(path).write_text("\n".join(lines) + "\n")


def codes_of(text):
    return [int(word) for word in text.split()]


def parse_log(text, trials):
    """Runs, reset trials and the unknown count from the testbench output; a gap or stray line raises."""
    runs, resets, unknown, done = {}, {}, None, False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if done:
            raise BenchError(f"line after the end of the testbench: {line!r}")
        match = RUN_LINE.fullmatch(line)
        if match:
            group = int(match.group(1))
            if group in runs:
                raise BenchError(f"group {group} reported twice")
            runs[group] = dict(ready=int(match.group(2)), gate=int(match.group(3)), cal=int(match.group(4)),
                               codes=codes_of(match.group(5)))
            continue
        match = RESET_LINE.fullmatch(line)
        if match:
            trial = int(match.group(1))
            if trial in resets:
                raise BenchError(f"reset trial {trial} reported twice")
            resets[trial] = dict(group=int(match.group(2)), held=int(match.group(3)), ready=int(match.group(4)),
                                 gate=int(match.group(5)), cal=int(match.group(6)), codes=codes_of(match.group(7)))
            continue
        match = UNKNOWN_LINE.fullmatch(line)
        if match and unknown is None:
            unknown = int(match.group(1))
            continue
        if line == "done" and unknown is not None:
            done = True
            continue
        raise BenchError(f"unexpected testbench line: {line!r}")
    if not done:
        raise BenchError("testbench output ends before its last line")
    missing = [f"group {g}" for g in range(GROUPS) if g not in runs]
    missing += [f"reset trial {t}" for t in range(len(trials)) if t not in resets]
    if missing or len(runs) != GROUPS or len(resets) != len(trials):
        raise BenchError(f"missing from testbench output: {', '.join(missing) or 'extra records'}")
    return runs, resets, unknown


def compare(record, group, expected, label):
    """Failures of one search: each wrong code, a wrong READY edge, CAL left high, each gated edge after READY."""
    failures = 0
    codes, ready_edges, _ = zip(*expected[group * COLUMNS:(group + 1) * COLUMNS])
    if len(set(ready_edges)) != 1:
        raise BenchError("reference READY edge differs between columns")
    for column, (got, want) in enumerate(zip(record["codes"], codes)):
        if got != want:
            print(f"{label}: column {column} trim {got}, reference {want}")
            failures += 1
    if record["ready"] != ready_edges[0]:
        print(f"{label}: READY on edge {record['ready']}, reference {ready_edges[0]}")
        failures += 1
    if record["cal"] != 0:
        print(f"{label}: CAL still high after READY")
        failures += 1
    if record["gate"]:
        print(f"{label}: {record['gate']} gated clock edges after READY")
        failures += record["gate"]
    return failures


def simulate(workdir, stimulus):
    """Compile and run the testbench with the kit's cell models, return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")

    # Refuse Icarus before 13, which leaves the kit latch's delayed GATE undriven, so the clock
    # gate never passes an edge and the search registers stand still.
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
    major = re.search(r"Icarus Verilog version (\d+)", version)
    if not major or int(major.group(1)) < MIN_ICARUS:
        raise BenchError(f"iverilog is not Icarus {MIN_ICARUS} or later: {version.splitlines()[:1]}")
    cells = Path(os.environ.get("PDK_ROOT", "")) / CELL_VERILOG
    libraries = [cells / "sg13g2_udp.v", cells / "sg13g2_stdcell.v"]
    for path in libraries:
        if not path.is_file():
            raise BenchError(f"cell model missing: {path}")
    program = workdir / "gemsift_cal_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "gemsift_cal_tb", "-o", str(program)]
    command += [str(ROOT / source) for source in SOURCES]
    for path in libraries:
        command += ["-l", str(path)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (workdir / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr.strip()}")
    try:
        ran = subprocess.run(["vvp", "-n", str(program), f"+stimulus={stimulus}"], capture_output=True,
                             text=True, timeout=SIMULATION_SECONDS, cwd=workdir)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp ran past {SIMULATION_SECONDS} s") from None
    (workdir / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or ran.stderr.strip():
        raise BenchError(f"vvp failed (exit {ran.returncode}):\n{(ran.stderr or ran.stdout).strip()[-2000:]}")
    return ran.stdout


def main():
    started = time.monotonic()
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "fsm_bench")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    # draw the columns and the reset times
    offsets, noise, trials = make_stimulus()
    stimulus = workdir / "stimulus.txt"
    write_stimulus(stimulus, offsets, noise, trials)
    expected = [reference(offset, draws) for offset, draws in zip(offsets, noise)]
    split = sum(record[2] for record in expected)
    print(f"fsm_bench: {len(offsets)} columns, {len(trials)} reset trials, seed {SEED}, "
          f"{split} split votes in the reference", flush=True)

    # run the logic
    output = simulate(workdir, stimulus)
    runs, resets, unknown = parse_log(output, trials)
    print(f"fsm_bench: simulated in {time.monotonic() - started:.1f} s", flush=True)

    # compare every search with the reference
    failures = 0
    for group in range(GROUPS):
        failures += compare(runs[group], group, expected, f"group {group}")
    for trial, record in sorted(resets.items()):
        group, assert_ps, hold_ps = trials[trial]
        if record["group"] != group:
            raise BenchError(f"reset trial {trial} ran group {record['group']}, not {group}")
        label = f"reset trial {trial} (RST_N low {assert_ps} ps after release for {hold_ps} ps)"
        if record["held"]:
            print(f"{label}: outputs left their reset values {record['held']} times while RST_N was low")
            failures += 1
        failures += compare(record, group, expected, label)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"fsm_bench: {error}", file=sys.stderr)
        sys.exit(1)
