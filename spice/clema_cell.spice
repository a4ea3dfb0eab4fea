.subckt clema_cell BL WL WLB MIR VDD VSS
* NMOS 0.75/0.35: the shortest length that still holds the channel under
* 8 pA at 85 C at every corner (7.4 pA at sf). Its channel charge sets the
* code-0 pedestal (charge goes as W*L, conductance as W/L), so short and
* narrow keeps code 0 above -20 mV at ff_hot (-16.8 mV) while carrying the
* low codes alone (2.3 kOhm at 0 V at ss, 1.62 V, -20 C). L = 0.5 would
* leak less (5.6 pA) but store code 0 at -23 mV at ff_hot. The width sits
* mid-bin (0.55 to 1 um); narrower leaks more in this kit.
XMN BL WL MIR VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.35
+ ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* PMOS 4/0.35 low-Vt (a standard-Vt PMOS leaves 100 kOhm and more at ss,
* -20 C): it carries the mid-scale zone (0.7 to 0.8 V) where both devices
* are weak at 1.62 V and -20 C. Wider lowers that peak (16.3 kOhm at
* ss_cold here, 11.2 kOhm at W = 12) but its channel charge, dumped only
* above about 0.5 V, bends the pedestal against code: 0.32 LSB at ff_hot
* for W = 4, 0.69 for W = 8, 1.08 for W = 12. The peak costs about 1 ns of
* settling at ss_cold (5.5 ns against 4.5 ns at W = 12).
* W = 4 sits mid-bin (3 to 5 um); W = 2.5 leaks twice as much at fs.
* Held off at VDD it leaks 3.2 pA at fs, 85 C, 1.62 V (sf and fs do not
* add: the NMOS leaks at sf, the PMOS at fs).
XMP BL WLB MIR VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 100 fF: (6.92 + 0.15)^2 um2 at 2 fF/um2; top plate (c0) on MIR.
XC MIR VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends clema_cell
