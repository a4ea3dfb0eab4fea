Design notes
============

Measured decisions for the column, each with the run that made it. Figures come from the
schematic (kit models, junction areas on every MOS, estimated wire loads) unless a section
says they come from the extracted array. ``signoff sim signoff/clema.toml BENCH --corner C`` is written ``BENCH@C``.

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
negative rail. Net junction current is 0.57 pA at every corner with the cell's charge-
cancelling dummies (0.23 pA before them). The PMOS held off at VDD leaks 3.16 pA at fs
(1.62 V), over its 1 pA share, but the NMOS and PMOS peaks fall at different corners, so the
worst total on the stored node is 7.96 pA (sf) against 18 pA.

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
within half a step allows about 16 pA in all. The sweep's worst total at 85 C is 7.96 pA.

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

Pedestal and its cancellation
-----------------------------

The first cut stored the bit line minus the transmission gate's channel charge. ``make
pedestal`` (benches/pedestal.sp, one row of 16 columns through the real driver, bit line
driven through 3.3 kOhm) gave the stored value minus the bit line:

==========  =========  ==========  ===========
corner      code 0     full scale  bend
==========  =========  ==========  ===========
tt          -12.7 mV   +11.3 mV    0.24 LSB
ss_cold     -9.3 mV    +4.6 mV     0.11 LSB
ff_hot      -16.8 mV   +20.7 mV    0.32 LSB
sf_cold     -11.2 mV   +2.7 mV
fs_cold     -10.2 mV   +18.9 mV
==========  =========  ==========  ===========

The linear part of the pedestal is a gain and offset that the endpoint line removes, but its
bend was most of the INL, and code 0 below VSS put more than 1.98 V across the off PMOS at
ff_hot. The cell now carries a dummy device for each gate device, source and drain on MIR,
gated in the opposite phase, so each dummy forms its channel from MIR as its partner
releases charge onto it. We ran the pedestal bench with the dummies sized as below (first cut
word-line driver, so the WL fall time is about 260 ps):

======================================  ===============  =================  ==============
NMOS / NMOS dummy, PMOS dummy 2/0.35    code 0 tt, ff    full scale tt, ff  bend tt, ff
======================================  ===============  =================  ==============
0.84/0.35 and 0.42/0.35 (half size)     -2.3, -3.4 mV    0.0, +0.5 mV       0.031, 0.029
0.75/0.35 and 0.42/0.35                 -0.4, -0.9 mV    +0.4, +1.2 mV      0.026, 0.025
0.75/0.35 and 0.42/0.45                 +2.8, +3.1 mV    +1.0, +2.5 mV      0.028, 0.029
0.75/0.35 and 0.5/0.35 (drawn)          +2.0, +2.1 mV    +1.2, +2.5 mV      0.028, 0.028
======================================  ===============  =================  ==============

An exactly half-size dummy leaves code 0 a few mV below VSS, because the NMOS leaves a little
more than half its channel on the stored node at these edges. We keep the first cut's NMOS,
whose leakage was chosen above, and take a 0.5/0.35 dummy, the smallest in the table that
stores code 0 above VSS. The dummies add the gates of 15 more cells to each word line, so the
row's lumped load carries them too (spice/clema_row.spice).

The tables in this section came from a pedestal bench whose bit lines carried 30 fF behind
3.3 kOhm. The column's bit line carries about 0.8 pF behind 3 kOhm (the load, the tails of the
on units, 16 cells and the wire), and the bench now does too. With the schematic cell,
``pedestal@tt`` went from +2.5 to +4.6 mV at code 0 and from 0.021 to 0.018 LSB of bend. With
the drawn cell, in the run of 2ab8165, code 0 is stored at +2.7 (ss_cold) to +3.9 mV (ff_hot)
and the bend is at most 0.026 LSB (ff_hot).

Word-line driver
----------------

The dummies slow WL's fall from about 200 ps to 260 to 330 ps and widen the WL/WLB skew to
about -55 ps. The WL driver's NMOS went from 1 to 1.4 um, and the first stage and the pass
gate T from minimum size to four times it, which also loads the kit buffer that drives WLE and
lowers its overshoot above VDD (see Device voltage). ``make pedestal`` with the drawn cell and
driver:

==========  =======  ==========  ==========  ====================  ============
corner      code 0   full scale  bend        WL/WLB skew, closing  WL fall time
==========  =======  ==========  ==========  ====================  ============
tt          +2.5 mV  +1.2 mV     0.021 LSB   -14 ps                195 ps
ss_cold     +2.0 mV  +0.4 mV     0.018 LSB   0 ps                  224 ps
ff_hot      +3.0 mV  +2.5 mV     0.020 LSB   -17 ps                184 ps
==========  =======  ==========  ==========  ====================  ============

WL and WLB cross within 20 ps, inside the 100 ps rule.

DAC core
--------

This section describes the unit with a separate cascode, up to commit c9e4678; the steering
switch became the cascode in commit 8c78826 (see A faster column).

The unit is a pfet_01v8 source of 15/1 (overdrive near 0.14 V), a pfet_01v8 cascode of 20/0.5
in two fingers and a low-Vt steering pair of 1.5/0.35, with its own two-inverter driver that
pulls up weakly so that one switch is always on. A low-Vt cascode was tried first and gave
only 8 MOhm at ss and 85 C (see failures). The bias mirrors IREF through a cascoded
reference scaled by 1.296, and TRIM adds current through a degenerated low-Vt NMOS. PBIAS and
PCASC are decoupled to VDD by 2 pF each. With no amplifier and no loop, no stability or
start-up row applies.

DC transfer of bias, array and load at each corner, TRIM at 0.6 V (``make dac``:
benches/dac_dc.sp on the extracted array and load, and benches/dac_margin.sp for the margins,
which need the schematic's device probes):

============  ============  ========  ==================  ================
corner, temp  full scale V  INL LSB   Rout per unit MOhm  margin mV
                                                          source / cascode
============  ============  ========  ==================  ================
tt -20        0.881         0.0028    140                 112 / 503
tt 85         0.999         0.0046    109                 147 / 311
ss -20        0.959         0.0041    98                  104 / 258
ss 85         1.083         0.0092    29                  137 / 60
ff -20        0.794         0.0021    178                 119 / 753
ff 85         0.904         0.0030    152                 154 / 569
sf -20        0.907         0.0027    117                 104 / 272
sf 85         1.026         0.0066    47                  139 / 96
fs -20        0.852         0.0044    109                 108 / 380
fs 85         0.968         0.0060    78                  142 / 180
============  ============  ========  ==================  ================

The source device keeps 104 to 154 mV of margin at every corner and temperature end. The
bias draws 30.6 to 37.0 uA. Iu rises with TRIM at every 50 mV step, but at -20 C the
smallest rise is below 0.003 nA, so part of the range is nearly flat there. TRIM = 0 still
gives -15.8 % at ss and -20 C, the smallest downward range.

The same deck on the schematic array gave 1.073 V, 35 MOhm and a 69 mV cascode margin at ss
and 85 C. A cross-check on the schematic with the new load gives nearly the drawn figures, so
the move comes from the load's model (res_high_po_2p85 at 25.08 um in place of the generic
device at 1 um), whose corners spread 6 to 10 mV wider at full scale. Extraction of the array
adds 1 to 4 MOhm of Rout and 0.3 mV of full scale. The INL at ss and 85 C is 0.0092 LSB.

Trim
----

``make trim`` runs benches/trim.sp at tt, which writes code 31 and then code 0 into the far
cell for TRIM from 0 to 1.2 V in 0.1 V steps, and scripts/trim.py interpolates the written
span to 0.93 V. It wrote 0.5774 V in the first cut and 0.6006 V with the repaired unit, both
on the schematic. On the drawn column (extracted array, load and cells) it writes 0.6012 V,
which spice/clema_trim.spice held. The bias with its fine trim, drawn and extracted, needs
0.6114 V for the same written span with the fine code at 32. The redrawn bias of the faster
column needs 0.6107 V, which the file now holds and every bench reads.

