.subckt clema_unit VDD VSS PBIAS PCASC TH OUT DUMMY

* CURRENT SOURCE
* 15 um2 of gate sets the unit's matching, L = 1 keeps the overdrive near 0.13 V at 10 uA
XMsource tail PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* STEERING PAIR
* The on switch is the cascode: its gate sits at PCASC, and it stays saturated up to the
* corner's full scale. W/L = 14 keeps its Vdsat near 0.2 V at ss, 1.62 V and 85 C, inside the
* 0.51 V that the stack has there, and L = 0.35 keeps the charge that its gate dumps into PCASC
* and its drain on the bit line small. Low Vt, because its gate level comes from a replica of
* the same device in the bias.
XMout OUT drive_out tail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdummy DUMMY drive_dummy tail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SWITCH DRIVERS
* Both switch drivers swing between PCASC and VDD. Each pulls down hard and up weakly, and
* drive_dummy follows TH through one more stage than drive_out, so the gate that falls always
* crosses the one that rises near PCASC and the tail keeps a path at every crossing.
* Each pull-down is a transmission gate to PCASC: the NMOS, whose source sits at PCASC with its
* body at VSS, has too little drive where PCASC is high (1.98 V, or slow PMOS at 1.62 V and
* -20 C), and the PMOS carries the edge there.
XNinvert thb TH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPinvert thb TH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPout drive_out TH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNout drive_out TH PCASC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPout_down PCASC thb drive_out VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPdummy drive_dummy thb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNdummy drive_dummy thb PCASC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPdummy_down PCASC TH drive_dummy VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clema_unit
