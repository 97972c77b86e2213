"""Sense-amplifier trim search and offset bench"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# firing cycle in ns, times from the start of each cycle
PERIOD = 4.0
EDGE = 0.05
# bench switches open slowly, so their charge returns mostly to the level sources
SLOW_EDGE = 0.3
TRIM_AT = 0.2
LEVEL_AT = 0.3
RELEASE_AT = 0.6
CONNECT_AT = 0.7
DISCONNECT_AT = 1.4
SAE_AT = 1.8
RESTORE_AT = 2.2
SAE_OFF_AT = 2.4
SAMPLE_AT = 3.8
# EQ_B to SAE in a calibration firing, from the slice_read bench with the drawn column
# The macro holds precharge and equalizer until RWL rises, so the lead follows the replica
# bitline. These come from slice_read with EQ_B saved and timed at mid-rail, one run a corner,
# on the amplifier drawn in rows with nine REN loads (working tree of commit 96a1b2b).
EQ_LEAD_PS = {"tt": 110.2, "ss_hot": 208.3, "ff_cold": 76.7, "sf_cold": 109.4, "fs_hot": 164.0}
# the bench's own lead must land this close to the slice's
LEAD_TOLERANCE_PS = 15.0

# bitline levels at sensing, both about 30 mV below VDD as halfway through a read
COMMON_MV = -30.0
READ_MV = 60.0

# SAE wire and the gates of the other 15 amplifiers on the driver
SAE_LOAD_FF = 135.0
DOUT_LOAD_FF = 10.0

# bisection bracket and count, 512 mV in 11 halvings ends on a 0.25 mV interval
# The full code at ff_cold with a large untrimmed offset passes 128 mV.
BRACKET_MV = 256.0
BISECTION_STEPS = 11
RESOLUTION_MV = 2 * BRACKET_MV / 2 ** BISECTION_STEPS
# Each code's bisection starts in a narrow bracket about the offset that the final code and a
# nominal step predict, with the same 0.25 mV grid as the wide bracket, so it ends on the same
# interval in fewer firings. A bisection that ends at an edge of its bracket is run again in
# the wide one, so a wrong guess costs firings, never a figure. Half-widths by kind of code,
# from the largest misses of this prediction over the 60 samples of the CI run of commit
# 4d02324: final code 3.6 mV, code 0 9.4, the local steps 11.4, full code 21.9, opposite 31.9.
# The nominal step of 5 mV lies between the mean steps of about 3.7 mV at ss_hot and 7.3 mV at
# ff_cold that the amplifier's switches set, near tt's 4.65 mV (sample 1 of that run).
NOMINAL_STEP_MV = 5.0
HALF_WIDTH_MV = {"final": 8.0, "zero": 16.0, "local": 16.0, "full": 32.0, "opposite": 64.0}

MAGNITUDE_BITS = (8, 4, 2, 1)
SIGN_BIT = 16
FULL_MAGNITUDE = 15
# stimulus bit above the trim code that raises CAL
CAL_BIT = 32
CONTROL_NODES = ("t0", "t1", "t2", "t3", "t4", "cal")
CELLS = 16
NGSPICE_SECONDS = 600
# largest time step between edges
STEP_PS = 50


class BenchError(Exception):
    pass


def majority(decisions):
    """Majority of an odd number of 0/1 decisions."""
    decisions = list(decisions)
    if len(decisions) % 2 == 0 or any(d not in (0, 1) for d in decisions):
        raise BenchError(f"majority needs an odd count of 0/1 decisions, got {decisions}")
    return 1 if 2 * sum(decisions) > len(decisions) else 0


class TrimSearch:
    """Sign at magnitude 0, then magnitude bits 8, 4, 2, 1 kept while the decision holds.

    A decision is DOUT with equal bitlines. DOUT=1 means the amplifier favours BL, so the
    fingers go to BLB (T4=1). CAL is high for every trial, which adds the half-unit finger on
    the side opposite the sign, and low once the search is done.
    """

    def __init__(self):
        self.sign = None
        self.magnitude = 0
        self.first = None
        self.pending = list(MAGNITUDE_BITS)

    @property
    def done(self):
        return self.sign is not None and not self.pending

    @property
    def code(self):
        """Code of the next decision, or the final code once done."""
        if self.sign is None:
            return 0
        trial = self.magnitude | (self.pending[0] if self.pending else 0)
        return self.sign * SIGN_BIT + trial

    @property
    def cal(self):
        return 0 if self.done else 1

    def update(self, decision):
        if decision not in (0, 1):
            raise BenchError(f"decision must be 0 or 1, got {decision!r}")
        if self.done:
            raise BenchError("trim search is already complete")
        if self.sign is None:
            self.first = decision
            self.sign = decision
            return
        bit = self.pending.pop(0)
        if decision == self.first:
            self.magnitude |= bit


def trim_search(decide):
    """Run the search against decide(code, cal) -> 0/1 and return the final code."""
    search = TrimSearch()
    while not search.done:
        search.update(decide(search.code, search.cal))
    return search.code


def step_pairs(final):
    """Magnitude pairs on the final sign for the local steps around the final code and the
    step across the 7-to-8 carry."""
    if not 0 <= final < 2 * SIGN_BIT:
        raise BenchError(f"trim code out of range: {final}")
    magnitude = final & FULL_MAGNITUDE
    pairs = {(7, 8)}
    if magnitude > 0:
        pairs.add((magnitude - 1, magnitude))
    if magnitude < FULL_MAGNITUDE:
        pairs.add((magnitude, magnitude + 1))
    return sorted(pairs)


def largest_step(offsets, pairs):
    """Largest offset change over the magnitude pairs; a missing magnitude raises."""
    missing = [m for pair in pairs for m in pair if m not in offsets]
    if not pairs or missing:
        raise BenchError(f"offsets missing for magnitudes {missing}")
    return max(abs(offsets[upper] - offsets[lower]) for lower, upper in pairs)


class Bisection:
    """Bounded bisection for the differential where DOUT flips from 0 to 1.

    DOUT=1 means the differential is above the offset.
    """

    def __init__(self, low, high, steps):
        if not low < high or steps < 1:
            raise BenchError("bisection needs low < high and at least one step")
        self.low, self.high = low, high
        self.start_low, self.start_high = low, high
        self.steps = steps
        self.taken = 0

    @property
    def done(self):
        return self.taken >= self.steps

    @property
    def probe(self):
        return 0.5 * (self.low + self.high)

    def update(self, decision):
        if decision not in (0, 1):
            raise BenchError(f"decision must be 0 or 1, got {decision!r}")
        if self.done:
            raise BenchError("bisection is already complete")
        if decision:
            self.high = self.probe
        else:
            self.low = self.probe
        self.taken += 1

    def result(self):
        if not self.done:
            raise BenchError("bisection is not complete")
        if self.low == self.start_low or self.high == self.start_high:
            raise BenchError(f"offset outside the bracket {self.start_low} to {self.start_high}")
        return self.probe


def predicted_bracket(final, name):
    """Bisection about the offset that the final code and a nominal step predict for one
    measured code: name is a magnitude on the final sign or "opposite", the full magnitude on
    the other sign. Sign bit 0 means the fingers pull a positive offset down."""
    if not 0 <= final < 2 * SIGN_BIT:
        raise BenchError(f"trim code out of range: {final}")
    direction = -1.0 if final & SIGN_BIT else 1.0
    magnitude = final & FULL_MAGNITUDE
    if name == "opposite":
        kind, steps_from_final = "opposite", magnitude + FULL_MAGNITUDE
    elif isinstance(name, int) and 0 <= name <= FULL_MAGNITUDE:
        kind = ("final" if name == magnitude else "zero" if name == 0
                else "full" if name == FULL_MAGNITUDE else "local")
        steps_from_final = magnitude - name
    else:
        raise BenchError(f"no bracket for code {name!r}")
    centre = RESOLUTION_MV * round(direction * steps_from_final * NOMINAL_STEP_MV / RESOLUTION_MV)
    half = HALF_WIDTH_MV[kind]
    steps = round(math.log2(2 * half / RESOLUTION_MV))
    return Bisection(centre - half, centre + half, steps)


def at_edge(search):
    """True when a finished bisection never moved one end of its bracket."""
    return search.done and (search.low == search.start_low or search.high == search.start_high)


def bisect_offset(decide, low, high, steps):
    """Offset from decide(differential) -> 0/1 with a fixed number of firings."""
    search = Bisection(low, high, steps)
    while not search.done:
        search.update(decide(search.probe))
    return search.result()


def measure_offsets(fire, codes, final, label="offsets"):
    """Offsets of the named codes by parallel bisections, one firing each a transient.

    fire takes (stimulus, differential) pairs and returns a result with "dout" for each. A
    bisection that ends at an edge of its predicted bracket is run again in the wide one.
    Returns the offsets, the last result of each code and the names whose bracket widened.
    """
    searches = {name: predicted_bracket(final, name) for name in codes}
    widened = set()
    last = {}
    while not all(search.done for search in searches.values()):
        active = [name for name in codes if not searches[name].done]
        fired = fire([(codes[name], searches[name].probe) for name in active])
        if len(fired) != len(active):
            raise BenchError(f"{len(fired)} results for {len(active)} firings")
        for name, result in zip(active, fired):
            searches[name].update(result["dout"])
            last[name] = result
            if at_edge(searches[name]) and name not in widened:
                print(f"# {label}: code {codes[name]} left its bracket "
                      f"{searches[name].start_low} to {searches[name].start_high} mV, wide bracket",
                      file=sys.stderr, flush=True)
                searches[name] = Bisection(-BRACKET_MV, BRACKET_MV, BISECTION_STEPS)
                widened.add(name)
    offsets = {name: search.result() for name, search in searches.items()}
    return offsets, last, widened


def slowest(times):
    """Largest of the resolution times; a missing one raises."""
    times = list(times)
    if not times or any(t is None or not math.isfinite(t) for t in times):
        raise BenchError(f"resolution time missing: {times}")
    return max(times)


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s+[a-z]+\s*=\s*{NUMBER})*\s*$")
FAILURE = re.compile(r"error|fatal|aborted|timestep too small|failed|singular", re.IGNORECASE)


def parse_output(text, names):
    """Values of the named measures in ngspice output; any failure or gap raises."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"simulator reported: {line.strip()}")
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"missing from simulator output: {', '.join(missing)}")
    result = {name: values[name] for name in names}
    bad = [name for name, value in result.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"not a number in simulator output: {', '.join(bad)}")
    return result


