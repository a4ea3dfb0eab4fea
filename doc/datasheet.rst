Clema datasheet
===============

Clema is the column loader of a micromirror writer chip on SKY130. It turns a 5-bit code into
one of 32 levels and stores that level on the addressed pixel cell of a 16-cell column. The code
selects M of 31 PMOS cascode sources of 10 uA, which steer into a 3 kOhm res_high_po load, so
the bit line settles to M x 30 mV. The cell samples the bit line on a 100 fF cap_mim_m3_1
through a CMOS transmission gate and holds it under its mirror electrode until the next frame.
One cell is written every 25 ns, which is 40 Mcell/s per column, and a write sequencer in
SystemVerilog does the thermometer decode and the word-line timing.

Block diagram
-------------

::

                IREF  TRIM
                 |     |
             +---v-----v---+  PBIAS, PCASC   +---------------------+   BL
             |  clema_bias |---------------->|  clema_array        |-------+----------- ... ----+
             +-------------+                 |  31 x clema_unit    |       |         |            |
                                             |  PMOS source,       |--+  clema_load clema_cell 0 ... clema_cell 15
     th[30:0] from clema_sequencer --------->|  cascode, steering  |  |  3k to VSS  gate + 100 fF MIM (+20 fF mirror)
                                             +---------------------+  |               ^  ^
                                                           DUMMY -----+-- 3k to VSS   |  |  WL, WLB
     wle[15:0] from clema_sequencer -------------------> 16 x clema_wldrv ------------+--+

Every unit conducts all the time. TH high steers its current to the bit line, and TH low to a
matched dummy load. One word-line driver serves a row across all 16 columns, so clema_column
holds it once in each row, loaded with the gates of the other 15 columns.

Key parameters
--------------

=======================  =====  =======  =====  ========  ==============================================
Parameter                Min    Typ      Max    Unit      Note
=======================  =====  =======  =====  ========  ==============================================
Supply VDD               1.62   1.80     1.98   V         analog, drivers and logic on one rail
Temperature              -20    27       85     C
Reference IREF                  10              uA        sunk from the IREF pin
TRIM                     0      0.6107   1.2    V         set once at tt, never re-trimmed at a corner
Fine trim code TC               32              code      0 to 63 a column, about 0.27 % a step
Unit current                    10              uA        31 units
Load                            3               kOhm      res_high_po, with a matched dummy load
Full scale, written             0.93            V         span V(31) - V(0) of the far cell at tt
LSB                             30              mV        full scale / 31
Storage cell                    100             fF        cap_mim_m3_1, plus 20 fF mirror on the bench
Cells per column                16
Sequencer clock                 200             MHz       five, four or three clocks a cell
Write rate               40     40       66.7   Mcell/s   rate 0 (and 3), 1, 2: 25, 20 or 15 ns a cell
Pixel pitch                     10.8            um        clema_cell tile, both ways
Bias area (drawn)               24,416          um2       clema_bias, 166.6 um x 146.6 um
Array area (drawn)              12,258          um2       clema_array, signoff's figure (88.0 um x 140.1 um drawn)
Load area (drawn)               452.5           um2       clema_load, 14.4 um x 31.4 um
Cell area (drawn)               116.6           um2       clema_cell, 10.8 um x 10.8 um
Column area (drawn)             38,992          um2       bias, array, load and 16 cells
Sequencer area (routed)         107,479         um2       COLUMNS = 16, 327.8 um x 327.8 um die
=======================  =====  =======  =====  ========  ==============================================

The sign-off corners are:

=========  =======  ======  ======  ==============
Corner     Process  VDD V   Temp C  Res and cap
=========  =======  ======  ======  ==============
tt         tt       1.80    27      typical
ss_cold    ss       1.62    -20     high
ff_hot     ff       1.98    85      low
sf_cold    sf       1.62    -20     typical
fs_cold    fs       1.62    -20     typical
=========  =======  ======  ======  ==============

The INL and settling rows run at every corner at -20 C and at 85 C as well, and the hold row at
85 C at every corner. No corner re-trims.

Pins
----

clema_column (spice/clema_column.spice):

