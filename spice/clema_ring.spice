.subckt clema_ring VDD VSS

* DUMMY SOURCE
* The ring tile around the source array holds the unit's source device alone, in the unit's
* place, wells and taps, so the grid's outer sources see the same surroundings as the inner
* ones. Gate, drain and source on VDD: it carries no current. VSS reaches only the tile's
* substrate tap.
XMsource VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
.ends clema_ring
