* Clema DAC static transfer under mismatch
.include spice/clema_bias.spice
.include benches/drivers.spice
.include spice/clema_array.spice
.include spice/clema_load.spice

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Iref iref 0 10u
.include spice/clema_trim.spice
Vtrim trim 0 {trim_v}

* DAC
Xbias vdd 0 iref trim tc0 tc1 tc2 tc3 tc4 tc5 pbias pcasc clema_bias
Xarray vdd 0 pbias pcasc th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 out dummy clema_array
Xload out dummy 0 clema_load
Xtrim vdd 0 tc0 tc1 tc2 tc3 tc4 tc5 bench_trim_middle

* THERMOMETER DRIVE
* The code is a swept source, and line j goes high for codes above j, so one DC sweep
* carries each code's solution into the next.
Vcode code 0 0
Bcode0 code0 0 V = v(code) > 0.5 ? {vdd} : 0
Xbuf0 code0 0 0 vdd vdd th0 sky130_fd_sc_hd__buf_2
Bcode1 code1 0 V = v(code) > 1.5 ? {vdd} : 0
Xbuf1 code1 0 0 vdd vdd th1 sky130_fd_sc_hd__buf_2
Bcode2 code2 0 V = v(code) > 2.5 ? {vdd} : 0
Xbuf2 code2 0 0 vdd vdd th2 sky130_fd_sc_hd__buf_2
Bcode3 code3 0 V = v(code) > 3.5 ? {vdd} : 0
Xbuf3 code3 0 0 vdd vdd th3 sky130_fd_sc_hd__buf_2
Bcode4 code4 0 V = v(code) > 4.5 ? {vdd} : 0
Xbuf4 code4 0 0 vdd vdd th4 sky130_fd_sc_hd__buf_2
Bcode5 code5 0 V = v(code) > 5.5 ? {vdd} : 0
Xbuf5 code5 0 0 vdd vdd th5 sky130_fd_sc_hd__buf_2
Bcode6 code6 0 V = v(code) > 6.5 ? {vdd} : 0
Xbuf6 code6 0 0 vdd vdd th6 sky130_fd_sc_hd__buf_2
Bcode7 code7 0 V = v(code) > 7.5 ? {vdd} : 0
Xbuf7 code7 0 0 vdd vdd th7 sky130_fd_sc_hd__buf_2
Bcode8 code8 0 V = v(code) > 8.5 ? {vdd} : 0
Xbuf8 code8 0 0 vdd vdd th8 sky130_fd_sc_hd__buf_2
Bcode9 code9 0 V = v(code) > 9.5 ? {vdd} : 0
Xbuf9 code9 0 0 vdd vdd th9 sky130_fd_sc_hd__buf_2
Bcode10 code10 0 V = v(code) > 10.5 ? {vdd} : 0
Xbuf10 code10 0 0 vdd vdd th10 sky130_fd_sc_hd__buf_2
Bcode11 code11 0 V = v(code) > 11.5 ? {vdd} : 0
Xbuf11 code11 0 0 vdd vdd th11 sky130_fd_sc_hd__buf_2
Bcode12 code12 0 V = v(code) > 12.5 ? {vdd} : 0
Xbuf12 code12 0 0 vdd vdd th12 sky130_fd_sc_hd__buf_2
Bcode13 code13 0 V = v(code) > 13.5 ? {vdd} : 0
Xbuf13 code13 0 0 vdd vdd th13 sky130_fd_sc_hd__buf_2
Bcode14 code14 0 V = v(code) > 14.5 ? {vdd} : 0
Xbuf14 code14 0 0 vdd vdd th14 sky130_fd_sc_hd__buf_2
Bcode15 code15 0 V = v(code) > 15.5 ? {vdd} : 0
Xbuf15 code15 0 0 vdd vdd th15 sky130_fd_sc_hd__buf_2
Bcode16 code16 0 V = v(code) > 16.5 ? {vdd} : 0
Xbuf16 code16 0 0 vdd vdd th16 sky130_fd_sc_hd__buf_2
Bcode17 code17 0 V = v(code) > 17.5 ? {vdd} : 0
Xbuf17 code17 0 0 vdd vdd th17 sky130_fd_sc_hd__buf_2
Bcode18 code18 0 V = v(code) > 18.5 ? {vdd} : 0
Xbuf18 code18 0 0 vdd vdd th18 sky130_fd_sc_hd__buf_2
Bcode19 code19 0 V = v(code) > 19.5 ? {vdd} : 0
Xbuf19 code19 0 0 vdd vdd th19 sky130_fd_sc_hd__buf_2
Bcode20 code20 0 V = v(code) > 20.5 ? {vdd} : 0
Xbuf20 code20 0 0 vdd vdd th20 sky130_fd_sc_hd__buf_2
Bcode21 code21 0 V = v(code) > 21.5 ? {vdd} : 0
Xbuf21 code21 0 0 vdd vdd th21 sky130_fd_sc_hd__buf_2
Bcode22 code22 0 V = v(code) > 22.5 ? {vdd} : 0
Xbuf22 code22 0 0 vdd vdd th22 sky130_fd_sc_hd__buf_2
Bcode23 code23 0 V = v(code) > 23.5 ? {vdd} : 0
Xbuf23 code23 0 0 vdd vdd th23 sky130_fd_sc_hd__buf_2
Bcode24 code24 0 V = v(code) > 24.5 ? {vdd} : 0
Xbuf24 code24 0 0 vdd vdd th24 sky130_fd_sc_hd__buf_2
Bcode25 code25 0 V = v(code) > 25.5 ? {vdd} : 0
Xbuf25 code25 0 0 vdd vdd th25 sky130_fd_sc_hd__buf_2
Bcode26 code26 0 V = v(code) > 26.5 ? {vdd} : 0
Xbuf26 code26 0 0 vdd vdd th26 sky130_fd_sc_hd__buf_2
Bcode27 code27 0 V = v(code) > 27.5 ? {vdd} : 0
Xbuf27 code27 0 0 vdd vdd th27 sky130_fd_sc_hd__buf_2
Bcode28 code28 0 V = v(code) > 28.5 ? {vdd} : 0
Xbuf28 code28 0 0 vdd vdd th28 sky130_fd_sc_hd__buf_2
Bcode29 code29 0 V = v(code) > 29.5 ? {vdd} : 0
Xbuf29 code29 0 0 vdd vdd th29 sky130_fd_sc_hd__buf_2
Bcode30 code30 0 V = v(code) > 30.5 ? {vdd} : 0
Xbuf30 code30 0 0 vdd vdd th30 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
* Newton does not reach the next code's solution from the last one, even in 2000 iterations,
* and every code ends in gmin stepping, which finds it. So each code tries only 20 iterations
* before gmin stepping, and the first point goes straight to it: a sample takes 24 s against
* 85 s with 400 iterations, with the same levels to every printed digit.
option itl2=20
option noopiter

* TRANSFER
* One line a code, codes 0 to 31, into levels.txt in the run folder
dc vcode 0 31 1
let output = v(out)
let k = 0
while k < 32
  let level = output[k]
  if k = 0
    echo "$&k $&level" > levels.txt
  else
    echo "$&k $&level" >> levels.txt
  end
  let k = k + 1
end

let full_scale_v = output[31] - output[0]
print full_scale_v
.endc

.end
