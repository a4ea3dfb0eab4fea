Design failures
===============

Each failure met while building the column, with its cause and the fix.

Cascode output resistance too low
---------------------------------

A low-Vt cascode (24/2, then 12/1) gave a unit output resistance of 27 MOhm at tt and 8 MOhm
at ss and 85 C, below the 50 MOhm that the INL budget needs. The low-Vt PMOS has roughly a
quarter of the regular device's output resistance, and the source device sits near its
saturation edge. We moved to a regular-Vt cascode of 60/1 with a regular-Vt cascode-gate
diode, which gives 86 MOhm at the worst corner (``dac_dc`` at ss, 85 C).

Trim range short at the cold slow corner
----------------------------------------

With 60 kOhm of degeneration the trim reached only -13 % at ss and -20 C, because the
low-Vt NMOS threshold is higher there. We cut the degeneration to 45 kOhm and rescaled the
reference to 1.296 times the unit, which gives -15.9 % at the worst corner.

Transmission gate above 10 kOhm at cold slow corners
----------------------------------------------------

The gate peaks at 16.3 kOhm (ss_cold) and 13.4 kOhm (sf_cold) near 0.75 V at -20 C. A PMOS
wide enough for 10 kOhm (W = 12) bends the pedestal by about 1 LSB at ff_hot, so we kept
W = 4 and let the settling row judge the gate. Not fixed. See the design notes.

Icarus bridge hangs on wide ports
---------------------------------

The first column source had one 49-bit output vector, and ngspice spun with no output. The
Icarus bridge of d_cosim keeps one 32-bit word a port and never leaves its output loop for
a wider one. The source now has two output ports (18 and 31 bits), which the d_cosim
instance lists as one vector.

Hold bench over the run-time limit
----------------------------------

The first hold deck ran 5 min 38 s at one corner, because ``tran 5n 100.5u`` caps the time
step at 5 ns through the whole 100 us tail. Setting the maximum step to 1 us lets the tail
take long steps, and the run takes 28 s with the same droop to four digits.

Control-language names
----------------------

ngspice reads a dot as part of a variable name, so ``v(xcolumn.xdrv$row.n1)`` looked up a
variable named ``row.n1`` and the stress figure lost half its devices. The column deck now
keeps the name tails in variables of their own (``$row$first_node``).

Settling set by the units' tail nodes
-------------------------------------

In the first cut a full-scale step reached 0.88 V on the bit line within 0.5 ns and then
crept to its final value with a time constant near 5.7 ns at ss_cold and 85 C, which put
settling at 14.4 ns against the 12 ns stretch. Through the on switches the 31 tail nodes sit
in parallel with the bit line, and each carried 48.5 fF, mostly the drain and gate overlap of
the 60/1 cascode (``tail_cap``). PCASC, coupled to those drains, dipped by 56 mV on each step
and dragged the units' current while it recovered. We cut the cascode to 20/0.5 in two
fingers on a shared drain, the switches to 1.5 um, and decoupled PBIAS and PCASC to VDD with
2 pF each. The tail now carries 17.7 fF, the time constant is 2.5 ns and settling 9.2 ns at
that corner. See the design notes.

Bit-line kick below VSS
-----------------------

At a full-scale step up, the gates of the 31 output switches fell from VDD to VSS in about
50 ps, and their gate overlap pulled the bit line 80 mV below VSS (settle bench at ff_hot,
85 C) before the switches conducted. The output switch's pull-down is now a 0.42/1 NMOS, so
the gate falls over about 1 ns, longer than the bit line's own time constant, and with the
smaller switch the dip is 21 mV.

Pedestal bend and code 0 below VSS
----------------------------------

The transmission gate left its channel charge on the stored node when the word line closed,
12 to 17 mV below VSS at code 0 and a bend of up to 0.32 LSB against code, most of the INL.
The cell now has dummy devices on MIR, gated in the opposite phase: a 0.5/0.35 NMOS on WLB
and a 2/0.35 low-Vt PMOS on WL. Code 0 is stored 1.8 to 3.0 mV above VSS at every corner and
the bend is at most 0.021 LSB (``make pedestal``). An exactly half-size NMOS dummy (0.42 um
with a 0.84 um gate) still left code 0 at -3.4 mV at ff_hot, so the dummy is a little larger.

Device voltage over 1.98 V at ff_hot
------------------------------------

