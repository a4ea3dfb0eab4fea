Clema column: the sequencer trims the column, then writes one 16-code frame at each write rate, every cell read after each frame

.include spice/clema_trim.spice
.include benches/column_bench.spice

* SUPPLY, REFERENCE AND TRIM
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vtrim trim 0 {trim_v}

* CLOCK AND RESET
* The source writes trim code 0 into the column in the first clock after reset and starts the
* first frame (40 Mcell/s) itself once the hold-off that follows has ended, then a frame at
* 66.7 Mcell/s and one at 50 Mcell/s, each four clocks after the one before.
Vclk clk_source 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
Rclk clk_source clk 50
Vreset reset_source 0 pwl(0 0 10n 0 10.1n {vdd})
Rreset reset_source rst_n 50

* INPUT BRIDGE
Ainput [rst_n clk] [rst_n_d clk_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* SEQUENCER
Acolumn [rst_n_d clk_d]
+ [ busy_d code_ready_d wle15_d wle14_d wle13_d wle12_d wle11_d wle10_d wle9_d wle8_d wle7_d wle6_d
+ wle5_d wle4_d wle3_d wle2_d wle1_d wle0_d th30_d th29_d th28_d th27_d th26_d th25_d th24_d th23_d
+ th22_d th21_d th20_d th19_d th18_d th17_d th16_d th15_d th14_d th13_d th12_d th11_d th10_d th9_d
+ th8_d th7_d th6_d th5_d th4_d th3_d th2_d th1_d th0_d tc5_d tc4_d tc3_d tc2_d tc1_d tc0_d ] column
.model column d_cosim simulation="ivlng" delay=50p
+ sim_args=["$ROOT/build/cosim/clema_column_source.vvp"]

* OUTPUT BRIDGE
Aoutput
+ [ busy_d code_ready_d wle15_d wle14_d wle13_d wle12_d wle11_d wle10_d wle9_d wle8_d wle7_d wle6_d
+ wle5_d wle4_d wle3_d wle2_d wle1_d wle0_d th30_d th29_d th28_d th27_d th26_d th25_d th24_d th23_d
+ th22_d th21_d th20_d th19_d th18_d th17_d th16_d th15_d th14_d th13_d th12_d th11_d th10_d th9_d
+ th8_d th7_d th6_d th5_d th4_d th3_d th2_d th1_d th0_d ]
+ [ busy_b code_ready_b wle15_b wle14_b wle13_b wle12_b wle11_b wle10_b wle9_b wle8_b wle7_b wle6_b
+ wle5_b wle4_b wle3_b wle2_b wle1_b wle0_b th30_b th29_b th28_b th27_b th26_b th25_b th24_b th23_b
+ th22_b th21_b th20_b th19_b th18_b th17_b th16_b th15_b th14_b th13_b th12_b th11_b th10_b th9_b
+ th8_b th7_b th6_b th5_b th4_b th3_b th2_b th1_b th0_b ] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

* TRIM CODE BRIDGES
* The trim lines are undefined until the first clock edge under reset. Their undefined level is
* the reset code 32, so the operating point holds the bias where reset puts it, and the frame
* shows the settling after the trim write alone.
Atrim_high [tc5_d] [tc5_b] trim_high_bridge
Atrim_low [tc4_d tc3_d tc2_d tc1_d tc0_d] [tc4_b tc3_b tc2_b tc1_b tc0_b] trim_low_bridge
.model trim_high_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd}
+ input_load=1f t_rise=100p t_fall=100p
.model trim_low_bridge dac_bridge out_low=0 out_high={vdd} out_undef=0
+ input_load=1f t_rise=100p t_fall=100p

* KIT BUFFERS AND COLUMN
Xbench vdd 0 iref trim tc0_b tc1_b tc2_b tc3_b tc4_b tc5_b th0_b th1_b th2_b th3_b th4_b th5_b th6_b th7_b th8_b th9_b th10_b th11_b th12_b th13_b th14_b th15_b th16_b th17_b th18_b th19_b th20_b th21_b th22_b th23_b th24_b th25_b th26_b th27_b th28_b th29_b th30_b
+ wle0_b wle1_b wle2_b wle3_b wle4_b wle5_b wle6_b wle7_b wle8_b wle9_b wle10_b wle11_b wle12_b wle13_b wle14_b wle15_b column_bench

.control
set num_threads=1
option klu
* The step is allowed to grow in the hold-off, where only the clock and the bias move.
* At tt, 500 ps against 250 ps moved no stored level by more than 3 uV and left the stress
* figure as it was, in 205 s against 234 s.
tran 50p 1710n 0 500p

