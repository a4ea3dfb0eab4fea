Clema settling: full-scale steps up and down on the far cell with its word line open

.include spice/clema_column.spice
.include spice/clema_trim.spice
.include benches/drivers.spice

* SUPPLY, REFERENCE AND TRIM
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vtrim trim 0 {trim_v}

* FULL-SCALE STEP ON EVERY THERMOMETER LINE
Vstep step 0 pulse(0 {vdd} 10n 100p 100p 50n 1)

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
Xdrivers vdd 0 step step step step step step step step step step step step step step step step step step step step step step step step step step step step step step step
+ win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15 bench_drivers
Xcolumn vdd 0 iref trim th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15 bl mir0 mir1 mir2 mir3 mir4 mir5 mir6 mir7 mir8 mir9 mir10 mir11 mir12 mir13 mir14 mir15 clema_column


* MIRROR ELECTRODES
Cmir0 mir0 0 20f
Cmir1 mir1 0 20f
Cmir2 mir2 0 20f
Cmir3 mir3 0 20f
Cmir4 mir4 0 20f
Cmir5 mir5 0 20f
Cmir6 mir6 0 20f
Cmir7 mir7 0 20f
Cmir8 mir8 0 20f
Cmir9 mir9 0 20f
Cmir10 mir10 0 20f
Cmir11 mir11 0 20f
Cmir12 mir12 0 20f
Cmir13 mir13 0 20f
Cmir14 mir14 0 20f
Cmir15 mir15 0 20f

.control
set num_threads=1
set wr_singlescale
save v(mir15) v(step) v(vdd)
tran 20p 105n
wrdata settle.txt v(mir15) v(step)/v(vdd)
.endc
.end