At ff_hot the supply is 1.98 V itself, so the own row device_stress fails on any edge that
overshoots a rail. Three attempts are recorded in the design notes. The pedestal and the
switch kick above were the first two, and a four times larger first stage in the word-line
driver, which loads the kit buffer and lowers its overshoot, was the third. The row is still
unmet and stays in signoff/pending with its best figure.


Thermometer lines coupled into PBIAS in the drawn array
-------------------------------------------------------

The first drawn array ran every pin's metal 3 riser across the whole tile, so each riser
crossed every metal 4 track of its row. The extracted netlist coupled the 31 thermometer
lines to PBIAS by 92 fF and to OUT by 72 fF. A full-scale step lifted PBIAS by 29 mV, which
then recovered through the bias block's 2 pF over tens of ns, and settling at ss_cold and 85 C
went from 9.4 ns on the schematic to 35.6 ns. Risers now end at their own track, the
thermometer tracks are grouped between shields away from the analog tracks, and a VDD plate
on metal 3 covers the source and cascode gates. PBIAS to the thermometer lines is 0.3 fF,
OUT carries 92 fF in all instead of 273 fF, and settling with the extracted array is 11.4 ns.

Source drawn in two fingers ran 4.5 % hot
-----------------------------------------

With the 15/1 source drawn as two 7.5 um fingers, LVS matched the schematic's single device,
but the extracted array gave a nominal full scale of 0.948 V against 0.908 V on the
schematic. In the kit's models two 7.5 um fingers do not carry the current of one 15 um device
at the same bias. Both sizes lie in the same model bin, and we did not trace the difference
further. The source is drawn as one 15 um finger, and the two views then agree within
0.3 mV.

Sequencer routing stuck on edge pins
------------------------------------

With the flow's stock 1 um core margin, detailed routing of the sequencer (COLUMNS = 16) ended
with 38 metal 3 spacing violations at the pins on the right edge, where their stubs met the
via stack of the VSS stripe at the core's edge. A core margin of 4 um clears them, and the
route ends with no violation.

Reset removal at the slow corner
--------------------------------

The first routed sequencer missed removal on rst_n by 0.32 ns at the slow corner, and the
flow's repair could not close it. The sky130_fd_sc_hd__dfrtp flop needs 0.62 ns of removal
time at ss even with sharp edges, and more at the 0.73 ns slew that the reset tree gave. A
0.5 ns slew limit in the SDC, a 10 % slew margin and a core utilization of 30 % give the
reset tree sharper edges, and removal and hold now close with 0.12 ns to spare.

Bit line coupled into MIR in the first drawn cell
-------------------------------------------------

The first extraction of the pixel tile coupled its own bit line into MIR by 0.71 fF, against
the 0.4 fF budget. The device generator puts metal 1 on both contact columns of the 4 um
PMOS, so BL and MIR faced each other along 4 um, and Magic counts sidewall coupling out to
about 8 um. The contact columns now carry no metal 1, MIR runs on local interconnect to its
riser half a pitch from the bit lines, the PMOS is contacted over the middle half of its
width, and metal 2 straps at VDD and VSS flank the riser. Own BL then extracts at 0.18 fF and
the sum over three bit lines at 0.19 to 0.20 fF.

Narrow metal 3 strip at the tile's edge
---------------------------------------

The hole for the MIR riser in the VSS metal 3 plate, placed midway between the capacitors,
left a 0.29 um strip of metal 3 at the tile's top edge (met3.1). The landing now sits 1.54 um
above its own capacitor, which still keeps the 1.34 um of capm.11 to the capacitor above.

Load length found on the wrong model set
----------------------------------------

The first length of the 2.85 um load (25.26 um) was found with the kit's
libs.tech/ngspice model set, where the signed-off runs read libs.tech/combined. There it read
3020 Ohm, 0.7 % high. The length was searched again on the sign-off's own model includes and
is 25.08 um for 2999.8 Ohm. The kit's Magic generator draws res_high_po only at its fixed
widths and extracts the 2.85 um strip as sky130_fd_pr__res_high_po_2p85, so the schematic
names that model too.

Planted faults out of sight of the drawn blocks
-----------------------------------------------

Once the cell and the load were drawn, every bench simulated their extracted netlists, so the
two planted circuit faults, which patched their schematics, no longer reached a simulation.
The cell's fault now patches the layout script (the dummy PMOS's gate contact on WLB), which
the column configuration extracts and simulates without an LVS gate, and the load's fault
became the same slip one level up, in the column netlist (the load's DUMMY pin on the bit
line).

Model bench killed for memory
-----------------------------