* FRAME TIMES
* Each frame starts where row 0's word line rises. A frame's cells are read 2 ns before the next
* frame's first word line, and the last frame's 12.5 ns after its own end.
meas tran start40 when v(wle0_b)=0.9 rise=1
meas tran start67 when v(wle0_b)=0.9 rise=2
meas tran start50 when v(wle0_b)=0.9 rise=3
let read40 = start67 - 2n
let read67 = start50 - 2n
let read50 = start50 + 16*20n + 12.5n
* A read past the run's end would find nothing and leave the last value standing, so it spoils
* the files instead and the measure fails.
if read50 > 1709n
  echo "the last frame ends after the run" >> frame_50.txt
end

* FRAME READ
compose frame values 0 31 0 31 16 15 1 30 8 23 4 27 2 29 12 19
let row = 0
while row < 16
  let code = frame[$&row]
  meas tran stored find v(xbench.mir$&row) at=$&read40
  echo "$&row $&code $&stored" >> frame.txt
  meas tran stored find v(xbench.mir$&row) at=$&read67
  echo "$&row $&code $&stored" >> frame_fast.txt
  meas tran stored find v(xbench.mir$&row) at=$&read50
  echo "$&row $&code $&stored" >> frame_50.txt
  let row = row + 1
end

* POWER
* Supply power over the 40 Mcell/s frame and over the 66.7 Mcell/s frame, each from the clock
* before its first word line
let from40 = start40 - 5n
let to40 = from40 + 16*25n
let from67 = start67 - 5n
let to67 = from67 + 16*15n
meas tran supply40 avg i(vdd) from=$&from40 to=$&to40
meas tran supply67 avg i(vdd) from=$&from67 to=$&to67
let power = -supply40*v(vdd)[0]*1e3
let power_fast = -supply67*v(vdd)[0]*1e3
echo "power_mw = $&power"
echo "power_fast_mw = $&power_fast"

* DEVICE STRESS
* Worst |Vgs|, |Vgd| or |Vds| of every word-line driver and cell device over the frame.
* Each pair below is two terminals of one device; the rails stand for VDD and VSS.
let stress = 0
let supply = v(vdd)
set first_node = ".xdrv.n1"
set copy_node = ".xdrv.n2"
set line_node = ".wl"
set lineb_node = ".wlb"
set far_node = ".wl_far"
set farb_node = ".wlb_far"
foreach section 1 2 3 4
  foreach place 0 1 2 3
    let index = 4*($section - 1) + $place
    set row = "$&index"
    let enable = v(xbench.wle$row)
    let first = v(xbench.xcolumn.xrow$row$first_node)
    let copy = v(xbench.xcolumn.xrow$row$copy_node)
    let line = v(xbench.xcolumn.xrow$row$line_node)
    let lineb = v(xbench.xcolumn.xrow$row$lineb_node)
    let far = v(xbench.xcolumn.xrow$row$far_node)
    let farb = v(xbench.xcolumn.xrow$row$farb_node)
    let cell = v(xbench.mir$row)
    let bit = v(xbench.xcolumn.bl$section)
    let stress = max(stress, vecmax(abs(enable)))
    let stress = max(stress, vecmax(abs(supply - enable)))
    let stress = max(stress, vecmax(abs(enable - first)))
    let stress = max(stress, vecmax(abs(first)))
    let stress = max(stress, vecmax(abs(supply - first)))
    let stress = max(stress, vecmax(abs(first - line)))
    let stress = max(stress, vecmax(abs(line)))
    let stress = max(stress, vecmax(abs(supply - line)))
    let stress = max(stress, vecmax(abs(enable - copy)))
    let stress = max(stress, vecmax(abs(supply - copy)))
    let stress = max(stress, vecmax(abs(copy)))
    let stress = max(stress, vecmax(abs(copy - lineb)))
    let stress = max(stress, vecmax(abs(lineb)))
    let stress = max(stress, vecmax(abs(supply - lineb)))
    let stress = max(stress, vecmax(abs(far - bit)))
    let stress = max(stress, vecmax(abs(far - cell)))
    let stress = max(stress, vecmax(abs(farb - bit)))
    let stress = max(stress, vecmax(abs(farb - cell)))
    let stress = max(stress, vecmax(abs(bit - cell)))
    let stress = max(stress, vecmax(abs(supply - cell)))
    let stress = max(stress, vecmax(abs(cell)))
    let stress = max(stress, vecmax(abs(supply - bit)))
    let stress = max(stress, vecmax(abs(bit)))
  end
end
echo "stress_v = $&stress"

* BIT LINE'S LOWEST LEVEL
* The switch drivers' edges reach the bit line through the switches' gate-drain capacitance;
* its lowest level over the three frames, at the array and at each section along the cells.
let bl_low = vecmin(v(xbench.bl))
foreach section 1 2 3 4
  let bl_low = min(bl_low, vecmin(v(xbench.xcolumn.bl$section)))
end
let bl_low_mv = 1e3*bl_low
echo "bl_low_mv = $&bl_low_mv"
.endc
.end
