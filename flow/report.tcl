proc fail {message} {
  puts stderr "flow report: $message"
  exit 1
}

# DESIGN AND PARASITICS
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/5_route.odb
read_sdc $::env(SDC)
set_propagated_clock [get_clocks clk]

define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS)/5_route.spef
read_spef $::env(RESULTS)/5_route.spef

# EVERY PORT AND REGISTER TIMED
# A port or register input that no check reaches would otherwise pass with any delay.
if {![check_setup -verbose]} {
  fail "check_setup found ports or registers that are not timed"
}

proc worst_path {corner kind args} {
  set worst ""
  foreach end [find_timing_paths {*}$args -corner $corner -path_delay $kind -group_path_count 1] {
    if {$worst eq "" || [get_property $end slack] < [get_property $worst slack]} { set worst $end }
  }
  return $worst
}

proc arrival {end} {
  return [get_property [lindex [get_property $end points] end] arrival]
}

# SLACK AT EACH CORNER
foreach corner {slow fast} {
  foreach kind {max min} name {setup hold} {
    set end [worst_path $corner $kind]
    if {$end eq ""} { fail "no $name path at the $corner corner" }
    puts [format "%s_slack_%s_ns = %.4f" $name $corner [get_property $end slack]]
  }
}

# CLOCK TO OUTPUT
# The delay from the clk port's edge to the output, with the clock tree, at each corner.
set half [expr {[get_property [get_clocks clk] period] / 2}]
set groups {
  sample   {sample}       rise
  comp_en  {comp_en}      rise
  sub      {sub[*]}       rise
  err      {err[*]}       rise
  sub      {sub[*]}       fall
  err      {err[*]}       fall
  trim_code {trim_code[*]} rise
  dout     {dout[*]}      rise
  dvalid   {dvalid}       rise
  fallback {fallback}     rise
}
foreach corner {slow fast} {
  foreach {name pattern edge} $groups {
    set launch [expr {$edge eq "rise" ? 0.0 : $half}]
    foreach port [get_ports $pattern] {
      foreach kind {max min} {
        if {[worst_path $corner $kind -${edge}_from [get_clocks clk] -to $port] eq ""} {
          fail "[get_full_name $port] has no $kind path from the $edge edge at the $corner corner"
        }
      }
    }
    set end [worst_path $corner max -${edge}_from [get_clocks clk] -to [get_ports $pattern]]
    puts [format "output_%s_%s_%s_ns = %.4f" $name $edge $corner [expr {[arrival $end] - $launch}]]
  }
}

# DAC OUTPUT EDGES
# The largest 20-80% transition of any DAC output at either corner.
set slew 0.0
foreach port [get_ports {sample comp_en sub[*] err[*] trim_code[*]}] {
  foreach property {slew_max_rise slew_max_fall} {
    set slew [expr {max($slew, [get_property $port $property])}]
  }
}
puts [format "output_slew_ns = %.4f" $slew]

# DECISION
foreach corner {slow fast} {
  foreach kind {max min} name {setup hold} {
    set end [worst_path $corner $kind -from [get_ports decision]]
    if {$end eq ""} { fail "decision has no $name path at the $corner corner" }
    puts [format "decision_%s_slack_%s_ns = %.4f" $name $corner [get_property $end slack]]
  }
}

# ELECTRICAL LIMITS
# The fanout count crashes OpenSTA unless report_check_types has looked at fanout first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"

# SIZE
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] ne "CORE"} { continue }
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [[$block getTech] getDbUnitsPerMicron]
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" [expr {$area / $micron / $micron}]]
set die [$block getDieArea]
puts [format "die_area_um2 = %.1f" [expr {[$die dx] * [$die dy] / double($micron) / $micron}]]
