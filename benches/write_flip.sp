Write flip time of a bitcell in its column

.include $ROOT/circuits/column.sp

Vsupply vdd 0 {vdd}

* release precharge at 1 ns, then open row 0 and the write drivers together at 1.2 ns
Vrelease release_source 0 pwl(0 0 1n 0 1.05n {vdd})
Vwrite write_source 0 pwl(0 0 1.2n 0 1.25n {vdd} 3n {vdd} 3.05n 0)
Vlow low_source 0 0
Vhigh high_source 0 {vdd}
XPCH pch_b release_source vdd 0 sg13g2_buf_4
XEQ eq_b release_source vdd 0 sg13g2_buf_2
XWD wden write_source vdd 0 sg13g2_buf_4
XWL wl0 write_source vdd 0 sg13g2_buf_4
XLOW low low_source vdd 0 sg13g2_buf_1
XHIGH high high_source vdd 0 sg13g2_buf_1

* cell 0 holds a 1 and is written with a 0
Xcolumn bl blb wl0 low low low low low low low low low low low low low low low
+ pch_b eq_b wden low high low sb rb low low low low low low vdd 0 column
XLATCH sb rb dout vdd 0 out_latch
XLOAD dout_load dout vdd 0 sg13g2_buf_1
.ic v(xcolumn.q0)={vdd} v(xcolumn.qb0)=0

.tran 2p 4n
.meas tran flip trig v(wl0) val='vdd/2' rise=1 targ v(xcolumn.q0) val='vdd/2' fall=1
.meas tran q_end find v(xcolumn.q0) at=3.9n
.meas tran flip_ns param='flip*1e9'
.meas tran q_end_mv param='q_end*1e3'
.end
