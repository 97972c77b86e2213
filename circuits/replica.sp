Replica bitline and sense-enable driver

.subckt replica RWL RPCH_B READ SAE VDD VSS

* discharge the replica bitline
* Access and pull-down are the data cell's own devices. The far storage node is tied to VDD,
* so each cell holds a 0 on the replica bitline side from power-up on and discharges the line
* whenever RWL is high. The far pull-down and both pull-ups carry no current here and are
* left out.
XA0 RBL RWL Q0 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD0 Q0 VDD VSS VSS sg13_lv_nmos w=0.25u l=0.6u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XA1 RBL RWL Q1 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD1 Q1 VDD VSS VSS sg13_lv_nmos w=0.25u l=0.6u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XA2 RBL RWL Q2 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD2 Q2 VDD VSS VSS sg13_lv_nmos w=0.25u l=0.6u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XA3 RBL RWL Q3 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD3 Q3 VDD VSS VSS sg13_lv_nmos w=0.25u l=0.6u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XA4 RBL RWL Q4 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD4 Q4 VDD VSS VSS sg13_lv_nmos w=0.25u l=0.6u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XA5 RBL RWL Q5 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD5 Q5 VDD VSS VSS sg13_lv_nmos w=0.25u l=0.6u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XA6 RBL RWL Q6 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD6 Q6 VDD VSS VSS sg13_lv_nmos w=0.25u l=0.6u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XA7 RBL RWL Q7 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD7 Q7 VDD VSS VSS sg13_lv_nmos w=0.25u l=0.6u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XA8 RBL RWL Q8 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD8 Q8 VDD VSS VSS sg13_lv_nmos w=0.25u l=0.6u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XA9 RBL RWL Q9 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD9 Q9 VDD VSS VSS sg13_lv_nmos w=0.25u l=0.6u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XA10 RBL RWL Q10 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD10 Q10 VDD VSS VSS sg13_lv_nmos w=0.25u l=0.6u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XA11 RBL RWL Q11 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD11 Q11 VDD VSS VSS sg13_lv_nmos w=0.25u l=0.6u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XA12 RBL RWL Q12 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD12 Q12 VDD VSS VSS sg13_lv_nmos w=0.25u l=0.6u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XA13 RBL RWL Q13 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD13 Q13 VDD VSS VSS sg13_lv_nmos w=0.25u l=0.6u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XA14 RBL RWL Q14 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD14 Q14 VDD VSS VSS sg13_lv_nmos w=0.25u l=0.6u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XA15 RBL RWL Q15 VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD15 Q15 VDD VSS VSS sg13_lv_nmos w=0.25u l=0.6u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* load RWL with the far access devices
* Their far bitline and far node both sit at VDD.
XF0 VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF1 VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF2 VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF3 VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF4 VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF5 VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF6 VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF7 VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF8 VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF9 VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF10 VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF11 VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF12 VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF13 VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF14 VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF15 VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* add the bitline wire
* The drawn data bitline carries 21.7 fF at tt with its devices, of which 13.6 fF is wire and
* coupling that the replica's own devices do not give.
XCRBL RBL VSS cparasitic c=13.6f

* precharge the replica bitline
* RPCH_B releases the line only in read and calibration cycles. In a write it stays low, so the
* line never floats and leaks down to the trip point however long the clock stays high.
* the data column's pull-up
XPC RBL RPCH_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* copy the data bitline's other loads
* Half a sense-amplifier input device with its drain and source at VDD, as they sit before
* SAE, and the drain of the write driver's idle WDEN device, whose gate is low outside a write.
* With the data gate moved off the bitline, a whole 4 um input copy left the replica bitline
* 2 fF heavier than a data bitline. The replica_cap bench holds the match.
XGSA VDD RBL VDD VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGWD RBL VSS VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* the equalizer's junction
XCTRIM RBL VSS cparasitic c=0.45f

* add the RWL wire
* as on a word line
XCRWL RWL VSS cparasitic c=8f

* detect the trip
* The trip stage is an inverter whose pull-down is moved from the bitline to the inverted
* RPCH_B, the limit of a skewed inverter. Its PMOS alone pulls TRIP up once the bitline is a
* PMOS threshold below VDD, and TRIP passes mid-rail with the bitline near 0.4 V at tt because
* the line is still falling fast. TRIP is dynamic through the cycle and is held low whenever
* the replica bitline is precharged, which includes the whole of every write.
* 2u, TRIP reaches mid-rail about 30 ps after it starts to rise, little gate on the bitline
XTP TRIP RBL VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* minimum, one gate of load
XRIN PRE RPCH_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRIP PRE RPCH_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.5u, clears TRIP as soon as the bitline is back above the trip
XRST TRIP PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate sense enable with READ
* READ is low in writes, so SAE stays low there even if TRIP were to rise.
* 4u on TRIP for the doubled last stage, 8u on the static READ input to keep the stack fast
XN1 SAEB TRIP NS VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN1R NS READ VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=17.36u pd=17.36u
* 2u, so SAE falls well before the next edge with the drawn SAE wire at ss_hot
XP1 SAEB TRIP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* minimum, READ settles long before the cycle needs SAEB high
XP1R SAEB READ VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* drive SAE
* NMOS-light and PMOS-heavy, because only the rising edge of SAE is timed. It drives 16 drawn
* sense amplifiers, about 0.15 pF of gates and 45 fF of their own SAE wire.
XN2 SAE SAEB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP2 SAE SAEB VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12 as=8.16p ad=8.16p ps=49.36u pd=49.36u

.ends replica
