.subckt clema_cell BL WL WLB MIR VDD VSS

* TRANSMISSION GATE
* The shortest NMOS that holds its channel leakage under 8 pA at 85 C at every corner.
XMN BL WL MIR VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.35
+ ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* Low Vt, because a standard-Vt PMOS leaves over 100 kOhm near mid-scale at ss, 1.62 V and -20 C.
XMP BL WLB MIR VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* CHARGE CANCELLATION
* Each dummy turns on as its gate device turns off and takes back the charge that the gate
* leaves on MIR. The NMOS dummy is a little over half size, so code 0 is stored just above VSS.
XMNdummy MIR WLB MIR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.35
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPdummy MIR WL MIR VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* STORAGE
* 100 fF: (6.92 + 0.15)^2 um2 at 2 fF/um2, top plate (c0) on MIR
XC MIR VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends clema_cell