Fine gain trim
--------------

The bias now holds a ratio stage of its own between IREF and the reference diode. IREF and
the coarse TRIM current (about 13 uA) run a first diode of twelve PMOS units of 4/8 um. Eleven
units give the fixed copy, which an NMOS pair mirrors 1 to 4 into the reference. The other 63
units are the fine trim's sources: one, two and four units for bits 0 to 2, and seven equal
segments of eight units that the upper three bits turn on in thermometer order. Their sum runs
an NMOS diode of fifteen 8/16 um fingers, and two 7.8/16 um fingers take its share into the
reference. Code 32 adds about the twelfth unit back, so the column's full scale at code 32 is
set by TRIM as before, to within about one step. The reference stack runs at four times its
old current (77.76/1 um source in five fingers), which halves its own mismatch.

The sizes came out of these runs of ``trim_transfer`` (one unit's current against the 64 codes,
30 samples, tt, ss_cold and ff_hot), first on the schematic:

====================================================  ===========  ===========  ================
Fine stage                                            step_max %   step_min %   reach_up % (min)
====================================================  ===========  ===========  ================
2/16 um units, single devices (tt, nominal)           0.299        0.126        8.11
4/8 um units, binary groups of units, 31 : 4 (tt)      0.288        0.221        7.98
as above, 30 : 4                                       0.297        0.219        8.07
segments for the upper three bits                      0.292        0.243        8.06
long NMOS pairs, 60 : 8 division                       0.293        0.246        8.20
drawn, fingers 15 x 8 um : 2 x 8 um (extracted)        0.303        0.244        8.30
drawn, fingers 15 x 8 um : 2 x 7.8 um (extracted)      0.296        0.238        8.10
as above, compacted (extracted, sign-off run)          0.290        0.245        8.12
====================================================  ===========  ===========  ================

- The last row comes from ``signoff run signoff/clema_bias.toml`` in the clean ``.ci/run``
  named under Run time, at all three corners. The rows with samples of the bias's
  configuration named no corners until then, and such rows run at typical alone (see
  failures), so the rows above it were read from ``signoff sim`` runs whose corners this
  file does not record.
- The first row comes from the bias bench, through the array and load, without mismatch.
  Groups drawn as single wide devices gave steps from 0.13 to 0.30 % even without mismatch,
  because the models give a 2 um device more current per um than a 64 um one. Every group is
  now made of the same unit.
- With binary groups the carry from code 31 to 32 trades 32 units for 31 and its spread set
  the largest step. With segments a carry trades eight units for seven, and the largest step
  fell by a third of its excess.
- The step has to sit between 8/31 = 0.258 % (the reach up has only 31 steps) and the 0.3 %
  limit, so both rows are met with about 1.3 % to spare on the extracted bias. The output
  fingers of 7.8 um set the step there, because the drawn 8 um pair came out 1.4 % higher
  than the schematic's single wide devices.

The unit device first was 2/16 um, which put the first diode's Vsg at 1.52 V at tt and left no
headroom for the coarse trim at 1.62 V. The 4/8 um unit has the same area and sits at about
1.3 V at ss_cold (IREF at 0.29 V).

Where the column's spread comes from
------------------------------------

A scratch deck (the gain_trim deck with a sense source between the array and the load, 30
samples at tt, drawn bias, array and load) split the untrimmed full scale's spread. Its sigma
over mean is 0.87 %, of which the array's current is 0.88 % and the load's resistance 0.24 %.
Before the reference was enlarged the same spread was 1.56 to 1.85 %. The load's share
follows temperature and corner as every column's does, so only the current's share leaves a
residual after trim, about ``|k - 1|`` of it.

Gain-trim search
----------------

The command bench ``gain_trim`` (scripts/gain_trim.py on benches/gain_trim.sp) simulates the
drawn bias, array and load, in that order, for one mismatch sample a run. At tt and 27 C it
checks the sample's span at code 32 against the table's fingerprint, searches the code by
halving the code range from 32, as a production test would, and prints the error of the
committed code. At every corner it applies the committed code and reads both ends of the
temperature range from one DC sweep of temperature.

- A first version swept all 64 codes in one DC analysis. Every carry sent ngspice into gmin
  stepping on the whole array, and a run took 40 to 50 s. The search takes 9 operating
  points and a run takes about 8 s.
- For sample 1 at tt, the temperature sweep gave the same spans as decks run at -20 C and
  85 C (0.8823464 and 0.9959889 V trimmed, 0.9091168 and 1.026383 V untrimmed), to every
  printed digit.
- ``option itl2=400`` did not help the mismatch bench. Its DC sweep still falls into gmin
  stepping at every code, and with the kit's compatibility mode an operating point per code
  was as slow. With the drawn bias a sample took 85 s alone. Newton does not reach the next
  code's solution from the last one even in 2000 iterations (a scratch sweep of four codes,
  sample 1 at tt), with the array and load on an ideal bias as well, while gmin stepping
  always finds it. The bench now gives Newton 20 iterations before gmin stepping and sends
  the first point straight to it (``option itl2=20``, ``option noopiter``): 24 s a sample,
  with the same 32 levels to every printed digit. Ramping the lines over a finer sweep made it
  far slower (9.5 minutes), because every point then needed gmin stepping.

``make trim-codes`` first runs the deck without mismatch for the target span at code 32, then
searches 30 samples, and writes tests/cases/trim_codes.txt through scripts/trim_codes.py.
With the drawn bias the target is 0.933213 V and the codes run from 24 to 38. Run
``gain_trim`` at the five corners on the compacted bias layout (``signoff sim
signoff/clema.toml gain_trim --corner tt,ss_cold,ff_hot,sf_cold,fs_cold``, drawn bias, array
and load extracted, the table of tests/cases/trim_codes.txt as committed with 5d79580):

==========  ===================  ===================  ===================  ===================
corner      untrimmed -20 C      trimmed -20 C        untrimmed 85 C       trimmed 85 C
==========  ===================  ===================  ===================  ===================
tt          1.010 %              0.141 %              0.810 %              0.124 %
ss_cold     1.019 %              0.151 %              0.814 %              0.114 %
ff_hot      0.997 %              0.131 %              0.801 %              0.137 %
sf_cold     0.999 %              0.133 %              0.803 %              0.132 %
fs_cold     1.020 %              0.151 %              0.816 %              0.115 %
==========  ===================  ===================  ===================  ===================

Each is sigma (of the sample) over mean of the DC span over the 30 samples. The row allows
0.27 %. At tt every committed code equals the searched one and lies within 0.041 LSB of the
target (row 0.1 LSB). The trim takes the spread down about seven times at -20 C and six times
at 85 C. A step of 0.27 % leaves a sigma of about 0.08 % at 27 C (an error spread evenly over
one step), and the rest comes from each sample's gain error moving with temperature and
corner, which a code found at tt and 27 C cannot follow.

``make trim-column`` (scripts/trim_column.py on benches/trim_column.sp, the whole column with
the drawn bias, array, load and cells, tt and 27 C) searches, in one deck and so under one
draw, the code on the bit line's DC span against 0.933213 V, as a production test would, and
the code on the span written into the far cell against the 0.93 V that TRIM was set for. For
the first four samples:

======  ============  =============  ==================  ====================================
sample  line code     written code   line span, code 32  written span at the line code
======  ============  =============  ==================  ====================================
1       37            37             0.921887 V          0.930800 V (+0.027 LSB)
2       25            26             0.950383 V          0.928192 V (-0.060 LSB)
3       35            35             0.926223 V          0.929117 V (-0.029 LSB)
4       30            30             0.938107 V          0.929375 V (-0.021 LSB)
======  ============  =============  ==================  ====================================

The code that the bit line's DC span gives is the written span's own in three samples and one
step away in the fourth, and every written span at it lies within 0.06 LSB of the target. The
first version of this search compared the code table's entry for a seed with the column deck at
that seed, which draws differently (see failures).

Trim hold-off
-------------

