# Row placement run

# Read the design
read_lef $::env(ROWS_TECH_LEF)
read_lef $::env(ROWS_SITE_LEF)
foreach lef [split $::env(ROWS_CELL_LEFS) :] {
  read_lef $lef
}
read_def $::env(ROWS_DEF)

# Legalize and check
detailed_placement
check_placement -verbose
puts "ROWS_CHECK passed"

# Print the placement
foreach instance [[ord::get_db_block] getInsts] {
  set location [$instance getLocation]
  puts "ROWS_INSTANCE [$instance getName] [[$instance getMaster] getName] [lindex $location 0] [lindex $location 1] [$instance getOrient]"
}
puts "ROWS_END"
