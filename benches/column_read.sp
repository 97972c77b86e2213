Read of one cell through the drawn column

Vsupply vdd 0 {vdd}

* control edges from PWL sources through kit buffers
* Precharge releases at 1 ns, word line 0 rises at 1.1 ns and sense enable at 1.3 ns.
Vpch pch_source 0 pwl(0 0 1n 0 1.05n {vdd})
Veq eq_source 0 pwl(0 0 1n 0 1.05n {vdd})
Vwl wl_source 0 pwl(0 0 1.1n 0 1.15n {vdd} 2.2n {vdd} 2.25n 0)
Vsae sae_source 0 pwl(0 0 1.3n 0 1.35n {vdd} 2.4n {vdd} 2.45n 0)
Vlow low_source 0 0
Xpch pch_b pch_source vdd 0 sg13g2_buf_4
Xeq eq_b eq_source vdd 0 sg13g2_buf_4
Xwl wl0 wl_source vdd 0 sg13g2_buf_4
Xsae sae sae_source vdd 0 sg13g2_buf_4
Xlow low low_source vdd 0 sg13g2_buf_1

* the other word lines, the write driver, the trim and CAL are held low
Xcolumn bl blb wl0 low low low low low low low low low low low low low low low
+ pch_b eq_b low low low sae sb rb low low low low low low vdd 0 column
* output latch of the macro, kit cells outside the drawn column
Xlatch_sb sbd sb vdd 0 sg13g2_buf_1
Xlatch_rb rbd rb vdd 0 sg13g2_buf_1
Xlatch_set set reset sbd vdd 0 sg13g2_nand2_1
Xlatch_reset reset set rbd vdd 0 sg13g2_nand2_1
Xlatch_out dout set vdd 0 sg13g2_buf_2
Xload dout_load dout vdd 0 sg13g2_buf_1

* row 0 holds a 0, every other row a 1, so their leakage works against the read
.ic v(xcolumn.q0)=0 v(xcolumn.qb0)={vdd}
.ic v(xcolumn.q1)={vdd} v(xcolumn.qb1)=0 v(xcolumn.q2)={vdd} v(xcolumn.qb2)=0 v(xcolumn.q3)={vdd} v(xcolumn.qb3)=0
.ic v(xcolumn.q4)={vdd} v(xcolumn.qb4)=0 v(xcolumn.q5)={vdd} v(xcolumn.qb5)=0 v(xcolumn.q6)={vdd} v(xcolumn.qb6)=0
.ic v(xcolumn.q7)={vdd} v(xcolumn.qb7)=0 v(xcolumn.q8)={vdd} v(xcolumn.qb8)=0 v(xcolumn.q9)={vdd} v(xcolumn.qb9)=0
.ic v(xcolumn.q10)={vdd} v(xcolumn.qb10)=0 v(xcolumn.q11)={vdd} v(xcolumn.qb11)=0 v(xcolumn.q12)={vdd} v(xcolumn.qb12)=0
.ic v(xcolumn.q13)={vdd} v(xcolumn.qb13)=0 v(xcolumn.q14)={vdd} v(xcolumn.qb14)=0 v(xcolumn.q15)={vdd} v(xcolumn.qb15)=0

.tran 2p 3n

.control
run
meas tran sae_time when v(sae)={vdd/2} rise=1
meas tran bl_at_sae find v(bl) at=sae_time
meas tran blb_at_sae find v(blb) at=sae_time
meas tran dout_end find v(dout) at=2.35n
meas tran supply_level find v(vdd) at=2.35n
let dv_sae_mv = (blb_at_sae - bl_at_sae) * 1000
let read_errors = dout_end gt supply_level / 2
echo "dv_sae_mv = $&dv_sae_mv"
echo "read_errors = $&read_errors"
.endc
.end