=============  =========  ======  ===============  =================================================
Pin            Direction  Domain  Range            Description
=============  =========  ======  ===============  =================================================
VDD            supply             1.62 to 1.98 V   analog supply of bias, array, drivers and cells
VSS            supply             0 V              ground, cell NMOS body
IREF           input      analog  10 uA            reference current, sunk from the pin
TRIM           input      analog  0 to 1.2 V       sets the unit current, from spice/clema_trim.spice
TC0..TC5       input      VDD     0 or VDD         the column's fine gain trim code, TC0 its LSB
TH0..TH30      input      VDD     0 or VDD         thermometer lines, high steers unit i to BL
WLE0..WLE15    input      VDD     0 or VDD         row enables, high opens the cells of row k
BL             output     analog  0 to 1.09 V      bit line, the DAC output into the 3 kOhm load
MIR0..MIR15    output     analog  0 to 1.09 V      stored node of cell k, top plate of its MIM cap
=============  =========  ======  ===============  =================================================

The BL and MIR range is the written span at the corners, 0.79 V at ff_hot and -20 C to 1.08 V at
ss_cold and 85 C with the fine code at 32, because IREF is fixed and the span follows the load
resistor. A column's fine code takes out its own mismatch, so with the codes found at tt the DC
span of the 30 samples stays between 1.078 and 1.083 V at ss_cold and 85 C (gain_trim).

clema_sequencer (rtl/clema_sequencer.sv), with parameter COLUMNS (default 1), one thermometer
lane per column on one row timing:

==========================  =========  ============================================================
Pin                         Direction  Description
==========================  =========  ============================================================
clk                         input      200 MHz clock, every output but a rate-2 word-line close changes
                                       on its rising edge
rst_n                       input      asynchronous reset, active low, clears th and wle at once
start                       input      starts a frame of 16 cells, ignored while busy
rate[1:0]                   input      slot of the frame, taken with start: 0 and 3 five clocks,
                                       1 four clocks, 2 three clocks
code[5*COLUMNS-1:0]         input      5-bit code of each column, captured when code_ready is high
trim_we                     input      writes trim_code into column trim_col's trim register
trim_col[COLUMN_BITS-1:0]   input      column written by trim_we, COLUMN_BITS = max(1, clog2(COLUMNS))
trim_code[5:0]              input      fine trim code, 32 leaves the full scale as TRIM sets it
code_ready                  output     high for exactly the clock whose ending edge captures code
th[31*COLUMNS-1:0]          output     thermometer code, th[i] of a lane is high when its code > i
wle[15:0]                   output     row enable, one row high a slot: 20 ns at rate 0 and 3, 15 ns
                                       at rate 1, 12.5 ns at rate 2
tc[6*COLUMNS-1:0]           output     fine trim code of each column, to its TC0..TC5, 32 after reset
busy                        output     high from start until the last slot of the frame ends, and
                                       during the trim hold-off
==========================  =========  ============================================================

Every sequencer pin is a VDD-domain logic level. After start, code_ready is high for the next
clock. The edge that captures code loads th and raises wle[row], and the last clock of the slot
asks for the next code, so a cell never sees the following code.

==========  ==========  ============  ===================================================  ========
rate        Slot        Write rate    Word line open                                       Frame
==========  ==========  ============  ===================================================  ========
0, 3        5 clocks    40 Mcell/s    20 ns, to the rising edge ending the fourth clock     400 ns
1           4 clocks    50 Mcell/s    15 ns, to the rising edge ending the third clock      320 ns
2           3 clocks    66.7 Mcell/s  12.5 ns, to the falling edge in the third clock       240 ns
==========  ==========  ============  ===================================================  ========

At rate 2 the word line closes 2.5 ns before the next code reaches th. The sequencer's flow
times that close to leave the block within 1.5 ns of the falling edge, which leaves the kit
buffers and the word-line drivers 1.0 ns. A rate taken at start holds for the whole frame.

Results
-------

The figures below come from the sign-off run in one ``.ci/run`` of commit a60ecb4 on a clean
clone with an empty HOME (``signoff run`` on every configuration in signoff/), which passed
whole in 24.1 minutes. Typical is tt at 27 C, and the hold and output-resistance rows'
typical is tt at 85 C. The settling and PCASC rows run only at the temperature ends, so they
have no typical. Min and max are taken over the five corners, and for INL, settling, PCASC and
output resistance over both temperature ends as well. The view says which netlist the bench
simulated. The bias, the array, the load and the pixel cell are drawn and extracted (Magic,
capacitance only), and the word-line driver and the kit buffers are on the schematic with kit
models, junction areas and the wire loads that no tile holds. The pedestal rows come from one
row of 16 cells and its driver, with no array. The model rows compare the model, fitted at
each corner, with the transistor column at that corner. The sequencer rows come from its RTL
in Icarus and from its routed layout. The table is printed by ``python3 scripts/datasheet.py
RUN --table``.

