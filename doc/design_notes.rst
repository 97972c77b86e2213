Design notes
============

Each design failure met while building the macro is kept here with its cause and its fix. Figures
are from schematic simulations at the corner named. Those that name the CI run of commit 3ddf34e
come from the project's benches; the others come from scratch decks run while each block was
designed, which are not kept in the repository, so they cannot be rerun from it.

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
   current. A unit is now three minimum devices in series (bitline gate, magnitude switch, sign
   switch), about 1 % of the input device's current, which is close to linear.

A shared sign switch compressed the trim range
   One sign switch a side left the selected fingers of the off side on a floating node, whose
   charge set most of the step. One unit moved the offset by 0.4 to 6 mV depending on the sample,
   some ranges fell to 19 to 28 mV, and the first firing after a code change was off by up to
   20 mV. Every finger now has its own sign switch.

A sign switch directly under the bitline finger added offset
   The channel charge of the enabled switches gave 40 to 120 mV of offset from the sign bit
   alone. The sign switch was moved below the magnitude switch.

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
   firing, as the logic does.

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

A typed-out level with a title line broke the deck
   An included file is read as part of the deck, so the title line of ``column.sp`` became an
   element line and ngspice stopped with "not enough parameters". The levels now begin with a
   comment.

Data sampled 50 ms before the clock edge
   The first measurement script subtracted 0.05 from a time in seconds where 50 ps was meant, so
   every read was sampled at the start of the run. Its test with a known waveform caught it
   before any run was judged.
