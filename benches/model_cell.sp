Clema load resistance, cell capacitance and hold leakage for the column model

* Leakage is read in pA, so gmin is cut from its default 1e-12 S, which alone would leak
* about 1.6 pA from the stored node through its junctions.
.option gmin=1e-15

* LOAD AT MID-SCALE
Vout out 0 0.465
Vdummy dummy 0 0.465
Xload out dummy 0 clema_load

* CELL SHUT, STORED NODE RAMPED AT 1 V/NS
* The 20 fF mirror electrode is on the bench, as in the column.
Vvdd vdd 0 {vdd}
Vbl bl 0 0
Vstored mir 0 pwl(0 0.2 1n 0.2 2n 1.2 3n 1.2)
Xcell bl 0 vdd mir vdd 0 clema_cell
Cmirror mir 0 20f

* SHUT CELLS WITH 1.1 V ACROSS THEM
* Cell 0 holds 0 V against a bit line at 1.1 V, cell 1 the reverse. Each stored node is
* held by a source, whose current is all that leaves or enters it.
Vbl0 bl0 0 1.1
Vm0 mir0 0 0
Xleak0 bl0 0 vdd mir0 vdd 0 clema_cell
Vbl1 bl1 0 0
Vm1 mir1 0 1.1
Xleak1 bl1 0 vdd mir1 vdd 0 clema_cell

.control
set num_threads=1
op
let load_ohm = 0.465/(-i(vout))
print load_ohm

* signed so that positive moves each stored value toward its bit line
let leak_total0_pa = i(vm0)*1e12
let leak_total1_pa = -i(vm1)*1e12
print leak_total0_pa
print leak_total1_pa

tran 2p 3n
meas tran ramp_a avg i(vstored) from=1.3n to=1.7n
let cell_capacitance_ff = -ramp_a/1e9*1e15
print cell_capacitance_ff
.endc
.end
