Periphery check at 250 MHz

* build one data column
* Trim is held at magnitude 0, and DOUT carries a kit buffer and 10 fF.
.subckt bench_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B EQ_B WDEN D DB SAE DOUT VDD VSS
X0 BL BLB WL0 Q0 QB0 VDD VSS bitcell
X1 BL BLB WL1 Q1 QB1 VDD VSS bitcell
X2 BL BLB WL2 Q2 QB2 VDD VSS bitcell
X3 BL BLB WL3 Q3 QB3 VDD VSS bitcell
X4 BL BLB WL4 Q4 QB4 VDD VSS bitcell
X5 BL BLB WL5 Q5 QB5 VDD VSS bitcell
X6 BL BLB WL6 Q6 QB6 VDD VSS bitcell
X7 BL BLB WL7 Q7 QB7 VDD VSS bitcell
X8 BL BLB WL8 Q8 QB8 VDD VSS bitcell
X9 BL BLB WL9 Q9 QB9 VDD VSS bitcell
X10 BL BLB WL10 Q10 QB10 VDD VSS bitcell
X11 BL BLB WL11 Q11 QB11 VDD VSS bitcell
X12 BL BLB WL12 Q12 QB12 VDD VSS bitcell
X13 BL BLB WL13 Q13 QB13 VDD VSS bitcell
X14 BL BLB WL14 Q14 QB14 VDD VSS bitcell
X15 BL BLB WL15 Q15 QB15 VDD VSS bitcell
XWBL BL VSS cparasitic c=5.6f
XWBLB BLB VSS cparasitic c=5.6f
XPC BL BLB PCH_B EQ_B VDD VSS precharge
XWD BL BLB WDEN D DB VDD VSS write_driver
XSA BL BLB SAE SB RB VSS VSS VSS VSS VSS VDD VSS sense_amp
XOL SB RB DOUT VDD VSS out_latch
XLOAD DOUT_LOAD DOUT VDD VSS sg13g2_buf_1
XWDOUT DOUT VSS cparasitic c=10f
.ends bench_column

* ramp the supply
Vsupply VDD 0 pwl 0 0 1n {vdd}

* drive the clock, first rising edge at 4 ns
Vclk clk_src 0 pulse 0 {vdd} 4n 50p 50p 1.95n 4n
XBCLK CLK clk_src VDD 0 sg13g2_buf_2

* drive the controls
* Edges 0 to 2 are calibration reads with EN and WE held high, edges 3 to 5 write words 5, 6
* and 14, edge 6 reads word 5, edge 7 is idle, and edges 8 and 9 read words 6 and 14.
Vcal cal_src 0 pwl 0 {vdd} 12.2n {vdd} 12.25n 0
Ven en_src 0 pwl 0 {vdd} 29n {vdd} 29.05n 0 33n 0 33.05n {vdd}
Vwe we_src 0 pwl 0 {vdd} 25n {vdd} 25.05n 0
XBCAL CAL cal_src VDD 0 sg13g2_buf_1
XBEN EN en_src VDD 0 sg13g2_buf_1
XBWE WE we_src VDD 0 sg13g2_buf_1

* drive the address, 3 in calibration, then 5 6 14 5 5 6 14
Va0 a0_src 0 pwl 0 {vdd} 17n {vdd} 17.05n 0 25n 0 25.05n {vdd} 33n {vdd} 33.05n 0
Va1 a1_src 0 pwl 0 {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd} 25n {vdd} 25.05n 0 33n 0 33.05n {vdd}
Va2 a2_src 0 pwl 0 0 13n 0 13.05n {vdd}
Va3 a3_src 0 pwl 0 0 21n 0 21.05n {vdd} 25n {vdd} 25.05n 0 37n 0 37.05n {vdd}
XBA0 ADDR0 a0_src VDD 0 sg13g2_buf_1
XBA1 ADDR1 a1_src VDD 0 sg13g2_buf_1
XBA2 ADDR2 a2_src VDD 0 sg13g2_buf_1
XBA3 ADDR3 a3_src VDD 0 sg13g2_buf_1

