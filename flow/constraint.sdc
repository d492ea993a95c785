# ==============================================================================
# constraint.sdc  Timing constraints of the counter
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# The fastest ring expected is fmax_ff x (1 + 3 sigma) = 310.73 MHz x 1.0253 =
# 318.6 MHz (whole core extracted, mismatch sigma 0.845 %), so FOUT is held to
# the higher of that and 400 MHz.
create_clock -name FOUT    -period 2.500  [get_ports FOUT]
create_clock -name CLK_REF -period 20.000 [get_ports CLK_REF]

# The gate crosses both ways through two-flop synchronisers, and CODE is copied
# only after the count has stopped, so hold is not checked between the clocks.
# Each crossing is still held to one FOUT period, clock latency aside, so that
# no synchroniser input or CODE bit is left unbounded.
set_max_delay 2.500 -ignore_clock_latency -from [get_clocks CLK_REF] -to [get_clocks FOUT]
set_max_delay 2.500 -ignore_clock_latency -from [get_clocks FOUT] -to [get_clocks CLK_REF]
set_false_path -hold -from [get_clocks CLK_REF] -to [get_clocks FOUT]
set_false_path -hold -from [get_clocks FOUT] -to [get_clocks CLK_REF]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set inputs  [get_ports {EN RST_N}]
set outputs [get_ports {CODE[*] VALID WINDOW}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {FOUT CLK_REF EN RST_N}]
set_load 0.010 $outputs

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

# Budgets count from the tree's mean arrival once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK_REF]

set reference_period [get_property [get_clocks CLK_REF] period]
set io_fraction      0.20

# EN and RST_N clear both domains asynchronously and are released through a
# reset synchroniser in each domain. Against CLK_REF their release is timed by
# recovery and removal at the CLK_REF synchroniser. Into the FOUT synchroniser,
# whose release is resynchronised, they are held only to one CLK_REF period.
# Recovery and removal from each synchroniser to its own domain are timed.
set_input_delay  {*}$outside -max [expr {$io_fraction * $reference_period}] $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_max_delay $reference_period -from $inputs -to [get_clocks FOUT]
set_false_path -hold -from $inputs -to [get_clocks FOUT]

set_output_delay {*}$outside -max [expr {$io_fraction * $reference_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
