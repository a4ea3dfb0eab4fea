Design notes
============

Measured decisions for the first cut of the column, each with the run that made it. Every
figure here comes from the schematic (kit models, junction areas on every MOS, estimated
wire loads). ``signoff sim signoff/clema.toml BENCH --corner C`` is written ``BENCH@C``.

Word-line low level
-------------------

The cell alone (transmission gate, 100 fF cap_mim_m3_1, 20 fF mirror load) was swept at 85 C
at every process corner, each at its corner's supply, with the bit line at the opposite full
scale (0 V against 1.1 V, and 1.1 V against 0 V), WL at VSS and gmin at 1e-15. The table
gives the NMOS channel current, the worse of the two polarities, in pA (``make leakage``,
which runs scripts/leakage.py on benches/leakage.sp). All options have W = 0.75 um.

==================  =====  =====  =====  =====  =====
NMOS option         tt     ss     ff     sf     fs
==================  =====  =====  =====  =====  =====
L = 0.35 (drawn)    2.45   1.35   4.42   7.38   0.81
L = 0.5             2.14   1.15   3.98   5.63   0.81
L = 1               1.14   0.72   1.84   2.89   0.45
L = 2               1.37   0.89   2.13   3.17   0.59
stack 2 x 0.5       1.06   0.59   1.95   2.76   0.42
==================  =====  =====  =====  =====  =====

Every option fits the 8 pA channel budget at every corner, so we take path A: WL low is VSS
and the driver is plain CMOS on VDD. No second supply is needed, and no device sits on a
negative rail. Net junction current is 0.23 pA at every corner. The PMOS held off at VDD
leaks 3.16 pA at fs (1.62 V), over its 1 pA share, but the NMOS and PMOS peaks fall at
different corners, so the worst total on the stored node is 7.6 pA (sf) against 18 pA.

We draw the shortest option, L = 0.35. A longer NMOS leaks less but carries more channel
charge, and L = 0.5 already stores code 0 at -23 mV at ff_hot, below the -20 mV floor.
Note that the kit's leakage is not monotonic in size (L = 2 leaks more than L = 1).

Leakage budget at the hold corner
---------------------------------

The hold row's LSB is the written span V(31) - V(0) at the run's own corner and temperature,
divided by 31, not a nominal 30 mV. At ff_hot and 85 C the hold bench measured a span of
0.915 V (29.5 mV a step), not the 0.81 V that a fixed IREF would give, because the trim
transconductor carries more current at the fast corner. With low capacitance (1.78 fF/um2
and a smaller edge) the cell holds about 87 fF, plus the 20 fF mirror, so 100 us of drift
within half a step allows about 16 pA in all. The sweep's worst total at 85 C is 7.6 pA,
and the hold bench measured 0.199 LSB of drift at ff_hot and 0.226 LSB at sf_cold.

Transmission gate
-----------------

The NMOS carries the low codes alone and a low-Vt PMOS (pfet_01v8_lvt 4/0.35) the upper ones.
Worst on-resistance from 0 to 1.1 V (``make tgres``, benches/tgres.sp, tg_rmax_kohm):

==========  =======  =====
corner      -20 C    85 C
==========  =======  =====
tt          4.41     4.19
ss_cold     16.30    7.73
ff_hot      2.40     2.84
sf_cold     13.35    6.69
fs_cold     5.17     4.51
==========  =======  =====

The gate misses its 10 kOhm budget at ss_cold and sf_cold, cold, near 0.72 to 0.78 V.
A wider PMOS lowers that peak, but its channel charge is dumped only at the upper codes and
bends the pedestal against code, which goes straight into INL:

==========  ===============  ========================  =====================
PMOS W      R ss_cold -20 C  pedestal bow tt / ff_hot  code 0 at ff_hot (mV)
==========  ===============  ========================  =====================
2.5         19.7             0.14 / 0.19 LSB           -17.5
4 (drawn)   16.3             0.24 / 0.32 LSB           -16.8
6           14.4             0.37 / 0.50 LSB           -15.9
12          11.2             0.80 / 1.08 LSB           -13.3
==========  ===============  ========================  =====================

We keep W = 4. The resistance budget exists for settling, and the settling row, run at both
temperature ends at every corner, is the judge of it.

Pedestal and word-line driver
-----------------------------

``make pedestal`` (benches/pedestal.sp, one row of 16 columns through the real driver, bit
line driven through 3.3 kOhm) gives the stored value minus the bit line:

==========  =========  ==========  ====================  ==============
corner      code 0     full scale  WL/WLB skew, closing  WL fall time
==========  =========  ==========  ====================  ==============
tt          -12.7 mV   +11.3 mV    -22 ps                200 ps
ss_cold     -9.3 mV    +4.6 mV     -4 ps                 235 ps
ff_hot      -16.8 mV   +20.7 mV    -27 ps                181 ps
sf_cold     -11.2 mV   +2.7 mV     -4 ps                 191 ps
fs_cold     -10.2 mV   +18.9 mV    -2 ps                 223 ps
==========  =========  ==========  ====================  ==============

The pedestal moves by up to 37 mV from code 0 to full scale. Its linear part is a gain and
offset that the endpoint line removes, and its bend is 0.24 LSB at tt and 0.32 LSB at
ff_hot, above the 0.1 LSB share that the INL budget gives it. WL and WLB cross within 30 ps at every corner,
inside the 100 ps rule. The driver uses two stages on each side, with an always-on pass gate
standing in for the first inverter's delay on the WLB side.

