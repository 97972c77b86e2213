Row decoder

.subckt decoder A0 A1 A2 A3 WL_EN WL_END_B WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 VDD VSS

* invert the address
XI0 A0B A0 VDD VSS sg13g2_inv_1
XI1 A1B A1 VDD VSS sg13g2_inv_1
XI2 A2B A2 VDD VSS sg13g2_inv_1
XI3 A3B A3 VDD VSS sg13g2_inv_1

* predecode A1 A0 under WL_EN
* WL_EN takes the A pin, next to the output, because it is always the last input to arrive.
XPL0 PL0B WL_EN A1B A0B VDD VSS sg13g2_nand3_1
XPL1 PL1B WL_EN A1B A0 VDD VSS sg13g2_nand3_1
XPL2 PL2B WL_EN A1 A0B VDD VSS sg13g2_nand3_1
XPL3 PL3B WL_EN A1 A0 VDD VSS sg13g2_nand3_1
* inv_2 for four word-line gates and the line wire
XBL0 PL0 PL0B VDD VSS sg13g2_inv_2
XBL1 PL1 PL1B VDD VSS sg13g2_inv_2
XBL2 PL2 PL2B VDD VSS sg13g2_inv_2
XBL3 PL3 PL3B VDD VSS sg13g2_inv_2

* predecode A3 A2
XPH0 PH0B A3B A2B VDD VSS sg13g2_nand2_1
XPH1 PH1B A3B A2 VDD VSS sg13g2_nand2_1
XPH2 PH2B A3 A2B VDD VSS sg13g2_nand2_1
XPH3 PH3B A3 A2 VDD VSS sg13g2_nand2_1
* inv_2, same load as the low lines
XBH0 PH0 PH0B VDD VSS sg13g2_inv_2
XBH1 PH1 PH1B VDD VSS sg13g2_inv_2
XBH2 PH2 PH2B VDD VSS sg13g2_inv_2
XBH3 PH3 PH3B VDD VSS sg13g2_inv_2

* load the predecode lines
* 16 rows of wire at the cell pitch
XCL0 PL0 VSS cparasitic c=8f
XCL1 PL1 VSS cparasitic c=8f
XCL2 PL2 VSS cparasitic c=8f
XCL3 PL3 VSS cparasitic c=8f
XCH0 PH0 VSS cparasitic c=8f
XCH1 PH1 VSS cparasitic c=8f
XCH2 PH2 VSS cparasitic c=8f
XCH3 PH3 VSS cparasitic c=8f
* WL_END_B runs past the same 16 rows
XCEND WL_END_B VSS cparasitic c=8f

* decode the rows
* The gated low line takes the fast A pin. WL_END_B falls at sense enable and closes the row
* here, at the last gate, so the selected cell stops pulling its bitline right after SAE.
XN0 WLB0 PL0 PH0 WL_END_B VDD VSS sg13g2_nand3_1
XN1 WLB1 PL1 PH0 WL_END_B VDD VSS sg13g2_nand3_1
XN2 WLB2 PL2 PH0 WL_END_B VDD VSS sg13g2_nand3_1
XN3 WLB3 PL3 PH0 WL_END_B VDD VSS sg13g2_nand3_1
XN4 WLB4 PL0 PH1 WL_END_B VDD VSS sg13g2_nand3_1
XN5 WLB5 PL1 PH1 WL_END_B VDD VSS sg13g2_nand3_1
XN6 WLB6 PL2 PH1 WL_END_B VDD VSS sg13g2_nand3_1
XN7 WLB7 PL3 PH1 WL_END_B VDD VSS sg13g2_nand3_1
XN8 WLB8 PL0 PH2 WL_END_B VDD VSS sg13g2_nand3_1
XN9 WLB9 PL1 PH2 WL_END_B VDD VSS sg13g2_nand3_1
XN10 WLB10 PL2 PH2 WL_END_B VDD VSS sg13g2_nand3_1
XN11 WLB11 PL3 PH2 WL_END_B VDD VSS sg13g2_nand3_1
XN12 WLB12 PL0 PH3 WL_END_B VDD VSS sg13g2_nand3_1
XN13 WLB13 PL1 PH3 WL_END_B VDD VSS sg13g2_nand3_1
XN14 WLB14 PL2 PH3 WL_END_B VDD VSS sg13g2_nand3_1
XN15 WLB15 PL3 PH3 WL_END_B VDD VSS sg13g2_nand3_1

* drive the word lines
* inv_4 for 32 access gates and the row wire, about 30 fF a word line
XD0 WL0 WLB0 VDD VSS sg13g2_inv_4
XD1 WL1 WLB1 VDD VSS sg13g2_inv_4
XD2 WL2 WLB2 VDD VSS sg13g2_inv_4
XD3 WL3 WLB3 VDD VSS sg13g2_inv_4
XD4 WL4 WLB4 VDD VSS sg13g2_inv_4
XD5 WL5 WLB5 VDD VSS sg13g2_inv_4
XD6 WL6 WLB6 VDD VSS sg13g2_inv_4
XD7 WL7 WLB7 VDD VSS sg13g2_inv_4
XD8 WL8 WLB8 VDD VSS sg13g2_inv_4
XD9 WL9 WLB9 VDD VSS sg13g2_inv_4
XD10 WL10 WLB10 VDD VSS sg13g2_inv_4
XD11 WL11 WLB11 VDD VSS sg13g2_inv_4
XD12 WL12 WLB12 VDD VSS sg13g2_inv_4
XD13 WL13 WLB13 VDD VSS sg13g2_inv_4
XD14 WL14 WLB14 VDD VSS sg13g2_inv_4
XD15 WL15 WLB15 VDD VSS sg13g2_inv_4

.ends decoder
