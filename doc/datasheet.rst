Gemsift datasheet
=================

Gemsift is a 16-word by 16-bit single-port 6T SRAM macro on IHP SG13G2 (sg13_lv devices). It
runs from one supply of 1.08 to 1.32 V at 0 to 100 C and is clocked at 250 MHz. A read is
self-timed by a replica bitline, so sense enable (SAE) fires on a bitline differential of 51.9 to
89.4 mV over the corners. Each column's StrongARM sense amplifier carries a 5-bit sign-magnitude trim,
and a calibration state machine sets all 16 trims after every reset, so the amplifiers can
resolve that small a differential. The macro reads in 1.46 ns at tt and 2.36 ns at the slowest
corner (ss_hot), against a limit of 2.5 ns, both on a read right after a write (CI run of commit
052fe8d, extracted column, the differential range from the same run).

The macro comes as two parts that you place together: the analog macro (``gemsift_macro``, a
SPICE netlist whose 16 data columns are one drawn column placed 16 times) and the calibration
logic (``gemsift_cal``, SystemVerilog). The calibration logic drives CAL and TRIM and reads
DOUT.

Ports
-----

These are the ports of the macro with its calibration logic.

.. list-table::
   :header-rows: 1
   :widths: 15 8 77

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - Clock, 250 MHz. Every input is sampled on the rising edge.
   * - RST_N
     - in
     - Asynchronous reset, active low. Its release starts calibration.
   * - EN
     - in
     - Enable. With EN high a cycle reads (WE low) or writes (WE high). With EN low the cycle
       is idle and the bitlines stay precharged.
   * - WE
     - in
     - Write enable.
   * - ADDR[3:0]
     - in
     - Word address (A0 to A3 on the analog macro).
   * - DIN[15:0]
     - in
     - Write data. A write always writes the whole word.
   * - DOUT[15:0]
     - out
     - Read data. DOUT holds the last read through writes and idle cycles. Until READY it
       carries calibration decisions.
   * - READY
     - out
     - High once calibration is complete. Operations before READY are ignored.
   * - VDD, VSS
     - supply
     - One supply for the array, the periphery and the logic.

Between the two parts run CAL, high while the logic calibrates, and TRIM[79:0]. Column c takes
TRIM[5c+4:5c], where bit 4 is the sign and bits 3 to 0 the magnitude.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 100 C
   * - Clock
     - 250 MHz (4 ns period)
   * - Clock high time
     - at least 1.44 ns at ss_hot (36 % of the period)
   * - DOUT load
     - one kit buffer input and 10 fF of wire, as in the testbenches

The high time comes from the ``duty_cycle`` case of ``make periphery`` (slice at ss_hot with a
40 % duty, extracted column, schematic periphery), run on the working tree of commit 8473c12. At 40 % a read still passes, with SAE
164 ps ahead of the falling edge's clear, and a high phase shorter than about 1.44 ns clears a
read at ss_hot before SAE fires. No setup or hold time has been characterized. The testbenches
change the inputs at the falling clock edge, 2 ns from the rising edges on either side.

Operation
---------

Every operation starts on the rising clock edge, when the input registers capture EN, WE, CAL,
ADDR and DIN.

Read
   With EN high and WE low, precharge and the equalizer release, the decoder raises one word
   line, and the replica word line (RWL) rises slightly ahead of it. The replica column's 16
   cells discharge the replica bitline, and once it trips, SAE fires all 16 amplifiers. Their
   outputs set the output latches, which drive DOUT. SAE also ends the cycle, so the word
   line falls first, precharge returns after it, and SAE falls last.

Write
   With EN and WE high the write drivers pull BL (data 0) or BLB (data 1) low while the word
   line is high. The falling clock edge ends the cycle, and the word line is high for 1.73 ns
   at tt (``slice_read``, the run of the read figure below). SAE is held off in writes, so DOUT keeps the last read, and the replica bitline
   stays precharged through a write of any length.

Idle
   With EN low nothing is released, and DOUT holds.

The diagram gives the read of word 6 at tt, from the run of ``slice_read`` shown in the figure
below it. Each character is 0.1 ns.

