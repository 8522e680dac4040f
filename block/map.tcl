# Shifter mapping flow
yosys -import

# inputs and output
set folder [file dirname [info script]]
set rtl [expr {[info exists ::env(BLOCK_RTL)] ? $::env(BLOCK_RTL) : "$folder/rtl/shifter.sv"}]
set techmap [expr {[info exists ::env(BLOCK_TECHMAP)] ? $::env(BLOCK_TECHMAP) : "$folder/techmap.v"}]
set netlist [expr {[info exists ::env(BLOCK_NETLIST)] ? $::env(BLOCK_NETLIST) : "build/block/shifter.v"}]
file mkdir [file dirname $netlist]

# flat gate synthesis
read_slang $rtl
synth -flatten -noabc -top shifter

# gates without dc2
abc -g AND,XOR,MUX -script {+strash;&get,-n;&fraig,-x;&put;scorr;dretime;strash;&get,-n;&dch,-f;&nf;&put}
opt_clean -purge

# cells from techmap
read_verilog $folder/cells.v
techmap -map $techmap
opt_clean -purge
hierarchy -check -top shifter

# only the four cells
select -assert-none t:* t:INV_8 %d t:MUX2_4 %d t:XOR2_4 %d t:GDIAND2_4 %d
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
