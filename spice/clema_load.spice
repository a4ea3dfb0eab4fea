* clema_load
.subckt clema_load OUT DUMMY VSS
* 2.85 um wide, which halves the body mismatch and the head share (5 %) of a 1.41 um strip; 25.08 um long
* for 3.00 kOhm at tt with heads and contacts. Magic extracts a 2.85 um strip as the 2p85 model, so the
* schematic names that model too.
XRout OUT VSS VSS sky130_fd_pr__res_high_po_2p85 l=25.08
* the dummy side matches OUT so both arms of every steering pair see one impedance
XRdummy DUMMY VSS VSS sky130_fd_pr__res_high_po_2p85 l=25.08
.ends clema_load
