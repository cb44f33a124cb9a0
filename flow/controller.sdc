# Controller timing constraints

# Converter clock, 2 MHz
create_clock -name clk -period 500 [get_ports clk]

# Divided and gated clocks
# Each of these clocks is created on the clock pins of its registers. A clock
# created on a ring bit itself also passes through every gate that the bit
# enables, so running and next_ratio see two clocks each, and OpenSTA infers
# no clock gating check on those gates.
proc register_clock_pins { net } {
    get_pins -of_objects [get_nets $net] -filter "is_register_clock"
}

# Ring bits
# The Johnson ring moves one stage every half clock, so each bit is clk
# divided by four and rises half a clock after the bit before it.
create_generated_clock -name ring0 -source [get_ports clk] -edges {1 5 9} [register_clock_pins {ring[0]}]
create_generated_clock -name ring1 -source [get_ports clk] -edges {2 6 10} [register_clock_pins {ring[1]}]
create_generated_clock -name ring2 -source [get_ports clk] -edges {3 7 11} [register_clock_pins {ring[2]}]

# Gated copies of clk
create_generated_clock -name start_clock -combinational -source [get_ports clk] \
    -master_clock clk [register_clock_pins start_clock]
create_generated_clock -name next_clock -combinational -source [get_ports clk] \
    -master_clock clk [register_clock_pins next_clock]

# Input drive and output load
# The analog blocks drive the inputs from minimum-size inverters, and clk
# comes from the clock_delay buffer, about twice as strong. Each output drives
# one small inverter.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports clk]
set_load 0.01 [all_outputs]

# Comparator decision
# The regulation comparator decides at the rising clock and must resolve in
# the high half, which leaves 50 ns before skip samples it.
set_input_delay -clock clk -max 200 [get_ports above]
set_input_delay -clock clk -min 0 [get_ports above]

# Range code
# The code changes at the strobe, a falling clock at which gate_ladder holds
# next_clock high. next_ratio first takes it one clock later, so the hold
# check moves back one clock.
set_input_delay -clock clk -clock_fall -max 200 [get_ports {code[*]}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {code[*]}]
set_multicycle_path -hold 1 -from [get_ports {code[*]}]

# Delayed copies of clk
# clk_dead and clk_order follow both edges of clk by 10 ns to 50 ns and reach
# only the outputs.
set delayed [get_ports {clk_dead clk_order}]
set_input_delay -clock clk -max 50 $delayed
set_input_delay -clock clk -min 10 $delayed
set_input_delay -clock clk -clock_fall -max 50 -add_delay $delayed
set_input_delay -clock clk -clock_fall -min 10 -add_delay $delayed

# Power-on reset
# rst_n is released at any time against clk, so it is not timed. At the
# first clock edge after a release every register but ring[1] and skip is
# either not clocked or clocked with the value that it already holds. A
# ring[1] that misses that edge starts the count one clock later.
set_false_path -from [get_ports rst_n]

# Outputs
# Every output must settle before the switches that it drives close at
# clk_dead. The budget serves the slow corner, where setup is judged and
# clk_dead trails clk by 44.5 ns (clock_delay bench at ss_cold, run C). The
# fast corner's dead time is shorter, but its logic is faster by more.
set_max_delay 40 -from [all_registers] -to [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