def run_ngspice(workdir, stem, text, seconds=NGSPICE_SECONDS):
    """Write STEM.sp in workdir, run ngspice on it in batch and keep its log; return the log."""
    deck_path = Path(workdir) / f"{stem}.sp"
    deck_path.write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, capture_output=True, text=True,
                             timeout=seconds)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{stem}: ngspice ran past {seconds} s") from error
    (Path(workdir) / f"{stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{stem}: ngspice exited with {run.returncode}")
    return run.stdout + run.stderr


def equalizer_lead(corner):
    """EQ_B-to-SAE lead of a calibration firing at a corner, in ps."""
    lead = EQ_LEAD_PS.get(corner)
    if lead is None or not math.isfinite(lead) or lead <= 0:
        raise BenchError(f"no equalizer lead for corner {corner!r}")
    return lead


def lead_error(leads, target):
    """Largest distance of the measured leads from the target; a missing lead raises."""
    leads = list(leads)
    if not leads or any(lead is None or not math.isfinite(lead) for lead in leads):
        raise BenchError(f"equalizer lead missing: {leads}")
    return max(abs(lead - target) for lead in leads)


def storage_nodes(text, cells=CELLS):
    """Storage nodes (BL side, BLB side) of each cell of the column subcircuit, found by the
    access devices in an extracted netlist or by the bitcell instances in a schematic."""
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "column"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0] == "+" and lines:
            lines[-1] += words[1:]
        elif inside:
            lines.append(words)
    sides = {}
    for words in lines:
        plain = [word for word in words if "=" not in word]
        name = plain[0].lower()
        if name.startswith("x") and len(plain) == 9 and plain[-1].lower() == "bitcell":
            bitline, bitline_b, word_line, node, node_b = plain[1:6]
            match = re.fullmatch(r"wl(\d+)", word_line.lower())
            if match and (bitline.lower(), bitline_b.lower()) == ("bl", "blb"):
                sides.setdefault(int(match.group(1)), {}).update(bl=node, blb=node_b)
        elif name[0] in "xm" and len(plain) == 6 and "nmos" in plain[-1].lower():
            drain, gate, source = plain[1:4]
            match = re.fullmatch(r"wl(\d+)", gate.lower())
            for line_side, other in ((drain, source), (source, drain)):
                if match and line_side.lower() in ("bl", "blb"):
                    sides.setdefault(int(match.group(1)), {})[line_side.lower()] = other
    wanted = range(cells)
    broken = [cell for cell in wanted if set(sides.get(cell, {})) != {"bl", "blb"}]
    if broken or set(sides) != set(wanted):
        raise BenchError(f"storage nodes not found for cells {broken or sorted(set(sides) - set(wanted))}")
    return [(sides[cell]["bl"], sides[cell]["blb"]) for cell in wanted]


