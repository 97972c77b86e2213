Replica bitline load against a data bitline

.include $ROOT/circuits/column.sp

* hold every control in its read state before SAE
* Word lines and SAE are low, precharge is off, and DIN is low, so DB is high.
Vsupply VDD 0 {vdd}
Xcolumn BL VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD VDD 0 0 VDD 0 0 0 0 0 0 0 DOUT VDD 0 column
Xreplica 0 VDD VDD SAE VDD 0 replica

* step both bitlines down by 100 mV from VDD
* The charge is integrated until 1.9 ns after the step, because a window that closed 0.6 ns
* after it read a data bitline 2 fF light.
* The replica bitline is inner to its block, so the source reaches it by its flattened name.
Vbl BL_STEP 0 pwl 0 {vdd} 1n {vdd} 2n {vdd - 0.1} 4n {vdd - 0.1}
Vrbl RBL_STEP 0 pwl 0 {vdd} 1n {vdd} 2n {vdd - 0.1} 4n {vdd - 0.1}
Vbl_tie BL_STEP BL 0
Vrbl_tie RBL_STEP xreplica.rbl 0

.control
tran 1p 4n
echo "integrating the bitline charge"
meas tran charge_data integ i(vbl) from=0.5n to=3.9n
meas tran charge_replica integ i(vrbl) from=0.5n to=3.9n

* take out the leakage, which is a large part of the charge at hot corners
meas tran leak_data_start find i(vbl) at=0.5n
meas tran leak_data_end find i(vbl) at=3.9n
meas tran leak_replica_start find i(vrbl) at=0.5n
meas tran leak_replica_end find i(vrbl) at=3.9n
let leak_data = (leak_data_start + leak_data_end) / 2 * 3.4e-9
let leak_replica = (leak_replica_start + leak_replica_end) / 2 * 3.4e-9
let data_bitline_ff = (charge_data - leak_data) / 0.1 * 1e15
let replica_bitline_ff = (charge_replica - leak_replica) / 0.1 * 1e15
let replica_load_pct = (replica_bitline_ff / data_bitline_ff - 1) * 100
echo "data_bitline_ff = $&data_bitline_ff"
echo "replica_bitline_ff = $&replica_bitline_ff"
echo "replica_load_pct = $&replica_load_pct"
.endc
.end
