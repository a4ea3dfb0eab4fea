.include clema_unit.spice
.include clema_ring.spice

.subckt clema_array VDD VSS PBIAS PCASC TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30 OUT DUMMY

* Instances follow the drawn tiles, row by row from the bottom and left to right. Units 2m and
* 2m+1 sit point-symmetric about the centre of the 4 x 8 slots. The ring around the slots holds
* dummy sources alone (clema_ring). The spare is a whole unit with its source gate at VDD, so it
* carries no current; with TH and PCASC at VSS its dummy switch is on, so its tail is held low
* through it and does not float.

* RING BELOW
Xring0 VDD VSS clema_ring
Xring1 VDD VSS clema_ring
Xring2 VDD VSS clema_ring
Xring3 VDD VSS clema_ring
Xring4 VDD VSS clema_ring
Xring5 VDD VSS clema_ring
Xring6 VDD VSS clema_ring
Xring7 VDD VSS clema_ring
Xring8 VDD VSS clema_ring
Xring9 VDD VSS clema_ring

* ROW 0
Xring10 VDD VSS clema_ring
Xunit22 VDD VSS PBIAS PCASC TH22 OUT DUMMY clema_unit
Xunit4 VDD VSS PBIAS PCASC TH4 OUT DUMMY clema_unit
Xunit13 VDD VSS PBIAS PCASC TH13 OUT DUMMY clema_unit
Xunit19 VDD VSS PBIAS PCASC TH19 OUT DUMMY clema_unit
Xunit29 VDD VSS PBIAS PCASC TH29 OUT DUMMY clema_unit
Xunit0 VDD VSS PBIAS PCASC TH0 OUT DUMMY clema_unit
Xunit25 VDD VSS PBIAS PCASC TH25 OUT DUMMY clema_unit
Xunit11 VDD VSS PBIAS PCASC TH11 OUT DUMMY clema_unit
Xring11 VDD VSS clema_ring

* ROW 1
Xring12 VDD VSS clema_ring
Xunit27 VDD VSS PBIAS PCASC TH27 OUT DUMMY clema_unit
Xunit9 VDD VSS PBIAS PCASC TH9 OUT DUMMY clema_unit
Xunit2 VDD VSS PBIAS PCASC TH2 OUT DUMMY clema_unit
Xspare VDD VSS VDD VSS VSS VSS VSS clema_unit
Xunit20 VDD VSS PBIAS PCASC TH20 OUT DUMMY clema_unit
Xunit14 VDD VSS PBIAS PCASC TH14 OUT DUMMY clema_unit
Xunit6 VDD VSS PBIAS PCASC TH6 OUT DUMMY clema_unit
Xunit16 VDD VSS PBIAS PCASC TH16 OUT DUMMY clema_unit
Xring13 VDD VSS clema_ring

* ROW 2
Xring14 VDD VSS clema_ring
Xunit17 VDD VSS PBIAS PCASC TH17 OUT DUMMY clema_unit
Xunit7 VDD VSS PBIAS PCASC TH7 OUT DUMMY clema_unit
Xunit15 VDD VSS PBIAS PCASC TH15 OUT DUMMY clema_unit
Xunit21 VDD VSS PBIAS PCASC TH21 OUT DUMMY clema_unit
Xunit30 VDD VSS PBIAS PCASC TH30 OUT DUMMY clema_unit
Xunit3 VDD VSS PBIAS PCASC TH3 OUT DUMMY clema_unit
Xunit8 VDD VSS PBIAS PCASC TH8 OUT DUMMY clema_unit
Xunit26 VDD VSS PBIAS PCASC TH26 OUT DUMMY clema_unit
Xring15 VDD VSS clema_ring

* ROW 3
Xring16 VDD VSS clema_ring
Xunit10 VDD VSS PBIAS PCASC TH10 OUT DUMMY clema_unit
Xunit24 VDD VSS PBIAS PCASC TH24 OUT DUMMY clema_unit
Xunit1 VDD VSS PBIAS PCASC TH1 OUT DUMMY clema_unit
Xunit28 VDD VSS PBIAS PCASC TH28 OUT DUMMY clema_unit
Xunit18 VDD VSS PBIAS PCASC TH18 OUT DUMMY clema_unit
Xunit12 VDD VSS PBIAS PCASC TH12 OUT DUMMY clema_unit
Xunit5 VDD VSS PBIAS PCASC TH5 OUT DUMMY clema_unit
Xunit23 VDD VSS PBIAS PCASC TH23 OUT DUMMY clema_unit
Xring17 VDD VSS clema_ring

* RING ABOVE
Xring18 VDD VSS clema_ring
Xring19 VDD VSS clema_ring
Xring20 VDD VSS clema_ring
Xring21 VDD VSS clema_ring
Xring22 VDD VSS clema_ring
Xring23 VDD VSS clema_ring
Xring24 VDD VSS clema_ring
Xring25 VDD VSS clema_ring
Xring26 VDD VSS clema_ring
Xring27 VDD VSS clema_ring
.ends clema_array
