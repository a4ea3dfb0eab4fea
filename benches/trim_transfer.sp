* Clema bias: fine trim transfer on one unit source
.include spice/clema_trim.spice
.include spice/clema_unit.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vtrim trim 0 {trim_v}

* BIAS AND ONE UNIT
* Bias first, so that a seed draws the same bias in every deck that trims. The unit stands
* for the array, steered to OUT and held at mid-scale, and its current is the figure.
Xbias vdd 0 iref trim tc0 tc1 tc2 tc3 tc4 tc5 pbias pcasc clema_bias
Xunit vdd 0 pbias pcasc vdd out dummy clema_unit
Vout out 0 0.45
Vdummy dummy 0 0.45

* FINE CODE
* The fine code is a swept source whose bits drive kit buffers, so one DC sweep carries
* each code's solution into the next.
Vfine fine 0 0
Bfine0 fine0 0 V = (floor((v(fine)+0.5)/1) - 2*floor((v(fine)+0.5)/2)) * {vdd}
Bfine1 fine1 0 V = (floor((v(fine)+0.5)/2) - 2*floor((v(fine)+0.5)/4)) * {vdd}
Bfine2 fine2 0 V = (floor((v(fine)+0.5)/4) - 2*floor((v(fine)+0.5)/8)) * {vdd}
Bfine3 fine3 0 V = (floor((v(fine)+0.5)/8) - 2*floor((v(fine)+0.5)/16)) * {vdd}
Bfine4 fine4 0 V = (floor((v(fine)+0.5)/16) - 2*floor((v(fine)+0.5)/32)) * {vdd}
Bfine5 fine5 0 V = (floor((v(fine)+0.5)/32) - 2*floor((v(fine)+0.5)/64)) * {vdd}
Xtc0 fine0 0 0 vdd vdd tc0 sky130_fd_sc_hd__buf_2
Xtc1 fine1 0 0 vdd vdd tc1 sky130_fd_sc_hd__buf_2
Xtc2 fine2 0 0 vdd vdd tc2 sky130_fd_sc_hd__buf_2
Xtc3 fine3 0 0 vdd vdd tc3 sky130_fd_sc_hd__buf_2
Xtc4 fine4 0 0 vdd vdd tc4 sky130_fd_sc_hd__buf_2
Xtc5 fine5 0 0 vdd vdd tc5 sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* UNIT CURRENT AGAINST FINE CODE
dc vfine 0 63 1
let unit = i(vout)
let middle = unit[32]
let unit_ua = middle * 1e6
let steps = 100 * (unit[1,63] - unit[0,62]) / middle
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let reach_down_pct = 100 * (middle - unit[0]) / middle
let reach_up_pct = 100 * (unit[63] - middle) / middle
print unit_ua step_max_pct step_min_pct reach_down_pct reach_up_pct

let k = 0
while k < 64
  let level = 100 * unit[k] / middle
  if k = 0
    echo "$&k $&level" > transfer.txt
  else
    echo "$&k $&level" >> transfer.txt
  end
  let k = k + 1
end
.endc

.end
