Clema patch: centre cell hold with all three bit lines swinging, and bit-line coupling into MIR11

.include spice/clema_patch.spice

* SUPPLY
Vdd vdd 0 {vdd}

* Leakage is judged in pA, so gmin is cut from its default 1e-12 S, which alone would
* leak about 1.6 pA from the stored node through its junctions.
.option gmin=1e-15

* BIT LINES
* The three columns share one pattern, each through its own 3 kOhm: slot 0 writes the centre
* row with full scale (high = 1) or zero (high = 0), and slots 1 to 15 step every bit line
* between the two full-scale levels, the first step opposite.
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
Rsource0 pattern bl0 3k
Rsource1 pattern bl1 3k
Rsource2 pattern bl2 3k

* WORD LINES
* The centre row opens for 20 ns in slot 0; the rows above and below stay shut
Vwl wl 0 pulse(0 {vdd} {first} 150p 150p 19.85n 1)
Vwlb wlb 0 pulse({vdd} 0 {first} 150p 150p 19.85n 1)

* PATCH UNDER HOLD
Xhold bl0 bl1 bl2 0 wl 0 vdd wlb vdd
+ mir00 mir01 mir02 mir10 mir11 mir12 mir20 mir21 mir22 vdd 0 clema_patch
Cmirror00 mir00 0 20f
Cmirror01 mir01 0 20f
Cmirror02 mir02 0 20f
Cmirror10 mir10 0 20f
Cmirror11 mir11 0 20f
Cmirror12 mir12 0 20f
Cmirror20 mir20 0 20f
Cmirror21 mir21 0 20f
Cmirror22 mir22 0 20f

* PATCH FOR COUPLING
* A second copy with every word line shut and MIR11 held at mid-scale by a source, whose
* AC current gives the capacitance from each bit line in turn
Vcoupling0 cbl0 0 dc {vfs/2} ac 0
Vcoupling1 cbl1 0 dc {vfs/2} ac 0
Vcoupling2 cbl2 0 dc {vfs/2} ac 0
Vclamp cmir11 0 dc {vfs/2}
Xcoupling cbl0 cbl1 cbl2 0 0 0 vdd vdd vdd
+ cmir00 cmir01 cmir02 cmir10 cmir11 cmir12 cmir20 cmir21 cmir22 vdd 0 clema_patch
Ccoupling00 cmir00 0 20f
Ccoupling01 cmir01 0 20f
Ccoupling02 cmir02 0 20f
Ccoupling10 cmir10 0 20f
Ccoupling12 cmir12 0 20f
Ccoupling20 cmir20 0 20f
Ccoupling21 cmir21 0 20f
Ccoupling22 cmir22 0 20f

.control
set num_threads=1

* COUPLING
* The imaginary part alone, so that the off channels' conductance does not count
foreach column 0 1 2
  alter @vcoupling{$column}[acmag] = 1
  ac lin 1 10meg 10meg
  let c = abs(imag(i(vclamp)))/(2*pi*10meg)*1e15
  set coupling_{$column} = "$&c"
  alter @vcoupling{$column}[acmag] = 0
end

* HOLD
save v(mir11) v(bl1)
foreach level 1 0
  alterparam high = $level
  reset
  tran 10p 100.4u 0 1u
  meas tran written find v(mir11) at=29n
  meas tran held find v(mir11) at=100.4u
  let drift = (held - written)*1000
  set drift_$level = "$&drift"
  wrdata patch_wave_{$level}.txt v(bl1) v(mir11)
end

* FIGURES
let coupling_left_ff = $coupling_0
let coupling_own_ff = $coupling_1
let coupling_right_ff = $coupling_2
let coupling_ff = coupling_left_ff + coupling_own_ff + coupling_right_ff
let drift_fs_mv = $drift_1
let drift_0_mv = $drift_0
let worst = abs(drift_fs_mv)
if abs(drift_0_mv) > worst
  let worst = abs(drift_0_mv)
end
let droop_lsb = worst/30
print coupling_own_ff
print coupling_left_ff
print coupling_right_ff
print coupling_ff
print drift_fs_mv
print drift_0_mv
print droop_lsb
.endc
.end
