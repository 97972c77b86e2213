Slice read timing at 250 MHz

.include $ROOT/circuits/column.sp
.include $ROOT/benches/slice.sp

* KLU only solves faster, 11 % at tt with every figure the same (signoff sim at tt on commits
* 6ffd51d and 1255e8c)
.option klu

* ramp the supply
Vsupply VDD 0 pwl 0 0 1n {vdd}

* drive the clock, first rising edge at 4 ns
Vclk clk_src 0 pulse 0 {vdd} 4n 50p 50p 1.95n 4n
XBCLK CLK clk_src VDD 0 sg13g2_buf_2

* drive the controls
* Edge 1 is a calibration read with EN and WE high, edges 2 and 3 write words 5 and 6, and
* edges 4 and 5 read them back.
Vcal cal_src 0 pwl 0 {vdd} 6.2n {vdd} 6.25n 0
Ven en_src 0 dc {vdd}
Vwe we_src 0 pwl 0 {vdd} 14n {vdd} 14.05n 0
XBCAL CAL cal_src VDD 0 sg13g2_buf_1
XBEN EN en_src VDD 0 sg13g2_buf_1
XBWE WE we_src VDD 0 sg13g2_buf_1

* drive the address, word 3 then 5 6 5 6
Va0 a0_src 0 pwl 0 {vdd} 10n {vdd} 10.05n 0 14n 0 14.05n {vdd} 18n {vdd} 18.05n 0
Va1 a1_src 0 pwl 0 {vdd} 6n {vdd} 6.05n 0 10n 0 10.05n {vdd} 14n {vdd} 14.05n 0 18n 0 18.05n {vdd}
Va2 a2_src 0 pwl 0 0 6n 0 6.05n {vdd}
XBA0 A0 a0_src VDD 0 sg13g2_buf_1
XBA1 A1 a1_src VDD 0 sg13g2_buf_1
XBA2 A2 a2_src VDD 0 sg13g2_buf_1
XBA3 A3 0 VDD 0 sg13g2_buf_1

* drive the data, 1 0 into word 5 and 0 1 into word 6, low in reads
Vdin0 din0_src 0 pwl 0 {vdd} 10n {vdd} 10.05n 0
Vdin1 din1_src 0 pwl 0 0 10n 0 10.05n {vdd} 14n {vdd} 14.05n 0
XBD0 DIN0 din0_src VDD 0 sg13g2_buf_1
XBD1 DIN1 din1_src VDD 0 sg13g2_buf_1

* place the slice and load DOUT
Xslice CLK EN WE CAL A0 A1 A2 A3 DIN0 DIN1 DOUT0 DOUT1 VDD 0 slice
XLOAD0 DOUT0_LOAD DOUT0 VDD 0 sg13g2_buf_1
XLOAD1 DOUT1_LOAD DOUT1 VDD 0 sg13g2_buf_1
XWDOUT0 DOUT0 0 cparasitic c=10f
XWDOUT1 DOUT1 0 cparasitic c=10f

.control
save VDD CLK DOUT0 DOUT1 xslice.sae xslice.rwl xslice.wl5 xslice.wl6 xslice.pch_b xslice.rpch_b
save xslice.bl0 xslice.blb0 xslice.bl1 xslice.blb1 xslice.wl3 xslice.wl_en
tran 2p 24n 0 10p

* dump the waveforms for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata slice_read_waves.txt v(clk) v(xslice.wl5) v(xslice.wl6) v(xslice.rwl) v(xslice.sae) v(xslice.pch_b) v(xslice.bl0) v(xslice.blb0) v(xslice.bl1) v(xslice.blb1) v(dout0) v(dout1)
let half = v(vdd)[length(v(vdd)) - 1] / 2

* time the read of word 5
echo "reading word 5"
meas tran clk_a when v(clk)=$&half rise=1 td=15.5n
meas tran wl_a when v(xslice.wl5)=$&half rise=1 td=15.5n
meas tran rwl_a when v(xslice.rwl)=$&half rise=1 td=15.5n
meas tran sae_a when v(xslice.sae)=$&half rise=1 td=15.5n
meas tran wl_a_fall when v(xslice.wl5)=$&half fall=1 td=16n
meas tran sae_a_fall when v(xslice.sae)=$&half fall=1 td=16n
let clk_wl_ns = (wl_a - clk_a) * 1e9
let clk_sae_ns = (sae_a - clk_a) * 1e9
let rwl_lead_ps = (wl_a - rwl_a) * 1e12
let wl_past_sae_ps = (wl_a_fall - sae_a) * 1e12
let sae_low_before_edge_ns = 20 - sae_a_fall * 1e9
echo "clk_wl_ns = $&clk_wl_ns"
echo "clk_sae_ns = $&clk_sae_ns"
echo "rwl_lead_ps = $&rwl_lead_ps"
echo "wl_past_sae_ps = $&wl_past_sae_ps"
echo "sae_low_before_edge_ns = $&sae_low_before_edge_ns"

