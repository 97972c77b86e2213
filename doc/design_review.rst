Design review
=============

Before design work, concrete cases were worked through the plan of the macro against the
specification alone, and every fault that a case could show was recorded. A second reading of the
plan added the cases C1 and C2, and a reading of the first cut as built added A1 to A10.
Each row gives the failing case, its severity, the fix in the design and the test or run that
covers it. A row whose test is not built yet says so, and its case is on the pending list
(``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a trip point at half the supply and the replica word line launched with the main one,
       the bitlines gain 100 to 130 mV before sense enable reaches the amplifiers, and a model of
       the replica term alone is about 90 mV off.
     - high
     - Trip inverter skewed to about 0.3 V below VDD, all 16 replica cells on the replica word
       line, the replica word line launched ahead of the final decode, and the cell current chosen
       for about 60 mV. The differential is modelled as
       ΔV = ΔV_trip/16 + (I_cell/C_BL)(t_chain − t_lead).
     - The checkerboard bench prints the smallest and largest differential at sense enable over
       its reads, held to 40 to 100 mV by the project rows ``dv_sae_floor`` and
       ``dv_sae_ceiling`` at every corner. The model row ``model_agreement`` is not built yet.
   * - R2
     - Trim fingers drawn as long devices on the bitline add 22 to 44 fF and kick the trimmed
       side at sense enable by tens of mV, which a search with an active equalizer never sees.
     - high
     - Minimum finger gates on the bitline, each unit's current set by a long source switch,
       and precharge and equalizer released in calibration exactly as in a read.
     - The ``sa_offset`` bench searches the trim on the column's own released, precharged
       bitlines (12 samples at every corner).
   * - R3
     - Nothing writes the replica cells, so about one die in 256 has no cell that discharges the
       replica bitline, and sense enable never fires.
     - high
     - Replica storage nodes are hard-wired, so every replica cell discharges the replica
       bitline from power-up on.
     - Both whole-macro benches start from a supply ramp with no initial condition on the
       replica column.
   * - R4
     - The whole-macro benches outrun the default run limit of the sign-off tool and the CI
       time.
     - high
     - ``minutes = 90`` on the whole-macro benches, a maximum time step of 25 ps, 8 cores for
       CI, and planted faults aimed at block rows.
     - The CI log, which gives each run's time.
   * - R5
     - WL_EN rises before the new predecoded address arrives at the slow corner, so the row of
       the previous cycle pulses.
     - high
     - WL_EN is timed by a dummy register bit through a copy of the predecoder gate.
     - The checkerboard, whose adjacent words hold inverse data, at every corner; it prints the
       largest pulse on an unselected word line (``wl_glitch_mv``).
   * - R6
     - At a step of 2 mV, 15 steps cover 30 mV against a three-sigma offset of about 36 mV.
     - medium
     - Input devices of at least 0.5 um² each, a step of 3 to 4 mV at typical.
     - The ``sa_offset`` bench prints its step and range at every corner.
   * - R7
     - Without a registered CAL, an operation presented on the edge that raises READY executes.
     - medium
     - CAL is registered with EN and WE through the dummy register bit, which captures EN or CAL,
       and the EN and WE registers are held in reset while CAL is high, so the cycle of the edge
       that raises READY is still a calibration read.
     - The typical bench holds a write of other data to a preset word through calibration and
       reads the word back afterwards.
   * - R8
     - The read-time budget at the slow corner was short by about 0.4 ns.
     - medium
     - Budget of 2.0 ns at the slow corner, with a registered predecode as the option for the
       stretch row.
     - The ``read_time`` and ``read_time_stretch`` rows at every corner.
   * - C1
     - An idle cycle set the cycle latch and nothing cleared it, so the bitlines floated through
       long idle periods and leakage at 100 C built a wrong differential.
     - high
     - An idle cycle never releases precharge, and every released cycle ends at sense enable or
       at the falling clock edge.
     - The checkerboard holds four idle cycles between its write and read passes and prints the
       highest PCH_B level in them, held by the project row ``idle_precharge_held`` at every
       corner.
   * - C2
     - With nominal devices all 16 amplifiers end at the same code, so exchanged TRIM groups or
       reversed magnitude bits in the macro pass every bench.
     - high
     - Taken up as A3 below.
     - The ``mapping`` bench (see A3).
   * - A1
     - The search keeps the largest magnitude that does not flip, so it leaves up to one local
       step. Steps of 1.85 to 2.55 mV at ss_hot cover 28 to 38 mV, and 4.7 to 5.9 mV at ff_cold
       leave up to 6.9 mV.
     - high
     - A half-unit finger a side, enabled by CAL on the side opposite the sign, so every trial is
       decided half a step further on. The current device of each unit has its gate on VDD and
       its step set by 0.2 um switches, which cut the step's spread between ss_hot and ff_cold
       from about 2.4 to 1.96 and add no gate to the bitlines.
     - The ``sa_offset`` bench prints ``range_mv`` and ``step_max_mv``, and the project row
       ``sa_offset_range`` holds the range to at least 45 mV on the shorter side at every corner
       and sample, on the drawn amplifier. Drawn with one channel a trim unit, the extracted
       amplifier trims 54.5 mV at ss_hot and 71.3 mV at tt without mismatch (``sa_offset``,
       figures recorded with commit e725728). ``make offset-yield`` on the drawn column, one run
       on commit df5832f: 100 samples at ss_hot and 100 at ff_cold, none over 8 mV (worst 2.875
       and 4.125 mV), smallest range 50.25 and 82.5 mV.
   * - A2
     - In a write the replica bitline floats, leaks to the trip point and fires SAE when the
       clock stays high for about 30 to 100 ns.
     - high
     - The replica bitline is precharged outside reads (RPCH_B from the precharge release and
       WEQN), and the SAE driver's first stage is gated by WEQN.
     - The ``sae_write_hold`` bench (a 300 ns write at every corner, and at ff, 1.08 V and 100 C
       in the crossings) with the project row ``sae_held_in_write``.
   * - A3
     - The real logic never trims an amplifier with an offset, so exchanged TRIM groups pass.
     - high
     - A whole-macro run in which the bench couples a known falling edge onto one bitline of
       each column after release (couplings of 0.25 to 0.81 fF set in the bench, both sides, from a kit nand2 of a bench
       window and the macro's own PCH_B), with the logic co-simulated.
     - The ``mapping`` bench and the project row ``trim_mapping`` at tt, with the planted fault
       ``trim_groups_exchanged``.
   * - A4
     - The replica's cells were weaker than the data cell, and its bitline load will not follow
       the drawn column.
     - medium
     - Replica cells with the data cell's devices, the replica word line's lead set again, and
       the replica bitline's load matched to the data bitline's.
     - The ``replica_cap`` bench and the project row ``replica_load_match``, against the
       extracted data bitline (21.7 fF at tt), to which the replica's wire was set (13.6 fF). The
       row misses at ss_hot and ff_cold by about 6 %, because the extracted wire does not follow
       the wcs and bcs passive corners while the replica's kit capacitor does. That miss is on
       the pending list.
   * - A5
     - A reset 0.2 ns after a write edge cleared EN and WE through their resets and tore the
       write.
     - medium
     - EN and WE are gated by CAL ahead of their registers.
     - The ``reset_in_write`` bench and the project row ``write_under_reset`` at every corner.
   * - A6
     - With 16 equal cells the bitlines leak apart in a calibration firing, and the search
       learns the leak as offset.
     - medium
     - Calibration cycles hold precharge and equalizer until RWL rises and release both
       together, as a read does, so the bitlines float 69 to 187 ps before SAE instead of 0.3 to
       0.76 ns. The offset bench releases them with the slice's lead at each corner and fires
       the drawn column.
     - The ``sa_offset_equal`` bench and the project row ``sa_offset_equal_cells`` at fs_hot,
       met with 0.4 to 7.4 mV over 12 samples on the drawn column. About one step of error that
       is not leakage remains in some samples (see the design notes).
   * - A7
     - The word line stays about 0.5 ns past SAE, so the selected cell keeps discharging its
       bitline through the amplifier's kickback.
     - medium
     - The inverted SAE gates the last decoder stage, so the word line falls 140 to 320 ps
       after SAE.
     - The ``read_disturb`` bench (five mismatch samples at ff_cold and fs_hot) with the project
       row ``read_keeps_cell``. The bitline swing stays on the pending list.
   * - A8
     - Figures of the design notes came from decks that were not kept.
     - medium
     - Block benches for the read current, the bitline capacitance, the precharge restore and
       the write flip, and the periphery bench replaced by a slice that includes the column
       level.
     - ``read_current``, ``replica_cap``, ``precharge_restore``, ``write_flip`` and
       ``slice_read`` at every corner.
   * - A9
     - The whole-macro runs held CI at 46 to 49 minutes, and with the extracted column in the
       macro at 87.6 minutes.
     - medium
     - Trapezoidal integration in the whole-macro decks with a 50 ps maximum step, measured at
       tt against gear. With the drawn column: the ``trim_mapping`` row first among the
       project's rows, the case of 16 equal cells bisecting only its two codes, and the
       ``mapping`` bench reading preset words instead of writing them first.
     - The CI log: 80.1 minutes in the CI run of commit 8473c12, 4 s over the 80 minutes asked
       for, and 146.0 minutes for the same runs in the CI run of commit 5995f1c on cores that
       took twice the user time, past the 120-minute hard limit. Both stay on the pending list.
       The design notes give the measurements.
   * - A10
     - A read after a write of the same bit lost about 6 mV at SAE through the write driver's
       stack node.
     - medium
     - The WDEN device sits next to the bitline.
     - The ``write_read`` bench and the project row ``dv_after_write`` at every corner.

A reading of the first release and of the next phase added the design cases B1 to B6 and the
layout cases L1 to L6. Cases whose fix belongs to a later part of the work name the pending row
that stands for them until it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Slice at ss_hot: word line 1.32 ns and SAE 1.66 ns after CLK, DOUT 2.38 ns. RWL bypasses
       the predecoder, so a registered predecode alone moves the word line to about 1.07 ns
       while SAE stays, and the differential grows to about 145 mV, past the 100 mV ceiling.
     - high
     - The replica launch moves with the row path, and the budget gives the launch, the replica
       and SAE chain, and the output path rows of their own (plan, Read path).
     - Not built. Pending row ``read_path_launch``; the present read time stands in
       ``read_budget``.
   * - B2
     - The model takes its lead from the slice read it is compared with. With the planted
       ``replica_lead_loads_removed`` at sf_cold the transistors fall from 55.0 to 21.2 mV and
       the model to 17.3 mV, so the agreement row still passes at 3.9 mV.
     - high
     - The lead comes from a block deck of the model bench's own (registers, control and
       decoder with the word-line and RWL loads, no columns).
     - The ``model`` bench's lead deck, whose lead is within 0.6 ps of the slice's at every
       corner (commit ca9e230). The planted fault now moves the model's own lead deck and
       fails ``model_dv_floor_sf_cold`` at 17.3 mV, while the agreement row, now a comparison
       with a read the model did not see, stays at 3.9 mV.
   * - B3
     - One cell at ff, 1.32 V and 100 C leaks 19.08 nA. Moving both rails 0.3 V with the bodies
       on the rails, as drawn, gives 7.42 nA, against 2.47 nA with the bodies held apart, so
       source biasing of the drawn cell cannot reach the standby budget.
     - high
     - A standby cell with its bodies tied apart from its source rails, settled before the
       array is drawn, budgeted at 400 nA for 256 cells with hold margin over mismatch (plan,
       Standby mode).
     - Not built. Pending row ``standby_mode``; the stretch row ``leakage_stretch`` stays
       printed with its figure.
   * - B4
     - The planned CI cut named KLU, which the whole-macro decks already use. The critical path
       was the slowest checkerboard (2999 s) followed by the planted ``trim_groups_exchanged``,
       which reran the 1067 s whole-macro ``mapping``.
     - high
     - The planted fault fails a short bench of the macro netlist (``trim_wiring``, 38 s in the CI run of commit b31ed98),
       the offset bench measures only the codes that rows read, each cut is measured against
       its figures, and CI is budgeted at 60 minutes with 400 minutes of user time.
     - The CI log of each landing, with its time, user time and slowest run in the pending row
       ``ci_time`` while the 30-minute aim is missed. The CI runs of commits 5b7f35b, b31ed98,
       d91c021 and 05e41d3 took 61.5, 61.0, 62.9 and 83.3 minutes with 404, 431, 417 and 581
       minutes of user time, their slowest runs 2324, 2498, 2284 and 3091 s, against 95.3
       minutes and 630 minutes before. The last ran the same work as the one before it 30 to
       55 % slower on the same cores. With the amplifier drawn in rows and two-device trim
       units, the CI run of commit 052fe8d took 50.3 minutes with 357 minutes of user time,
       its slowest run the ff_cold checkerboard at 1960 s, within the 60 and 400 minutes; the
       30-minute aim is still missed. The design notes give the time table.
   * - B5
     - At sf_cold the model prints a spread of 1.88 mV and a failure figure of 10^-95, while the
       slice over 30 mismatch samples gave a sigma of 6.4 mV, its smallest samples at the longest
       leads. That term is common to the 16 columns of a die.
     - medium
     - A die-level term from mismatch runs of the replica and lead decks, and the share of dies
       below the floor.
     - The ``model`` bench's die-spread deck, ten mismatch copies of the lead deck's circuit a
       corner, and 30 at sf_cold in ``make model-spread``, whose total spread there is 6.73 mV
       against the slice's 6.4 mV (``model`` at sf_cold on commit ca9e230, which took 30).
       The model prints the die and total spreads, the share of dies below the floor
       (10^-1.0 at sf_cold) and the failure rate with the die term (10^-13.4 there).
       Tests of the new arithmetic in ``tests/test_read_model.py``.
   * - B6
     - No read right after a write was timed by the checkerboard, whose only such read returned
       the word DOUT already held. A random-address march read 14 to 31 ps slower there.
     - medium
     - The checkerboard reads, right after a write, a word that differs from DOUT in every bit,
       in both directions.
     - ``read_time`` and ``read_time_stretch`` from the checkerboard at every corner, where
       the reads right after a write now set the figure (1.496, 2.418, 1.021, 1.874 and
       1.948 ns at tt, ss_hot, ff_cold, sf_cold and fs_hot in the CI run of commit 5b7f35b).
       The design notes give the cause of the later SAE, the replica word line's start gate
       waiting on a slow WEQN.
   * - L1
     - The input pair is drawn ABBA ABBA down one strip, so BL takes both diffusion ends, with
       7.08 um² of junction on P against 6.79 um² on Q.
     - medium
     - Dummy gates on the active at both ends, or an order that gives each side one end.
     - Fixed in the amplifier drawn in rows: the pair is a cross quad of two rows, each ending
       on tail diffusions, one beside each device, so each side takes one end of each row and
       P and Q each have one shared drain in each row. The offset with no mismatch is 6.4 mV at
       tt (``sa_offset --samples 0``, layout of commit e9f19dc), of which about 4 mV comes from
       the column's unequal bitlines (L5); the project row of 1 mV is listed as
       ``gemsift:spec:sa_offset_nominal``.
   * - L2
     - The latch NMOS pair lies one device above the other, centroids 3.0 um apart, with SB at
       5.86 fF and RB at 6.58 fF. The extracted amplifier shows 3.1 mV of offset with no
       mismatch at tt against 0.1 mV on the schematic.
     - medium
     - The latch pair interdigitated about the column's centre line.
     - Fixed: the latch NMOS is a cross quad of two rows about the column's centre line, each
       device's two fingers on one centroid, with SB at 3.38 fF and RB at 3.47 fF of wire
       (2.5 % apart). The offset row is listed as under L1.
   * - L3
     - In all six trim strips the P-side units sit 2.0 um above the Q-side units, and the
       1-unit and 2-unit bits sit alone at the strip ends.
     - low
     - The halves alternate from strip to strip, with dummy units at the comb ends.
     - Changed, not as proposed: every rung of the trim ladder holds a bit's P-side and Q-side
       units at the same height, mirrored about the column's centre line, so a vertical
       gradient cancels in each rung; a horizontal one across the 1.34 um between the two
       halves' centroids does not. No dummy rungs are drawn, because a rung under the gate
       lines is a device that the schematic would have to list. Pending row
       ``sa_layout_match``.
   * - L4
     - The amplifier is 72 um tall, 52 % of the column. P, Q and the tail each carry about 26 fF
       on 50 um runs, which sets a resolution of 197 ps at tt and 328 ps at ss_hot.
     - medium
     - A shorter amplifier with at most 10 fF of wire on each of P, Q and the tail.
     - Fixed: the amplifier is 32.52 um tall, a third of the 98.08 um column, and P, Q and
       the tail carry 9.22, 9.25 and 6.68 fF of wire, the tail coupling 1.96 fF to P and
       2.06 fF to Q. The resolution is 159 to 165 ps at tt over 12 samples; the ss_hot figure
       stands with the pending row ``sa_resolution``.
   * - L5
     - Q runs on Metal1 and QB on Metal2, so BLB couples 2.34 fF to QB against 1.43 fF from BL
       to Q. The cell is 12.46 um², 4.1 times the kit's own cell, and its bitline contacts are
       not shared between rows.
     - medium
     - A symmetric cell, with rows mirrored to share bitline contacts where the via rules allow.
     - Not built. Pending row ``bitcell_symmetry``.
   * - L6
     - The rule script grew the substrate ties as squares, so N+ placed 17 um across and 17 um
       up from a tie (about 24 um away) passed at 17.9 um, while the kit's deck flags it.
     - high
     - The script measures the true distance from every part of the N+ area to the nearest
       tie.
     - The rule script's tests, with N+ 17 um across and up from a tie (fails) and 14 um across
       and up (about 19.8 um, passes), and ``make rules`` on the drawn column in CI.
