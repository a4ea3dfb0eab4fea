* Clema DAC static transfer under mismatch
.include spice/clema_bias.spice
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
* Fine code 32, the middle code, on the trim lines
Vtc0 tc0 0 0
Vtc1 tc1 0 0
Vtc2 tc2 0 0
Vtc3 tc3 0 0
Vtc4 tc4 0 0
Vtc5 tc5 0 {vdd}

* THERMOMETER DRIVE
* The code is a swept source, and line j goes high for codes above j, so one DC sweep
* carries each code's solution into the next. In DC a kit buffer only passes a rail, so the
* lines are sources: each kit device in the deck adds to ngspice's setup, which grows faster
* than their count.
Vcode code 0 0
Bth0 th0 0 V = v(code) > 0.5 ? {vdd} : 0
Bth1 th1 0 V = v(code) > 1.5 ? {vdd} : 0
Bth2 th2 0 V = v(code) > 2.5 ? {vdd} : 0
Bth3 th3 0 V = v(code) > 3.5 ? {vdd} : 0
Bth4 th4 0 V = v(code) > 4.5 ? {vdd} : 0
Bth5 th5 0 V = v(code) > 5.5 ? {vdd} : 0
Bth6 th6 0 V = v(code) > 6.5 ? {vdd} : 0
Bth7 th7 0 V = v(code) > 7.5 ? {vdd} : 0
Bth8 th8 0 V = v(code) > 8.5 ? {vdd} : 0
Bth9 th9 0 V = v(code) > 9.5 ? {vdd} : 0
Bth10 th10 0 V = v(code) > 10.5 ? {vdd} : 0
Bth11 th11 0 V = v(code) > 11.5 ? {vdd} : 0
Bth12 th12 0 V = v(code) > 12.5 ? {vdd} : 0
Bth13 th13 0 V = v(code) > 13.5 ? {vdd} : 0
Bth14 th14 0 V = v(code) > 14.5 ? {vdd} : 0
Bth15 th15 0 V = v(code) > 15.5 ? {vdd} : 0
Bth16 th16 0 V = v(code) > 16.5 ? {vdd} : 0
Bth17 th17 0 V = v(code) > 17.5 ? {vdd} : 0
Bth18 th18 0 V = v(code) > 18.5 ? {vdd} : 0
Bth19 th19 0 V = v(code) > 19.5 ? {vdd} : 0
Bth20 th20 0 V = v(code) > 20.5 ? {vdd} : 0
Bth21 th21 0 V = v(code) > 21.5 ? {vdd} : 0
Bth22 th22 0 V = v(code) > 22.5 ? {vdd} : 0
Bth23 th23 0 V = v(code) > 23.5 ? {vdd} : 0
Bth24 th24 0 V = v(code) > 24.5 ? {vdd} : 0
Bth25 th25 0 V = v(code) > 25.5 ? {vdd} : 0
Bth26 th26 0 V = v(code) > 26.5 ? {vdd} : 0
Bth27 th27 0 V = v(code) > 27.5 ? {vdd} : 0
Bth28 th28 0 V = v(code) > 28.5 ? {vdd} : 0
Bth29 th29 0 V = v(code) > 29.5 ? {vdd} : 0
Bth30 th30 0 V = v(code) > 30.5 ? {vdd} : 0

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
