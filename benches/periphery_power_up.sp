Slice power-up with the clock stopped

.include $ROOT/circuits/column.sp
.include $ROOT/benches/slice.sp

* choose the register state at power-up
* State 0 ramps the supply from 0 V and lets every latch settle where it will. States 1 to 3
* ramp from 0.4 V, where the kit latches are already bistable, so .ic can set the EN, WE and
* dummy registers, which have no reset: 1 is a read left in EN and WE, 2 a write, 3 neither.
* The dummy bit is set in all three because with it clear nothing can start.
.param state=0
.param vstart={state > 0 ? 0.4 : 0}
.param en_state={state == 1 || state == 2 ? 1 : 0}
.param we_state={state == 2 ? 1 : 0}
.ic v(xslice.xregisters.xen.net5)={en_state * vstart}
.ic v(xslice.xregisters.xwe.net5)={we_state * vstart}
.ic v(xslice.xregisters.xdum.net5)={vstart}

* ramp the supply in 20 ns
Vsupply VDD 0 pwl 0 {vstart} 20n {vdd}

* hold the clock low until 120 ns, then run at 250 MHz
Vclk clk_src 0 pulse 0 {vdd} 120n 50p 50p 1.95n 4n
XBCLK CLK clk_src VDD 0 sg13g2_buf_2

* hold reset low through the ramp and release it at 100 ns
Vrst rst_src 0 pwl 0 0 100n 0 100.05n {vdd}
XBRST RST_N rst_src VDD 0 sg13g2_buf_1

* copy the calibration logic's CAL register
* Reset sets CAL through Q_N, and it falls on the second clock edge, so the first two cycles
* are calibration firings as after every reset.
Vdone done_src 0 pwl 0 0 121n 0 121.05n {vdd}
XBDONE DONE done_src VDD 0 sg13g2_buf_1
XCALREG CAL_DONE CAL CLK DONE RST_N VDD 0 sg13g2_dfrbp_1

* hold EN and WE high through reset, as a host waiting for READY
* Edges 3 and 4 write words 5 and 6, and edges 5 and 6 read them back.
Ven en_src 0 dc {vdd}
Vwe we_src 0 pwl 0 {vdd} 134n {vdd} 134.05n 0
XBEN EN en_src VDD 0 sg13g2_buf_1
XBWE WE we_src VDD 0 sg13g2_buf_1

* drive the address, word 5 then 6 5 6
Va0 a0_src 0 pwl 0 {vdd} 130n {vdd} 130.05n 0 134n 0 134.05n {vdd} 138n {vdd} 138.05n 0
Va1 a1_src 0 pwl 0 0 130n 0 130.05n {vdd} 134n {vdd} 134.05n 0 138n 0 138.05n {vdd}
Va2 a2_src 0 dc {vdd}
XBA0 A0 a0_src VDD 0 sg13g2_buf_1
XBA1 A1 a1_src VDD 0 sg13g2_buf_1
XBA2 A2 a2_src VDD 0 sg13g2_buf_1
XBA3 A3 0 VDD 0 sg13g2_buf_1

* drive the data, 1 0 into word 5 and 0 1 into word 6, low in reads
Vdin0 din0_src 0 pwl 0 {vdd} 130n {vdd} 130.05n 0
Vdin1 din1_src 0 pwl 0 0 130n 0 130.05n {vdd} 134n {vdd} 134.05n 0
XBD0 DIN0 din0_src VDD 0 sg13g2_buf_1
XBD1 DIN1 din1_src VDD 0 sg13g2_buf_1

* place the slice and load DOUT
Xslice CLK EN WE CAL A0 A1 A2 A3 DIN0 DIN1 DOUT0 DOUT1 VDD 0 slice
XLOAD0 DOUT0_LOAD DOUT0 VDD 0 sg13g2_buf_1
XLOAD1 DOUT1_LOAD DOUT1 VDD 0 sg13g2_buf_1
XWDOUT0 DOUT0 0 cparasitic c=10f
XWDOUT1 DOUT1 0 cparasitic c=10f

