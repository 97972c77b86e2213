Array standby leakage

* row with Q low in even columns
.subckt row_even BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ WL VDD VSS
X0 BL0 BLB0 WL Q0 QB0 VDD VSS bitcell
X1 BL1 BLB1 WL Q1 QB1 VDD VSS bitcell
X2 BL2 BLB2 WL Q2 QB2 VDD VSS bitcell
X3 BL3 BLB3 WL Q3 QB3 VDD VSS bitcell
X4 BL4 BLB4 WL Q4 QB4 VDD VSS bitcell
X5 BL5 BLB5 WL Q5 QB5 VDD VSS bitcell
X6 BL6 BLB6 WL Q6 QB6 VDD VSS bitcell
X7 BL7 BLB7 WL Q7 QB7 VDD VSS bitcell
X8 BL8 BLB8 WL Q8 QB8 VDD VSS bitcell
X9 BL9 BLB9 WL Q9 QB9 VDD VSS bitcell
X10 BL10 BLB10 WL Q10 QB10 VDD VSS bitcell
X11 BL11 BLB11 WL Q11 QB11 VDD VSS bitcell
X12 BL12 BLB12 WL Q12 QB12 VDD VSS bitcell
X13 BL13 BLB13 WL Q13 QB13 VDD VSS bitcell
X14 BL14 BLB14 WL Q14 QB14 VDD VSS bitcell
X15 BL15 BLB15 WL Q15 QB15 VDD VSS bitcell
.ic v(Q0)=0 v(QB0)={vdd} v(Q1)={vdd} v(QB1)=0 v(Q2)=0 v(QB2)={vdd} v(Q3)={vdd} v(QB3)=0
.ic v(Q4)=0 v(QB4)={vdd} v(Q5)={vdd} v(QB5)=0 v(Q6)=0 v(QB6)={vdd} v(Q7)={vdd} v(QB7)=0
.ic v(Q8)=0 v(QB8)={vdd} v(Q9)={vdd} v(QB9)=0 v(Q10)=0 v(QB10)={vdd} v(Q11)={vdd} v(QB11)=0
.ic v(Q12)=0 v(QB12)={vdd} v(Q13)={vdd} v(QB13)=0 v(Q14)=0 v(QB14)={vdd} v(Q15)={vdd} v(QB15)=0
.ends row_even

* row with Q high in even columns
.subckt row_odd BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ WL VDD VSS
X0 BL0 BLB0 WL Q0 QB0 VDD VSS bitcell
X1 BL1 BLB1 WL Q1 QB1 VDD VSS bitcell
X2 BL2 BLB2 WL Q2 QB2 VDD VSS bitcell
X3 BL3 BLB3 WL Q3 QB3 VDD VSS bitcell
X4 BL4 BLB4 WL Q4 QB4 VDD VSS bitcell
X5 BL5 BLB5 WL Q5 QB5 VDD VSS bitcell
X6 BL6 BLB6 WL Q6 QB6 VDD VSS bitcell
X7 BL7 BLB7 WL Q7 QB7 VDD VSS bitcell
X8 BL8 BLB8 WL Q8 QB8 VDD VSS bitcell
X9 BL9 BLB9 WL Q9 QB9 VDD VSS bitcell
X10 BL10 BLB10 WL Q10 QB10 VDD VSS bitcell
X11 BL11 BLB11 WL Q11 QB11 VDD VSS bitcell
X12 BL12 BLB12 WL Q12 QB12 VDD VSS bitcell
X13 BL13 BLB13 WL Q13 QB13 VDD VSS bitcell
X14 BL14 BLB14 WL Q14 QB14 VDD VSS bitcell
X15 BL15 BLB15 WL Q15 QB15 VDD VSS bitcell
.ic v(Q0)={vdd} v(QB0)=0 v(Q1)=0 v(QB1)={vdd} v(Q2)={vdd} v(QB2)=0 v(Q3)=0 v(QB3)={vdd}
.ic v(Q4)={vdd} v(QB4)=0 v(Q5)=0 v(QB5)={vdd} v(Q6)={vdd} v(QB6)=0 v(Q7)=0 v(QB7)={vdd}
.ic v(Q8)={vdd} v(QB8)=0 v(Q9)=0 v(QB9)={vdd} v(Q10)={vdd} v(QB10)=0 v(Q11)=0 v(QB11)={vdd}
.ic v(Q12)={vdd} v(QB12)=0 v(Q13)=0 v(QB13)={vdd} v(Q14)={vdd} v(QB14)=0 v(Q15)=0 v(QB15)={vdd}
.ends row_odd