This section describes the bias before its fine sources steered into a dump node; see A faster
column for the hold-off of 128 clocks that followed.

A new fine code moves the whole bias, and no frame may start until the full scale has settled.
The design sweep ``trim_settle`` (benches/trim_settle.sp: drawn bias, array and load, every
unit on, the fine code stepped 32 to 0 to 63 to 32 through kit buffers, 2 us apart) gives the
time after each step at which the full scale last lies 0.1 % (0.03 LSB at code 31) away from
its final level, and the largest excursion on the way:

===================  =================  =================  =================
corner, temp         32 to 0            0 to 63            63 to 32
                     ns (peak %)        ns (peak %)        ns (peak %)
===================  =================  =================  =================
tt 27                1139 (11.5)        1094 (32.0)        1122 (12.8)
ss_cold -20          1102 (11.7)        1062 (30.1)        1087 (13.1)
ss_cold 85           1240 (10.8)        1196 (25.6)        1220 (12.1)
ff_hot -20           1041 (12.2)        997 (34.6)         1028 (13.6)
ff_hot 85            1190 (11.1)        1128 (30.6)        1152 (12.3)
sf_cold -20          1056 (11.5)        1022 (30.6)        1044 (12.8)
sf_cold 85           1190 (10.6)        1153 (26.4)        1174 (11.9)
fs_cold -20          1090 (12.0)        1047 (33.4)        1075 (13.3)
fs_cold 85           1223 (10.9)        1182 (26.3)        1201 (12.1)
===================  =================  =================  =================

(``signoff sim signoff/clema.toml trim_settle --corner tt``, and ``--corner
ss_cold,ff_hot,sf_cold,fs_cold --at temp=-20,85``.) Every step returns to the same level at
code 32 to within 0.0013 %. The plan's hold-off of 48 clocks (240 ns) would start a frame with
the full scale still 10.7 % low at ss_cold and 85 C, so the sequencer holds busy for 256 clocks
(1.28 us), 40 ns more than the slowest step. A trim write is made once at power-up or after a
production test, so the longer hold-off costs no frame time.

The waveforms point to one cause for the slow tail and the kick. The first diode's gate, the IREF pin, also drives
the gates of the 74 other 4/8 um unit devices, 86 in all and about 2,750 um2 of gate, and a
switch that turns its sources off lets their drains rise toward VDD, which pulls that node
through their gate-drain capacitance. The node then recovers with a time constant of about 190
ns at ss_cold and 85 C (read off the 32 to 0 step, 0.41 % at 1000 ns and 0.13 % at 1200 ns).
Steering the fine sources into a dump node, as the array steers its units, would keep every
drain where it is and remove most of the kick; it is the next step for this block.

Column at the corners
---------------------

From the ``signoff run signoff/clema.toml`` in the ``.ci/run`` of commit 2ab8165 on a clean
clone, with the array, the load and the cells drawn and extracted and the bias, the word-line
drivers and the kit buffers on the schematic. The linearity bench writes the 32 codes into the
far cell in turn, with the trim found at typical, and judges INL against the line through the
written codes 0 and 31. The settle bench steps all 31 lines together with the far cell's word
line open, and judges each step against the DC level of codes 0 and 31 with the word line
open, with the LSB taken from that span.

==========  ======  ========  ========  ==============  ==========
corner      temp C  INL LSB   span V    settle ns       droop LSB
                                        (up / down)
==========  ======  ========  ========  ==============  ==========
tt          27      0.011     0.930
tt          -20     0.014     0.879     8.4 / 5.6
tt          85      0.013     0.996     9.8 / 6.5       0.113
ss_cold     -20     0.012     0.957     11.1 / 7.4
ss_cold     85      0.017     1.081     12.6 / 8.4      0.078
ff_hot      -20     0.019     0.792     6.4 / 4.4
ff_hot      85      0.022     0.901     7.7 / 5.0       0.181
sf_cold     -20     0.012     0.905     9.5 / 6.0
sf_cold     85      0.017     1.023     10.4 / 6.8      0.214
fs_cold     -20     0.015     0.849     9.1 / 6.0
fs_cold     85      0.015     0.964     10.1 / 6.8      0.082
==========  ======  ========  ========  ==============  ==========

The rising step is always the slow one, because the cell charges through the gate's
high-resistance zone near mid-scale. With the pedestal cancelled, INL is at most 0.022 LSB
(0.287 LSB in the first cut). The column bench wrote its 16-code frame with no error at every
corner and drew 0.721 mW at tt (0.881 mW at ff_hot).

Against the run of d7685c7, which had only the array drawn, settling is 1.2 ns slower at
ss_cold and 85 C (12.6 ns against 11.4 ns) and now misses the 12 ns stretch row there. The
drawn cell's stored node carries its wiring (about 4 fF more than the schematic's junctions),
and the drawn bit line carries 41 fF along the cells and 24.5 fF from the array to the first
cell, against the 30 fF estimate. Only about 0.1 ns of the 1.2 ns comes from judging against
the true final level (see below). The hold drift grew from 0.178 to 0.214 LSB at sf_cold,
because Magic gives each dummy the whole of MIR's diffusion area as well as its own, 4.93 um2
of junction on MIR against 2.83 um2 drawn, which overstates the junction leakage. INL fell from
0.027 to 0.022 LSB with the pedestal bench's new load and the drawn cell.

Settling against the true final level
--------------------------------------

The settle bench used to judge each step against the cell's value 40 ns after the edge. A slow
tail of the bias lines would then have moved that reference with it. settle.sp now ends with
two operating points, codes 0 and 31 with the word line open, and writes their levels to
settle_final.txt, which the settling measure and the model's tau fit read. From the same
waveforms of the run above, judged both ways:

==========  ======  ====================  ==============  ===================
corner      temp C  final minus 40 ns     settle ns,      settle ns,
                    value, code 31 (mV)   40 ns value     true final
==========  ======  ====================  ==============  ===================
tt          85      0.45                  9.74            9.82
ss_cold     85      0.62                  12.50           12.63
ff_hot      85      0.37                  7.64            7.70
sf_cold     85      0.45                  10.36           10.44
fs_cold     85      0.44                  10.06           10.13
==========  ======  ====================  ==============  ===================

The rising step is still 0.3 to 0.6 mV (about 0.02 LSB) short of its final level 40 ns after
the edge, and judged against the true level it settles 0.06 to 0.13 ns later, about 1 %. The
falling step's levels agree to 0.01 mV. No bias tail worth 0.5 LSB is left at 20 ns.

Array layout
------------

layout/clema_array.tcl draws the array in Magic from the kit's device generators (``make
layout``). Each unit is one tile of 7.81 um by 23.31 um holding its source, cascode, switch
pair and driver. The 31 units and one spare fill a 4 by 8 grid inside a ring of dummy tiles,
6 by 10 tiles in all, and the block measures 107.9 um by 153.9 um (16,525 um2 by the sign-off's
count). Dummy tiles and the spare are whole units with the source gate at VDD and every other
pin at VSS, so every unit has the same neighbours. Units 2m and 2m+1 sit point-symmetric
about the centre, and units 30 and the spare take two of the four centre slots. Rows from the
bottom, left to right:

===  ==  ==  ==  ==  ==  ==  ==  ==
row  slots
---  ------------------------------
0    22  4   13  19  29  0   25  11
1    27  9   2   S   20  14  6   16
2    17  7   15  21  30  3   8   26
3    10  24  1   28  18  12  5   23
===  ==  ==  ==  ==  ==  ==  ==  ==

Every tile row carries metal 4 tracks for its eight thermometer lines, grouped between VSS
and VDD shields away from the PBIAS, PCASC, OUT and DUMMY tracks, and each riser on metal 3
runs only from its device to its own track. A VDD plate on metal 3 covers the source and
cascode gates. Only the via to a tile's own thermometer track differs from tile to tile.

The first drawn routing ran every riser across the whole tile (see failures). The extracted
coupling between nets, summed over the array, before and after:

