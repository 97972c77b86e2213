Design notes
============

Each design failure met while building the macro is kept here with its cause and its fix. Figures
are from schematic simulations at the corner named, except in the Layout section, whose figures
come from the extracted column. A figure that names the CI run of commit 3ddf34e comes from that
run. A figure that names a bench comes from one ``signoff sim`` run of that bench made before
the landing that added it. The remaining figures come from scratch decks run while each block
was designed, which are not kept in the repository, so they cannot be rerun from it.

Bitcell
-------

The planted width swap changed nothing
   The first cut had access and pull-down devices both 0.15 um wide, so exchanging their widths
   left the cell unchanged and the planted fault could not fail the read SNM row. The pull-down was
   widened to 0.25 um (cell ratio 3.3), which also raised the SNM at fs_hot.

The first butterfly measure found squares outside the butterfly
   Forcing one node to the other plus a diagonal sweep pushed the forced node beyond the supply
   when the read-disturbed low level was high, and the square search then counted regions that no
   curve closed. A cell with the width swap read 301 mV where its true margin is about 4.5 mV, and
   fs_hot read 119 to 131 mV against about 76 mV. The bench now sweeps each node from 0 to VDD on
   the same instance, and ``benches/snm.py`` counts only lobes closed by crossings at both ends.

Writes were slow through long devices
   A 0.3/1.0 um pull-down loaded the storage node so much that a write took 0.94 ns at sf_cold.
   The pull-down and pull-up were made narrower and the access device was shortened to 1.2 um,
   which raised the read current to 13.4 uA at tt.

Array leakage is far above the stretch row
   The leakage bench gives 4885 nA for the array at ff_cold and 100 C in the CI run of commit
   3ddf34e, against the stretch row's 300 nA, or 18.6 nA a cell (a scratch split gave 8.9 nA
   through the off access device and 9.8 nA through the other two off devices). The plan assumed
   1.1 nA a cell. The row gates nothing and is printed.

Read margin was thin at fs_hot
   At a cell ratio of 2.9 the read SNM at fs_hot was 68 mV (mean minus three sigma). The ratio
   was raised to 3.3, which gives 78 mV.

Sense amplifier and trim
------------------------

The untrimmed offset sigma was about 35 mV
   With a 2u/0.26u input pair and 1u/0.13u latch NMOS, the inner nodes collapsed before the
   outputs moved and the latch threshold reached the input at about 1.75 times. The input pair
   is now 4u/0.13u (W·L of 0.52 um²) and the latch NMOS 2.5u/0.4u, which brings the sigma to 11 to
   16 mV over tt, ss_hot and ff_cold. That is still above the 10 mV budget (see the pending list).

A long source switch trimmed the wrong way
   With a finger's current set by a long switch (0.8 to 2.5 um), the charge held on the finger's
   source node flowed back into the inner node at sense enable and outweighed the finger's
   current. A unit was then made three minimum devices in series (bitline gate, magnitude switch,
   sign switch), about 1 % of the input device's current, which is close to linear.

A shared sign switch compressed the trim range
   One sign switch a side left the selected fingers of the off side on a floating node, whose
   charge set most of the step. One unit moved the offset by 0.4 to 6 mV depending on the sample,
   some ranges fell to 19 to 28 mV, and the first firing after a code change was off by up to
   20 mV. Every finger now has its own sign switch.

A sign switch directly under the bitline finger added offset
   The channel charge of the enabled switches gave 40 to 120 mV of offset from the sign bit
   alone. The sign switch was moved below the magnitude switch.

The search left up to one whole step
   Keeping the largest magnitude that does not flip the decision leaves a residual between 0 and
   one local step. The first CI run measured steps of 4.7 to 5.9 mV at ff_cold, and the trimmed
   offset reached 6.9 mV. The amplifier now has a CAL input and a half-unit finger a
   side, enabled while CAL is high on the side opposite the sign. Every trial of the search is
   therefore decided half a step further on, and the code kept when CAL falls is within half a
   step of zero. The calibration logic is unchanged, and the macro's CAL input reaches every
   column.

