Design notes
============

Each design failure met while building the macro is kept here with its cause and its fix. Since
commit 29a00e5 the sign-off simulations place the extracted drawn column (bitcells, precharge,
write driver and sense amplifier) inside the macro, with the rest of the periphery from its
schematic. A figure says whether it comes from the schematic or the extracted column, and figures
from before that commit are schematic. A figure that names the CI run of a commit comes from that
run. A figure that names a bench comes from one ``signoff sim`` run of that bench made before
the landing that added it. The remaining figures come from scratch decks run while each block
was designed, which are not kept in the repository, so they cannot be rerun from it.

Bitcell
-------

The planted width swap changed nothing
   The first cut had access and pull-down devices both 0.15 um wide, so exchanging their widths
   left the cell unchanged and the planted fault could not fail the read SNM row. The pull-down was
   widened to 0.25 um (cell ratio 3.3), which also raised the SNM at fs_hot.

The planted width swap left the drawn cell unchanged
   Once the bitcell had its layout, the sign-off simulations used the extracted cell, so a swap
   in the schematic alone no longer reached the read SNM bench (CI run of commit a375268). The
   planted fault now swaps the widths in the schematic and in the drawing alike, which still
   match, and the read SNM at fs_hot falls to -9.7 mV over 30 samples (``read_snm``, extracted).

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
   ``make offset-yield`` runs the trim search on 100 fixed-seed samples at ss_hot and at ff_cold
   on the drawn column (extracted, capacitance only). It ran the bench then named
   ``sa_offset_counts``, ``sa_offset`` without the local steps, which is now ``sa_offset`` itself:
   it bisects the offsets at code 0, the final code, the full code and the full opposite code,
   which takes a sample to about 0.6 of its time (99 to 182 s with eight at once, against 165 to
   269 s for ``sa_offset`` with the steps in the CI run of commit 8473c12), and its first three
   ss_hot samples gave the same untrimmed, trimmed, code and range figures as that run's
   ``sa_offset`` samples of the same seeds. One run of the target on commit df5832f, with the
   72 um amplifier, 8 samples at once, finished all 200 samples:

   ================================== ==================== ====================
   Count                              ss_hot               ff_cold
   ================================== ==================== ====================
   Samples run, failed                100, 0               100, 0
   Samples over 8 mV after trim       0                    0
   Worst trimmed offset               2.875 mV             4.125 mV
   Untrimmed offset, range and sigma  -20.9 to 30.4, 8.93  -22.4 to 35.6, 9.70
   Largest untrimmed magnitude        30.4 mV              35.6 mV
   Smallest range, shorter side       50.25 mV             82.5 mV
   Mean step                          3.35 to 4.07 mV      5.53 to 6.33 mV
   Resolution                         318 to 338 ps        128 to 134 ps
   ================================== ==================== ====================

   With the amplifier drawn in rows, one run of the target on commit 96a1b2b (8 samples at
   once, 46.2 minutes for the 200 samples and one run at each corner without mismatch, with a
   few short runs of other benches beside it for its first minutes) finished all 200 samples:

   ================================== ==================== ====================
   Count                              ss_hot               ff_cold
   ================================== ==================== ====================
   Samples run, failed                100, 0               100, 0
   Samples over 8 mV after trim       0                    0
   Worst trimmed offset               3.625 mV             5.375 mV
   Untrimmed offset, range and sigma  -13.1 to 24.6, 8.42  -14.1 to 28.9, 9.55
   Largest untrimmed magnitude        24.6 mV              28.9 mV
   Smallest range, shorter side       57.75 mV             82.0 mV
   Mean step                          3.85 to 4.40 mV      5.47 to 6.03 mV
   Resolution                         267 to 283 ps        103 to 111 ps
   Time a sample                      68 to 132 s          81 to 138 s
   ================================== ==================== ====================

   The target now also runs the project row of the offset with no mismatch, which is missed
   at both corners (5.375 mV at ss_hot, 7.125 mV at ff_cold), so ``make offset-yield`` exits
   with an error after it prints every figure. The smallest range at ss_hot is 6.9 sigma of the
   untrimmed offset there.

   The run before the redraw, on commit df5832f, gave the table above. Its smallest range at
   ss_hot is 5.6 sigma of the untrimmed offset there. An earlier run on
   the schematic amplifier, before it was drawn (commit after ac51c26), finished 100 samples at
   ss_hot and 45 at ff_cold: none over 8 mV, worst 2.375 and 4.625 mV, largest untrimmed 36.4
   and 31.9 mV, smallest range 51.0 and 102.0 mV.

Equal cells on floating bitlines were learned as offset
   A calibration firing floated the bitlines for 0.3 to 0.76 ns before SAE. When all 16 cells of
   a column hold the same bit, the access devices on one side leak that bitline down, and the
   search trimmed the leak as if it were offset. The ``sa_offset_equal`` bench searches with 16
   equal cells and no level switches and then measures with alternate data. At fs_hot (12
   samples, schematic column, bitlines released 0.7 ns before SAE) the offset at the code found
   this way reached 9.4 mV, and 2 samples exceeded the 8 mV limit. Calibration cycles now hold
   precharge and equalizer until RWL rises (see Write and control), and the bench releases them
   as the slice does, 69 ps (ff_cold) to 187 ps (ss_hot) before SAE. Before its search the bench
   times one calibration firing and moves its release by SAE's buffer lag (about 75 ps at
   fs_hot), and it stops if any firing misses the slice's lead by more than 15 ps. With the
   drawn column at fs_hot (12 samples) the offset at the code found with equal cells is 0.4 to
   7.4 mV, and every firing led by 147.2 to 148.4 ps. The same samples with the former release
   (623 ps before SAE, a copy of the bench outside the repository) gave 1.6 to 7.1 mV, with five
   samples above 4 mV against one now.

The calibration firing still sees about one step more than the level firings
   Seed 1 at fs_hot ends at code 3 in the ``sa_offset`` search with levels set by switches and at
   code 4 with equal cells on released bitlines, under the former release as under the new one,
   and seed 4 ends at code 6 in both releases with 7.1 to 7.4 mV left. Over the 148 ps lead the
   leak of 16 cells gives less than 1 mV. A copy of the bench outside the repository that
   searches with alternate data on the released bitlines ends at the same codes for seeds 1 to
   4 (7.1 mV left on seed 4), so the leak is not the cause. In the slice's calibration read the
   released bitlines sit 31 to 35 mV above VDD at SAE, pushed there unequally by PCH_B and EQ_B,
   while the level firings sense 30 mV below VDD. A read is released the same way, so the macro's
   own calibration may well suit its reads, and the gap may lie in the bench's level firings.
   Which of the two sets the step is not yet separated, and the row holds it below 8 mV with
   little margin.

The trim bench fires the drawn column
   The bench loaded each bitline with 11.4 fF of estimated wire around its own cells, precharge
   and amplifier, for a 20 fF bitline. It now places the drawn column (``cell = "column"``, the
   extracted netlist with its 16 cells, precharge, write driver and amplifier) with word lines and
   WDEN low and DB high, and sets the storage nodes by initial conditions. The extractor leaves
   those nodes unnamed, so the bench finds them from the access devices on BL and BLB, and it
   stops if any of the 16 cells lacks either node. At fs_hot (3 samples) the trimmed offset is
   0.1 to 2.4 mV, the untrimmed offset 0.6 to 14.4 mV and the range on the shorter side 67.5 to
   70.0 mV. A sample takes 170 to 235 s with three runs in parallel on a shared machine.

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

The drawn bitline is 8 fF heavier than its estimate
   With the extracted column in the macro, a data bitline measures 21.7 fF at tt against 13.4 fF
   with the estimated wire, and the smallest differential at SAE in the slice fell to 39.5 mV at
   tt, because the replica still carried the estimate. The replica's wire went from 5.6 fF to
   13.6 fF, and the slice then read 56.4 mV at tt, 55.1 mV at ss_hot and 44.9 mV at sf_cold
   (``slice_read``, extracted column, no mismatch, before the amplifier was drawn again). The
   replica word line's lead was left as it was. The
   ``replica_cap`` bench first stepped both lines by 100 mV and integrated their charge. On the
   extracted column, floating inner nodes were still settling 2 ns after the step, and the
   charge read 15.3 fF. The bench now probes both lines at 10 MHz, which reads 21.7 fF, the same
   as the ``column_bitline`` bench of the drawn column.

Sense enable drives the drawn amplifiers' own SAE wire
   Each drawn amplifier carries 12.6 fF of wire on SAE, so the SAE driver sees about 0.2 pF
   more than the gates it was sized for. In the first whole-macro run with the extracted
   columns, CLK to DOUT rose from 1.34 ns to 1.57 ns at tt and the differential at SAE rose to
   82 to 90 mV (``checkerboard``, tt, an intermediate amplifier layout), because SAE rose late.
   The slice's lumped array lacked that wire and still read 56 to 65 mV. The slice now carries
   the SAE wire and the drawn word-line wire (1.0 fF a column) of the other 14 columns, and the
   SAE driver's last stage is twice as wide (24 um PMOS), with its first stage doubled to match.
   With only the last stage widened, SAE fell 47 ps before the next edge at ss_hot and the next
   read did not start, so the pull-up of the first stage went from 0.5 um to 2 um.

The replica's wire follows the passive corners, the drawn wire does not
   The extracted column's wire is plain capacitance at every corner, while the replica's wire is
   the kit's parasitic capacitor, which the wcs and bcs corners scale. The two lines then differ
   by +5.7 % at ss_hot and -6.2 % at ff_cold and by less than 0.6 % at tt, sf_cold and fs_hot
   (``replica_cap``, extracted column, no mismatch). On silicon the drawn data bitline would
   follow the same corner, so the miss at ss_hot and ff_cold is a limit of the extraction. A
   drawn replica column beside the data column would carry the same wire at every corner.

The word line stayed high 0.4 ns after SAE
   The rows closed through DRST_B, WL_EN and the predecoder, so the selected cell kept pulling
   its bitline while the amplifier's kickback pulled both lines down. WL_END_B, the inverted
   SAE, now gates the last decoder stage, and the word line falls 141 to 324 ps after SAE. SAE
   falls only after the dummy word line, a copy of the whole row path, so the predecoder is
   closed before WL_END_B returns high.

