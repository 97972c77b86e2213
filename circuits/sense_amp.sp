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
* A unit is two devices in series from P to the tail, a magnitude switch and then a sign switch,
* each 0.15/0.36 um. Their series length sets the unit's current: two 0.36 um switches carry
* 16.5 uA at tt with P at 0.9 V and the tail at 0.15 V, 2.3 % more than the three-device unit they
* replace (a current device of 0.13 um with its gate on VDD and two 0.2 um switches), so the
* step stays where it was; at ss_hot and ff_cold they carry 12.3 and 20.9 uA against 11.8 and
* 20.7 uA. Dropping the current device takes 30 devices and 30 nodes out of every amplifier.
* The current device had its gate on VDD, not on the bitline. A finger gated by its own
* bitline pulled that bitline down at sense enable and lost most of its effect at ss_hot, which
* made the step change 2.4 times from ss_hot to ff_cold.
* Each finger keeps its own sign switch. One switch shared by a side leaves a floating node
* under the selected fingers of the other side, whose charge then sets most of the step.
* Every unit is a chain of its own, drawn as one 0.15 um channel. A finger drawn as one wide
* channel carried only about three quarters of the current of its narrow units.
XS0L P T0 H0L VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0L H0L T4B TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS1L0 P T1 H1L0 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1L0 H1L0 T4B TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS1L1 P T1 H1L1 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1L1 H1L1 T4B TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS2L0 P T2 H2L0 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG2L0 H2L0 T4B TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS2L1 P T2 H2L1 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG2L1 H2L1 T4B TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS2L2 P T2 H2L2 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG2L2 H2L2 T4B TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS2L3 P T2 H2L3 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG2L3 H2L3 T4B TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3L0 P T3 H3L0 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG3L0 H3L0 T4B TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3L1 P T3 H3L1 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG3L1 H3L1 T4B TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3L2 P T3 H3L2 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG3L2 H3L2 T4B TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3L3 P T3 H3L3 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG3L3 H3L3 T4B TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3L4 P T3 H3L4 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG3L4 H3L4 T4B TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3L5 P T3 H3L5 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG3L5 H3L5 T4B TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3L6 P T3 H3L6 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG3L6 H3L6 T4B TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3L7 P T3 H3L7 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG3L7 H3L7 T4B TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BLB side fingers of 1, 2, 4 and 8 units
XS0R Q T0 H0R VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG0R H0R T4 TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS1R0 Q T1 H1R0 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1R0 H1R0 T4 TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS1R1 Q T1 H1R1 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG1R1 H1R1 T4 TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS2R0 Q T2 H2R0 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG2R0 H2R0 T4 TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS2R1 Q T2 H2R1 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG2R1 H2R1 T4 TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS2R2 Q T2 H2R2 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG2R2 H2R2 T4 TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS2R3 Q T2 H2R3 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG2R3 H2R3 T4 TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3R0 Q T3 H3R0 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG3R0 H3R0 T4 TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3R1 Q T3 H3R1 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG3R1 H3R1 T4 TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3R2 Q T3 H3R2 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG3R2 H3R2 T4 TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3R3 Q T3 H3R3 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG3R3 H3R3 T4 TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3R4 Q T3 H3R4 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG3R4 H3R4 T4 TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3R5 Q T3 H3R5 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG3R5 H3R5 T4 TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3R6 Q T3 H3R6 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG3R6 H3R6 T4 TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3R7 Q T3 H3R7 VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG3R7 H3R7 T4 TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* half-unit fingers, on the side opposite the sign while CAL is high
* Each search trial then decides half a step further on, so the code kept when CAL falls leaves
* at most half a step. A 0.8 um CAL switch and a 0.36 um sign switch carry 11.8 uA at tt with
* P at 0.9 V and the tail at 0.15 V, 0.71 of a unit's 16.5 uA, as the four-device half unit had
* 0.72 of the three-device unit.
XSHL P CAL HHL VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGHL HHL T4 TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSHR Q CAL HHR VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGHR HHR T4B TAIL VSS sg13_lv_nmos w=0.15u l=0.36u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends sense_amp
