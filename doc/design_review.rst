Design review findings
======================

The plan was reviewed before any circuit was drawn, and once more later by reading the plan and
the specification. Each finding below was worked as a concrete failing case. The table keeps
our own account of it, the fix we carry, and the test or run in this project that covers it.
Runs are named as ``bench@corner`` and come from the schematic unless said otherwise.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The hold budget was worked in fA. 15 mV on about 120 fF over 100 us is 18 pA, and
       ngspice's default gmin alone leaks about 1.6 pA through the junctions.
     - serious
     - Budget of 18 pA (8 pA channel, 2 pA junctions, 1 pA PMOS, 3 mV coupling). The word-line
       low level was chosen from a leakage sweep at 85 C: every NMOS option fits at VSS, so WL
       low is VSS. The hold deck sets gmin to 1e-15.
     - ``make leakage`` (table in design_notes), row hold at every corner
   * - 2
     - Headroom is tightest hot: at ss, 1.62 V, res high and 85 C the untrimmed full scale
       reaches about 1.09 V and leaves 0.53 V for switch, cascode and source.
     - serious
     - Source overdrive near 0.13 V and a regular-Vt cascode (a low-Vt one was tried and gave
       too little output resistance, see failures). The inl and settling rows run at -20 C
       and 85 C at every corner.
     - row inl at ss_cold temp=85
   * - 3
     - A negative word line has no usable gate level for devices whose source sits at VNEG.
     - serious
     - Not taken: the leakage sweep kept the word line low at VSS (path A), so no device sits
       on VNEG. The column bench prints the worst device voltage.
     - row device_stress (own row)
   * - 4
     - A cell NMOS in a p-well at VNEG sees over 2.2 V gate to body with WL high.
     - minor
     - Cell body at VSS. Path A has no VNEG.
     - ``make tgres`` at the cold corners
   * - 5
     - At 1.62 V and -20 C a plain transmission gate has a high-resistance zone near 0.7 to
       0.9 V.
     - serious
     - Low-Vt PMOS. The gate still peaks above the 10 kOhm budget at ss_cold and sf_cold
       (16.3 and 13.4 kOhm), because a wider PMOS bends the pedestal. Settling is the figure
       that matters and it holds.
     - ``make tgres``, row settling at -20 C at every corner
   * - 6
     - The NMOS pedestal at code 0 would fail a settle figure taken after the word line falls.
     - serious
     - Settling is measured with the word line open, against the cell's value at the end of
       the window. The pedestal is an accuracy term held by the INL and function rows.
     - settle and linearity benches
   * - 7
     - Code 0 stored below 0 V puts more than the supply across the off PMOS, and a trim
       aimed at the DC output misses the written span.
     - minor
     - The trim search uses the written span V(31) - V(0) of the far cell. The NMOS is sized
       so code 0 stays above -20 mV. The stress is still over 1.98 V at ff_hot (listed).
     - row full_scale_tt, row device_stress
   * - 8
     - A 200 MHz clock through the 100 us hold gives minutes per run.
     - serious
     - The hold bench drives fixed patterns with no clock after the last write and lets the
       time step grow to 1 us in the tail.
     - hold bench run time, in design_notes
   * - 9
     - A drawn array kept only in the models configuration is never checked for DRC or LVS.
     - serious
     - signoff/clema_array.toml, of kind analog, includes the array's locked limits and
       judges its DRC, LVS and the row array_mismatch_inl on the extracted array.
     - ``signoff run signoff/clema_array.toml`` in CI, and its planted fault
       tests/faults/layout_tail_via.patch
   * - 10
     - 1.5 % unit mismatch assumed 0.2 V of overdrive, which the headroom does not allow.
     - minor
     - 0.13 V overdrive at about 15 um2 of gate, about 2.3 % per unit.
     - rows mismatch_inl and mismatch_dnl
   * - 11
     - The power budget left out the unit drivers and the kit buffers.
     - minor
     - Budget restated at about 0.8 mW. The column bench measures every supply, buffers
       included.
     - row power

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A1
     - Word lines span 16 columns, but the plan gave every column its own sequencer and 16
       drivers. In a 16 by 16 array, starting column 1 opens row 0 in column 0 as well and
       overwrites its stored code, and idle drivers fight the active one.
     - serious
     - One row timing and one driver per row serve every column. The sequencer has a
       COLUMNS parameter: one thermometer lane per column, all loaded on the same edge, and
       one set of word lines. clema_column holds the row drivers once, loaded with the gates
       of the other 15 columns. The model's 16 by 16 frame must share the word lines.
     - column bench (one column with the shared drivers); row model_frame (sixteen column
       models on one set of word lines, driven by the sequencer with COLUMNS = 16, every cell
       read back); row sequencer_bench at COLUMNS = 16. No two-column run on transistors was
       made.
   * - A2
     - code_ready had no direction or capture edge, so a registered source could store every
       code one row late.
     - serious
     - code_ready is an output, high for exactly the clock whose ending edge captures code.
       The source holds code valid at that edge and advances after it. After start,
       code_ready is high for the next clock, and that edge captures row 0.
     - column bench: a registered source in benches/cosim feeds the RTL, and every row of the
       16-code frame holds its own code at every corner. Row sequencer_bench: its source drives
       the complement of each code outside the code_ready clock, so a capture on any other edge
       stores a wrong level.
   * - A3
     - The hold row was budgeted against a 30 mV LSB where the column's real step at ff_hot
       is about 26 mV.
     - minor
     - The hold and settling measurements take their LSB from the written span at the run's
       own corner and temperature, divided by 31. The leakage budget is restated at ff_hot
       with low capacitance in design_notes.
     - tests/test_measure.py, rows hold and settling