=========================  ========  =======
nets                       before    after
=========================  ========  =======
PBIAS to thermometer       91.9 fF   0.3 fF
PCASC to thermometer       21.7 fF   0.8 fF
OUT to thermometer         71.7 fF   5.9 fF
OUT to DUMMY               76.1 fF   8.7 fF
OUT to PCASC               45.7 fF   0.6 fF
OUT, all                   273 fF    92 fF
DUMMY, all                 266 fF    108 fF
=========================  ========  =======

Settling still reacts to a few fF from the thermometer lines into PBIAS: at 2.5 fF the settle
bench at ss_cold and 85 C gave 12.1 ns, and with the source gate fully shielded 11.4 ns.
``tail_cap`` on the extracted array gives 20.6 fF a tail at that corner (17.7 fF on the
schematic).

Extraction is capacitance only, so the IR drop of the rails was estimated by hand, with metal 4
at 0.047 Ohm/sq. Each tile row has a 2 um VDD rail on metal 4, 99 um between the 6 um VDD
straps at its two ends (about 2.3 Ohm), and its eight units draw at most 80 uA from it, so a
row's middle sits 19 to 32 uV below its ends. The straps add about 7 uV between rows, so two
units differ by at most about 20 uV. At 0.13 V of overdrive, gm/I is about 15 /V, so that is
0.03 % of a unit, under 0.001 LSB for one unit and under 0.01 LSB if 15 units' errors added,
against the 0.05 LSB allowed. Fed from one side only, the VDD buses would add a gradient of
up to about 60 uV across the array, which the common centroid cancels to first order. PBIAS
carries only gate leakage, so it has no static drop.

Pixel cell layout
-----------------

layout/clema_cell.tcl draws the cell as a tile of 10.8 um by 10.8 um (116.6 um2) that abuts on
all four sides. BL runs vertically on metal 2 (0.14 um), WL and WLB horizontally on metal 1
(0.14 um), and VSS and VDD on 0.5 um metal 1 rails along the bottom and top edges, over their
taps. The two NMOS sit above the VSS rail and the two low-Vt PMOS in an nwell band below the
VDD rail, all under the capacitor. The pass devices share the bit line's column, and each
dummy reaches its far word line on a local-interconnect jumper. The MIM capacitor's bottom
plate is one VSS sheet of metal 3 over the whole tile, which carries on into the neighbours
and screens MIR from the bit lines below it. MIR leaves the devices on local interconnect and
rises on metal 2 at x = 6.4 um, half a pitch from its own bit line and from the next column's,
between a VDD and a VSS strap on metal 2, to a landing in a hole of the metal 3 plate. The
pitch is set by capm.11, which keeps that landing 1.34 um from the capacitors above and below.

Magic keeps capm on a plane above every metal, so it counted the metal 4 that covered the
whole capacitor as 5.5 fF to the bottom plate, though the top plate lies between them. Metal 4
now covers only a row of three contacts under the riser and one contact under the MIR port at
the capacitor's centre. The extracted wiring capacitance of MIR to VSS fell from 8.15 to
2.83 fF, and the neighbouring cells' MIR to MIR coupling from 0.14 to below 0.01 fF.

Extracted wiring capacitance of one tile (``signoff extract signoff/clema_cell.toml``):

=====  =======  ==============================================
net    total    largest parts
=====  =======  ==============================================
BL     2.45 fF  VSS 1.65, VDD 0.42, MIR 0.18, WLB 0.11, WL 0.09
WL     2.35 fF  VSS 1.03, WLB 0.75, MIR 0.26, VDD 0.22, BL 0.09
WLB    2.33 fF  WL 0.75, VDD 0.66, VSS 0.63, MIR 0.18, BL 0.11
=====  =======  ==============================================

The patch of 3 x 3 drawn tiles (clema_patch, 1049.8 um2) passes DRC in KLayout and Magic and
matches its schematic of nine cells, so the tile abuts on every side. Its bench holds MIR11,
the centre cell, at mid-scale with every word line shut and drives each bit line in turn
with 1 V of AC. The coupling into MIR11 is 0.178 fF from its own bit line, 0.007 fF from the
column to the right and none from the left, 0.185 fF in sum against the budget of 0.4 fF
(3 mV at a full-scale swing on about 123 fF). The first drawing coupled 0.71 fF from its own
bit line (see failures).

In the patch run of the clean ``.ci/run`` of 71e0c2c, the coupling into the centre cell's
MIR is 0.177 fF from its own bit line, 6.6 aF from the right one and exactly 0 from the left
one at tt and 85 C: the extracted patch netlist (``ext2spice cthresh 0``) holds no
capacitance between BL0 and MIR11 at all, so the zero is Magic's extraction, not the bench.

Bias layout
-----------

layout/clema_bias.tcl draws the bias from the kit's generators in 158.9 um by 135.6 um
(21,563 um2). The 86 PMOS units of 4/8 um (twelve of the first diode, eleven of the fixed copy,
one, two and four for bits 0 to 2, and seven segments of eight) sit on a 7 by 13 grid inside a
ring of dummy units, point-symmetric about bit 0 in the centre except for three units of the
fixed copy, whose own centroid is the centre. The NMOS pairs are rows of 8/16 um fingers: the
fine pair's 15 diode and 2 output fingers with one dummy in two rows of nine, and the main
pair's 2 and 8 in two rows of five. The reference source is five fingers near the unit's own
width (see failures), under a 24-finger cascode, and the two 32 by 32 um MIM decoupling caps
lie over the unit grid. A first placement was larger; compacting it moved the extracted trim
steps by less than 0.01 %.

From ``signoff run signoff/clema_bias.toml`` in the clean ``.ci/run`` named under Run time
(30 samples at tt, ss_cold and ff_hot, extracted): no DRC error in KLayout or Magic, LVS match
(71 devices after parallel merging), largest step 0.290 % (ss_cold), smallest step 0.245 %
(ss_cold), reach at least 8.41 % down and 8.12 % up (ss_cold), and full scale 0.9329 V at tt
with the committed TRIM (row bias_full_scale, 0.915 to 0.945 V). The planted fault
bias_trim_bits, which swaps the switch gates of bits 0 and 1 in the layout script, fails
trim_step.

Load layout
-----------

The kit's generator draws res_high_po only at fixed widths, so the 1 um load became a 2.85 um
strip (res_high_po_2p85), which halves the body mismatch and the share of the heads (5 %)
against a 1.41 um strip. 25.08 um gives 2999.8 Ohm at tt with heads and contacts, on both OUT
and DUMMY, in the schematic and the extraction. layout/clema_load.tcl places four strips in
one generated cell with its p+ guard ring: a dummy, OUT, DUMMY and a dummy, with the outer
dummies shorted to VSS. The block measures 14.4 um by 31.4 um (452.5 um2), and OUT and DUMMY
each carry 1.5 fF to VSS and 0.44 fF to each other.

Wire loads after drawing
------------------------

A drawn tile holds the capacitance of the wires that cross it, so the column keeps only the
wires that no tile holds, and their numbers come from the drawn tiles:

