.include clema_wldrv.spice
.include clema_cell.spice

.subckt clema_row VDD VSS WLE BL MIR
* One driver serves the row across all 16 columns. The other 15 columns' wire is split in two
* halves, with their gates lumped at the middle and this column's drawn cell at the far end.
Xdrv VDD VSS WLE wl wlb clema_wldrv

* WORD-LINE WIRES
* Fifteen drawn tiles: 162 um of metal 1 at 0.14 um, and 2.35 fF of WL (2.33 fF of WLB) a tile
Rwl_near wl wl_mid sky130_fd_pr__res_generic_m1 w=0.14 l=81
Rwl_far wl_mid wl_far sky130_fd_pr__res_generic_m1 w=0.14 l=81
Rwlb_near wlb wlb_mid sky130_fd_pr__res_generic_m1 w=0.14 l=81
Rwlb_far wlb_mid wlb_far sky130_fd_pr__res_generic_m1 w=0.14 l=81
Cwl_mid wl_mid VSS 17.6f
Cwl_far wl_far VSS 17.6f
Cwlb_mid wlb_mid VSS 17.5f
Cwlb_far wlb_far VSS 17.5f

* OTHER 15 COLUMNS
* Change these with clema_cell, because they stand for the gates of 15 cells on each line.
XNother VSS wl_mid VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=0.35 ad=3.262 as=3.262 pd=23.08 ps=23.08
XPother VDD wlb_mid VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
XNdummyother VSS wlb_mid VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPdummyother VDD wl_mid VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

* CELL
Xcell BL wl_far wlb_far MIR VDD VSS clema_cell
.ends clema_row
