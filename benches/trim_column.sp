* Clema column trim: written span of the far cell against the fine code, one mismatch sample
.include spice/clema_trim.spice
.include benches/column_bench.spice

* SUPPLY, REFERENCE AND TRIM
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vtrim trim 0 {trim_v}

* FINE CODE
* Each bit is a DC source that the search sets with alter, at 1.6 V for a one, a logic high at
* every supply corner. alter keeps the circuit loaded, where alterparam needs a reset that
* reloads it.
Vtc0 tcin0 0 0
Vtc1 tcin1 0 0
Vtc2 tcin2 0 0
Vtc3 tcin3 0 0
Vtc4 tcin4 0 0
Vtc5 tcin5 0 1.6

* FULL SCALE IN SLOT 0, ZERO IN SLOT 1
Vpattern pattern 0 pwl(0 {vdd} 45n {vdd} 45.1n 0)
Vwin15 win15 0 pulse(0 {vdd} 20n 100p 100p 19.9n 25n)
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
Xbench vdd 0 iref trim tcin0 tcin1 tcin2 tcin3 tcin4 tcin5 pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern
+ win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15 column_bench

.end