=======================================  =====  =====  =====  ==========================  ==========  =================================  ===============================================  =======================
Parameter                                Min    Typ    Max    Limit                       Unit        Worst at                           View                                             Status
=======================================  =====  =====  =====  ==========================  ==========  =================================  ===============================================  =======================
Frame errors, 16-code frame              0      0      0      at most 0                   cells       tt, 27 C                           schematic, extracted bias, array, load and cell  met
Frame errors at 50 Mcell/s                      0             at most 0                   cells       tt, 27 C                           schematic, extracted bias, array, load and cell  met
Frame errors at 66.7 Mcell/s             0      0      0      at most 0                   cells       tt, 27 C                           schematic, extracted bias, array, load and cell  met
Written full scale at typical                   0.930         0.915 to 0.945              V           tt, 27 C                           schematic, extracted bias, array, load and cell  met
Written span, every corner               0.795  0.930  1.074  no row                      V           ff_hot, -20 C / ss_cold, 85 C      schematic, extracted bias, array, load and cell
Written-cell INL                         0.041  0.043  0.074  at most 0.5 (stretch 0.25)  LSB         ss_cold, 85 C                      schematic, extracted bias, array, load and cell  met
Full-scale settling to 0.5 LSB           4.7           9.6    at most 20 (stretch 12)     ns          ss_cold, -20 C                     schematic, extracted bias, array, load and cell  met
Settling for the 12.5 ns word line       4.7           9.6    at most 11                  ns          ss_cold, -20 C                     schematic, extracted bias, array, load and cell  met
PCASC rise at a full-scale step          29.5          42.0   at most 58                  mV          ff_hot, -20 C                      schematic, extracted bias, array, load and cell  met
PCASC start-up after a 1 us supply ramp  0.84          1.11   at most 2                   us          ss_cold, 85 C                      schematic, extracted bias, array and load        met
PCASC overshoot, 20 uA load step         0.01          0.02   at most 10                  %           ff_hot, -20 C                      schematic, extracted bias, array and load        met
Mismatch INL, untrimmed, 30 samples      0.042         0.180  at most 0.5                 LSB         tt sample 7                        schematic, extracted bias, array and load        met
Mismatch DNL, untrimmed, 30 samples      0.030         0.062  at most 0.5                 LSB         tt sample 10                       schematic, extracted bias, array and load        met
Gain-trim error at tt, 30 samples        0.001         0.040  at most 0.1                 LSB         tt sample 27                       schematic, extracted bias, array and load        met
Hold drift at 85 C, 100 us               0.078  0.113  0.214  at most 0.5                 LSB         sf_cold, 85 C                      schematic, extracted bias, array, load and cell  met
Power at 40 Mcell/s                             1.028         at most 1.3                 mW          tt, 27 C                           schematic, extracted bias, array, load and cell  met
Power at 66.7 Mcell/s                           1.104         at most 1.3                 mW          tt, 27 C                           schematic, extracted bias, array, load and cell  met
Unit output resistance to 1.11 V         3.0    10.1   16.9   at least 50                 MOhm        fs_cold, 85 C                      schematic, extracted bias, array and load        missed at fs_cold, 85 C
Device voltage, driver and cell          1.673  1.845  2.017  at most 1.98                V           ff_hot, 85 C                       schematic, extracted bias, array, load and cell  missed at ff_hot, 85 C
Pedestal bend                            0.015  0.022  0.033  at most 0.1                 LSB         ff_hot, 85 C                       schematic, extracted cell                        met
Code 0 stored level                      2.1    2.7    3.3    at least 0                  mV          ss_cold, -20 C                     schematic, extracted cell                        met
Model error, written cell                0.3    0.3    0.5    at most 6                   mV          ss_cold, -20 C                     model                                            met
Model frame errors, 16 by 16             0      0      0      at most 0                   cells       tt, 27 C                           model                                            met
Model error at the 15 ns slot            0.3    0.3    0.9    at most 6                   mV          ss_cold, -20 C                     model                                            met
Model frame errors at 66.7 Mcell/s       0      0      0      at most 0                   cells       tt, 27 C                           model                                            met
Sequencer bench failures                        0             at most 0                   checks      RTL, COLUMNS = 1 and 16            RTL                                              met
Sequencer unknown outputs after reset           0             at most 0                   outputs     RTL, COLUMNS = 1 and 16            RTL                                              met
Sequencer setup slack                           0.081         at least 0                  ns          slow and fast Liberty, 5 % derate  routed layout                                    met
Sequencer hold slack                            0.052         at least 0                  ns          slow and fast Liberty, 5 % derate  routed layout                                    met
Sequencer routing violations                    0             at most 0                   violations  routed sequencer, COLUMNS = 16     routed layout                                    met
=======================================  =====  =====  =====  ==========================  ==========  =================================  ===============================================  =======================

