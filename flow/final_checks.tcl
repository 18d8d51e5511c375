# Antennas, cell count and core area of the finished cal_sequencer

read_liberty $::env(FINAL_LIBERTY)
read_db $::env(FINAL_RESULTS)/6_final.odb

check_antennas -report_file $::env(FINAL_OUT)/antennas.rpt

# fill cells are not counted
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
  if {![[$instance getMaster] isFiller]} {
    incr cells
  }
}
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts "cell_count = $cells"
puts [format "core_area_um2 = %.2f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
