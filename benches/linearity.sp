Clema linearity: the 32 codes written in turn into the far cell

.include spice/clema_trim.spice
.include benches/column_bench.spice

* SUPPLY, REFERENCE AND TRIM
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vtrim trim 0 {trim_v}

* CODE RAMP
* Codes start_code to start_code + code_count - 1 are written, code k on the bit line during
* slot k - start_code, so thermometer line i rises at the start of slot i + 1 - start_code.
* Lines below the first code rise at the start of the run.
.param slot=25n first=20n open_time=19.9n read_time=24n
.param start_code=0 code_count=32
.csparam start_code={start_code}
.csparam code_count={code_count}
.csparam first={first}
.csparam slot={slot}
.csparam read_time={read_time}
.csparam stop_time={first + code_count*slot + 10n}
Vin0 in0 0 pulse(0 {vdd} {max(0, first + (1 - start_code)*slot)} 100p 100p 1 2)
Vin1 in1 0 pulse(0 {vdd} {max(0, first + (2 - start_code)*slot)} 100p 100p 1 2)
Vin2 in2 0 pulse(0 {vdd} {max(0, first + (3 - start_code)*slot)} 100p 100p 1 2)
Vin3 in3 0 pulse(0 {vdd} {max(0, first + (4 - start_code)*slot)} 100p 100p 1 2)
Vin4 in4 0 pulse(0 {vdd} {max(0, first + (5 - start_code)*slot)} 100p 100p 1 2)
Vin5 in5 0 pulse(0 {vdd} {max(0, first + (6 - start_code)*slot)} 100p 100p 1 2)
Vin6 in6 0 pulse(0 {vdd} {max(0, first + (7 - start_code)*slot)} 100p 100p 1 2)
Vin7 in7 0 pulse(0 {vdd} {max(0, first + (8 - start_code)*slot)} 100p 100p 1 2)
Vin8 in8 0 pulse(0 {vdd} {max(0, first + (9 - start_code)*slot)} 100p 100p 1 2)
Vin9 in9 0 pulse(0 {vdd} {max(0, first + (10 - start_code)*slot)} 100p 100p 1 2)
Vin10 in10 0 pulse(0 {vdd} {max(0, first + (11 - start_code)*slot)} 100p 100p 1 2)
Vin11 in11 0 pulse(0 {vdd} {max(0, first + (12 - start_code)*slot)} 100p 100p 1 2)
Vin12 in12 0 pulse(0 {vdd} {max(0, first + (13 - start_code)*slot)} 100p 100p 1 2)
Vin13 in13 0 pulse(0 {vdd} {max(0, first + (14 - start_code)*slot)} 100p 100p 1 2)
Vin14 in14 0 pulse(0 {vdd} {max(0, first + (15 - start_code)*slot)} 100p 100p 1 2)
Vin15 in15 0 pulse(0 {vdd} {max(0, first + (16 - start_code)*slot)} 100p 100p 1 2)
Vin16 in16 0 pulse(0 {vdd} {max(0, first + (17 - start_code)*slot)} 100p 100p 1 2)
Vin17 in17 0 pulse(0 {vdd} {max(0, first + (18 - start_code)*slot)} 100p 100p 1 2)
Vin18 in18 0 pulse(0 {vdd} {max(0, first + (19 - start_code)*slot)} 100p 100p 1 2)
Vin19 in19 0 pulse(0 {vdd} {max(0, first + (20 - start_code)*slot)} 100p 100p 1 2)
Vin20 in20 0 pulse(0 {vdd} {max(0, first + (21 - start_code)*slot)} 100p 100p 1 2)
Vin21 in21 0 pulse(0 {vdd} {max(0, first + (22 - start_code)*slot)} 100p 100p 1 2)
Vin22 in22 0 pulse(0 {vdd} {max(0, first + (23 - start_code)*slot)} 100p 100p 1 2)
Vin23 in23 0 pulse(0 {vdd} {max(0, first + (24 - start_code)*slot)} 100p 100p 1 2)
Vin24 in24 0 pulse(0 {vdd} {max(0, first + (25 - start_code)*slot)} 100p 100p 1 2)
Vin25 in25 0 pulse(0 {vdd} {max(0, first + (26 - start_code)*slot)} 100p 100p 1 2)
Vin26 in26 0 pulse(0 {vdd} {max(0, first + (27 - start_code)*slot)} 100p 100p 1 2)
Vin27 in27 0 pulse(0 {vdd} {max(0, first + (28 - start_code)*slot)} 100p 100p 1 2)
Vin28 in28 0 pulse(0 {vdd} {max(0, first + (29 - start_code)*slot)} 100p 100p 1 2)
Vin29 in29 0 pulse(0 {vdd} {max(0, first + (30 - start_code)*slot)} 100p 100p 1 2)
Vin30 in30 0 pulse(0 {vdd} {max(0, first + (31 - start_code)*slot)} 100p 100p 1 2)

* FAR CELL OPEN IN EVERY SLOT
* The pulse is open_time high between 100 ps edges, so the edges' midpoints are 100 ps further
* apart (20 ns for 19.9n).
Vwin15 win15 0 pulse(0 {vdd} {first} 100p 100p {open_time} {slot})
Vwin0 win0 0 0
Vwin1 win1 0 0
Vwin2 win2 0 0
Vwin3 win3 0 0
Vwin4 win4 0 0
Vwin5 win5 0 0
Vwin6 win6 0 0
Vwin7 win7 0 0
Vwin8 win8 0 0
Vwin9 win9 0 0
Vwin10 win10 0 0
Vwin11 win11 0 0
Vwin12 win12 0 0
Vwin13 win13 0 0
Vwin14 win14 0 0

* COLUMN
Xbench vdd 0 iref trim 0 0 0 0 0 vdd in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30
+ win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15 column_bench

.control
set num_threads=1
option klu
save v(xbench.mir15)
* The step may grow to 500 ps, where the error control allows it: at tt the 32 levels moved by
* at most 14 uV (0.0005 LSB) against the 100 ps that the default would hold, in 49 s against
* 118 s.
tran 100p $&stop_time 0 500p
let code = start_code
while code < start_code + code_count
  let moment = first + (code - start_code)*slot + read_time
  meas tran stored find v(xbench.mir15) at=$&moment
  echo "$&code $&stored" >> levels.txt
  let code = code + 1
end
.endc
.end