def strip_title(path):
    """Circuit file without its title line, fit for .include."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(lines[1:]) + "\n"


def pwl(points):
    """PWL list from (time ns, value) steps with finite edges."""
    out = []
    for time_ns, value in points:
        out.append(f"{time_ns:.4f}n {value:.6f}")
    return " ".join(out)


class Column:
    """The drawn column in read conditions, fired from PWL sources."""

    def __init__(self, workdir, header, netlist, vdd, eq_lead_ps=None):
        self.workdir = Path(workdir)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.eq_lead_ps = eq_lead_ps
        self.sae_lag_ps = 0.0
        self.runs = 0
        self.equal_cells = False
        netlist_path = Path(netlist)
        if not netlist_path.is_file():
            raise BenchError(f"netlist missing: {netlist}")
        self.storage = storage_nodes(netlist_path.read_text())
        self.cells = self.workdir / "column_cells.spice"
        stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        text = "* output latch and kit cells\n"
        text += strip_title(ROOT / "circuits" / "out_latch.sp")
        text += f".include {stdcells}\n"
        self.cells.write_text(text)

    def step(self, start, at, before, after):
        """Two-point edge at start+at from before to after, none if the level holds."""
        if before == after:
            return []
        return [(start + at, before), (start + at + EDGE, after)]

    def deck(self, firings, timed=(), outputs=()):
        """Deck of (stimulus, differential) firings, where the stimulus is the trim code with
        CAL_BIT added for CAL. A differential of None holds precharge and equalizer until
        eq_lead_ps before SAE and uses no level switches, as a calibration firing in the macro.
        Timed firings measure SAE to the falling output, and firings in outputs measure that
        output to DOUT, which must change in that firing."""
        vdd = self.vdd
        if any(differential is None for _, differential in firings) and self.eq_lead_ps is None:
            raise BenchError("a calibration firing needs the equalizer's lead")
        count = len(firings)
        stop = count * PERIOD

        # build the stimulus of every firing
        controls = {bit: [(0.0, 0.0)] for bit in range(len(CONTROL_NODES))}
        level_bl = [(0.0, vdd)]
        level_blb = [(0.0, vdd)]
        release = [(0.0, 0.0)]
        switch = [(0.0, 0.0)]
        sense = [(0.0, 0.0)]
        for index, (stimulus, differential_mv) in enumerate(firings):
            start = index * PERIOD
            if not 0 <= stimulus < 2 * CAL_BIT:
                raise BenchError(f"stimulus out of range: {stimulus}")
            for bit in controls:
                level = vdd * ((stimulus >> bit) & 1)
                controls[bit] += self.step(start, TRIM_AT, controls[bit][-1][1], level)
            if differential_mv is None:
                release += self.step(start, SAE_AT - 1e-3 * (self.eq_lead_ps - self.sae_lag_ps), 0.0, vdd)
                release += self.step(start, RESTORE_AT, vdd, 0.0)
            else:
                high = vdd + 1e-3 * (COMMON_MV + 0.5 * differential_mv)
                low = vdd + 1e-3 * (COMMON_MV - 0.5 * differential_mv)
                level_bl += self.step(start, LEVEL_AT, level_bl[-1][1], high)
                level_blb += self.step(start, LEVEL_AT, level_blb[-1][1], low)
                release += self.step(start, RELEASE_AT, 0.0, vdd) + self.step(start, RESTORE_AT, vdd, 0.0)
                switch += self.step(start, CONNECT_AT, 0.0, vdd)
                switch += [(start + DISCONNECT_AT, vdd), (start + DISCONNECT_AT + SLOW_EDGE, 0.0)]
            sense += self.step(start, SAE_AT, 0.0, vdd) + self.step(start, SAE_OFF_AT, vdd, 0.0)

        lines = [
            "sa_offset firing sequence",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.cells}",
            "VDD vdd 0 {vdd}",
            "",
            "* column with word lines and WDEN low, and the data of a read with DIN low",
            f"XCOL bl blb {' '.join(['0'] * CELLS)} pch_b eq_b 0 0 vdd sae sb rb t0 t1 t2 t3 t4 cal vdd 0 column",
            "XPCH pch_b release vdd 0 sg13g2_buf_2",
            "XEQ eq_b release vdd 0 sg13g2_buf_2",
            f"VREL release 0 pwl({pwl(release)})",
            "",
            "* bench levels through kit switches, gated by a kit inverter",
            f"VLBL level_bl 0 pwl({pwl(level_bl)})",
            f"VLBLB level_blb 0 pwl({pwl(level_blb)})",
            "XSWBL bl switch_b level_bl vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u",
            "XSWBLB blb switch_b level_blb vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u",
            "XSWI switch_b switch vdd 0 sg13g2_inv_1",
            f"VSW switch 0 pwl({pwl(switch)})",
            "",
            "* sense enable from a kit buffer with the load of 16 amplifiers",
            "XSAE sae sense vdd 0 sg13g2_buf_8",
            f"XWSAE sae 0 cparasitic c={SAE_LOAD_FF}f",
            f"VSAE sense 0 pwl({pwl(sense)})",
            "",
            "* trim code and CAL through kit buffers",
        ]
        for bit, node in enumerate(CONTROL_NODES):
            lines.append(f"XT{bit} {node} control{bit} vdd 0 sg13g2_buf_1")
            lines.append(f"VT{bit} control{bit} 0 pwl({pwl(controls[bit])})")
        lines += [
            "",
            "* output latch and its load",
            "XOL sb rb dout vdd 0 out_latch",
            "XDL dout_load dout vdd 0 sg13g2_buf_1",
            f"XWD dout 0 cparasitic c={DOUT_LOAD_FF}f",
            "",
            "* storage nodes and output latch from explicit initial conditions",
        ]
        for cell, (node, node_b) in enumerate(self.storage):
            if self.equal_cells or cell % 2 == 0:
                one, zero = node_b, node
            else:
                one, zero = node, node_b
            lines.append(f".ic v(xcol.{one})={vdd} v(xcol.{zero})=0")
        lines.append(f".ic v(xol.set)=0 v(xol.reset)={vdd} v(sb)={vdd} v(rb)={vdd}")

        # measure each firing
        half = 0.5 * vdd
        control = [".control", f"tran {STEP_PS}p {stop:.4f}n"]
        names = []
        for index, (stimulus, differential_mv) in enumerate(firings):
            start = index * PERIOD
            control.append(f"meas tran dout{index} find v(dout) at={start + SAMPLE_AT:.4f}n")
            control.append(f"meas tran blpre{index} find v(bl) at={start + SAE_AT:.4f}n")
            control.append(f"meas tran blbpre{index} find v(blb) at={start + SAE_AT:.4f}n")
            control.append(f"meas tran blmin{index} min v(bl) from={start + SAE_AT:.4f}n to={start + RESTORE_AT:.4f}n")
            control.append(f"meas tran blbmin{index} min v(blb) from={start + SAE_AT:.4f}n to={start + RESTORE_AT:.4f}n")
            names += [f"dout{index}", f"blpre{index}", f"blbpre{index}", f"blmin{index}", f"blbmin{index}"]
            if differential_mv is None:
                control.append(
                    f"meas tran eqlead{index} trig v(eq_b) val={half} rise=1 td={start:.4f}n "
                    f"targ v(sae) val={half} rise=1 td={start:.4f}n"
                )
                names.append(f"eqlead{index}")
            if index in timed:
                if not differential_mv:
                    raise BenchError("a timed firing needs a nonzero differential")
                output = "sb" if differential_mv > 0 else "rb"
                control.append(
                    f"meas tran resolve{index} trig v(sae) val={half} rise=1 td={start:.4f}n "
                    f"targ v({output}) val={half} fall=1 td={start + SAE_AT:.4f}n"
                )
                names.append(f"resolve{index}")
            if index in outputs:
                output = "sb" if differential_mv > 0 else "rb"
                edge = "rise" if differential_mv > 0 else "fall"
                control.append(
                    f"meas tran output{index} trig v({output}) val={half} fall=1 td={start + SAE_AT:.4f}n "
                    f"targ v(dout) val={half} {edge}=1 td={start + SAE_AT:.4f}n"
                )
                names.append(f"output{index}")
        control.append(".endc")
        return "\n".join(lines + [""] + control + [".end", ""]), names

    def align_lead(self):
        """Time one calibration firing and move the release so the lead at EQ_B and SAE
        matches eq_lead_ps, because SAE's buffer and load lag the release buffers."""
        fired = self.fire([(CAL_BIT, None)], settle=False)
        measured = fired[0]["eq_lead_ps"]
        if measured is None or not math.isfinite(measured):
            raise BenchError(f"equalizer lead not measured: {measured}")
        self.sae_lag_ps += measured - self.eq_lead_ps
        return measured

    def fire(self, firings, resolve=False, settle=True, output=False):
        """Run one transient; per firing: DOUT, kickback on both bitlines, resolution time, and
        with output the time from the falling output to DOUT.

        With settle, each firing follows one firing at its own code, because the first firing
        after a code change (or after the operating point) still carries the previous state of
        the finger nodes. With output, that firing reads the other sign, so DOUT changes in every
        measured firing.
        """
        if output and not settle:
            raise BenchError("an output time needs the settle firings")
        if settle:
            sequence, measured = [], []
            for stimulus, differential_mv in firings:
                opposite = output and differential_mv is not None and differential_mv > 0
                sequence.append((stimulus, -READ_MV if opposite else READ_MV))
                measured.append(len(sequence))
                sequence.append((stimulus, differential_mv))
        else:
            sequence, measured = list(firings), list(range(len(firings)))
        text, names = self.deck(sequence, measured if resolve else [], measured if output else [])
        self.runs += 1
        stem = f"firing_{self.runs:02d}"
        values = parse_output(run_ngspice(self.workdir, stem, text), names)
        results = []
        for index in measured:
            dout = values[f"dout{index}"]
            if abs(dout - 0.5 * self.vdd) < 0.3 * self.vdd:
                raise BenchError(f"{stem}: DOUT of firing {index} is not a logic level ({dout:.3f} V)")
            results.append({
                "dout": 1 if dout > 0.5 * self.vdd else 0,
                "kickback_bl_mv": 1e3 * (values[f"blmin{index}"] - values[f"blpre{index}"]),
                "kickback_blb_mv": 1e3 * (values[f"blbmin{index}"] - values[f"blbpre{index}"]),
                "resolution_ps": 1e12 * values[f"resolve{index}"] if f"resolve{index}" in values else None,
                "eq_lead_ps": 1e12 * values[f"eqlead{index}"] if f"eqlead{index}" in values else None,
                "output_ps": 1e12 * values[f"output{index}"] if f"output{index}" in values else None,
            })
        return results