The first model bench that ran its eight transistor runs side by side was killed by the
kernel at three of the five corners in the sign-off run. Each column run holds about 0.8 GB,
and signoff starts the bench at all five corners at once, so 40 runs wanted about 32 GB on a
24 GB machine. The bench now runs at most three at a time, and the drawn blocks'
configurations run on two cores each beside the column's.

Flow on one thread under the sign-off
-------------------------------------

With NUM_CORES taken from nproc, the routed flow still ran on one thread inside ``signoff
run``, because the sign-off sets OMP_NUM_THREADS=1 for every bench and both nproc and
OpenROAD honour it. Detailed routing took 4.4 minutes on the critical path. flow/run_flow.sh
now clears the variable for the flow alone.

Datasheet plots on the new run layout
-------------------------------------

The first clean ``.ci/run`` with the drawn cell ended in its last step, the datasheet plots,
after every sign-off had finished. With the stretch rows at the temperature ends the settle
bench has no run at tt and 27 C, which the settle plot took as its typical curve, and the model
bench now writes the column's levels in column_levels.txt. The plot shows tt at 85 C where
there is no run at 27 C, and reads the new file.

Fine trim groups of unequal devices
-----------------------------------

The fine trim's first schematic drew each bit as one PMOS of 2, 4, ... 64 um. Without mismatch
its steps ran from 0.13 % (the carry into bit 5) to 0.30 % (bit 0), because the models give a
narrow device more current per um than a wide one. Every bit and segment is now made of the
same 4/8 um unit, and the steps lie within 0.25 to 0.27 % without mismatch.

NMOS trim switches at ss_cold
-----------------------------

NMOS switches between the trim sources and the summing node, which sits near 0.8 V, had
0.8 V of gate drive at 1.62 V and -20 C, and bit 5's switch dropped 0.67 V, which put its
sources in triode. The switches are PMOS, gated by inverted code bits, and drop under 0.3 V.

First diode without headroom
----------------------------

With 2/16 um units the first diode's Vsg was 1.52 V at tt, so IREF sat at 0.28 V and had
none left at 1.62 V for the coarse trim transconductor. The unit is 4/8 um, the same area,
and IREF sits at 0.29 V at ss_cold and 0.53 V at tt.

Reference source in narrow fingers
----------------------------------

The bias's layout first drew the 77.76 um reference source as eight fingers of 9.72 um, and
the full scale at the committed TRIM fell from 0.959 to 0.901 V, because the models give the
narrower finger more current per um. The source is five fingers of 15.55 um, near the unit's
own 15 um, and the schematic now names the same fingers, so both give the same current.

Trim step over its limit once drawn
-----------------------------------

The drawn fine pair, fifteen and two fingers of 8/16 um, raised the nominal step from 0.273
to 0.280 %, and one sample in 30 went over 0.3 % at tt and ss_cold (0.3004 and 0.3028 %). The
schematic's single 120 um and 16 um devices had set a slightly lower ratio. The output
fingers are 7.8 um, which puts the largest step at 0.296 % and the smallest reach at 8.10 %.

Gain-trim sweep in gmin stepping
--------------------------------

The gain_trim bench first swept all 64 fine codes in one DC analysis. Each carry flips
several switches at once, and with the kit's compatibility mode ngspice fell into gmin
stepping on the whole array at 33 of the points, so a run took 40 to 50 s and the bench about
35 CPU-minutes. The search now halves the code range with one operating point a step, which
takes about 8 s a run. The same trick did not help the mismatch bench, whose array switches a
unit at every code (see design notes, Gain-trim search).

Trim hold-off of 48 clocks
--------------------------

The plan held busy for 48 clocks (240 ns) after a trim write. With the drawn bias, the full
scale takes 1.0 to 1.24 us after a fine-code step to come within 0.1 % of its final level at
every corner and temperature end (design sweep trim_settle), and at 240 ns it is still 10.7 %
low at ss_cold and 85 C, so the first frame after a write would be stored wrong. Switching the
fine sources off kicks the IREF node, which carries the gates of all 86 unit devices, and it
recovers slowly. The hold-off is 256 clocks (1.28 us), and the column bench writes code 0 to
its trim register before its frame, so frame_errors judges the first frame after a write.


Column deck and gain-trim deck at one seed
------------------------------------------