::

                  0         1         2         3         4   ns after CLK rises
                  |         |         |         |         |
   CLK        ____/-------------------\___________________/----
   PCH_B      __________/---------\____________________________
   RWL        ___________/------\______________________________
   WL         ____________/---\________________________________
   SAE        ______________/----------\_______________________
   DOUT       ===================X==============================

.. list-table:: Read at tt, times from CLK rising at mid-rail
   :header-rows: 1

   * - Event
     - Time (ns)
   * - Precharge released (PCH_B rises)
     - 0.58
   * - RWL rises
     - 0.70 to 0.71
   * - Word line rises
     - 0.83
   * - SAE rises
     - 1.03 to 1.05
   * - Word line falls
     - 1.25 to 1.27
   * - RWL falls
     - 1.38 to 1.39
   * - DOUT switches
     - 1.42 to 1.48
   * - Precharge restored (PCH_B falls)
     - 1.60 to 1.62
   * - CLK falls
     - 2.00
   * - SAE falls
     - 2.13 to 2.15

These times come from one run of ``slice_read`` at tt (two drawn columns extracted, the
registers, control, decoder, replica and output latches from their schematics, nominal
devices), made with ``signoff sim`` on the working tree of this datasheet's commit, whose
circuits are those of commit 8473c12. The times are taken from its waveforms at 0.6 V, and
the ranges cover the reads of words 5 and 6. The deck's own measures in the same run give
1.48 ns from CLK to DOUT, 72.5 to 85.3 mV at SAE and no read error. That run had the 72 um
sense amplifier; with the amplifier drawn in rows the same deck gives 1.440 ns from CLK to
DOUT and 70.1 mV as its smallest differential (CI run of commit 052fe8d). The table and the
plot were not redrawn from it.

.. image:: read_waveform.png

The figure is made by ``make plots`` from that run. Column 1 holds a 1 in word 6, so BLB1
falls, and the 72.5 mV between the lines at SAE is the smallest of the run's four reads. The large
swing after SAE is the amplifier's kickback, which pulls both lines down until precharge
returns.

Start-up
--------

Hold RST_N low while the supply ramps, then release it with the clock running. The calibration
logic sets the trims over the next 19 rising clock edges and raises READY on the last of them.
Until READY rises, DOUT carries the amplifiers' calibration decisions, not data, so you must
ignore it. The edge that raises READY is still a calibration firing, so DOUT gives read data
from your first read after READY.

RST_N acts asynchronously. Its fall sets CAL and clears READY at once, without a clock edge.
Its rise reaches the search through two synchronizer registers on CLK, so the clock must run
after the release. While CAL is high, the input registers take EN and WE as low, and the EN and
WE registers, which have no reset of their own, are cleared whenever CLK is low. The clock can
run or stop during reset, but if you stop it, stop it low, so that this clear acts. No minimum
pulse width of RST_N has been characterized for the gate-level logic. The routed logic is timed
with RST_N arriving 0.8 ns after the rising clock edge, as every input does (``fsm_flow``). The
testbenches apply these resets:

.. list-table:: Resets in the testbenches
   :header-rows: 1
   :widths: 25 10 20 15 30

   * - Bench
     - Supply ramp
     - RST_N low
     - Clock during reset
     - Result
   * - ``typical``, ``checkerboard``, ``mapping`` (whole macro, logic co-simulated)
     - 1 ns
     - 14 ns from the start of the ramp, released at a falling clock edge
     - running, three rising edges
     - READY on the 19th edge, no read error at any corner run (CI run of commit d31e9a9)
   * - ``power_up`` in ``make periphery`` (slice at ff_cold, CAL from a kit register that
       RST_N resets)
     - 20 ns
     - 100 ns
     - stopped low until 120 ns
     - after the ramp no word line, write enable or SAE up until the first edge, and the
       first read correct, from each of four register states at power-up
   * - ``fsm_bench`` (RTL in Icarus)
     - none
     - 0.47 to 11.9 ns at seeded times, during the search and around the READY edge
     - running
     - every search restarts and ends with the reference's codes, no unknown output in 64
       resets

The ``power_up`` figures come from ``make periphery``'s third command on the commit that added
the clear of EN and WE (extracted column), and the ``fsm_bench`` figures from the run named under
the calibration logic below.

