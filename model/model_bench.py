"""Read model bench"""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import read_model  # noqa: E402
import sa_offset  # noqa: E402

CELLS = 16
NGSPICE_SECONDS = 900

# mismatch draws of the cell current, one seed, one column instance each
CURRENT_SAMPLES = 5
MISMATCH_SEED = 11

# trim step from the offsets at magnitude 0 and 15 on both signs
# 9 halvings of 512 mV end on a 1 mV interval, which is 0.07 mV of step.
TRIM_BRACKET_MV = 256.0
TRIM_BISECTION_STEPS = 9
# Each code starts in a narrow bracket on the same 1 mV grid, about the offset that a nominal
# 5 mV step predicts, and a bisection that ends at an edge of its bracket runs again in the
# wide one, so a wrong guess costs firings, never a figure. The model's column has no mismatch,
# and its offset at code 0 was 5.5 to 6.5 mV and its step 3.7 to 5.9 mV over the corners.
TRIM_PREDICTED = {"zero": (0.0, 16.0), "plus": (-75.0, 64.0), "minus": (75.0, 64.0)}

# row 0 rises at WORD_AT_PS and the current is read at CURRENT_AT_PS
# The current is read 400 ps after the edge, once the word line has settled at the supply and
# while the bitline is still held by its source.
WORD_AT_PS = 100
CURRENT_AT_PS = 500

# row 0 of a floating column rises at RAMP_AT_PS, and its lag is read at LAG_DV_MV
# LAG_DV_MV is the differential that fires the amplifier, and the span leaves ss_hot's slow
# discharge room to reach it.
RAMP_AT_PS = 300
RAMP_SPAN_PS = 2000
LAG_DV_MV = 60.0

# RWL launch in the replica deck, with a span that covers ss_hot's 375 ps replica and its chain
RWL_AT_PS = 300
REPLICA_SPAN_PS = 2500

# noise band of the amplifier, up to about 1 / (2 x 50 ps of regeneration)
NOISE_START_HZ = 1e6
NOISE_STOP_HZ = 1e10

# read cycles at 250 MHz, the first edge 1 ns in
PERIOD_NS = 4.0
FIRST_EDGE_NS = 1.0
CAL_LOW_NS = 0.5
READ_WORDS = (5, 6)

# the slice lumps 14 of the 16 columns in its array load, and the lead deck has no drawn column
SLICE_COLUMNS = 2
LOAD_COLUMNS = 14

# copies of the row path, replica and SAE chain in the die-spread deck, one mismatch draw each,
# and the time that the deck runs past the nominal SAE, far beyond any copy's spread
# Ten copies leave the spread's estimate within about 24 % at one standard error, so the spread
# is held against the slice's 30 mismatch samples with 30 copies at sf_cold, outside CI (make
# model-spread): three sets of ten there gave 7.4, 9.4 and 10.7 ps, and all 30 10.4 ps.
DIE_SAMPLES = 10
DIE_MARGIN_NS = 0.3

# kit's threshold mismatch coefficient of sg13_lv_nmos in mV um (sg13g2_moslv_mismatch.lib)
PELGROM_NMOS = 3.9

# an operating point that gmin stepping missed and source stepping then found
STEPPING = re.compile(r"^\s*Warning: (dynamic|true) gmin stepping failed\s*$", re.IGNORECASE)
# KLU finds a singular matrix in the direct attempt at some mismatch draws' operating points,
# at a floating node inside a kit cell's off stack, which gmin stepping then solves
SINGULAR = re.compile(r"^\s*Warning: singular matrix:\s+check node \S+\s*$", re.IGNORECASE)

BenchError = sa_offset.BenchError


def parse_figures(text, names):
    """The offset bench's parser, after dropping the warnings of an operating point that a
    stepping then found: the gmin warnings, and a singular matrix of the direct attempt before
    the stepping completed. A singular matrix after that still fails."""
    lines = text.splitlines()
    completed = [index for index, line in enumerate(lines) if "stepping completed" in line.lower()]
    if completed:
        lines = [line for index, line in enumerate(lines)
                 if not STEPPING.search(line) and not (index < completed[0] and SINGULAR.search(line))]
    return sa_offset.parse_output("\n".join(lines), names)


def mismatch_header(text, seed):
    """The corner's header with the MOS mismatch sections and a fixed seed."""
    lines = []
    swapped = 0
    for line in text.splitlines():
        match = re.match(r"^(\.lib\s+\S+cornerMOS[lh]v\.lib\s+)(mos_\w+?)\s*$", line)
        if match and not match.group(2).endswith("_mismatch"):
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            swapped += 1
        line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
        lines.append(line)
    if swapped != 2:
        raise BenchError(f"expected two MOS sections in the header, found {swapped}")
    if f"seed={seed}" not in "\n".join(lines):
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def subcircuits(text):
    """Bodies of the subcircuits in a netlist, by lower-case name."""
    bodies = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1].lower()
            bodies[name] = [line]
        elif name is not None:
            bodies[name].append(line)
            if words and words[0].lower() == ".ends":
                name = None
    return bodies


