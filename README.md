# Clema

Clema is the column loader of a micromirror writer chip on SKY130. A 5-bit grayscale code
selects M of 31 thermometer-coded PMOS current sources of 10 uA, which steer into a 3 kOhm
res_high_po load, so the bit line settles to M x 10 uA x 3 kOhm (30 mV a step, 0.93 V full
scale). The addressed pixel cell samples the bit line on a 100 fF cap_mim_m3_1 through a
CMOS transmission gate, whose channel charge is taken back by dummy devices switched in the
opposite phase, and holds it under its mirror electrode until the next frame. One cell
is written every 25 ns, 40 Mcell/s per column.

Every source conducts all the time and only steers between the bit line and a matched dummy
load, so the supply current does not depend on the code and no source has to start up
between writes. This differs from switched sources that turn off, which lose accuracy while
their gate and cascode nodes recover. The cell stores on a MIM capacitor, not on a gate: its
value is linear in voltage, lies above the active area and leaks only through the
transmission gate's channel and junctions, which the hold row bounds at 85 C.

```
            IREF  TRIM
             |     |
         +---v-----v---+  PBIAS, PCASC   +---------------------+   BL
         |  clema_bias |---------------->|  clema_array        |-------+------------ ... ----+
         +-------------+                 |  31 x clema_unit    |       |          |           |
                                         |  PMOS source,       |--+  clema_load  clema_cell 0 ... clema_cell 15
 th[30:0] from clema_sequencer --------->|  cascode, steering  |  |  3k to VSS   gate + 100 fF MIM (+20 fF mirror)
                                         +---------------------+  |                ^  ^
                                                       DUMMY -----+-- 3k to VSS    |  |  WL, WLB
 wle[15:0] from clema_sequencer --------------------> 16 x clema_wldrv ------------+--+
```

## Blocks

| Block | File | Ports |
|---|---|---|
| clema_bias | spice/clema_bias.spice | VDD VSS IREF TRIM PBIAS PCASC |
| clema_unit | spice/clema_unit.spice | VDD VSS PBIAS PCASC TH OUT DUMMY |
| clema_array | spice/clema_array.spice | VDD VSS PBIAS PCASC TH0..TH30 OUT DUMMY |
| clema_load | spice/clema_load.spice | OUT DUMMY VSS |
| clema_cell | spice/clema_cell.spice | BL WL WLB MIR VDD VSS |
| clema_wldrv | spice/clema_wldrv.spice | VDD VSS WLE WL WLB |
| clema_row | spice/clema_row.spice | VDD VSS WLE BL MIR |
| clema_column | spice/clema_column.spice | VDD VSS IREF TRIM TH0..TH30 WLE0..WLE15 BL MIR0..MIR15 |
| clema_sequencer | rtl/clema_sequencer.sv | clk rst_n start code code_ready th wle busy |
| clema_column_model | model/clema_column_model.sv | th wle (real-number model of one column) |

IREF is a 10 uA current sunk from the pin. TRIM (0 to 1.2 V) sets the unit current, and
spice/clema_trim.spice holds the value that `make trim` found at typical. One word-line
driver serves a row across all 16 columns, so clema_column holds it once in each clema_row,
loaded with the gates of the other 15 columns, and the sequencer's COLUMNS parameter gives
one thermometer lane per column on one row timing.

## Sequencer timing

The sequencer runs at 200 MHz, five clocks a slot. code_ready is an output, high for
exactly the clock whose ending rising edge captures code, and the source advances after
that edge. After start, code_ready is high for the next clock. The capturing edge loads
th and raises wle[row], which stays high for four clocks (20 ns). The fifth clock
requests the next code, so a cell never sees the following code. A frame of 16 cells
takes 400 ns. rst_n clears th and wle at once, and start while busy is ignored.

The sequencer's testbench (benches/sequencer/) drives one column model per lane and checks,
for frames of random and edge codes at COLUMNS = 1 and 16, that every row stores its own code,
that code is taken only on code_ready's capture edge, that start while busy is ignored and that
rst_n in the middle of a frame clears the outputs at once. A reset test fails on any output
bit that is unknown after reset, with every register starting unknown. The stock OpenROAD flow
(flow/run_flow.sh) synthesizes, places and routes the sequencer with COLUMNS = 16 on sky130hd
at 200 MHz, and times it at the slow and fast corners with a 5 % derate.

## Column model

model/clema_column_model.sv is the column in real numbers, for frames of many columns. A code
steers M units of current Iu, each with output resistance Rout, into the load RL, so the bit
line settles to M Iu (RL || Rout/M). A cell follows the bit line with one time constant while
its word line is high, takes a pedestal that is a line in its voltage when the word line
falls, and drifts toward the bit line through its leakage while it holds. The command bench
`model` (scripts/model_bench.py) fits the eight parameters to block runs at each corner,
writes codes 0 to 31 into the far cell in the model and in the transistor column, and prints
the worst difference. It then writes a 16 by 16 frame, every code eight times, into sixteen
column models on one set of word lines driven by the sequencer with COLUMNS = 16
(model/clema_frame_bench.sv). The fits and first figures are in doc/design_notes.rst.

## Results

From the `signoff run` of both configurations in one `.ci/run` of commit d7685c7 on a clean
clone (8 cores, 45 minutes). Every bench that holds the array simulates its extracted netlist, and every other
block is on the schematic (kit models, junction areas, estimated wire loads). The pedestal
rows come from one row of 16 cells and its driver, with no array.

