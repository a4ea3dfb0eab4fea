* Clema bias: full scale through the array and load, fine trim at its middle code
.include spice/clema_trim.spice
.include spice/clema_array.spice
.include spice/clema_load.spice
.include benches/drivers.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vtrim trim 0 {trim_v}

* DAC
Xbias vdd 0 iref trim tc0 tc1 tc2 tc3 tc4 tc5 pbias pcasc clema_bias
Xarray vdd 0 pbias pcasc th th th th th th th th th th th th th th th th th th th th th th th th th th th th th th th out dummy clema_array
Xload out dummy 0 clema_load
Xtrim vdd 0 tc0 tc1 tc2 tc3 tc4 tc5 bench_trim_middle

* DAC CODE
* Every thermometer line follows one buffer: none on, then all 31 on.
Vcode code 0 0
Xth code 0 0 vdd vdd th sky130_fd_sc_hd__buf_2

.control
set num_threads=1
* 1.6 V is a logic high at every supply corner
dc vcode 0 1.6 1.6
let output = v(out)
let full_scale_v = output[1] - output[0]
print full_scale_v
.endc

.end
