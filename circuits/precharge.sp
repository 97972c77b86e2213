Bitline precharge and equalizer

.subckt precharge BL BLB PCH_B EQ_B VDD VSS
* pull-ups, restore a written 20 fF bitline in 0.5 ns at ss_hot
XMP1 BL PCH_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 BLB PCH_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* equalizer, settles the last millivolts between the bitlines
XMEQ BL EQ_B BLB VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends precharge
