Read static noise margin of the bitcell

* cell in read, word line and both bitlines at the supply
Vsupply vdd 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vwl wl 0 {vdd}
Xcell bl blb wl q qb vdd 0 bitcell

* forcing source, switched between the nodes by the series resistors
* The idle resistor leaks about 1 pA, far below the cell's currents in read.
Vsweep sweep 0 0
Eforce force 0 sweep 0 {vdd}
Rforce_q force q 1e-3
Rforce_qb force qb 1e12

.control
* sweep Q and read QB
dc Vsweep 0 1 0.001
wrdata butterfly_q.txt v(q) v(qb)

* sweep QB and read Q on the same cell, so both halves share one mismatch draw
alter Rforce_q resistance = 1e12
alter Rforce_qb resistance = 1e-3
dc Vsweep 0 1 0.001
wrdata butterfly_qb.txt v(q) v(qb)
.endc
.end