The slice benches give these read figures (``slice_read``, one run a corner, extracted column,
the other periphery from its schematic, runs of commit a375268's circuits). The differential is
the smallest and largest of four reads of two columns.

======= ============ ========== =========== ============ ======== =============
Corner  ΔV at SAE    CLK to WL  CLK to SAE  CLK to DOUT  RWL lead WL after SAE
======= ============ ========== =========== ============ ======== =============
tt      73 to 85 mV  0.82 ns    1.04 ns     1.47 ns      116 ps   221 ps
ss_hot  71 to 76 mV  1.31 ns    1.68 ns     2.37 ns      197 ps   352 ps
ff_cold 74 to 91 mV  0.56 ns    0.71 ns     1.00 ns      74 ps    148 ps
sf_cold 55 to 67 mV  1.05 ns    1.29 ns     1.84 ns      158 ps   275 ps
fs_hot  74 to 88 mV  1.06 ns    1.36 ns     1.91 ns      145 ps   278 ps
======= ============ ========== =========== ============ ======== =============

A read right after a write
   The checkerboard writes the checkerboard into all 16 words, idles four cycles with precharge
   held, and reads the words in order. It then writes and reads the inverse in two groups. Words
   1 to 7 are written and read back from 7 down to 1, then words 0 and 8 to 15 are written and
   read back from 8 up to 15 and 0. Every read of the inverse flips every DOUT bit, and the
   first read of each group follows a write. The first of these returns the word just written
   and turns DOUT from 0xAAAA to 0x5555. The second reads a word whose data is the inverse of
   the last write and turns DOUT back, so every bit is timed rising and falling in a read right
   after a write. The run keeps its 68 cycles. Before this order, the only read after a write
   returned the word that DOUT already held, so no edge was timed there.

   ``read_ns`` covers those reads. The bench also prints the worst of them alone
   (``read_after_write_ns``) and the latest SAE after CLK in reads that follow a write and in
   reads that follow a read (``sae_after_write_ns``, ``sae_after_read_ns``). In one run at tt
   (``signoff sim ... checkerboard --corner tt``, extracted column, the rest schematic, 2164 s
   of wall time), the two reads after a write took 1.497 and 1.494 ns, against 1.482 ns for the
   worst read after a read, the checkerboard's ``read_ns`` at tt in the CI run of commit
   d31e9a9. SAE fired
   1.036 ns after CLK against 1.022 ns, and the differential at SAE was 79.0 to 83.8 mV against
   69.5 to 73.8 mV. The run read no bit wrong, calibrated in 19 cycles, held PCH_B at 0.3 mV
   in the idle cycles, and gave 68.9 to 83.8 mV over all reads. No other corner was run with the
   new order.

   SAE fires later after a write because the replica word line starts later. Its gate in the
   control (XRENB) is a NAND of the dummy bit, WEQN and DRST_B. After a read, WEQN has been high
   for a whole cycle. After a write, WEQN rises on the same clock edge as the dummy bit, only 31
   ps (tt) to 51 ps (ss_hot) ahead of it, and it rises slowly because it also drives the 8 um
   READ input of the SAE driver's first stage. When the dummy bit crosses mid-rail, WEQN has
   reached only 771 mV of 1.08 V at ss_hot, and the gate's middle node, charged high during
   the write, is still at 262 mV. The word-line gate (XWENB) takes ENQ in place of WEQN and is
   not delayed, so the bitlines develop longer and the differential at SAE is larger. The
   ``write_read`` bench gives 7.4 mV more at ss_hot and 8.6 mV more at tt.

   The table compares a read of word 5 right after writing it with a read of the same word and
   data after a read, with DOUT turning the same way in both. The figures come from a copy of the
   ``write_read`` run deck with two more reads added (word 6, then word 5) and extra probes. The
   copy was run once at each corner with ngspice (slice, extracted column, the rest schematic,
   nominal devices, the tree of commit 7217d80). Times are in ps after CLK crosses mid-rail.

   ============================== ======== ======== ======== ========
   Signal                          ss_hot   ss_hot   tt       tt
                                   write    read     write    read
   ============================== ======== ======== ======== ========
   Dummy bit rises                 512      513      325      325
   WEQN rises                      461      (high)   294      (high)
   RWL gate (RENB) falls           663      641      422      407
   WL_EN gate (WENB) falls         642      641      407      407
   WL_EN rises                     753      754      476      476
   Word line rises                 1323     1322     830      829
   RWL rises                       1123     1101     712      697
   Replica trip rises              1500     1476     929      914
   SAE rises                       1687     1664     1044     1029
   Amplifier output (RB0) falls    1974     1944     1218     1203
   DOUT0 falls                     2414     2384     1489     1475
   DOUT1 rises                     2326     2293     1434     1419
   WEQN at the dummy bit's edge    771 mV   1082 mV  825 mV   1202 mV
   RENB middle node, same moment   262 mV   38 mV    271 mV   45 mV
   BL0 at CLK                      1077 mV  1103 mV  1200 mV  1200 mV
   Replica bitline at CLK          1080 mV  1080 mV  1200 mV  1200 mV
   ============================== ======== ======== ======== ========

   The dummy bit, WL_EN and the word line are on time in both reads. The lag starts at RENB and
   carries unchanged through RWL, the trip and SAE, 22 to 23 ps at ss_hot and 15 ps at tt. The
   replica bitline starts at the supply in both reads and falls from RWL to the trip in the same
   376 ps at ss_hot and 217 ps at tt. The write driver's stack nodes sit between 0 and 0.34 V
   after a write and between -0.18 and 0.32 V after a read. WDEN stays low in a read, so they
   never reach the bitlines. The precharge devices' sources are on the supply itself in the
   extracted column, so that side has no node of its own.

   At ss_hot the amplifier also resolves about 8 ps slower after a write (288 against 280 ps
   from SAE to RB0 falling). After a read, SAE falls only 0.42 ns before the next edge, and the
   amplifier's inner nodes are still being reset across that edge. The bitlines then sit 23 mV
   above the supply at CLK, while after a write they sit 3 mV below it. The higher common mode
   of the input pair makes the amplifier that follows a read the faster one. At tt the reset is
   over before the edge, both reads start at 1200 mV and the amplifier takes the same time.

   ``write_read`` prints the SAE lag as ``sae_lag_after_write_ps``: 21.5 ps at ss_hot and 16.3
   ps at tt (one run of each, extracted column). ``slice_read`` shows it as well, because its
   read of word 5 follows the write of word 6. There SAE fired 1.685 ns after CLK against 1.662
   ns in the next read at ss_hot, and 1.045 against 1.029 ns at tt. The replica's lead over the
   word line was 197 against 221 ps and 116 against 132 ps (one run of each, extracted column).

   A fix would drive the READ input from its own buffer of WEQN, so that WEQN loads only the RWL
   gate and the RPCH_B gate. READ only has to be high before the trip node rises, about 0.9 ns
   after CLK at tt. The same copy was run with a sg13g2_buf_2 between WEQN and READ. WEQN then
   stood at 986 mV at ss_hot and 1078 mV at tt when the dummy bit crossed mid-rail. The SAE lag
   fell from 23 to 5 ps at ss_hot and from 15 to 4 ps at tt, and the DOUT lag fell from 30 to
   14 ps and from 15 to 4 ps. The part left at ss_hot is the amplifier's common-mode effect
   above. This is an analysis copy only, and the circuit is unchanged.

Write and control
-----------------

Writes and calibration share the read's start. The registered WE holds the replica bitline
precharged (RPCH_B, the precharge release ANDed with WEQN) and the SAE driver's first stage is
a NAND of the trip node and WEQN, so SAE stays low through a write of any length. CAL gates EN
and WE ahead of their registers, so a calibration cycle is a read with every word line low, in
which precharge and equalizer stay on until RWL rises.

Calibration floated the bitlines for the whole release
   The cycle latch released precharge and equalizer 0.30 to 0.76 ns before SAE in calibration
   cycles too, and the leakage of 16 equal cells built a differential that the search trimmed
   (see Sense amplifier and trim). ENQ, which is low only in a calibration cycle while REL is
   high, is now ORed with RWL and gates both releases, so the bitlines float only while the
   replica bitline discharges. A first fix held the equalizer alone. The drawn column couples
   PCH_B into BLB (0.13 fF against 0.01 fF into BL) and EQ_B into BL (0.10 fF against 0.01 fF
   into BLB), so releasing the equalizer alone moved the differential at SAE by 3.7 and 3.9 mV
   at tt (two columns) against a release of both, and the trim would have learned a step that no
   read has. Both now release together, as in a read.

   The figures below come from the ``slice_read`` deck rerun with EQ_B saved (one run a corner,
   drawn column, nominal devices). The lead is EQ_B to SAE at mid-rail in the calibration read,
   where PCH_B follows EQ_B by 17 to 36 ps. In reads EQ_B now rises 14 to 31 ps later after CLK
   than with the former buffers, because the nand2_2 stages load REL more than they did, and
   the word line still rises 186 ps (ff_cold) to 437 ps (ss_hot) after it.

   ======= ============ ========== ====================== =====================
   Corner  Lead before  Lead now   ΔV 30 ps before SAE    EQ_B later in reads
   ======= ============ ========== ====================== =====================
   tt      460 ps       99 ps      -1.0 and -0.9 mV       20 ps
   ss_hot  761 ps       187 ps     -2.1 and -1.8 mV       31 ps
   ff_cold 317 ps       69 ps      -0.6 and -0.4 mV       14 ps
   sf_cold 564 ps       95 ps      -0.8 and -0.7 mV       24 ps
   fs_hot  623 ps       148 ps     -1.7 and -1.2 mV       27 ps
   ======= ============ ========== ====================== =====================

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
   These figures come from the schematic before the column was drawn. On the extracted column
   (CI run of commit 4d02324) the storage nodes move by at most 145 mV at ff_cold and 114 mV at
   fs_hot, and the bitlines swing 499 to 520 mV at ff_cold and 414 to 430 mV at fs_hot (413 to
   429 mV with the trapezoidal setting in the CI run of commit d31e9a9).

Crossings
---------

``make crossings`` runs each block's shortest bench at the crossings of the ranges, outside CI:
slow and cold (ss, 1.08 V, 0 C), fast and hot at low supply (ff, 1.08 V, 100 C), and the
passives against the transistors (ss, 1.08 V, 100 C with bcs passives, and ff, 1.32 V, 0 C with
wcs passives). Its configuration extracts the drawn cells as the signoff configuration does,
and ``sa_offset`` fires the drawn column. The table comes from one run of it with nominal
devices, made with ``make crossings`` on the working tree of the commit that adds the EN and WE
clear (extracted column, the rest schematic).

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
   * - ``sa_offset``, untrimmed and trimmed offset (mV)
     - 6.6, 1.6
     - 4.9, 0.6
     - 6.4, 1.6
     - 6.4, 0.1
   * - ``sa_offset``, mean and largest step, range (mV)
     - 3.78, 4.25, 56.8
     - 5.25, 5.50, 77.8
     - 3.70, 4.00, 54.8
     - 5.95, 6.50, 88.0
   * - ``sa_offset``, resolution (ps)
     - 309
     - 210
     - 317
     - 135
   * - ``read_current`` (uA)
     - 9.02
     - 10.24
     - 6.87
     - 21.0
   * - ``replica_cap``, data bitline and replica match
     - 21.8 fF, -0.7 %
     - 21.7 fF, +0.4 %
     - 21.9 fF, -7.1 %
     - 21.6 fF, +6.9 %
   * - ``precharge_restore``, restore (ns)
     - 0.42
     - 0.27
     - 0.44
     - 0.19
   * - ``write_flip``, flip (ns)
     - 0.47
     - 0.44
     - 0.59
     - 0.27
   * - ``sae_write_hold``, highest SAE in a 300 ns write (mV)
     - 3.8
     - 0.1
     - 5.6
     - 0.1
   * - ``slice_read``, smallest differential at SAE (mV)
     - 66.5
     - 59.8
     - 64.2
     - 80.2
   * - ``slice_read``, CLK to DOUT (ns)
     - 2.30
     - 1.55
     - 2.34
     - 1.02
   * - ``slice_read``, read errors
     - 0
     - 0
     - 0
     - 0

No block stopped working: every slice read was correct, the trim reached 54.8 mV or more a side
and ended within 1.6 mV of zero, and a 300 ns write held SAE under 6 mV. The one project row
missed is ``replica_load_match`` at the two passive crossings (-7.1 % at ss_bcs, +6.9 % at
ff_wcs), for the reason it misses at ss_hot and ff_cold: the replica's estimated wire follows
the passive corner and the extracted data bitline's wire does not. That row is already listed
as pending, so no new case was added. The amplifier's resolution, 309 to 317 ps at the ss
crossings, stands with the listed ``sa_resolution`` item.

An earlier run of the same target, on the schematic before the column was drawn, gave the same
SNM and read currents, a bitline of 13.0 to 14.0 fF, steps of 4.07 to 6.95 mV with ranges of
61.0 to 104.3 mV (the amplifier as it was then), and 51.8 to 78.2 mV at SAE.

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

The mapping offsets met precharge
   In the CI run of commit a375268 every column of the ``mapping`` bench ended at the same code
   and the ``trim_mapping`` row counted 8 columns wrong. The bench's coupled edge fell 0.75 ns
   after the clock edge, where calibration cycles now still hold precharge until RWL rises, so
   precharge absorbed it. The edge now comes from a kit nand2 of a bench window and the macro's
   own PCH_B, so it follows the release at every corner. The couplings went from 0.08 to 0.48 fF
   up to 0.25 to 0.81 fF, because the drawn amplifier has about 7 mV of its own offset, which
   the smallest coupling on the opposite bitline did not outweigh on the 21.7 fF bitline.

The whole CI passed 80 minutes
   With the extracted columns in the macro, the CI run of commit 739124c took 87.6 minutes on 8
   cores against 63.9 minutes for the schematic macro, and the ``mapping`` bench alone took
   14.7 minutes at tt against about 10. No time point of the whole-macro decks was cut again.

   The timestamps of that run's folders show where the time went. The five checkerboards ran
   from the start for 35 to 46 minutes, one core each; the 60 ``sa_offset`` samples took 160
   to 252 s each and the 12 ``sa_offset_equal`` samples 157 to 233 s; and ``mapping`` started
   only 57 minutes in, because signoff starts the runs of the project's rows in the order of
   the rows and ``trim_mapping`` came late, so for its last 6 minutes it ran alone. Three
   changes followed. ``trim_mapping`` is now the first of the project's rows. The case of 16
   equal cells bisects only the two codes its row reads (code 0 and the final code) rather than
   eight, which took two fs_hot samples from about 200 s to 70 s with the same codes and
   offsets to the 0.125 mV. In trial runs made before commit 8473c12 and not kept, a firing period of 3 ns for ``sa_offset`` with a 100 ps step limit,
   against 4 ns and 50 ps, cut only about 12 % of a transient and left DOUT at 0.31 V at its
   sampling time after a firing within 0.25 mV of the offset, so it was not kept. A checkerboard
   with a 100 ps step limit was not rerun, since an earlier measurement (below) showed the step
   limit does not set its time.

   The CI run of commit 8473c12, with these three changes, took 80.1 minutes (4804 s; user time
   509 minutes) against 87.6: the specification part 3954 s against 4270 and the planted faults
   836 s against 969. The 12 equal-cell samples took 53 to 85 s each. ``mapping`` now started
   52 minutes in, once the 60 offset samples of the locked rows had all started (signoff queues
   the locked rows' runs first), ran 840 s and was again the last run by 3 minutes; the
   slowest run was the ff_cold checkerboard, 2751 s. The 80 minutes asked for are missed by
   4 s, which stays on the pending list.

   The CI run of commit 5995f1c, whose circuits and benches are those of 8473c12, ran on 8
   cores that took twice the user time for the same work (1005.5 minutes against 509) and gave
   the same figure in every row. It took 146.0 minutes: the specification part 7581 s and the
   planted faults 1141 s. The checkerboards took 3387 to 4510 s (ff_cold the slowest), the 60
   offset samples 375 to 633 s each and the 12 equal-cell samples 108 to 201 s, and
   ``mapping`` started 102 minutes in and ran 1450 s as the last run. On such cores the whole
   run passes the 120-minute hard limit as well as the 80 minutes asked for; both stand on the
   pending list.

   The CI run of commit 4d02324 adds the read model, the logic bench and flow and their two
   planted faults to the same circuits and benches, and gave the same figure in every row the
   runs share. It took 109.8 minutes on 8 cores (user time 733 minutes): the specification part
   5491 s and the four planted faults 1057 s. The checkerboards took 2691 to 3480 s (ff_cold the
   slowest run), the 60 offset samples 216 to 348 s each, the 12 equal-cell samples 82 to 131 s,
   the model bench 226 to 349 s a corner and the logic flow 6 minutes. ``mapping`` ran 1178 s as
   the last run of the specification part, alone on the cores. The 80 minutes asked for are
   missed and stay on the pending list.

The project's CI stopped the tree of commit b985391 at 7200 s
   The project's CI passed an earlier tree, whose CI run here took 87.6 minutes (5256 s, commit
   739124c), in 5350 s, and stopped the tree of commit b985391 at 7200 s. The CI run here of
   commit 4d02324, whose benches differ from b985391's only in the ngspice runner that the model
   bench now shares with the offset bench, took 6590 s. The timestamps of that run's folders give
   its CPU time by bench: the 60 offset samples 283 minutes, the five checkerboards 254, the
   model bench 24, ``typical`` 22, the 12 equal-cell samples 22, ``mapping`` 20, the four slice
   benches of read disturb, write then read, the SAE hold and the reset in a write 50,
   ``slice_read`` 12 and the rest under 10 together; about 700 minutes in all. Three changes
   followed, each tried on copies of that run's folders, one thread a run.

   Each offset bisection now starts in a bracket about the offset that the final code and a
   nominal 5 mV step predict, on the wide bracket's 0.25 mV grid: ±8 mV for the final code, ±16
   for code 0 and the local steps, ±32 for the full code and ±64 for the full code of the other
   sign. These cover the largest misses of the prediction over the 60 samples of that run (3.6,
   9.4, 11.4, 21.9 and 31.9 mV), and a bisection that ends at an edge of its bracket runs again
   in the wide ±256 mV one, so a bad guess costs firings, not a figure. Eight samples (tt 1,
   ff_cold 10, run by the bench of commit a7e239a on copies of their folders of that CI run, and
   samples 1 and 2 at ss_hot, sf_cold and fs_hot by ``signoff sim`` on commit a7e239a) gave the CI run's offsets at all eight codes but one, the opposite code of
   sf_cold sample 2, 71.625 mV against 71.875, one grid step; 15 transients against 17, and 205
   to 251 s a sample against 216 to 348 s in CI. Four equal-cell samples at fs_hot gave the CI
   run's figures in 78 to 105 s against 102 to 131 s.

   The whole-macro decks hold the co-simulated logic's XSPICE devices, for which ngspice lowers
   trtol from its default of 7 to 1. The slice read at tt, which has no such device, measured
   what trtol and the other settings cost (one run each on copies of its folder at tt from the
   CI run of commit 4d02324, extracted column, with four to nine other runs on the 8 cores):

   ================================== ========== ========== ========== =======
   Setting                            CLK-DOUT   smallest   largest    run
                                      ns         ΔV mV      ΔV mV      s
   ================================== ========== ========== ========== =======
   reltol 1e-5, gear, trtol 1, 5 ps   1.4708     72.48      85.11      510
   reltol 1e-4, gear, trtol 7, 10 ps  1.4758     72.50      85.27      168
   reltol 1e-3, trap, trtol 1, 50 ps  1.4746     71.82      85.18      93
   reltol 1e-3, trap, trtol 2, 50 ps  1.4811     70.98      86.05      66
   reltol 1e-3, trap, trtol 3, 50 ps  1.4841     70.78      85.01      58
   reltol 1e-3, trap, trtol 7, 50 ps  1.5099     74.14      84.01      51
   ================================== ========== ========== ========== =======

   The first row is the reference. The second is the slice benches' setting until now, the third
   the whole-macro decks'. With ``set xtrtol=7`` the checkerboard took 1905 s at tt and 2165 s at
   ff_cold against 3570 and 3859 s, but ``read_ns`` moved by 41 and 46 ps and the largest
   differential at ff_cold by 6.1 mV, past the 10 ps that the design review (A9) allows for a
   cut, so it was not kept. With ``set xtrtol=2`` the checkerboard took 12378 time points at tt
   and 13983 at ff_cold against 15707 and 17476 (2586 and 2892 s, with fewer runs loading the
   machine than in the 3570 and 3859 s runs), and moved ``read_ns`` by +8.1 and +3.7 ps, the
   smallest differential by -0.1 and -0.8 mV and the largest by +2.1 and +0.5 mV. The three
   whole-macro decks now set it.

   The four slice benches of read disturb, write then read, the SAE hold and the reset in a write
   now use the third row's setting (the SAE hold keeps its own 0.2 ns limit), which took their
   runs from 87, 204, 124 and 85 s in that CI run (post-processing included) to 51, 96, 87 and 43
   s and moved their figures by at most 0.8 mV (``dv_write_loss_mv`` -8.6 against -9.5 mV at tt);
   each deck gives its own comparison. ``slice_read`` keeps its setting, because the periphery
   cases' 30-sample figure sits 0.03 mV under the project's floor.

   The CI run of commit d31e9a9, with these three changes, took 95.3 minutes on 8 cores (5718 s,
   user time 630 minutes) against 109.8: the specification part 4682 s against 5491 and the
   planted faults 994 s against 1057. By the timestamps of its folders the benches took 589 CPU
   minutes against about 700: the 60 offset samples 238 (179 to 314 s each), the five
   checkerboards 210 (2137 to 2999 s, ff_cold the slowest run), the model bench 29, the equal-
   cell samples 18.5, typical 18.2 (1090 s), mapping 17.8 (1067 s) and the four slice benches 33.
   Against the CI run of commit 4d02324 the offset, SNM, model, logic and block figures are the
   same; ``read_ns`` moved by +8, +6, +4, +9 and +11 ps at tt, ss_hot, ff_cold, sf_cold and
   fs_hot, so at fs_hot the cut passes the design review's 10 ps by 1 ps, which the pending list
   records; the differentials at SAE moved by at most 2.1 mV and ``dv_write_loss_mv`` by at most
   1.0 mV. ``mapping`` again started late, 60 minutes in, once the locked rows' runs had all
   started, and ran last. The 80 minutes asked for are still missed.

Verification inside 60 minutes
   CI was budgeted at 60 minutes on 8 cores with at most 400 minutes of user time and no run
   over 50 minutes, every row, corner and sample kept. A cut was kept only where ``read_ns``
   moved by less than 10 ps, each differential at SAE by less than 1 mV and each offset by
   less than one 0.25 mV grid step.

   The whole-macro decks were profiled on the ff_cold checkerboard, the slowest run, made with
   ``signoff sim`` on commit 7217d80 (2476 s with about eight runs loading the 8 cores). A 30 s
   ``perf`` sample of it put 62 % of the time in the PSP model's evaluation, 13 % in the maths
   library under it and about 21 % in ngspice itself (the KLU solve and the device loads). The
   co-simulated logic and its bridges did not show in the sample. The run took 13983 time
   points over 372 ns, 37.6 a ns or about 150 a cycle. The points fall evenly over the phases:
   38.5 a ns in calibration, 35.6 in writes, 40.5 in reads and still 30.7 in idle cycles. Within
   a cycle the first 250 ps after each clock edge take 21 points, because every PWL corner of
   the stimulus is a breakpoint after which ngspice restarts from a small first-order step, and
   the last 1.25 ns of every cycle ran at the 50 ps step limit, 28 % of all points. Four
   settings were tried on the first 140 ns of that deck (reset, calibration and twelve writes,
   one run each), with Newton iterations as the measure of cost:

   ============================================= ============ ========== ==========
   Setting                                        iterations   accepted   rejected
   ============================================= ============ ========== ==========
   as committed, 50 ps step limit                 25389        5191       1282
   stimulus edges as smooth sources               24845        4681       1408
   vntol 1e-4 and abstol 1e-10                    24001        5177       1282
   100 ps step limit                              23526        4431       1283
   200 ps step limit                              22833        4170       1291
   ============================================= ============ ========== ==========

   Smooth stimulus edges save only 2 %, because ngspice then rejects more points at each edge,
   and the looser Newton tolerances save 5 % by loosening the solution itself, so neither was
   kept. The whole checkerboard at tt with a 200 ps limit took 10369 points against 12383 with
   50 ps and moved ``read_ns`` by -0.7 ps and the differential at SAE by -0.4 and -0.05 mV (one
   ``signoff sim`` run of each on the tree of commit 3646a5a), so the three whole-macro decks now
   step at most 200 ps.

   The offset bench was profiled on two samples at tt (``signoff sim`` on commit 7217d80). A
   sample ran 15 transients in 183 s: five of the trim search with three firings each (about
   5 s each), nine of the bisections with up to 16 firings (up to 20 s) and one of the
   resolution with four firings. A transient costs about 1.2 s to start and 1.2 s a 4 ns firing.
   Each bisection step takes two firings, because every measured firing follows a settle firing
   at its own code. The codes measured and what reads them:

   ========================================= ================================================
   Code                                       Figure, and the row that reads it
   ========================================= ================================================
   0                                          ``untrimmed_mv`` (``sa_offset_untrimmed``) and
                                              ``range_mv`` (``sa_offset_range``)
   final code                                 ``trimmed_mv`` (``sa_offset_trimmed``)
   15 on both signs                           ``range_mv`` (``sa_offset_range``)
   final code ± 1, 7 and 8                    ``step_max_mv``, read only by the pending row
                                              ``sa_offset_budget``
   final code at ±60 mV                       ``resolution_ps``, printed, and a check that a
                                              read-sized differential is read right
   ========================================= ================================================

   The local steps now run only with ``--steps``, in ``make offset-steps`` (CI's 12 samples at
   tt and ff_cold), and the pending row names that run. Without them the two samples gave the
   same four offsets to the grid step in 110 s against 183 s (the bench then named
   ``sa_offset_counts``, ``signoff sim`` on commit 7217d80). A 200 ps step limit and smooth
   stimulus edges on one bisection transient (copies of the sixth transient of tt sample 1, run
   once each with ngspice) saved 1 to 3 % of its Newton iterations and moved the bitline levels
   by 0.25 mV, so the offset bench keeps its 50 ps limit.

   The planted ``trim_groups_exchanged`` now fails the ``trim_wiring`` row in
   place of the whole-macro ``mapping``, and the fault took 38 s in CI. The ``mapping`` bench stops one cycle after READY
   without its two reads, which no row used, and took 705 s at tt against about 1070 s (one
   run on the tree of commit e33dca6 with about six runs loading the machine), 0
   columns wrong.

   The CI run of commit 5b7f35b took 61.5 minutes (3693 s) with 404 minutes of user time,
   against 95.3 minutes and 630 minutes for commit d31e9a9; its slowest run was the ff_cold
   checkerboard, 2324 s against 2999 s. The spec part took 3091 s against 4682 s and the macro's
   four planted faults 567 s against 994 s. The table gives each bench's CPU minutes by the
   timestamps of the run folders. The earlier run's figures are the totals that the section
   above gives, with its checkerboards at 2137 to 2999 s; its per-corner times were not kept.

   ================== ==== ====== ======= ======= ====== ===== ===========
   Bench              tt   ss_hot ff_cold sf_cold fs_hot after before
   ================== ==== ====== ======= ======= ====== ===== ===========
   checkerboard       35.8 31.6   38.7    34.9    32.9   173.9 210
   sa_offset          24.4 22.1   25.1    24.4    23.7   119.6 238
   typical            14.2                               14.2  18.2
   mapping            12.1                               12.1  17.8
   model              3.5  3.9    4.9     4.4     3.3    20.0  29
   sa_offset_equal                                13.3   13.3  18.5
   four slice benches 3.2  2.7    7.2     3.1     6.1    22.2  33
   slice_read         2.0  1.7    2.2     1.8     1.8    9.5   in the rest
   fsm_flow           5.4                                5.4   6.7
   trim_wiring        0.6                                0.6   new
   the rest                                              3.0   17.8
   all                                                   393.9 589
   ================== ==== ====== ======= ======= ====== ===== ===========

   The four slice benches are read disturb (ff_cold and fs_hot, five samples each), write then
   read, the SAE hold and the reset in a write, and the rest are the SNM, leakage and block
   benches and the logic bench. Benches whose decks did not change (the model, the slice
   benches, the flow) ran 20 to 30 % faster than in the earlier run, so part of every drop is
   the lighter load on the machine. The model bench took 270 s at ss_hot (``signoff sim`` on commit
   2aa9863, with about six other runs on the machine): 26 s for
   the cell and bitline, 15 for the cell spread, 14 for the replica, 97 for the nine transients
   of its trim bisection and 117 for its slice read. Its planted fault is the last of the fault
   part, since its five corners ran about two at a time over 9.4 minutes.

   Figures of that run against the CI run of commit d31e9a9: every offset, SNM, model, logic and
   block figure is the same. The checkerboard now times two reads right after a write, which set
   ``read_ns`` at every corner (1.496, 2.418, 1.021, 1.874 and 1.948 ns at tt, ss_hot, ff_cold,
   sf_cold and fs_hot). The worst read after a read or an idle cycle, taken from the same
   waveforms, was 1.482, 2.385, 1.008, 1.857 and 1.926 ns against ``read_ns`` of 1.482, 2.379,
   1.008, 1.856 and 1.929 ns in the earlier run, so it moved by -3.4 to +5.7 ps. The smallest
   differential at SAE moved by -0.6 to +0.6 mV and the largest by -0.7 to +0.5 mV, except the
   largest at tt, which fell 1.6 mV with the new order of reads (83.8 mV, against 83.8 mV in the
   50 ps run of the same order). The run missed the 60 minutes by 1.5 minutes and the 400
   minutes by 4, which the pending row ``ci_time`` records. ``mapping`` still starts only once
   the locked rows' runs have all started (39.4 minutes in) and ends the spec part at 51.5
   minutes, and the amplifiers are about 40 % of the whole macro's devices.

   The planted ``replica_lead_loads_removed`` then failed a project row of its own,
   ``model_dv_floor_sf_cold``: the model's floor at sf_cold, its smallest corner, on the same
   runs as ``model_dv_floor``, which still holds every corner. The fault's run went from five
   model runs over 9.4 minutes to one of 270 s. The CI run of commit b31ed98, with that change,
   took 61.0 minutes with 431 minutes of user time, its spec part 3354 s and the faults 272 s,
   and gave every figure of the run of commit 5b7f35b. Its benches took about 8 % more CPU
   time than in that run on the same cores (the checkerboards 185.8 minutes against 173.9, the
   offset samples 133.4 against 119.6, the slowest run 2498 s against 2324 s), so the spec part
   grew by the time the faults saved, and ``mapping`` started 43.1 minutes in.

   The slice benches (``slice_read``, ``write_read``, ``sae_write_hold``, ``reset_in_write``
   and ``read_disturb``) then took KLU as their solver. At tt the first four gave every figure
   the same to the last printed digit in 7 to 11 % less time (``signoff sim`` at tt on commits
   6ffd51d and 1255e8c, four runs of each at once), and ``read_disturb`` gave the same swings
   at ff_cold and fs_hot as the CI runs before it (499 to 520 and 413 to 429 mV). The CI run of
   commit d91c021 took 62.9 minutes with 417 minutes of user time, its spec part 3107 s and its
   planted faults 634 s, its slowest run the ff_cold checkerboard at 2284 s. Its benches took
   169.9 CPU minutes in the checkerboards, 116.5 in the offset samples, 36.8 in the model (20.0
   before its lead and spread decks, which the read model section gives), 15.2 in
   ``sa_offset_equal``, 13.7 in ``typical``, 12.6 in ``mapping``, 23.9 in the four slice benches
   and 10.0 in ``slice_read``, about 408 in all. The model's run at sf_cold, with 30 copies in its
   die spread, made the planted ``replica_lead_loads_removed`` the last fault by 6 minutes, so
   CI now takes ten copies there and the 30 moved to ``make model-spread``.

   The CI run of commit 05e41d3, with that change and nothing else, took 83.3 minutes with 581
   minutes of user time, its spec part 4408 s and its planted faults 547 s. Its benches ran 30
   to 55 % slower than the same work in the run of commit d91c021 on the same cores (the
   checkerboards 224.0 CPU minutes against 169.9, the offset samples 181.2 against 116.5, the
   slowest run, the ff_cold checkerboard, 3091 s against 2284 s), with no other simulation on the
   machine during the run, so it passed the 50 minutes allowed for one run as well. Every row's
   figure was the same as in the run of commit d91c021. Between two runs of the same work on
   this machine the speed has varied by more than any cut of this section saved, and the 60 and
   400 minutes stay missed, as the pending row ``ci_time`` records. The amplifiers, about 40 % of
   the whole-macro decks' devices, are the lever left.

   The amplifier drawn in rows has 87 extracted devices against 122 (two-device trim units), and
   the extracted column 190 against 225. The CI run of commit 052fe8d took 50.3 minutes with 357
   minutes of user time, its spec part 2698 s and its planted faults 292 s, its slowest run the
   ff_cold checkerboard at 1960 s, within the 60 minutes, 400 minutes and 50 minutes for one
   run. Its benches took 145.5 CPU minutes in the checkerboards (1580 to 1960 s a corner), 104.2
   in the offset samples and the five runs without mismatch that the row of the offset with no
   mismatch added, 28.9 in the model, 11.8 in ``sa_offset_equal``, 11.3 each in ``typical`` and
   ``mapping``, 22.7 in the four slice benches and 8.9 in ``slice_read``, about 354 in all. The
   offset samples took 70 to 121 s each against 97 to 138 s. The 30-minute aim stays missed.

A short bench of the trim wiring
   The ``trim_wiring`` bench places the macro netlist, with the extracted drawn column in all 16
   places and the rest from its schematics, and holds it idle as reset does (CAL high, the clock
   low). After a 1 ns supply ramp, kit buffers drive every TRIM group with its own code. Column
   c holds magnitude c, and its sign bit takes the bits of c + 1 in five phases of 1 ns, so no
   two groups carry the same sign sequence and every sign bit has both levels. Before each edge
   the bench reads the output of every amplifier's sign inverter (``xsense_t4b`` in the
   extracted column). That net is the one inside an amplifier that follows a TRIM bit and is not
   a port. A probe on the magnitude bits would name the macro's TRIM net, because ngspice gives a
   port the outer net's name, and the magnitude switches' inner nodes rest at the same level
   whichever way a switch is set. A column whose inverter misses its expected level by more than
   a quarter of the supply in any phase counts once in ``trim_wiring_errors``, which the
   ``trim_wiring`` row holds at 0 at tt. A column wired to another group reads that group's sign
   sequence, so an exchange of any two whole groups shows in both columns. An exchange of
   magnitude bits alone, with the sign bits in place, does not show here. The whole-macro
   ``trim_mapping`` row still covers that case. The net name is the extracted one, so the bench
   fails with ``--schematic``. Run by ``signoff sim signoff/gemsift.toml trim_wiring --corner tt``
   on the working tree (extracted column), the bench took 31.3 s of wall time and counted 0
   columns. Every inverter sat within 0.9 mV of its expected rail, against a 300 mV margin. On a
   copy of that tree with the planted ``trim_groups_exchanged`` fault applied, the same command
   took 31.7 s and counted 2 columns: column 4 followed group 8 and column 8 followed group 4.
   The fault's previous row, ``trim_mapping``, reruns the 1067 s whole-macro ``mapping`` bench.

