# Routed timing at one corner
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_SDC)
read_spef $::env(STA_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Report the worst setup and hold slack
foreach {kind delay} {setup -max hold -min} {
  set slack [sta::worst_slack $delay]
  if {abs($slack) > 1e6} {
    puts stderr "sta: no constrained $kind path"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.4f" $kind $::env(STA_CORNER) $slack]
}

# Keep the worst paths in the log
report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(STA_REPORT)
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $::env(STA_REPORT)
report_check_types -violators >> $::env(STA_REPORT)
check_setup -verbose >> $::env(STA_REPORT)
