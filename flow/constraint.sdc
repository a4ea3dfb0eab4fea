source /opt/signoff/sdc.tcl

set period 5.0
set inputs     [get_ports {rst_n start rate[*] code[*] trim_we trim_col[*] trim_code[*]}]
set outputs    [get_ports {code_ready busy th[*] tc[*]}]
set word_lines [get_ports {wle[*]}]

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
# th, tc and wle run to the sixteen columns' switch drivers and biases and the row drivers,
# so their load stands for a few hundred microns of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 [get_ports {code_ready busy}]
set_load 0.05 [get_ports {th[*] tc[*] wle[*]}]

# The registers' removal time grows with the slew at RESET_B (0.62 ns at the slow corner
# with sharp edges). Slews are held well below the Liberty limit so that the reset tree
# can close recovery and removal together.
set_max_transition 0.5 [current_design]

# DERATES
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# PORT BUDGETS
# The blocks around the sequencer are clocked by the same tree, so port delays count from
# the register nearest its mean arrival (at_mean_arrival) once the tree is built.
# rst_n is asserted asynchronously but released by the chip's reset synchronizer on clk,
# so it takes the input budget and its release is timed by recovery and removal checks.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.4 * $period}] $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max [expr {0.4 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# WORD-LINE CLOSE
# In the three-clock slot (rate 2) a falling-edge register closes the word line half a
# period before the edge that loads the next code. The close must reach the cells by that
# edge, so the row drivers get 1.0 ns, not 2.0 ns, for a falling wle, and the close has
# 1.5 ns in the block. A rising wle keeps the full budget.
set_output_delay {*}$outside -rise -max [expr {0.4 * $period}] $word_lines
set_output_delay {*}$outside -fall -max [expr {0.2 * $period}] $word_lines
set_output_delay {*}$outside -min 0.0 $word_lines
# The falling-edge mask is released a clock after it was set, when the rising-edge register
# has already dropped the row, so its release never raises a word line.
set_false_path -fall_from [get_clocks clk] -rise_to $word_lines
