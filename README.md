# Clema

Clema is the column loader of a micromirror writer chip on SKY130. A 5-bit grayscale code
selects M of 31 thermometer-coded PMOS current sources of 10 uA, which steer into a 3 kOhm
res_high_po load, so the bit line settles to M x 10 uA x 3 kOhm (30 mV a step, 0.93 V full
scale). The addressed pixel cell samples the bit line on a 100 fF cap_mim_m3_1 through a
CMOS transmission gate, whose channel charge is taken back by dummy devices switched in the
opposite phase, and holds it under its mirror electrode until the next frame. One cell
is written every 25 ns, 40 Mcell/s per column, or every 20 or 15 ns (50 or 66.7 Mcell/s) in
the faster write modes.

Every source conducts all the time and only steers between the bit line and a matched dummy
load, so the supply current does not depend on the code and no source has to start up
between writes. This differs from switched sources that turn off, which lose accuracy while
their gate and cascode nodes recover. The steering switch that is on is itself the source's
cascode: its gate sits at PCASC, so the source's drain stays put while the bit line moves, and
the bit line carries no node of the unit but the switch's drain. The cell stores on a MIM capacitor, not on a gate: its
value is linear in voltage, lies above the active area and leaks only through the
transmission gate's channel and junctions, which the hold row bounds at 85 C.

```
            IREF  TRIM
             |     |
         +---v-----v---+  PBIAS, PCASC   +---------------------+   BL
         |  clema_bias |---------------->|  clema_array        |-------+------------ ... ----+
         +-------------+                 |  31 x clema_unit    |       |          |           |
                                         |  PMOS source,       |--+  clema_load  clema_cell 0 ... clema_cell 15
 th[30:0] from clema_sequencer --------->|  steering cascode   |  |  3k to VSS   gate + 100 fF MIM (+20 fF mirror)
                                         +---------------------+  |                ^  ^
                                                       DUMMY -----+-- 3k to VSS    |  |  WL, WLB
 wle[15:0] from clema_sequencer --------------------> 16 x clema_wldrv ------------+--+
```

## Blocks

