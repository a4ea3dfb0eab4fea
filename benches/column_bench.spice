.include drivers.spice
.include ../spice/clema_column.spice

.subckt column_bench VDD VSS IREF TRIM tcin0 tcin1 tcin2 tcin3 tcin4 tcin5 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30
+ win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15

* COLUMN AND KIT BUFFERS
Xcolumn VDD VSS IREF TRIM tc0 tc1 tc2 tc3 tc4 tc5 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15 bl mir0 mir1 mir2 mir3 mir4 mir5 mir6 mir7 mir8 mir9 mir10 mir11 mir12 mir13 mir14 mir15 clema_column
Xdrivers VDD VSS in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30
+ win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15 bench_drivers

* FINE TRIM CODE
Xtc0 tcin0 VSS VSS VDD VDD tc0 sky130_fd_sc_hd__buf_2
Xtc1 tcin1 VSS VSS VDD VDD tc1 sky130_fd_sc_hd__buf_2
Xtc2 tcin2 VSS VSS VDD VDD tc2 sky130_fd_sc_hd__buf_2
Xtc3 tcin3 VSS VSS VDD VDD tc3 sky130_fd_sc_hd__buf_2
Xtc4 tcin4 VSS VSS VDD VDD tc4 sky130_fd_sc_hd__buf_2
Xtc5 tcin5 VSS VSS VDD VDD tc5 sky130_fd_sc_hd__buf_2

* MIRROR ELECTRODES
Cmir0 mir0 VSS 20f
Cmir1 mir1 VSS 20f
Cmir2 mir2 VSS 20f
Cmir3 mir3 VSS 20f
Cmir4 mir4 VSS 20f
Cmir5 mir5 VSS 20f
Cmir6 mir6 VSS 20f
Cmir7 mir7 VSS 20f
Cmir8 mir8 VSS 20f
Cmir9 mir9 VSS 20f
Cmir10 mir10 VSS 20f
Cmir11 mir11 VSS 20f
Cmir12 mir12 VSS 20f
Cmir13 mir13 VSS 20f
Cmir14 mir14 VSS 20f
Cmir15 mir15 VSS 20f
.ends column_bench
