Clema trim sweep: written span V(31) - V(0) of the far cell against TRIM

.include benches/column_bench.spice

* SUPPLY, REFERENCE AND TRIM
Vdd vdd 0 {vdd}
Iref iref 0 10u
.param trim_v=0.6
Vtrim trim 0 {trim_v}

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
Xbench vdd 0 iref trim 0 0 0 0 0 vdd pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern
+ win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15 column_bench

.control
set num_threads=1
save v(xbench.mir15)
let setting = 0
while setting < 13
  let volts = 0.1*setting
  alterparam trim_v = $&volts
  reset
  tran 100p 75n
  meas tran high find v(xbench.mir15) at=44n
  meas tran low find v(xbench.mir15) at=69n
  let span = high - low
  echo "$&volts $&span" >> trim.txt
  let setting = setting + 1
end
.endc
.end
