* Clema gain trim: DC span of bias, array and load against the fine code
.include spice/clema_trim.spice
.include spice/clema_bias.spice
.include spice/clema_array.spice
.include spice/clema_load.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vtrim trim 0 {trim_v}

* DAC
* A seeded draw of mismatch depends on the deck's other devices as well as their order (a kit
* buffer placed before the bias moves a sample's span by 2 %), so the code table holds for this
* deck alone, and its fingerprint fails a run on any other.
Xbias vdd 0 iref trim tc0 tc1 tc2 tc3 tc4 tc5 pbias pcasc clema_bias
Xarray vdd 0 pbias pcasc th th th th th th th th th th th th th th th th th th th th th th th th th th th th th th th out dummy clema_array
Xload out dummy 0 clema_load

* FINE CODE
* A swept source whose bits are the code lines, so one DC sweep carries each code's solution
* into the next. In DC a kit buffer only passes a rail, so the lines are sources: each kit
* device in the deck adds to ngspice's setup, which grows faster than their count.
Vfine fine 0 32
Bfine0 tc0 0 V = (floor((v(fine)+0.5)/1) - 2*floor((v(fine)+0.5)/2)) * {vdd}
Bfine1 tc1 0 V = (floor((v(fine)+0.5)/2) - 2*floor((v(fine)+0.5)/4)) * {vdd}
Bfine2 tc2 0 V = (floor((v(fine)+0.5)/4) - 2*floor((v(fine)+0.5)/8)) * {vdd}
Bfine3 tc3 0 V = (floor((v(fine)+0.5)/8) - 2*floor((v(fine)+0.5)/16)) * {vdd}
Bfine4 tc4 0 V = (floor((v(fine)+0.5)/16) - 2*floor((v(fine)+0.5)/32)) * {vdd}
Bfine5 tc5 0 V = (floor((v(fine)+0.5)/32) - 2*floor((v(fine)+0.5)/64)) * {vdd}

* DAC CODE
* Every thermometer line is one node, all 31 on (at VDD) when code is above 0.8 V.
Vcode code 0 1.6
Bth th 0 V = v(code) > 0.8 ? {vdd} : 0

.end