def environment():
    keys = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run this bench through signoff)")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    return {key: os.environ[key] for key in keys}


def report(name, value):
    print(f"{name} = {value}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sense-amplifier trim search and offset")
    parser.add_argument("--equal-cells", action="store_true",
                        help="search with 16 equal cells on floating bitlines, measure with alternate data")
    parser.add_argument("--steps", action="store_true",
                        help="measure the local steps about the final code and across the 7-to-8 carry as well")
    options = parser.parse_args(argv)
    env = environment()
    started = time.monotonic()
    lead = equalizer_lead(env["SIGNOFF_CORNER"]) if options.equal_cells else None
    column = Column(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"]), lead)
    label = f"{env['SIGNOFF_CORNER']} seed {os.environ.get('SIGNOFF_SEED') or 'nominal'}"

    # search the trim code as the calibration logic does, CAL high
    column.equal_cells = options.equal_cells
    if options.equal_cells:
        first = column.align_lead()
        print(f"# {label}: lead {first:.1f} ps before alignment, SAE lags by {column.sae_lag_ps:.1f} ps",
              file=sys.stderr, flush=True)
    trial_differential = None if options.equal_cells else 0.0
    search = TrimSearch()
    leads = []
    while not search.done:
        code = search.code
        fired = column.fire([(code | CAL_BIT * search.cal, trial_differential)] * 3, settle=False)
        leads += [result["eq_lead_ps"] for result in fired]
        decision = majority(result["dout"] for result in fired)
        print(f"# {label}: code {code:2d} with CAL gives DOUT {[r['dout'] for r in fired]}",
              file=sys.stderr, flush=True)
        search.update(decision)
    final = search.code
    sign = final & SIGN_BIT
    column.equal_cells = False
    if options.equal_cells:
        miss = lead_error(leads, lead)
        if miss > LEAD_TOLERANCE_PS:
            raise BenchError(f"equalizer lead {min(leads):.1f} to {max(leads):.1f} ps against {lead:.1f} ps")

    # bisect the offsets with CAL low at every magnitude needed on the final sign
    # The case of equal cells asks only what its search learned: the offset at code 0 and at
    # the final code. The local steps feed no row, and four more codes take about 40 % of a
    # sample, so they are measured only with --steps (make offset-steps, outside CI).
    if options.equal_cells:
        pairs = []
        magnitudes = sorted({0, final & FULL_MAGNITUDE})
    elif options.steps:
        pairs = step_pairs(final)
        magnitudes = sorted({0, FULL_MAGNITUDE, final & FULL_MAGNITUDE} | {m for pair in pairs for m in pair})
    else:
        pairs = []
        magnitudes = sorted({0, FULL_MAGNITUDE, final & FULL_MAGNITUDE})
    codes = {magnitude: (sign | magnitude if magnitude else 0) for magnitude in magnitudes}
    if not options.equal_cells:
        codes["opposite"] = (sign ^ SIGN_BIT) | FULL_MAGNITUDE
    print(f"# {label}: final code {final}, measuring codes {sorted(set(codes.values()))}", file=sys.stderr, flush=True)
    offsets, last, widened = measure_offsets(column.fire, codes, final, label)
    print(f"# {label}: offsets {offsets}", file=sys.stderr, flush=True)

    # resolve a read-sized differential either way at the final code
    fired = column.fire([(final, READ_MV), (final, -READ_MV)], resolve=True)
    if fired[0]["dout"] != 1 or fired[1]["dout"] != 0:
        raise BenchError(f"a {READ_MV} mV differential was read wrong at code {final}")
    resolution = slowest(result["resolution_ps"] for result in fired)

    # report, the range being the shorter of the two sides
    untrimmed = offsets[0]
    report("untrimmed_mv", f"{untrimmed:.3f}")
    report("trimmed_mv", f"{abs(offsets[final & FULL_MAGNITUDE]):.3f}")
    report("code", final)
    if not options.equal_cells:
        span = abs(offsets[FULL_MAGNITUDE] - untrimmed)
        span_opposite = abs(offsets["opposite"] - untrimmed)
        report("step_mv", f"{span / FULL_MAGNITUDE:.3f}")
        if options.steps:
            report("step_max_mv", f"{largest_step(offsets, pairs):.3f}")
        report("range_mv", f"{min(span, span_opposite):.3f}")
    report("resolution_ps", f"{resolution:.1f}")
    report("kickback_bl_mv", f"{last[0]['kickback_bl_mv']:.2f}")
    report("kickback_blb_mv", f"{last[0]['kickback_blb_mv']:.2f}")
    if not options.equal_cells:
        report("kickback_full_bl_mv", f"{last[FULL_MAGNITUDE]['kickback_bl_mv']:.2f}")
        report("kickback_full_blb_mv", f"{last[FULL_MAGNITUDE]['kickback_blb_mv']:.2f}")
    if options.equal_cells:
        report("eq_lead_ps", f"{min(leads):.1f}")
    report("transients", column.runs)
    report("wide_brackets", len(widened))
    report("run_s", f"{time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"sa_offset: {error}", file=sys.stderr)
        sys.exit(1)
