.subckt clema_unit VDD VSS PBIAS PCASC TH OUT DUMMY

* CURRENT SOURCE
* 15 um2 of gate sets the unit's matching, L = 1 keeps the overdrive near 0.13 V at 10 uA
XMsource source PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* CASCODE
* The tail rides on the bit line through the on switch, 31 times over, so the cascode is
* kept small: two 10 um fingers on one shared drain, L = 0.5.
XMcascode tail PCASC source VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=2.9 as=5.8 pd=20.58 ps=41.16

* STEERING PAIR
* low Vt so the switch conducts with its gate at VSS and its source above 1 V
XMout OUT drive_out tail VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMdummy DUMMY drive_dummy tail VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* SWITCH DRIVER
* Both inverters pull up weakly, so each switch turns on before the other turns off and the
* tail never loses its path. The output switch's gate also falls slowly (about 1 ns), because
* a fast edge couples through 31 gate overlaps and pulls the bit line below VSS.
XNout drive_out TH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPout drive_out TH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNdummy drive_dummy drive_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPdummy drive_dummy drive_out VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends clema_unit
