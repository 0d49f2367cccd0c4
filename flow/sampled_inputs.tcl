# Each asynchronous input of the routed ew_cal must reach one flop's D pin and nothing else

set results $::env(REPORT_RESULTS)

read_liberty $::env(REPORT_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc

set failed 0
foreach port {CMP RESET_N PA_EN CMP2 PA_SEL[0] PA_SEL[1] PA_SEL[2]} {
  set ends {}
  foreach path [find_timing_paths -from [get_ports $port] -path_delay max -group_path_count 1000 \
                  -endpoint_path_count 1 -unique_paths_to_endpoint] {
    lappend ends [get_full_name [get_property $path endpoint]]
  }
  puts "sampled input $port reaches [llength $ends]: $ends"
  if {[llength $ends] != 1 || ![string match */D [lindex $ends 0]]} {
    set failed 1
  }
}
if {$failed} {
  puts "an asynchronous input reaches more than its first synchroniser flop"
  exit 1
}
