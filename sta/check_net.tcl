# Coupled net read back by OpenSTA
foreach lib [split $::env(LIBS) "\n"] {
  read_liberty $lib
}
read_verilog $::env(NETLIST)
link_design $::env(DESIGN)
read_spef $::env(SPEF)

# Keep the Elmore delay calculator, because find_elmore reads the pi-Elmore
# reduction that it leaves behind.
sta::set_delay_calculator dmp_ceff_elmore
sta::find_delays

# list the cells of the stage
foreach instance {dv da1 da2 rv ra1 ra2} {
  puts "cell $instance [get_property [get_cells $instance] ref_name]"
}

# check that every coupled net is annotated
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
if {![regexp {Found (\d+) partially unannotated} $annotation -> partial] || $partial != 0} {
  error "the parasitics of some net are not connected from driver to every load"
}
set unannotated {}
foreach line [split $annotation "\n"] {
  if {[regexp {^\s+(\S+)\s*$} $line -> pin]} {
    lappend unannotated $pin
  }
}
foreach name {v a1 a2} {
  set drivers [get_pins -of_objects [get_nets $name] -filter "direction == output"]
  if {[llength $drivers] != 1} {
    error "net $name has [llength $drivers] drivers"
  }
  set driver [get_full_name [lindex $drivers 0]]
  if {[lsearch -exact $unannotated $driver] >= 0} {
    error "net $name (driver $driver) has no parasitics"
  }
}
puts "annotated v a1 a2"

# report the wire capacitance, coupling grounded at factor 1
set scene [sta::cmd_scene]
foreach name {v a1 a2} {
  set farad [[get_nets $name] wire_capacitance $scene max]
  puts [format "wire_capacitance_ff %s %.6f" $name [expr {$farad * 1e15}]]
}

# report the victim's Elmore delay, taking the edge with the larger pin load
set driver [get_pins dv/Y]
set load [get_pins rv/A]
set pin_farad [[$load liberty_port] capacitance $scene max]
set elmore 0.0
foreach edge {rise fall} {
  set elmore [expr {max($elmore, [sta::find_elmore $driver $load $edge max])}]
}
if {$elmore <= 0.0 || $pin_farad <= 0.0} {
  error "no Elmore delay from dv/Y to rv/A"
}
puts [format "pin_capacitance_ff rv/A %.6f" [expr {$pin_farad * 1e15}]]
puts [format "elmore_ps v %.6f" [expr {$elmore * 1e12}]]

# Read the SPEF again as if it held the pin capacitance. OpenSTA then leaves
# the receiver pin out of the Elmore delay, and the difference over that pin
# capacitance is the resistance from driver to receiver.
read_spef -pin_cap_included $::env(SPEF)
sta::find_delays
set bare [sta::find_elmore $driver $load rise max]
puts [format "elmore_without_pin_ps v %.6f" [expr {$bare * 1e12}]]
puts [format "resistance_kohm v %.6f" [expr {($elmore - $bare) / $pin_farad / 1e3}]]
