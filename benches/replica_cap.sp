Replica bitline load against a data bitline

.include $ROOT/circuits/column.sp

* hold every control in its read state before SAE
* Word lines and SAE are low, precharge is off, and DIN is low, so DB is high.
Vsupply VDD 0 {vdd}
Xcolumn BL VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD VDD 0 0 VDD 0 SB RB 0 0 0 0 0 0 VDD 0 column
Xlatch SB RB DOUT VDD 0 out_latch
Xreplica 0 VDD VDD SAE VDD 0 replica

* probe both bitlines at their precharged level
* A small-signal probe at 10 MHz reads the capacitance apart from leakage. On the extracted
* column a 100 mV step left floating inner nodes still settling 2 ns later, which the charge
* integral read as leakage.
* The replica bitline is inner to its block, so the source reaches it by its flattened name.
Vbl BL 0 dc {vdd} ac 1
Vrbl xreplica.rbl 0 dc {vdd} ac 1

.control
ac lin 1 10meg 10meg
let data_bitline_ff = abs(imag(i(vbl))) / (2 * pi * 10e6) * 1e15
let replica_bitline_ff = abs(imag(i(vrbl))) / (2 * pi * 10e6) * 1e15
let replica_load_pct = (replica_bitline_ff / data_bitline_ff - 1) * 100
echo "data_bitline_ff = $&data_bitline_ff"
echo "replica_bitline_ff = $&replica_bitline_ff"
echo "replica_load_pct = $&replica_load_pct"
.endc
.end
