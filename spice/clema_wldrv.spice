.subckt clema_wldrv VDD VSS WLE WL WLB
* WL and WLB each take two stages so that they cross together on the closing edge. The
* always-on pass gate T stands in for the first inverter's delay on the WLB side.

* FIRST STAGE
* Wide, so that its gates load WLE and hold down the kit buffer's overshoot above VDD.
XI1N n1 WLE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1P n1 WLE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* WL DRIVER
* Its NMOS sets the closing edge of WL near 200 ps with the cells' dummy PMOS on WL.
XILN WL n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15
+ ad=0.406 as=0.406 pd=3.38 ps=3.38
XILP WL n1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* PASS GATE T
XTN WLE VDD n2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP WLE VSS n2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* WLB DRIVER
* Its PMOS is sized so that WLB rises with WL's fall at the far end of the row.
XIBN WLB n2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
+ ad=0.725 as=0.725 pd=5.58 ps=5.58
XIBP WLB n2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends clema_wldrv
