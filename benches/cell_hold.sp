Clema cell hold: drift of one drawn cell after 15 full-scale steps on its bit line and 100 us of hold

.include spice/clema_cell.spice

* SUPPLY
Vdd vdd 0 {vdd}

* Leakage is judged in pA, so gmin is cut from its default 1e-12 S, which alone would
* leak about 1.6 pA from the stored node through its junctions.
.option gmin=1e-15

* BIT LINE
* Slot 0 writes the cell with full scale (high = 1) or zero (high = 0). Slots 1 to 15 step
* the bit line between the two full-scale levels, the first step opposite, so the bit line
* rests at the opposite full scale for the whole hold.
* Full scale is 1.11 V, the highest that the untrimmed column reaches at any corner at 85 C
* (ss_cold), not the 0.93 V of typical, so the stored node sees its widest swing.
.param vfs=1.11 slot=25n first=5n high=1
Vpattern pattern 0 pwl(0 {vfs*high}
+ {first + 1*slot} {vfs*high} {first + 1*slot + 100p} {vfs*(1-high)}
+ {first + 2*slot} {vfs*(1-high)} {first + 2*slot + 100p} {vfs*high}
+ {first + 3*slot} {vfs*high} {first + 3*slot + 100p} {vfs*(1-high)}
+ {first + 4*slot} {vfs*(1-high)} {first + 4*slot + 100p} {vfs*high}
+ {first + 5*slot} {vfs*high} {first + 5*slot + 100p} {vfs*(1-high)}
+ {first + 6*slot} {vfs*(1-high)} {first + 6*slot + 100p} {vfs*high}
+ {first + 7*slot} {vfs*high} {first + 7*slot + 100p} {vfs*(1-high)}
+ {first + 8*slot} {vfs*(1-high)} {first + 8*slot + 100p} {vfs*high}
+ {first + 9*slot} {vfs*high} {first + 9*slot + 100p} {vfs*(1-high)}
+ {first + 10*slot} {vfs*(1-high)} {first + 10*slot + 100p} {vfs*high}
+ {first + 11*slot} {vfs*high} {first + 11*slot + 100p} {vfs*(1-high)}
+ {first + 12*slot} {vfs*(1-high)} {first + 12*slot + 100p} {vfs*high}
+ {first + 13*slot} {vfs*high} {first + 13*slot + 100p} {vfs*(1-high)}
+ {first + 14*slot} {vfs*(1-high)} {first + 14*slot + 100p} {vfs*high}
+ {first + 15*slot} {vfs*high} {first + 15*slot + 100p} {vfs*(1-high)})
Rsource pattern bl 3k

* WORD LINE
* Open for 20 ns in slot 0, with WLB crossing WL at the same instant
Vwl wl 0 pulse(0 {vdd} {first} 150p 150p 19.85n 1)
Vwlb wlb 0 pulse({vdd} 0 {first} 150p 150p 19.85n 1)

* CELL AND MIRROR ELECTRODE
Xcell bl wl wlb mir vdd 0 clema_cell
Cmirror mir 0 20f

.control
set num_threads=1
save v(mir) v(bl)
foreach level 1 0
  alterparam high = $level
  reset
  tran 10p 100.4u 0 1u
  meas tran written find v(mir) at=29n
  meas tran held find v(mir) at=100.4u
  let drift = (held - written)*1000
  set drift_$level = "$&drift"
  wrdata cell_hold_wave_{$level}.txt v(bl) v(mir)
end

* FIGURES
let drift_fs_mv = $drift_1
let drift_0_mv = $drift_0
let worst = abs(drift_fs_mv)
if abs(drift_0_mv) > worst
  let worst = abs(drift_0_mv)
end
let droop_lsb = worst/30
print drift_fs_mv
print drift_0_mv
print droop_lsb
.endc
.end
