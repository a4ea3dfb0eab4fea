Clema settling: full-scale steps up and down on the far cell with its word line open

.include spice/clema_trim.spice
.include benches/column_bench.spice

* SUPPLY, REFERENCE AND TRIM
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vtrim trim 0 {trim_v}

* FULL-SCALE STEP ON EVERY THERMOMETER LINE
* The DC value serves the operating points that give the true final levels.
Vstep step 0 dc 0 pulse(0 {vdd} 10n 100p 100p 50n 1)

* FAR CELL HELD OPEN
Vwin15 win15 0 {vdd}
Vwin0 win0 0 0
Vwin1 win1 0 0
Vwin2 win2 0 0
Vwin3 win3 0 0
Vwin4 win4 0 0
Vwin5 win5 0 0
Vwin6 win6 0 0
Vwin7 win7 0 0
Vwin8 win8 0 0
Vwin9 win9 0 0
Vwin10 win10 0 0
Vwin11 win11 0 0
Vwin12 win12 0 0
Vwin13 win13 0 0
Vwin14 win14 0 0

* COLUMN
Xbench vdd 0 iref trim 0 0 0 0 0 vdd step step step step step step step step step step step step step step step step step step step step step step step step step step step step step step step
+ win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15 column_bench

.control
set num_threads=1
option klu
set wr_singlescale
save v(xbench.mir15) v(step) v(vdd) v(xbench.xcolumn.pcasc) v(xbench.bl) v(xbench.xcolumn.bl4) v(xbench.th0) v(xbench.xcolumn.xarray.xunit0_drive_out)
* The step may grow to 100 ps, where the error control allows it: at ss_cold and 85 C the
* settling times moved by 0.003 ns (13.259 against 13.256 ns up) against the 20 ps that the
* default would hold, in 14 s against 54 s.
tran 20p 105n 0 100p
wrdata settle.txt v(xbench.mir15) v(step)/v(vdd)

* WHERE THE TIME GOES
* The bit line at the array and at the far cell's section, judged like the cell, and the drive:
* th0 at mid-swing after the kit buffer, and unit 0's out switch gate halfway down from VDD to
* PCASC, where the switch turns on, each counted from the step's mid-swing.
wrdata settle_bl.txt v(xbench.bl) v(step)/v(vdd)
wrdata settle_far.txt v(xbench.xcolumn.bl4) v(step)/v(vdd)
let half = v(vdd)[0] / 2
set half_v = "$&half"
let gate_middle = (v(vdd)[0] + v(xbench.xcolumn.pcasc)[0]) / 2
set gate_middle_v = "$&gate_middle"
meas tran step_middle when v(step)=$half_v rise=1
meas tran th_middle when v(xbench.th0)=$half_v rise=1
meas tran gate_on when v(xbench.xcolumn.xarray.xunit0_drive_out)=$gate_middle_v fall=1
let th_delay_ns = 1e9*(th_middle - step_middle)
let switch_on_ns = 1e9*(gate_on - step_middle)
print th_delay_ns switch_on_ns

* PCASC EXCURSION
* Every switch gate that turns on at the up step dumps its charge into PCASC. The peak is held
* to half the sources' least margin, and the rest is read where the 15 ns slot closes the word
* line, 12.5 ns after the step.
meas tran pcasc_base find v(xbench.xcolumn.pcasc) at=9.9n
meas tran pcasc_top max v(xbench.xcolumn.pcasc) from=10n to=30n
meas tran pcasc_closing find v(xbench.xcolumn.pcasc) at=22.6n
let pcasc_peak_mv = 1e3*(pcasc_top - pcasc_base)
let pcasc_close_mv = 1e3*(pcasc_closing - pcasc_base)
print pcasc_peak_mv pcasc_close_mv

* FINAL LEVELS
* Codes 0 and 31 at DC with the word line open, so a slow bias tail cannot hide in the
* value that each step is judged against.
let supply = v(vdd)[0]
set drive = "$&supply"
op
let low = v(xbench.mir15)
set low_level = "$&low"
alter vstep dc = $drive
op
let high = v(xbench.mir15)
echo "$low_level $&high" > settle_final.txt
.endc
.end