.control
save VDD CLK CAL DOUT0 DOUT1 xslice.sae xslice.rwl xslice.xreplica.rbl xslice.wl_en xslice.wden
save xslice.enq xslice.weq xslice.dum
save xslice.wl0 xslice.wl1 xslice.wl2 xslice.wl3 xslice.wl4 xslice.wl5 xslice.wl6 xslice.wl7
save xslice.wl8 xslice.wl9 xslice.wl10 xslice.wl11 xslice.wl12 xslice.wl13 xslice.wl14 xslice.wl15
save xslice.bl0 xslice.blb0 xslice.bl1 xslice.blb1
tran 10p 144n 0 50p
let half = v(vdd)[length(v(vdd)) - 1] / 2

* report the register state at the end of the stopped clock
echo "checking the stopped clock"
meas tran enq_end find v(xslice.enq) at=119n
meas tran weq_end find v(xslice.weq) at=119n
meas tran dum_end find v(xslice.dum) at=119n
let en_held = enq_end gt half
let we_held = weq_end gt half
let dummy_held = dum_end gt half
echo "en_held = $&en_held"
echo "we_held = $&we_held"
echo "dummy_held = $&dummy_held"

* find the highest word line over the stopped clock and over the ramp
* The stopped clock is the 100 ns from the end of the ramp to the first edge.
let wl_peak = vector(16)
let wl_ramp_peak = vector(16)
meas tran wl_peak0 max v(xslice.wl0) from=20n to=120n
meas tran wl_ramp_peak0 max v(xslice.wl0) from=0 to=20n
meas tran wl_peak1 max v(xslice.wl1) from=20n to=120n
meas tran wl_ramp_peak1 max v(xslice.wl1) from=0 to=20n
meas tran wl_peak2 max v(xslice.wl2) from=20n to=120n
meas tran wl_ramp_peak2 max v(xslice.wl2) from=0 to=20n
meas tran wl_peak3 max v(xslice.wl3) from=20n to=120n
meas tran wl_ramp_peak3 max v(xslice.wl3) from=0 to=20n
meas tran wl_peak4 max v(xslice.wl4) from=20n to=120n
meas tran wl_ramp_peak4 max v(xslice.wl4) from=0 to=20n
meas tran wl_peak5 max v(xslice.wl5) from=20n to=120n
meas tran wl_ramp_peak5 max v(xslice.wl5) from=0 to=20n
meas tran wl_peak6 max v(xslice.wl6) from=20n to=120n
meas tran wl_ramp_peak6 max v(xslice.wl6) from=0 to=20n
meas tran wl_peak7 max v(xslice.wl7) from=20n to=120n
meas tran wl_ramp_peak7 max v(xslice.wl7) from=0 to=20n
meas tran wl_peak8 max v(xslice.wl8) from=20n to=120n
meas tran wl_ramp_peak8 max v(xslice.wl8) from=0 to=20n
meas tran wl_peak9 max v(xslice.wl9) from=20n to=120n
meas tran wl_ramp_peak9 max v(xslice.wl9) from=0 to=20n
meas tran wl_peak10 max v(xslice.wl10) from=20n to=120n
meas tran wl_ramp_peak10 max v(xslice.wl10) from=0 to=20n
meas tran wl_peak11 max v(xslice.wl11) from=20n to=120n
meas tran wl_ramp_peak11 max v(xslice.wl11) from=0 to=20n
meas tran wl_peak12 max v(xslice.wl12) from=20n to=120n
meas tran wl_ramp_peak12 max v(xslice.wl12) from=0 to=20n
meas tran wl_peak13 max v(xslice.wl13) from=20n to=120n
meas tran wl_ramp_peak13 max v(xslice.wl13) from=0 to=20n
meas tran wl_peak14 max v(xslice.wl14) from=20n to=120n
meas tran wl_ramp_peak14 max v(xslice.wl14) from=0 to=20n
meas tran wl_peak15 max v(xslice.wl15) from=20n to=120n
meas tran wl_ramp_peak15 max v(xslice.wl15) from=0 to=20n
let wl_peak[0] = wl_peak0
let wl_ramp_peak[0] = wl_ramp_peak0
let wl_peak[1] = wl_peak1
let wl_ramp_peak[1] = wl_ramp_peak1
let wl_peak[2] = wl_peak2
let wl_ramp_peak[2] = wl_ramp_peak2
let wl_peak[3] = wl_peak3
let wl_ramp_peak[3] = wl_ramp_peak3
let wl_peak[4] = wl_peak4
let wl_ramp_peak[4] = wl_ramp_peak4
let wl_peak[5] = wl_peak5
let wl_ramp_peak[5] = wl_ramp_peak5
let wl_peak[6] = wl_peak6
let wl_ramp_peak[6] = wl_ramp_peak6
let wl_peak[7] = wl_peak7
let wl_ramp_peak[7] = wl_ramp_peak7
let wl_peak[8] = wl_peak8
let wl_ramp_peak[8] = wl_ramp_peak8
let wl_peak[9] = wl_peak9
let wl_ramp_peak[9] = wl_ramp_peak9
let wl_peak[10] = wl_peak10
let wl_ramp_peak[10] = wl_ramp_peak10
let wl_peak[11] = wl_peak11
let wl_ramp_peak[11] = wl_ramp_peak11
let wl_peak[12] = wl_peak12
let wl_ramp_peak[12] = wl_ramp_peak12
let wl_peak[13] = wl_peak13
let wl_ramp_peak[13] = wl_ramp_peak13
let wl_peak[14] = wl_peak14
let wl_ramp_peak[14] = wl_ramp_peak14
let wl_peak[15] = wl_peak15
let wl_ramp_peak[15] = wl_ramp_peak15
let wl_max_mv = vecmax(wl_peak) * 1000
let wl_ramp_max_mv = vecmax(wl_ramp_peak) * 1000
echo "wl_max_mv = $&wl_max_mv"
echo "wl_ramp_max_mv = $&wl_ramp_max_mv"