- The bit line from the array to the first cell is as long as the loader is wide, 108 um of
  metal 2 at 0.14 um, with 24.5 fF (the tile's 2.45 fF over 10.8 um).
- Along the 16 cells the tiles hold the bit line's capacitance (41 fF in all). Extraction is
  capacitance only, so the line's resistance stays in the deck, four tiles of metal 2 (43.2 um)
  a section, about 155 Ohm in all.
- The word lines across the other 15 columns are 162 um of metal 1 at 0.14 um with 35 fF of WL
  and WLB wire each, fifteen of the tile's segments, in two halves with the other columns'
  gates at the middle.
- The pedestal bench's row keeps the resistance of four tiles a section, and each of its
  drawn cells holds its own segment's capacitance.

The estimates they replace were 160 um of bit line with 30 fF and 150 Ohm, and 30 fF of word
line a row. The drawn wire is 37 % heavier on the bit line and 17 % on each word line.

Crossings
---------

``make crossings`` runs each block's shortest bench once at the corners that cross the
specification's ranges (benches/crossings.toml): fast devices at 1.62 V and 85 C with low res
and cap (ff_low_hot), slow devices at 1.62 V with low res and cap (ss_rc_low), and fast
devices at 1.98 V with high res and cap (ff_rc_high), the last two at -20 C and 85 C. Slow and
cold (ss, 1.62 V, -20 C) is the signed-off ss_cold corner. The benches are dac_dc for bias,
array and load, tgres and pedestal for the cell and the word-line driver, and settle,
linearity, hold and column for the column. The figures below come from its last run, on this
tree with the array, the load and the cells drawn and extracted; dac_margin reads device
probes and ran on the schematic.

===========  ======  ======  ========  =========  =========  ======  ========  ===========
corner       temp C  span V  INL LSB   settle ns  droop LSB  frame   stress V  TG peak kOhm
===========  ======  ======  ========  =========  =========  ======  ========  ===========
ff_low_hot   85      0.896   0.015     8.4        0.181      0       1.657     4.0
ss_rc_low    -20     0.744   0.005     9.5                   0       1.685     16.3
ss_rc_low    85      0.854   0.010     8.7        0.104      0       1.661     7.7
ff_rc_high   -20     1.008   0.012     10.0                  0       2.020     2.4
ff_rc_high   85      1.131   0.013     11.1       0.131      0       2.016     2.8
===========  ======  ======  ========  =========  =========  ======  ========  ===========

Every row holds at the crossings except device_stress at ff_rc_high, whose supply is 1.98 V
as at ff_hot (see below); at -20 C it reads 2.020 V, 4 mV above the signed-off corners' worst.
The pedestal bench stored code 0 between +3.2 and +3.5 mV with a bend of at most 0.024 LSB at
every crossing. The source device keeps at least 106 mV of margin. Cold, the smallest rise of
Iu over a 50 mV TRIM step is 0.0004 nA (ss_rc_low) and 0.002 nA (ff_rc_high), as at every
signed-off corner at -20 C (see DAC core). Iu stays monotonic, and TRIM = 0 still gives -19 %
at both corners. No block needed mending, so no crossing was added as a row. The run before
the cell and the load were drawn, on the schematic, gave the same verdicts, with spans within
8 mV, settling 1.8 to 3.1 ns faster and stress within 2 mV.

Device voltage
--------------

The column bench prints the worst ``|Vgs|``, ``|Vgd|`` or ``|Vds|`` of every word-line driver
and cell device over the frame (stress_v), held to 1.98 V by the own row device_stress. At
ff_hot the supply is 1.98 V itself, so the row fails on any edge that takes a node past a
rail. The first cut gave 2.114 V there, from three causes: the bit line dipping 0.11 V below
VSS as the switches changed over, code 0 stored near -17 mV under the off PMOS's gate at VDD,
and the kit buffers' overshoot of about 55 mV above VDD on WLE. We made three attempts:

==  ==================================  ==============  ===================================
#   attempt                             bench           figure at ff_hot
==  ==================================  ==============  ===================================
0   first cut                           column          stress_v 2.114 V
1   charge-cancelling dummies in cell   pedestal        holding stress 1.997 to 1.980 V
2   slower, smaller output switch       settle, 85 C    bit line minimum -80 to -21 mV
3   larger word-line driver input       column          stress_v 2.016 V
==  ==================================  ==============  ===================================

Attempt 3 loads the kit buffer, whose Miller feedthrough lifted WLE 55 mV over VDD, and
brings that to 23 mV. A run of the column bench at ff_hot that printed each terminal pair
separately showed what is left: the first stage's output (n1) 36 mV over VDD from the same
feedthrough inside the driver, WLE 23 mV over VDD, and the bit line 25 mV below VSS at a
full-scale step up. Each comes from a fast edge passing a rail by a few tens of mV. The row
stays unmet and listed.

Run time
--------

CI runs ``signoff run`` on every configuration in signoff/. The clean ``.ci/run`` of commit
d7685c7, on the machine of its session, took 44.9 minutes (30 for the rows of
signoff/clema.toml, 9 for its faults and 5 for the array). To see where the time went, the
same tree (a3fbc83) was run again on this machine, ``signoff run`` on the two configurations
one after the other, while other work shared the cores. Each row below gives a bench's runs,
the minutes from the start at which the first began and the last ended (from each run
folder's run.sp or command.log.cmd and its run.log or command.log), and the longest run.

=========================  ====  =====  =====  =======
before (a3fbc83)           runs  start  end    longest
=========================  ====  =====  =====  =======
column                     5     0.1    2.9    2.8
linearity                  15    0.1    7.1    2.8
settle                     15    5.2    8.2    1.1
mismatch                   30    7.6    10.0   0.6
hold                       5     9.5    10.8   1.0
model                      5     9.8    13.1   3.0
sequencer, pedestal        6     10.6   11.0   0.1
flow                       1     10.6   16.0   5.4
faults (model, 5 corners)  1     16.0   21.3   5.2
array configuration        31    21.3   23.9   0.8
=========================  ====  =====  =====  =======

The path that finished last ran through the flow, which started only after every simulation
row had been dispatched and routed on two threads, then through the model's planted fault,
which reran the model bench at five corners two at a time, each run holding a whole column
transient, and then the array's configuration, which waited for the column's. The waste, and
what was done about it:

- The stretch rows ran again at each corner's own temperature (4 linearity and 5 settle
  runs). They now run at both temperature ends, as their binding rows do, and share those
  runs.
- Each mismatch sample solved 32 operating points from scratch. It now sweeps the code in one
  DC analysis (see Mismatch).
- The model bench ran its block decks one after another beside one 830 ns column run. It now
  writes the column's codes in four runs of eight and runs all eight at most three at a time
  (56 s against 170 s alone at tt), and its planted fault shrinks with it. (Since commit
  a60ecb4 it writes them in one run a slot again, which costs less CPU; see Run time of the
  faster column.)
- The flow ran on two threads. It now takes every core, because the sign-off sets
  OMP_NUM_THREADS=1 for every bench and the flow starts after the column's simulations.
- The configurations ran one after another. ``make signoff`` now runs them side by side,
  the drawn blocks' on two cores each at a lower priority.

No row, corner, sample or fault was dropped. The array's dummy ring (about 250 transistors)
was left as it is.

The clean ``.ci/run`` of commit 2ab8165, in a fresh clone with an empty HOME, the system's
Python first on PATH (``env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=$(mktemp -d)
PDK_ROOT=/opt/pdk FLOW_HOME=/opt/orfs/flow CI=true bash .ci/run``), on eight cores, with the
cell, the patch and the load drawn and their configurations added:

=========================  ====  =====  =====  =======
after (2ab8165)            runs  start  end    longest
=========================  ====  =====  =====  =======
column                     5     0.4    3.0    2.6
linearity                  11    0.4    5.3    2.5
settle                     10    4.8    6.5    1.0
mismatch                   30    5.9    7.5    0.5
hold                       5     7.1    8.1    0.9
model                      5     7.3    11.3   3.7
sequencer, pedestal        6     8.0    8.3    0.1
flow                       1     8.0    13.4   5.4
faults (model, 5 corners)  1     13.5   18.0   4.6
array configuration        31    0.4    16.1   6.2
cell configuration         10    0.3    0.4    0.0
load configuration         1     0.3    0.3    0.0
=========================  ====  =====  =====  =======

The whole of ``.ci/run`` took 18.0 minutes (1083 s), against 44.9 minutes before on its own
machine and about 24 minutes of sign-off alone in the rerun above. The path that finishes last
still runs through the flow and the model's fault. The flow's detailed route took 1.2 minutes
on eight threads, but its placement and routing shared the cores with the model benches. That
run failed at its last step, the datasheet plots, which still looked for a settling run at tt
and 27 C and for the model's column levels under their old name (see failures). Every
configuration's sign-off in it had ended: SIGNOFF OPEN for the column, with device_stress
alone open, and SIGNOFF PASS for the array, the cell and the load. With those fixed, the same
``.ci/run`` of commit 53a23c4 passed whole in 17.6 minutes (1056 s), and of commit 1ad76aa,
whose layout scripts share their drawing helpers and draw the same GDS, in 19.3 minutes
(1155 s). Both printed the same sign-off tables as the run of 2ab8165.

Run time with the gain trim
---------------------------

``scripts/run_minutes.py`` sums the time of every step that a sign-off run leaves a log of
(each simulation, post-processing, extraction, DRC and LVS, and the runs that a command such
as the model bench starts), from its command line to its log's end, by bench. Every clean
``.ci/run`` below ran on this machine (8 cores), in a fresh clone with an empty HOME and the
system's Python first on PATH, with nothing else running, in the order 9bd9e24 (A, 02:03),
71e0c2c (C, 03:59), 4f2431b (D, 04:29) and 9bd9e24 again (B, 04:51). The runs of 9bd9e24
ended in the lock check alone, because the lock now holds the bias's limits file, after every
simulation had run. C and D passed whole; D differs from C only in docs, the datasheet
script's status text and signoff/pending, and printed the same figures.

==========================  ========  ========  ========  ========
bench, run-minutes          A         B         C         D
==========================  ========  ========  ========  ========
column                      12.7      8.0       19.4      15.2
linearity                   26.5      16.5      13.3      9.6
settle                      9.7       9.1       4.6       3.3
mismatch                    9.8       11.2      17.6      12.4
hold                        5.2       5.4       5.0       3.9
model                       46.4      42.4      29.5      20.4
rout                        (new)     (new)     2.9       2.5
gain_trim                   (new)     (new)     26.6      20.4
pedestal, sequencer         0.7       0.7       0.6       0.5
flow                        5.1       5.2       8.0       6.6
faults of the column        16.4      18.0      11.1      9.2
array configuration         33.7      29.5      27.1      18.0
bias configuration          (new)     (new)     12.0      10.3
cell and load               0.5       0.3       0.3       0.4
sum                         166.8     146.2     178.3     132.6
wall time, minutes          17.8      17.0      22.2      17.7
==========================  ========  ========  ========  ========

Two runs of one tree differ by 12 to 26 % in their sum on this machine, nearly evenly over the
benches, so the machine's own speed moved between runs. Over two runs each, the sum is 156.5
run-minutes before and 155.5 after, and in the pair made back to back (D then B) 132.6
against 146.2; the difference is well inside the spread between runs, so the trim's work is
paid for, no more. Every clean run took under 30 minutes.

The first clean run with the trim (commit 2ebeb72, which had all the new benches but none of
the changes below) summed 273.3 run-minutes without the array's configuration, which was
still running 35 minutes after the start with 19 of its 30 samples done. The changes, each measured alone against the same figures:

- The mismatch bench's DC sweep gives Newton 20 iterations before gmin stepping: 24 s a sample
  against 85 s (see Gain-trim search). The model bench's DAC run uses the same deck.
- The linearity and settle transients let the step grow to 500 ps and 100 ps where the error
  control allows it (118 s to 49 s and 54 s to 14 s a run, figures within 14 uV and 0.003 ns),
  and the column bench to 500 ps (234 s to 205 s, levels within 3 uV).
- The output-resistance sweep takes 18.5 mV steps at a relative tolerance of 1e-6, which made
  its slope smooth, in 33 s against 108 s.
- ``make signoff`` starts no more runs than there are cores: the column's configuration on six
  and the drawn blocks' configurations one after another on two. Side by side on two cores
  each, at a lower priority, the blocks' runs were starved until the column ended, and the
  array's 30 mismatch samples finished last.
- The flow takes three threads, not eight, beside the gain-trim runs (7.6 minutes of flow on
  eight threads in the clean run of 1d49326, 8.0 on three in C; gain_trim 30.4 and 26.6
  run-minutes).
- Tried and dropped: an ideal reference for the array's own mismatch bench took 29 s a sample,
  no less than with the bias, because the array itself sends every code into gmin stepping.

No row, corner, sample or fault was dropped; the trim's rows gained the corners that they had
been missing (see failures). The new work is mostly the 150 gain_trim runs of about 10 s each,
most of which goes into ngspice reading the kit's models at each run's start, and the bias's
180 trim_transfer runs.

Mismatch
--------

``mismatch@tt`` under the row's 30 fixed-seed samples, with the trim from typical and the
extracted array, gave a worst INL of 0.129 LSB (sample 23) and a worst DNL of 0.058 LSB
(sample 17) in the same run. The DC full scale spreads from 0.877 to 0.966 V over the
samples, mostly from mismatch between the reference and the units, which a per-column trim
would remove. signoff/clema_array.toml holds its own row array_mismatch_inl on the same
bench and array, and gave the same 0.129 LSB.

The bench first took the 32 codes as 32 operating points, each solved from scratch. It now
sweeps the code in one DC analysis, so each code starts from the last one's solution, and a
behavioural source per thermometer line drives the kit buffer as the fixed sources did. At
nominal the two gave the same 32 levels to every printed digit, and the 30 samples of the
run of 2ab8165 gave the same worst INL and DNL as before (0.12859 and 0.05785 LSB). Most of a
sample's time is ngspice expanding the kit's model parameters for every device (about 7 s),
so a sample went from about 35 s to about 20 s when run alone.

Column model
------------

model/clema_column_model.sv holds one column in real numbers. A code steers M units of
current Iu, each with output resistance Rout, into the load RL, so the bit line settles to
M Iu (RL || Rout/M). Every cell relaxes toward the bit line, with the settling time constant
while its word line is high and with C/G through its leakage while it is low. When the word
line falls the cell takes a pedestal that is a line in its own voltage. The eight parameters
come from block runs at the corner (scripts/model_bench.py, the command bench ``model``):

==================  ====================================  ============================================
Parameter           Block run                             Fit
==================  ====================================  ============================================
Iu, Rout            benches/mismatch.sp, no mismatch       M/V against M is a line, 1/(Iu RL) + M/(Iu Rout)
RL                  benches/model_cell.sp                 current of clema_load at 0.465 V
tau                 benches/settle.sp                     tail from 10 % to 1 % of the step to its DC level
pedestal            benches/pedestal.sp                   least-squares line of 16 levels, cell and driver
G                   benches/model_cell.sp                 mean of the two polarities at 1.1 V
C                   benches/model_cell.sp                 stored-node current under a 1 V/ns ramp
==================  ====================================  ============================================

The same command runs benches/linearity.sp, the transistor column, and the model writing codes
0 to 31 into the far cell in the same slots (model/clema_codes_bench.sv), and prints the worst
difference as error_mv. The first runs, with only the array drawn, gave an error of 0.71 to
1.83 mV, almost a line in the code: the column stored code 0 up to 1.7 mV above the model, and
its pedestal fell a little faster with the level. The pedestal bench drove each bit line
through 3.3 kOhm and 30 fF, where the column's bit line carries about 0.8 pF behind 3 kOhm.
The bench's bit lines now carry 0.8 pF behind 3 kOhm. ``model@tt`` and ``model@ff_hot`` with
every block drawn, run with each load:

==============================  ========  ========  =====================  =====================
pedestal bench's bit line       tt error  ff_hot    pedestal at 0 V, tt    slope, tt (mV/V)
                                (mV)      error     (mV)
==============================  ========  ========  =====================  =====================
3.3 kOhm, 30 fF                 1.33      1.89      1.78                   -1.70
3 kOhm, 0.8 pF (now)            0.55      0.75      3.66                   -4.64
==============================  ========  ========  =====================  =====================

The pedestal that the cell takes depends on the bit line's load while the word line closes,
and with the column's load the fitted pedestal matches what the column stores. The model's
error shrank to 0.43 to 0.75 mV over the five corners (run of 2ab8165), an eighth of the row.

The bench now writes the column's 32 codes in four runs of eight codes, each with the
thermometer lines below its first code raised at the start, and runs its eight transistor
runs at most three at a time. At tt the four runs gave the same error_mv as one run of 32 codes
(0.58608 mV, every digit), and the bench took 56 s alone against 170 s. (Since commit a60ecb4
the column's codes are one run a slot again, because CPU time, not one bench's wall time, now
sets the sign-off's length.) The cell's leakage for
G comes from benches/model_cell.sp, which now also holds two shut cells with 1.1 V across them,
as benches/leakage.sp does; leakage.sp reads device currents that the extracted cell does not
name, so it stays the schematic sweep of ``make leakage``.

Planted circuit fault on the model
----------------------------------

The fault for the model rows was chosen from three slips, each run once with ``model@tt`` on
a copy of the tree with the array drawn and the rest on the schematic:

=============================================  ========  ============  ======
Slip                                           error_mv  frame errors  tau ns
=============================================  ========  ============  ======
none                                           1.22      0             2.30
cell NMOS drawn 0.75/3.5 instead of 0.75/0.35  1.68      0             3.11
other columns' PMOS gates lumped on WL         3.17      0             2.30
load's dummy resistor on OUT, DUMMY open       7.86      144           6.05
=============================================  ========  ============  ======

The model follows the first two, because its block runs see the same change (the long NMOS
moves the pedestal to -93 mV, which the pedestal fit takes in). With DUMMY open every unit that
is steered off starves and has to recover when it is switched on, which is the failure that
steered, never-off sources exist to avoid.

Once the load was drawn its schematic was no longer simulated, so the same slip moved one
level up: tests/faults/load_dummy_open.patch ties the load's DUMMY pin to the bit line in
spice/clema_column.spice, which leaves the array's DUMMY node open and puts both resistors on
the bit line. ``model@tt`` on a copy with the patch, and every block drawn, gave an error of
442.8 mV, 240 frame errors and a tail of 18.8 ns. The DAC fit does not see this slip, because
its deck instantiates bias, array and load without the column, so the model's error row
fails as well as its frame. With the true final level the settling tail no longer reaches 1 %
within the 40 ns window, and the tau fit then takes the one-pole time constant of what is left
at the window's end.

A faster column
---------------

The steering switch that is on is now the source's cascode, PCASC is driven by a sink stage in
the bias, the fine trim's sources steer into a dump node, and the sequencer writes at 40, 50 or
66.7 Mcell/s (design review, findings 29 to 33). Unless a table says otherwise, the figures
below come from the ``signoff run`` of every configuration in the clean ``.ci/run`` of commit
1d50996 on this machine, with the bias, the array, the load and the cells drawn and extracted
(capacitance only) and the word-line drivers and kit buffers on their schematics.

Unit and headroom
~~~~~~~~~~~~~~~~~

At ss, 1.62 V, 85 C and a 1.11 V bit line the stack has 0.51 V, so the switch was sized for a
Vdsat of about 0.2 V there: pfet_01v8_lvt at W/L 14. Of the two lengths tried on the
schematic (settle bench of signoff/clema.toml on the working tree before commit 8c78826),
5/0.35 settled the full-scale step in 8.74 ns at ss_cold and -20 C and 7/0.5 in 9.48 ns,
and 7/0.5 dumped half as much charge again into PCASC at each step, so the drawn switch is
5/0.35. The tail level comes from VDD (failures, Cascode level set from VSS), and each
driver's pull-down is a transmission gate to PCASC (failures, NMOS pull-down too weak at
fs_cold). Margins from ``make dac`` at commit 1874b6f (benches/dac_margin.sp on the
schematic, TRIM at its committed value, all 31 units on, each corner at its own full scale),
as Vds minus Vdsat of the source and of the on switch:

============  ============  ==========  ==========  ============  ==============
corner, temp  full scale V  source mV   switch mV   switch Vdsat  DC INL LSB
                                                    mV            (extracted)
============  ============  ==========  ==========  ============  ==============
tt -20        0.879         173         507         118           0.031
tt 85         1.001         190         271         182           0.038
ss -20        0.946         131         300         121           0.047
ss 85         1.077         140         59          190           0.068
ff -20        0.798         218         722         117           0.022
ff 85         0.911         239         491         180           0.027
sf -20        0.896         134         351         114           0.044
sf 85         1.021         144         117         180           0.058
fs -20        0.842         186         331         141           0.033
fs 85         0.963         200         90          213           0.046
============  ============  ==========  ==========  ============  ==============

On the redrawn array (``signoff extract signoff/clema_array.toml clema_array`` at commit
1d50996) the extracted capacitors on OUT add up to 70.7 fF, inside the 100 fF that the plan
allows, and ``tail_cap`` at tt gives 2.39 fF a unit on the bit line for each switch that turns
on, where the old unit's cascode drain added 20.6 fF (at ss_cold and 85 C).

Every device keeps a positive margin at its corner's own full scale; the least is the switch's
59 mV at ss and 85 C. The DC INL column is benches/dac_dc.sp on the extracted array and load
in the same ``make dac``. The unit_rout row forces 1.11 V at every corner and falls to 3.0 MOhm
at fs_cold and 85 C, where the switch leaves saturation well below 1.11 V; it stays in
signoff/pending after three sizes (failures, Output resistance with the switch as the
cascode). Against the old cascoded unit, INL over the corners rose from 0.022 to 0.074 LSB
(ss_cold, 85 C), still under the 0.25 LSB stretch row.

PCASC stage
~~~~~~~~~~~

Each switch that turns on pulls its gate from VDD down to PCASC, so a full-scale up step puts
charge into PCASC with one sign. The sink stage (a low-Vt pair comparing PCASC with the clean
replica level, steering into a 5 to 1 NMOS mirror against five unit pull-ups) and 20 pF on the
node (16 pF of PMOS gate, 4 pF of MIM) hold it:

============  =============  ============  ============  ============
corner, temp  PCASC rise     left at       start-up us   overshoot %
              mV (limit 58)  12.5 ns mV    (limit 2)     (limit 10)
============  =============  ============  ============  ============
tt -20        41.4           26.8          0.93          0.015
tt 85         31.1           23.4          1.01          0.012
ss_cold -20   39.2           28.1          1.03          0.013
ss_cold 85    30.5           24.4          1.11          0.010
ff_hot -20    42.0           24.9          0.84          0.016
ff_hot 85     31.4           22.2          0.92          0.014
sf_cold -20   39.3           27.5          1.01          0.012
sf_cold 85    31.4           24.5          1.09          0.010
fs_cold -20   37.6           25.0          0.99          0.016
fs_cold 85    29.5           22.3          1.06          0.013
============  =============  ============  ============  ============

The rise is the settle bench's (rows pcasc_excursion, and the level left where the 15 ns slot
closes the word line), start-up and overshoot are the pcasc bench's (1 us supply ramp; 20 uA
load step, which moves PCASC by 67 to 90 mV). The step response overshoots by no more than
0.016 % at any corner, so the loop settles like a single pole, set by the 20 pF on the node.

