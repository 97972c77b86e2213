* Gemsift data column as drawn
* The column level without its output latch and estimated wire loads. The latch is kit cells
* placed outside the drawn column, and the layout carries its own wire.

.subckt column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B EQ_B WDEN D DB SAE SB RB T0 T1 T2 T3 T4 CAL VDD VSS

Xcell0 BL BLB WL0 Q0 QB0 VDD VSS bitcell
Xcell1 BL BLB WL1 Q1 QB1 VDD VSS bitcell
Xcell2 BL BLB WL2 Q2 QB2 VDD VSS bitcell
Xcell3 BL BLB WL3 Q3 QB3 VDD VSS bitcell
Xcell4 BL BLB WL4 Q4 QB4 VDD VSS bitcell
Xcell5 BL BLB WL5 Q5 QB5 VDD VSS bitcell
Xcell6 BL BLB WL6 Q6 QB6 VDD VSS bitcell
Xcell7 BL BLB WL7 Q7 QB7 VDD VSS bitcell
Xcell8 BL BLB WL8 Q8 QB8 VDD VSS bitcell
Xcell9 BL BLB WL9 Q9 QB9 VDD VSS bitcell
Xcell10 BL BLB WL10 Q10 QB10 VDD VSS bitcell
Xcell11 BL BLB WL11 Q11 QB11 VDD VSS bitcell
Xcell12 BL BLB WL12 Q12 QB12 VDD VSS bitcell
Xcell13 BL BLB WL13 Q13 QB13 VDD VSS bitcell
Xcell14 BL BLB WL14 Q14 QB14 VDD VSS bitcell
Xcell15 BL BLB WL15 Q15 QB15 VDD VSS bitcell

Xprecharge BL BLB PCH_B EQ_B VDD VSS precharge
Xwrite BL BLB WDEN D DB VDD VSS write_driver
Xsense BL BLB SAE SB RB T0 T1 T2 T3 T4 CAL VDD VSS sense_amp
.ends column
