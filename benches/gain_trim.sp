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
* A swept source whose bits drive kit buffers, so one DC sweep carries each code's
* solution into the next.
Vfine fine 0 32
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

* DAC CODE
* Every thermometer line follows one buffer, all 31 on at 1.6 V, which is a logic high at
* every supply corner.
Vcode code 0 1.6
Xth code 0 0 vdd vdd th sky130_fd_sc_hd__buf_2

.end
