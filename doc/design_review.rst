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
