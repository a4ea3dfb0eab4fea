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
which spice/clema_trim.spice holds and every bench reads. The 0.1 % move changes the written
full scale at tt by well under 1 mV.

Column at the corners
---------------------

From the ``signoff run signoff/clema.toml`` of the last ``.ci/run`` of this tree on a clean
clone, with the extracted array and every
other block on the schematic. The linearity bench writes the 32 codes into the far cell in
turn, with the trim found at typical, and judges INL against the line through the written
codes 0 and 31. The settle bench steps all 31 lines together with the far cell's word line
open, and judges each step against the cell's value 40 ns later, with the LSB taken from that
settled span.

==========  ======  ========  ========  ==============  ==========
corner      temp C  INL LSB   span V    settle ns       droop LSB
                                        (up / down)
==========  ======  ========  ========  ==============  ==========
tt          27      0.016     0.929     8.3 / 5.3
tt          -20     0.018     0.880     7.7 / 5.0
tt          85      0.018     0.994     9.0 / 5.7       0.070
ss_cold     -20     0.015     0.950     10.1 / 6.6
ss_cold     85      0.021     1.070     11.4 / 7.5      0.037
ff_hot      -20     0.025     0.799     5.9 / 3.9
ff_hot      85      0.027     0.906     7.1 / 4.4       0.135
sf_cold     -20     0.015     0.905     8.8 / 5.4
sf_cold     85      0.022     1.021     9.6 / 6.1       0.178
fs_cold     -20     0.021     0.850     8.4 / 5.4
fs_cold     85      0.023     0.961     9.3 / 6.1       0.034
==========  ======  ========  ========  ==============  ==========

The rising step is always the slow one, because the cell charges through the gate's
high-resistance zone near mid-scale. With the pedestal cancelled, INL is at most 0.027 LSB
(0.287 LSB in the first cut). The extracted array settles about 2 ns slower than the
schematic (9.4 ns at ss_cold and 85 C), mostly from its wiring on OUT and the tails. The
column bench wrote its 16-code frame with no error at every corner and drew 0.719 mW at tt
(0.878 mW at ff_hot). The larger word-line driver input stage and the extracted array added
about 0.06 mW to the first cut's 0.661 mW.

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

Crossings
---------

Before the corners were closed, ``make crossings`` ran each block's shortest bench once on the
schematic at the corners that cross the specification's ranges (benches/crossings.toml):
fast devices at 1.62 V and 85 C with low res and cap (ff_low_hot), slow devices at 1.62 V with
low res and cap (ss_rc_low), and fast devices at 1.98 V with high res and cap (ff_rc_high),
the last two at -20 C and 85 C. Slow and cold (ss, 1.62 V, -20 C) is the signed-off ss_cold
corner. The benches were dac_dc for bias, array and load, tgres and pedestal for the cell and
the word-line driver, and settle, linearity, hold and column for the column.

===========  ======  ======  ========  =========  =========  ======  ========  ===========
corner       temp C  span V  INL LSB   settle ns  droop LSB  frame   stress V  TG peak kOhm
===========  ======  ======  ========  =========  =========  ======  ========  ===========
ff_low_hot   85      0.901   0.028     6.1        0.136      0       1.657     4.0
ss_rc_low    -20     0.741   0.010     7.7                   0       1.687     16.3
ss_rc_low    85      0.848   0.019     6.5        0.055      0       1.661     7.7
ff_rc_high   -20     1.016   0.026     7.1                   0       2.021     2.4
ff_rc_high   85      1.136   0.024     8.0        0.094      0       2.016     2.8
===========  ======  ======  ========  =========  =========  ======  ========  ===========

Every row holds at the crossings except device_stress at ff_rc_high, whose supply is 1.98 V
as at ff_hot (see below). The pedestal bench stored code 0 between +2.0 and +3.0 mV with a
bend of at most 0.029 LSB at every crossing. The source device keeps at least 106 mV of
margin. Cold, the smallest rise of Iu over a 50 mV TRIM step is 0.0004 nA (ss_rc_low)
and 0.002 nA (ff_rc_high), as at every signed-off corner at -20 C (see DAC core). Iu stays
monotonic, and TRIM = 0 still gives -19 % at both corners. No block needed mending,
so no crossing was added as a row.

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

