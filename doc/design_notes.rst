Design notes
============

Each design failure met while building the macro is kept here with its cause and its fix. Figures
are from schematic simulations at the corner named, run with ``signoff sim`` unless a note says
otherwise.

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

Read margin was thin at fs_hot
   At a cell ratio of 2.9 the read SNM at fs_hot was 68 mV (mean minus three sigma). The ratio
   was raised to 3.3, which gives 78 mV.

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

A typed-out level with a title line broke the deck
   An included file is read as part of the deck, so the title line of ``column.sp`` became an
   element line and ngspice stopped with "not enough parameters". The levels now begin with a
   comment.

Data sampled 50 ms before the clock edge
   The first measurement script subtracted 0.05 from a time in seconds where 50 ps was meant, so
   every read was sampled at the start of the run. Its test with a known waveform caught it
   before any run was judged.