Fingers gated by their own bitline lost their effect at ss_hot
   With its gate on the bitline, an enabled finger pulled its own bitline down at sense enable,
   which cancelled part of its current. The step was 2.0 to 2.3 mV at ss_hot and 4.8 to 5.6 mV at
   ff_cold (2 samples each), so no size gave 45 mV of range at ss_hot and a small enough step at
   ff_cold. The current device of each unit now has its gate on VDD, and the two switches are
   0.2 um long to set the step. The trim then adds no gate to the bitlines. With 12 samples
   (schematic) the step is 3.55 to 3.87 mV at ss_hot and 6.97 to 7.77 mV at ff_cold, whose means
   differ by a factor of 1.96, and the range on the shorter side is 53.3 to 58.0 mV at ss_hot.

A minimum sign inverter sagged during each firing
   The channel charge of the BL side's sign switches pulled T4B down at sense enable, and the BL
   side reached only 60 to 75 % of the BLB side's range in nominal runs at ss_hot. The inverter
   is now 0.6 um (NMOS) and 1.2 um (PMOS), and with 0.13 um switches both sides then gave 64.5 mV
   at ss_hot (nominal devices).

Offset yield at the corners with the extreme steps
   ``make offset-yield`` runs the trim search on 100 samples at ss_hot and at ff_cold. One run
   of its command with 8 cores, on the commit after ac51c26, finished the 100 samples at ss_hot
   and 45 of the 100 at ff_cold before it was stopped for lack of time. At ss_hot no sample
   exceeded 8 mV (worst trimmed offset 2.375 mV), the largest untrimmed offset was 36.4 mV and
   the smallest range on the shorter side 51.0 mV. In the 45 samples at ff_cold no sample
   exceeded 8 mV (worst 4.625 mV), the largest untrimmed offset was 31.9 mV and the smallest
   range 102.0 mV.

Equal cells on floating bitlines are learned as offset
   In a calibration firing the bitlines float for about 0.7 ns before SAE. When all 16 cells of a
   column hold the same bit, the access devices on one side leak that bitline down, and the search
   trims the leak as if it were offset. You can run the case with the ``sa_offset_equal`` bench,
   which searches with 16 equal cells on bitlines released 0.7 ns before SAE (no level switches)
   and then measures with alternate data. At fs_hot (12 samples, schematic) the offset at the code
   found this way reaches 9.4 mV, and 2 samples exceed the 8 mV limit. The bench floats the
   bitlines from VDD in these trials while reads sense about 30 mV lower, so part of the error can
   come from the common mode rather than the leak. The amplifier cannot tell the leak from its
   own offset. Holding the equalizer on in calibration firings until just before SAE would
   remove the leak's differential.

The output latch loaded the amplifier by its state
   With SB and RB on the NAND2 A pins, the load depended on the stored value and the amplifier
   repeated its last decision even at 64 mV of input. The B pins left 7.5 mV toward the last
   decision. A kit buffer on SB and on RB removed it (0.125 mV with either stored state).

Level switches of the trim bench lifted the bitlines
   The bench switches that set the two bitline levels injected 19 mV when they opened. They now
   open over 0.3 ns, so their charge returns mostly to the level sources.

The first firing after a code change differs
   The first firing after the operating point or a code change does not match continuous
   operation, so every measured firing of the offset bisection follows one settle firing at its
   own code. The trim search itself keeps the calibration logic's three firings without a settle
   firing, as the logic does, with CAL high. Every offset is then measured with CAL low.

Read timing
-----------

The replica word line led by 278 ps
   RWL was two gate stages after the dummy bit against six for a word line, so sense enable fired
   about 50 ps after the word line, at about 15 mV of differential. RWL now comes from a twin of
   the WL_EN gate followed by a copy of the row gate and driver, and the last inverter sets the
   lead to about 165 ps at tt, which gives 65 to 68 mV.

Sense enable stayed high into the next cycle
   A long pull-down on the replica bitline cleared the trip node in about 2 ns, so SAE fell only
   0.4 ns before the next edge at tt. The trip stage now has a reset device driven from the
   inverted PCH_B, and no pull-down on the replica bitline.

