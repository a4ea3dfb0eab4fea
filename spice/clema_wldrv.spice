.subckt clema_wldrv VDD VSS WLE WL WLB
* WL and WLB each take two stages so that they cross together on the closing edge. The
* always-on pass gate T stands in for the first inverter's delay on the WLB side.
* I1: small first inverter, a light load on the kit buffer.
XI1N n1 WLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1P n1 WLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* IL: WL driver. Its NMOS (1 um) sets the closing edge of WL near 200 ps;
* faster edges do not lower the pedestal (the gate is in the fast-switching
* regime at any edge of a few hundred ps) and only cost matching.
XILN WL n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XILP WL n1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* T: always-on pass gate, the delay of one light stage on the WLB path.
XTN WLE VDD n2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XTP WLE VSS n2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* IB: WLB driver, about three and a half times the load of WL. Its PMOS
* (5 um) is sized so that WLB rises with WL's fall (WLB minus WL at the far
* end: -22 ps tt, -4 ps ss_cold, -27 ps ff_hot, -4 ps sf_cold, -2 ps fs_cold).
XIBN WLB n2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
+ ad=0.725 as=0.725 pd=5.58 ps=5.58
XIBP WLB n2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends clema_wldrv