The plan took a seeded deck to draw the same bias, array and load whenever those three come
first, so that the column deck could check the code table's entry for a sample. It does not.
Sample 7 has an untrimmed DC span of 0.952864 V in the gain_trim deck, and 0.932617 V on the
bit line of the column deck at the same seed, with the column's bias, array and load first in
either nesting or flattened to the top level. Scratch decks showed that the draw moves with
devices outside the three: a kit buffer placed before the bias moved the span to 0.929939 V,
and removing the column's rows or drivers moved it again, while a buffer added at the end of
the gain_trim deck did not. Wrapping the three in one or more subcircuits did not move it.
The first ``make trim-column`` compared the table's code for sample 7 (24) with the column
deck's own search (32) and so compared two different draws. It now searches, in the one column
deck, the code on the bit line's DC span as a production test does and the code on the
written span, and compares those (design notes, Gain-trim search). The table's fingerprint
still fails any gain_trim run whose deck draws differently.

Sampled rows at typical alone
-----------------------------

The rows trim_spread_cold and trim_spread_hot of the column, and trim_step, trim_monotonic,
trim_range and trim_range_up of the bias, named samples but no corners, and the sign-off ran
them at tt alone: the first clean ``.ci/run`` with the trim ran 30 gain_trim runs and 30
trim_transfer runs, not 150 and 90. Each row now names its corners, five for the spread and the
bias's three for the trim's transfer, and the next run met them all.

Planted column slip no longer seen by the model's frame
-------------------------------------------------------

The planted fault load_dummy_open ties the load's DUMMY pin to the bit line, so the array's
DUMMY node floats and every unit steered off starves. It was caught by model_frame (240 cells
at tt) because the faulted column's fitted settling time constant was 18.8 ns. With the drawn
bias, whose reference runs at four times its old current, the starved units recover in a
fitted 4.4 ns, the model of the faulted column writes its frame within 0.5 LSB, and the fault
passes model_frame at every corner. The model row itself sees the slip (464 mV against 6 mV at
tt), and so would full_scale_tt, but the case was planted against model_frame. It stays in as
a listed miss in signoff/pending.


Cascode level set from VSS
--------------------------

