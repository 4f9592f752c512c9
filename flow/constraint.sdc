# ---------------------------------------------------------------------------
# constraint.sdc   clocks and port timing of nwr_regs
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------

set sclk_period  50.0
set count_period 25.0

create_clock -name sclk  -period $sclk_period  [get_ports sclk]
create_clock -name count -period $count_period [get_ports count]

# csn rises at least half a serial period after the last sampling edge and
# falls at least half a period before the first one. It is modelled as a clock
# of twice the serial period with its edges between those of sclk, so that the
# code registers (rising edge) and the frame mark (falling edge) are timed
# against sclk with that margin.
create_clock -name csn -period [expr {2.0 * $sclk_period}] \
  -waveform [list [expr {0.5 * $sclk_period}] [expr {1.5 * $sclk_period}]] [get_ports csn]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set code_ports [get_ports {bias[*] quench[*] miller[*] holdoff[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# the master changes mosi on its falling edge and samples miso on its rising edge
set_input_delay  -clock sclk -clock_fall -max 5.0 [get_ports mosi]
set_input_delay  -clock sclk -clock_fall -min 0.0 [get_ports mosi]
set_output_delay -clock sclk -max 5.0 [get_ports miso]
set_output_delay -clock sclk -min 0.0 [get_ports miso]

set_output_delay -clock csn -max 5.0 $code_ports
set_output_delay -clock csn -min 0.0 $code_ports

# ---------------------------------------------------------------------------
# Asynchronous paths
# ---------------------------------------------------------------------------

# rst_n is released while the serial port is idle, and the first count after
# the release changes bit 0 alone. Its release is bounded, not timed against
# any one clock.
set_input_delay -clock sclk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 10.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Gray counter into the first synchroniser stage. The spread of these paths
# must stay far below the shortest count period, so that a sampling edge sees
# at most one bit in flight. Synthesis renames most of the Gray flops, so both
# ends are taken by clock. The Gray register is the only one clocked by count,
# and in the sclk domain it reaches the first stage alone.
set gray_registers [all_registers -clock count]
set sync_registers [all_registers -clock sclk]
set_max_delay -ignore_clock_latency 5.0 -from $gray_registers -to $sync_registers
set_false_path -hold -from $gray_registers -to $sync_registers