Calibration keeps the stored words. While CAL is high no word line opens and no write driver
acts, so an operation presented before READY, or on the edge that raises READY, is ignored and
not queued. The ``typical`` bench shows this at tt. Word 5 holds 0x9669 from the start, a write
of 0x6996 to word 5 is held on EN, WE, ADDR and DIN through reset and the whole calibration, and
the read of word 5 after READY returns 0x9669 (no read error in the CI run of commit d31e9a9).
The whole-macro testbenches leave the edge after READY idle and issue their first operation on
the edge after that, so an operation on the first edge after READY has not been simulated. A
reset asserted in the middle of a write lets that write finish (``reset_in_write``, CI run of
commit d31e9a9).

Calibration
-----------

From reset until READY the calibration logic holds CAL high, and every cycle is a calibration read.
The decoder and the write drivers stay off, precharge and the equalizer are held until RWL
rises, and each amplifier then senses two equal, released bitlines with the same kickback and
SAE timing that a read has. It resolves the sign of its own offset onto DOUT. The logic first
fires at magnitude 0 to choose the sign, then tries the magnitude bits 8, 4, 2 and 1, and keeps
a bit while the decision does not flip. Each decision is the majority of three firings. All 16
columns are searched at once.

.. list-table:: Calibration, rising CLK edges after RST_N rises
   :header-rows: 1

   * - Edges
     - Step
   * - 1 and 2
     - Reset synchronizer
   * - 3
     - Settle
   * - 4 to 6
     - Three votes on the sign at magnitude 0
   * - 7 to 9
     - Three votes with magnitude bit 8 on
   * - 10 to 12
     - Three votes with bit 4 on
   * - 13 to 15
     - Three votes with bit 2 on
   * - 16 to 18
     - Three votes with bit 1 on
   * - 19
     - CAL falls and READY rises

After READY the logic stops the clock of its search registers with the kit's clock-gate cell
(``sg13g2_lgcp_1``), so it draws no clock power in operation and the trim codes stay fixed until
the next reset. The logic's characteristics are below.

.. list-table:: Calibration logic
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Source
   * - Final codes and READY edges that differ from the trim search of ``sa_offset``
     - 0 of 208 columns
     - ``fsm_bench``, RTL in Icarus 13, seeded offsets and decision noise
   * - Unknown CAL, READY or TRIM after a reset
     - 0 in 64 resets
     - ``fsm_bench``, resets at seeded times, mid-search and on the READY edge
   * - Route violations
     - 0
     - ``fsm_flow``, kit's stock OpenROAD flow, routed layout
   * - Worst setup slack at 250 MHz, 5 % derate
     - 1.64 ns (slow corner)
     - ``fsm_flow``, routed layout with extracted wire
   * - Worst hold slack, 5 % derate
     - 0.105 ns (slow corner)
     - ``fsm_flow``, routed layout with extracted wire

These figures come from ``signoff sim`` runs of the two benches on the commits that added them
(b2ade52 for the flow, a05b928 for the bench), whose logic is that of this datasheet.

Electrical characteristics
--------------------------

The figures below come from the CI run of commit 052fe8d (``make test`` on 8 cores), with the
sense amplifier drawn in rows, unless a row names another run. The whole-macro benches (``typical``, ``checkerboard``) place the
extracted drawn column 16 times in a macro whose registers, control, decoder, replica and
output latches are simulated from their schematics, with the calibration logic co-simulated.
signoff's own output lines say that such a run's rows are met or measured "on the schematic",
because the periphery in it is simulated from its schematic, while its data columns are the
extracted drawn layout.
The block benches use the extracted cells. Corners are tt (1.20 V, 27 C), ss_hot (1.08 V,
100 C), ff_cold (1.32 V, 0 C), sf_cold (1.08 V, 0 C) and fs_hot (1.08 V, 100 C).