* take the differential at SAE, positive toward the stored bit
meas tran bl0_a find v(xslice.bl0) at=$&sae_a
meas tran blb0_a find v(xslice.blb0) at=$&sae_a
meas tran bl1_a find v(xslice.bl1) at=$&sae_a
meas tran blb1_a find v(xslice.blb1) at=$&sae_a
let dv_read5_col0_mv = (bl0_a - blb0_a) * 1000
let dv_read5_col1_mv = (blb1_a - bl1_a) * 1000
echo "dv_read5_col0_mv = $&dv_read5_col0_mv"
echo "dv_read5_col1_mv = $&dv_read5_col1_mv"

* time the read of word 6, where both outputs flip
echo "reading word 6"
meas tran clk_b when v(clk)=$&half rise=1 td=19.5n
meas tran wl_b when v(xslice.wl6)=$&half rise=1 td=19.5n
meas tran rwl_b when v(xslice.rwl)=$&half rise=1 td=19.5n
meas tran sae_b when v(xslice.sae)=$&half rise=1 td=19.5n
meas tran dout0_b when v(dout0)=$&half fall=1 td=19.5n
meas tran dout1_b when v(dout1)=$&half rise=1 td=19.5n
let clk_sae_b_ns = (sae_b - clk_b) * 1e9
let rwl_lead_b_ps = (wl_b - rwl_b) * 1e12
let dout_b = vector(2)
let dout_b[0] = dout0_b
let dout_b[1] = dout1_b
let clk_dout_ns = (vecmax(dout_b) - clk_b) * 1e9
echo "clk_sae_b_ns = $&clk_sae_b_ns"
echo "rwl_lead_b_ps = $&rwl_lead_b_ps"
echo "clk_dout_ns = $&clk_dout_ns"
meas tran bl0_b find v(xslice.bl0) at=$&sae_b
meas tran blb0_b find v(xslice.blb0) at=$&sae_b
meas tran bl1_b find v(xslice.bl1) at=$&sae_b
meas tran blb1_b find v(xslice.blb1) at=$&sae_b
let dv_read6_col0_mv = (blb0_b - bl0_b) * 1000
let dv_read6_col1_mv = (bl1_b - blb1_b) * 1000
echo "dv_read6_col0_mv = $&dv_read6_col0_mv"
echo "dv_read6_col1_mv = $&dv_read6_col1_mv"

* gather the extremes of the four reads
let dv_all = vector(4)
let dv_all[0] = dv_read5_col0_mv
let dv_all[1] = dv_read5_col1_mv
let dv_all[2] = dv_read6_col0_mv
let dv_all[3] = dv_read6_col1_mv
let dv_sae_min_mv = vecmin(dv_all)
let dv_sae_max_mv = vecmax(dv_all)
echo "dv_sae_min_mv = $&dv_sae_min_mv"
echo "dv_sae_max_mv = $&dv_sae_max_mv"

* time the write of word 5
echo "checking the writes"
meas tran clk_w when v(clk)=$&half rise=1 td=7.5n
meas tran wl_w when v(xslice.wl5)=$&half rise=1 td=7.5n
meas tran wl_w_fall when v(xslice.wl5)=$&half fall=1 td=8.2n
let clk_wl_write_ns = (wl_w - clk_w) * 1e9
let wl_write_ns = (wl_w_fall - wl_w) * 1e9
echo "clk_wl_write_ns = $&clk_wl_write_ns"
echo "wl_write_ns = $&wl_write_ns"
meas tran sae_writes max v(xslice.sae) from=8n to=15.9n
let sae_write_mv = sae_writes * 1000
echo "sae_write_mv = $&sae_write_mv"

* check that the calibration read fires SAE with every word line low
echo "checking the calibration read"
meas tran clk_c when v(clk)=$&half rise=1 td=3.5n
meas tran sae_c when v(xslice.sae)=$&half rise=1 td=3.5n
meas tran wl_cal max v(xslice.wl3) from=4n to=8n
meas tran wl_en_cal max v(xslice.wl_en) from=4n to=8n
let clk_sae_cal_ns = (sae_c - clk_c) * 1e9
let wl_cal_mv = wl_cal * 1000
let wl_en_cal_mv = wl_en_cal * 1000
echo "clk_sae_cal_ns = $&clk_sae_cal_ns"
echo "wl_cal_mv = $&wl_cal_mv"
echo "wl_en_cal_mv = $&wl_en_cal_mv"

* read the outputs against 1 0 and 0 1
meas tran out0_a find v(dout0) at=19.9n
meas tran out1_a find v(dout1) at=19.9n
meas tran out0_b find v(dout0) at=23.9n
meas tran out1_b find v(dout1) at=23.9n
let errors = (out0_a lt half) + (out1_a gt half) + (out0_b gt half) + (out1_b lt half)
echo "errors = $&errors"
.endc
.end