Two rows are missed. Device voltage: at ff_hot the supply is 1.98 V, the limit itself, so any
edge that takes a node past a rail fails it. The worst figure is 2.017 V, as before the steering
switch became the cascode; the bit line dips to -29 mV at ff_hot at the switch drivers' edges
(design notes, A faster column). Three recorded attempts brought it from 2.114 V in the first
cut, and the row stays listed as unmet in signoff/pending. Every other corner stays at or below
1.845 V. Unit output resistance: the on switch is the cascode, and with the 15/1 source it
gives 3.0 to 16.9 MOhm up to 1.11 V, against the 50 MOhm that the plan budgets; near 1.11 V at
85 C the switch leaves saturation, which lies above every corner's own full scale but ss at
85 C. Three sizes were tried (doc/failures.rst), INL is met everywhere (0.074 LSB at worst),
and the row stays listed in signoff/pending.

Both stretch rows are met at every corner and temperature end: INL (0.25 LSB) at 0.074 LSB and
settling (12 ns) at 9.6 ns. Settling is the same figure for every write rate: the word line is
open 20 ns at 40 Mcell/s, 15 ns at 50 Mcell/s and 12.5 ns at 66.7 Mcell/s, and the 11 ns row
for the last holds at every corner (worst 9.63 ns at ss_cold and -20 C). The frames at 66.7
Mcell/s (every corner) and 50 Mcell/s (tt) store every cell within 0.5 LSB.

The drawn blocks' own configurations end in SIGNOFF PASS in the same run:

==================  ===========================================  ========  ==============================
Row (block)         Figure                                       Limit     Worst
==================  ===========================================  ========  ==============================
bias_full_scale     31 x 10 uA through the extracted bias        0.915     0.932 V (tt)
                                                                 -0.945
trim_step           largest step of the fine trim, 30 samples    0.3 %     0.287 % (tt, sample 7)
trim_monotonic      smallest step of the fine trim               0.01 %    0.241 % (ss_cold, sample 6)
trim_range          reach down, code 32 to 0                     8 %       8.22 % (ss_cold, sample 6)
trim_range_up       reach up, code 32 to 63                      8 %       8.01 % (ss_cold, sample 17)
trim_step_tt        largest step, without mismatch               0.3 %     0.270 % (tt)
trim_monotonic_tt   smallest step, without mismatch              0.01 %    0.266 % (tt)
array_mismatch_inl  INL of the extracted array, 30 samples       0.5       0.141 LSB (tt, sample 25)
cell_hold           one extracted cell, 85 C                     0.5       0.244 LSB (sf_cold)
patch_hold          centre cell of the patch, three bit lines    0.5       0.246 LSB (sf_cold)
patch_coupling      three bit lines into the centre cell's MIR   0.4       0.184 fF (sf_cold, 85 C)
load_full_scale     31 x 10 uA into the extracted load           0.915     0.930 V (tt)
                                                                 -0.945
==================  ===========================================  ========  ==============================

The array's configuration runs the mismatch bench on the schematic bias and the extracted
array, and the column's on both extracted, so their draws and worst samples differ (0.141 LSB
at sample 25 against 0.180 LSB at sample 7).

Outside the sign-off corners, the shortest bench of each block was run once with the drawn
blocks extracted at the crossings of the specification's ranges (ff at 1.62 V and 85 C with low
res and cap, ss at 1.62 V with low res and cap, ff at 1.98 V with high res and cap). Every row
held there except device voltage at 1.98 V (2.020 V at -20 C), as at ff_hot. That run was
made before the bias was drawn and has not been repeated since; ``make crossings`` repeats it.

Column model
------------

model/clema_column_model.sv is the column in real numbers, for chip-level frames. A code
steers M units of current Iu, each with output resistance Rout, into the load RL, so the bit
line settles to M Iu (RL || Rout/M). A cell follows the bit line with one time constant tau
while its word line is high. When the word line falls it takes a pedestal that is a line in
its voltage, and while it holds it drifts toward the bit line with the time constant C/G. The
command bench ``model`` fits the eight parameters at each corner to block runs of the DAC (bias,
array and load), the cell with its word-line driver, the bit line's settling, the cell's
leakage and the load and cell values. It then writes codes 0 to 31 into the far cell in the
model and in the transistor column, and prints the worst difference. The same run writes a
16 by 16 frame, every code eight times, into sixteen column models on one set of word lines,
driven by the sequencer RTL with COLUMNS = 16.