Periphery cases
~~~~~~~~~~~~~~~

``make periphery`` runs three cases of the slice (registers, control, decoder, replica and two
columns) outside CI, through the configuration in ``periphery/``. The drawn cells are extracted
as in the signoff configuration and the rest is schematic. Each case is one command of the
target. Each case below names the run its figures come from.

Sense enable over mismatch
   ``slice_read`` runs at sf_cold with 30 fixed-seed mismatch samples. Each sample's figure is
   the smallest differential of its four reads. The table is from ``make periphery``'s first
   command on the working tree of the commit that adds the EN and WE clear (extracted column,
   the final SAE driver and the calibration release that holds precharge until RWL), beside the
   first run, made before the SAE driver was doubled and the control's release was changed.

   ================================== ===================== =====================
   Figure                             Now                   First run
   ================================== ===================== =====================
   Smallest differential at SAE       39.97 mV (sample 2)   32.6 mV (sample 26)
   Samples' smallest, range           39.97 to 64.8 mV      32.6 to 53.3 mV
   Samples' smallest, mean and sigma  55.7 mV, 6.4 mV       41.1 mV, 5.2 mV
   Samples under the 40 mV floor      1 of 30 (by 0.03 mV)  12 of 30
   RWL lead over the word line        126 to 172 ps         143 to 196 ps
   CLK to DOUT                        1.84 to 1.88 ns       1.78 to 1.82 ns
   Read errors                        0                     0
   ================================== ===================== =====================

   The doubled SAE driver and the release that waits for RWL raised the mean by 14.6 mV, and
   the smallest sample now sits 0.03 mV under the project's 40 mV floor, which holds without
   mismatch (52.8 mV at sf_cold in the checkerboard). Mean minus three sigma is 36.4 mV. The
   samples with the longest RWL lead still give the smallest differentials (correlation -0.40,
   against -0.61 in the first run), which points to the mismatch of the RWL and WL_EN gate
   chains more than to the 16 replica cells, which average their own. The case stays listed
   until the lead's spread is cut or the nominal differential at sf_cold is raised; raising it
   by moving SAE later for every corner would take ff_cold's largest differential (89.9 mV)
   toward the 100 mV ceiling and ss_hot's read (2.37 ns in the slice) toward the 2.5 ns limit.