| Row | Limit | Figure | Where |
|---|---|---|---|
| function_tt (cells off the frame's endpoint line by more than 0.5 LSB) | 0 | 0 | tt |
| function | 0 | 0 at every corner | all five corners |
| full_scale_tt (written span V(31) - V(0)) | 0.915 to 0.945 V | 0.929 V | tt |
| inl_tt | 0.5 LSB | 0.016 LSB | tt |
| inl | 0.5 LSB | 0.027 LSB | ff_hot, 85 C (worst of 10) |
| inl_stretch | 0.25 LSB | 0.027 LSB, met | ff_hot |
| settling | 20 ns | 11.4 ns | ss_cold, 85 C (worst of 10) |
| settling_stretch | 12 ns | 10.1 ns, met | ss_cold |
| mismatch_inl | 0.5 LSB | 0.129 LSB | tt, worst of 30 samples |
| mismatch_dnl | 0.5 LSB | 0.058 LSB | tt, worst of 30 samples |
| hold | 0.5 LSB | 0.178 LSB | sf_cold, 85 C (worst of 5) |
| power | 1.3 mW | 0.719 mW | tt |
| device_stress (own row) | 1.98 V | 2.016 V, missed | ff_hot |
| pedestal_bend (own row) | 0.1 LSB | 0.032 LSB | fs_cold (worst of 5) |
| pedestal_code0 (own row) | 0 mV or more | +2.0 mV | ss_cold (lowest of 5) |
| array_mismatch_inl (clema_array) | 0.5 LSB | 0.129 LSB | tt, worst of 30 samples |
| model (model against the transistor column, every code) | 6 mV | 1.83 mV | ff_hot (worst of 5) |
| model_frame (16 by 16 frame in the model) | 0 cells | 0 at every corner | all five corners |
| sequencer_bench | 0 checks | 0 | RTL, COLUMNS = 1 and 16 |
| sequencer_reset | 0 outputs | 0 | RTL, COLUMNS = 1 and 16 |
| sequencer_setup_slack | 0 ns or more | 0.119 ns | routed, ss 100 C 1.60 V Liberty, 5 % derate |
| sequencer_hold_slack | 0 ns or more | 0.123 ns | routed, ss 100 C 1.60 V Liberty, 5 % derate |
| sequencer_route | 0 | 0 | routed, COLUMNS = 16 |

The array configuration ends in SIGNOFF PASS, with no DRC error in KLayout or Magic and an
LVS match of 480 devices and 37 ports. The column configuration ends in SIGNOFF OPEN: every
failing item is on the pending list. The planted faults were caught:

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/cell_dummy_phase.patch | the cell's dummy PMOS gated on the wrong phase | pedestal_bend, 0.21 to 0.61 LSB |
| tests/faults/load_dummy_open.patch | the load's dummy resistor on OUT, DUMMY left open | model_frame, 128 to 160 cells |
| tests/faults/sequencer_last_row.patch | the sequencer stops asking for codes one row early | sequencer_bench, 4244 checks |
| tests/faults/layout_tail_via.patch | a missing via in the array | LVS | The settling_stretch row runs at
each corner's own temperature, and settling at 85 C is also below 12 ns.

Figures not yet met, and every part of the specification not built yet, stand in
signoff/pending, which CI prints.

## Layout

The source array (clema_array) is drawn by layout/clema_array.tcl from the kit's device
generators and built by `make layout` into build/layout/. The 31 units and a spare sit in a
4 by 8 common-centroid grid inside a ring of dummy units, at a unit pitch of 7.81 um by
23.31 um. The block measures 107.9 um by 153.9 um (16,525 um2). signoff/clema_array.toml
judges its DRC, LVS and mismatch on the extracted netlist, and every bench of
signoff/clema.toml simulates that extracted array. The other blocks are not drawn yet.

![clema_array](doc/clema_array.png)

## Use

`signoff` is a tool the project needs: it runs the benches at every corner and holds each
figure to the specification. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF
OPEN means every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make` | runs the column bench at typical and prints the stored frame |
| `make test` | everything CI runs: builds the co-simulation and the array layout, the unit tests, a Yosys check of the RTL at COLUMNS = 1 and 16, `signoff run` on both configurations and the datasheet's plots |
| `signoff sim signoff/clema.toml model --corner tt` | fits the column model at one corner and compares it with the transistor column |
| `signoff sim signoff/clema.toml sequencer`, `... flow` | the sequencer's testbench and reset test, and its routed flow |
| `make layout` | draws the array in Magic into build/layout/clema_array.gds |
| `make layout-png` | renders doc/clema_array.png from the built layout (needs `PYTHON_EXE` with the klayout module) |
| `make trim` | searches TRIM at typical and rewrites spice/clema_trim.spice |
| `make crossings` | the shortest benches at the corners that cross the specification's ranges (benches/crossings.toml), outside CI |
| `make dac`, `make tailcap` | the DAC's DC transfer and its tail capacitance at every corner |
| `make leakage`, `make tgres`, `make pedestal` | the cell's design sweeps behind doc/design_notes.rst |
| `make datasheet` | redraws the datasheet's plots in doc/ from the last `make signoff` (needs matplotlib) |

The tools are ngspice 45 with XSPICE and its Icarus bridge, Icarus Verilog, Yosys with
read_slang, Magic, Netgen and KLayout (used by `signoff` for DRC, LVS and extraction),
OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with pytest and matplotlib,
and the sky130A kit under $PDK_ROOT. `.ci/run` installs pytest and matplotlib, checks for
each of the others and fails if one is missing.

## Documents

- doc/datasheet.rst: the datasheet, with its plots made by `make datasheet`
- doc/design_notes.rst: measured design decisions and the runs that made them
- doc/design_review.rst: findings of the design reviews, with their fixes and covers
- doc/failures.rst: design failures met, with cause and fix
