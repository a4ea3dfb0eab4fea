* clema_wldrv + clema_cell: sampling pedestal and word-line crossing skew
* One row of 16 columns. Each column has its own bit line, driven through
* 3 kOhm from a fixed level and loaded by 0.8 pF, as the column's bit line is
* (the load, the tails of 31 on units at about 20 fF each, 16 cells and the
* wire); each cell carries the 20 fF mirror electrode on MIR. WL and WLB run
* across the row in four sections of four drawn tiles, four cells on each
* tap, so the measured cells (14 at 0 V, 15 at 0.93 V) sit at the far end.
* Columns 0 to 13 hold the levels between (k+1)/15 of 0.93 V, which gives
* the pedestal at 16 levels for its bow.
* WLE comes from a pulse with 100 ps edges through sky130_fd_sc_hd__buf_2 on
* VDD. The word line opens at 2 ns for 20 ns; the stored value is read 18 ns
* after it closes.
* Figures:
*   pedestal_0_mv, pedestal_fs_mv  stored minus bit-line value, 0 V and 0.93 V
*   pedestal_bow_lsb   worst distance of the 16 pedestals from the line
*                      through the two ends, in 30 mV LSB
*   wl_skew_ps         WLB rising minus WL falling, at VDD/2, far end
*   wl_skew_near_ps    the same at the driver's outputs
*   wl_fall_ps, wlb_rise_ps  90-10 % and 10-90 % at the far end
*   stress_max_v       worst |Vgs|, |Vgd|, |Vds| of the cell and driver devices
*                      over the run, edges included
*   stress_hold_v      worst |Vgd| of the off PMOS while the row holds
* pedestals.txt holds each column's bit-line and stored value at the end, for the
* column model's pedestal fit.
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

* columns: source, 3 kOhm, 0.8 pF bit line, cell, 20 fF mirror
.subckt col s bl wl wlb mir vdd
Rs s bl 3k
Cbl bl 0 0.8p
Xc bl wl wlb mir vdd 0 clema_cell
Cm mir 0 20f
.ends col
V0 s0 0 {vfs*1/15}
V1 s1 0 {vfs*2/15}
V2 s2 0 {vfs*3/15}
V3 s3 0 {vfs*4/15}
V4 s4 0 {vfs*5/15}
V5 s5 0 {vfs*6/15}
V6 s6 0 {vfs*7/15}
V7 s7 0 {vfs*8/15}
V8 s8 0 {vfs*9/15}
V9 s9 0 {vfs*10/15}
V10 s10 0 {vfs*11/15}
V11 s11 0 {vfs*12/15}
V12 s12 0 {vfs*13/15}
V13 s13 0 {vfs*14/15}
V14 s14 0 0
V15 s15 0 {vfs}
X0 s0 bl0 wl1 wlb1 mir0 vdd col
X1 s1 bl1 wl1 wlb1 mir1 vdd col
X2 s2 bl2 wl1 wlb1 mir2 vdd col
X3 s3 bl3 wl1 wlb1 mir3 vdd col
X4 s4 bl4 wl2 wlb2 mir4 vdd col
X5 s5 bl5 wl2 wlb2 mir5 vdd col
X6 s6 bl6 wl2 wlb2 mir6 vdd col
X7 s7 bl7 wl2 wlb2 mir7 vdd col
X8 s8 bl8 wl3 wlb3 mir8 vdd col
X9 s9 bl9 wl3 wlb3 mir9 vdd col
X10 s10 bl10 wl3 wlb3 mir10 vdd col
X11 s11 bl11 wl3 wlb3 mir11 vdd col
X12 s12 bl12 wl4 wlb4 mir12 vdd col
X13 s13 bl13 wl4 wlb4 mir13 vdd col
X14 s14 bl14 wl4 wlb4 mir14 vdd col
X15 s15 bl15 wl4 wlb4 mir15 vdd col
* each cell starts at the other end of the range, so the write is a real step
.ic v(mir14)={vfs} v(mir15)=0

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
let pedestal_0_mv = ped[14]
let pedestal_fs_mv = ped[15]
* bow against the line through the 0 V and full-scale pedestals
let bow = 0
let k = 0
while k < 14
  let line = pedestal_0_mv + (pedestal_fs_mv - pedestal_0_mv)*(k+1)/15
  let d = abs(ped[k] - line)
  if d > bow
    let bow = d
  end
  let k = k + 1
end
let pedestal_bow_lsb = bow/30

* device stress: every terminal pair of every cell device, and of the driver
let smax = 0
foreach c 0 1 2 3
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
foreach c 4 5 6 7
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
foreach c 8 9 10 11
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
foreach c 12 13 14 15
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