The replica bitline was heavier than a data bitline
   The trip NMOS gate sat on the replica bitline in inversion, and the line had 16.9 fF against
   13.6 fF for a data bitline. That gate was removed and copies of the data bitline's own loads
   (a sense-amplifier input device and an idle write-driver drain) were added, which match the two
   lines within 0.1 fF at tt. The copy of the input device must follow any change of the
   amplifier's input pair.

The cycle ended late
   Waiting for the dummy flip-flop's reset left the word line high about 600 ps after SAE. The
   reset signal DRST_B now closes the WL_EN, RWL and precharge-release gates directly.

The trip point is lower than planned
   The trip stage is a PMOS with a reset, not a static inverter, and its output passes mid-rail
   with the replica bitline near 0.4 V at tt because the line is still falling fast. The
   replica term of the differential, ΔV_trip/16, is therefore the larger one, and the plan's
   estimate of its share does not hold. The differential at sense enable is still 48 to 78 mV over
   the five corners in the periphery bench.

The replica cells were weaker than the data cell
   The replica's access devices were 1.5 um long and its pull-downs 0.15 um wide, against the
   data cell's 1.2 um and 0.25 um, and the differential leaned on that weaker current. With the
   data cell's devices and the old lead, SAE fired 66 ps after the word line at tt, on 5 mV.
   REN now drives a copy of WL_EN's load plus one nand3 input, which brings the lead to about
   120 ps at tt. Each extra input moves the differential by about 7 mV at tt.

The differential at sf_cold is about 0.7 of tt's
   The trip PMOS switches earlier where PMOS is fast and the supply is low, so the replica term
   shrinks at sf_cold while the cell current falls too. The lead is therefore set so that tt
   sits near 70 mV rather than 60 mV, which keeps sf_cold above the 40 mV floor. Reads that
   follow a write get 4 to 10 mV more than reads that follow a read, so ff_cold is the corner
   that approaches 100 mV.

The replica bitline outweighed the data bitline by 2 fF
   Once the write driver's data gate left the bitline (see below), a data bitline measured
   13.4 fF at tt against 15.4 fF for the replica with a whole input-device copy. The copy is now
   half an input device. The ``replica_cap`` bench steps both lines by 100 mV and compares their
   charge, after taking out the leakage, which at fs_hot is about 8 % of the replica's charge.

The word line stayed high 0.4 ns after SAE
   The rows closed through DRST_B, WL_EN and the predecoder, so the selected cell kept pulling
   its bitline while the amplifier's kickback pulled both lines down. WL_END_B, the inverted
   SAE, now gates the last decoder stage, and the word line falls 141 to 324 ps after SAE. SAE
   falls only after the dummy word line, a copy of the whole row path, so the predecoder is
   closed before WL_END_B returns high.

The slice benches give these read figures (``slice_read``, one run a corner, schematic). The
differential is the smallest and largest of four reads of two columns.

======= ============ ========== =========== ============ ======== =============
Corner  ΔV at SAE    CLK to WL  CLK to SAE  CLK to DOUT  RWL lead WL after SAE
======= ============ ========== =========== ============ ======== =============
tt      66 to 72 mV  0.82 ns    0.96 ns     1.34 ns      120 ps   207 ps
ss_hot  56 to 61 mV  1.30 ns    1.53 ns     2.15 ns      201 ps   324 ps
ff_cold 74 to 84 mV  0.56 ns    0.66 ns     0.91 ns      79 ps    141 ps
sf_cold 44 to 49 mV  1.05 ns    1.19 ns     1.68 ns      163 ps   257 ps
fs_hot  70 to 80 mV  1.05 ns    1.25 ns     1.73 ns      151 ps   261 ps
======= ============ ========== =========== ============ ======== =============

Write and control
-----------------

Writes and calibration share the read's start. The registered WE holds the replica bitline
precharged (RPCH_B, the precharge release ANDed with WEQN) and the SAE driver's first stage is
a NAND of the trip node and WEQN, so SAE stays low through a write of any length. CAL gates EN
and WE ahead of their registers, so a calibration cycle is a read with every word line low.