.. list-table::
   :header-rows: 1
   :widths: 24 10 9 9 9 9 9 21

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_hot
     - Bench, source
   * - Read time, CLK to DOUT (ns)
     - at most 2.5
     - 1.46
     - 2.36
     - 1.00
     - 1.84
     - 1.90
     - ``checkerboard``, extracted column
   * - Bitline differential at SAE (mV)
     - 40 to 100
     - 67.4 to 83.4
     - 62.2 to 75.3
     - 68.9 to 89.4
     - 51.9 to 65.1
     - 69.0 to 86.6
     - ``checkerboard``, extracted column
   * - Trimmed offset, worst sample (mV)
     - at most 8
     - 3.9
     - 3.4
     - 4.6
     - 4.6
     - 4.1
     - ``sa_offset``, 12 samples, extracted column
   * - Untrimmed offset (mV)
     - printed
     - −6.6 to 13.1
     - −6.6 to 10.6
     - −7.4 to 16.1
     - −6.9 to 9.9
     - −7.9 to 13.1
     - ``sa_offset``, 12 samples, extracted column
   * - Offset with no mismatch, trim code 0 (mV)
     - −1 to 1 (project)
     - 6.4
     - 5.4
     - 7.1
     - 5.6
     - 5.9
     - ``sa_offset``, no mismatch, extracted column
   * - Trim range, shorter side, smallest (mV)
     - at least 45
     - 72.5
     - 60.0
     - 83.3
     - 74.3
     - 70.3
     - ``sa_offset``, 12 samples, extracted column
   * - Offset learned with 16 equal cells (mV)
     - at most 8
     -
     -
     -
     -
     - 7.9
     - ``sa_offset_equal``, 12 samples, extracted column
   * - Read SNM, mean − 3σ (mV)
     - at least 60
     - 160.7
     - 151.2
     - 134.3
     - 197.5
     - 77.8
     - ``read_snm``, 30 samples, extracted bitcell
   * - Calibration cycles after reset
     - at most 32
     - 19
     - 19
     - 19
     - 19
     - 19
     - ``checkerboard``, extracted column
   * - Average power, reads and writes alternating at 250 MHz (mW)
     - at most 1.2
     - 0.98
     -
     -
     -
     -
     - ``typical``, extracted column
   * - Array standby leakage at 100 C (nA)
     - at most 300 (stretch)
     -
     -
     - 4877
     -
     -
     - ``leakage``, extracted bitcell
   * - Checkerboard and inverse, errors (bits)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - ``checkerboard``, extracted column

The read time is set at every corner by a read right after a write whose word differs from
DOUT in every bit. In the same run the worst read after a read or an idle cycle took 1.48,
2.38, 1.01, 1.86 and 1.93 ns at tt, ss_hot, ff_cold, sf_cold and fs_hot, because after a write
the replica word line starts 15 ps (tt) to 23 ps (ss_hot) later (copies of the ``write_read``
deck with extra probes, one run each on commit 7217d80), which the design notes explain under
Read timing. The 40 to 100 mV window at SAE, the 45 mV trim range and the 8 mV bound with
equal cells are the project's own limits. The leakage figure is taken at the fast corner at 100 C.

