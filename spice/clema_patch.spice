.include clema_cell.spice

.subckt clema_patch BL0 BL1 BL2 WL0 WL1 WL2 WLB0 WLB1 WLB2 MIR00 MIR01 MIR02 MIR10 MIR11 MIR12 MIR20 MIR21 MIR22 VDD VSS
* ROW 0
Xcell00 BL0 WL0 WLB0 MIR00 VDD VSS clema_cell
Xcell01 BL1 WL0 WLB0 MIR01 VDD VSS clema_cell
Xcell02 BL2 WL0 WLB0 MIR02 VDD VSS clema_cell

* ROW 1
Xcell10 BL0 WL1 WLB1 MIR10 VDD VSS clema_cell
Xcell11 BL1 WL1 WLB1 MIR11 VDD VSS clema_cell
Xcell12 BL2 WL1 WLB1 MIR12 VDD VSS clema_cell

* ROW 2
Xcell20 BL0 WL2 WLB2 MIR20 VDD VSS clema_cell
Xcell21 BL1 WL2 WLB2 MIR21 VDD VSS clema_cell
Xcell22 BL2 WL2 WLB2 MIR22 VDD VSS clema_cell
.ends clema_patch