def joined_lines(body):
    """Lines of a subcircuit, the .subckt line first, continuation lines joined."""
    joined = []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+" and joined:
            joined[-1] += words[1:]
        else:
            joined.append(words)
    return joined


def statements(body):
    """Instance lines of a subcircuit body, continuation lines joined."""
    return joined_lines(body)[1:-1]


def replica_cells(text):
    """Count of replica cells, the devices between RBL and a storage node gated by RWL."""
    bodies = subcircuits(text)
    if "replica" not in bodies:
        raise BenchError("no replica subcircuit in the netlist")
    count = 0
    for words in statements(bodies["replica"]):
        plain = [word.lower() for word in words if "=" not in word]
        if plain[0][0] in "xm" and len(plain) == 6 and "nmos" in plain[-1]:
            drain, gate, source = plain[1:4]
            if gate == "rwl" and "rbl" in (drain, source) and "vdd" not in (drain, source):
                count += 1
    if count == 0:
        raise BenchError("no replica cell found on RBL")
    return count


def device_area(text, subckt, name):
    """W x L in um2 of one device of a schematic subcircuit."""
    bodies = subcircuits(text)
    for words in statements(bodies.get(subckt, [".subckt", ".ends"])):
        if words[0].lower() == name.lower():
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            try:
                width = float(sizes["w"].rstrip("u"))
                length = float(sizes["l"].rstrip("u"))
            except (KeyError, ValueError):
                raise BenchError(f"no size for {name} in {subckt}") from None
            return width * length
    raise BenchError(f"no device {name} in {subckt}")


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    """A SPICE value with an optional scale letter, as a float."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def scaled_load(text, columns):
    """The slice's array load for a number of columns, named array_load_COLUMNS: every width,
    wire capacitance and finger count scaled from the 14 columns that it lumps, except a single
    finger, which is one lumped device already."""
    bodies = subcircuits(text)
    if "array_load" not in bodies:
        raise BenchError("no array_load subcircuit in the slice")
    factor = columns / LOAD_COLUMNS
    lines = []
    for words in statements(bodies["array_load"]):
        scaled = []
        for word in words:
            key, _, value = word.partition("=")
            if key.lower() in ("w", "c"):
                scaled.append(f"{key}={spice_number(value) * factor:.6g}")
            elif key.lower() == "ng" and value != "1":
                fingers = int(value) * factor
                if abs(fingers - round(fingers)) > 1e-9:
                    raise BenchError(f"{words[0]}: {value} fingers do not scale to {columns} columns")
                scaled.append(f"ng={round(fingers)}")
            else:
                scaled.append(word)
        lines.append(" ".join(scaled))
    header = joined_lines(bodies["array_load"])[0]
    return "\n".join([" ".join(header[:1] + [f"array_load_{columns}"] + header[2:]), *lines,
                      f".ends array_load_{columns}"]) + "\n"


def lead_block(text, columns):
    """The slice's registers, control, decoder and replica with no data column, every shared
    line loaded by the array load of all the columns."""
    bodies = subcircuits(text)
    if "slice" not in bodies:
        raise BenchError("no slice subcircuit in the slice netlist")
    header = joined_lines(bodies["slice"])[0]
    ports = [port for port in header[2:] if not port.upper().startswith("DOUT")]
    lines = [" ".join([".subckt", "lead_block", *ports])]
    loads = 0
    for words in statements(bodies["slice"]):
        cell = words[-1].lower()
        if cell in ("column", "out_latch"):
            continue
        if cell == "array_load":
            words = words[:-1] + [f"array_load_{columns}"]
            loads += 1
        lines.append(" ".join(words))
    if loads != 1:
        raise BenchError(f"expected one array load in the slice, found {loads}")
    return "\n".join(lines + [".ends lead_block"]) + "\n"


def offset_sigma_estimate():
    """Untrimmed offset sigma from the kit's threshold mismatch on the input and latch pairs,
    the latch referred to the input at a gain of one."""
    text = (ROOT / "circuits" / "sense_amp.sp").read_text()
    total = 0.0
    for device in ("XM1", "XM2", "XM3", "XM4"):
        total += (PELGROM_NMOS / math.sqrt(device_area(text, "sense_amp", device))) ** 2
    return math.sqrt(total)


class Simulator:
    """Decks written and run one at a time in the run folder. The decks of the periphery solve
    with KLU, which changed no figure and ran the die-spread deck 1.7 times faster at tt."""

    def __init__(self, workdir, header, netlist, vdd):
        self.workdir = Path(workdir)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = vdd
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing: {path}")
        netlist_text = self.netlist.read_text()
        self.storage = sa_offset.storage_nodes(netlist_text)
        self.replica_cells = replica_cells(netlist_text)
        self.mismatch = self.workdir / "header_mismatch.spice"
        self.mismatch.write_text(mismatch_header(self.header.read_text(), MISMATCH_SEED))
        self.cells = self.workdir / "model_cells.spice"
        self.cells.write_text(self.extra_cells(netlist_text))

    def extra_cells(self, netlist_text):
        """Output latch, array load and the kit cells that the netlist does not define."""
        defined = set(subcircuits(netlist_text))
        stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        if not stdcells.is_file():
            raise BenchError(f"missing: {stdcells}")
        text = "* output latch, slice and array load\n"
        text += sa_offset.strip_title(ROOT / "circuits" / "out_latch.sp")
        slice_text = sa_offset.strip_title(ROOT / "benches" / "slice.sp")
        text += slice_text
        text += "* the slice's periphery alone, with the load of every column\n"
        text += scaled_load(slice_text, LOAD_COLUMNS + SLICE_COLUMNS)
        text += lead_block(slice_text, LOAD_COLUMNS + SLICE_COLUMNS)
        text += "* kit cells\n"
        for name, body in subcircuits(stdcells.read_text()).items():
            if name not in defined:
                text += "\n".join(body) + "\n"
        return text

    def run(self, stem, lines, names):
        print(f"# model: running {stem}", file=sys.stderr, flush=True)
        output = sa_offset.run_ngspice(self.workdir, stem, "\n".join(lines) + "\n", NGSPICE_SECONDS)
        return parse_figures(output, names)

    def includes(self, header):
        return [f".include {header}", f".include {self.netlist}", f".include {self.cells}"]

    def column_line(self, instance, bitline, bitline_b, word_line, sae, suffix):
        """Drawn column with word line 0 on word_line, the others low, precharge released."""
        rows = " ".join([word_line] + ["low"] * (CELLS - 1))
        return (f"{instance} {bitline} {bitline_b} {rows} high high low low low {sae} sb{suffix} rb{suffix} "
                f"low low low low low low vdd 0 column")

    def storage_ic(self, instance, zero_rows=(0,)):
        """Cells in zero_rows pull BL down, every other cell pulls BLB down."""
        ics = []
        for row, (node, node_b) in enumerate(self.storage):
            low, high = (node, node_b) if row in zero_rows else (node_b, node)
            ics.append(f".ic v({instance}.{low})=0 v({instance}.{high})={self.vdd}")
        return ics

    def levels(self):
        return [
            "VDD vdd 0 {vdd}",
            "Vlow low_source 0 0",
            "Vhigh high_source 0 {vdd}",
            "Xlow low low_source vdd 0 sg13g2_buf_1",
            "Xhigh high high_source vdd 0 sg13g2_buf_1",
        ]

    def cell_and_bitline(self):
        """Read current and bitline load on the BLB side, which discharges in the timed read,
        and the lag of the bitline's discharge behind a word line driven as the decoder does."""
        lines = ["Cell current, bitline load and word-line lag", *self.includes(self.header), *self.levels(),
                 *self.word_line(),
                 "* every row holds its 0 on the BLB side",
                 self.column_line("Xread", "blr", "blbr", "word", "low", "r"),
                 "Vblr blr 0 {vdd}", "Vblbr blbr 0 {vdd}",
                 *self.storage_ic("xread", zero_rows=()),
                 self.column_line("Xload", "bll", "blbl", "low", "low", "l"),
                 "Vbll bll 0 dc {vdd}", "Vblbl blbl 0 dc {vdd} ac 1",
                 "* row 0 of a floating column, its row gate and driver as in the decoder",
                 f"Vrow row_source 0 pwl 0 0 {RAMP_AT_PS}p 0 {RAMP_AT_PS + 50}p {{vdd}}",
                 "Xrow row row_source vdd 0 sg13g2_buf_1",
                 "Xrow_gate row_b row high high vdd 0 sg13g2_nand3_1",
                 "Xrow_driver ramp row_b vdd 0 sg13g2_inv_4",
                 "Vrelease release_source 0 pwl 0 0 100p 0 150p {vdd}",
                 "Xrelease release release_source vdd 0 sg13g2_buf_4",
                 self.column_line("Xramp", "blf", "blbf", "ramp", "low", "f").replace(" high high ", " release release ", 1),
                 *self.storage_ic("xramp", zero_rows=()),
                 "* the row's other loads, a second drawn column and the other 14 columns",
                 self.column_line("Xramp_other", "blo", "blbo", "ramp", "low", "o").replace(" high high ", " low low ", 1),
                 "Xramp_array ramp " + " ".join(["low"] * (CELLS - 1)) + " high high low low vdd 0 array_load",
                 ".control",
                 f"tran 2p {RAMP_AT_PS + RAMP_SPAN_PS}p",
                 f"meas tran cell_a find i(vblbr) at={CURRENT_AT_PS}p",
                 "let cell_ua = -1e6 * cell_a",
                 'echo "cell_ua = $&cell_ua"',
                 f"meas tran row_half when v(ramp)={0.5 * self.vdd} rise=1",
                 f"meas tran start_bl find v(blf) at={RAMP_AT_PS - 20}p",
                 f"meas tran start_blb find v(blbf) at={RAMP_AT_PS - 20}p",
                 "let start_dv = start_bl - start_blb",
                 f"let lag_level = start_dv + {LAG_DV_MV * 1e-3}",
                 "let ramp_dv = v(blf) - v(blbf)",
                 f"meas tran lag_end when ramp_dv=$&lag_level rise=1 td={RAMP_AT_PS}p",
                 "let ramp_ps = (lag_end - row_half) * 1e12",
                 'echo "ramp_ps = $&ramp_ps"',
                 "ac lin 1 10meg 10meg",
                 "let bitline_ff = abs(imag(i(vblbl))) / (2 * pi * 10e6) * 1e15",
                 'echo "bitline_ff = $&bitline_ff"',
                 ".endc", ".end"]
        values = self.run("cell_bitline", lines, ["cell_ua", "bitline_ff", "ramp_ps"])
        linear_ps = read_model.discharge_ps(values["bitline_ff"], LAG_DV_MV, values["cell_ua"])
        values["lag_ps"] = values["ramp_ps"] - linear_ps
        return values

    def word_line(self):
        """Row 0 rising through a kit buffer after the cells settle from their initial state."""
        return ["* open row 0 through a kit buffer",
                f"Vword word_source 0 pwl 0 0 {WORD_AT_PS}p 0 {WORD_AT_PS + 50}p {{vdd}}",
                "Xword word word_source vdd 0 sg13g2_buf_4"]

    def cell_spread(self):
        """Read current of row 0 in CURRENT_SAMPLES columns, each with its own mismatch draw."""
        lines = ["Cell current over mismatch", *self.includes(self.mismatch), *self.levels(), *self.word_line()]
        control = [".control", f"tran 2p {CURRENT_AT_PS}p"]
        names = []
        for sample in range(CURRENT_SAMPLES):
            lines += [self.column_line(f"Xs{sample}", f"bl{sample}", f"blb{sample}", "word", "low", f"s{sample}"),
                      f"Vbl{sample} bl{sample} 0 {{vdd}}", f"Vblb{sample} blb{sample} 0 {{vdd}}"]
            lines += self.storage_ic(f"xs{sample}", zero_rows=())
            control += [f"meas tran cell{sample}_a find i(vblb{sample}) at={CURRENT_AT_PS}p",
                        f"let cell{sample}_ua = -1e6 * cell{sample}_a",
                        f'echo "cell{sample}_ua = $&cell{sample}_ua"']
            names.append(f"cell{sample}_ua")
        values = self.run("cell_spread", lines + control + [".endc", ".end"], names)
        return [values[name] for name in names]

    def noise(self):
        """Input-referred noise of the amplifier from .noise at the start of its evaluation.

        SAE is high, both inputs sit 30 mV below the supply and both outputs are held at the
        supply, as the resets leave them, so the stage is the input pair into the latch devices.
        A held output lets .noise see a linear stage; the latch regenerating at its balanced
        point gave a gain near zero and a meaningless input noise. The output is the
        differential current into the holding sources, read through noiseless transresistors.
        ngspice's devices are silent in transient, so this stands in for the noise of a firing.
        """
        lines = ["Sense amplifier noise", *self.includes(self.header), *self.levels(),
                 "Xsense sense high_source vdd 0 sg13g2_buf_4",
                 "Xamp bl blb " + " ".join(["low"] * CELLS) + " high high low low low sense sb rb "
                 "low low low low low low vdd 0 column",
                 "Vbl bl 0 dc {vdd-0.03} ac 1", "Vblb blb 0 dc {vdd-0.03}",
                 "Vsb vdd sb 0", "Vrb vdd rb 0",
                 "Hsb out_sb 0 Vsb 1", "Hrb out_rb 0 Vrb 1",
                 *self.storage_ic("xamp", zero_rows=()),
                 ".control",
                 f"noise v(out_sb, out_rb) vbl dec 10 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
                 "setplot noise2",
                 "let noise_mv = inoise_total * 1000",
                 'echo "noise_mv = $&noise_mv"',
                 ".endc", ".end"]
        return self.run("noise", lines, ["noise_mv"])["noise_mv"]

    def replica(self):
        """Replica fall to the trip and the SAE chain, RWL from a copy of the control's last
        two stages and SAE on two drawn columns and the lumped other 14."""
        lines = ["Replica and sense-enable chain", *self.includes(self.header), *self.levels(),
                 "* precharge released, then RWL",
                 "Vrelease release_source 0 pwl 0 0 100p 0 150p {vdd}",
                 "Xrelease release release_source vdd 0 sg13g2_buf_1",
                 f"Vlaunch launch_source 0 pwl 0 0 {RWL_AT_PS}p 0 {RWL_AT_PS + 50}p {{vdd}}",
                 "Xlaunch launch launch_source vdd 0 sg13g2_buf_2",
                 "Xrwl_gate rwl_b launch high high vdd 0 sg13g2_nand3_1",
                 "Xrwl_driver rwl rwl_b vdd 0 sg13g2_inv_4",
                 "Xreplica rwl release high sae vdd 0 replica",
                 "* SAE load",
                 self.column_line("Xsae0", "bl0", "blb0", "low", "sae", "0").replace(" high high ", " low low ", 1),
                 self.column_line("Xsae1", "bl1", "blb1", "low", "sae", "1").replace(" high high ", " low low ", 1),
                 "Xsae_array " + " ".join(["low"] * CELLS) + " low low low sae vdd 0 array_load",
                 ".control",
                 f"tran 2p {RWL_AT_PS + REPLICA_SPAN_PS}p",
                 f"meas tran rwl_half when v(rwl)={0.5 * self.vdd} rise=1",
                 f"meas tran trip_half when v(xreplica.trip)={0.5 * self.vdd} rise=1",
                 f"meas tran sae_half when v(sae)={0.5 * self.vdd} rise=1",
                 "meas tran rbl_trip find v(xreplica.rbl) at=$&trip_half",
                 "let replica_ps = (trip_half - rwl_half) * 1e12",
                 "let chain_ps = (sae_half - trip_half) * 1e12",
                 f"let trip_mv = ({self.vdd} - rbl_trip) * 1e3",
                 'echo "replica_ps = $&replica_ps"',
                 'echo "chain_ps = $&chain_ps"',
                 'echo "trip_mv = $&trip_mv"',
                 ".endc", ".end"]
        return self.run("replica", lines, ["replica_ps", "chain_ps", "trip_mv"])

    def read_inputs(self, copies=1):
        """Clock edges, and the sources of two reads at 250 MHz with a set of kit buffers for
        each copy of the circuit: CAL clears the registers first, EN is high, WE and the data
        low. Copy k's buffered inputs carry the suffix k, the only copy's none."""
        vdd = self.vdd
        edges = [FIRST_EDGE_NS + PERIOD_NS * index for index in range(len(READ_WORDS))]
        address = {bit: [(0.0, vdd * ((READ_WORDS[0] >> bit) & 1))] for bit in range(4)}
        for edge, word in zip(edges[1:], READ_WORDS[1:]):
            for bit in range(4):
                level = vdd * ((word >> bit) & 1)
                if level != address[bit][-1][1]:
                    change = edge - 0.5 * PERIOD_NS
                    address[bit] += [(change, address[bit][-1][1]), (change + 0.05, level)]
        lines = ["VDD VDD 0 {vdd}",
                 f"Vclk clk_src 0 pulse 0 {{vdd}} {FIRST_EDGE_NS}n 50p 50p 1.95n {PERIOD_NS}n",
                 f"Vcal cal_src 0 pwl 0 {{vdd}} {CAL_LOW_NS}n {{vdd}} {CAL_LOW_NS + 0.05}n 0",
                 "Ven en_src 0 dc {vdd}"]
        for bit in range(4):
            points = " ".join(f"{t:.3f}n {v:.4f}" for t, v in address[bit])
            lines.append(f"Va{bit} a{bit}_src 0 pwl {points}")
        for copy in range(copies):
            suffix = str(copy) if copies > 1 else ""
            lines += [f"XBCLK{suffix} CLK{suffix} clk_src VDD 0 sg13g2_buf_2",
                      f"XBCAL{suffix} CAL{suffix} cal_src VDD 0 sg13g2_buf_1",
                      f"XBEN{suffix} EN{suffix} en_src VDD 0 sg13g2_buf_1",
                      f"XBWE{suffix} WE{suffix} 0 VDD 0 sg13g2_buf_1",
                      f"XBD0{suffix} DIN0{suffix} 0 VDD 0 sg13g2_buf_1",
                      f"XBD1{suffix} DIN1{suffix} 0 VDD 0 sg13g2_buf_1"]
            lines += [f"XBA{bit}{suffix} A{bit}{suffix} a{bit}_src VDD 0 sg13g2_buf_1" for bit in range(4)]
        return edges, lines

    def lead(self):
        """RWL and the read word line of the slice's registers, control, decoder and replica
        alone, with no data column and the load of all 16 on every shared line, in the two
        reads of the slice read."""
        edges, inputs = self.read_inputs()
        stop = edges[-1] + 0.5 * PERIOD_NS
        half = 0.5 * self.vdd
        lines = ["Row path and replica word line for the model", *self.includes(self.header), *inputs,
                 ".option klu", "Xlead CLK EN WE CAL A0 A1 A2 A3 DIN0 DIN1 VDD 0 lead_block",
                 ".control", "save CLK xlead.rwl " + " ".join(f"xlead.wl{word}" for word in READ_WORDS),
                 f"tran 2p {stop:.3f}n 0 10p"]
        names = []
        for index, (edge, word) in enumerate(zip(edges, READ_WORDS)):
            start = f"td={edge - 0.5:.3f}n"
            lines += [f"meas tran m_clk{index} when v(clk)={half} rise=1 {start}",
                      f"meas tran m_rwl{index} when v(xlead.rwl)={half} rise=1 {start}",
                      f"meas tran m_wl{index} when v(xlead.wl{word})={half} rise=1 {start}"]
            for name in ("clk", "rwl", "wl"):
                lines.append(f'echo "{name}{index}_v = $&m_{name}{index}"')
                names.append(f"{name}{index}_v")
        values = self.run("lead", lines + [".endc", ".end"], names)
        return [{"lead_ps": 1e12 * (values[f"wl{index}_v"] - values[f"rwl{index}_v"]),
                 "clk_rwl_ps": 1e12 * (values[f"rwl{index}_v"] - values[f"clk{index}_v"]),
                 "clk_wl_ps": 1e12 * (values[f"wl{index}_v"] - values[f"clk{index}_v"])}
                for index in range(len(READ_WORDS))]

    def die_spread(self, clk_sae_ns, copies):
        """The first read's sensing window, SAE less the word line at mid-rail, in copies of the
        lead deck's circuit, each with its own mismatch draw. The deck stops DIE_MARGIN_NS past
        the nominal SAE, clk_sae_ns after the edge."""
        if copies < 2:
            raise BenchError("a spread needs at least two copies")
        edges, inputs = self.read_inputs(copies)
        word = READ_WORDS[0]
        half = 0.5 * self.vdd
        lines = ["Row path, replica and SAE chain over mismatch", *self.includes(self.mismatch), *inputs,
                 ".option klu"]
        saved = " ".join(f"xlead{copy}.wl{word} xlead{copy}.sae" for copy in range(copies))
        control = [".control", f"save {saved}",
                   f"tran 2p {edges[0] + clk_sae_ns + DIE_MARGIN_NS:.3f}n 0 10p"]
        names = []
        for copy in range(copies):
            lines.append(f"Xlead{copy} CLK{copy} EN{copy} WE{copy} CAL{copy} A0{copy} A1{copy} A2{copy} A3{copy} "
                         f"DIN0{copy} DIN1{copy} VDD 0 lead_block")
            start = f"td={edges[0] - 0.5:.3f}n"
            control += [f"meas tran m_wl{copy} when v(xlead{copy}.wl{word})={half} rise=1 {start}",
                        f"meas tran m_sae{copy} when v(xlead{copy}.sae)={half} rise=1 {start}",
                        f"let window{copy}_ps = (m_sae{copy} - m_wl{copy}) * 1e12",
                        f'echo "window{copy}_ps = $&window{copy}_ps"']
            names.append(f"window{copy}_ps")
        values = self.run("die_spread", lines + control + [".endc", ".end"], names)
        return [values[name] for name in names]

    def read(self):
        """Two reads of the slice, drawn columns, replica, control, decoder and registers."""
        vdd = self.vdd
        edges, inputs = self.read_inputs()
        stop = edges[-1] + PERIOD_NS + 0.2
        lines = ["Slice read for the model", *self.includes(self.header), *inputs, ".option klu"]
        lines += ["Xslice CLK EN WE CAL A0 A1 A2 A3 DIN0 DIN1 DOUT0 DOUT1 VDD 0 slice",
                  "XLOAD0 DOUT0_LOAD DOUT0 VDD 0 sg13g2_buf_1", "XLOAD1 DOUT1_LOAD DOUT1 VDD 0 sg13g2_buf_1",
                  "XWDOUT0 DOUT0 0 cparasitic c=10f", "XWDOUT1 DOUT1 0 cparasitic c=10f",
                  "* column 0 reads a 0 from the first word and a 1 from the second"]
        lines += self.storage_ic("xslice.xcolumn0", zero_rows=(READ_WORDS[0],))
        lines += self.storage_ic("xslice.xcolumn1", zero_rows=(READ_WORDS[1],))
        half = 0.5 * vdd
        control = [".control",
                   "save VDD CLK DOUT0 DOUT1 xslice.sae xslice.rwl xslice.xreplica.rbl xslice.xreplica.trip",
                   "save xslice.bl0 xslice.blb0 xslice.bl1 xslice.blb1 "
                   + " ".join(f"xslice.wl{word}" for word in READ_WORDS),
                   f"tran 2p {stop:.3f}n 0 10p"]
        names = []
        for index, (edge, word) in enumerate(zip(edges, READ_WORDS)):
            start = f"td={edge - 0.5:.3f}n"
            control += [
                f"meas tran m_rwl{index} when v(xslice.rwl)={half} rise=1 {start}",
                f"meas tran m_wl{index} when v(xslice.wl{word})={half} rise=1 {start}",
                f"meas tran m_trip{index} when v(xslice.xreplica.trip)={half} rise=1 {start}",
                f"meas tran m_sae{index} when v(xslice.sae)={half} rise=1 {start}",
                f"meas tran m_rbl{index} find v(xslice.xreplica.rbl) at=$&m_trip{index}",
                f"meas tran m_bl{index} find v(xslice.bl0) at=$&m_sae{index}",
                f"meas tran m_blb{index} find v(xslice.blb0) at=$&m_sae{index}",
                f"meas tran m_dout{index} find v(dout0) at={edge + PERIOD_NS - 0.1:.3f}n",
                f"meas tran m_clk{index} when v(clk)={half} rise=1 {start}",
            ]
            quantities = ["rwl", "wl", "trip", "sae", "rbl", "bl", "blb", "dout", "clk"]
            # time both outputs of the second read, DOUT0 rising from word 5's 0 to word 6's 1
            # and DOUT1 falling
            if index == len(READ_WORDS) - 1:
                control += [f"meas tran m_rise{index} when v(dout0)={half} rise=1 td={edge:.3f}n",
                            f"meas tran m_fall{index} when v(dout1)={half} fall=1 td={edge:.3f}n"]
                quantities += ["rise", "fall"]
            for name in quantities:
                control.append(f'echo "{name}{index}_v = $&m_{name}{index}"')
                names.append(f"{name}{index}_v")
        values = self.run("read", lines + control + [".endc", ".end"], names)
        reads = []
        for index, word in enumerate(READ_WORDS):
            get = lambda name: values[f"{name}{index}_v"]  # noqa: E731
            expected = 0 if index == 0 else 1
            if (get("dout") > half) != bool(expected):
                raise BenchError(f"read of word {word} gave DOUT0 {get('dout'):.3f} V, not {expected}")
            reads.append({
                "lead_ps": 1e12 * (get("wl") - get("rwl")),
                "trip_mv": 1e3 * (vdd - get("rbl")),
                "chain_ps": 1e12 * (get("sae") - get("trip")),
                "replica_ps": 1e12 * (get("trip") - get("rwl")),
                "dv_sim_mv": 1e3 * (get("blb") - get("bl")) * (1 if index == 0 else -1),
            })
            if f"rise{index}_v" in values:
                reads[-1]["read_rise_ns"] = 1e9 * (get("rise") - get("clk"))
                reads[-1]["read_fall_ns"] = 1e9 * (get("fall") - get("clk"))
                reads[-1]["read_ns"] = max(reads[-1]["read_rise_ns"], reads[-1]["read_fall_ns"])
        return reads


