# The CLKD_N net of every wikeep_kdly_1 is dont_touch before the first repair, because a buffer or
# a resized pin on it would move T_keeper off the delay cell's tables.
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] != "wikeep_kdly_1" } {
    continue
  }
  set net [get_nets -of_objects [get_pins [$inst getName]/CLKD_N]]
  set_dont_touch $net
  puts "wikeep: dont_touch on [get_full_name $net], driven by [$inst getName]/CLKD_N"
}