Clock high for 40 % of the period
   ``duty_cycle`` repeats the ``slice_read`` sequence at ss_hot with the clock high for 1.6 ns
   of 4 ns (40.1 % at the slice's clock pin, nominal devices). The figures are from ``make
   periphery``'s second command on the working tree of the commit that adds the EN and WE clear
   (extracted column), beside the first run, made before the SAE driver was doubled and the
   control's release was changed.

   =========================================== =============== ===============
   Figure                                      Now             First run
   =========================================== =============== ===============
   Read errors                                 0               0
   Differential at SAE                         70.5 to 76.3 mV 56.1 to 58.6 mV
   CLK to SAE                                  1.66 to 1.69 ns 1.60 ns
   CLK to DOUT                                 2.38 ns         2.31 ns
   Write word line                             1.17 ns         1.18 ns
   SAE ahead of the falling-clock pulse        164 ps          232 ps
   =========================================== =============== ===============

   At ss_hot SAE now rises 1.66 to 1.69 ns after CLK, after CLK has fallen at 40 %. The read
   survives because FALL, which clears the cycle latch and the replica, follows the clock pin's
   fall by about 0.23 ns (the clock buffer and the NOR), and SAE leads it by 164 ps. A high phase
   shorter than about 1.44 ns (36 % at 250 MHz) would clear a read at ss_hot before SAE, so the
   datasheet must give the clock's least high time. The write's 1.17 ns word line is well above
   the 0.64 ns flip time at ss_hot.

Power-up with the clock stopped
   ``power_up`` runs at ff_cold. A PWL source on VDD alone ramps the supply to 1.32 V in 20 ns,
   and every kit buffer of the bench sits on that supply. RST_N is held low through the ramp
   and released at 100 ns. CAL comes from a kit flip-flop that RST_N resets, as the calibration
   logic's own register does, and it falls on the second clock edge. CLK stays low until 120 ns,
   100 ns after the ramp, then the slice runs two calibration firings, two writes and two reads.
   The EN, WE and dummy registers have no reset, so the bench runs four states. State 0 ramps
   from 0 V and leaves every latch where the ramp puts it. States 1 to 3 ramp from 0.4 V, where
   the kit latches already hold a state, and set the three registers through .ic: 1 is a read
   left in EN and WE, 2 a write, 3 neither. The dummy bit is set in all three, because with it
   clear nothing can start.

   The first run, before the registers had a clear, gave this table:

   ===== ============= ================== ================== ============= ===========
   State EN WE dummy   Highest word line  Replica bitline    SAE in ramp   First read
         at 119 ns     (after, in ramp)   (lowest, in-ramp
                                          droop)
   ===== ============= ================== ================== ============= ===========
   0     0 0 0         0.1 mV, 148 mV     1317 mV, 464 mV    230 mV        correct
   1     1 0 0         0.1 mV, 12 mV      1318 mV, 1079 mV   865 mV        correct
   2     1 1 1         1320 mV, 1319 mV   1318 mV, 32 mV     20 mV         correct
   3     0 0 0         0.1 mV, 4 mV       1318 mV, 945 mV    843 mV        correct
   ===== ============= ================== ================== ============= ===========

   State 2 failed the case. With EN, WE and the dummy bit set, word line 0 (the row that the
   address registers hold) and WDEN stayed at the full supply from the ramp to the first clock
   edge, so the write drivers wrote the data registers' unknown bits into that word for the
   whole 100 ns. The cycle latch is cleared only by SAE, which a write gates off, or by CLK
   falling, and neither comes without a clock.

   Fix: the EN and WE registers are cleared while CAL is high and CLK is low (``in_regs``, an
   inv_1 and a nand2_1 on their reset pins). Reset holds CAL high from the start of the ramp, so
   the clear closes WL_EN and WDEN without a clock. A write under way when CAL rises keeps its
   registers until the clock falls, as the ``write_under_reset`` row asks, and the clear lets go
   on a rising edge where CAL already feeds 0 to both registers. The rerun of ``power_up`` with
   the clear (same bench, ff_cold, extracted column, ``make periphery``'s third command on the
   commit that adds the clear):

   ===== ============= ================== ================== ============= ===========
   State EN WE dummy   Highest word line  Replica bitline    SAE (after,   First read
         at 119 ns     (after, in ramp)   (lowest, in-ramp   in ramp)      (SAE)
                                          droop)
   ===== ============= ================== ================== ============= ===========
   0     0 0 0         0.1 mV, 123 mV     1317 mV, 437 mV    0.7, 123 mV   correct, 86.8 mV
   1     0 0 0         0.1 mV, 4 mV       1318 mV, 940 mV    0.5, 831 mV   correct, 86.7 mV
   2     0 0 0         0.1 mV, 653 mV     1318 mV, 909 mV    0.5, 809 mV   correct, 86.8 mV
   3     0 0 0         0.1 mV, 4 mV       1318 mV, 940 mV    0.5, 832 mV   correct, 86.7 mV
   ===== ============= ================== ================== ============= ===========

   After the ramp no word line, no WDEN (at most 0.1 mV) and no SAE is up in any state and the
   replica bitline stays precharged, so the case is met. Inside the 20 ns ramp of state 2 word
   line 0 still reaches 653 mV before the clear's gates have a supply to act on; the bench
   starts that state from .ic at 0.4 V, which a real ramp from 0 V (state 0, 123 mV) does not
   reach. In states 1 to 3 the dummy bit starts a read or calibration firing during the ramp,
   the replica bitline discharges and SAE fires near 9 ns, and the cycle ends through SAE. The
   first read after power-up is correct in every state.

Layout
------

The data column is drawn by ``layout/column.py`` with KLayout's Python module. Run ``make
layout`` and you get one GDS file per leaf block in ``build/gds`` (``bitcell``, ``precharge``,
``write_driver``, ``sense_amp``) and ``column.gds``, whose top cell ``column`` holds 16 bitcells
above the precharge, the write driver and the trimmed sense amplifier. The sense amplifier is
drawn by ``layout/sense_amp.py`` row by row, so a change of its schematic means a change of
its rows there, and LVS holds the two together. ``make layout`` prints the column's and the
amplifier's sizes. ``layout/picture.py`` renders ``doc/column_layout.png``, with the sense
amplifier on the left, and ``doc/sense_amp_layout.png``, the amplifier alone on its side with
its top at the left, each block named above it and a 5 um scale bar below (``$PYTHON_EXE
layout/picture.py build/gds/column.gds doc/column_layout.png`` and ``$PYTHON_EXE
layout/picture.py sense_amp build/gds/sense_amp.gds doc/sense_amp_layout.png`` after ``make
layout``).

.. image:: column_layout.png

.. image:: sense_amp_layout.png

Every device is drawn from plain layers (Activ, GatPoly, pSD, NWell, Cont and metal), not from
the kit's PCells, because the 0.15 um devices need contacts that the PCells leave out. The
bitcell uses the schematic's sizes under the ordinary logic rules. Its access and pull-down
devices share one vertical strip on each side, the two pull-ups sit in an N-well in the middle,
and the ends of the strips carry butted substrate and well ties, so every cell is tied and LU.b
holds everywhere. The bitlines run on Metal2, the word line on Metal1, VDD on Metal3 in the
middle and ground on Metal3 at both edges, which the cells in the next column share.

The sense amplifier is drawn in rows across the column, each device's gates upright, so that
P, Q and the tail reach all their devices within a short height. Every part is mirrored about
the column's centre line, the BL side on the left. From the top:

- a substrate tie, joined to the ground rails of the cells above;
- the input pair as a cross quad of two rows with 1 um fingers: in the first row the BL
  device's two fingers lie left of the BLB device's, in the second row right of them. Each row
  runs tail, gate, drain, gate, tail, gate, drain, gate, tail, so P and Q each have one shared
  drain in each row and each side takes one end of each row. The first row's gates meet above
  it and the second row's below it, BL's contact a slot above BLB's, so neither bitline crosses
  the other and both carry the same Metal2;
- the trim ladder: one rung per unit, a 0.15 um channel from the P bar through the magnitude
  and sign gates to the tail bar in the middle, and on through the other sign and magnitude
  gates to the Q bar. The magnitude lines are cut between bits and contacted in the gaps; the
  sign lines run the whole ladder. Every bit's P-side and Q-side units lie in the same rung;
- the two half units, upright 0.15 um channels under the P and Q bars, with CAL across both;
- the tail device, two 1.5 um fingers with ground outside;
- the sign inverter's NMOS, then one N-well holding its PMOS, the P and Q resets, the SB and
  RB resets and the latch PMOS, with the supply running down its middle to its tie;
- the latch NMOS as a cross quad of two rows with 1.25 um fingers. The gates are contacted
  outside the quad; above it SB crosses on Metal1 and RB on Metal2, below it the other way
  round, so SB and RB carry the same wire on each metal;
- a second substrate tie.

P, Q, the tail, SAE and VDD run on upright Metal4 tracks (VDD at both edges, P and Q at
1.10 um from them, the tail and SAE in the middle, one above the other), reached by Metal3
spurs from via stacks. The pair's tail goes down to the ladder's tail bar on Metal2 in the
middle. Ground runs on Metal3 at both column edges, as in the cells above. T4 and T4B rise on
Metal3 beside the latch from the inverter to the ladder, SB and RB on Metal2 at the column
edges from the latch to the PMOS rows.

.. list-table:: Drawn column
   :header-rows: 1

   * - Figure
     - Value
   * - Cell pitch
     - 3.46 x 3.60 um
   * - Column
     - 3.46 x 98.08 um, of which the sense amplifier takes 32.52 um (137.56 and 72.00 um before)
   * - Sense amplifier devices
     - 77 in the schematic and 87 extracted (111 and 122 before); the column 190 extracted
       (225 before)
   * - Bitline wire, extracted
     - 13.15 fF (BL), 14.14 fF (BLB), against 13.5 and 14.3 fF before
   * - Wire on the amplifier's P, Q and tail
     - 9.22, 9.25 and 6.68 fF (26.0, 25.5 and 25.7 fF before); tail to P 1.96 fF and to Q
       2.06 fF (9.6 and 9.4 fF before)
   * - Wire on SB and RB
     - 3.38 and 3.47 fF, 2.5 % apart (5.86 and 6.58 fF before)
   * - Wire on SAE in each amplifier
     - 2.79 fF (12.55 fF before)
   * - Trim range, smallest of 12 samples
     - 72.5 mV at tt, 60.0 mV at ss_hot, 83.25 mV at ff_cold, 74.25 mV at sf_cold, 70.25 mV at
       fs_hot (67.75, 51.5, 83.5, 60.25 and 66.5 mV before)
   * - Mean trim step over 12 samples
     - 4.92 to 5.10 mV at tt, 4.05 to 4.28 mV at ss_hot, 5.63 to 5.87 mV at ff_cold, 5.02 to
       5.25 mV at sf_cold, 4.77 to 5.00 mV at fs_hot
   * - Offset before and after the trim search, 12 samples a corner
     - -7.9 to 16.1 mV untrimmed, 4.6 mV or less trimmed, at every corner
   * - Offset with no mismatch, trim code 0
     - 6.4 mV at tt, 5.4 mV at ss_hot, 7.1 mV at ff_cold, 5.6 mV at sf_cold, 5.9 mV at fs_hot,
       against the project's 1 mV (3.1 mV at tt before)
   * - Resolution of a 60 mV read, no mismatch
     - 163 ps at tt, 272 ps at ss_hot, 106 ps at ff_cold, 220 ps at sf_cold, 199 ps at fs_hot
       (197, 328, 131, 263 and 243 ps before)

The wire figures are the sums of the capacitors in ``signoff extract signoff/column.toml
sense_amp column`` on the layout of commit e9f19dc, which is the layout of this section; the
sizes come from ``make layout``. The amplifier's figures come from ``sa_offset`` in the CI run
of commit 052fe8d (12 samples a corner, and one run a corner without mismatch); the figures
before are those of the 72 um amplifier in the sections below and in the CI run of commit
05e41d3.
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

The drawn amplifier trimmed half the schematic's range
   The first drawn amplifier, 67 um tall, gave a range of 42.3 mV and a step of 2.8 mV at tt
   without mismatch, against 82.5 mV and 5.5 mV for the schematic, in the ``sa_offset`` bench
   as it stood before it fired the drawn column (schematic bitcells and precharge around the
   extracted amplifier). Edited copies of the extracted netlist were then run through that
   bench at tt, and the copies are not kept. Without any wire capacitance the range was
   60.0 mV. With the fingers' devices given the schematic's finger count it was 61.3 mV, and
   without the 16 fF between the tail and the two sign lines it was 47.5 mV. Without the wire
   of P and Q alone it fell to 36.3 mV, so that wire was not the cause. Two faults were found.
   The fingers of 2, 4 and 8 units were drawn as one channel of 0.3, 0.6 and 1.2 um, and at tt
   with 0.9 V across a finger a 1.2 um channel carries only 0.73 of the current of eight
   0.15 um channels, because narrow devices of this kit conduct more per width. The tail tracks
   also ran beside T4B and T4, so the tail's fall at SAE pulled the sign switches' gates down
   while the units conducted. Every unit is now a 0.15 um channel of its own, and the tail runs
   in the middle between P and Q, with ground between them and the sign lines. In the same
   bench the drawn amplifier now trims 73.8 mV at tt and 55.0 mV at ss_hot with a step of
   4.9 mV and 3.7 mV, and resolves in 198 ps at tt against 208 ps before. The table gives the
   figures on the drawn column.

Split unit channels left holes in the active
   The first split cut field only under each gate, which left holes of 0.07 um2 in the active,
   and the kit's Act.e rule needs 0.15 um2. The field now runs from one contact row to the next,
   so every unit is a chain of three devices with inner nodes of its own. The schematic lists
   each unit as such a chain, which LVS needs, and the sizes are unchanged. The eight units of
   bit 3 do not fit across the column with their gate contacts, so they take two strips of four,
   and the amplifier grew from 67 to 72 um. In the earlier bench the schematic gives 79.3 mV at
   tt (82.5 mV with the shared fingers), 53.3 mV at ss_hot and 106.5 mV at ff_cold, with a step
   of 7.1 mV at ff_cold and 0.1 mV left after the search at all three.

Spurs under other tracks unbalanced P and Q
   With the new tracks and every contact row leaving to the right, P's spurs passed under the
   tail track, P carried 26.7 fF of wire against 25.3 fF on Q, and the untrimmed offset on the
   drawn column at tt was 9.1 mV (``sa_offset``, no mismatch). Each via stack now sits on the
   side of its own track, and the supply gates below the tail contact reach the supply spine
   from the right, which brought P and Q within 0.5 fF and the offset to 6.6 mV. In the input
   pair, P and Q rise straight to their tracks, which keeps their stacks clear of the
   bitlines, so the wire of BL grew by only 0.05 fF and that of BLB fell by 0.4 fF. In the
   earlier bench, whose bitlines are equal, the drawn amplifier has 1.9 mV of offset at tt and
   2.1 mV at ss_hot. The rest of the 6.6 mV comes with the drawn column around it, most likely
   from its bitlines, whose wire differs by 0.9 fF. This was not tested.

The notes above are of the amplifier drawn as stacked strips (72 um). The ones below are of
the amplifier drawn in rows (32.52 um), each with the runs that found it.

Trim units of three devices
   A unit was a current device of 0.13 um with its gate on VDD and two 0.2 um switches. The
   current device only set the unit's current, which two switches of 0.36 um set as well: in
   one operating point (P at 0.9 V, the tail at 0.15 V, plain ngspice with the kit's models) they
   carry 16.5 uA at tt, 12.3 uA at ss and 20.9 uA at ff against 16.1, 11.8 and 20.7 uA for
   the three-device unit. The half unit became a 0.8 um CAL switch and a 0.36 um sign switch,
   0.71 of a unit as the four-device half unit was 0.72. That takes 34 devices out of each
   amplifier's schematic. In the stacked strips the switches could only be 0.32 um, the longest
   gate with 0.18 um of poly space on a 0.5 um slot; that version (commit ddcc0dd) trimmed
   73.5 to 78 mV at tt with steps of 5.0 to 5.3 mV over 12 samples (``sa_offset`` at tt on
   that commit), and was replaced by the
   rows, where the gates need no slots.

Bitline crossings close under the pair
   BL's Metal1 to the second row's gates first ran 0.33 um below the row, under Q's via stack
   and the tail's contacts, and BLB's 0.83 um below. BL coupled 0.20 fF to P and 0.11 fF to Q
   against 0.18 and 0.07 fF for BLB, and the offset with no mismatch at tt was 7.9 mV
   (``sa_offset --samples 0`` on a layout of the redraw that was not committed). Both crossings
   moved 0.5 um further down, which gave 0.18 fF from each bitline to its own drain and 6.6 mV.

The pair's tail landing beside P's
   The pair's tail rose to its Metal4 track through a landing in the gap between the rows, a
   Metal3 spur 0.26 um from the spur that takes P from the second row. P coupled 2.65 fF to
   the tail against 2.49 fF for Q, and P carried 9.78 fF of wire against 9.53 fF on Q. The tail
   now goes down to the ladder's tail bar on Metal2 in the middle, which brought P and Q to
   9.34 and 9.32 fF and the offset at tt to 6.1 mV (both on layouts of the redraw that were not
   committed, ``sa_offset --samples 0``). P's and Q's landings in the latch moved to
   contacts that the quad's flip about its middle line maps onto each other, so P couples to
   SB as Q to RB (0.31 and 0.27 fF before), and the offset was 6.4 mV (same bench, on the layout
   of commit e9f19dc).

Latch PMOS gate jogs across end caps
   The latch PMOS's SB gate reaches SB through a poly jog above the row and its RB gate reaches
   RB through one below. The first jogs lay 0.22 um from the row, across the other gate's
   0.18 um end cap, so SB and RB were one net and LVS failed. The jogs now lie 0.51 um from the
   row, past the end caps.

A ground via on RB's rail
   With the PMOS below the latch, SB and RB ran on Metal2 at the column edges down past the
   substrate tie beside the inverter, whose ground via at the edge landed on RB's rail, and LVS
   found RB on ground. The PMOS well now lies above the latch, so SB and RB run only between
   them, and the tie lies below the latch with a ground via at each edge.

SAE rose 22 ps sooner on the lighter wire
   Each amplifier's SAE wire fell from 12.6 to 2.8 fF, and the slice's load for the 14 other
   columns with it (176 to 39 fF). SAE rose 22 ps sooner at tt and the smallest differential
   in the slice fell from 72.5 to 59.9 mV (``slice_read`` at tt on the tree of commit
   e9f19dc). A PMOS of half the width in the SAE driver gave back only 5.6 ps (63.0 mV),
   because its input then switched sooner, and was not kept. Two more nand3 loads on REN, each
   about 7 mV at tt as the control's comment says, shortened RWL's lead from 116 to 98 ps and
   gave 70.1 mV, with CLK to DOUT 1.440 ns against 1.476 ns before (same bench on the tree of
   commit 96a1b2b). The planted fault that removes the REN loads now removes all nine.

The column's bitlines set most of the offset with no mismatch
   The drawn amplifier's offset with no mismatch is 6.4 mV at tt in its extracted column
   against 0.1 mV on the schematic. The drawn bitlines differ by 1.0 fF of wire (13.15 and
   14.14 fF), from the bitcell's unequal storage-node metals (design review L5), and the
   amplifier's kickback, about 230 mV on each line, pulls the lighter BL further (242 against
   229 mV). With 1.0 fF added to BL in a copy of the extracted column netlist, the same bench
   run outside signoff gave 2.4 mV, and with 0.92 fF on the layout before the landing changes
   3.1 mV against 6.6 mV. About 4 mV is therefore the bitlines', which this redraw does not
   touch, and about 2.4 mV is left in the amplifier and its column. The project row of 1 mV is
   not met and is listed.

Contacts on 0.15 um devices
   A contact needs 0.30 um of active, so a 0.15 um strip widens at each contact. The contact is
   kept 0.15 um from the gate, not the usual 0.11 um, so that the wide part stays 0.07 um from
   the gate's end cap.

The rule script measures LU.b as a true distance
   ``layout/rules.py`` first grew the substrate ties as squares and bisected the size at which
   they covered every N+ diffusion outside the wells. A square reaches 41 % farther along its
   diagonals than along its sides, so N+ whose far corner lay 17 um across and 17 um up from a
   tie, 24.04 um away, passed at 17.0 um, while the kit's own deck, which grows the ties as
   octagons in 0.5 um steps, flags it. The ties now grow by a regular 512-sided polygon (a
   Minkowski sum), whose flats fall short of the circle by under 1 nm out to 40 um, and the same
   bisection gives the farthest N+ point as a true distance. The script's tests place a 1 um N+
   square with its far corner 17 um across and up from a tie (24.04 um, flagged) and 14 um across
   and up (19.80 um, passed), and a 1 um square between a tie 19.80 um away on one diagonal and
   one 24.04 um away on the other, in each of the four quadrants and in both orders of the
   shapes. The square grow fails all six diagonal tests (17.0 and 14.0 um). A strip whose far end
   lies 30 um from a tie is still flagged, which the kit's deck passes, because the deck flags
   only N+ shapes that no grown tie touches. On the drawn column (``layout/column.py`` and the
   script, run by hand on the working tree of this change) the farthest N+ is still 13.85 um
   from a tie, straight along the column, with no violation. The measure takes about 2 s there
   against 0.2 s for the square grow.

Datasheet plots
---------------

``doc/plots.py`` draws the datasheet's figures from ``signoff sim`` run folders, and ``make
plots`` runs it with ``PLOT_SLICE``, ``PLOT_OFFSET`` and ``PLOT_MODEL``. ``slice_read`` writes
its waveforms to ``slice_read_waves.txt`` in its run folder with ``wrdata``, about 0.6 MB at tt.

The clock's overshoot moved SAE's mid-rail
   The first version of the script took half the clock's peak as SAE's mid-rail. The clock
   buffer overshoots to 1.25 V at tt, so the script placed SAE 2 ps late and read 73.8 mV
   between BL1 and BLB1, against 72.5 mV from the deck's own measure
   (``dv_read6_col1_mv``). The script now takes the clock's settled high level, and both give
   72.5 mV (``slice_read``, tt, extracted column).

Calibration logic bench and flow
--------------------------------

The search registers of the calibration logic (state, step, votes, sign, magnitude, CAL and
READY) run on a clock gated by the kit's ``sg13g2_lgcp_1``, whose enable is the inverse of READY.
The reset synchroniser stays on the free clock. The cell's latch samples its enable while CLK is
low, so the edge that raises READY is the last one passed. A reset clears READY at once, which
opens the gate again before the next rising edge. The platform of the stock flow lists this cell
among its don't-use cells, which only keeps synthesis and the resizer from choosing it, and the
instance is kept (one clock-gate cell in the synthesis and final reports).

You run the logic bench with ``make logic-bench``. It compiles the logic with the kit's cell
Verilog, runs it in Icarus, and compares every final code and the READY edge with the trim search
of the offset bench, which it imports. Each column has a fixed-seed offset and Gaussian decision
noise on every firing. The reset test then asserts RST_N at seeded times after release, holds it
for 0.47 to 11.9 ns, and runs the whole search again. Seven of these times are chosen: the second
synchroniser edge, the first vote, the edge that raises READY, 1 ps either side of it, half a
period after it and the edge before it. While RST_N is low every output must hold its reset value,
and after READY no gated clock edge may reach the registers. The figures below come from
``signoff sim`` of ``fsm_bench`` on commit 4ea3994 (RTL in Icarus 13).

============================================= =========
Figure                                        Value
============================================= =========
Columns with known offsets (13 groups of 16)  208
Split votes in the reference                  104
Reset trials                                  64
Reset before the first vote                   7
Reset during the search                       48
Reset on or after the READY edge              9
READY edge after release, every search        19
Gated clock edges after READY                 0
``failures``                                  0
``unknown_outputs``                           0
============================================= =========

With the deliberate fault ``majority_term_missing`` applied to copies of commits 6931d8c and
3849a45, the same bench gave ``failures = 74`` both times. The bench exits non-zero without ``iverilog`` or ``vvp``, and on a
testbench log cut short between lines or inside one.

You run the stock flow with ``make logic-flow`` (the ``fsm_flow`` bench). It builds in
``build/flow`` on two cores, with the slow and fast Liberty corners in every repair, a clock of
4 ns and a derate of 0.95 early and 1.05 late. The script reads the routed design and its
extracted parasitics back into OpenROAD with both corners and the project's own constraints, and
fails on any missing stage, report or figure. It also fails when ``check_setup`` finds an
unclocked register or an unconstrained endpoint, which keeps the registers behind the clock gate
in the figures. The run of ``fsm_flow`` on commit b2ade52 took 5.4 minutes, found no such pin and
gave these figures (routed layout, OpenRCX parasitics), the same as the run of commit 4ea3994.

====== =========== ==========
Corner Setup slack Hold slack
====== =========== ==========
slow   1.642 ns    0.105 ns
fast   2.575 ns    0.117 ns
====== =========== ==========

The router left no violation and no antenna net. The worst setup path runs from the firing counter
to a trim register at the slow corner, and the worst hold check is the removal of RST_N at the
synchroniser, also at slow.

The co-simulated logic was checked in the mapping deck at tt, in a scratch copy of the deck that
``signoff sim`` wrote (extracted column, the rest of the macro from its schematic), cut to 46 ns
and not kept. CAL was high from 0.8 ns, and after the three sign firings every column took its
sign and the trial magnitude 8 at 36.5 ns (codes 8 and 24 in the pattern of the injected
offsets). The rest of the search was not run there.

Icarus 12 stops the gated clock
   The machine also carries Icarus 12, whose compiler leaves the delayed GATE signal of the
   kit's latch model undriven because it does not support timing checks. Under it the gate
   passed no edge, READY never rose and every trim code stayed 0, so the bench reported 1344
   failures. The bench and ``make rtl`` now refuse an ``iverilog`` older than 13.

The timing report takes no corner
   In this OpenROAD the corners are scenes, and ``report_worst_slack -corner`` stops with
   STA-0562. The report asks each scene for its own worst slack instead, and prints the time unit
   of the library, which the figure script checks is 1 ns.

Read model
----------

The read model (``model/read_model.py``) predicts the bitline differential at sense enable,
its spread over a die and the read time from block figures, and the ``model`` bench
(``model/model_bench.py``) measures those figures at each corner with decks of its own and holds
the prediction against one transistor read of the slice that feeds the model nothing. The data
cell discharges its bitline at I_cell/C_BL (t = C_BL·ΔV/I) for as long as it has before SAE, so

   ΔV = (I_cell / C_BL) · (t_replica + t_chain − t_lead − t_lag)

where t_replica runs from RWL at mid-rail to the trip stage's output at mid-rail, t_chain from
there to SAE at mid-rail, t_lead from RWL to the word line at mid-rail, and t_lag is the time
by which the data bitline's discharge trails its word line's mid-rail point. With an ideal
replica (k cells of constant current on a data bitline's load) t_replica is
C_BL·ΔV_trip/(k·I_cell), and with steps on both word lines t_lag is zero, which gives the
architecture's ΔV_trip/k + (I_cell/C_BL)(t_chain − t_lead). The bench prints that form too
(``dv_ideal_mv``).

The spread of ΔV has two parts. The data cell's own current varies from cell to cell, and the
window t_replica + t_chain − t_lead, which is SAE less the word line, varies from die to die
with the mismatch of the row path, the replica and the SAE chain, common to all 16 columns:

   σ_cell = (σ_I / C_BL) · (t_replica + t_chain − t_lead − t_lag)
   σ_die = (I_cell / C_BL) · σ_window
   σ_total = √(σ_cell² + σ_die²)

A die fails the 40 mV floor when the smallest of its 256 differentials falls below it. With its
die term D drawn once and each cell's term drawn for every cell, the share of such dies is
E_D[1 − (1 − p(D))^256], where p(D) is the chance that one cell's differential, ΔV + D plus
its own term, lies below 40 mV. The read failure rate takes ΔV as Gaussian with σ_total, adds
the amplifier's noise, and compares it with half a trim step, which a search leaves at most.

The read time adds the block delays from CLK to DOUT:

   t_read = t_CLK→RWL + t_replica + t_chain + t_resolve + t_output

where t_CLK→RWL runs through the registers, the control and the RWL driver, t_resolve from SAE
to the amplifier's falling output at mid-rail and t_output from there through the output
latch and DOUT driver to DOUT at mid-rail. The replica's own ideal time C_BL·ΔV_trip/(k·I_cell)
is printed (``replica_ideal_ps``) beside the measured one, and the sum takes the measured one.

Each parameter comes from its own deck in the run folder, on the corner's models, with the
drawn column extracted and the other blocks from their schematics. The periphery's decks solve
with KLU, which changed no figure:

============================== ==================================================================
Parameter                      Deck
============================== ==================================================================
cell_ua                        Read current into BLB held at the supply, 400 ps after row 0 rises
                               through a kit buffer
cell_sigma_ua                  The same current in five columns of one mismatch run (seed 11),
                               standard deviation
bitline_ff                     BLB of the drawn column probed at 10 MHz, precharge and equalizer
                               released
lag_ps                         A floating column whose row 0 is driven by a nand3 and an inv_4 as
                               in the decoder, loaded by a second drawn column and the lumped
                               array. The time from the word line at mid-rail to 60 mV of
                               differential, less 60 mV·C_BL/I_cell
replica_cells                  Replica cells counted in the netlist
replica_ps, chain_ps, trip_mv  The replica with its RWL from a nand3 and an inv_4 as in the
                               control block, SAE loaded by two drawn columns and the lumped
                               array. trip_mv is the replica bitline's fall when the trip stage's
                               output passes mid-rail
lead_ps, clk_rwl_ps            The lead deck: the slice's registers, control, decoder and
                               replica with no data column, every shared line loaded by the
                               slice's lumped array load scaled from 14 to 16 columns, in the
                               slice read's two reads. The second read's RWL to word line and
                               CLK to RWL, at mid-rail
die_window_sigma_ps            Copies of the lead deck's circuit in one mismatch run (seed 11),
                               each with its own kit input buffers: the standard deviation of
                               SAE less the word line in the first read. Ten copies, and 30 in
                               ``make model-spread`` at sf_cold
resolution_ps, output_ps       Two firings of the drawn column as in the ``sa_offset`` bench, at
                               trim code 0 with the model's own ΔV either way, each after a
                               firing of the other sign so that DOUT changes. The split of the
                               slower firing, which is the one where DOUT falls
noise_mv                       ``.noise`` of the drawn amplifier with SAE high, inputs 30 mV
                               below the supply and both outputs held at the supply, input-
                               referred and integrated from 1 MHz to 10 GHz
step_mv, range_mv              Offsets at trim magnitudes 0 and 15 on both signs with the firing
                               of the ``sa_offset`` bench, no mismatch, each bisected to a 1 mV
                               interval in a bracket about a nominal 5 mV step, and in ±256 mV
                               when it ends at an edge of that bracket
offset_sigma_mv                The kit's threshold mismatch (3.9 mV·um) on the input and latch
                               pairs of the amplifier's schematic, the latch referred to the
                               input at a gain of one
============================== ==================================================================

The noise figure is an estimate. ngspice's devices are silent in transient, so the noise of a
firing cannot be simulated, and the figure takes the amplifier at the start of its evaluation
as a linear stage over a 10 GHz band, about 1/(2·50 ps) of integration. The untrimmed offset
sigma is an estimate from the kit's coefficients, not a mismatch run. The share beyond the
trim range is that of untrimmed offsets larger than the shorter side of the range.

The transistor read is the slice of the macro (registers, control, decoder, replica, two drawn
columns and the lumped array) reading word 5 and then word 6 at 250 MHz, with every input
through kit buffers. The second read gives ``dv_sim_mv``, BL against BLB at SAE's mid-rail
point on column 0, where BLB discharges, and ``read_ns``, CLK to the later of DOUT0 rising and
DOUT1 falling, both outputs changing in that read. Its own lead, replica and chain times are
printed (``read_lead_ps``, ``read_replica_ps``, ``read_chain_ps``) and feed nothing. The bench
runs one ngspice at a time and exits non-zero when a deck fails or a figure is missing. Its run
times are given below the tables.

The model meets the transistors at every corner (``signoff sim signoff/gemsift.toml model`` on
commit ca9e230, one run a corner, extracted column, no mismatch except in the spread decks).
The lead deck gives the slice's own lead within 0.6 ps, so the differential and its error
barely move from those of the earlier model, which took its lead from the slice read (working
tree of commit 8ad7b2e, one run a corner):

======= ======== ======== ======== ======= ======= =========== ===========
Corner  Lead,    Lead,    ΔV       ΔV sim  Error   Error with  Read time,
        lead     slice    model                    the slice's model and
        deck                                       lead        transistors
======= ======== ======== ======== ======= ======= =========== ===========
tt      131.9 ps 131.9 ps 72.0 mV  72.6 mV 0.6 mV  0.6 mV      1.495 and
                                                               1.476 ns
ss_hot  220.5 ps 220.0 ps 65.9 mV  70.4 mV 4.4 mV  4.3 mV      2.429 and
                                                               2.382 ns
ff_cold 88.6 ps  88.7 ps  74.3 mV  74.5 mV 0.2 mV  0.3 mV      1.013 and
                                                               1.002 ns
sf_cold 177.8 ps 177.7 ps 53.8 mV  55.0 mV 1.2 mV  1.2 mV      1.882 and
                                                               1.849 ns
fs_hot  168.6 ps 168.5 ps 75.5 mV  76.0 mV 0.6 mV  0.6 mV      1.938 and
                                                               1.913 ns
======= ======== ======== ======== ======= ======= =========== ===========

The model's read time is 11 to 47 ps longer than the slice's, 1.1 to 2.0 %. Its SAE-to-DOUT
part comes from the offset bench's firing, whose falling DOUT takes 469 to 772 ps against
413 to 685 ps rising, and the sum takes the slower.

The die term is the larger part of the spread at every corner, and at sf_cold by far:

======= ======== ======== ========= ========= ============ ============ ============
Corner  σ_cell   σ_window σ_die     σ_total   Dies below   Read fail,   Read fail,
                                              40 mV        with the die cell alone
                                              (log10)      (log10)      (log10)
======= ======== ======== ========= ========= ============ ============ ============
tt      2.23 mV  4.5 ps   2.67 mV   3.48 mV   −17.3        −65.2        −113.5
ss_hot  2.26 mV  8.3 ps   2.55 mV   3.41 mV   −11.4        −44.2        −63.7
ff_cold 2.07 mV  3.1 ps   2.87 mV   3.54 mV   −19.4        −67.5        −131.4
sf_cold 1.88 mV  14.2 ps  6.46 mV   6.73 mV   −1.02        −13.4        −95.0
fs_hot  2.26 mV  6.0 ps   2.52 mV   3.39 mV   −22.9        −56.0        −79.1
======= ======== ======== ========= ========= ============ ============ ============

The sf_cold row of this table comes from 30 copies, as CI took them on that commit and as
``make model-spread`` (the ``model_spread`` bench, outside CI) takes them now. CI takes ten at
every corner, which keeps the planted fault's single model run at sf_cold short. With ten, the
CI run of commit 05e41d3 printed at sf_cold a window spread of 7.4 ps, a die term of 3.36 mV and
a total of 3.85 mV, 40 % under the slice's figure, 10^-2.17 of dies below the floor and a read
failure rate of 10^-34.6, and every other corner's figure as in the table. CI's spread at
sf_cold is therefore the narrower estimate, and the table's is the one held against the slice.
At sf_cold the model gives 9.5 % of dies with at least one differential below the 40 mV floor and a read
failure rate of 10^-13.4 a read. The slice over 30 mismatch samples at sf_cold
(``make periphery``, the run in the periphery cases below) gave a sigma of 6.4 mV for each
sample's smallest differential, against the model's total of 6.73 mV, 5 % apart, and had one
sample of 30 below the floor. The slice's figure is the smallest of four reads, two columns
and two words, so its cell part is narrower than one cell's, and its samples vary every device
of the slice, the amplifier and the data columns' precharge as well. The 30 copies at sf_cold
come from one deck. Three earlier runs of ten copies each with seeds 11, 12 and 13
(``die_spread`` deck of the working tree before commit ca9e230, sf_cold) gave 7.4, 9.4 and
10.7 ps, and 10.4 ps over all 30, so ten copies can leave the die term 40 % under the slice's
figure. That is why the comparison takes 30. The 40 mV floor is the project's own row
(``dv_sae_floor``, ``model_dv_floor``), set for the offset budget, and the trim's half step (2.1 mV at sf_cold)
lies far under it, so a cell below the floor still reads unless its differential also falls
under the trimmed offset and the noise, which the read failure rate counts. The share of dies
below the floor is the margin that the floor loses at sf_cold. The share of amplifiers beyond the trim range is 10^-13.3,
10^-8.0, 10^-19.6, 10^-10.9 and 10^-12.9 at the five corners, as before.

The ``replica_lead_loads_removed`` fault deletes the seven load gates on REN, whose outputs
go nowhere. The lead deck now carries it: at sf_cold the model gives 17.3 mV against 21.2 mV on
transistors, an error of 3.9 mV that the agreement row passes, and ``model_dv_floor_sf_cold``
fails (``model`` at sf_cold on a copy of commit ca9e230 with the patch applied, 595 s). Before
the lead deck, the model's lead came from the same slice read and the fault moved both sides.

The model bench's CPU time in the first runs on that commit was 340, 328, 372, 614 and 328 s
at tt, ss_hot, ff_cold, sf_cold and fs_hot, with five runs on the 8 cores, against 183 s at tt
before the lead and spread decks (commit f6a18da). The die-spread deck took 415 s of the 614 s at
sf_cold. Its trim bisection now starts each code in a bracket about a nominal step, on the same
1 mV grid, which saved 24 s at tt with every figure the same (commits 6ffd51d and f6a18da at tt).
With ten copies at every corner the model's runs took 540 to 649 s a corner in the CI run of
commit 05e41d3, on a machine that ran every bench 30 to 55 % slower than in the run before it.
In the CI run of commit d91c021, with 30 copies at sf_cold, the model's five runs took 36.8 CPU
minutes against 20.0 in the CI run of commit 5b7f35b, and the planted fault's model run at
sf_cold set the fault part at 634 s against 272 s, so CI now takes ten copies at sf_cold too.

The ideal replica missed the transistors by 28 mV
   The first model used ΔV_trip/k with the replica's measured trip and gave 44.2 mV at tt
   against 72.6 mV in the read. The replica's current falls as its bitline drops to 0.32 V,
   and both word lines take about 120 ps to rise from 10 to 90 %, during which the cells
   conduct little. A DC sweep of the replica's current over its fall gave a harmonic mean of
   191 uA against 214 uA at the top, which lengthened the replica's time from 93 to 100 ps,
   while the read took 217 ps. The model now takes the replica's time from its own deck and
   subtracts the data cell's lag behind its word line, each driven by a copy of its real
   driver and load. No factor was fitted.

The two bitlines differ by 1.2 fF
   BLB measures 22.9 fF at tt and BL 21.7 fF, with D low and DB high or with both low. The
   timed read discharges BLB, so the model uses BLB's load and current.

The amplifier's noise at its balanced point was meaningless
   With SAE high and the outputs free, the operating point was latched, the gain from the
   input was 0.005, and ``.noise`` gave 110 mV. The outputs are now held at the supply and read
   through noiseless transresistors, which gives 18 to 25 nV/√Hz from 100 MHz to 10 GHz at tt.

The cells lost their state under mismatch
   With ``.nodeset`` and an operating point, two of five mismatch columns settled with the
   other state and read almost no current. The current decks now start from ``.ic`` with the
   word line low and open it through a kit buffer.
