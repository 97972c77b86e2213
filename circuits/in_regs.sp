Input registers

.subckt in_regs CLK EN WE CAL ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7
+ DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DRST_B CKC ENQ WEQ WEQN DUM RA0 RA1 RA2 RA3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11 DB12 DB13 DB14 DB15 VDD VSS

* buffer the clock
* buf_8 for the 16 data clocks, buf_4 for the 7 control clocks and the cycle-end gate
XCKD CKD CLK VDD VSS sg13g2_buf_8
XCKC CKC CLK VDD VSS sg13g2_buf_4

* gate enable and write enable with CAL
* The gates sit ahead of the registers, not on their resets, so CAL rising inside a cycle
* changes nothing until the next clock edge and the write in flight finishes.
XENG ENG CAL EN VDD VSS sg13g2_nor2b_1
XWEG WEG CAL WE VDD VSS sg13g2_nor2b_1
XEN ENQ CKC ENG CLR_B VDD VSS sg13g2_dfrbpq_1
XWE WEQ WEQN CKC WEG CLR_B VDD VSS sg13g2_dfrbp_1

* clear EN and WE while CAL is high and the clock is low
* These registers have no reset of their own, so at power-up, with reset holding CAL high and
* no clock yet, a state left in them could hold a word line and the write drivers open. A cycle
* under way when CAL rises keeps its registers until the clock falls, so a write in flight
* finishes. The clear lets go as the clock rises, where the gates above already feed 0 while CAL
* is high, so the register's recovery at that edge decides nothing.
* inv_1 and nand2_1 drive two reset pins
XCKN CKN CLK VDD VSS sg13g2_inv_1
XCLR CLR_B CAL CKN VDD VSS sg13g2_nand2_1

* register the dummy bit
* It captures EN or CAL, which registers CAL with EN and WE, and it is also the cycle latch
* that the control resets at the end of every cycle. A dfrbp carries the extra Q_N load, so
* its Q is never ahead of the address bits.
XGO GO EN CAL VDD VSS sg13g2_or2_1
XDUM DUM DUMB CKC GO DRST_B VDD VSS sg13g2_dfrbp_1

* register the address
XA0 RA0 CKC ADDR0 VDD VDD VSS sg13g2_dfrbpq_1
XA1 RA1 CKC ADDR1 VDD VDD VSS sg13g2_dfrbpq_1
XA2 RA2 CKC ADDR2 VDD VDD VSS sg13g2_dfrbpq_1
XA3 RA3 CKC ADDR3 VDD VDD VSS sg13g2_dfrbpq_1

* register the write data
XR0 D0 DB0 CKD DIN0 VDD VDD VSS sg13g2_dfrbp_1
XR1 D1 DB1 CKD DIN1 VDD VDD VSS sg13g2_dfrbp_1
XR2 D2 DB2 CKD DIN2 VDD VDD VSS sg13g2_dfrbp_1
XR3 D3 DB3 CKD DIN3 VDD VDD VSS sg13g2_dfrbp_1
XR4 D4 DB4 CKD DIN4 VDD VDD VSS sg13g2_dfrbp_1
XR5 D5 DB5 CKD DIN5 VDD VDD VSS sg13g2_dfrbp_1
XR6 D6 DB6 CKD DIN6 VDD VDD VSS sg13g2_dfrbp_1
XR7 D7 DB7 CKD DIN7 VDD VDD VSS sg13g2_dfrbp_1
XR8 D8 DB8 CKD DIN8 VDD VDD VSS sg13g2_dfrbp_1
XR9 D9 DB9 CKD DIN9 VDD VDD VSS sg13g2_dfrbp_1
XR10 D10 DB10 CKD DIN10 VDD VDD VSS sg13g2_dfrbp_1
XR11 D11 DB11 CKD DIN11 VDD VDD VSS sg13g2_dfrbp_1
XR12 D12 DB12 CKD DIN12 VDD VDD VSS sg13g2_dfrbp_1
XR13 D13 DB13 CKD DIN13 VDD VDD VSS sg13g2_dfrbp_1
XR14 D14 DB14 CKD DIN14 VDD VDD VSS sg13g2_dfrbp_1
XR15 D15 DB15 CKD DIN15 VDD VDD VSS sg13g2_dfrbp_1

.ends in_regs
