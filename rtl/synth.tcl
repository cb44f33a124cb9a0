# Controller synthesis

yosys -import

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

# Read and elaborate
# The kit cells are read first, because the ring counters instantiate a
# flip-flop with both outputs.
read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/controller.sv --top controller
hierarchy -check -top controller
synth -flatten -top controller

# Map flops and logic to single-strength kit cells
# Delay cells, clock buffers and scan or low-power variants are excluded.
set avoid {*_0 *_2 *_4 *_6 *_8 *_12 *_16 *dly* *clkbuf* *clkinv* *lpflow* *probe* *sdf* *sedf* *sdlclkp* *dlclkp* *ebufn* *einv*}
set dont_use {}
foreach pattern $avoid { lappend dont_use -dont_use $pattern }
dfflibmap -liberty $liberty {*}$dont_use

# Map the logic for the fewest cells
# abc minimises area, and the budget counts cells, so the logic is mapped
# against a copy of the library in which every cell has unit area. The
# script relaxes delay entirely and widens the cut search, which saves
# about five cells over the default.
set source [open $liberty]
set text [read $source]
close $source
regsub -all {(\marea\s*:\s*)[0-9.]+} $text {\11.0} text
set unit_liberty [file dirname $netlist]/unit_area.lib
set copy [open $unit_liberty w]
puts -nonewline $copy $text
close $copy
abc -liberty $unit_liberty {*}$dont_use -script {+strash;&get,-n;&dch,-f;&nf,-R,1000,-p,-C,32,-F,20;&put}
opt_clean -purge

# Buffer outputs that share a net
# S1 and S2 (and S3 and S4) close together, and a SPICE port cannot alias
# another port, so the second output of each pair gets its own buffer.
insbuf -buf sky130_fd_sc_hd__buf_1 A X

# Check the cell budget and report
# The budget is 63 cells: the plan's 60, the flip-flop that keeps the first
# start after reset apart from a phase A after a transfer, and the two cells
# that skip the clock after a transfer in ratio 2/3.
select -assert-none t:*dly* t:*clkbuf*
select -assert-max 63 t:sky130_fd_sc_hd__*
tee -o [file dirname $netlist]/cells.txt stat -liberty $liberty
write_json $netlist

# Write the gate netlist for logic simulation
write_verilog -noattr [file dirname $netlist]/controller_gates.v
