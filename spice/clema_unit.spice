.subckt clema_unit VDD VSS PBIAS PCASC TH OUT DUMMY

* CURRENT SOURCE
* 15 um2 of gate sets the unit's matching, L = 1 keeps the overdrive near 0.13 V at 10 uA
XMsource source PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* Standard Vt for its output resistance near the edge of saturation, and wide so its Vdsat
* stays small. This keeps Rout above 50 MOhm at ss, 1.62 V and 85 C.
XMcascode tail PCASC source VDD sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* STEERING PAIR
* low Vt so the switch conducts with its gate at VSS and its source above 1 V
XMout OUT drive_out tail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdummy DUMMY drive_dummy tail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWITCH DRIVER
* Both inverters pull down hard and pull up weakly, so each switch turns on before the
* other turns off and the tail never loses its path.
XNout drive_out TH VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPout drive_out TH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNdummy drive_dummy drive_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPdummy drive_dummy drive_out VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends clema_unit
