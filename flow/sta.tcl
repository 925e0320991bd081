proc need_file { path } {
  if { ![file exists $path] } {
    puts "missing file: $path"
    exit 1
  }
}

set results $::env(MARXO_RESULTS)
foreach file [list $results/6_final.odb $results/6_final.spef $::env(MARXO_LIB) $::env(MARXO_SDC)] {
  need_file $file
}

read_db $results/6_final.odb
read_liberty $::env(MARXO_LIB)
read_sdc $::env(MARXO_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

if { [llength [all_clocks]] != 1 } {
  puts "expected one clock, found [llength [all_clocks]]"
  exit 1
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach slack [list $setup $hold] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    puts "no timed path: slack $slack"
    exit 1
  }
}
puts "setup slack [format %.3f [expr {$setup * 1e9}]] ns, hold slack [format %.3f [expr {$hold * 1e9}]] ns"
puts "$::env(MARXO_FIGURE) = [format %.3f [expr {min($setup, $hold) * 1e9}]]"
