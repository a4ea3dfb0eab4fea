* Clema PCASC loop: start-up from a supply ramp, then the step response to a load current
.include spice/clema_trim.spice
.include spice/clema_array.spice
.include spice/clema_load.spice
.include benches/drivers.spice

* SUPPLY RAMP AND REFERENCE
* VDD rises in 1 us, with the reference current already there, as it would be at power-on.
Vdd vdd 0 pwl(0 0 1u {vdd})
Iref iref 0 10u
Vtrim trim 0 {trim_v}

* DAC AT FULL SCALE
Xbias vdd 0 iref trim tc0 tc1 tc2 tc3 tc4 tc5 pbias pcasc clema_bias
Xarray vdd 0 pbias pcasc th th th th th th th th th th th th th th th th th th th th th th th th th th th th th th th out dummy clema_array
Xload out dummy 0 clema_load
Xth vdd 0 0 vdd vdd th sky130_fd_sc_hd__buf_2
Xtrim vdd 0 tc0 tc1 tc2 tc3 tc4 tc5 bench_trim_middle

* LOAD STEP
* 20 uA into PCASC from 4 us to 5 us, about the average that the switch drivers return to it in
* the full-scale alternation at 66.7 Mcell/s
Iload vdd pcasc pulse(0 20u 4u 1n 1n 1u 10u)

.control
set num_threads=1
save v(pcasc) v(out)
tran 1n 6u 0 2n

* START-UP
* Time after the ramp's end at which PCASC and the full scale last leave their settled levels
* (5 mV, and 0.1 % of the full scale), judged against their values at 3.9 us.
meas tran pcasc_ready find v(pcasc) at=3.9u
meas tran out_ready find v(out) at=3.9u
let pcasc_off = abs(v(pcasc) - pcasc_ready)
let out_off = abs(v(out) - out_ready)/out_ready
meas tran pcasc_last when pcasc_off=5m fall=last from=0 to=3.9u
meas tran out_last when out_off=1m fall=last from=0 to=3.9u
let startup_us = max(pcasc_last, out_last)*1e6 - 1

* STEP RESPONSE
* A loop with too little phase margin overshoots its final level, so the overshoot is the figure.
meas tran pcasc_loaded find v(pcasc) at=4.99u
meas tran pcasc_peak max v(pcasc) from=4u to=4.99u
let step_mv = 1e3*(pcasc_loaded - pcasc_ready)
let overshoot_pct = 100*(pcasc_peak - pcasc_loaded)/(pcasc_loaded - pcasc_ready)
print startup_us step_mv overshoot_pct
.endc

.end
