* Clema DAC DC transfer at one corner
.include spice/clema_bias.spice
.include benches/drivers.spice
.include spice/clema_array.spice
.include spice/clema_load.spice

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Iref iref 0 10u
Vtrim trim 0 0.6

* DAC
Xbias vdd_bias 0 iref trim tc0 tc1 tc2 tc3 tc4 tc5 pbias pcasc clema_bias
Xarray vdd 0 pbias pcasc th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 out dummy clema_array
Vsense out out_load 0 ac 0
Xload out_load dummy 0 clema_load
Xtrim vdd_bias 0 tc0 tc1 tc2 tc3 tc4 tc5 bench_trim_middle

* THERMOMETER DRIVE
Vcode0 code0 0 0
Xbuf0 code0 0 0 vdd vdd th0 sky130_fd_sc_hd__buf_2
Vcode1 code1 0 0
Xbuf1 code1 0 0 vdd vdd th1 sky130_fd_sc_hd__buf_2
Vcode2 code2 0 0
Xbuf2 code2 0 0 vdd vdd th2 sky130_fd_sc_hd__buf_2
Vcode3 code3 0 0
Xbuf3 code3 0 0 vdd vdd th3 sky130_fd_sc_hd__buf_2
Vcode4 code4 0 0
Xbuf4 code4 0 0 vdd vdd th4 sky130_fd_sc_hd__buf_2
Vcode5 code5 0 0
Xbuf5 code5 0 0 vdd vdd th5 sky130_fd_sc_hd__buf_2
Vcode6 code6 0 0
Xbuf6 code6 0 0 vdd vdd th6 sky130_fd_sc_hd__buf_2
Vcode7 code7 0 0
Xbuf7 code7 0 0 vdd vdd th7 sky130_fd_sc_hd__buf_2
Vcode8 code8 0 0
Xbuf8 code8 0 0 vdd vdd th8 sky130_fd_sc_hd__buf_2
Vcode9 code9 0 0
Xbuf9 code9 0 0 vdd vdd th9 sky130_fd_sc_hd__buf_2
Vcode10 code10 0 0
Xbuf10 code10 0 0 vdd vdd th10 sky130_fd_sc_hd__buf_2
Vcode11 code11 0 0
Xbuf11 code11 0 0 vdd vdd th11 sky130_fd_sc_hd__buf_2
Vcode12 code12 0 0
Xbuf12 code12 0 0 vdd vdd th12 sky130_fd_sc_hd__buf_2
Vcode13 code13 0 0
Xbuf13 code13 0 0 vdd vdd th13 sky130_fd_sc_hd__buf_2
Vcode14 code14 0 0
Xbuf14 code14 0 0 vdd vdd th14 sky130_fd_sc_hd__buf_2
Vcode15 code15 0 0
Xbuf15 code15 0 0 vdd vdd th15 sky130_fd_sc_hd__buf_2
Vcode16 code16 0 0
Xbuf16 code16 0 0 vdd vdd th16 sky130_fd_sc_hd__buf_2
Vcode17 code17 0 0
Xbuf17 code17 0 0 vdd vdd th17 sky130_fd_sc_hd__buf_2
Vcode18 code18 0 0
Xbuf18 code18 0 0 vdd vdd th18 sky130_fd_sc_hd__buf_2
Vcode19 code19 0 0
Xbuf19 code19 0 0 vdd vdd th19 sky130_fd_sc_hd__buf_2
Vcode20 code20 0 0
Xbuf20 code20 0 0 vdd vdd th20 sky130_fd_sc_hd__buf_2
Vcode21 code21 0 0
Xbuf21 code21 0 0 vdd vdd th21 sky130_fd_sc_hd__buf_2
Vcode22 code22 0 0
Xbuf22 code22 0 0 vdd vdd th22 sky130_fd_sc_hd__buf_2
Vcode23 code23 0 0
Xbuf23 code23 0 0 vdd vdd th23 sky130_fd_sc_hd__buf_2
Vcode24 code24 0 0
Xbuf24 code24 0 0 vdd vdd th24 sky130_fd_sc_hd__buf_2
Vcode25 code25 0 0
Xbuf25 code25 0 0 vdd vdd th25 sky130_fd_sc_hd__buf_2
Vcode26 code26 0 0
Xbuf26 code26 0 0 vdd vdd th26 sky130_fd_sc_hd__buf_2
Vcode27 code27 0 0
Xbuf27 code27 0 0 vdd vdd th27 sky130_fd_sc_hd__buf_2
Vcode28 code28 0 0
Xbuf28 code28 0 0 vdd vdd th28 sky130_fd_sc_hd__buf_2
Vcode29 code29 0 0
Xbuf29 code29 0 0 vdd vdd th29 sky130_fd_sc_hd__buf_2
Vcode30 code30 0 0
Xbuf30 code30 0 0 vdd vdd th30 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
op
let supply = v(vdd)
set high = "$&supply"

* TRANSFER
setplot const
let levels = vector(32)
let k = 0
while k < 32
  let j = 0
  while j < 31
    if j < k
      alter vcode$&j dc = $high
    else
      alter vcode$&j dc = 0
    end
    let j = j + 1
  end
  op
  let level = v(out)
  set level = "$&level"
  setplot const
  let levels[k] = $level
  let k = k + 1
end

let full_scale_v = levels[31] - levels[0]
let lsb = full_scale_v / 31
let inl_lsb = vecmax(abs((levels - levels[0]) / lsb - vector(32)))
let dnl_lsb = vecmax(abs((levels[1,31] - levels[0,30]) / lsb - 1))
print full_scale_v inl_lsb dnl_lsb

* FULL SCALE OPERATING POINT
op
let bias_ua = -1e6 * i(vdd_bias)
print bias_ua

* Output resistance of one unit, from the whole array at 1 Hz
alter vsense ac = 1
ac lin 1 1 1
let rout_mohm = 31e-6 * abs(v(out) / i(vsense))
print rout_mohm
alter vsense ac = 0

* TRIM
alter vtrim dc = 0
op
let current = 1e6 * i(vsense) / 31
set current0 = "$&current"
alter vtrim dc = 0.6
op
let current = 1e6 * i(vsense) / 31
set current06 = "$&current"
alter vtrim dc = 1.2
op
let current = 1e6 * i(vsense) / 31
set current12 = "$&current"
setplot const
let iu_trim0_ua = $current0
let iu_trim06_ua = $current06
let iu_trim12_ua = $current12
print iu_trim0_ua iu_trim06_ua iu_trim12_ua

* Smallest rise of Iu over a 50 mV trim step, positive when monotonic
dc vtrim 0 1.2 0.05
let iu = 1e9 * i(vsense) / 31
let trim_step_min_na = vecmin(iu[1,24] - iu[0,23])
print trim_step_min_na
.endc

.end