Sense enable fired inside a long write
   PCH_B stays released through a write's high phase and RWL stays low, so the replica bitline
   floated and leaked to the trip point, about 100 ns after release at fs_hot and 30 ns at ff,
   1.08 V and 100 C. The amplifiers then fired on the written bitlines and DOUT moved. The
   replica bitline is now precharged in every write and the trip reset is held there. In the
   ``sae_write_hold`` bench, whose write keeps the clock high for 300 ns, SAE rises at most
   2.2 mV at any corner (0.3 mV at ff, 1.08 V and 100 C) and DOUT does not move.

A reset tore the write in flight
   EN and WE were cleared through CALB, so CAL rising 0.2 ns after a write edge collapsed WL_EN
   and WDEN before the word line was fully up, and WEQN launched RWL into the write. EN and WE
   are now gated by CAL ahead of their registers with kit nor2b gates, so the cycle in flight
   finishes. In the ``reset_in_write`` bench at ss_hot the word line stays high 1.58 ns
   against a flip time of 0.64 ns, and the word is written at every corner.

A read after a write of the same bit lost differential
   The data gate sat next to the bitline, so in a read with DIN low it connected the stack node,
   discharged by the last write, to the bitline. WDEN now gates the device on the bitline. The
   ``write_read`` bench writes a word, reads it twice, writes the opposite word and reads it
   twice. A read after a write now gets 4.0 to 9.7 mV more than the read after it. With the old
   order, a run of this bench at ss_hot gave the read of a 1 after a write of 1 about 9 mV less
   than the read of a 0, which the bench reports as a loss of only 2.4 mV because the second read
   is itself lower.

The selected cell through a read
   The ``read_disturb`` bench reads a written word twice with five fixed-seed mismatch samples
   at ff_cold and fs_hot. The storage nodes move by at most 150 mV at ff_cold and 116 mV
   at fs_hot, and every sample keeps its word. The bitlines still swing 677 to 703 mV at ff_cold and
   529 to 550 mV at fs_hot, mostly from the amplifier's kickback, which pulls both lines down
   together.

Crossings
---------

``make crossings`` runs each block's shortest bench at the crossings of the ranges, outside CI:
slow and cold (ss, 1.08 V, 0 C), fast and hot at low supply (ff, 1.08 V, 100 C), and the
passives against the transistors (ss, 1.08 V, 100 C with bcs passives, and ff, 1.32 V, 0 C with
wcs passives). The table comes from one run of it on the schematic before this landing, with
nominal devices. No block stopped working and no project row was missed there, so no case was
added as a row.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - ``read_snm``, SNM (mV)
     - 228.7
     - 93.8
     - 172.3
     - 158.6
   * - ``sa_offset``, step and range (mV)
     - 4.13, 61.8
     - 6.17, 92.5
     - 4.07, 61.0
     - 6.95, 104.3
   * - ``read_current`` (uA)
     - 9.02
     - 10.24
     - 6.87
     - 21.0
   * - ``replica_cap``, data bitline and replica match
     - 13.5 fF, +1.1 %
     - 13.6 fF, +1.8 %
     - 13.0 fF, +1.1 %
     - 14.0 fF, +2.0 %
   * - ``precharge_restore``, restore (ns)
     - 0.28
     - 0.18
     - 0.28
     - 0.13
   * - ``write_flip``, flip (ns)
     - 0.37
     - 0.36
     - 0.47
     - 0.23
   * - ``sae_write_hold``, highest SAE in a 300 ns write (mV)
     - 1.1
     - 0.3
     - 1.8
     - 0.3
   * - ``slice_read``, differential at SAE (mV)
     - 51.8 to 55.7
     - 54.6 to 70.9
     - 60.2 to 65.0
     - 69.1 to 78.2
   * - ``slice_read``, CLK to DOUT (ns)
     - 2.09
     - 1.39
     - 2.13
     - 0.92

Calibration logic in co-simulation
----------------------------------