def trim_step(column):
    """Offsets at magnitudes 0 and 15 on both signs, by the offset bench's own firing."""
    codes = {"zero": 0, "plus": sa_offset.FULL_MAGNITUDE,
             "minus": sa_offset.SIGN_BIT | sa_offset.FULL_MAGNITUDE}
    grid = 2 * TRIM_BRACKET_MV / 2 ** TRIM_BISECTION_STEPS
    searches = {}
    for name, (centre, half) in TRIM_PREDICTED.items():
        searches[name] = sa_offset.Bisection(centre - half, centre + half, round(math.log2(2 * half / grid)))
    widened = set()

    # bisect the three codes together, one firing each a transient
    while not all(search.done for search in searches.values()):
        active = [name for name in codes if not searches[name].done]
        fired = column.fire([(codes[name], searches[name].probe) for name in active])
        for name, result in zip(active, fired):
            searches[name].update(result["dout"])
            if sa_offset.at_edge(searches[name]) and name not in widened:
                print(f"# model: code {codes[name]} left its bracket, wide bracket", file=sys.stderr, flush=True)
                searches[name] = sa_offset.Bisection(-TRIM_BRACKET_MV, TRIM_BRACKET_MV, TRIM_BISECTION_STEPS)
                widened.add(name)
        print(f"# model: trim bisection, transient {column.runs}", file=sys.stderr, flush=True)
    offsets = {name: search.result() for name, search in searches.items()}
    plus = abs(offsets["plus"] - offsets["zero"])
    minus = abs(offsets["minus"] - offsets["zero"])
    return {"step_mv": max(plus, minus) / sa_offset.FULL_MAGNITUDE, "range_mv": min(plus, minus),
            "offset_zero_mv": offsets["zero"], "transients": column.runs, "wide_brackets": len(widened)}


