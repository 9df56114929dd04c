# The other stages skip their metrics, because report_power spends about 30 s of CPU on this block
# (OpenSTA's activity propagation through the 16-leg function of each lane), so only the final
# report runs it.
set ::env(SKIP_REPORT_METRICS) 0

# CLKD_N nets after routing, for python -m wikeep.block --report
set clkd_nets {}
set clkd_report [open $::env(REPORTS_DIR)/6_clkd_n.rpt w]
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] != "wikeep_kdly_1" } {
    continue
  }
  set net [[$inst findITerm CLKD_N] getNet]
  puts $clkd_report "[$net getName] [$inst getName] dont_touch [$net isDoNotTouch]"
  lappend clkd_nets [$net getName]
}
close $clkd_report
if { [llength $clkd_nets] > 0 } {
  report_wire_length -net $clkd_nets -detailed_route -file $::env(REPORTS_DIR)/6_clkd_n_length.csv
}

# OpenRCX writes the antenna diodes into the SPEF, and 6_final.v leaves them out, so OpenSTA
# takes the SPEF with this netlist, which drops only the cells without signal pins
set unwired {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    if { ![has_signal_pins $master] } {
      lappend unwired [$master getName]
    }
  }
}
write_verilog $::env(RESULTS_DIR)/6_final_sta.v -remove_cells $unwired
