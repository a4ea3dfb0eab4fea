* Clema DAC output resistance of one unit, all 31 units on, output forced from 0 V to 1.11 V
.include spice/clema_bias.spice
.include benches/drivers.spice
.include spice/clema_array.spice
.include spice/clema_load.spice
.include spice/clema_trim.spice

* SUPPLY, REFERENCE AND TRIM
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vtrim trim 0 {trim_v}

* DAC AT FULL SCALE
Xbias vdd 0 iref trim tc0 tc1 tc2 tc3 tc4 tc5 pbias pcasc clema_bias
Xarray vdd 0 pbias pcasc
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ array_out dummy clema_array
Xload out dummy 0 clema_load
Xtrim vdd 0 tc0 tc1 tc2 tc3 tc4 tc5 bench_trim_middle

* FORCED OUTPUT
* Vsense carries the array's current alone, so the load's own current does not enter.
* The range ends at 1.11 V, the highest full scale of any corner at 85 C (ss_cold, untrimmed).
* The sweep runs one step past it so that the slope at 1.11 V is not taken one-sided.
Vsense array_out out 0
Vforce out 0 0

.control
set num_threads=1
* A unit's current moves by parts in 1e7 over a step where its output resistance is high, so
* the default relative tolerance let the slope change sign at one point (ss_cold, -20 C,
* 0.32 V). At 1e-6 the slope is smooth, and 18.5 mV steps land on 1.11 V.
option reltol=1e-6
dc vforce 0 1.1285 0.0185

* ONE UNIT
* The current falls as the output rises, so its slope is negative.
let slope = deriv(i(vsense))
let unit_mohm = -31/slope/1e6
let outside = v(out) gt 1.1101
let rout_mohm = vecmin(unit_mohm + 1e9*outside)
let current_ua = i(vsense)*1e6
let current_0v_ua = current_ua[0]
print rout_mohm current_0v_ua
wrdata rout.txt unit_mohm
.endc

.end
