Precharge restore of a written bitline

.include $ROOT/circuits/column.sp

Vsupply vdd 0 {vdd}

* release precharge at 1 ns, pull BL to ground from 1.1 to 2 ns, precharge again at 2.2 ns
* The residual differential is read 0.5 ns after PCH_B falls.
Vrelease release_source 0 pwl(0 0 1n 0 1.05n {vdd} 2.2n {vdd} 2.25n 0)
Vwrite write_source 0 pwl(0 0 1.1n 0 1.15n {vdd} 2n {vdd} 2.05n 0)
Vlow low_source 0 0
Vhigh high_source 0 {vdd}
XPCH pch_b release_source vdd 0 sg13g2_buf_4
XEQ eq_b release_source vdd 0 sg13g2_buf_2
XWD wden write_source vdd 0 sg13g2_buf_4
XLOW low low_source vdd 0 sg13g2_buf_1
XHIGH high high_source vdd 0 sg13g2_buf_1

* column with its rows closed, writing a 0 onto BL
Xcolumn bl blb low low low low low low low low low low low low low low low low
+ pch_b eq_b wden low high low sb rb low low low low low low vdd 0 column
XLATCH sb rb dout vdd 0 out_latch
XLOAD dout_load dout vdd 0 sg13g2_buf_1

.tran 2p 4n
.meas tran written find v(bl) at=2.2n
.meas tran restore trig v(pch_b) val='vdd/2' fall=1 td=2.1n targ v(bl) val='0.95*vdd' rise=1 td=2.1n
.meas tran bl_late find v(bl) at=2.75n
.meas tran blb_late find v(blb) at=2.75n
.meas tran written_mv param='written*1e3'
.meas tran restore_ns param='restore*1e9'
.meas tran residual_mv param='(blb_late-bl_late)*1e3'
.end