| Block | File | Ports |
|---|---|---|
| clema_bias | spice/clema_bias.spice | VDD VSS IREF TRIM TC0..TC5 PBIAS PCASC |
| clema_unit | spice/clema_unit.spice | VDD VSS PBIAS PCASC TH OUT DUMMY |
| clema_ring | spice/clema_ring.spice | VDD VSS (the array's dummy ring tile: one source device, off) |
| clema_array | spice/clema_array.spice | VDD VSS PBIAS PCASC TH0..TH30 OUT DUMMY |
| clema_load | spice/clema_load.spice | OUT DUMMY VSS |
| clema_cell | spice/clema_cell.spice | BL WL WLB MIR VDD VSS |
| clema_wldrv | spice/clema_wldrv.spice | VDD VSS WLE WL WLB |
| clema_row | spice/clema_row.spice | VDD VSS WLE BL MIR |
| clema_column | spice/clema_column.spice | VDD VSS IREF TRIM TC0..TC5 TH0..TH30 WLE0..WLE15 BL MIR0..MIR15 |
| clema_sequencer | rtl/clema_sequencer.sv | clk rst_n start rate code trim_we trim_col trim_code code_ready th wle tc busy |
| clema_column_model | model/clema_column_model.sv | th wle gain tc (real-number model of one column) |
| clema_patch | spice/clema_patch.spice | BL0..BL2 WL0..WL2 WLB0..WLB2 MIR00..MIR22 VDD VSS (3 x 3 drawn cells, for abutment and coupling) |

IREF is a 10 uA current sunk from the pin. TRIM (0 to 1.2 V) sets the unit current of every
column, and spice/clema_trim.spice holds the value that `make trim` found at typical. TC0..TC5
are each column's own fine gain trim, a 6-bit code that scales its full scale in steps of about
0.27 % from about 8 % down (code 0) to 8 % up (code 63); code 32 leaves it as TRIM sets it. One word-line
driver serves a row across all 16 columns, so clema_column holds it once in each clema_row,
loaded with the gates of the other 15 columns, and the sequencer's COLUMNS parameter gives
one thermometer lane per column on one row timing.

## Sequencer timing

The sequencer runs at 200 MHz. Its 2-bit input rate, taken on the clock that accepts start,
sets the slot of the whole frame:

| rate | Slot | Write rate | Word line open | Frame of 16 cells |
|---|---|---|---|---|
| 0 | 5 clocks, 25 ns | 40 Mcell/s | 20 ns, closed on the rising edge that ends the fourth clock | 400 ns |
| 1 | 4 clocks, 20 ns | 50 Mcell/s | 15 ns, closed on the rising edge that ends the third clock | 320 ns |
| 2 | 3 clocks, 15 ns | 66.7 Mcell/s | 12.5 ns, closed on the falling edge in the third clock | 240 ns |
| 3 | 5 clocks, 25 ns | 40 Mcell/s | as rate 0 | 400 ns |

code_ready is an output, high for exactly the clock whose ending rising edge captures code,
and the source advances after that edge. After start, code_ready is high for the next clock.
The capturing edge loads th and raises wle[row]. The last clock of the slot requests the next
code, so a cell never sees the following code: the word line closes a clock (2.5 ns at rate 2)
before th changes. A change of rate during a frame is taken at the next start, so a frame never
mixes slots. rst_n clears th and wle at once, and start while busy is ignored. The falling-edge
close of rate 2 is timed to leave the sequencer within 1.5 ns of the falling edge, which leaves
the kit buffers and the word-line drivers 1.0 ns to close the row before the next code.

The sequencer also holds each column's fine trim code. trim_we writes trim_code into the
shadow register of column trim_col on a rising edge. The write reaches tc while the sequencer
is idle, or on the clock that ends the frame when it comes during one, so a frame never sees
two codes. busy stays high for 128 clocks (640 ns) after rst_n is released and after each
applied write, because the bias's full scale takes up to 378 ns to settle within 0.1 % after a
code step, and start is ignored meanwhile. Reset sets every code to 32. The hold-off does not
cover the bias's start-up. After power-up the first start must come at least 2 us after VDD
and IREF are both present (the pcasc_startup row, after a 1 us supply ramp); a frame started
sooner, as when rst_n is released on power-good, can be written near 0 V.

The sequencer's testbench (benches/sequencer/) drives one column model per lane and checks,
for frames of random and edge codes at COLUMNS = 1 and 16, that every row stores its own code,
that code is taken only on code_ready's capture edge, that start while busy is ignored and that
rst_n in the middle of a frame clears the outputs at once. It checks each rate's slot to the
picosecond (word-line rise and close, code_ready, th), a rate change between frames and during
one, and the fourth value. It also writes each column's trim register at every rate and checks
the reset value, a write during a frame and the hold-off. A reset test fails on any output
bit that is unknown after reset, with every register starting unknown. The stock OpenROAD flow
(flow/run_flow.sh) synthesizes, places and routes the sequencer with COLUMNS = 16 on sky130hd
at 200 MHz, and times it at the slow and fast corners with a 5 % derate.

## Column model

model/clema_column_model.sv is the column in real numbers, for frames of many columns. A code
steers M units of current Iu, each with output resistance Rout, into the load RL, so the bit
line settles to M Iu (RL || Rout/M), with Iu scaled by the column's gain and its fine code. A cell follows the bit line with one time constant while
its word line is high, takes a pedestal that is a line in its voltage when the word line
falls, and drifts toward the bit line through its leakage while it holds. The command bench
`model` (scripts/model_bench.py) fits the eight parameters to block runs at each corner,
writes codes 0 to 31 into the far cell in the model and in the transistor column, once in
25 ns slots and once in 15 ns slots with the word line open 12.5 ns, and prints the worst
difference of each. It then writes a 16 by 16 frame, every code eight times, into sixteen
column models on one set of word lines driven by the sequencer with COLUMNS = 16
(model/clema_frame_bench.sv), each column with the gain of one committed mismatch sample,
at rate 0 and again at rate 2, and prints the largest spread of a row's stored levels across
the columns before and after the trim codes of tests/cases/trim_codes.txt. The fits and first figures are in
doc/design_notes.rst.

## Results

From the `signoff run` of every configuration in one `.ci/run` of commit a60ecb4 on a clean
clone with an empty HOME and the system's Python first on PATH (8 cores, 24.1 minutes, passed
whole). The bias, the array, the load and the pixel cell are drawn, and every bench simulates
them extracted (capacitance only). The word-line drivers and the kit buffers are on their
schematics (kit models, junction areas, and the wire loads that no tile holds, taken from the
drawn tiles). The pedestal rows come from one row of 16 cells and its driver, with no array.
The trim rows' samples are the 30 fixed-seed mismatch samples of bias, array and load.

