# Timing and power of the routed controller at one corner
# The environment names the database, the extracted SPEF, the SDC and this corner's Liberty files.

suppress_message STA 1212
foreach lib $::env(SLOTUNE_LIBS) {
  read_liberty $lib
}
read_db $::env(SLOTUNE_ODB)
set ::clock_tree_built 1
read_sdc $::env(SLOTUNE_SDC)
read_spef $::env(SLOTUNE_SPEF)

# Report the worst slacks, every check type included
report_units
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# Time restart through the Gray registers' clear
# The path starts at the sequencer's restart register and, through the clear arcs, ends at the sampling
# registers, so it must run from ref_clk to ref_clk.
set restart {}
foreach register [all_registers -clock ref_clk] {
  if {[string match {sequencer.restart[$_]*} [get_full_name $register]]} {
    lappend restart $register
  }
}
set clear_pins {}
foreach register [all_registers -clock fb] {
  foreach name {SETN RESETN} {
    set pin [get_pins -quiet [get_full_name $register]/$name]
    if {[llength $pin]} {
      lappend clear_pins $pin
    }
  }
}
puts "corner restart_registers = [llength $restart]"
puts "corner clear_pins = [llength $clear_pins]"
if {[llength $restart] == 1 && [llength $clear_pins]} {
  set from [get_pins [get_full_name $restart]/CLK]
  report_checks -from $from -through $clear_pins -path_delay max -format full_clock_expanded -digits 2
  set path [lindex [find_timing_paths -from $from -through $clear_pins -path_delay max] 0]
  if {$path ne "" && ![$path is_unconstrained]} {
    puts "corner clear_path = ref_clk [get_full_name [$path target_clk]] [sta::format_time [$path slack] 3]"
  }
}

# Report power in lock at the flow's default activity
# fb runs at the reference's 250 MHz in lock, not at the period that the search's fastest ring gives it.
if {$::env(SLOTUNE_POWER)} {
  create_clock -name fb -period [get_property [get_clocks ref_clk] period] [get_ports fb]
  report_power -digits 6
}
