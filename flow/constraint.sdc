# ----------------------------------------------------------------------------
# constraint.sdc  timing constraints of the DWA logic
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ============================================================================
# Clock
# ============================================================================

set period 3906.25
create_clock -name clk -period $period [get_ports clk]

# ============================================================================
# Derates, drivers and loads
# ============================================================================

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Each output drives switch decoder gates in csd_int1 and csd_int2, at most
# nine nand2, nor2 and inverter inputs (about 30 fF), and up to 0.5 mm of
# route across the capacitor arrays.
set_load 0.1 [all_outputs]

# ============================================================================
# Port budgets
# ============================================================================

# Budgets count from the mean clock arrival at the registers, so the delays
# are set again once the clock tree is built.
set outside [at_mean_arrival clk]

# The comparators decide on the fall of phi1, 25 ns before clk, and the code
# must reach the port 15 ns before clk at the slow corner, which leaves the
# comparators their 10 ns decision time. The code changes at no other time,
# so its earliest change is the fall of phi1.
set therm [get_ports {therm[*]}]
set_input_delay {*}$outside -max [expr {$period - 15}] $therm
set_input_delay {*}$outside -min [expr {$period - 25}] $therm

# rst is released in the gap before phase 1, half a period after clk. The
# minimum stays at 0 so that the reset path keeps a hold check.
set_input_delay {*}$outside -max [expr {$period / 2}] [get_ports rst]
set_input_delay {*}$outside -min 0 [get_ports rst]

# sel0 and par gate switches of phase 2, which starts 28 ns after clk. Every
# output is held to that and must settle within 20 ns of clk, which leaves
# 8 ns for the decoder gates. The old values must hold until phi1d falls,
# 17 ns before clk, which any change after clk meets.
set_output_delay {*}$outside -max [expr {$period - 20}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