DAC core
--------

The unit is a pfet_01v8 source of 15/1 (overdrive near 0.14 V), a pfet_01v8 cascode of 60/1
and a low-Vt steering pair of 2/0.35, with its own two-inverter driver that pulls down hard
and up weakly so that one switch is always on. A low-Vt cascode was tried first and gave
only 8 MOhm at ss and 85 C (see failures). The bias mirrors IREF through a cascoded
reference scaled by 1.296, and TRIM adds current through a degenerated low-Vt NMOS. With no
amplifier and no loop, no stability or start-up row applies.

DC transfer of bias, array and load at each corner (benches/dac_dc.sp, TRIM at 0.6 V):

============  ============  ========  ==================  ===========
corner, temp  full scale V  INL LSB   Rout per unit MOhm  cascode margin mV
============  ============  ========  ==================  ===========
tt 27         0.931         0.0016    285                 466
ss -20        0.951         0.0017    235                 303
ss 85         1.072         0.0038    86                  115
ff -20        0.801         0.0010    377                 796
ff 85         0.908         0.0016    298                 619
sf 85         1.023         0.0030    111                 143
fs 85         0.963         0.0030    160                 235
============  ============  ========  ==================  ===========

The source device keeps 94 to 134 mV of margin at every corner and temperature end. The
bias draws 33.5 uA at tt. Iu is 7.80, 10.0 and 16.7 uA at TRIM = 0, 0.6 and 1.2 V at tt
(-22 % and +67 %), rising at every 50 mV step. The downward range is smallest at ss and fs,
cold, at -15.9 %.

Trim
----

``make trim`` runs benches/trim.sp at tt, which writes code 31 and then code 0 into the far
cell for TRIM from 0 to 1.2 V in 0.1 V steps, and scripts/trim.py interpolates the written
span to 0.93 V. It wrote trim_v = 0.5774 V into spice/clema_trim.spice, which every bench
reads.

Column at the corners
---------------------

From ``signoff run signoff/clema.toml`` on this tree (schematic). The linearity bench writes
the 32 codes into the far cell in turn, with the trim found at typical, and judges INL against
the line through the written codes 0 and 31. The settle bench steps all 31 lines together
with the far cell's word line open, and judges each step against the cell's value 40 ns
later, with the LSB taken from that settled span.

==========  ======  ==========  ========  ==========  =============  ==========
corner      temp C  INL LSB     span V    settle ns   settle up/down  droop LSB
==========  ======  ==========  ========  ==========  =============  ==========
tt          27      0.212       0.928     10.0        10.0 / 4.2
tt          -20     0.140       0.873     8.9         8.9 / 3.9
tt          85      0.251       1.000     11.0        11.0 / 4.6     0.091
ss_cold     -20     0.097       0.942     11.9        11.9 / 5.2
ss_cold     85      0.189       1.072     14.4        14.4 / 6.2     0.043
ff_hot      -20     0.172       0.794     6.8         6.8 / 2.9
ff_hot      85      0.287       0.916     8.4         8.4 / 3.4      0.199
sf_cold     -20     0.056       0.895     9.7         9.7 / 4.2
sf_cold     85      0.203       1.022     12.2        12.2 / 4.9     0.226
fs_cold     -20     0.235       0.850     9.9         9.9 / 4.2
fs_cold     85      0.233       0.975     11.4        11.4 / 4.9     0.036
==========  ======  ==========  ========  ==========  =============  ==========

The rising step is always the slow one, because the cell charges through the gate's
high-resistance zone near mid-scale. INL is mostly the bend of the pedestal, largest hot
and at the fast corners. The column bench wrote its 16-code frame with no error at every
corner and drew 0.661 mW at tt (0.806 mW at ff_hot).

Device voltage
--------------

The column bench prints the worst |Vgs|, |Vgd| or |Vds| of every word-line driver and cell
device over the frame (stress_v): 1.878 V at tt, 1.71 to 1.72 V at the 1.62 V corners and
2.114 V at ff_hot. A run of the same deck at ff_hot that printed each pair above 1.98 V
showed that the worst pair is the off cell PMOS from its gate (WLB at VDD) to the bit line,
which dips about 0.11 V below VSS while the 31 steering switches change over: the gates of
the switches being turned on fall fast, and their gate-drain charge kicks the bit line. Code
0 stored near -17 mV and the kit buffers' overshoot of about 55 mV above VDD would each
exceed 1.98 V on their own at this corner. The row is listed as unmet.

Run time
--------

The longest run at one corner was linearity at tt and 85 C, 144 s, with eight runs sharing
the eight cores (column at tt alone took 115 s). The whole ``signoff run`` took 9 min 27 s on
eight cores, including the 30 mismatch samples and the planted fault.

Mismatch
--------

``mismatch@tt`` under the row's 30 fixed-seed samples, with the trim from typical, gave a worst
INL of 0.152 LSB (sample 26) and a worst DNL of 0.057 LSB (sample 12) in ``signoff run``. The
DC full scale spreads from 0.846 to 0.944 V over the samples, mostly from mismatch between
the reference and the units, which a per-column trim would remove.
