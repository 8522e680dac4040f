# Shifter equivalence proof
yosys -import

# inputs
set folder [file dirname [info script]]
set rtl [expr {[info exists ::env(BLOCK_RTL)] ? $::env(BLOCK_RTL) : "$folder/rtl/shifter.sv"}]
set netlist [expr {[info exists ::env(BLOCK_NETLIST)] ? $::env(BLOCK_NETLIST) : "build/block/shifter.v"}]
set models [expr {[info exists ::env(BLOCK_MODELS)] ? $::env(BLOCK_MODELS) : [lsort [glob -nocomplain build/verilog/*.v]]}]
if {[llength $models] == 0} {
    puts stderr "proof: no cell models; set BLOCK_MODELS"
    exit 1
}
puts "proof: $netlist against $rtl with [llength $models] cell models"

# gate from netlist
read_verilog $netlist
yosys rename shifter gate
foreach model $models {
    read_verilog $model
}
hierarchy -check -top gate
yosys proc
flatten
select -assert-none gate/t:* gate/t:\$* %d
opt_clean

# gold from RTL
read_slang $rtl
yosys proc
yosys rename shifter gold

# equivalence cells
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple
equiv_induct

# count and assert
set report [file tempfile report_path]
close $report
tee -q -o $report_path equiv_status
set handle [open $report_path]
set text [read $handle]
close $handle
file delete $report_path
if {![regexp {Found (\d+) \$equiv cells} $text -> total]} {
    set total 0
}
if {![regexp {(\d+) are proven and (\d+) are unproven} $text -> proven unproven]} {
    set proven [expr {[regexp {Equivalence successfully proven} $text] ? $total : 0}]
    set unproven [expr {$total - $proven}]
}
if {$total == 0 || $unproven != 0} {
    puts "proof: FAILED, $unproven of $total equivalence cells unproven"
    puts [string trim $text]
    exit 1
}
equiv_status -assert
puts "proof: $proven of $total equivalence cells proven"
