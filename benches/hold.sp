Clema hold: far cell drift after 15 full-scale writes on its bit line and 100 us of hold

.include spice/clema_trim.spice
.include benches/column_bench.spice

* SUPPLY, REFERENCE AND TRIM
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vtrim trim 0 {trim_v}

* Leakage is judged in pA, so gmin is cut from its default 1e-12 S, which alone would
* leak about 1.6 pA from the stored node through its junctions.
.option gmin=1e-15

* WRITE PATTERN
* Slot 0 writes the far cell with full scale (high = 1) or zero (high = 0). Slots 1 to 15
* write the other cells with alternating full-scale codes, the first one opposite, so the
* bit line rests at the opposite full scale for the whole hold.
.param slot=25n first=20n high=1
Vpattern pattern 0 pwl(0 {vdd*high}
+ {first + 1*slot} {vdd*high} {first + 1*slot + 100p} {vdd*(1-high)}
+ {first + 2*slot} {vdd*(1-high)} {first + 2*slot + 100p} {vdd*high}
+ {first + 3*slot} {vdd*high} {first + 3*slot + 100p} {vdd*(1-high)}
+ {first + 4*slot} {vdd*(1-high)} {first + 4*slot + 100p} {vdd*high}
+ {first + 5*slot} {vdd*high} {first + 5*slot + 100p} {vdd*(1-high)}
+ {first + 6*slot} {vdd*(1-high)} {first + 6*slot + 100p} {vdd*high}
+ {first + 7*slot} {vdd*high} {first + 7*slot + 100p} {vdd*(1-high)}
+ {first + 8*slot} {vdd*(1-high)} {first + 8*slot + 100p} {vdd*high}
+ {first + 9*slot} {vdd*high} {first + 9*slot + 100p} {vdd*(1-high)}
+ {first + 10*slot} {vdd*(1-high)} {first + 10*slot + 100p} {vdd*high}
+ {first + 11*slot} {vdd*high} {first + 11*slot + 100p} {vdd*(1-high)}
+ {first + 12*slot} {vdd*(1-high)} {first + 12*slot + 100p} {vdd*high}
+ {first + 13*slot} {vdd*high} {first + 13*slot + 100p} {vdd*(1-high)}
+ {first + 14*slot} {vdd*(1-high)} {first + 14*slot + 100p} {vdd*high}
+ {first + 15*slot} {vdd*high} {first + 15*slot + 100p} {vdd*(1-high)})

* WORD LINES
* The far cell opens in slot 0 and cell k in slot k + 1. The sequencer clock stops after
* slot 15, so the hold takes long time steps.
Vwin15 win15 0 pulse(0 {vdd} {first} 100p 100p 19.9n 1)
Vwin0 win0 0 pulse(0 {vdd} {first + 1*slot} 100p 100p 19.9n 1)
Vwin1 win1 0 pulse(0 {vdd} {first + 2*slot} 100p 100p 19.9n 1)
Vwin2 win2 0 pulse(0 {vdd} {first + 3*slot} 100p 100p 19.9n 1)
Vwin3 win3 0 pulse(0 {vdd} {first + 4*slot} 100p 100p 19.9n 1)
Vwin4 win4 0 pulse(0 {vdd} {first + 5*slot} 100p 100p 19.9n 1)
Vwin5 win5 0 pulse(0 {vdd} {first + 6*slot} 100p 100p 19.9n 1)
Vwin6 win6 0 pulse(0 {vdd} {first + 7*slot} 100p 100p 19.9n 1)
Vwin7 win7 0 pulse(0 {vdd} {first + 8*slot} 100p 100p 19.9n 1)
Vwin8 win8 0 pulse(0 {vdd} {first + 9*slot} 100p 100p 19.9n 1)
Vwin9 win9 0 pulse(0 {vdd} {first + 10*slot} 100p 100p 19.9n 1)
Vwin10 win10 0 pulse(0 {vdd} {first + 11*slot} 100p 100p 19.9n 1)
Vwin11 win11 0 pulse(0 {vdd} {first + 12*slot} 100p 100p 19.9n 1)
Vwin12 win12 0 pulse(0 {vdd} {first + 13*slot} 100p 100p 19.9n 1)
Vwin13 win13 0 pulse(0 {vdd} {first + 14*slot} 100p 100p 19.9n 1)
Vwin14 win14 0 pulse(0 {vdd} {first + 15*slot} 100p 100p 19.9n 1)

* COLUMN
Xbench vdd 0 iref trim 0 0 0 0 0 vdd pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern pattern
+ win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15 column_bench

.control
set num_threads=1
option klu
save v(xbench.mir15)
let level = 1
while level >= 0
  alterparam high = $&level
  reset
  tran 1n 100.5u 0 1u
  meas tran written find v(xbench.mir15) at=44n
  meas tran held find v(xbench.mir15) at=100.5u
  let code = 31*level
  echo "$&code $&written $&held" >> hold.txt
  wrdata hold_wave_{$&code}.txt v(xbench.mir15)
  let level = level - 1
end
.endc
.end
