Trimmed StrongARM sense amplifier
.subckt sense_amp BL BLB SAE SB RB T0 T1 T2 T3 T4 CAL VDD VSS

* Multi-finger devices carry the kit's shared-diffusion junction areas.

* tail, about 8 fF on SAE together with the resets
XMT TAIL SAE VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* input pair, W*L of 0.52 um2 for a threshold sigma of 5.4 mV a device
* Short and wide on purpose. With a 2u/0.26u pair the inner nodes collapse before the outputs
* move, and the latch NMOS threshold reached the input at 1.75 times. Here it is about 1.0.
XM1 P BL TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XM2 Q BLB TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* latch, NMOS of 1 um2 for a threshold sigma of 3.9 mV, PMOS only restores the losing side
XM3 SB RB P VSS sg13_lv_nmos w=2.5u l=0.4u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XM4 RB SB Q VSS sg13_lv_nmos w=2.5u l=0.4u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XM5 SB RB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM6 RB SB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* resets, narrow for the SAE load
XM7 SB SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8 RB SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM9 P SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM10 Q SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sign inverter, strong enough to hold T4B while the sign switches fire
* With a minimum inverter the sign switches' channel charge pulled T4B down at every firing,
* and the BL side reached only 60 to 75 % of the BLB side's range.
XM11 T4B T4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM12 T4B T4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* BL side fingers of 1, 2, 4 and 8 units
* A unit is three devices in series from P to the tail: a minimum current device with its gate
* on VDD, then a magnitude switch and a sign switch, each 0.15/0.2 um. The 0.2 um switches set
* the step near 3.7 mV at ss_hot and 7.3 mV at ff_cold.
* The current device has its gate on VDD, not on the bitline. A finger gated by its own
* bitline pulled that bitline down at sense enable and lost most of its effect at ss_hot, which
* made the step change 2.4 times from ss_hot to ff_cold.
* Each finger keeps its own sign switch. One switch shared by a side leaves a floating node
* under the selected fingers of the other side, whose charge then sets most of the step.
XF0L P VDD F0L VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS0L F0L T0 H0L VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0L H0L T4B TAIL VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF1L P VDD F1L VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XS1L F1L T1 H1L VSS sg13_lv_nmos w=0.3u l=0.2u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XG1L H1L T4B TAIL VSS sg13_lv_nmos w=0.3u l=0.2u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XF2L P VDD F2L VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XS2L F2L T2 H2L VSS sg13_lv_nmos w=0.6u l=0.2u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XG2L H2L T4B TAIL VSS sg13_lv_nmos w=0.6u l=0.2u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XF3L P VDD F3L VSS sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XS3L F3L T3 H3L VSS sg13_lv_nmos w=1.2u l=0.2u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XG3L H3L T4B TAIL VSS sg13_lv_nmos w=1.2u l=0.2u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u

* BLB side fingers of 1, 2, 4 and 8 units
XF0R Q VDD F0R VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS0R F0R T0 H0R VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0R H0R T4 TAIL VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF1R Q VDD F1R VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XS1R F1R T1 H1R VSS sg13_lv_nmos w=0.3u l=0.2u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XG1R H1R T4 TAIL VSS sg13_lv_nmos w=0.3u l=0.2u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XF2R Q VDD F2R VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XS2R F2R T2 H2R VSS sg13_lv_nmos w=0.6u l=0.2u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XG2R H2R T4 TAIL VSS sg13_lv_nmos w=0.6u l=0.2u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XF3R Q VDD F3R VSS sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XS3R F3R T3 H3R VSS sg13_lv_nmos w=1.2u l=0.2u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XG3R H3R T4 TAIL VSS sg13_lv_nmos w=1.2u l=0.2u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u

* half-unit fingers, on the side opposite the sign while CAL is high
* Each search trial then decides half a step further on, so the code kept when CAL falls leaves
* at most half a step. Two current devices in series and a 0.3 um CAL switch give about half
* a unit's current.
XEHL P VDD EHL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XFHL EHL VDD FHL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSHL FHL CAL HHL VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGHL HHL T4 TAIL VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XEHR Q VDD EHR VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XFHR EHR VDD FHR VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSHR FHR CAL HHR VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGHR HHR T4B TAIL VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends sense_amp