The offset before and after the trim search over four mismatch samples at tt is shown below
(``sa_offset``, ``--samples 4``, extracted column, run with ``signoff sim`` on the working tree
of this datasheet's commit, whose circuits are those of commit 8473c12). The plot takes the
magnitude of the untrimmed offset, which the table gives with its sign. The four samples have
2.4 to 21.4 mV before the search and 1.6 to 2.6 mV after it, with a mean step of 4.65 to
4.90 mV and a range of 69.0 to 71.5 mV on the shorter side. Sample 3 started at 2.375 mV, and
the search ended at code 1 with −2.625 mV, 0.25 mV farther from zero than code 0. Both lie
about half a step from zero, where a fraction of a millivolt decides the search.

.. image:: offset_trim.png

Over 100 fixed-seed samples each at ss_hot and ff_cold, the corners with the smallest and
largest trim steps, no sample stays above 8 mV after the search. The worst trimmed offsets are
3.625 mV at ss_hot and 5.375 mV at ff_cold, the untrimmed offset reaches 24.6 mV and 28.9 mV,
and the smallest trim range is 57.75 and 82.0 mV (``make offset-yield`` on commit 96a1b2b,
extracted column with the amplifier drawn in rows). With the 72 um amplifier the same target
gave 2.875 and 4.125 mV after the search and 30.4 and 35.6 mV before it (commit df5832f).

Model against transistors
-------------------------

The read model predicts the bitline differential at SAE from the time the selected cell has to
discharge its bitline before SAE fires, ΔV = (I_cell/C_BL)(t_replica + t_chain − t_lead −
t_lag), with t = C_BL·ΔV/I for the replica's own discharge, and the read time from CLK to DOUT
as the sum of the block delays: registers, control and RWL driver, the replica's fall, the SAE
chain, the amplifier's resolution and the output latch and driver. Each term comes from a small
block simulation at that corner: the cell's read current, the bitline's load, the replica's
trip time, the SAE chain, the periphery alone for the replica word line's lead and launch, the
lag of the data bitline behind its word line, and a firing of the amplifier through the output
latch. The model bench also runs one read of the slice on transistors at the same corner, which
feeds the model nothing, and the two differentials must agree within 15 mV at every corner.

.. list-table:: Read model against transistors, ``model`` bench (extracted column, periphery from schematics, nominal devices)
   :header-rows: 1

   * - Corner
     - ΔV, model (mV)
     - ΔV, transistors (mV)
     - Read time, model (ns)
     - Read time, transistors (ns)
   * - tt
     - 69.7
     - 70.3
     - 1.468
     - 1.440
   * - ss_hot
     - 62.8
     - 63.6
     - 2.387
     - 2.327
   * - ff_cold
     - 73.0
     - 73.0
     - 0.993
     - 0.978
   * - sf_cold
     - 52.0
     - 53.3
     - 1.851
     - 1.805
   * - fs_hot
     - 72.8
     - 72.8
     - 1.902
     - 1.865

The figures come from the ``model`` bench in the CI run of commit 052fe8d, with the sense
amplifier drawn in rows. The transistor read time is the slice's, CLK to the later of a rising
and a falling DOUT in one read; the checkerboard's ``read_ns`` under Electrical
characteristics is the release figure. The model's spread of ΔV adds a term common to a die,
from ten mismatch copies of the periphery a corner, to the data cell's own. Its total is 4.6 to
5.8 mV at four corners and 6.0 mV at sf_cold in that run, against 3.4 to 3.5 mV and 6.7 mV
(30 copies at sf_cold) on commit ca9e230 with the 72 um amplifier: the copies' spread of SAE
against the word line is now 8.6 ps at tt and 14.2 ps at ss_hot, where one of the ten copies
fires about 36 ps later than the mean of the other nine, against 4.5 ps at tt before. Ten copies give a rough
figure (three seeds of ten gave 7.4 to 10.7 ps at sf_cold on commit ca9e230), and ``make
model-spread`` was not rerun. At sf_cold the model predicts that 7.6 % of dies hold at least
one cell whose differential falls below the 40 mV floor of the offset budget. Such a cell still
reads unless its differential also falls under the trimmed offset and the noise, and the
predicted read failure rate is below 10\ :sup:`-15` a read at every corner (sf_cold the
worst). The share of amplifiers beyond the trim range is below 10\ :sup:`-10.6` (ss_hot, range
63 mV a side). Both rest on two estimates: the amplifier's input-referred noise of 1.4 to 2.8 mV comes
from ``.noise``, because ngspice's devices are silent in a transient, and the untrimmed offset's
sigma of 9.4 mV comes from the kit's matching coefficient, not from mismatch samples.

.. image:: model_dv.png

Open items and limits not met
-----------------------------

These rows and items are open, and each stands on the project's pending list. The budgets
named below are those of the Gemsift architecture (sections Blocks and Budgets).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Figure and state
   * - Read time, stretch
     - 2.36 ns at ss_hot, 1.84 ns at sf_cold and 1.90 ns at fs_hot against 1.8 ns, each on a
       read right after a write (``checkerboard``, extracted column, CI run of commit 052fe8d).
       The 2.5 ns limit is met.
   * - Array standby leakage, stretch
     - 4877 nA at ff_cold and 100 C against 300 nA, about 19 nA a cell (``leakage``, extracted
       bitcell, CI run of commit 5b7f35b). The stretch row gates nothing.
   * - Replica against data bitline
     - +7.4 % at ss_hot against ±5 % (``replica_cap``, extracted column, CI run of commit
       052fe8d), and −4.6 % at ff_cold. The extracted wire of the data column stays fixed at
       every corner while the replica's estimated wire follows the passive corner, and the lines
       agree within 1.7 % at tt, sf_cold and fs_hot. The amplifier drawn in rows took 0.4 fF off
       the data bitline (+5.7 and −6.1 % before).
   * - Differential at SAE over mismatch
     - 39.97 mV on one of 30 samples at sf_cold against the 40 mV floor, mean 55.7 mV and
       sigma 6.4 mV (``slice_read``, ``make periphery`` on the circuits of commit 8473c12,
       extracted column with the 72 um amplifier; not rerun since). Every read is correct.
   * - Trim step
     - The largest local step is 4.75 to 6.75 mV at tt and 6.0 to 8.0 mV at ff_cold, against
       the specification's steps of about 3 mV and the budget's 6 mV at most
       (``make offset-steps`` on commit 2aa9863, CI's 12 samples, extracted column, 72 um
       amplifier). With the amplifier drawn in rows the mean step over CI's samples is 4.92 to
       5.10 mV at tt and 5.63 to 5.87 mV at ff_cold (CI run of commit 052fe8d); ``make
       offset-steps`` was not rerun. The trimmed offset is met at every corner.
   * - Trim with equal cells
     - With 16 equal cells the search can end one step off, 7.9 mV at worst at fs_hot
       against 8 mV (``sa_offset_equal``, 12 samples, extracted column, CI run of commit
       052fe8d; 7.1 mV with the 72 um amplifier).
   * - Amplifier resolution
     - 163 ps at tt, 272 ps at ss_hot, 106 ps at ff_cold, 220 ps at sf_cold and 199 ps at
       fs_hot against the budget's 0.20 ns (``sa_offset``, extracted column, no mismatch, CI run
       of commit 052fe8d; 197 and 328 ps at tt and ss_hot with the 72 um amplifier).
   * - Read budget at ss_hot
     - CLK to DOUT is 2.33 ns at ss_hot against the budget's 2.0 ns (``slice_read``,
       extracted column, CI run of commit 052fe8d). The 2.5 ns limit is met.
   * - Write time
     - The cell flips in 0.64 ns at ss_hot through the macro's own timing (``reset_in_write``,
       schematic) against the budget's 0.5 ns. The write word line is high for 1.17 ns at
       ss_hot with a 40 % duty, so the write completes.
   * - Bitline swing in a read
     - The bitlines swing 513 to 530 mV at ff_cold and 420 to 436 mV at fs_hot in a read,
       mostly from kickback, and the storage nodes move by at most 148 mV (``read_disturb``,
       five samples a corner, extracted column, CI run of commit 052fe8d). Every sample keeps
       its word. The word line closes 139 to 322 ps after SAE (``slice_read``, same run).
   * - CI time
     - The whole CI run took 50.3 minutes on 8 cores with 357 minutes of user time (commit
       052fe8d), within the budget of 60 minutes and 400 minutes, against the aim of 30
       minutes. Before the amplifier was drawn in rows it took 61.0 minutes with 431 minutes
       (commit b31ed98), 61.5 minutes with 404 minutes (commit 5b7f35b) and 83.3 minutes with
       581 minutes (commit 05e41d3), after 95.3 minutes for commit d31e9a9 and 109.8 minutes
       for commit 4d02324, whose tree the project's CI stopped at its 120-minute hard limit.

Layout
------

One data column is drawn: 16 bitcells at a pitch of 3.46 x 3.60 um, the precharge and
equalizer, the write driver and the trimmed sense amplifier, 3.46 x 98.08 um in all, of which
the sense amplifier takes 32.52 um (``make layout``). It is clean in the kit's DRC and matches
its schematic in LVS. Its bitlines carry 13.15 fF (BL) and 14.14 fF (BLB) of wire, and the
amplifier's inner nodes P, Q and the tail 9.22, 9.25 and 6.68 fF (``signoff extract
signoff/column.toml sense_amp column``, layout of commit e9f19dc). The first picture shows the
column with the sense amplifier on the left, the second the amplifier alone with its top at
the left.

.. image:: column_layout.png

.. image:: sense_amp_layout.png
