# =============================================================================
# constraint.sdc  March sequencer timing constraints at 100 MHz
# =============================================================================

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Port groups
# -----------------------------------------------------------------------------

set host_inputs   [get_ports {start level[*] log_index[*]}]
set host_outputs  [get_ports {busy done fail_count[*] fail_overflow log_addr[*] log_element[*] log_bits[*]}]
set macro_inputs  [get_ports {mem_q[*]}]
set macro_outputs [get_ports {mem_en mem_we mem_addr[*] mem_d[*] mem_lvl[*] mem_sleep}]

# -----------------------------------------------------------------------------
# Drive and load
# -----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# -----------------------------------------------------------------------------
# Port budgets
# -----------------------------------------------------------------------------
# Budgets count from the mean clock arrival at the registers once the tree is
# built, because the macro and the host sit on the same tree.

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Host logic on clk, 30 % of the period each way
set_input_delay  {*}$outside -max 3.0 $host_inputs
set_input_delay  {*}$outside -min 0.1 $host_inputs
set_output_delay {*}$outside -max 3.0 $host_outputs
set_output_delay {*}$outside -min 0.0 $host_outputs

# Q is valid 4.0 ns after the edge (the macro's read-access limit). It cannot
# move before SAE, which fires at least 0.5 ns after the word line.
set_input_delay  {*}$outside -max 4.0 $macro_inputs
set_input_delay  {*}$outside -min 0.5 $macro_inputs

# The macro captures at the next edge. Its worst setup and hold at the pins
# are 0.606 and 0.020 ns, from the inputs bench at every point of the slow
# and fast corners (signoff sim signoff/raglan.toml inputs --corner slow and
# fast, --at temp=-40 and 85, commit c8c7096, schematic), rounded up to 10 ps.
set_output_delay {*}$outside -max 0.61 $macro_outputs
set_output_delay {*}$outside -min -0.02 $macro_outputs

# -----------------------------------------------------------------------------
# Reset
# -----------------------------------------------------------------------------
# rst_n is asynchronous. Every register holds its reset value until start
# rises, so registers that leave reset a cycle apart are harmless and the
# removal check is dropped. The reset tree keeps a bound of half a period, and
# the input delay only clocks the port for check_setup.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
