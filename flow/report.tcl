# Timing, port loads and placed cells of the routed decoder, read back from the final database
set results $::env(FLOW_RESULTS)
set libraries $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow fast typ
read_liberty -corner slow $libraries/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $libraries/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_spef -corner typ $results/6_final.spef
set_propagated_clock [all_clocks]

# Worst slack of each path group
foreach corner {slow fast} {
  puts "section setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4
  puts "section hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}

# Power at the typical corner with the pin activity of the sine bench
source $::env(FLOW_ACTIVITY)
puts "section power typ"
report_power -corner typ -digits 6

# Every cell input on the net of each input port
set block [ord::get_db_block]
puts "section loads"
foreach port [lsort [$block getBTerms]] {
  if { [$port getIoType] != "INPUT" } {
    continue
  }
  set net [$port getNet]
  foreach load [$net getITerms] {
    set instance [$load getInst]
    puts "load [$port getName] [$instance getName] [[$instance getMaster] getName] [[$load getMTerm] getName]"
  }
}

# Placed cells by master
puts "section cells"
set count [dict create]
foreach instance [$block getInsts] {
  dict incr count [[$instance getMaster] getName]
}
foreach master [lsort [dict keys $count]] {
  puts "cell $master [dict get $count $master]"
}
puts "section end"
