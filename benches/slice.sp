* Gemsift read and write slice

* lump the other 14 columns
* Each shared line carries the load of the whole array, so timing matches the macro while only
* two columns are simulated. A bench includes circuits/column.sp ahead of this file.
.subckt array_load WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B EQ_B WDEN SAE VDD VSS

* load each word line with 28 access gates
* One device stands for the 14 access devices on a stored 0, which conduct as in a read, and
* one for the 14 on a stored 1. Both are 14 cell widths of the data cell's access device.
XWZ0 VDD WL0 VSS VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWO0 VDD WL0 VDD VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWZ1 VDD WL1 VSS VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWO1 VDD WL1 VDD VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWZ2 VDD WL2 VSS VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWO2 VDD WL2 VDD VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWZ3 VDD WL3 VSS VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWO3 VDD WL3 VDD VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWZ4 VDD WL4 VSS VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWO4 VDD WL4 VDD VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWZ5 VDD WL5 VSS VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWO5 VDD WL5 VDD VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWZ6 VDD WL6 VSS VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWO6 VDD WL6 VDD VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWZ7 VDD WL7 VSS VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWO7 VDD WL7 VDD VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWZ8 VDD WL8 VSS VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWO8 VDD WL8 VDD VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWZ9 VDD WL9 VSS VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWO9 VDD WL9 VDD VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWZ10 VDD WL10 VSS VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWO10 VDD WL10 VDD VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWZ11 VDD WL11 VSS VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWO11 VDD WL11 VDD VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWZ12 VDD WL12 VSS VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWO12 VDD WL12 VDD VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWZ13 VDD WL13 VSS VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWO13 VDD WL13 VDD VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWZ14 VDD WL14 VSS VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWO14 VDD WL14 VDD VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWZ15 VDD WL15 VSS VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XWO15 VDD WL15 VDD VSS sg13_lv_nmos w=2.1u l=1.2u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u

* add the word-line wire of 14 drawn columns, 1.0 fF each in the extracted column
XCW0 WL0 VSS cparasitic c=14f
XCW1 WL1 VSS cparasitic c=14f
XCW2 WL2 VSS cparasitic c=14f
XCW3 WL3 VSS cparasitic c=14f
XCW4 WL4 VSS cparasitic c=14f
XCW5 WL5 VSS cparasitic c=14f
XCW6 WL6 VSS cparasitic c=14f
XCW7 WL7 VSS cparasitic c=14f
XCW8 WL8 VSS cparasitic c=14f
XCW9 WL9 VSS cparasitic c=14f
XCW10 WL10 VSS cparasitic c=14f
XCW11 WL11 VSS cparasitic c=14f
XCW12 WL12 VSS cparasitic c=14f
XCW13 WL13 VSS cparasitic c=14f
XCW14 WL14 VSS cparasitic c=14f
XCW15 WL15 VSS cparasitic c=14f

* add the SAE wire of 14 drawn amplifiers, 2.8 fF each in the extracted column
XCS SAE VSS cparasitic c=39f

* load SAE with 14 amplifier tails and 56 reset devices
XST VSS SAE VSS VSS sg13_lv_nmos w=42u l=0.13u ng=28 as=7.14p ad=7.14p ps=70u pd=70u
XSR VDD SAE VDD VDD sg13_lv_pmos w=16.8u l=0.13u ng=56 as=2.86p ad=2.86p ps=50u pd=50u

* load PCH_B, EQ_B and WDEN
XPP VDD PCH_B VDD VDD sg13_lv_pmos w=14u l=0.13u ng=28 as=2.38p ad=2.38p ps=33u pd=33u
XPE VDD EQ_B VDD VDD sg13_lv_pmos w=5.6u l=0.13u ng=14 as=0.95p ad=0.95p ps=16u pd=16u
XPW VSS WDEN VSS VSS sg13_lv_nmos w=42u l=0.13u ng=28 as=7.14p ad=7.14p ps=70u pd=70u
.ends array_load

.subckt slice CLK EN WE CAL A0 A1 A2 A3 DIN0 DIN1 DOUT0 DOUT1 VDD VSS

* register the inputs
* Data bits 2 to 15 are held low and their register outputs are left open.
Xregisters CLK EN WE CAL A0 A1 A2 A3 DIN0 DIN1 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS DRST_B CKC ENQ WEQ WEQN DUM RA0 RA1 RA2 RA3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12
+ D13 D14 D15 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11 DB12 DB13 DB14 DB15 VDD VSS
+ in_regs

* control, decoder and replica
Xcontrol CKC DUM ENQ WEQ WEQN SAE DRST_B WL_EN WL_END_B RWL PCH_B EQ_B RPCH_B WDEN
+ VDD VSS control
Xdecoder RA0 RA1 RA2 RA3 WL_EN WL_END_B WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 VDD VSS decoder
Xreplica RWL RPCH_B WEQN SAE VDD VSS replica

* place two data columns, trim at magnitude 0
Xcolumn0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B
+ EQ_B WDEN D0 DB0 SAE SB0 RB0 VSS VSS VSS VSS VSS CAL VDD VSS column
Xlatch0 SB0 RB0 DOUT0 VDD VSS out_latch
Xcolumn1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B
+ EQ_B WDEN D1 DB1 SAE SB1 RB1 VSS VSS VSS VSS VSS CAL VDD VSS column
Xlatch1 SB1 RB1 DOUT1 VDD VSS out_latch

* load the shared lines with the other columns
Xload WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B EQ_B WDEN SAE
+ VDD VSS array_load
.ends slice
