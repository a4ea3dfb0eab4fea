.include clema_bias.spice
.include clema_array.spice
.include clema_load.spice
.include clema_row.spice

.subckt clema_column VDD VSS IREF TRIM TC0 TC1 TC2 TC3 TC4 TC5 TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30
+ WLE0 WLE1 WLE2 WLE3 WLE4 WLE5 WLE6 WLE7 WLE8 WLE9 WLE10 WLE11 WLE12 WLE13 WLE14 WLE15 BL MIR0 MIR1 MIR2 MIR3 MIR4 MIR5 MIR6 MIR7 MIR8 MIR9 MIR10 MIR11 MIR12 MIR13 MIR14 MIR15

* DAC
Xbias VDD VSS IREF TRIM TC0 TC1 TC2 TC3 TC4 TC5 PBIAS PCASC clema_bias
Xarray VDD VSS PBIAS PCASC TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30 BL DUMMY clema_array
Xload BL DUMMY VSS clema_load

* BIT LINE
* From the array to the first cell the line is as long as the loader is wide: 108 um of metal 2
* at 0.14 um, with the 2.45 fF that a drawn tile holds on its 10.8 um of the line. Along the
* cells the tiles hold the capacitance, and their resistance (C-only extraction) stays here,
* four tiles a section.
Rbl0 BL bl0 sky130_fd_pr__res_generic_m2 w=0.14 l=108
Cbl0 bl0 VSS 24.5f
Rbl1 bl0 bl1 sky130_fd_pr__res_generic_m2 w=0.14 l=43.2
Rbl2 bl1 bl2 sky130_fd_pr__res_generic_m2 w=0.14 l=43.2
Rbl3 bl2 bl3 sky130_fd_pr__res_generic_m2 w=0.14 l=43.2
Rbl4 bl3 bl4 sky130_fd_pr__res_generic_m2 w=0.14 l=43.2

* ROWS
Xrow0 VDD VSS WLE0 bl1 MIR0 clema_row
Xrow1 VDD VSS WLE1 bl1 MIR1 clema_row
Xrow2 VDD VSS WLE2 bl1 MIR2 clema_row
Xrow3 VDD VSS WLE3 bl1 MIR3 clema_row
Xrow4 VDD VSS WLE4 bl2 MIR4 clema_row
Xrow5 VDD VSS WLE5 bl2 MIR5 clema_row
Xrow6 VDD VSS WLE6 bl2 MIR6 clema_row
Xrow7 VDD VSS WLE7 bl2 MIR7 clema_row
Xrow8 VDD VSS WLE8 bl3 MIR8 clema_row
Xrow9 VDD VSS WLE9 bl3 MIR9 clema_row
Xrow10 VDD VSS WLE10 bl3 MIR10 clema_row
Xrow11 VDD VSS WLE11 bl3 MIR11 clema_row
Xrow12 VDD VSS WLE12 bl4 MIR12 clema_row
Xrow13 VDD VSS WLE13 bl4 MIR13 clema_row
Xrow14 VDD VSS WLE14 bl4 MIR14 clema_row
Xrow15 VDD VSS WLE15 bl4 MIR15 clema_row
.ends clema_column
