* clema_wldrv: word-line driver of one row, 16 columns. WLE (active high,
* from a sky130_fd_sc_hd__buf_2 on VDD) opens the row: WL follows WLE and
* drives the 16 NMOS gates, WLB is its complement and drives the 16 PMOS
* gates. Plain CMOS on VDD (path A): no static level leaves 0 to VDD.
* Loads: WL about 30 fF of wire + 16 x 2.6 fF of NMOS gate (about 70 fF),
* WLB about 30 fF + 16 x 14 fF of PMOS gate (about 250 fF).
* Two stages on each path, so that WL falling and WLB rising (the closing
* edge) cross together: WL = IL(I1(WLE)), WLB = IB(T(WLE)), where the
* always-on pass gate T stands in for I1's delay. Measured at the far end of
* the row (benches/pedestal.sp) WLB crosses VDD/2 within 30 ps of WL at
* every corner; WL falls in 180 to 235 ps, WLB rises in 155 to 280 ps.
* Junction areas: ad = W*0.29, pd = 2*(W + 0.29) on both sides.
.subckt clema_wldrv VDD VSS WLE WL WLB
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