Fine trim into a dump node and the hold-off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fine trim's switched sources now steer between the fine diode and a dump diode of the
same size, so a code change no longer moves their drains (failures, Slow fine trim at 85 C).
The design sweep ``trim_settle`` (drawn bias, array and load; code 32 to 0 to 63 to 32, 2 us
apart) at commit 1874b6f (``signoff sim signoff/clema.toml trim_settle --corner tt``, and
``--corner ss_cold,ff_hot,sf_cold,fs_cold --at temp=-20,85``) gives the time after each step at
which the full scale last lies 0.1 % from its final level:

===================  ===========  ===========  ===========
corner, temp         32 to 0 ns   0 to 63 ns   63 to 32 ns
===================  ===========  ===========  ===========
tt 27                71           171          190
ss_cold -20          77           178          195
ss_cold 85           87           183          244
ff_hot -20           61           164          191
ff_hot 85            70           175          301
sf_cold -20          76           180          211
sf_cold 85           85           181          204
fs_cold -20          69           169          195
fs_cold 85           350          176          378
===================  ===========  ===========  ===========

The slowest step takes 378 ns (fs_cold, 85 C), against up to 1,240 ns before the dump node.
The sequencer's hold-off is now 128 clocks (640 ns), 262 ns more than the slowest step, down
from 256 clocks.