The fitted parameters at each corner come from the same sign-off run
(``python3 scripts/datasheet.py RUN --model-table``). The error is the worst difference over
the 32 codes, and the frame errors count cells more than 0.5 LSB off the level that the
parameters give.

==============  =======  =========  ===========  ========  ====================  =====================  ========  ======  ==========  ============
Corner          Iu (uA)  RL (kOhm)  Rout (MOhm)  tau (ns)  pedestal at 0 V (mV)  pedestal slope (mV/V)  G (pA/V)  C (fF)  error (mV)  frame errors
==============  =======  =========  ===========  ========  ====================  =====================  ========  ======  ==========  ============
ff_hot, 85 C    11.08    2.652      353.7        2.14      4.043                 -5.114                 4.944     124.5   0.4611      0
fs_cold, -20 C  9.267    2.939      321.7        2.409     2.713                 -4.871                 0.003388  137.9   0.3262      0
sf_cold, -20 C  9.869    2.939      606.3        2.267     2.957                 -3.451                 0.01104   134.4   0.1459      0
ss_cold, -20 C  9.198    3.331      493.5        2.646     2.308                 -3.081                 0.00375   149.7   0.1381      0
tt, 27 C        10.04    3          424.8        2.486     3.239                 -4.061                 0.08324   136.9   0.1992      0
==============  =======  =========  ===========  ========  ====================  =====================  ========  ======  ==========  ============

The error stays under 0.5 mV, against the 6 mV row. The fitted time constant of 2.1 to 2.6 ns
leaves a full-scale step 7 to 9 time constants to settle within the 20 ns that the word line
is open, so no frame cell is off. The leakage conductance is largest at ff_hot (85 C), where it
gives a hold time constant C/G of about 25 ms. In the frame bench each of the sixteen columns
takes the gain of one committed mismatch sample and its fine code from
tests/cases/trim_codes.txt, and the bench prints the largest spread of a row's stored levels
across the columns with and without the codes (see Column matching and trim).

.. figure:: datasheet_model.png

   Model minus transistor column, written level of the far cell at every code and corner.

Sequencer
---------

The sequencer (rtl/clema_sequencer.sv) is verified in Icarus at COLUMNS = 1 and 16. Its
testbench (benches/sequencer/) drives one column model per lane and checks that every row
stores its own code, for frames of edge codes and of fixed-seed random codes. Between its
capture clocks the testbench drives the complement of the code, so a capture on any other edge
stores a wrong level. It also checks the first code after start, that start while busy is
ignored, that rst_n in the middle of a frame clears th, wle, busy and code_ready before the
next clock edge, and that the next start writes a whole frame. Every frame is checked at its
own rate to the picosecond (word-line rise on the capture edge, its close, code_ready and th),
with frames at each of the four rate values, rate changes between frames, and a rate change or
an ignored start during a frame, which must wait for the next start. Every word-line transition
is counted, so a glitch shows between samples. For the trim registers it
checks that reset sets every tc lane to 32 with busy high, that a write to each column reaches
its own lane alone, that busy stays high for exactly 128 clocks after each applied write with
start ignored, that tc never changes within a frame and a write made during one is applied at
its end, and bursts of writes and writes together with start, at every rate. The reset test
starts every register unknown, drives rate unknown outside the start clocks, and fails on any
output bit, tc included, that is unknown from reset on, also after a reset in the middle of a
rate-2 close.

The stock OpenROAD flow (flow/run_flow.sh) takes the sequencer with COLUMNS = 16 through
synthesis, placement, clock tree and routing on sky130hd at 200 MHz, repairing at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. The routed design is then
timed at each corner alone with its extracted parasitics and a 5 % derate on cell and net
delays. Inputs and outputs take 2.0 ns of the 5.0 ns period outside the block. rst_n is taken
to be released by the chip's reset synchronizer on clk, so its release is timed by recovery
and removal checks.