* drive the write data, 0xFFFF in calibration, then 0x5555 0xAAAA 0x0000
Vdin_even din_even 0 pwl 0 {vdd} 17n {vdd} 17.05n 0
Vdin_odd din_odd 0 pwl 0 {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd} 21n {vdd} 21.05n 0
XBD0 DIN0 din_even VDD 0 sg13g2_buf_1
XBD1 DIN1 din_odd VDD 0 sg13g2_buf_1
XBD2 DIN2 din_even VDD 0 sg13g2_buf_1
XBD3 DIN3 din_odd VDD 0 sg13g2_buf_1
XBD4 DIN4 din_even VDD 0 sg13g2_buf_1
XBD5 DIN5 din_odd VDD 0 sg13g2_buf_1
XBD6 DIN6 din_even VDD 0 sg13g2_buf_1
XBD7 DIN7 din_odd VDD 0 sg13g2_buf_1
XBD8 DIN8 din_even VDD 0 sg13g2_buf_1
XBD9 DIN9 din_odd VDD 0 sg13g2_buf_1
XBD10 DIN10 din_even VDD 0 sg13g2_buf_1
XBD11 DIN11 din_odd VDD 0 sg13g2_buf_1
XBD12 DIN12 din_even VDD 0 sg13g2_buf_1
XBD13 DIN13 din_odd VDD 0 sg13g2_buf_1
XBD14 DIN14 din_even VDD 0 sg13g2_buf_1
XBD15 DIN15 din_odd VDD 0 sg13g2_buf_1

* place the periphery under test
XREGS CLK EN WE CAL ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7
+ DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DRST_B CKC ENQ WEQ WEQN DUM RA0 RA1 RA2 RA3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11 DB12 DB13 DB14 DB15 VDD 0 in_regs
XCTRL CKC DUM ENQ WEQ WEQN SAE DRST_B WL_EN RWL PCH_B EQ_B WDEN VDD 0 control
XDEC RA0 RA1 RA2 RA3 WL_EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 VDD 0 decoder
XREP RWL PCH_B SAE VDD 0 replica

* place the array, 16 columns on 16 word lines
* Rows that are never written power up unset and are never read.
XCOL0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B EQ_B WDEN D0 DB0 SAE DOUT0 VDD 0 bench_column
XCOL1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B EQ_B WDEN D1 DB1 SAE DOUT1 VDD 0 bench_column
XCOL2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B EQ_B WDEN D2 DB2 SAE DOUT2 VDD 0 bench_column
XCOL3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B EQ_B WDEN D3 DB3 SAE DOUT3 VDD 0 bench_column
XCOL4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B EQ_B WDEN D4 DB4 SAE DOUT4 VDD 0 bench_column
XCOL5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B EQ_B WDEN D5 DB5 SAE DOUT5 VDD 0 bench_column
XCOL6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B EQ_B WDEN D6 DB6 SAE DOUT6 VDD 0 bench_column
XCOL7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B EQ_B WDEN D7 DB7 SAE DOUT7 VDD 0 bench_column
XCOL8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B EQ_B WDEN D8 DB8 SAE DOUT8 VDD 0 bench_column
XCOL9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B EQ_B WDEN D9 DB9 SAE DOUT9 VDD 0 bench_column
XCOL10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B EQ_B WDEN D10 DB10 SAE DOUT10 VDD 0 bench_column
XCOL11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B EQ_B WDEN D11 DB11 SAE DOUT11 VDD 0 bench_column
XCOL12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B EQ_B WDEN D12 DB12 SAE DOUT12 VDD 0 bench_column
XCOL13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B EQ_B WDEN D13 DB13 SAE DOUT13 VDD 0 bench_column
XCOL14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B EQ_B WDEN D14 DB14 SAE DOUT14 VDD 0 bench_column
XCOL15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B EQ_B WDEN D15 DB15 SAE DOUT15 VDD 0 bench_column

