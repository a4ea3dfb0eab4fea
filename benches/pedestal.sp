* clema_wldrv + clema_cell: sampling pedestal and word-line crossing skew
* One row of 16 columns, each bit line driven through 3 kOhm from a fixed level and loaded as
* the column loads it at that level. Column k holds k/15 of full scale, and WL and WLB reach
* four sections of four drawn tiles, so pedestal_bow_lsb is the worst distance of the 16
* pedestals from the line through columns 0 and 15, in 30 mV LSB. pedestals.txt holds each
* column's bit-line and stored value for the column model's pedestal fit.
.include spice/clema_cell.spice
.include spice/clema_wldrv.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vfs=0.93
Vvdd vdd 0 {vdd}
Vwle wlei 0 pwl(0 0 2n 0 2.1n {vdd} 22n {vdd} 22.1n 0)
Xbuf wlei 0 0 vdd vdd wle sky130_fd_sc_hd__buf_2
Xd vdd 0 wle wl0 wlb0 clema_wldrv

* word-line wires: four drawn tiles a section, 43.2 um of metal 1 at 0.14 um; each tile holds
* its own capacitance
Rwl1 wl0 wl1 sky130_fd_pr__res_generic_m1 w=0.14 l=43.2
Rwl2 wl1 wl2 sky130_fd_pr__res_generic_m1 w=0.14 l=43.2
Rwl3 wl2 wl3 sky130_fd_pr__res_generic_m1 w=0.14 l=43.2
Rwl4 wl3 wl4 sky130_fd_pr__res_generic_m1 w=0.14 l=43.2
Rwlb1 wlb0 wlb1 sky130_fd_pr__res_generic_m1 w=0.14 l=43.2
Rwlb2 wlb1 wlb2 sky130_fd_pr__res_generic_m1 w=0.14 l=43.2
Rwlb3 wlb2 wlb3 sky130_fd_pr__res_generic_m1 w=0.14 l=43.2
Rwlb4 wlb3 wlb4 sky130_fd_pr__res_generic_m1 w=0.14 l=43.2

* COLUMNS
* The bit line carries a fixed part and the tails of the units that its level turns on. From
* the column's bit line at tt: 212 fF at code 0 (less 4.6 fF of the far cell, which is drawn
* here) and 430 fF more at code 31, within 3 % at ss_cold and ff_hot.
.param cfixed=208f ctails=430f
.subckt col s bl wl wlb mir vdd cbl=0
Rs s bl 3k
Cbl bl 0 {cbl}
Xc bl wl wlb mir vdd 0 clema_cell
Cm mir 0 20f
.ends col
V0 s0 0 0
V1 s1 0 {vfs*1/15}
V2 s2 0 {vfs*2/15}
V3 s3 0 {vfs*3/15}
V4 s4 0 {vfs*4/15}
V5 s5 0 {vfs*5/15}
V6 s6 0 {vfs*6/15}
V7 s7 0 {vfs*7/15}
V8 s8 0 {vfs*8/15}
V9 s9 0 {vfs*9/15}
V10 s10 0 {vfs*10/15}
V11 s11 0 {vfs*11/15}
V12 s12 0 {vfs*12/15}
V13 s13 0 {vfs*13/15}
V14 s14 0 {vfs*14/15}
V15 s15 0 {vfs}

* LEVELS ACROSS THE SECTIONS
* Each section holds four levels spread over the range, so the word line's delay along the
* row does not follow the level. The two ends, which set the bend's line and the code-0
* row, share the far section.
X3 s3 bl3 wl1 wlb1 mir3 vdd col cbl={cfixed + ctails*3/15}
X4 s4 bl4 wl1 wlb1 mir4 vdd col cbl={cfixed + ctails*4/15}
X11 s11 bl11 wl1 wlb1 mir11 vdd col cbl={cfixed + ctails*11/15}
X12 s12 bl12 wl1 wlb1 mir12 vdd col cbl={cfixed + ctails*12/15}
X2 s2 bl2 wl2 wlb2 mir2 vdd col cbl={cfixed + ctails*2/15}
X5 s5 bl5 wl2 wlb2 mir5 vdd col cbl={cfixed + ctails*5/15}
X10 s10 bl10 wl2 wlb2 mir10 vdd col cbl={cfixed + ctails*10/15}
X13 s13 bl13 wl2 wlb2 mir13 vdd col cbl={cfixed + ctails*13/15}
X1 s1 bl1 wl3 wlb3 mir1 vdd col cbl={cfixed + ctails*1/15}
X6 s6 bl6 wl3 wlb3 mir6 vdd col cbl={cfixed + ctails*6/15}
X9 s9 bl9 wl3 wlb3 mir9 vdd col cbl={cfixed + ctails*9/15}
X14 s14 bl14 wl3 wlb3 mir14 vdd col cbl={cfixed + ctails*14/15}
X0 s0 bl0 wl4 wlb4 mir0 vdd col cbl={cfixed}
X7 s7 bl7 wl4 wlb4 mir7 vdd col cbl={cfixed + ctails*7/15}
X8 s8 bl8 wl4 wlb4 mir8 vdd col cbl={cfixed + ctails*8/15}
X15 s15 bl15 wl4 wlb4 mir15 vdd col cbl={cfixed + ctails}
* each cell starts at the other end of the range, so the write is a real step
.ic v(mir0)={vfs} v(mir15)=0

