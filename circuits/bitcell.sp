6T bitcell

.subckt bitcell BL BLB WL Q QB VDD VSS
* access, long channel for a read current near 13 uA at typical
XMA1 BL WL Q VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA2 BLB WL QB VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pull-down, cell ratio 3.3 against the access device
* The ratio sits above 3 because fs_hot, where fast access meets a weak pull-up, sets the
* read margin.
XMD1 Q QB VSS VSS sg13_lv_nmos w=0.25u l=0.6u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMD2 QB Q VSS VSS sg13_lv_nmos w=0.25u l=0.6u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* pull-up, ratio 0.8 against the access device
XMP1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=1.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=1.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends bitcell