The plan set the tail's level from VSS, as a resistor copy of the full scale (a unit current in
a res_high_po, 1.23 to 1.41 times the span), so that PCASC would stay low at 1.98 V and the
drivers' NMOS pull-down would keep its gate drive. On the schematic, at the corner's own full
scale, the switch's margin went negative at 85 C (-22 mV at ss_cold, -57 mV at fs_cold) while
the source kept 0.19 to 0.3 V, and the unit_rout row forces 1.11 V at every corner, well above
tt's and ff's own span, so a level that follows the span cannot hold it. A PMOS follower on
PCASC, the first sink that we tried, also needs its gate one more Vsg below PCASC, which is
below VSS at ss and -20 C (its shift diode's NMOS sink sat at 53 mV at sf_cold and starved).
The tail level is now set from VDD: a replica diode of about a seventh of the switch's W/L, fed
by a unit current, puts every tail the source's Vdsat plus about 0.1 V below VDD. The drive
problem that the plan avoided is solved in the driver instead (next note).

NMOS pull-down too weak at fs_cold
----------------------------------

With PCASC near 0.8 V, the drivers' low-Vt NMOS pull-down (source at PCASC, body at VSS) took
13 ns to pull the on switch's gate down at fs_cold and -20 C, while the dummy's gate rose in
1.5 ns. Both switches were off together, the tail rose to VDD and the source left saturation,
and the up step settled in 28.7 ns. Each pull-down is now a transmission gate to PCASC, with a
PMOS gated by the complementary line beside the NMOS, and the same step settles in 6.4 ns.

PCASC's first jump and its creep
--------------------------------

With 4 pF on PCASC the full-scale up step lifted PCASC by 100 to 142 mV, and its recovery
through the sink (time constant near 10 ns) carried the tails with it. The current that their
capacitance returned left the far cell 2 to 6 mV above its final level 20 ns after the step.
With 8 pF of PMOS gate added, the jump is 43 to 62 mV and the cell is within 1.3 mV of its final
level at 20 ns at every corner. The drawn bias holds 16 pF of PMOS gate in sixteen 20/6 fingers
beside the 4 pF of MIM (the pcasc_excursion row gives the jump that is left).

Slow fine trim at 85 C
----------------------

After the dump switches went in, a fine-code step still took up to 830 ns to settle within
0.1 % on the schematic. The fine diode was fifteen 8/16 fingers (1,900 um2 of gate), which at
the end codes runs on a few uA and settled in hundreds of ns. With fifteen 2/4 fingers (and the
fine mirror 1.95/4) the cold corners settled in 75 ns, but 85 C still took 250 to 500 ns. There
the first dump diode, four fingers where the fine diode has fifteen, let the off sources'
drains move by 0.2 V at every code change, which kicked the first diode's gate (IREF) by about
1 mV, and the units followed it for a few hundred ns. A keep-alive unit into each diode changed
nothing measurable. The dump diode is now a copy of the fine diode, and the worst step settles
in 68 ns on the schematic. The keep-alive units stay, so that neither diode carries no current
at a code end.

Output resistance with the switch as the cascode
------------------------------------------------

The unit_rout row asks for 50 MOhm up to 1.11 V at every corner and temperature end. Three
sizes were tried on the schematic, each with the tail level set from VDD (rout bench, worst of
the ten corner and temperature runs):

- switch 5/0.35 with the tail about 0.3 V below VDD: 3.0 MOhm (the switch left saturation
  at 85 C)
- switch 7/0.5 with the tail about 0.15 V below VDD: 4.1 MOhm at fs_cold and 85 C, 9.9 at
  sf_cold and -20 C
- switch 7/0.5 and a 30/2 source, four times the gate area at the same W/L: 12.6 MOhm at
  sf_cold and -20 C

Even at 0 V out, where the switch has a volt of margin, tt gave 42 MOhm with the 15/1 source and
68 with the 30/2 one. A 15/1 source (ro near 1 MOhm at 10 uA) under a short switch (gm ro of
15 to 25) cannot reach 50 MOhm within the 0.51 V stack. The 7/0.5 switch also settled 0.75 ns
slower than 5/0.35 and dumped half as much charge again into PCASC, so the drawn switch is
5/0.35, whose worst figure is 3.0 MOhm at fs_cold and 85 C. The row stays in signoff/pending.
INL, which is what the output resistance costs, is 0.074 LSB at worst over the corners.

Gate capacitor fingers past the tap distance
--------------------------------------------

Doubling PCASC's gate capacitor by drawing its eight fingers 40 um wide instead of 20 um put
p-diffusion more than 15 um from the nearest n-tap, and Magic's DRC failed LU.3 at 35 places.
The capacitor is now sixteen fingers of 20 um.

Code table on another draw
--------------------------

The clean ``.ci/run`` of commit c344058 failed in the gain-trim rows: at tt, 29 of the 30
samples stopped on the code table's fingerprint (sample 2's untrimmed span was 0.937488 V
against the table's 0.926983 V). The table had been searched before the bias's PCASC gate
capacitor went from eight fingers to sixteen, and the eight more devices in the bias moved every
sample's seeded draw, which the fingerprint caught as it should. The table is searched again
(``make trim-codes``) after every change to the devices of the bias, the array or the load,
and was after the array's ring below.

Clean run over 30 minutes
-------------------------

The same run took 38.6 minutes (2314 s) on this machine, and its runs summed 295.7
run-minutes, against 169.3 (21.5 minutes) for commit c9e4678 before the faster column, run
the same day. Most of the growth was in ngspice's
setup, not in simulation: the time that ngspice spends expanding the kit's subcircuits grows
faster than the number of kit devices (1.4 s for 250 PMOS, 3.4 s for 500, 11.7 s for 1,000 and
63 s for 2,000, each alone in one deck), and the redrawn bias (283 extracted devices, from 71)
and array (780, from 480) put about 1,250 in the mismatch deck, which then spent 28 s of its
34 s in setup. The array's dummy ring now holds the unit's source device alone (444 extracted
devices), and the DC benches (mismatch and gain_trim) drive their code lines from sources
rather than kit buffers: a mismatch sample takes 7.6 s alone, 6.1 s of it setup.

The clean run of 1d50996 took 26.9 minutes, but the same tree with docs (commit 1d474b1) took
34.0 minutes the same evening, 267.3 run-minutes against 201.8, slower nearly evenly over the
benches: this machine's speed moves between runs, and several ngspice runs side by side slow
each other (eight trim_transfer runs at once took 10 s of CPU each, one alone 4 s), so the run
had no margin. Two more cuts followed, with no row, corner, sample or fault dropped: the model
bench writes the column's 32 codes in one run a slot instead of four runs of eight, which
spends one setup of the column deck (about 30 s of CPU) where it spent four, at every corner
and again for its planted fault; and the bias's planted fault, which reran the 90 sampled
trim_transfer runs, is now caught by a nominal row at tt (trim_step_tt, 0.538 % on the faulted
copy against 0.270 % clean) in one run.