.tran 10p 40n

.control
set num_threads=1
run
let half = vdd/2
meas tran t_wl_fall when v(wl4)=half fall=1
meas tran t_wlb_rise when v(wlb4)=half rise=1
meas tran t_wl0_fall when v(wl0)=half fall=1
meas tran t_wlb0_rise when v(wlb0)=half rise=1
let lo = 0.1*vdd
let hi = 0.9*vdd
meas tran t_wl_90 when v(wl4)=hi fall=1
meas tran t_wl_10 when v(wl4)=lo fall=1
meas tran t_wlb_10 when v(wlb4)=lo rise=1
meas tran t_wlb_90 when v(wlb4)=hi rise=1
let wl_skew_ps = (t_wlb_rise - t_wl_fall)*1e12
let wl_skew_near_ps = (t_wlb0_rise - t_wl0_fall)*1e12
let wl_fall_ps = (t_wl_10 - t_wl_90)*1e12
let wlb_rise_ps = (t_wlb_90 - t_wlb_10)*1e12

* pedestals: stored minus bit-line value at the end
let ped = vector(16)
let k = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vm = v(mir$c)
  let vb = v(bl$c)
  let bl_end = vb[length(vb)-1]
  let stored_end = vm[length(vm)-1]
  let ped[k] = (stored_end - bl_end)*1000
  echo "$&bl_end $&stored_end" >> pedestals.txt
  let k = k + 1
end
let pedestal_0_mv = ped[0]
let pedestal_fs_mv = ped[15]
* bow against the line through the 0 V and full-scale pedestals
let bow = 0
let k = 1
while k < 15
  let line = pedestal_0_mv + (pedestal_fs_mv - pedestal_0_mv)*k/15
  let d = abs(ped[k] - line)
  if d > bow
    let bow = d
  end
  let k = k + 1
end
let pedestal_bow_lsb = bow/30

* device stress: every terminal pair of every cell device, and of the driver
let smax = 0
foreach c 3 4 11 12
  foreach a v(wl1) v(wlb1) v(bl$c)
    let d = vecmax(abs($a - v(mir$c)))
    if d > smax
      let smax = d
    end
  end
  foreach a v(wl1) v(wlb1)
    let d = vecmax(abs($a - v(bl$c)))
    if d > smax
      let smax = d
    end
  end
end
foreach c 2 5 10 13
  foreach a v(wl2) v(wlb2) v(bl$c)
    let d = vecmax(abs($a - v(mir$c)))
    if d > smax
      let smax = d
    end
  end
  foreach a v(wl2) v(wlb2)
    let d = vecmax(abs($a - v(bl$c)))
    if d > smax
      let smax = d
    end
  end
end
foreach c 1 6 9 14
  foreach a v(wl3) v(wlb3) v(bl$c)
    let d = vecmax(abs($a - v(mir$c)))
    if d > smax
      let smax = d
    end
  end
  foreach a v(wl3) v(wlb3)
    let d = vecmax(abs($a - v(bl$c)))
    if d > smax
      let smax = d
    end
  end
end
foreach c 0 7 8 15
  foreach a v(wl4) v(wlb4) v(bl$c)
    let d = vecmax(abs($a - v(mir$c)))
    if d > smax
      let smax = d
    end
  end
  foreach a v(wl4) v(wlb4)
    let d = vecmax(abs($a - v(bl$c)))
    if d > smax
      let smax = d
    end
  end
end
* driver: all its nodes lie on these pairs (gates, drains, sources, rails)
foreach a v(wle) v(xd.n1) v(xd.n2) v(wl0) v(wlb0) v(vdd)
  foreach b v(wle) v(xd.n1) v(xd.n2) v(wl0) v(wlb0) v(vdd)
    let d = vecmax(abs($a - $b))
    if d > smax
      let smax = d
    end
  end
  let d = vecmax(abs($a))
  if d > smax
    let smax = d
  end
end
let stress_max_v = smax
* the same pairs at the last point: the static stress while the row holds
* (code 0 below ground puts VDD plus the pedestal across the off PMOS)
let shold = 0
let n = length(v(vdd)) - 1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vm = v(mir$c)
  let vb = v(bl$c)
  let vh = v(wlb4)
  let d = abs(vh[n] - vm[n])
  if d > shold
    let shold = d
  end
  let d = abs(vh[n] - vb[n])
  if d > shold
    let shold = d
  end
end
let stress_hold_v = shold

print pedestal_0_mv
print pedestal_fs_mv
print pedestal_bow_lsb
print wl_skew_ps
print wl_skew_near_ps
print wl_fall_ps
print wlb_rise_ps
print stress_max_v
print stress_hold_v
.endc
.end
