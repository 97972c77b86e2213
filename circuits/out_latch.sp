Sense amplifier output latch
.subckt out_latch SB RB DOUT VDD VSS

* input buffers
* The amplifier's outputs sag together before they split, and a NAND input on them couples
* its state-dependent output back onto them, about 7 mV of offset toward the last decision.
* Each buffer's first inverter is in the same state on both sides at every firing.
X1 SBD SB VDD VSS sg13g2_buf_1
X2 RBD RB VDD VSS sg13g2_buf_1

* set-reset pair
X3 SET RESET SBD VDD VSS sg13g2_nand2_1
X4 RESET SET RBD VDD VSS sg13g2_nand2_1

* output driver
X5 DOUT SET VDD VSS sg13g2_buf_2

.ends out_latch