def sense_and_output(column, dv_mv):
    """SAE to the amplifier's falling output and on to DOUT at trim code 0, for a read of dv_mv
    either way, each firing changing DOUT: the firings, DOUT rising and then falling, and the
    split of the slower."""
    fired = column.fire([(0, dv_mv), (0, -dv_mv)], resolve=True, output=True)
    if fired[0]["dout"] != 1 or fired[1]["dout"] != 0:
        raise BenchError(f"a {dv_mv:.1f} mV differential was read wrong at code 0")
    try:
        return fired, read_model.slowest_split(fired)
    except read_model.ModelError as error:
        raise BenchError(f"output path: {error}") from None


def report(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read model bench")
    parser.add_argument("--die-copies", type=int, default=DIE_SAMPLES,
                        help="mismatch copies of the periphery in the die-spread deck")
    options = parser.parse_args(argv)
    keys = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "PDK_ROOT")
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run this bench through signoff)")
    started = time.monotonic()
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    simulator = Simulator(workdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)

    # measure the blocks
    parameters = {"replica_cells": simulator.replica_cells}
    cell = simulator.cell_and_bitline()
    for name in ("cell_ua", "bitline_ff", "lag_ps"):
        parameters[name] = cell[name]
    samples = simulator.cell_spread()
    parameters["cell_sigma_ua"] = float(np.std(samples, ddof=1))
    parameters.update(simulator.replica())
    parameters["noise_mv"] = simulator.noise()
    column = sa_offset.Column(workdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
    trim = trim_step(column)
    parameters["step_mv"] = trim["step_mv"]
    parameters["range_mv"] = trim["range_mv"]
    parameters["offset_sigma_mv"] = offset_sigma_estimate()

    # time the row path and RWL alone, for the lead and the launch of the timed read
    leads = simulator.lead()
    parameters["lead_ps"] = leads[-1]["lead_ps"]
    parameters["clk_rwl_ps"] = leads[-1]["clk_rwl_ps"]

    # measure the sensing window's spread over mismatch, common to a die's columns
    clk_sae_ns = 1e-3 * (parameters["clk_rwl_ps"] + parameters["replica_ps"] + parameters["chain_ps"])
    windows = simulator.die_spread(clk_sae_ns, options.die_copies)
    parameters["die_window_sigma_ps"] = float(np.std(windows, ddof=1))

    # fire the amplifier with the model's own differential, through the output latch
    dv_mv = read_model.dv_at_sae(parameters["cell_ua"], parameters["bitline_ff"], parameters["replica_ps"],
                                 parameters["chain_ps"], parameters["lead_ps"], parameters["lag_ps"])
    firings, (parameters["resolution_ps"], parameters["output_ps"]) = sense_and_output(column, dv_mv)

    # read through the slice for the transistors' differential, printing its own lead only
    reads = simulator.read()
    timed = reads[-1]

    # predict and compare
    try:
        predicted = read_model.predict(parameters)
    except read_model.ModelError as error:
        raise BenchError(f"model: {error}") from None
    for name in read_model.PARAMETERS:
        report(name, float(parameters[name]))
    for index, sample in enumerate(samples):
        report(f"cell_sample{index}_ua", sample)
    for index, window in enumerate(windows):
        report(f"die_window{index}_ps", window)
    report("offset_zero_mv", trim["offset_zero_mv"])
    report("trim_transients", trim["transients"], 0)
    report("trim_wide_brackets", trim["wide_brackets"], 0)
    report("dv_first_read_mv", reads[0]["dv_sim_mv"])
    report("clk_wl_ps", leads[-1]["clk_wl_ps"])
    report("read_lead_ps", timed["lead_ps"])
    report("read_replica_ps", timed["replica_ps"])
    report("read_chain_ps", timed["chain_ps"])
    report("read_trip_mv", timed["trip_mv"])
    for name, value in predicted.items():
        report(name, value)
    report("dv_sim_mv", timed["dv_sim_mv"])
    report("dv_error_mv", abs(predicted["dv_model_mv"] - timed["dv_sim_mv"]))
    for name, firing in zip(("rise", "fall"), firings):
        report(f"sae_dout_{name}_ps", firing["resolution_ps"] + firing["output_ps"])
    report("read_rise_ns", timed["read_rise_ns"])
    report("read_fall_ns", timed["read_fall_ns"])
    report("read_ns", timed["read_ns"])
    report("run_s", time.monotonic() - started, 1)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