Ports wider than 32 bits hang or lose bits
   With one 82-bit output vector, ngspice's Icarus bridge (``ivlng``) stalled the transient at the
   first output event, and with 64 or 96 bits it delivered a wrong low word. Ports of 32 bits or
   fewer work. The co-simulation wrapper therefore splits its outputs into three ports of 18, 32
   and 32 bits, in the order that the bridge lists them.

Bridge delays default to a nanosecond
   ``d_cosim`` delays its outputs by 1 ns unless told otherwise. The delay is set to 0.25 ns, a
   kit flip-flop's clock-to-output time at tt, and the input bridge to 1 ps.

Benches
-------

The whole-macro runs are set by device evaluation
   About 4,000 PSP transistors cost about 0.1 s a time point, and with reltol=1e-4 the typical
   bench needed about 124 points a ns, about 35 minutes for 144 ns. The whole-macro decks set
   reltol=1e-3 and KLU, which halves the points, while the block benches keep 1e-4. In the CI
   run of commit 3ddf34e the typical bench took 16 minutes and the checkerboard 36 to 45 minutes
   a corner, and the whole CI 45.7 minutes on 8 cores.

The maximum time step did not set the run time
   At tt, with the first cut's netlists, the checkerboard took 42 minutes with a 50 ps maximum
   step and 41 minutes with 100 ps against 44 minutes with 25 ps in CI, and ``read_ns`` stayed
   at 1.311 ns, so the time step is set by the edges, not by the limit. Trapezoidal integration
   with a 50 ps limit took 34.5 minutes and gave 1.3095 ns and a smallest differential of
   69.7 mV against 69.2 mV. A reltol of 2e-3 took 35.4 minutes and moved ``read_ns`` by 5 ps.
   The whole-macro decks now use trapezoidal integration with reltol=1e-3 and a 50 ps limit.
   These runs were made one a core while other work loaded the machine, so the minutes compare
   only roughly.

A typed-out level with a title line broke the deck
   An included file is read as part of the deck, so the title line of ``column.sp`` became an
   element line and ngspice stopped with "not enough parameters". The levels now begin with a
   comment.

Data sampled 50 ms before the clock edge
   The first measurement script subtracted 0.05 from a time in seconds where 50 ps was meant, so
   every read was sampled at the start of the run. Its test with a known waveform caught it
   before any run was judged.

Layout
------

The data column is drawn by ``layout/column.py`` with KLayout's Python module. Run ``make
layout`` and you get one GDS file per leaf block in ``build/gds`` (``bitcell``, ``precharge``,
``write_driver``, ``sense_amp``) and ``column.gds``, whose top cell ``column`` holds 16 bitcells
above the precharge, the write driver and the trimmed sense amplifier. The sense amplifier is
regenerated from the list of device strips in ``layout/sense_amp.py``, so a change of its
schematic means a change of that list. ``layout/picture.py`` renders ``doc/column_layout.png``,
with the sense amplifier on the left.

.. image:: column_layout.png

Every device is drawn from plain layers (Activ, GatPoly, pSD, NWell, Cont and metal), not from
the kit's PCells, because the 0.15 um devices need contacts that the PCells leave out. The
bitcell uses the schematic's sizes under the ordinary logic rules. Its access and pull-down
devices share one vertical strip on each side, the two pull-ups sit in an N-well in the middle,
and the ends of the strips carry butted substrate and well ties, so every cell is tied and LU.b
holds everywhere. The bitlines run on Metal2, the word line on Metal1, VDD on Metal3 in the
middle and ground on Metal3 at both edges, which the cells in the next column share.

The sense amplifier stacks one device strip a 0.5 um slot, centred in the column. Each gate
has its contact on the left, each contact row leaves to the right, and every net is joined by
Metal3 spurs to its own Metal4 tracks. The tracks mirror about the middle of the column, so
each side of the latch sees the same neighbours, and P and Q lie side by side between two
ground tracks. The input pair is one strip in ABBA order with dummy poly at both ends, and
every trim finger keeps its BL side and its BLB side about one shared tail contact. The
magnitude lines and CAL join their two gates on Metal2 beside their own strip. The bitlines
stop below the input pair, which is the last device that they reach.