====================================  ===================================
Flow result (COLUMNS = 16)            Value
====================================  ===================================
Instances at the finish               5,277 (the flow's count), 758 flip-flops
Die                                   327.8 x 327.8 um (107,479 um2)
Cell area, utilization                41,943 um2, 41 % of the core
Worst setup slack                     0.081 ns (slow, the hold-off counter to busy)
Worst hold slack                      0.052 ns (slow, rst_n removal)
Routing violations                    0
====================================  ===================================

The trim registers added 96 shadow and 96 tc flip-flops, the pending write and the hold-off
counter, 8 bits for its 128 clocks (201 flip-flops). With the rate input and the falling-edge close of rate 2,
the setup path that ends nearest its limit runs from the hold-off counter to busy, and the
hold path nearest its limit is rst_n's removal at the th registers. The figures come from the routed flow of the sign-off run
named under Results; the cell counts and areas from the flow's final metrics.

Mismatch
--------

The mismatch rows take the DC transfer of bias, array and load, untrimmed, at tt under 30
fixed-seed samples, with the bias, the array and the load extracted. In the same sign-off run
the worst INL is 0.122 LSB (sample 1) and the worst DNL 0.061 LSB (sample 14), against 0.5
LSB. The DC full scale spreads from 0.917 to 0.953 V over the samples, mostly from mismatch
between the reference and the units, which the fine trim takes out (next section). The
array's own configuration (``signoff run signoff/clema_array.toml``) runs the same bench with
the bias on its schematic, and gave 0.162 LSB, with no DRC error and an LVS match of 480
devices and 37 ports. The transfer is taken in one DC sweep of the code, and each sample gave
the same levels as 32 separate operating points.

Column matching and trim
------------------------

Two columns given one code store different levels, because mismatch between each column's
reference and its 31 units sets its full scale. Over the 30 fixed-seed samples of bias, array
and load, all drawn and extracted, the untrimmed DC full scale at tt spreads with a sigma of
0.86 % of its mean at -20 C and 0.68 % at 85 C, so two columns can store levels about 1 LSB
apart at code 31 (0.97 LSB between the extreme samples at tt and -20 C). Each column's bias
therefore holds a fine gain trim: a 6-bit code on pins TC0..TC5 scales the reference current
in 63 steps of about 0.27 % of full scale, from about 8.4 % down at code 0 to about 8.1 % up
at code 63. Code 32 leaves the full scale where TRIM sets it. TRIM stays the chip-wide setting
of the unit current, and the fine code is set once a column.

Fine trim (clema_bias, own rows of signoff/clema_bias.toml, 30 samples at tt, ss_cold and
ff_hot, drawn bias extracted, from the sign-off run named under Results):

========================================  ============  =================  ==========
Parameter                                 Worst          Limit              Row
========================================  ============  =================  ==========
Largest step of the unit current          0.287 %       at most 0.3 %      trim_step
Smallest step (monotonic)                 0.241 %       at least 0.01 %    trim_monotonic
Reach down, code 32 to code 0             8.22 %        at least 8 %       trim_range
Reach up, code 32 to code 63              8.01 %        at least 8 %       trim_range_up
========================================  ============  =================  ==========

Codes found at tt and 27 C, kept at every corner (gain_trim bench of the sign-off run named
under Results, 30 samples, sigma over mean of the DC full scale):

==========  ===================  ===================  ===================  ===================
Corner      untrimmed -20 C      trimmed -20 C        untrimmed 85 C       trimmed 85 C
==========  ===================  ===================  ===================  ===================
tt          0.864 %              0.137 %              0.676 %              0.118 %
ss_cold     0.863 %              0.150 %              0.666 %              0.113 %
ff_hot      0.859 %              0.130 %              0.675 %              0.131 %
sf_cold     0.850 %              0.128 %              0.663 %              0.120 %
fs_cold     0.873 %              0.152 %              0.676 %              0.112 %
==========  ===================  ===================  ===================  ===================

The rows trim_spread_cold and trim_spread_hot allow 0.27 % (three sigma is then 0.25 LSB at
code 31), and trim_error holds every sample's trimmed span at tt within 0.1 LSB of the target:
the worst is 0.040 LSB. In the model's frame of sixteen columns at 40 Mcell/s, with gains and
codes taken from the same samples, the largest spread of one row's stored levels across the
columns falls from 0.83 LSB untrimmed to 0.072 LSB trimmed at tt (0.75 to 0.84 and 0.065 to
0.073 LSB over the five corners; model bench of the same run).

Register map
~~~~~~~~~~~~

The sequencer holds one fine code a column and drives it on tc:

================================  =========  ===========================================================
Pin                               Direction  Description
================================  =========  ===========================================================
trim_we                           input      writes trim_code into column trim_col's shadow register on the rising edge
trim_col[COLUMN_BITS-1:0]         input      column to write, COLUMN_BITS = max(1, clog2(COLUMNS))
trim_code[5:0]                    input      fine code, 32 leaves the full scale as TRIM sets it
tc[6*COLUMNS-1:0]                 output     fine code of column c on tc[6c+5:6c], to its TC5..TC0
busy                              output     also high during the trim hold-off and while a write waits
================================  =========  ===========================================================

- Reset sets every shadow register and every tc lane to 32.
- A write goes to the shadow register at once and is applied to tc while the sequencer is
  idle, or on the clock that ends the frame when it comes during one, so a frame is never
  written with two codes.
- busy stays high for 128 clocks (640 ns) after rst_n is released and after each applied
  write, and start is ignored meanwhile. The full scale takes up to 378 ns to settle within
  0.1 % after a fine-code step (fs_cold and 85 C, design sweep trim_settle), so no frame may
  start sooner.
- The hold-off does not cover the bias's start-up. After power-up the first start must come
  at least 2 us after VDD and IREF are both present (the PCASC start-up row: 1.11 us at worst
  after a 1 us supply ramp). A frame started sooner, as when rst_n is released on power-good,
  can be written near 0 V.
- Several writes in a row each restart the hold-off when they are applied.

Finding a column's code
~~~~~~~~~~~~~~~~~~~~~~~

A production test finds each column's code at tt and 27 C, with TRIM at its committed value,
from the DC span of the column's bit line (code 31 less code 0, word lines closed):

1. Measure the target span once on a reference (the design's is 0.933213 V without mismatch).
2. For each column, set the code range to 0 to 64 and halve it from 32: measure the span at the
   middle code, keep the upper half when it is below the target and the lower half otherwise,
   six times.
3. Keep whichever of the last two codes lies nearer the target, and store it in the chip's
   trim memory, from which the system writes it to the sequencer after power-up.

``make trim-codes`` does the same on the simulated samples (the gain_trim bench with
``--search``) and writes tests/cases/trim_codes.txt, one line a sample with its seed, its
untrimmed span at tt as a fingerprint, its code and its trimmed span. ``make trim-column``
searches, in the full column deck, the code on the bit line's DC span and the code on the span
written into the far cell, for the first four samples. The bit line's code was the written
span's own in three of them and one step off in the fourth, and the written span at the bit
line's code lay within 0.06 LSB of its target in all four (design notes, Gain-trim search).

.. figure:: datasheet_trim_transfer.png

   Unit current against fine code, and the step at each code, over 30 samples at tt, ss_cold
   and ff_hot, with the bias drawn and extracted.

.. figure:: datasheet_trim_spread.png

   DC full scale of the 30 samples at every corner and both temperature ends, untrimmed and
   with the codes found at tt, each as its deviation from the corner's mean.

Curves
------

Each plot is made by ``make datasheet`` (scripts/datasheet.py) from the sign-off run named in
its footnote, which also gives the view. They come from the run of commit a60ecb4, with the
bias, the array, the load and the cells extracted.

.. figure:: datasheet_levels.png

   Written level of the far cell against code, and its INL against the endpoint line, at every
   corner and temperature end.

.. figure:: datasheet_settle.png

   Full-scale step up and down on the far cell with its word line open, at tt and 85 C and at
   the corner that settles slowest, against the 0.5 LSB band around the true final level (the
   DC level of codes 0 and 31 with the word line open).

.. figure:: datasheet_hold.png

   Drift of a stored cell at 85 C, both polarities at every corner. The cell is written at full
   scale (code 31) or zero (code 0), 15 alternating full-scale writes follow on its bit line,
   and the bit line then rests at the opposite full scale to 100.5 us.

.. figure:: datasheet_mismatch.png

   INL and DNL of the untrimmed DC transfer under the 30 mismatch samples at tt. The worst
   sample is drawn in red.

Layout
------

The bias, the source array, the load and the pixel cell are drawn in Magic from the kit's
device generators, each by one script in layout/ (``make layout``). Every bench of the column
simulates them extracted (capacitance only). The word-line driver stays on its schematic until
rows on its closing edge are written.

=============  ===============  =========  ============================  ==========================
Block          Size (um)        Area um2   DRC, KLayout and Magic        LVS
=============  ===============  =========  ============================  ==========================
clema_bias     166.6 x 146.6    24,416     no error                      match, 283 extracted devices
clema_array    88.0 x 140.1     12,258     no error                      match, 444 extracted devices
clema_load     14.4 x 31.4      452.5      no error                      match, 2 devices
clema_cell     10.8 x 10.8      116.6      no error                      match, 5 devices
clema_patch    32.4 x 32.4      1,049.8    no error                      match, 45 devices
=============  ===============  =========  ============================  ==========================

The figures come from the ``signoff run`` of each block's configuration named under Results.
One column (bias, array, load and 16 cells) covers 38,992 um2. The array's area is signoff's
figure; the script prints its drawn outline. The pixel pitch is
10.8 um both ways, so the 16 cells of a column stand 172.8 um tall.

- The bias holds its 88 PMOS units of 4/8 um (the first diode, the fixed copy, the fine
  trim's three bits and seven segments, and the keep-alive units of the fine and dump diodes)
  on a 7 by 13 grid inside a ring of dummy units, point-symmetric about bit 0 in the centre;
  the NMOS ratio pairs, the fine and dump diodes interleaved in two rows of 2/4 um fingers; the
  reference source in five fingers with its replica of the steering switch; the PCASC sink
  stage; MIM decoupling on PBIAS and PCASC (32 by 32 um) and on the clean level (16 by 16 um);
  and 16 pF of PMOS gate on PCASC in sixteen 20/6 um fingers.
- The array holds the 31 units and a spare in a 4 by 8 common-centroid grid, at a unit pitch
  of 5.82 um by 21.02 um, inside a ring of tiles that hold the unit's source device alone in
  the unit's wells and taps.
- The load holds OUT and DUMMY as 2.85 um res_high_po strips side by side, between two dummy
  strips, inside a p+ guard ring.
- The cell is a tile that abuts on all four sides. BL runs vertically on metal 2, WL and WLB
  horizontally on metal 1, and VDD and VSS along its edges. The gate and its dummies lie under
  the MIM capacitor, whose metal 3 bottom plate is a VSS sheet across the tile that screens
  MIR from the bit lines. MIR rises half a pitch from the bit lines, between two supply
  straps. The coupling into a cell's MIR from its own and both neighbouring bit lines is
  0.185 fF in sum (budget 0.4 fF), from the extracted 3 x 3 patch.

.. figure:: clema_array.png

   clema_array as drawn by layout/clema_array.tcl.

.. figure:: clema_bias.png

   clema_bias as drawn by layout/clema_bias.tcl: the PMOS unit grid at the top with the two MIM
   caps over its right part, the reference stack and the switches below it, then the main and
   the fine NMOS pairs.

.. figure:: clema_patch.png

   Three by three pixel tiles (clema_patch) as drawn by layout/clema_cell.tcl. Pictures are
   rendered by scripts/layout_png.py (``make layout-png``).

Fitting the loader to a pixel array
-----------------------------------

The loader is 107.9 um wide, ten pixel pitches, so a loader at the foot of every column would
set the mirror pitch. One loader writes the 16 cells of a column in 400 ns, and the array is
reloaded once between flashes 100 us apart, so a loader has time for up to 250 columns. Two
ways fit it to the array:

- A column select. One loader serves the ten columns that it spans, through a switch at the
  foot of each bit line, and writes them in turn in 4 us. The switch's resistance adds to the
  3 kOhm load's time constant, so it must stay well below it, and every switch's junction and
  the selected line's wire add to the bit line's 0.8 pF, which the 20 ns settling budget must
  carry. A deselected bit line floats at its last level, and only its neighbours' full-scale
  swings couple into the cells that it holds, which the patch bounds at 0.185 fF.
- Loaders on both sides. Alternate columns leave the array at the top and at the bottom, so a
  loader may be two pixel pitches (21.6 um) wide once its source array is folded into a
  narrower, taller block. Each bit line then has its own loader and no switch, but the wire
  from the folded array's output to the first cell grows with the block's height, and its
  capacitance adds to the settling budget as the 108 um estimate does here.

Steered sources and the MIM cell
--------------------------------

Switched-source DACs turn a unit off when its bit is low, and gate-capacitor cells store the
level on a MOS gate. Clema does neither, for these reasons:

- Every source conducts all the time and only steers between the bit line and a matched dummy
  load, so the supply current does not depend on the code and the supply sees no code-dependent
  step.
- No source restarts between writes. A source that turns off loses accuracy while its gate and
  cascode nodes recover. Here only the tail node moves, and the steering switches overlap so
  that the tail never loses its path.
- The cell stores on a MIM capacitor, whose value is linear in voltage, where a gate's
  capacitance changes with the stored level.
- The MIM capacitor lies above the active area, between metal 3 and metal 4, so the cell's
  devices can be placed under it.
- The stored node leaks only through the transmission gate's channel and junctions. The budget
  is 18 pA at 85 C, and the worst total of the leakage sweep is 7.96 pA (sf). The hold row
  bounds the result at 85 C, where the worst drift is 0.214 LSB at sf_cold with the drawn
  cell.

Not built yet
-------------

- Layout of the word-line driver, which is simulated on its schematic.
- The chip's array of columns is simulated in the model only (sixteen column models on one set
  of word lines, each with the gain of one mismatch sample and its trim code). The transistor
  column is one column, with the lumped gates of the other fifteen on each word line.