Settling
~~~~~~~~

Full-scale steps on the far cell with its word line open (settle bench), judged to 0.5 LSB
of the true final level from the drive's mid-swing:

============  ============  ============
corner, temp  up ns         down ns
============  ============  ============
tt -20        6.53          5.41
tt 85         6.69          6.24
ss_cold -20   9.63          7.20
ss_cold 85    8.97          8.30
ff_hot -20    4.67          4.08
ff_hot 85     5.01          4.72
sf_cold -20   9.13          5.82
sf_cold 85    7.71          6.66
fs_cold -20   6.36          5.57
fs_cold 85    6.73          6.46
============  ============  ============

settling_stretch (12 ns) and settling_fast (11 ns) are met at every corner and both
temperature ends; the worst is 9.63 ns at ss_cold and -20 C, against 13.3 ns at ss_cold and
85 C with the old cascoded unit. The slowest corner moved from 85 C to -20 C, where the cell's
transmission gate is weakest at mid-scale.

Where the time goes, from the settle bench at commit 1874b6f at ss_cold (``signoff sim
signoff/clema.toml settle --corner ss_cold --at temp=-20``, and ``temp=85``), each time counted
from the drive's mid-swing, up step:

=====================================  ===========  ===========
                                       -20 C        85 C
=====================================  ===========  ===========
th0 at mid-swing (kit buffer)          0.19 ns      0.18 ns
unit 0's out switch on                 0.49 ns      0.47 ns
bit line at the array within 0.5 LSB   8.50 ns      8.27 ns
bit line at the far section            8.67 ns      8.45 ns
far cell within 0.5 LSB                9.63 ns      8.97 ns
=====================================  ===========  ===========

