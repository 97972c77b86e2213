Bitline capacitance of the drawn column

Vsupply vdd 0 {vdd}

* hold the column as just before sense enable
* Precharge and equalizer are released, the rows, the write driver and SAE are low.
Vlow low_source 0 0
Vhigh high_source 0 {vdd}
Xlow low low_source vdd 0 sg13g2_buf_1
Xhigh high high_source vdd 0 sg13g2_buf_1

Xcolumn bl blb low low low low low low low low low low low low low low low low
+ high high low low low low sb rb low low low low low low vdd 0 column
* output latch of the macro, kit cells outside the drawn column
Xlatch_sb sbd sb vdd 0 sg13g2_buf_1
Xlatch_rb rbd rb vdd 0 sg13g2_buf_1
Xlatch_set set reset sbd vdd 0 sg13g2_nand2_1
Xlatch_reset reset set rbd vdd 0 sg13g2_nand2_1
Xlatch_out dout set vdd 0 sg13g2_buf_2

* probe the bitline at its precharged level
Vbl bl 0 dc {vdd} ac 1

.control
ac lin 1 10meg 10meg
let bitline_f = abs(imag(i(vbl))) / (2 * pi * 10e6)
let bitline_ff = bitline_f * 1e15
echo "bitline_ff = $&bitline_ff"
.endc
.end
