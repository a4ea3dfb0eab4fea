.subckt bench_drivers VDD VSS in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30
+ win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15

* THERMOMETER LINES
Xth0 in0 VSS VSS VDD VDD th0 sky130_fd_sc_hd__buf_2
Xth1 in1 VSS VSS VDD VDD th1 sky130_fd_sc_hd__buf_2
Xth2 in2 VSS VSS VDD VDD th2 sky130_fd_sc_hd__buf_2
Xth3 in3 VSS VSS VDD VDD th3 sky130_fd_sc_hd__buf_2
Xth4 in4 VSS VSS VDD VDD th4 sky130_fd_sc_hd__buf_2
Xth5 in5 VSS VSS VDD VDD th5 sky130_fd_sc_hd__buf_2
Xth6 in6 VSS VSS VDD VDD th6 sky130_fd_sc_hd__buf_2
Xth7 in7 VSS VSS VDD VDD th7 sky130_fd_sc_hd__buf_2
Xth8 in8 VSS VSS VDD VDD th8 sky130_fd_sc_hd__buf_2
Xth9 in9 VSS VSS VDD VDD th9 sky130_fd_sc_hd__buf_2
Xth10 in10 VSS VSS VDD VDD th10 sky130_fd_sc_hd__buf_2
Xth11 in11 VSS VSS VDD VDD th11 sky130_fd_sc_hd__buf_2
Xth12 in12 VSS VSS VDD VDD th12 sky130_fd_sc_hd__buf_2
Xth13 in13 VSS VSS VDD VDD th13 sky130_fd_sc_hd__buf_2
Xth14 in14 VSS VSS VDD VDD th14 sky130_fd_sc_hd__buf_2
Xth15 in15 VSS VSS VDD VDD th15 sky130_fd_sc_hd__buf_2
Xth16 in16 VSS VSS VDD VDD th16 sky130_fd_sc_hd__buf_2
Xth17 in17 VSS VSS VDD VDD th17 sky130_fd_sc_hd__buf_2
Xth18 in18 VSS VSS VDD VDD th18 sky130_fd_sc_hd__buf_2
Xth19 in19 VSS VSS VDD VDD th19 sky130_fd_sc_hd__buf_2
Xth20 in20 VSS VSS VDD VDD th20 sky130_fd_sc_hd__buf_2
Xth21 in21 VSS VSS VDD VDD th21 sky130_fd_sc_hd__buf_2
Xth22 in22 VSS VSS VDD VDD th22 sky130_fd_sc_hd__buf_2
Xth23 in23 VSS VSS VDD VDD th23 sky130_fd_sc_hd__buf_2
Xth24 in24 VSS VSS VDD VDD th24 sky130_fd_sc_hd__buf_2
Xth25 in25 VSS VSS VDD VDD th25 sky130_fd_sc_hd__buf_2
Xth26 in26 VSS VSS VDD VDD th26 sky130_fd_sc_hd__buf_2
Xth27 in27 VSS VSS VDD VDD th27 sky130_fd_sc_hd__buf_2
Xth28 in28 VSS VSS VDD VDD th28 sky130_fd_sc_hd__buf_2
Xth29 in29 VSS VSS VDD VDD th29 sky130_fd_sc_hd__buf_2
Xth30 in30 VSS VSS VDD VDD th30 sky130_fd_sc_hd__buf_2

* WORD-LINE ENABLES
Xwle0 win0 VSS VSS VDD VDD wle0 sky130_fd_sc_hd__buf_2
Xwle1 win1 VSS VSS VDD VDD wle1 sky130_fd_sc_hd__buf_2
Xwle2 win2 VSS VSS VDD VDD wle2 sky130_fd_sc_hd__buf_2
Xwle3 win3 VSS VSS VDD VDD wle3 sky130_fd_sc_hd__buf_2
Xwle4 win4 VSS VSS VDD VDD wle4 sky130_fd_sc_hd__buf_2
Xwle5 win5 VSS VSS VDD VDD wle5 sky130_fd_sc_hd__buf_2
Xwle6 win6 VSS VSS VDD VDD wle6 sky130_fd_sc_hd__buf_2
Xwle7 win7 VSS VSS VDD VDD wle7 sky130_fd_sc_hd__buf_2
Xwle8 win8 VSS VSS VDD VDD wle8 sky130_fd_sc_hd__buf_2
Xwle9 win9 VSS VSS VDD VDD wle9 sky130_fd_sc_hd__buf_2
Xwle10 win10 VSS VSS VDD VDD wle10 sky130_fd_sc_hd__buf_2
Xwle11 win11 VSS VSS VDD VDD wle11 sky130_fd_sc_hd__buf_2
Xwle12 win12 VSS VSS VDD VDD wle12 sky130_fd_sc_hd__buf_2
Xwle13 win13 VSS VSS VDD VDD wle13 sky130_fd_sc_hd__buf_2
Xwle14 win14 VSS VSS VDD VDD wle14 sky130_fd_sc_hd__buf_2
Xwle15 win15 VSS VSS VDD VDD wle15 sky130_fd_sc_hd__buf_2
.ends bench_drivers

* Fine trim held at its middle code 32 through kit buffers
.subckt bench_trim_middle VDD VSS tc0 tc1 tc2 tc3 tc4 tc5
Xtc0 VSS VSS VSS VDD VDD tc0 sky130_fd_sc_hd__buf_2
Xtc1 VSS VSS VSS VDD VDD tc1 sky130_fd_sc_hd__buf_2
Xtc2 VSS VSS VSS VDD VDD tc2 sky130_fd_sc_hd__buf_2
Xtc3 VSS VSS VSS VDD VDD tc3 sky130_fd_sc_hd__buf_2
Xtc4 VSS VSS VSS VDD VDD tc4 sky130_fd_sc_hd__buf_2
Xtc5 VDD VSS VSS VDD VDD tc5 sky130_fd_sc_hd__buf_2
.ends bench_trim_middle