Review of the first cut
-----------------------

The first cut's waveforms were read at its worst corners. Each finding below was repaired
and is covered as shown.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - A full-scale step settled with a 5.7 ns tail at ss_cold and 85 C (14.4 ns in all),
       because the 31 tail nodes, 48.5 fF each, sit on the bit line through the on switches,
       and PCASC swung 56 mV on every step.
     - serious
     - Cascode 20/0.5 in two fingers, 1.5 um switches, 2 pF on PBIAS and on PCASC. 17.7 fF a
       tail, 2.5 ns, 9.4 ns settling on the schematic.
     - rows settling and settling_stretch at both temperature ends, ``make tailcap``
   * - B2
     - At a full-scale step the output switches' gates fell in 50 ps and pulled the bit line
       0.11 V below VSS, over 1.98 V across the off cell PMOS at ff_hot.
     - serious
     - The output switch's pull-down is 0.42/1, so its gate falls over about 1 ns. The dip is
       25 mV. The row device_stress is still unmet (other edges overshoot too) and listed.
     - row device_stress (own row), settle bench's bit line in design_notes
   * - B3
     - The sampling pedestal bent by 0.32 LSB against code at ff_hot, most of the INL, and
       stored code 0 17 mV below VSS.
     - serious
     - Charge-cancelling dummies on MIR in the opposite phase. Bend at most 0.03 LSB, code 0
       at +2 to +3 mV, INL at most 0.034 LSB on the schematic.
     - own rows pedestal_bend (0.1 LSB, the INL budget's share) and pedestal_code0 (at or
       above VSS) at every corner, rows inl and inl_stretch, planted fault
       tests/faults/cell_dummy_phase.patch
   * - B4
     - The review table called the cascode low-Vt, but it is regular-Vt.
     - minor
     - Corrected in finding 2.
     - this table
   * - B5
     - The column repeated 14 lines for each row, and the benches the column and its 16 mirror
       loads.
     - minor
     - clema_row holds one row, and benches/column_bench.spice the buffers, column and mirror
       loads. Every bench printed the same figures before and after.
     - every bench of signoff/clema.toml
   * - B6
     - The array's drawn wiring coupled 92 fF from the 31 thermometer lines into PBIAS, which
       kicked PBIAS up 29 mV on a full-scale step and slowed settling at ss_cold and 85 C to
       35.6 ns with the extracted array.
     - serious
     - Risers run only from each device to its own track, and the thermometer tracks are kept
       apart from the analog ones.
     - row settling on the extracted array