.. list-table:: Drawn column
   :header-rows: 1

   * - Figure
     - Value
   * - Cell pitch
     - 3.46 x 3.60 um
   * - Column
     - 3.46 x 132.56 um, of which the sense amplifier takes 67.00 um
   * - Bitline wire, extracted
     - 13.4 fF (BL), 14.7 fF (BLB)
   * - Bitline load with its devices
     - 21.6 fF at tt, 21.8 fF at ss_hot, 21.5 fF at ff_cold
   * - Wire on the amplifier's inner nodes P and Q
     - 30.5 fF and 29.2 fF, and 30.1 fF on the tail
   * - Read of a stored 0, differential at SAE
     - 100.4 mV at tt, 46.1 mV at ss_hot, 163.2 mV at ff_cold, all read correctly

The bitline load comes from the ``column_bitline`` bench and the read from ``column_read``,
both on the extracted column with the output latch as kit cells (``signoff/column.toml``, no
mismatch). The wire figures are the sums of the capacitors in ``build/extracted/column.spice``.
Every cell and the column have no error in the kit's DRC deck and match their schematics in
``signoff run signoff/column.toml --only drc,lvs``. Antenna and density rules were not run.

The rule script runs outside the sign-off tool
   ``layout/rules.py`` measures LU.b and the wide-metal spacing on ``build/gds/column.gds``.
   The sign-off tool refuses a command bench that does not read the extracted netlist, so
   ``make rules`` runs the script inside ``make test`` and fails on any violation. In the CI run
   of commit ac51c26 it found no violation, with the farthest N+ diffusion 13.85 um from a
   substrate tie.

The column level cannot be matched as written
   ``circuits/column.sp`` holds the output latch, which is kit cells and is not drawn, and the
   estimated wire loads (``cparasitic``), which have no drawn counterpart. LVS refuses both.
   The drawn top cell is therefore matched against ``layout/column.sp``, the same level without
   the latch and the wire loads, whose ports carry SB and RB out in place of DOUT. To use the
   extracted column inside the macro, you must place the latch beside it.

Ground rails beside the bitlines
   With ground on Metal2 next to each bitline, 0.26 um away over the whole column, the bitline
   load was 39 fF at tt against the 20 to 25 fF that the plan budgets. Ground moved to Metal3 rails at
   the cell edges, with a tall Metal2 step at each via for its minimum area, which brought the
   load to 27 fF at tt.

Bitlines through the whole sense amplifier
   The bitlines first ran to the bottom of the sense amplifier. They now stop at the input pair,
   and the trim fingers, whose gates moved from the bitlines to VDD, were placed below it. The
   load fell to 21.6 fF.

Unequal neighbours gave the amplifier an offset
   The sense-amplifier offset bench was run once at tt without mismatch on the extracted
   amplifier, through a trial configuration that is not kept. With tracks handed out in order
   (P beside the tail, Q beside SAE and a supply, SB beside SAE) the amplifier had 80 mV of
   offset where its schematic has 0.1 mV. Mirrored tracks with P and Q beside T4B and T4 left
   23 mV, and the offset moved by about 25 mV when only the sign bit changed, because the two
   sign lines are driven differently. With ground on both sides of P and Q, the sign inverter
   next to the fingers and the tracks mirrored, the offset is 3.1 mV and the search ends at
   2.1 mV.

The drawn amplifier trims half the schematic's range
   In the same runs the step is 2.8 mV (4.25 mV at most) and the range 42.3 mV, against 5.5 mV
   and 82.5 mV for the schematic, and the amplifier resolves in 208 ps against 107 ps. A
   separate run with ground between P and Q gave 41.5 mV, so the coupling between them is not
   the cause. The amplifier is 67 um tall, and P, Q and the tail each carry about 30 fF of wire
   that the schematic does not have. This is not mended; a shorter amplifier is the likely cure,
   and until then the range at tt is below the 45 mV that calibration needs.

Contacts on 0.15 um devices
   A contact needs 0.30 um of active, so a 0.15 um strip widens at each contact. The contact is
   kept 0.15 um from the gate, not the usual 0.11 um, so that the wide part stays 0.07 um from
   the gate's end cap.