The switch counts as on when its gate is halfway from VDD down to PCASC. The drive takes half
a nanosecond, and the switch's pull-down meets finding 31's 1.5 ns with a margin of 1 ns.
Read off the waveforms at -20 C, the bit line at the array is 745 mV short of
its final level 1 ns after the edge and 306 mV short at 2 ns (the load's own time constant,
near 1 ns), but then decays with a time constant of 2.3 to 2.9 ns: 89 mV at 4 ns, 29 mV at
7 ns, 12 mV at 9 ns. The cell is still 255 mV short at 4 ns, so the tail follows the cell: the
current that charges it through its transmission gate comes through the 3 kOhm load and holds
the bit line back. So the bit line and the cell settle as one two-pole system: the wire between the array
and the far cell adds 0.17 ns, and the cell's gate sets the last 1 to 2 ns and, through its
current, most of the bit line's tail.

Device voltage and the bit line's lowest level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

device_stress reads 2.017 V (2.0174) at ff_hot, as before the redraw, and 1.67 to 1.84 V at the
other corners; it stays in signoff/pending. The column bench now prints the bit line's lowest
level over its three frames (``signoff sim signoff/clema.toml column --corner ff_hot``, and
``--corner tt,ss_cold,sf_cold,fs_cold``, at commit 1874b6f): -23.3 mV at tt, -22.9 mV at
ss_cold, -29.2 mV at ff_hot, -29.8 mV at sf_cold and -18.7 mV at fs_cold, where the switch
drivers' edges reach the bit line through the switches' gate-drain capacitance. A dip of
30 mV leaves every junction on the bit line far from forward bias.

Write modes
~~~~~~~~~~~

The column bench writes its 16-code frame at 40, 66.7 and 50 Mcell/s after one hold-off: no
cell is off at any corner at 66.7 Mcell/s (function_fast) or at tt at 50 Mcell/s, and it draws
1.028 mW at 40 Mcell/s and 1.104 mW at 66.7 Mcell/s at tt. The model, fitted at each corner,
agrees with the transistor column within 0.66 mV at the 25 ns slot and within 1.85 mV at the
15 ns slot (ss_cold, model_fast), and its 16 by 16 frame has no cell off at either rate. With
the column's 32 codes in one run a slot (commit a60ecb4) the two read 0.52 and 0.92 mV; the
causes of the change were not traced. The
routed sequencer with the rate input and the falling-edge close of rate 2 has 0.081 ns of
setup and 0.052 ns of hold slack.

Run time of the faster column
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Clean ``.ci/run`` on this machine (8 cores, a fresh clone, empty HOME, the system's Python
first on PATH, nothing else running), summed by ``scripts/run_minutes.py`` by bench: commit
c9e4678 before the faster column, c344058 with it, 1d50996 with the array's ring thinned and
the DC benches driven from sources, and a60ecb4 with the model bench's column in one run a slot
and the bias's planted fault on a nominal row (failures, Clean run over 30 minutes).

==========================  ========  ========  ========  ========
bench, run-minutes          c9e4678   c344058   1d50996   a60ecb4
==========================  ========  ========  ========  ========
column                      16.2      28.7      18.0      21.3
linearity                   11.2      13.7      11.6      10.9
settle                      4.5       5.1       4.1       3.8
mismatch                    15.7      33.2      11.7      12.4
hold                        4.8       6.9       5.0       4.9
rout                        3.2       7.6       5.9       6.3
pcasc                       (new)     7.7       5.4       6.0
model                       25.4      44.0      33.4      31.4
gain_trim                   31.1      44.1      24.2      25.6
flow                        8.8       7.5       7.9       7.8
pedestal, sequencer         0.4       0.4       0.4       0.5
faults of the column        10.9      27.8      21.3      19.3
array configuration         22.2      29.9      11.4      11.6
bias configuration          13.5      37.3      40.3      23.7
cell and load               0.2       0.2       0.2       0.2
sum                         169.3     295.7     201.8     187.0
wall time, minutes          21.5      38.6      26.9      24.1
==========================  ========  ========  ========  ========

The sum also holds the extraction, DRC and LVS steps, which the rows leave out. The faster
column added the pcasc bench, a second and third frame in the column bench, the
15 ns slot in the model bench and a planted fault on the settle bench, and the redrawn bias
(283 extracted devices against 71) made every bench that holds it slower to set up. The bias's
own configuration, 90 trim_transfer runs and 90 more for its planted fault, grew most: a run
takes 4 s alone, but 15 s on average beside the column's runs, and in the run of 1d50996 it was
the path that finished last (from 6.3 to 26.7 minutes, against 24.2 minutes for the column's).
Its fault now runs once (failures). The same tree as 1d50996 with docs (1d474b1) took 34.0
minutes and 267.3 run-minutes the same evening, slower nearly evenly over the benches, so one
machine's runs of one tree differ by up to a third; a60ecb4's 24.1 minutes leaves about that
much margin. No row, corner, sample or fault was dropped; c9e4678's run ended with one fault
open (load_dummy_open, then a listed miss), and every later run caught all four column faults.

The clean ``.ci/run`` of 292601b, whose circuits, benches and scripts are those of a60ecb4
and whose changes are in the README, the datasheet and one table label, took 29.3 minutes
(1758 s) on this machine, in a fresh clone with an empty HOME and the system's Python first
on PATH. It passed whole with the sign-off lines that the Results give (SIGNOFF OPEN for the
column, with device_stress and unit_rout open; SIGNOFF PASS for the array, the bias, the cell
and the load), and the rows compared with them (trim_error, trim_spread_cold and _hot, model,
model_fast, pcasc_startup, device_stress and unit_rout) gave the same figures. 29.3 against
24.1 minutes for one set of circuits lies inside the spread of up to a third between runs; it
leaves 0.7 minutes below 30.

Tried and not taken: ngspice's HSPICE compatibility mode (``set ngbehavior=hs`` in
.spiceinit) cut the setup of 1,000 PMOS from 10.2 s to 1.7 s, but moved their operating
point (1.969 against 1.958 nV on a leaking node), so its model evaluation is not the same; and
kit buffers replaced by sources in trim_transfer saved nothing (4.14 against 4.0 s a run).