* add the word-line wire, 0.5 fF a cell
XCW0 WL0 0 cparasitic c=8f
XCW1 WL1 0 cparasitic c=8f
XCW2 WL2 0 cparasitic c=8f
XCW3 WL3 0 cparasitic c=8f
XCW4 WL4 0 cparasitic c=8f
XCW5 WL5 0 cparasitic c=8f
XCW6 WL6 0 cparasitic c=8f
XCW7 WL7 0 cparasitic c=8f
XCW8 WL8 0 cparasitic c=8f
XCW9 WL9 0 cparasitic c=8f
XCW10 WL10 0 cparasitic c=8f
XCW11 WL11 0 cparasitic c=8f
XCW12 WL12 0 cparasitic c=8f
XCW13 WL13 0 cparasitic c=8f
XCW14 WL14 0 cparasitic c=8f
XCW15 WL15 0 cparasitic c=8f

.control
save VDD CLK CAL EN WE SAE RWL PCH_B EQ_B WDEN WL_EN DUM DRST_B xrep.rbl
save WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
save DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
save DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
save xcol0.bl xcol0.blb xcol1.bl xcol1.blb
tran 2p 44n 0 10p
let half = v(vdd)[length(v(vdd)) - 1] / 2

* time the read of word 5
meas tran clk_read when v(clk)=$&half rise=1 td=27.5n
meas tran wl_read when v(wl5)=$&half rise=1 td=27.5n
meas tran rwl_read when v(rwl)=$&half rise=1 td=27.5n
meas tran sae_read when v(sae)=$&half rise=1 td=27.5n
let clk_wl_ns = (wl_read - clk_read) * 1e9
let clk_sae_ns = (sae_read - clk_read) * 1e9
let rwl_lead_ps = (wl_read - rwl_read) * 1e12
echo "clk_wl_ns = $&clk_wl_ns"
echo "clk_sae_ns = $&clk_sae_ns"
echo "rwl_lead_ps = $&rwl_lead_ps"

* take the bitline differential at sense enable, positive toward the stored bit
meas tran bl0_a find v(xcol0.bl) at=$&sae_read
meas tran blb0_a find v(xcol0.blb) at=$&sae_read
meas tran bl1_a find v(xcol1.bl) at=$&sae_read
meas tran blb1_a find v(xcol1.blb) at=$&sae_read
meas tran sae_b when v(sae)=$&half rise=1 td=35.5n
meas tran bl0_b find v(xcol0.bl) at=$&sae_b
meas tran blb0_b find v(xcol0.blb) at=$&sae_b
meas tran sae_c when v(sae)=$&half rise=1 td=39.5n
meas tran bl0_c find v(xcol0.bl) at=$&sae_c
meas tran blb0_c find v(xcol0.blb) at=$&sae_c
let dv_read5_col0_mv = (bl0_a - blb0_a) * 1000
let dv_read5_col1_mv = (blb1_a - bl1_a) * 1000
let dv_read6_col0_mv = (blb0_b - bl0_b) * 1000
let dv_read14_col0_mv = (blb0_c - bl0_c) * 1000
echo "dv_read5_col0_mv = $&dv_read5_col0_mv"
echo "dv_read5_col1_mv = $&dv_read5_col1_mv"
echo "dv_read6_col0_mv = $&dv_read6_col0_mv"
echo "dv_read14_col0_mv = $&dv_read14_col0_mv"

* time the read of word 6, where every output bit flips
meas tran clk_flip when v(clk)=$&half rise=1 td=35.5n
meas tran dout_flip when v(dout0)=$&half fall=1 td=35.5n
let clk_dout_ns = (dout_flip - clk_flip) * 1e9
echo "clk_dout_ns = $&clk_dout_ns"

