Reset arriving inside a write

.include $ROOT/circuits/column.sp
.include $ROOT/benches/slice.sp

* Integration at reltol=1e-3, trapezoidal, with trtol=1 and a 50 ps limit kept a slice read
* within 4 ps and 0.7 mV of a reltol=1e-5 gear reference at tt, in half the minutes of
* reltol=1e-4 gear (copies of the slice_read folder at tt of the CI run of commit 4d02324); on a
* copy of this bench's folder of that run it gave a word-line pulse of 1.570 ns and a flip of
* 0.772 ns against 1.572 and 0.771 at ss_hot.
* KLU only solves faster
.option reltol=1e-3 method=trap trtol=1 klu

* ramp the supply
Vsupply VDD 0 pwl 0 0 1n {vdd}

* drive the clock, first rising edge at 4 ns
Vclk clk_src 0 pulse 0 {vdd} 4n 50p 50p 1.95n 4n
XBCLK CLK clk_src VDD 0 sg13g2_buf_2

* drive the controls, word 5 throughout
* Edge 1 writes 1 0 and edge 2 writes 0 1. CAL rises 0.2 ns after edge 2, as the calibration
* logic raises it on a reset, and edge 3 is then a calibration cycle.
Vcal cal_src 0 pwl 0 0 8.2n 0 8.25n {vdd}
XBCAL CAL cal_src VDD 0 sg13g2_buf_1
XBEN EN VDD VDD 0 sg13g2_buf_1
XBWE WE VDD VDD 0 sg13g2_buf_1
XBA0 A0 VDD VDD 0 sg13g2_buf_1
XBA1 A1 0 VDD 0 sg13g2_buf_1
XBA2 A2 VDD VDD 0 sg13g2_buf_1
XBA3 A3 0 VDD 0 sg13g2_buf_1

* drive the data
Vdin0 din0_src 0 pwl 0 {vdd} 6n {vdd} 6.05n 0
Vdin1 din1_src 0 pwl 0 0 6n 0 6.05n {vdd}
XBD0 DIN0 din0_src VDD 0 sg13g2_buf_1
XBD1 DIN1 din1_src VDD 0 sg13g2_buf_1

* place the slice and load DOUT
Xslice CLK EN WE CAL A0 A1 A2 A3 DIN0 DIN1 DOUT0 DOUT1 VDD 0 slice
XLOAD0 DOUT0_LOAD DOUT0 VDD 0 sg13g2_buf_1
XLOAD1 DOUT1_LOAD DOUT1 VDD 0 sg13g2_buf_1
XWDOUT0 DOUT0 0 cparasitic c=10f
XWDOUT1 DOUT1 0 cparasitic c=10f

.control
save VDD CLK CAL xslice.wl5 xslice.wden xslice.sae
save xslice.xcolumn0.q5 xslice.xcolumn0.qb5 xslice.xcolumn1.q5 xslice.xcolumn1.qb5
tran 2p 16n 0 50p
let half = v(vdd)[length(v(vdd)) - 1] / 2

* time CAL against the write edge
echo "timing the write under reset"
meas tran clk_w when v(clk)=$&half rise=1 td=7.5n
meas tran cal_w when v(cal)=$&half rise=1 td=7.5n
let cal_after_edge_ns = (cal_w - clk_w) * 1e9
echo "cal_after_edge_ns = $&cal_after_edge_ns"

* take the word-line pulse
meas tran wl_rise when v(xslice.wl5)=$&half rise=1 td=7.5n
meas tran wl_fall when v(xslice.wl5)=$&half fall=1 td=7.5n
let wl_pulse_ns = (wl_fall - wl_rise) * 1e9
echo "wl_pulse_ns = $&wl_pulse_ns"

* time the flip of both cells from the word line
meas tran flip0 when v(xslice.xcolumn0.q5)=v(xslice.xcolumn0.qb5) cross=1 td=7.5n
meas tran flip1 when v(xslice.xcolumn1.q5)=v(xslice.xcolumn1.qb5) cross=1 td=7.5n
let flips = vector(2)
let flips[0] = flip0
let flips[1] = flip1
let flip_ns = (vecmax(flips) - wl_rise) * 1e9
let write_margin_ns = wl_pulse_ns - flip_ns
echo "flip_ns = $&flip_ns"
echo "write_margin_ns = $&write_margin_ns"

* check the word and the calibration cycle after it
meas tran q0_end find v(xslice.xcolumn0.q5) at=15.9n
meas tran q1_end find v(xslice.xcolumn1.q5) at=15.9n
let write_ok = (q0_end lt half) * (q1_end gt half)
echo "write_ok = $&write_ok"
meas tran sae_write max v(xslice.sae) from=8n to=11.9n
meas tran wl_cal max v(xslice.wl5) from=12n to=16n
meas tran sae_cal when v(xslice.sae)=$&half rise=1 td=11.9n
let sae_in_write_mv = sae_write * 1000
let wl_in_cal_mv = wl_cal * 1000
echo "sae_in_write_mv = $&sae_in_write_mv"
echo "wl_in_cal_mv = $&wl_in_cal_mv"
.endc
.end
