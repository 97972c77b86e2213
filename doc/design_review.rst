Design review
=============

Before design work, concrete cases were worked through the plan of the macro against the
specification alone, and every fault that a case could show was recorded. A second reading of the
plan added the cases C1 and C2.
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
     - Not built yet: the whole-macro benches need a different fixed offset in each column and
       a comparison of the final codes with a per-column search.
     - Open, on the pending list.
