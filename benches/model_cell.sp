Clema load resistance and cell storage capacitance for the column model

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

.control
set num_threads=1
op
let load_ohm = 0.465/(-i(vout))
print load_ohm
tran 2p 3n
meas tran ramp_a avg i(vstored) from=1.3n to=1.7n
let cell_capacitance_ff = -ramp_a/1e9*1e15
print cell_capacitance_ff
.endc
.end
