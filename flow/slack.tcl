# =============================================================================
# slack.tcl  Worst setup and hold slack by corner
# =============================================================================

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results  $::env(RESULTS)

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db   $results/6_final.odb
read_spef $results/6_final.spef
read_sdc  $results/6_final.sdc

# whole block
foreach corner {slow fast} {
  puts "setup_slack_${corner}_ns [format %.4f [worst_slack -corner $corner -max]]"
  puts "hold_slack_${corner}_ns [format %.4f [worst_slack -corner $corner -min]]"
}

# driver latch window at T and B
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -to [all_outputs] -path_delay $delay -corner $corner] 0]
    puts "port_${check}_slack_${corner}_ns [sta::format_time [$path slack] 4]"
  }
}
