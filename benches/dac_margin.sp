* Clema DAC source and on-switch margins at full scale
.include spice/clema_bias.spice
.include benches/drivers.spice
.include spice/clema_array.spice
.include spice/clema_load.spice
.include spice/clema_trim.spice

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Iref iref 0 10u
Vtrim trim 0 {trim_v}

* DAC AT FULL SCALE
Xbias vdd_bias 0 iref trim tc0 tc1 tc2 tc3 tc4 tc5 pbias pcasc clema_bias
Xarray vdd 0 pbias pcasc
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ out dummy clema_array
Xload out dummy 0 clema_load
Xtrim vdd_bias 0 tc0 tc1 tc2 tc3 tc4 tc5 bench_trim_middle

.control
set num_threads=1

* MARGINS OF UNIT 0
* Runs with --schematic only, since extraction renames these devices and nodes.
* Every unit carries the same current here, so unit 0 stands for all.
op
let margin_source_mv = 1e3 * (v(vdd) - v(xarray.xunit0.tail) - @m.xarray.xunit0.xmsource.msky130_fd_pr__pfet_01v8[vdsat])
let margin_switch_mv = 1e3 * (v(xarray.xunit0.tail) - v(out) - @m.xarray.xunit0.xmout.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let switch_vdsat_mv = 1e3 * @m.xarray.xunit0.xmout.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let full_scale_v = v(out)
print margin_source_mv margin_switch_mv switch_vdsat_mv full_scale_v
.endc

.end
