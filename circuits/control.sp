Cycle control

.subckt control CK DUM ENQ WEQ WEQN SAE DRST_B WL_EN WL_END_B RWL PCH_B EQ_B RPCH_B WDEN
+ VDD VSS

* pulse after the clock falls
* dlygate4sd1, a reset pulse of about 0.14 ns at tt and 0.09 ns at ff_cold
XCKDL CKDL CK VDD VSS sg13g2_dlygate4sd1_1
XCKDB CKDB CKDL VDD VSS sg13g2_inv_1
XFALL FALL CK CKDB VDD VSS sg13g2_nor2_1

* reset the cycle latch on sense enable or the falling clock
XEND DRST_B SAE FALL VDD VSS sg13g2_nor2_1

* close the rows at sense enable
* WL_END_B gates the last decoder stage, so the word line falls two stages after SAE instead
* of waiting for WL_EN and the predecoder. SAE falls only after the dummy word line, a copy of
* the whole row path, so the predecoder is closed before WL_END_B returns high.
* inv_4 for 16 row gates and the wire along the decoder
XWLE WL_END_B SAE VDD VSS sg13g2_inv_4

* enable the rows through a copy of the predecoder gate
* EN is low in a calibration cycle, so no word line opens there. DRST_B also closes the gate
* directly, which ends the word line without waiting for the dummy bit's reset.
XWENB WENB DUM ENQ DRST_B VDD VSS sg13g2_nand3_1
* inv_2 for four predecoder gates and two control gates
XWEN WL_EN WENB VDD VSS sg13g2_inv_2

* launch the replica word line
* It copies the WL_EN gate and skips the predecoder stage, so RWL leads the rows.
* WE's early output closes the gate before the dummy bit rises, so a write never glitches it.
XRENB RENB DUM WEQN DRST_B VDD VSS sg13g2_nand3_1
XREN REN RENB VDD VSS sg13g2_inv_2

* load REN as WL_EN is loaded, plus three gates
* Five nand3 and one nand2 input copy WL_EN's load, so REN switches with WL_EN and the lead
* over the rows is about the predecoder's two stages. The extra nand3 inputs trim the lead.
* Each such input moves the differential by about 7 mV at tt, and sf_cold sees about 0.7 of
* the tt figure, so tt sits near 70 mV to keep sf_cold clear of 40 mV. The last two came with
* the sense amplifier drawn in rows: its SAE wire is 2.8 fF a column against 12.6 fF before,
* so SAE rose 22 ps sooner and the differential at tt fell from 72.5 to 59.9 mV (slice_read
* at tt on the tree of commit e9f19dc, seven loads); with nine it is 70.1 mV (commit 96a1b2b).
XRL0 RL0 REN VDD VDD VDD VSS sg13g2_nand3_1
XRL1 RL1 REN VDD VDD VDD VSS sg13g2_nand3_1
XRL2 RL2 REN VDD VDD VDD VSS sg13g2_nand3_1
XRL3 RL3 REN VDD VDD VDD VSS sg13g2_nand3_1
XRL4 RL4 REN VDD VDD VDD VSS sg13g2_nand3_1
XRL5 RL5 REN VDD VDD VSS sg13g2_nand2_1
XRL6 RL6 REN VDD VDD VDD VSS sg13g2_nand3_1
XRL7 RL7 REN VDD VDD VDD VSS sg13g2_nand3_1
XRL8 RL8 REN VDD VDD VDD VSS sg13g2_nand3_1

* copy the row gate and driver
XRWB RWB REN VDD VDD VDD VSS sg13g2_nand3_1
XRWL RWL RWB VDD VSS sg13g2_inv_4

* enable the write drivers
* inv_4 for 32 write-driver gates and the row wire
XWDB WDB WL_EN WEQ VDD VSS sg13g2_nand2_1
XWD WDEN WDB VDD VSS sg13g2_inv_4

* track the rows with a dummy word line
* a copy of the row path with a word line's load
XDPB DPB WL_EN VDD VDD VDD VSS sg13g2_nand3_1
XDP DP DPB VDD VSS sg13g2_inv_2
XDWB DWB DP VDD VDD VDD VSS sg13g2_nand3_1
XDWL DWL DWB VDD VSS sg13g2_inv_4
XCDWL DWL VSS cparasitic c=30f

* release precharge and equalizer
* The dummy bit releases them at once, and the dummy word line holds them released until
* the rows are down.
XREL REL DUM DRST_B DWL VDD VSS sg13g2_a21o_1

* hold the bitlines in calibration until RWL rises
* While REL is high, ENQ is low only in a calibration cycle, so there precharge and equalizer
* stay on until RWL starts the replica bitline's discharge, and the release leads SAE by that
* discharge at every corner. The leakage of 16 equal cells then has too little time to build a
* differential. Both release together, as in a read, because PCH_B and EQ_B couple unequally
* into BL and BLB, so a separate release would teach the trim a step that no read has.
XHOLD HOLD ENQ RWL VDD VSS sg13g2_or2_1
* inv_4 for 33 pull-up gates, inv_2 for 16 equalizer gates
* Each first stage is a nand2_2, whose stack matches the input stage of the buffer it replaced.
* The heavier REL load still moves a read's release 14 to 31 ps later.
XPCG PCHN REL HOLD VDD VSS sg13g2_nand2_2
XPCH PCH_B PCHN VDD VSS sg13g2_inv_4
XEQG EQN REL HOLD VDD VSS sg13g2_nand2_2
XEQ EQ_B EQN VDD VSS sg13g2_inv_2

* release the replica bitline in reads only
* WEQN is high in read and calibration cycles. The replica's pull-up and trip reset are two
* gates, so and2_1 drives them.
XRPC RPCH_B REL WEQN VDD VSS sg13g2_and2_1

.ends control
