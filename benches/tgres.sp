* clema_cell transmission gate: worst on-resistance from 0 to 1.1 V
* The gate is held open (WL at VDD, WLB at VSS) and the bit line is swept
* from 0 to 1.1 V in 5 mV steps, with MIR held 1 mV above it; the on-
* resistance is 1 mV over the current. The sweep covers every written level
* (full scale reaches 1.09 V at ss, res high, 85 C).
* Figures: tg_rmax_kohm (worst over the sweep), tg_rmax_at_v (where),
* tg_r0_kohm and tg_r1v1_kohm (the two ends).
.include spice/clema_cell.spice

Vvdd vdd 0 {vdd}
Vbl bl 0 0
* MIR follows BL 1 mV above it
Emir m0 0 bl 0 1
Vd mir m0 1m
Xdut bl vdd 0 mir vdd 0 clema_cell

.control
set num_threads=1
dc Vbl 0 1.1 0.005
let r = 1m/abs(i(vd))
let tg_rmax_kohm = vecmax(r)/1000
let vb = v(bl)
let n = length(r)
let k = 0
let tg_rmax_at_v = 0
while k < n
  if r[k] >= vecmax(r)
    let tg_rmax_at_v = vb[k]
  end
  let k = k + 1
end
let tg_r0_kohm = r[0]/1000
let tg_r1v1_kohm = r[n-1]/1000
print tg_rmax_kohm
print tg_rmax_at_v
print tg_r0_kohm
print tg_r1v1_kohm
.endc
.end
