# ----------------------------------------------------------------------
# final_sta.tcl   routed register's slack at one Liberty corner
# ----------------------------------------------------------------------
# One corner is loaded in each session, as sign-off does, so a clock's
# latency never mixes the slow and the fast Liberty.

read_liberty $::env(STA_LIBERTY)
read_db      $::env(STA_ODB)
read_sdc     $::env(STA_SDC)
read_spef    $::env(STA_SPEF)
set_propagated_clock [all_clocks]

puts "==== corner $::env(STA_CORNER)"

puts "==== worst setup"
report_worst_slack -max -digits 4
puts "==== worst hold"
report_worst_slack -min -digits 4

foreach {from to} {SCK LOAD LOAD SCK} {
  puts "==== crossing $from to $to"
  report_checks -path_delay max -from [get_clocks $from] -to [get_clocks $to] \
    -group_path_count 1 -digits 4
}

puts "==== antennas"
check_antennas

puts "==== end"