* check the order at the end of the read
meas tran wl_read_fall when v(wl5)=$&half fall=1 td=28n
meas tran pch_read_fall when v(pch_b)=$&half fall=1 td=28.3n
meas tran sae_read_fall when v(sae)=$&half fall=1 td=28.3n
let wl_to_pch_ps = (pch_read_fall - wl_read_fall) * 1e12
let pch_to_sae_ps = (sae_read_fall - pch_read_fall) * 1e12
let sae_low_before_edge_ns = 32 - sae_read_fall * 1e9
echo "wl_to_pch_ps = $&wl_to_pch_ps"
echo "pch_to_sae_ps = $&pch_to_sae_ps"
echo "sae_low_before_edge_ns = $&sae_low_before_edge_ns"

* time the write of word 5
meas tran clk_write when v(clk)=$&half rise=1 td=15.5n
meas tran wl_write when v(wl5)=$&half rise=1 td=15.5n
meas tran wl_write_fall when v(wl5)=$&half fall=1 td=16.2n
meas tran pch_write_fall when v(pch_b)=$&half fall=1 td=16.3n
let clk_wl_write_ns = (wl_write - clk_write) * 1e9
let wl_write_ns = (wl_write_fall - wl_write) * 1e9
let wl_to_pch_write_ps = (pch_write_fall - wl_write_fall) * 1e12
echo "clk_wl_write_ns = $&clk_wl_write_ns"
echo "wl_write_ns = $&wl_write_ns"
echo "wl_to_pch_write_ps = $&wl_to_pch_write_ps"

* watch the previous row when the address changes, 5 to 6 and 6 to 14
meas tran wl5_in_read6 max v(wl5) from=36n to=40n
meas tran wl6_in_read14 max v(wl6) from=40n to=44n
let glitch_5to6_mv = wl5_in_read6 * 1000
let glitch_6to14_mv = wl6_in_read14 * 1000
echo "glitch_5to6_mv = $&glitch_5to6_mv"
echo "glitch_6to14_mv = $&glitch_6to14_mv"

* check the idle cycle and the writes
meas tran pch_idle max v(pch_b) from=32n to=36n
meas tran sae_writes max v(sae) from=16n to=28n
let pch_idle_mv = pch_idle * 1000
let sae_write_mv = sae_writes * 1000
echo "pch_idle_mv = $&pch_idle_mv"
echo "sae_write_mv = $&sae_write_mv"

* check that calibration reads fire SAE with every word line low
meas tran sae_cal max v(sae) from=4n to=16n
meas tran pch_cal max v(pch_b) from=4n to=16n
let wl_cal = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran wl_peak max v(wl$row) from=4n to=16n
  if wl_peak > wl_cal
    let wl_cal = wl_peak
  end
end
meas tran clk_cal when v(clk)=$&half rise=3 td=3.5n
meas tran sae_cal_third when v(sae)=$&half rise=3 td=3.5n
let clk_sae_cal_ns = (sae_cal_third - clk_cal) * 1e9
let sae_cal_mv = sae_cal * 1000
let pch_cal_mv = pch_cal * 1000
let wl_cal_mv = wl_cal * 1000
echo "clk_sae_cal_ns = $&clk_sae_cal_ns"
echo "sae_cal_mv = $&sae_cal_mv"
echo "pch_cal_mv = $&pch_cal_mv"
echo "wl_cal_mv = $&wl_cal_mv"

* read the output words against 0x5555 0xAAAA 0x0000
let errors = 0
let weight = 1
let word5 = 0
let word6 = 0
let word14 = 0
let even = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran out5 find v(dout$bit) at=31.9n
  meas tran out6 find v(dout$bit) at=39.9n
  meas tran out14 find v(dout$bit) at=43.9n
  let one5 = out5 gt half
  let one6 = out6 gt half
  let one14 = out14 gt half
  let word5 = word5 + weight * one5
  let word6 = word6 + weight * one6
  let word14 = word14 + weight * one14
  let errors = errors + abs(one5 - even) + abs(one6 - (1 - even)) + one14
  let weight = weight * 2
  let even = 1 - even
end
echo "word5 = $&word5"
echo "word6 = $&word6"
echo "word14 = $&word14"
echo "errors = $&errors"
.endc
.end
