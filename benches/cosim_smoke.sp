Clema write sequencer in co-simulation with kit output buffers

* SUPPLY AND STIMULUS
Vdd vdd 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
Rclk clk_source clk 50
Vreset reset_source 0 pwl(0 0 10n 0 10.1n {vdd})
Rreset reset_source rst_n 50
Vstart start_source 0 pwl(0 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0
+ 200n 0 200.1n {vdd} 205n {vdd} 205.1n 0)
Rstart start_source start 50

* INPUT BRIDGE
Ainput [start rst_n clk] [start_d rst_n_d clk_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* SEQUENCER
* The second start pulse falls inside the frame and must be ignored.
Acolumn [start_d rst_n_d clk_d]
+ [ busy_d code_ready_d wle15_d wle14_d wle13_d wle12_d wle11_d wle10_d wle9_d wle8_d wle7_d wle6_d
+ wle5_d wle4_d wle3_d wle2_d wle1_d wle0_d th30_d th29_d th28_d th27_d th26_d th25_d th24_d th23_d
+ th22_d th21_d th20_d th19_d th18_d th17_d th16_d th15_d th14_d th13_d th12_d th11_d th10_d th9_d
+ th8_d th7_d th6_d th5_d th4_d th3_d th2_d th1_d th0_d ] column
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

* OUTPUT BUFFERS
Xbusy busy_b 0 0 vdd vdd busy sky130_fd_sc_hd__buf_2
Cbusy busy 0 20f
Xcode_ready code_ready_b 0 0 vdd vdd code_ready sky130_fd_sc_hd__buf_2
Ccode_ready code_ready 0 20f
Xwle15 wle15_b 0 0 vdd vdd wle15 sky130_fd_sc_hd__buf_2
Cwle15 wle15 0 20f
Xwle14 wle14_b 0 0 vdd vdd wle14 sky130_fd_sc_hd__buf_2
Cwle14 wle14 0 20f
Xwle13 wle13_b 0 0 vdd vdd wle13 sky130_fd_sc_hd__buf_2
Cwle13 wle13 0 20f
Xwle12 wle12_b 0 0 vdd vdd wle12 sky130_fd_sc_hd__buf_2
Cwle12 wle12 0 20f
Xwle11 wle11_b 0 0 vdd vdd wle11 sky130_fd_sc_hd__buf_2
Cwle11 wle11 0 20f
Xwle10 wle10_b 0 0 vdd vdd wle10 sky130_fd_sc_hd__buf_2
Cwle10 wle10 0 20f
Xwle9 wle9_b 0 0 vdd vdd wle9 sky130_fd_sc_hd__buf_2
Cwle9 wle9 0 20f
Xwle8 wle8_b 0 0 vdd vdd wle8 sky130_fd_sc_hd__buf_2
Cwle8 wle8 0 20f
Xwle7 wle7_b 0 0 vdd vdd wle7 sky130_fd_sc_hd__buf_2
Cwle7 wle7 0 20f
Xwle6 wle6_b 0 0 vdd vdd wle6 sky130_fd_sc_hd__buf_2
Cwle6 wle6 0 20f
Xwle5 wle5_b 0 0 vdd vdd wle5 sky130_fd_sc_hd__buf_2
Cwle5 wle5 0 20f
Xwle4 wle4_b 0 0 vdd vdd wle4 sky130_fd_sc_hd__buf_2
Cwle4 wle4 0 20f
Xwle3 wle3_b 0 0 vdd vdd wle3 sky130_fd_sc_hd__buf_2
Cwle3 wle3 0 20f
Xwle2 wle2_b 0 0 vdd vdd wle2 sky130_fd_sc_hd__buf_2
Cwle2 wle2 0 20f
Xwle1 wle1_b 0 0 vdd vdd wle1 sky130_fd_sc_hd__buf_2
Cwle1 wle1 0 20f
Xwle0 wle0_b 0 0 vdd vdd wle0 sky130_fd_sc_hd__buf_2
Cwle0 wle0 0 20f
Xth30 th30_b 0 0 vdd vdd th30 sky130_fd_sc_hd__buf_2
Cth30 th30 0 20f
Xth29 th29_b 0 0 vdd vdd th29 sky130_fd_sc_hd__buf_2
Cth29 th29 0 20f
Xth28 th28_b 0 0 vdd vdd th28 sky130_fd_sc_hd__buf_2
Cth28 th28 0 20f
Xth27 th27_b 0 0 vdd vdd th27 sky130_fd_sc_hd__buf_2
Cth27 th27 0 20f
Xth26 th26_b 0 0 vdd vdd th26 sky130_fd_sc_hd__buf_2
Cth26 th26 0 20f
Xth25 th25_b 0 0 vdd vdd th25 sky130_fd_sc_hd__buf_2
Cth25 th25 0 20f
Xth24 th24_b 0 0 vdd vdd th24 sky130_fd_sc_hd__buf_2
Cth24 th24 0 20f
Xth23 th23_b 0 0 vdd vdd th23 sky130_fd_sc_hd__buf_2
Cth23 th23 0 20f
Xth22 th22_b 0 0 vdd vdd th22 sky130_fd_sc_hd__buf_2
Cth22 th22 0 20f
Xth21 th21_b 0 0 vdd vdd th21 sky130_fd_sc_hd__buf_2
Cth21 th21 0 20f
Xth20 th20_b 0 0 vdd vdd th20 sky130_fd_sc_hd__buf_2
Cth20 th20 0 20f
Xth19 th19_b 0 0 vdd vdd th19 sky130_fd_sc_hd__buf_2
Cth19 th19 0 20f
Xth18 th18_b 0 0 vdd vdd th18 sky130_fd_sc_hd__buf_2
Cth18 th18 0 20f
Xth17 th17_b 0 0 vdd vdd th17 sky130_fd_sc_hd__buf_2
Cth17 th17 0 20f
Xth16 th16_b 0 0 vdd vdd th16 sky130_fd_sc_hd__buf_2
Cth16 th16 0 20f
Xth15 th15_b 0 0 vdd vdd th15 sky130_fd_sc_hd__buf_2
Cth15 th15 0 20f
Xth14 th14_b 0 0 vdd vdd th14 sky130_fd_sc_hd__buf_2
Cth14 th14 0 20f
Xth13 th13_b 0 0 vdd vdd th13 sky130_fd_sc_hd__buf_2
Cth13 th13 0 20f
Xth12 th12_b 0 0 vdd vdd th12 sky130_fd_sc_hd__buf_2
Cth12 th12 0 20f
Xth11 th11_b 0 0 vdd vdd th11 sky130_fd_sc_hd__buf_2
Cth11 th11 0 20f
Xth10 th10_b 0 0 vdd vdd th10 sky130_fd_sc_hd__buf_2
Cth10 th10 0 20f
Xth9 th9_b 0 0 vdd vdd th9 sky130_fd_sc_hd__buf_2
Cth9 th9 0 20f
Xth8 th8_b 0 0 vdd vdd th8 sky130_fd_sc_hd__buf_2
Cth8 th8 0 20f
Xth7 th7_b 0 0 vdd vdd th7 sky130_fd_sc_hd__buf_2
Cth7 th7 0 20f
Xth6 th6_b 0 0 vdd vdd th6 sky130_fd_sc_hd__buf_2
Cth6 th6 0 20f
Xth5 th5_b 0 0 vdd vdd th5 sky130_fd_sc_hd__buf_2
Cth5 th5 0 20f
Xth4 th4_b 0 0 vdd vdd th4 sky130_fd_sc_hd__buf_2
Cth4 th4 0 20f
Xth3 th3_b 0 0 vdd vdd th3 sky130_fd_sc_hd__buf_2
Cth3 th3 0 20f
Xth2 th2_b 0 0 vdd vdd th2 sky130_fd_sc_hd__buf_2
Cth2 th2 0 20f
Xth1 th1_b 0 0 vdd vdd th1 sky130_fd_sc_hd__buf_2
Cth1 th1 0 20f
Xth0 th0_b 0 0 vdd vdd th0 sky130_fd_sc_hd__buf_2
Cth0 th0 0 20f

.control
set num_threads=1
shell touch wall_clock.stamp
tran 20p 500n

* EDGES
let half = v(vdd)[0] / 2
meas tran wle0_rise when v(wle0)=$&half rise=1
meas tran wle0_fall when v(wle0)=$&half fall=1
meas tran wle1_rise when v(wle1)=$&half rise=1
meas tran wle1_fall when v(wle1)=$&half fall=1
meas tran wle15_fall when v(wle15)=$&half fall=1
meas tran busy_rise when v(busy)=$&half rise=1
meas tran busy_fall when v(busy)=$&half fall=1

* FIGURES
let frame = (wle15_fall - wle0_rise) * 1e9
let open = (wle0_fall - wle0_rise) * 1e9
let slot = (wle1_rise - wle0_rise) * 1e9
let held = (busy_fall - busy_rise) * 1e9
echo "frame_ns = $&frame"
echo "wl_open_ns = $&open"
echo "slot_ns = $&slot"
echo "busy_ns = $&held"

let high = (v(th0) gt half) + (v(th1) gt half) + (v(th2) gt half) + (v(th3) gt half) + (v(th4) gt half) + (v(th5) gt half) + (v(th6) gt half) + (v(th7) gt half)
let high = high + (v(th8) gt half) + (v(th9) gt half) + (v(th10) gt half) + (v(th11) gt half) + (v(th12) gt half) + (v(th13) gt half) + (v(th14) gt half) + (v(th15) gt half)
let high = high + (v(th16) gt half) + (v(th17) gt half) + (v(th18) gt half) + (v(th19) gt half) + (v(th20) gt half) + (v(th21) gt half) + (v(th22) gt half) + (v(th23) gt half)
let high = high + (v(th24) gt half) + (v(th25) gt half) + (v(th26) gt half) + (v(th27) gt half) + (v(th28) gt half) + (v(th29) gt half) + (v(th30) gt half)
let row1 = (wle1_rise + wle1_fall) / 2
meas tran th_at_row1 find high at=$&row1

* WALL CLOCK
* The control lexer drops the spaces around an equals sign, so python prints it as chr(61).
shell python3 -c "import os, time; print('wall_s', chr(61), round(time.time() - os.stat('wall_clock.stamp').st_mtime, 1))"
.endc
.end
