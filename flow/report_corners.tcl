define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(KR_RESULTS)/6_final.odb
read_sdc $::env(KR_SDC)
read_spef $::env(KR_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# SLACK
foreach corner {slow fast} {
  puts [format "setup_slack %s %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts [format "hold_slack %s %.4f" $corner [sta::worst_slack -min -corner $corner]]
}

# OPEN NETS
set open 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] ne "SIGNAL" } { continue }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins >= 2 && [$net getWire] eq "NULL" } {
    puts "open net [$net getName]"
    incr open
  }
}
puts "open_nets $open"
