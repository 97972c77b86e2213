Bitline write driver

.subckt write_driver BL BLB WDEN D DB VDD VSS
* data 0 pulls BL low
* WDEN gates the device on the bitline and the data gate sits below it. With the data gate on
* top, a read after a write shared the stack node, left low by the write, with the bitline.
* Each stack brings a 20 fF bitline to 0.1 V within 0.2 ns at sf_cold, so the flip time is
* then set by the cell's own access device.
XMN1 BL WDEN N1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN2 N1 DB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* data 1 pulls BLB low
XMN3 BLB WDEN N2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN4 N2 D VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends write_driver
