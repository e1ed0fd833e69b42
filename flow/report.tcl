# Corner report on the finished design
read_liberty $::env(REPORT_LIBERTY)
read_db $::env(REPORT_RESULTS)/6_final.odb
read_sdc $::env(REPORT_RESULTS)/6_final.sdc
read_spef $::env(REPORT_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Report worst slack of each path group
if {$::env(REPORT_KIND) eq "timing"} {
  report_checks -path_delay max -format slack_only -digits 4 > $::env(REPORT_OUTPUT)/setup.txt
  report_checks -path_delay min -format slack_only -digits 4 > $::env(REPORT_OUTPUT)/hold.txt
}

# Report idle power, with every net but the clock held
if {$::env(REPORT_KIND) eq "power"} {
  set_power_activity -global -activity 0
  report_power -format json -digits 4 > $::env(REPORT_OUTPUT)/power.json
}