In the last two runs of ``.ci/run`` on a clean clone, on eight cores, the rows of
signoff/clema.toml took 26 and 30 minutes and its planted fault 4 s, signoff/clema_array.toml
took 5.6 and 5.9 minutes, and the whole of CI 32 and 36 minutes. The extracted array holds 60
tiles (the 31 units, the spare and the 28 dummies) and about 2,600 capacitors, and a column
transient on it takes six to eight minutes when eight runs share the cores, about twice the
first cut's time. The linearity and settle rows without a temperature list run once more at
each corner's own temperature, which repeats 8 of the 30 long runs at corners whose own
temperature is -20 or 85 C. The whole of CI is above the 30 minutes the specification aims at.

With the column model, the sequencer and its flow added, a clean ``.ci/run`` of commit 35c5cb3
took 62.6 minutes on eight cores: 41 minutes for the rows of signoff/clema.toml, 14 minutes
for its three planted faults and 7 minutes for signoff/clema_array.toml. The model's planted
fault reruns the model bench at every corner, two at a time, and each of those runs holds a
whole column transient. The column transients now run with ngspice's KLU solver (``option
klu`` in the column, linearity, settle and hold decks). On this tree ``column@tt`` took 3 min
57 s with KLU against 5 min 27 s without, run side by side, and ``column@tt``,
``linearity@tt`` (three temperatures), ``settle@tt`` (three temperatures) and ``hold@tt`` at
85 C printed the same figures to every printed digit with and without it. The clean
``.ci/run`` of commit 370df0a, with KLU, took 50.0 minutes: 34 minutes for the rows, 10 minutes
for the faults and 6 minutes for the array. The datasheet's results and model tables, as
printed, are the same as from the run of 35c5cb3. CI is still above the 30 minutes the
specification aims at. The model's fault alone costs 10 minutes, because each of its runs
repeats a whole column transient. The last clean run, of commit d7685c7, took 44.9 minutes
(30 for the rows, 9 for the faults, 5 for the array), with the same two tables as printed.

Mismatch
--------

``mismatch@tt`` under the row's 30 fixed-seed samples, with the trim from typical and the
extracted array, gave a worst INL of 0.129 LSB (sample 23) and a worst DNL of 0.058 LSB
(sample 17) in the same run. The DC full scale spreads from 0.877 to 0.966 V over the
samples, mostly from mismatch between the reference and the units, which a per-column trim
would remove. signoff/clema_array.toml holds its own row array_mismatch_inl on the same
bench and array, and gave the same 0.129 LSB.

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
tau                 benches/settle.sp                     tail from 10 % to 1 % of the step, slower step
pedestal            benches/pedestal.sp                   least-squares line of 16 levels, cell and driver
G                   benches/leakage.sp                    mean of the two polarities at 1.1 V
C                   benches/model_cell.sp                 stored-node current under a 1 V/ns ramp
==================  ====================================  ============================================

The same command runs benches/linearity.sp, the transistor column, and the model writing codes
0 to 31 into the far cell in the same slots (model/clema_codes_bench.sv), and prints the worst
difference as error_mv. The first runs on this tree, with the extracted array:

=======  ========  ======  ========  ===========  =============
corner   error_mv  tau ns  Iu uA     RL kOhm      pedestal at 0
=======  ========  ======  ========  ===========  =============
tt       1.22      2.30    10.04     3.001        +3.0 mV
ff_hot   1.83      1.99    11.00     2.671        +3.5 mV
ss_cold  0.71      2.43     9.29     3.312        +2.4 mV
=======  ========  ======  ========  ===========  =============

The error is almost a line in the code. The transistor column stores code 0 0.7 to 1.7 mV
above the model, and its pedestal falls a little faster with the level. The pedestal bench
drives each bit line through 3.3 kOhm and 30 fF, where the column's bit line also carries the
tails of the on units and the other cells. We take that to be the cause, but no run has
separated it. At 1.8 mV the error uses under a third of the 6 mV row, so the pedestal bench
stays the block run.

Planted circuit fault on the model
----------------------------------

The fault for the model rows was chosen from three slips, each run once with ``model@tt`` on
a copy of the tree:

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
steered, never-off sources exist to avoid. Its settling tail grows to 6 ns and the 16 by 16
frame misses 144 cells, so tests/faults/load_dummy_open.patch is the planted fault on
model_frame.
