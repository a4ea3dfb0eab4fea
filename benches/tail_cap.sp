Clema tail capacitance: what the 31 on units add to the DAC output at 10 MHz

.include spice/clema_bias.spice
.include benches/drivers.spice
.include spice/clema_array.spice
.include spice/clema_load.spice
.include spice/clema_trim.spice

* SUPPLY, REFERENCE AND TRIM
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vtrim trim 0 {trim_v}

* DAC
* Every thermometer line is tied to one source: all units on OUT (code 31) or all on DUMMY (code 0).
.param code31=0
Vcode th 0 {code31*vdd}
Xbias vdd 0 iref trim tc0 tc1 tc2 tc3 tc4 tc5 pbias pcasc clema_bias
Xarray vdd 0 pbias pcasc th th th th th th th th th th th th th th th th th th th th th th th th th th th th th th th out dummy clema_array
Xload out dummy 0 clema_load
Xtrim vdd 0 tc0 tc1 tc2 tc3 tc4 tc5 bench_trim_middle
Iprobe 0 out dc 0 ac 1

.control
set num_threads=1
ac lin 1 10meg 10meg
let low = 1e15*imag(1/v(out))/(2*pi*1e7)
set low = "$&low"
alterparam code31 = 1
reset
ac lin 1 10meg 10meg
let out_code31_ff = 1e15*imag(1/v(out))/(2*pi*1e7)
let out_code0_ff = $low
let tail_ff = (out_code31_ff - out_code0_ff)/31
print out_code0_ff out_code31_ff tail_ff
.endc
.end
