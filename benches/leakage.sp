* clema_cell hold leakage: DC, word line shut, bit line at the opposite end
* Cell alone, WL at VSS and WLB at VDD (path A levels), run at 85 C.
* Two cells: 0 holds 0 V with its bit line at 1.1 V, 1 holds 1.1 V with its
* bit line at 0 V (1.1 V covers the highest untrimmed full scale, 1.09 V).
* The stored node is held by a source, so the current through it is the
* total leaving (or entering) the stored node; the MIM cap and the 20 fF
* mirror carry no DC current and are left to the cell.
* gmin is 1e-15: ngspice's default 1e-12 adds about 1.6 pA across the
* junctions, as much as the junction budget itself.
* Figures, in pA, signed so that positive moves the stored value toward its
* bit line (the droop direction); suffix 0 and 1 are the two cells:
*   leak_nch0_pa, leak_nch1_pa   NMOS channel (BL to MIR)
*   leak_pch0_pa, leak_pch1_pa   PMOS channel, held off at VDD
*   leak_junc0_pa, leak_junc1_pa  the rest: net junction current on MIR
*   leak_total0_pa, leak_total1_pa  all current on the stored node
*   leak_nch_pa, leak_total_pa   the worse of the two cells
* scripts/leakage.py runs this deck at every corner and NMOS option.
.include spice/clema_cell.spice
.option gmin=1e-15

Vvdd vdd 0 {vdd}
Vbl0 bl0 0 1.1
Vm0 mir0 0 0
Xdut0 bl0 0 vdd mir0 vdd 0 clema_cell
Vbl1 bl1 0 0
Vm1 mir1 0 1.1
Xdut1 bl1 0 vdd mir1 vdd 0 clema_cell

.control
set num_threads=1
op
* a channel current always flows from the higher to the lower terminal,
* so its magnitude is its share of the droop
let leak_nch0_pa = abs(@m.xdut0.xmn.msky130_fd_pr__nfet_01v8[id])*1e12
let leak_nch1_pa = abs(@m.xdut1.xmn.msky130_fd_pr__nfet_01v8[id])*1e12
let leak_pch0_pa = abs(@m.xdut0.xmp.msky130_fd_pr__pfet_01v8_lvt[id])*1e12
let leak_pch1_pa = abs(@m.xdut1.xmp.msky130_fd_pr__pfet_01v8_lvt[id])*1e12
* i(Vm) is the current the cell pushes into its stored node: up for cell 0
* (toward 1.1 V), down for cell 1 (toward 0 V)
let leak_total0_pa = i(vm0)*1e12
let leak_total1_pa = -i(vm1)*1e12
let leak_junc0_pa = leak_total0_pa - leak_nch0_pa - leak_pch0_pa
let leak_junc1_pa = leak_total1_pa - leak_nch1_pa - leak_pch1_pa
let leak_nch_pa = leak_nch0_pa
if leak_nch1_pa > leak_nch_pa
  let leak_nch_pa = leak_nch1_pa
end
let leak_total_pa = leak_total0_pa
if leak_total1_pa > leak_total_pa
  let leak_total_pa = leak_total1_pa
end
print leak_nch0_pa
print leak_nch1_pa
print leak_pch0_pa
print leak_pch1_pa
print leak_junc0_pa
print leak_junc1_pa
print leak_total0_pa
print leak_total1_pa
print leak_nch_pa
print leak_total_pa
.endc
.end