Review of the drawn column
--------------------------

The plan's next step (the pixel cell and the load drawn, then a per-column gain trim) was read
against the design as built. The findings below use the plan's numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 12
     - A trim search on the transistor column costs about 26 minutes of CI for 30 samples.
     - serious
     - The gain trim searches on the DC transfer of bias, array and load, one sample a run,
       by halving the code range. About 8 s a run.
     - own row trim_error, CI time table in the design notes
   * - 13
     - A coarse TRIM searched at each corner is a re-trim.
     - serious
     - TRIM is found once at tt on the drawn column (``make trim``, 0.6010 V) and no bench
       re-trims.
     - row full_scale_tt, rows inl at every corner with the tt value
   * - 14
     - A one-sided fine trim in the bias would move the bias row and redraw the bias.
     - serious
     - The fine trim is a ratio stage inside clema_bias that adds about one twelfth of the
       first diode's current back at code 32, and the bias is drawn once, with it.
     - locked row bias_full_scale, signoff/clema_bias.toml
   * - 15
     - A row on the drawn word-line driver alone could not fail on a layout that passes LVS.
     - serious
     - The driver stays on its schematic and carries no row of its own.
     - README, Blocks
   * - 16
     - 1 fF from BL into MIR moves a held cell by 7.6 mV, and one cell or one column cannot see
       a neighbour's bit line.
     - serious
     - Drawn tile with the MIR riser half a pitch from both bit lines, between VDD and VSS
       straps, under a VSS metal 3 plate. Coupling 0.19 to 0.20 fF in sum.
     - own rows patch_coupling and patch_hold on the extracted 3 x 3 patch,
       signoff/clema_cell.toml
   * - 17
     - Settling was judged against the cell's value 40 ns after the step, so a slow bias tail
       could pass.
     - moderate
     - settle.sp writes the DC levels of codes 0 and 31 with the word line open, and the
       settling measure and the model's tau fit judge against them.
     - rows settling and settling_stretch, model, tests/test_measure.py
   * - 18
     - The crossings, ``make dac`` and the trim ran on the schematic array, and the pedestal
       bench's bit line carried 30 fF behind 3.3 kOhm.
     - moderate
     - All rerun on the drawn blocks (dac_margin alone needs the schematic's device probes).
       The pedestal bench's bit lines carry 0.8 pF behind 3 kOhm.
     - ``make crossings``, ``make dac``, ``make trim`` in the design notes, rows pedestal_bend
       and pedestal_code0, model


Review of the per-column gain trim
----------------------------------

The plan's per-column gain trim was read against the bias, unit, array, mismatch bench and
sequencer as they stood, with hand estimates from the kit's mismatch coefficients.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 19
     - Binary slices of the reference diode give steps that grow to 0.32 % at one end, cannot
       be drawn below 0.42 um, and make the 31-to-32 carry negative in about a third of the
       samples. A step row without mismatch cannot see it.
     - serious
     - A ratio stage of its own: a first diode of twelve 4/8 um units, a fixed copy of eleven,
       and 63 units in three binary groups and seven equal segments into a 15 : 1.95 NMOS
       division. Largest step 0.290 %, smallest 0.245 %, reach at least 8.12 % up and
       8.41 % down over 30 samples at tt, ss_cold and ff_hot, drawn and extracted, in the
       sign-off run named in the design notes (Run time with the gain trim).
     - own rows trim_step, trim_monotonic, trim_range and trim_range_up on the drawn bias,
       planted fault tests/faults/bias_trim_bits.patch
   * - 20
     - A code found at tt leaves about ``|k - 1|`` of the current's spread at the corner ends,
       near the 0.27 % row with the old 1.85 % spread.
     - serious
     - The reference runs at four times its current in four times the area. The untrimmed
       spread is 0.87 % at tt, of which the current's share is 0.88 % and the load's 0.24 %
       (design notes). The search runs only at tt and 27 C. Over 30 samples at the five
       corners the spread is 1.00 to 1.02 % untrimmed and 0.13 to 0.15 % trimmed at -20 C,
       0.80 to 0.82 % and 0.11 to 0.14 % at 85 C.
     - own rows trim_spread_cold and trim_spread_hot at every corner
   * - 21
     - A code table keyed by seed alone fits only one deck's draw, and a layout edit redraws
       every sample.
     - serious
     - Each entry carries its untrimmed span at tt as a fingerprint, checked every run to
       0.02 %. A missing seed or a stale fingerprint fails by name. Bias, array and load come
       first in the gain_trim deck, but a column deck at the same seed draws differently
       (failures), so the table is read by the gain_trim bench and the model alone, and the
       column deck checks its own search (``make trim-column``).
     - gain_trim bench at tt, tests/test_gain_trim.py
   * - 22
     - A trim write followed at once by start corrupts the first cells, because PBIAS settles
       with a time constant near 25 ns, and a write while busy moves the bias mid-frame.
     - serious
     - Writes go to a shadow register applied only while idle. busy stays high after reset
       and after each applied write, and start is ignored meanwhile. Measured on the drawn
       bias, the full scale takes up to 1.24 us to settle within 0.1 % after a fine-code step
       (design sweep trim_settle, ss_cold and 85 C), so the hold-off is 256 clocks (1.28 us),
       not the 48 first planned.
     - sequencer bench, column bench (code 0 written to its trim register just before its
       frame, rows function_tt and function), design sweep trim_settle
   * - 23
     - 330 separate DC runs would take CI past its 30-minute aim, and a planted fault on the
       spread rows would rerun 300 of them.
     - serious
     - One run a sample and corner reads both temperature ends from one DC temperature sweep,
       shown equal to runs at each temperature: 150 runs, 26.6 run-minutes in the clean run of
       71e0c2c. No fault is aimed at the spread rows. Faster DC and transient benches and a
       schedule without starved runs bring the whole sign-off to 155.5 run-minutes over two
       clean runs, against 156.5 for two runs of 9bd9e24 on the same machine (132.6 against
       146.2 back to back), in under 23 minutes a run.
     - CI time table in the design notes (Run time with the gain trim)


Review of the benches on the drawn cell and load
------------------------------------------------

The hold, patch, load, margin, settle and pedestal benches, the settling measure and the
drawn cell's extracted netlist were read against their rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 24
     - The settling measure took half of the corner's span over 31 as its tolerance (17.5 mV
       at ss_cold and 85 C) where 0.5 LSB is 15 mV, and its time origin at 90 % of the drive.
     - moderate
     - Tolerance 15 mV at every corner, origin at half the drive's swing.
     - rows settling and settling_stretch, tests/test_measure.py (normalised drive)
   * - 25
     - cell_hold and patch wrote 0.93 V at every corner, where the column without re-trim
       reaches about 1.08 V at ss and 85 C, and sf ran with nominal MIM capacitance.
     - moderate
     - Both write 1.11 V, above the highest 85 C full scale of any corner. cell_hold at sf
       with low capacitance is recorded among the crossings.
     - rows cell_hold, patch_hold, ``make crossings`` (corner sf_cap_low)
   * - 26
     - dac_margin.sp set TRIM to 0.6 V, and no row read the cascode's margin.
     - moderate
     - dac_margin.sp reads the committed TRIM. An own row holds the unit's output resistance
       from the DC transfer of the extracted array, up to 1.11 V, at every corner and both
       temperature ends. It is unmet at 85 C at ss_cold, sf_cold and fs_cold (12.5 MOhm at
       worst, sf_cold), met at -20 C everywhere, and stands in signoff/pending.
     - own row unit_rout
   * - 27
     - The pedestal bench loaded every level with 0.8 pF, but 0.43 pF of it is the tails of
       units switched on.
     - minor
     - Each level carries 208 fF plus its code's share of 430 fF, measured on the column's bit
       line, and the levels interleave across the word-line sections.
     - rows pedestal_bend and pedestal_code0