| Row | Limit | Figure | Where |
|---|---|---|---|
| function_tt (cells off the frame's endpoint line by more than 0.5 LSB) | 0 | 0 | tt, after a trim write of code 0 |
| function | 0 | 0 at every corner | all five corners |
| function_fast (own row, the frame at 66.7 Mcell/s) | 0 | 0 at every corner | all five corners |
| function_50_tt (own row, the frame at 50 Mcell/s) | 0 | 0 | tt |
| full_scale_tt (written span V(31) - V(0)) | 0.915 to 0.945 V | 0.930 V | tt |
| inl_tt | 0.5 LSB | 0.043 LSB | tt |
| inl | 0.5 LSB | 0.074 LSB | ss_cold, 85 C (worst of 10) |
| inl_stretch | 0.25 LSB | 0.074 LSB, met | ss_cold, 85 C |
| settling | 20 ns | 9.63 ns | ss_cold, -20 C (worst of 10) |
| settling_stretch | 12 ns | 9.63 ns, met | ss_cold, -20 C |
| settling_fast (own row, for the 12.5 ns word line) | 11 ns | 9.63 ns | ss_cold, -20 C (worst of 10) |
| pcasc_excursion (own row, PCASC's rise at a full-scale step) | 58 mV | 42.0 mV | ff_hot, -20 C (worst of 10) |
| pcasc_startup (own row, after a 1 us supply ramp) | 2 us | 1.11 us | ss_cold, 85 C (worst of 10) |
| pcasc_overshoot (own row) | 10 % | 0.016 % | ff_hot, -20 C (worst of 10) |
| mismatch_inl | 0.5 LSB | 0.180 LSB | tt, worst of 30 samples |
| mismatch_dnl | 0.5 LSB | 0.062 LSB | tt, worst of 30 samples |
| hold | 0.5 LSB | 0.214 LSB | sf_cold, 85 C (worst of 5) |
| power | 1.3 mW | 1.028 mW | tt |
| power_fast (own row, at 66.7 Mcell/s) | 1.3 mW | 1.104 mW | tt |
| device_stress (own row) | 1.98 V | 2.017 V, missed | ff_hot |
| unit_rout (own row, one unit up to 1.11 V) | 50 MOhm or more | 3.0 MOhm, missed | fs_cold, 85 C; 3.0 to 16.9 MOhm over the 10 |
| pedestal_bend (own row) | 0.1 LSB | 0.033 LSB | ff_hot (worst of 5) |
| pedestal_code0 (own row) | 0 mV or more | +2.1 mV | ss_cold (lowest of 5) |
| trim_error (own row, code table at tt) | 0.1 LSB | 0.040 LSB | tt, worst of 30 samples |
| trim_spread_cold (own row, trimmed sigma/mean at -20 C) | 0.27 % | 0.152 % | fs_cold (worst of 5) |
| trim_spread_hot (own row, trimmed sigma/mean at 85 C) | 0.27 % | 0.131 % | ff_hot (worst of 5) |
| model (model against the transistor column, every code) | 6 mV | 0.52 mV | ss_cold (worst of 5) |
| model_fast (own row, at the 15 ns slot) | 6 mV | 0.92 mV | ss_cold (worst of 5) |
| model_frame (16 by 16 frame in the model) | 0 cells | 0 at every corner | all five corners |
| model_frame_fast (own row, the same frame at 66.7 Mcell/s) | 0 cells | 0 at every corner | all five corners |
| sequencer_bench | 0 checks | 0 | RTL, COLUMNS = 1 and 16 |
| sequencer_reset | 0 outputs | 0 | RTL, COLUMNS = 1 and 16 |
| sequencer_setup_slack | 0 ns or more | 0.081 ns | routed, slow Liberty, 5 % derate |
| sequencer_hold_slack | 0 ns or more | 0.052 ns | routed, slow Liberty, 5 % derate |
| sequencer_route | 0 | 0 | routed, COLUMNS = 16 |
| bias_full_scale (clema_bias) | 0.915 to 0.945 V | 0.932 V | tt |
| trim_step (own row, clema_bias) | 0.3 % | 0.287 % | tt, worst of 90 (30 samples at 3 corners) |
| trim_monotonic (own row, clema_bias) | 0.01 % or more | 0.241 % | ss_cold |
| trim_step_tt, trim_monotonic_tt (own rows, clema_bias, without mismatch) | 0.3 %, 0.01 % or more | 0.270 %, 0.266 % | tt |
| trim_range, trim_range_up (own rows, clema_bias) | 8 % or more | 8.22 % down, 8.01 % up | ss_cold |
| array_mismatch_inl (clema_array) | 0.5 LSB | 0.141 LSB | tt, worst of 30 samples |
| cell_hold (clema_cell) | 0.5 LSB | 0.244 LSB | sf_cold, 85 C (worst of 5) |
| patch_hold (own row, clema_patch) | 0.5 LSB | 0.246 LSB | sf_cold, 85 C (worst of 5) |
| patch_coupling (own row, clema_patch; budget 0.4 fF) | 0.4 fF | 0.184 fF | sf_cold, 85 C (worst of 5) |
| load_full_scale (clema_load) | 0.915 to 0.945 V | 0.930 V | tt |

In the model's frame of sixteen columns, each with the gain of one mismatch sample, the largest
spread of a row's stored levels across the columns is 0.83 LSB untrimmed and 0.072 LSB with
the committed codes at tt, at both 40 and 66.7 Mcell/s.

The sign-off's runs add up to 187.0 run-minutes, against 169.3 for commit c9e4678 before the
faster column (21.5 minutes) and 295.7 for commit c344058, its first redraw (38.6 minutes),
all clean runs on this machine, whose speed moves between runs by up to a third
(doc/design_notes.rst, Run time of the faster column).

The bias, array, cell and load configurations end in SIGNOFF PASS, each with no DRC error in
KLayout or Magic and an LVS match. The column configuration ends in SIGNOFF OPEN: device_stress
and unit_rout, the failing items, are on the pending list. The planted faults:

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/cell_dummy_phase.patch | the drawn cell's dummy PMOS gated by WLB, in phase with the PMOS | pedestal_bend |
| tests/faults/load_dummy_open.patch | the column ties the load's DUMMY pin to the bit line, leaving the array's DUMMY open | model_frame (208 to 216 cells at every corner; model error 414 to 466 mV) |
| tests/faults/unit_pulldown_length.patch | the out switch driver's pull-downs drawn 1.5 um long instead of 0.15 um, in layout and schematic alike | settling_fast (20.6 ns at fs_cold and -20 C; 3.2 to 9.1 ns at the other nine) |
| tests/faults/sequencer_last_row.patch | the sequencer stops asking for codes one row early | sequencer_bench |
| tests/faults/layout_tail_via.patch | a missing via in the array | LVS |
| tests/faults/bias_trim_bits.patch | the drawn bias swaps the switch gates of fine-trim bits 0 and 1 | trim_step_tt (clema_bias; 0.538 % against 0.3 %) |

Figures not yet met, and every part of the specification not built yet, stand in
signoff/pending, which CI prints.

## Layout

The bias, the source array, the load and the pixel cell are drawn by layout/clema_bias.tcl,
layout/clema_array.tcl, layout/clema_load.tcl and layout/clema_cell.tcl from the kit's device
generators and built by `make layout` into build/layout/. Each has its own configuration of
kind analog (signoff/clema_bias.toml, clema_array.toml, clema_load.toml and clema_cell.toml)
that judges its DRC, LVS and rows on the extracted netlist, and every bench of
signoff/clema.toml simulates the four extracted. The word-line driver stays on its schematic
until rows on its closing edge are written.

| Block | Size | Notes |
|---|---|---|
| clema_bias | 166.6 x 146.6 um (24,416 um2), 283 extracted devices | 88 PMOS units of 4/8 um (first diode, fixed copy, fine-trim bits and segments, two keep-alive units) in common centroid with dummies; the NMOS ratio pairs, with the fine and dump diodes interleaved; the reference stack with its replica of the steering switch; the PCASC sink stage; MIM decoupling on PBIAS and PCASC (32 x 32 um each) and on the clean level (16 x 16 um), and 16 pF of PMOS gate on PCASC in sixteen 20/6 fingers |
| clema_array | 88.0 x 140.1 um (12,258 um2 by signoff's figure), 444 extracted devices | 31 units and a spare in a 4 by 8 common-centroid grid, inside a ring of tiles that hold the unit's source device alone (clema_ring), in the unit's wells and taps |
| clema_load | 14.4 x 31.4 um (452.5 um2) | OUT and DUMMY as 2.85 um res_high_po strips, 25.08 um long, between dummy strips |
| clema_cell | 10.8 x 10.8 um (116.6 um2) | pixel tile that abuts on all four sides, devices under the MIM, BL on metal 2, WL and WLB on metal 1 |
| clema_patch | 32.4 x 32.4 um | 3 x 3 tiles; its DRC and LVS show that the tile abuts, and its bench takes the coupling of three bit lines into the centre cell |

![clema_array](doc/clema_array.png) ![clema_patch](doc/clema_patch.png) ![clema_bias](doc/clema_bias.png)

## Use

`signoff` is a tool the project needs: it runs the benches at every corner and holds each
figure to the specification. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF
OPEN means every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make` | runs the column bench at typical and prints the stored frame |
| `make test` | everything CI runs: builds the co-simulation and every layout, the unit tests, a Yosys check of the RTL at COLUMNS = 1 and 16, `signoff run` on every configuration in signoff/ (the column's on all cores but two, the drawn blocks' one after another on the other two; `CORES` and `SIDE_CORES` set them), and the datasheet's plots under build/datasheet |
| `signoff sim signoff/clema.toml model --corner tt` | fits the column model at one corner and compares it with the transistor column |
| `signoff sim signoff/clema.toml sequencer`, `... flow` | the sequencer's testbench and reset test, and its routed flow |
| `make layout` | draws the bias, the array, the load, the cell and the patch in Magic into build/layout/ |
| `make layout-png` | renders doc/clema_array.png, clema_patch.png, clema_load.png and clema_bias.png from the built layouts (needs `PYTHON_EXE` with the klayout module) |
| `make trim` | searches TRIM at typical on the drawn column and rewrites spice/clema_trim.spice |
| `make trim-codes` | searches each mismatch sample's fine code at typical and writes tests/cases/trim_codes.txt (`TRIM_SEED`, `TRIM_SAMPLES` and `TRIM_CODES` choose the draw, the number of samples and the file) |
| `make trim-column` | searches the fine code of the first samples in the whole column deck, on the bit line's DC span and on the written span |
| `signoff sim signoff/clema.toml trim_settle --corner tt` | the full scale's settling after fine-code steps, behind the sequencer's hold-off |
| `python3 scripts/run_minutes.py build/signoff/clema ...` | the run-minutes of a sign-off run, by bench |
| `make crossings` | the shortest benches at the corners that cross the specification's ranges (benches/crossings.toml), outside CI |
| `make dac`, `make tailcap` | the DAC's DC transfer (with the unit's margins from the schematic) and its tail capacitance at every corner |
| `make leakage`, `make tgres`, `make pedestal` | the cell's design sweeps behind doc/design_notes.rst |
| `make datasheet` | redraws the datasheet's plots in doc/ from the last `make signoff` (needs matplotlib) |

The tools are ngspice 45 with XSPICE and its Icarus bridge, Icarus Verilog, Yosys with
read_slang, Magic, Netgen and KLayout (used by `signoff` for DRC, LVS and extraction),
OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with pytest and matplotlib,
and the sky130A kit under $PDK_ROOT. `.ci/run` installs pytest and matplotlib into a virtual
environment under build/venv, which it puts first on PATH, because the system's Python may be
externally managed. It checks for each of the other tools and fails if one is missing.

## Documents

- doc/datasheet.rst: the datasheet, with its plots made by `make datasheet`
- doc/design_notes.rst: measured design decisions and the runs that made them
- doc/design_review.rst: findings of the design reviews, with their fixes and covers
- doc/failures.rst: design failures met, with cause and fix
