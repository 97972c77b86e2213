Selected cell through a read

.include $ROOT/circuits/column.sp
.include $ROOT/benches/slice.sp

* Integration at reltol=1e-3, trapezoidal, with trtol=1 and a 50 ps limit kept a slice read
* within 4 ps and 0.7 mV of a reltol=1e-5 gear reference at tt, in half the minutes of
* reltol=1e-4 gear (copies of the slice_read folder at tt of the CI run of commit 4d02324); on a
* copy of this bench's folder of that run it gave a disturb of 107.5 mV and a swing of 413.2 mV
* against 107.4 and 414.0 at fs_hot, sample 1.
* KLU only solves faster
.option reltol=1e-3 method=trap trtol=1 klu

* ramp the supply
Vsupply VDD 0 pwl 0 0 1n {vdd}

* drive the clock, first rising edge at 4 ns
Vclk clk_src 0 pulse 0 {vdd} 4n 50p 50p 1.95n 4n
XBCLK CLK clk_src VDD 0 sg13g2_buf_2

* drive the controls, word 5 throughout
* Edge 1 writes 1 0, edges 2 and 3 read it back.
Vwe we_src 0 pwl 0 {vdd} 6n {vdd} 6.05n 0
XBCAL CAL 0 VDD 0 sg13g2_buf_1
XBEN EN VDD VDD 0 sg13g2_buf_1
XBWE WE we_src VDD 0 sg13g2_buf_1
XBA0 A0 VDD VDD 0 sg13g2_buf_1
XBA1 A1 0 VDD 0 sg13g2_buf_1
XBA2 A2 VDD VDD 0 sg13g2_buf_1
XBA3 A3 0 VDD 0 sg13g2_buf_1

* drive the data
Vdin0 din0_src 0 pwl 0 {vdd} 6n {vdd} 6.05n 0
XBD0 DIN0 din0_src VDD 0 sg13g2_buf_1
XBD1 DIN1 0 VDD 0 sg13g2_buf_1

* place the slice and load DOUT
Xslice CLK EN WE CAL A0 A1 A2 A3 DIN0 DIN1 DOUT0 DOUT1 VDD 0 slice
XLOAD0 DOUT0_LOAD DOUT0 VDD 0 sg13g2_buf_1
XLOAD1 DOUT1_LOAD DOUT1 VDD 0 sg13g2_buf_1
XWDOUT0 DOUT0 0 cparasitic c=10f
XWDOUT1 DOUT1 0 cparasitic c=10f

.control
save VDD DOUT0 DOUT1 xslice.bl0 xslice.blb0 xslice.bl1 xslice.blb1
save xslice.xcolumn0.q5 xslice.xcolumn0.qb5 xslice.xcolumn1.q5 xslice.xcolumn1.qb5
tran 2p 16n 0 50p
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2

* take the storage nodes' worst excursion in the two reads
* Column 0 holds 1 and column 1 holds 0.
echo "watching the selected cells"
meas tran low0 max v(xslice.xcolumn0.qb5) from=8n to=16n
meas tran high0 min v(xslice.xcolumn0.q5) from=8n to=16n
meas tran low1 max v(xslice.xcolumn1.q5) from=8n to=16n
meas tran high1 min v(xslice.xcolumn1.qb5) from=8n to=16n
let excursions = vector(4)
let excursions[0] = low0
let excursions[1] = supply - high0
let excursions[2] = low1
let excursions[3] = supply - high1
let disturb_mv = vecmax(excursions) * 1000
echo "disturb_mv = $&disturb_mv"

* take the bitlines' lowest level in the reads
echo "watching the bitlines"
meas tran bl0_low min v(xslice.bl0) from=8n to=16n
meas tran blb0_low min v(xslice.blb0) from=8n to=16n
meas tran bl1_low min v(xslice.bl1) from=8n to=16n
meas tran blb1_low min v(xslice.blb1) from=8n to=16n
let lows = vector(4)
let lows[0] = bl0_low
let lows[1] = blb0_low
let lows[2] = bl1_low
let lows[3] = blb1_low
let bitline_swing_mv = (supply - vecmin(lows)) * 1000
echo "bitline_swing_mv = $&bitline_swing_mv"

* check that both cells and outputs kept the word
meas tran q0_end find v(xslice.xcolumn0.q5) at=15.9n
meas tran q1_end find v(xslice.xcolumn1.q5) at=15.9n
meas tran out0 find v(dout0) at=15.9n
meas tran out1 find v(dout1) at=15.9n
let cell_kept = (q0_end gt half) * (q1_end lt half) * (out0 gt half) * (out1 lt half)
echo "cell_kept = $&cell_kept"
.endc
.end
