Sense enable held off through a long write

.include $ROOT/circuits/column.sp
.include $ROOT/benches/slice.sp

* Integration at reltol=1e-3, trapezoidal, with trtol=1 and a 50 ps limit kept a slice read
* within 4 ps and 0.7 mV of a reltol=1e-5 gear reference at tt, in half the minutes of
* reltol=1e-4 gear (copies of the slice_read folder at tt of the CI run of commit 4d02324); on a
* copy of this bench's folder of that run, with the deck's own 0.2 ns limit, it gave SAE 20.8 mV
* against 20.7 mV at ss_hot.
* KLU only solves faster
.option reltol=1e-3 method=trap trtol=1 klu

* ramp the supply
Vsupply VDD 0 pwl 0 0 1n {vdd}

* drive the clock
* Edges at 4 and 8 ns write and read word 5. The write edge at 12 ns is held high for 300 ns,
* as a stopped clock would hold it.
Vclk clk_src 0 pwl 0 0 4n 0 4.05n {vdd} 6n {vdd} 6.05n 0 8n 0 8.05n {vdd} 10n {vdd} 10.05n 0
+ 12n 0 12.05n {vdd} 312n {vdd} 312.05n 0
XBCLK CLK clk_src VDD 0 sg13g2_buf_2

* drive the controls, word 5 throughout
Vwe we_src 0 pwl 0 {vdd} 6n {vdd} 6.05n 0 10n 0 10.05n {vdd}
XBCAL CAL 0 VDD 0 sg13g2_buf_1
XBEN EN VDD VDD 0 sg13g2_buf_1
XBWE WE we_src VDD 0 sg13g2_buf_1
XBA0 A0 VDD VDD 0 sg13g2_buf_1
XBA1 A1 0 VDD 0 sg13g2_buf_1
XBA2 A2 VDD VDD 0 sg13g2_buf_1
XBA3 A3 0 VDD 0 sg13g2_buf_1

* drive the data, 1 0 first and then 0 1
Vdin0 din0_src 0 pwl 0 {vdd} 10n {vdd} 10.05n 0
Vdin1 din1_src 0 pwl 0 0 10n 0 10.05n {vdd}
XBD0 DIN0 din0_src VDD 0 sg13g2_buf_1
XBD1 DIN1 din1_src VDD 0 sg13g2_buf_1

* place the slice and load DOUT
Xslice CLK EN WE CAL A0 A1 A2 A3 DIN0 DIN1 DOUT0 DOUT1 VDD 0 slice
XLOAD0 DOUT0_LOAD DOUT0 VDD 0 sg13g2_buf_1
XLOAD1 DOUT1_LOAD DOUT1 VDD 0 sg13g2_buf_1
XWDOUT0 DOUT0 0 cparasitic c=10f
XWDOUT1 DOUT1 0 cparasitic c=10f

.control
save VDD DOUT0 DOUT1 xslice.sae xslice.xreplica.rbl xslice.xcolumn0.q5 xslice.xcolumn1.q5
tran 5p 314n 0 0.2n
let half = v(vdd)[length(v(vdd)) - 1] / 2

* check the read ahead of the write
echo "checking the read of word 5"
meas tran dout0_read find v(dout0) at=11.9n
meas tran dout1_read find v(dout1) at=11.9n
let read_ok = (dout0_read gt half) * (dout1_read lt half)
echo "read_ok = $&read_ok"

* watch SAE and DOUT through the long write
echo "watching the write's high phase"
meas tran sae_peak max v(xslice.sae) from=12n to=312n
meas tran dout0_high max v(dout0) from=12n to=313n
meas tran dout0_low min v(dout0) from=12n to=313n
meas tran dout1_high max v(dout1) from=12n to=313n
meas tran dout1_low min v(dout1) from=12n to=313n
meas tran rbl_low min v(xslice.xreplica.rbl) from=12n to=312n
let sae_in_write_max_mv = sae_peak * 1000
let moves = vector(4)
let moves[0] = dout0_high - dout0_read
let moves[1] = dout0_read - dout0_low
let moves[2] = dout1_high - dout1_read
let moves[3] = dout1_read - dout1_low
let dout_moved_mv = vecmax(moves) * 1000
let rbl_droop_mv = (v(vdd)[length(v(vdd)) - 1] - rbl_low) * 1000
echo "sae_in_write_max_mv = $&sae_in_write_max_mv"
echo "dout_moved_mv = $&dout_moved_mv"
echo "rbl_droop_mv = $&rbl_droop_mv"

* check that the write itself landed
meas tran q0_end find v(xslice.xcolumn0.q5) at=313.9n
meas tran q1_end find v(xslice.xcolumn1.q5) at=313.9n
let write_ok = (q0_end lt half) * (q1_end gt half)
echo "write_ok = $&write_ok"
.endc
.end