* supplies, the array's own source feeds the cells and the precharge
Varray vdd_array 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* precharge and equalizer held on through kit buffers
Vstandby standby 0 pwl(0 0 1n 0)
Xbuffer_pch pch_b standby vdd_logic 0 sg13g2_buf_4
Xbuffer_eq eq_b standby vdd_logic 0 sg13g2_buf_4

* word lines held low by kit inverters
Vwl_off wl_off 0 pwl(0 {vdd} 1n {vdd})
Xdrive0 wl0 wl_off vdd_logic 0 sg13g2_inv_1
Xdrive1 wl1 wl_off vdd_logic 0 sg13g2_inv_1
Xdrive2 wl2 wl_off vdd_logic 0 sg13g2_inv_1
Xdrive3 wl3 wl_off vdd_logic 0 sg13g2_inv_1
Xdrive4 wl4 wl_off vdd_logic 0 sg13g2_inv_1
Xdrive5 wl5 wl_off vdd_logic 0 sg13g2_inv_1
Xdrive6 wl6 wl_off vdd_logic 0 sg13g2_inv_1
Xdrive7 wl7 wl_off vdd_logic 0 sg13g2_inv_1
Xdrive8 wl8 wl_off vdd_logic 0 sg13g2_inv_1
Xdrive9 wl9 wl_off vdd_logic 0 sg13g2_inv_1
Xdrive10 wl10 wl_off vdd_logic 0 sg13g2_inv_1
Xdrive11 wl11 wl_off vdd_logic 0 sg13g2_inv_1
Xdrive12 wl12 wl_off vdd_logic 0 sg13g2_inv_1
Xdrive13 wl13 wl_off vdd_logic 0 sg13g2_inv_1
Xdrive14 wl14 wl_off vdd_logic 0 sg13g2_inv_1
Xdrive15 wl15 wl_off vdd_logic 0 sg13g2_inv_1

* column precharge
Xpch0 bl0 blb0 pch_b eq_b vdd_array 0 precharge
Xpch1 bl1 blb1 pch_b eq_b vdd_array 0 precharge
Xpch2 bl2 blb2 pch_b eq_b vdd_array 0 precharge
Xpch3 bl3 blb3 pch_b eq_b vdd_array 0 precharge
Xpch4 bl4 blb4 pch_b eq_b vdd_array 0 precharge
Xpch5 bl5 blb5 pch_b eq_b vdd_array 0 precharge
Xpch6 bl6 blb6 pch_b eq_b vdd_array 0 precharge
Xpch7 bl7 blb7 pch_b eq_b vdd_array 0 precharge
Xpch8 bl8 blb8 pch_b eq_b vdd_array 0 precharge
Xpch9 bl9 blb9 pch_b eq_b vdd_array 0 precharge
Xpch10 bl10 blb10 pch_b eq_b vdd_array 0 precharge
Xpch11 bl11 blb11 pch_b eq_b vdd_array 0 precharge
Xpch12 bl12 blb12 pch_b eq_b vdd_array 0 precharge
Xpch13 bl13 blb13 pch_b eq_b vdd_array 0 precharge
Xpch14 bl14 blb14 pch_b eq_b vdd_array 0 precharge
Xpch15 bl15 blb15 pch_b eq_b vdd_array 0 precharge

* checkerboard array
Xrow0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl0 vdd_array 0 row_even
Xrow1 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl1 vdd_array 0 row_odd
Xrow2 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl2 vdd_array 0 row_even
Xrow3 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl3 vdd_array 0 row_odd
Xrow4 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl4 vdd_array 0 row_even
Xrow5 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl5 vdd_array 0 row_odd
Xrow6 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl6 vdd_array 0 row_even
Xrow7 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl7 vdd_array 0 row_odd
Xrow8 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl8 vdd_array 0 row_even
Xrow9 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl9 vdd_array 0 row_odd
Xrow10 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl10 vdd_array 0 row_even
Xrow11 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl11 vdd_array 0 row_odd
Xrow12 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl12 vdd_array 0 row_even
Xrow13 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl13 vdd_array 0 row_odd
Xrow14 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl14 vdd_array 0 row_even
Xrow15 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl15 vdd_array 0 row_odd

.control
* average the array current once the initial state has settled
tran 10p 6n
meas tran array_current avg i(Varray) from=2n to=6n
let array_na = -1e9 * array_current

* confirm the pattern held in two cells
meas tran q_low find v(xrow0.q0) at=6n
meas tran q_high find v(xrow15.q14) at=6n
echo "array_na = $&array_na"
.endc
.end