Noted for the next step (28): the up step at ss_cold and 85 C is one pole of about 4 ns,
because the bit line carries the 31 units' tail nodes up through the on switches. A smaller
cascode or a switch that is itself the cascode is the settling step after the trim.

Review of the faster column
---------------------------

The plan for the faster column (the steering switch as the cascode, and write modes of 50 and
66.7 Mcell/s) was reviewed by hand against the kit's model cards before any circuit changed.
Finding 28 above is the reason for the step. Finding 34 belongs to the drawn word-line driver,
which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 29
     - Every gate that turns on is pulled down to PCASC, so every code step puts charge into
       PCASC with one sign, about 0.5 pC at a full-scale step with our switch. A 10 uA diode
       cannot take it, PCASC climbs and the sources leave saturation.
     - serious
     - PCASC is driven by a sink stage in the bias: a low-Vt pair compares PCASC with the
       clean replica level and steers its tail into a 5 to 1 mirror that sinks from PCASC,
       against five unit currents that pull it up. PCASC carries 4 pF of MIM and 16 pF of PMOS
       gate. The excursion limit is half the sources' least margin (58 mV of 117 mV). The
       stage is a loop, so its start-up and its step response have rows.
     - own rows pcasc_excursion (settle bench), pcasc_startup and pcasc_overshoot (pcasc
       bench), every corner and both temperature ends; power_fast
   * - 30
     - At ss, 1.62 V, 85 C and a 1.11 V bit line the stack has 0.51 V, and the old 1.5/0.35
       switch needs about 0.3 V of Vdsat.
     - serious
     - The switch is pfet_01v8_lvt 5/0.35, W/L 14 (Vdsat near 0.2 V there); 7/0.5 at the same
       W/L settled 0.75 ns slower. Its output resistance with the 15/1 source still falls short
       of 50 MOhm; three sizes were tried and the row stands in signoff/pending with its best
       figure.
     - own row unit_rout (pending); ``make dac`` (dac_margin, margins in the design notes)
   * - 31
     - The drivers' pull-down has its source at PCASC and its body at VSS, so body effect
       leaves it little drive where PCASC is high.
     - moderate
     - Each pull-down is a transmission gate to PCASC (low-Vt NMOS and a PMOS), because the
       NMOS alone took 13 ns to pull the switch on at fs_cold and -20 C. The tail level is set
       from VDD (see the design notes), so PCASC sits 0.55 to 1.14 V, and the pull-down turns
       the switch on within 0.5 ns of the drive's mid-swing at ss_cold.
     - rows settling, settling_stretch and settling_fast; device_stress (pending)
   * - 32
     - The cell's gate is a second pole near 2 ns at the top codes cold, so two poles need
       about 10 ns to 1/62 and a 10 ns word line cannot hold at the slowest corner.
     - moderate
     - In the 3-clock slot the word line closes on the falling clock edge, 12.5 ns after it
       opens and 2.5 ns before the next code. settling_fast holds 11 ns.
     - rows settling_fast and function_fast; the sequencer bench (slot timing at every rate);
       the routed flow (falling-edge close timed)
   * - 33
     - The fast verdict would rest on the model's own frame, a one-pole fit, because the
       model's agreement row runs only at the 25 ns slot.
     - minor
     - The model bench also writes every code into the transistor column and the model at the
       15 ns slot with the word line open 12.5 ns.
     - own rows model_fast and model_frame_fast