* name the row that rose highest after the ramp
let wl_index = 0
let wl_high_row = 0
let wl_highest = 0
while wl_index lt 16
  if wl_peak[wl_index] gt wl_highest
    let wl_highest = wl_peak[wl_index]
    let wl_high_row = wl_index
  end
  let wl_index = wl_index + 1
end
echo "wl_max_row = $&wl_high_row"

* check the replica bitline, SAE and the write enable over the same spans
let rbl_below = v(vdd) - v(xslice.xreplica.rbl)
meas tran rbl_low min v(xslice.xreplica.rbl) from=20n to=120n
meas tran rbl_ramp_droop max rbl_below from=0 to=20n
meas tran sae_peak max v(xslice.sae) from=20n to=120n
meas tran sae_ramp_peak max v(xslice.sae) from=0 to=20n
meas tran wden_peak max v(xslice.wden) from=20n to=120n
let rbl_min_mv = rbl_low * 1000
let rbl_ramp_droop_mv = rbl_ramp_droop * 1000
let sae_max_mv = sae_peak * 1000
let sae_ramp_max_mv = sae_ramp_peak * 1000
let wden_max_mv = wden_peak * 1000
echo "rbl_min_mv = $&rbl_min_mv"
echo "rbl_ramp_droop_mv = $&rbl_ramp_droop_mv"
echo "sae_max_mv = $&sae_max_mv"
echo "sae_ramp_max_mv = $&sae_ramp_max_mv"
echo "wden_max_mv = $&wden_max_mv"

* take the differential at SAE in the first read, positive toward the stored bit
echo "reading words 5 and 6"
meas tran sae_a when v(xslice.sae)=$&half rise=1 td=135.5n
meas tran bl0_a find v(xslice.bl0) at=$&sae_a
meas tran blb0_a find v(xslice.blb0) at=$&sae_a
meas tran bl1_a find v(xslice.bl1) at=$&sae_a
meas tran blb1_a find v(xslice.blb1) at=$&sae_a
let dv_first = vector(2)
let dv_first[0] = (bl0_a - blb0_a) * 1000
let dv_first[1] = (blb1_a - bl1_a) * 1000
let dv_first_read_mv = vecmin(dv_first)
echo "dv_first_read_mv = $&dv_first_read_mv"

* read the outputs against 1 0 and 0 1
meas tran out0_a find v(dout0) at=139.9n
meas tran out1_a find v(dout1) at=139.9n
meas tran out0_b find v(dout0) at=143.9n
meas tran out1_b find v(dout1) at=143.9n
let first_read_errors = (out0_a lt half) + (out1_a gt half)
let errors = first_read_errors + (out0_b gt half) + (out1_b lt half)
echo "first_read_errors = $&first_read_errors"
echo "errors = $&errors"
.endc
.end
