set results $::env(MARXO_RESULTS)
set drc_report $::env(MARXO_REPORTS)/5_route_drc.rpt
set route_metrics $::env(MARXO_LOGS)/5_2_route.json
foreach file [list $results/6_final.odb $drc_report $route_metrics] {
  if { ![file exists $file] } {
    puts "missing file: $file"
    exit 1
  }
}

read_db $results/6_final.odb

# ROUTING DRC
set drc 0
set report [open $drc_report r]
while { [gets $report line] >= 0 } {
  if { [string match "violation type:*" [string trim $line]] } {
    incr drc
  }
}
close $report

# The router's own count must agree with its report, which is empty when it is clean.
set metrics [open $route_metrics r]
set text [read $metrics]
close $metrics
if { ![regexp {"detailedroute__route__drc_errors":\s*([0-9]+)} $text -> drc_metric] } {
  puts "no DRC count in $route_metrics"
  exit 1
}
if { $drc_metric != $drc } {
  puts "the router counted $drc_metric DRC violations, its report holds $drc"
  exit 1
}

# ANTENNA
set antenna [check_antennas]
if { ![string is integer -strict $antenna] } {
  puts "check_antennas gave no count: $antenna"
  exit 1
}

puts "routing DRC violations $drc, antenna violations $antenna"
puts "violations = [expr {$drc + $antenna}]"
