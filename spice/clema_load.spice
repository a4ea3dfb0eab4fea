* clema_load
.subckt clema_load OUT DUMMY VSS
* 3 kOhm at typical: 8.07 um of 1 um wide res_high_po, wide for low mismatch and low head share
XRout OUT VSS VSS sky130_fd_pr__res_high_po w=1 l=8.07
* the dummy side matches OUT so both arms of every steering pair see one impedance
XRdummy DUMMY VSS VSS sky130_fd_pr__res_high_po w=1 l=8.07
.ends clema_load
