* Clema bias: settling of the full scale after a fine-trim write
* Bias, array and load with every unit steered to the bit line, so OUT is the full scale. The
* fine code steps 32 -> 0 -> 63 -> 32, each held 2 us, through kit buffers as the sequencer's
* tc outputs drive it. Each step's settling time is the last time OUT lies more than 0.1 % of
* its final level (the level at the end of its 2 us) away from it, counted from the step.
.include spice/clema_trim.spice
.include spice/clema_array.spice
.include spice/clema_load.spice
.include benches/drivers.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vtrim trim 0 {trim_v}

* DAC, FULL SCALE
Xbias vdd 0 iref trim tc0 tc1 tc2 tc3 tc4 tc5 pbias pcasc clema_bias
Xarray vdd 0 pbias pcasc th th th th th th th th th th th th th th th th th th th th th th th th th th th th th th th out dummy clema_array
Xload out dummy 0 clema_load
Xth vdd 0 0 vdd vdd th sky130_fd_sc_hd__buf_2

* FINE CODE 32 -> 0 AT 0.1 US, 0 -> 63 AT 2.1 US, 63 -> 32 AT 4.1 US (1 NS EDGES)
Vlow low 0 PWL(0 0 2.1u 0 2.101u {vdd} 4.1u {vdd} 4.101u 0)
Vtop top 0 PWL(0 {vdd} 0.1u {vdd} 0.101u 0 2.1u 0 2.101u {vdd})
Xtc0 low 0 0 vdd vdd tc0 sky130_fd_sc_hd__buf_2
Xtc1 low 0 0 vdd vdd tc1 sky130_fd_sc_hd__buf_2
Xtc2 low 0 0 vdd vdd tc2 sky130_fd_sc_hd__buf_2
Xtc3 low 0 0 vdd vdd tc3 sky130_fd_sc_hd__buf_2
Xtc4 low 0 0 vdd vdd tc4 sky130_fd_sc_hd__buf_2
Xtc5 top 0 0 vdd vdd tc5 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(out)
tran 1n 6.1u 0 5n

* final levels, the last 10 ns of each 2 us
meas tran final_0 avg v(out) from=2.09u to=2.1u
meas tran final_63 avg v(out) from=4.09u to=4.1u
meas tran final_32 avg v(out) from=6.09u to=6.1u
meas tran start_32 avg v(out) from=0.09u to=0.1u

* error against each segment's final level, in % of it
let err_0 = 100 * abs(v(out) - final_0) / final_0
let err_63 = 100 * abs(v(out) - final_63) / final_63
let err_32 = 100 * abs(v(out) - final_32) / final_32
meas tran last_0 when err_0=0.1 fall=last from=0.1u to=2.1u
meas tran last_63 when err_63=0.1 fall=last from=2.1u to=4.1u
meas tran last_32 when err_32=0.1 fall=last from=4.1u to=6.1u
meas tran peak_0 max err_0 from=0.1u to=2.1u
meas tran peak_63 max err_63 from=2.1u to=4.1u
meas tran peak_32 max err_32 from=4.1u to=6.1u
let settle_0_ns = (last_0 - 0.1u) * 1e9
let settle_63_ns = (last_63 - 2.1u) * 1e9
let settle_32_ns = (last_32 - 4.1u) * 1e9
let return_pct = 100 * (final_32 - start_32) / start_32
print final_0 final_63 final_32 settle_0_ns settle_63_ns settle_32_ns peak_0 peak_63 peak_32 return_pct
wrdata settle_trim.txt v(out)
.endc

.end
