Trimmed StrongARM sense amplifier
.subckt sense_amp BL BLB SAE SB RB T0 T1 T2 T3 T4 VDD VSS

* tail, about 6 fF on SAE together with the resets
XMT TAIL SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, W*L of 0.52 um2 for a threshold sigma of 5.4 mV a device
XM1 P BL TAIL VSS sg13_lv_nmos w=2u l=0.26u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 Q BLB TAIL VSS sg13_lv_nmos w=2u l=0.26u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* latch
* NMOS at half the input width keeps the inner nodes fast, PMOS at 0.6u restores the losing side
XM3 SB RB P VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 RB SB Q VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5 SB RB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM6 RB SB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* resets, narrow for the SAE load, restore the nodes well inside a 3 ns precharge
XM7 SB SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8 RB SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM9 P SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM10 Q SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sign inverter, static, minimum size
XM11 T4B T4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM12 T4B T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BL side fingers of 1, 2, 4 and 8 units
* A unit is a minimum gate on the bitline over a 0.8u source switch that sets its current.
* The 0.8u length gives about 3 mV a unit over the range at typical.
* The side that T4 leaves off keeps its selected fingers on a floating source node, and the
* charge that node returns to its inner node is part of the trim. After a code change that
* node settles within one firing.
XF0L P BL F0L VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS0L F0L T0 SL VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF1L P BL F1L VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1L F1L T1 SL VSS sg13_lv_nmos w=0.3u l=0.8u ng=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XF2L P BL F2L VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XS2L F2L T2 SL VSS sg13_lv_nmos w=0.6u l=0.8u ng=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XF3L P BL F3L VSS sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XS3L F3L T3 SL VSS sg13_lv_nmos w=1.2u l=0.8u ng=8 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* sign switch, four units wide, so 15 units lose little across it
XGL SL T4B TAIL VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* BLB side fingers of 1, 2, 4 and 8 units
XF0R Q BLB F0R VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS0R F0R T0 SR VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF1R Q BLB F1R VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1R F1R T1 SR VSS sg13_lv_nmos w=0.3u l=0.8u ng=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XF2R Q BLB F2R VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XS2R F2R T2 SR VSS sg13_lv_nmos w=0.6u l=0.8u ng=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XF3R Q BLB F3R VSS sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XS3R F3R T3 SR VSS sg13_lv_nmos w=1.2u l=0.8u ng=8 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XGR SR T4 TAIL VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends sense_amp
