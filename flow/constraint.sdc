# ilfd_trim constraints

# Select the corner's clk_half period. The fast corner keeps the chain's
# 860 MHz (1.163 ns). The search visits no tank frequency above the band-0
# floor, at most 1005.5 MHz, or about 5% above a 950 MHz target, and the
# chain follows 10% above that, so clk_half stays under 553 MHz (1.808 ns) at
# every corner. clk_half runs fastest when cold, where cells are about 8%
# slower than at ss_100C_1v60, so the slow corner takes 1.808 ns less 8%,
# which is 1.664 ns.
set clk_half_periods {slow 1.664 fast 1.163}
set timing_corner slow
if {[info exists ::env(TIMING_CORNER)]} {
    set timing_corner $::env(TIMING_CORNER)
}
set clk_half_period [dict get $clk_half_periods $timing_corner]

# Clocks
create_clock -name ref_clk -period 20 [get_ports ref_clk]
create_clock -name clk_half -period $clk_half_period [get_ports clk_half]

# Create the counting clock on the clock gate's output, so that the divided
# clock below traces its latency from the gate and not through the gate's
# enable register.
create_generated_clock -name clk_count -combinational \
    -source [get_ports clk_half] [get_pins counter.clock_gate.gate_cell/GCLK]

# Create the upper counter's clock on the buffer after johnson[3], because a
# clock created on the register's own output stops the clock tree builder.
create_generated_clock -name clk_eights -divide_by 8 \
    -source [get_pins counter.clock_gate.gate_cell/GCLK] -master_clock clk_count \
    [get_pins counter.eights_buffer.buffer_cell/X]

# The two domains meet only through two-flop synchronisers and the count
# bus, which has stopped two reference cycles before it is sampled.
set_clock_groups -asynchronous \
    -group {ref_clk} \
    -group {clk_half clk_count clk_eights}

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Inputs and outputs on the reference clock
set inputs [get_ports {en div3 target[*] win[*]}]
set_input_delay 4 -clock ref_clk $inputs
set_output_delay -max 10 -clock ref_clk [all_outputs]
set_output_delay -min 0 -clock ref_clk [all_outputs]

# en and div3 are synchronised, and target and win are set before en rises
# and held through a search, so the inputs have no hold check.
set_false_path -hold -from $inputs

# The clear is released while the window gate holds the counting clock off,
# so neither counter sees a clock edge near the release. Remove the release's
# removal checks, which would compare it with clocks that pass through the
# gate and the Johnson ring.
set_false_path -hold -to [get_pins {counter.johnson*/RESET_B counter.upper*/RESET_B}]

# The gate synchroniser leaves reset with its input low, because the window
# gate stays low through the whole settling wait after en rises. The release
# cannot change its state, so it has no removal check.
set_false_path -hold -to [get_pins counter.gate_sync*/RESET_B]
