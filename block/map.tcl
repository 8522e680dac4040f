# Shifter mapping flow
yosys -import

# inputs and output
set folder [file dirname [info script]]
set rtl [expr {[info exists ::env(BLOCK_RTL)] ? $::env(BLOCK_RTL) : "$folder/rtl/shifter.sv"}]
set techmap [expr {[info exists ::env(BLOCK_TECHMAP)] ? $::env(BLOCK_TECHMAP) : "$folder/techmap.v"}]
set netlist [expr {[info exists ::env(BLOCK_NETLIST)] ? $::env(BLOCK_NETLIST) : "build/block/shifter.v"}]
file mkdir [file dirname $netlist]

# four-way selects onto MUX4_4
# ABC forms no 4:1 mux, so the selects are read as blackboxes
read_verilog $folder/cells.v
read_slang --blackboxed-module four_way_select $rtl
techmap -map $techmap t:four_way_select
select -assert-min 1 t:MUX4_4

# flat gate synthesis
synth -flatten -noabc -top shifter

# gates without dc2
abc -g AND,XOR,MUX -script {+strash;&get,-n;&fraig,-x;&put;scorr;dretime;strash;&get,-n;&dch,-f;&nf;&put}
opt_clean -purge

# cells from techmap
techmap -map $techmap
opt_clean -purge
hierarchy -check -top shifter

# five cells, each used
set others t:*
foreach cell {INV_8 MUX2_4 MUX4_4 XOR2_4 GDIAND2_4} {
    select -assert-min 1 t:$cell
    lappend others t:$cell %d
}
select -assert-none {*}$others
check -assert

# no constant drivers
design -save mapped
setundef -undriven -zero
hilomap -hicell CONSTANT_HIGH Y -locell CONSTANT_LOW Y
select -assert-none t:CONSTANT_HIGH t:CONSTANT_LOW
design -load mapped

# counts and netlist
set counts [file rootname $netlist].stat
tee -q -o $counts stat
set handle [open $counts]
puts [read $handle]
close $handle
write_verilog -noattr $netlist
