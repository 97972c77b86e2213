Read after a write of the same bit

.include $ROOT/circuits/column.sp
.include $ROOT/benches/slice.sp

* Integration at reltol=1e-3, trapezoidal, with trtol=1 and a 50 ps limit kept a slice read
* within 4 ps and 0.7 mV of a reltol=1e-5 gear reference at tt, in half the minutes of
* reltol=1e-4 gear (copies of the slice_read folder at tt of the CI run of commit 4d02324); on a
* copy of this bench's folder of that run it gave dv_write_loss_mv of -8.6 against -9.5 at tt,
* each differential within 1.6 mV.
* KLU only solves faster
.option reltol=1e-3 method=trap trtol=1 klu

* ramp the supply
Vsupply VDD 0 pwl 0 0 1n {vdd}

* drive the clock, first rising edge at 4 ns
Vclk clk_src 0 pulse 0 {vdd} 4n 50p 50p 1.95n 4n
XBCLK CLK clk_src VDD 0 sg13g2_buf_2

* drive the controls, word 5 throughout
* Edge 1 writes 1 0, edges 2 and 3 read, edge 4 writes 0 1, and edges 5 and 6 read. DIN is
* low in the reads, which turns on the data gate of the side that was not written.
Vwe we_src 0 pwl 0 {vdd} 6n {vdd} 6.05n 0 14n 0 14.05n {vdd} 18n {vdd} 18.05n 0
XBCAL CAL 0 VDD 0 sg13g2_buf_1
XBEN EN VDD VDD 0 sg13g2_buf_1
XBWE WE we_src VDD 0 sg13g2_buf_1
XBA0 A0 VDD VDD 0 sg13g2_buf_1
XBA1 A1 0 VDD 0 sg13g2_buf_1
XBA2 A2 VDD VDD 0 sg13g2_buf_1
XBA3 A3 0 VDD 0 sg13g2_buf_1

* drive the data
Vdin0 din0_src 0 pwl 0 {vdd} 6n {vdd} 6.05n 0
Vdin1 din1_src 0 pwl 0 0 14n 0 14.05n {vdd} 18n {vdd} 18.05n 0
XBD0 DIN0 din0_src VDD 0 sg13g2_buf_1
XBD1 DIN1 din1_src VDD 0 sg13g2_buf_1

* place the slice and load DOUT
Xslice CLK EN WE CAL A0 A1 A2 A3 DIN0 DIN1 DOUT0 DOUT1 VDD 0 slice
XLOAD0 DOUT0_LOAD DOUT0 VDD 0 sg13g2_buf_1
XLOAD1 DOUT1_LOAD DOUT1 VDD 0 sg13g2_buf_1
XWDOUT0 DOUT0 0 cparasitic c=10f
XWDOUT1 DOUT1 0 cparasitic c=10f

.control
save VDD DOUT0 DOUT1 xslice.sae xslice.bl0 xslice.blb0 xslice.bl1 xslice.blb1
tran 2p 28n 0 50p
let half = v(vdd)[length(v(vdd)) - 1] / 2

* take the differential at SAE in each read, positive toward the stored bit
* Column 0 holds 1 after edge 1 and 0 after edge 4, column 1 the opposite.
let dv = vector(8)
let sae_times = vector(4)
let index = 0
foreach start 7.5n 11.5n 19.5n 23.5n
  echo "reading after $start"
  meas tran sae_at when v(xslice.sae)=$&half rise=1 td=$start
  meas tran bl0 find v(xslice.bl0) at=$&sae_at
  meas tran blb0 find v(xslice.blb0) at=$&sae_at
  meas tran bl1 find v(xslice.bl1) at=$&sae_at
  meas tran blb1 find v(xslice.blb1) at=$&sae_at
  let sign = 1 - 2 * (index ge 4)
  let dv[index] = sign * (bl0 - blb0) * 1000
  let dv[index + 1] = sign * (blb1 - bl1) * 1000
  let sae_times[index / 2] = sae_at
  let index = index + 2
end

* pair each read after a write with the read after it
* Entries 0 and 1 follow the first write and 4 and 5 the second, and 2, 3, 6 and 7 are the
* reads that follow them.
let after_write = vector(4)
let after_read = vector(4)
let after_write[0] = dv[0]
let after_write[1] = dv[1]
let after_write[2] = dv[4]
let after_write[3] = dv[5]
let after_read[0] = dv[2]
let after_read[1] = dv[3]
let after_read[2] = dv[6]
let after_read[3] = dv[7]
let loss = after_read - after_write
let worst = 0
foreach case_index 1 2 3
  if loss[$case_index] > loss[worst]
    let worst = $case_index
  end
end
let dv_after_write_mv = after_write[worst]
let dv_after_read_mv = after_read[worst]
let dv_write_loss_mv = loss[worst]
let dv_col0_write1_mv = after_write[0]
let dv_col1_write0_mv = after_write[1]
let dv_col0_write0_mv = after_write[2]
let dv_col1_write1_mv = after_write[3]
echo "dv_col0_write1_mv = $&dv_col0_write1_mv"
echo "dv_col1_write0_mv = $&dv_col1_write0_mv"
echo "dv_col0_write0_mv = $&dv_col0_write0_mv"
echo "dv_col1_write1_mv = $&dv_col1_write1_mv"
echo "dv_after_write_mv = $&dv_after_write_mv"
echo "dv_after_read_mv = $&dv_after_read_mv"
echo "dv_write_loss_mv = $&dv_write_loss_mv"

* time SAE in each read after a write against the read one cycle later
* The replica word line's gate waits on WEQN, which after a write is still rising when the dummy
* bit rises. SAE fired 21.5 ps later at ss_hot and 16.3 ps later at tt, in runs of this bench
* with the drawn column extracted on the tree of commit 7217d80.
let sae_lag = vector(2)
let sae_lag[0] = (sae_times[0] - sae_times[1] + 4e-9) * 1e12
let sae_lag[1] = (sae_times[2] - sae_times[3] + 4e-9) * 1e12
let sae_lag_after_write_ps = vecmax(sae_lag)
echo "sae_lag_after_write_ps = $&sae_lag_after_write_ps"

* check the outputs of the last read
meas tran out0 find v(dout0) at=27.9n
meas tran out1 find v(dout1) at=27.9n
let errors = (out0 gt half) + (out1 lt half)
echo "errors = $&errors"
.endc
.end
