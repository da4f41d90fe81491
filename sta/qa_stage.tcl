# Stage arrivals on grounded SPEFs
foreach name {LIBS NETLIST DESIGN MODES SPEFS SLEWS_PS INPUT_PORT DRIVER_PIN RECEIVER_PIN} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "environment variable $name is not set"
  }
}
set modes [split $::env(MODES) " "]
set spefs [split $::env(SPEFS) "\n"]
set slews [split $::env(SLEWS_PS) " "]
if {[llength $modes] != [llength $spefs]} {
  error "[llength $modes] modes for [llength $spefs] SPEF files"
}

# read the libraries and link the stage
foreach library [split $::env(LIBS) "\n"] {
  read_liberty $library
}
read_verilog $::env(NETLIST)
link_design $::env(DESIGN)
set_cmd_units -time ps -capacitance fF -resistance kOhm

# find the port and pins
set input [get_ports -quiet $::env(INPUT_PORT)]
set driver [get_pins -quiet $::env(DRIVER_PIN)]
set receiver [get_pins -quiet $::env(RECEIVER_PIN)]
foreach {object name} [list $input $::env(INPUT_PORT) $driver $::env(DRIVER_PIN) $receiver $::env(RECEIVER_PIN)] {
  if {[llength $object] != 1} {
    error "design $::env(DESIGN) has no port or pin $name"
  }
}

# Time the stage before any arrival is read, because OpenSTA 3.1 crashes
# when get_property asks for an arrival before the timing graph exists.
sta::find_timing

foreach mode $modes spef $spefs {
  # Read the grounded SPEF with no reduction factor. A later read_spef
  # replaces the parasitics of the nets it names.
  read_spef $spef

  # check that the driver's net is annotated through to every load
  sta::redirect_string_begin
  report_parasitic_annotation -report_unannotated
  set annotation [sta::redirect_string_end]
  if {![regexp {Found (\d+) partially unannotated} $annotation -> partial] || $partial != 0} {
    error "mode $mode: the SPEF leaves a load of some net unconnected\n$annotation"
  }
  foreach line [split $annotation "\n"] {
    if {[string trim $line] eq $::env(DRIVER_PIN)} {
      error "mode $mode: the SPEF does not annotate the net of $::env(DRIVER_PIN)"
    }
  }
  puts "annotated $mode"

  # report each slew and receiver-pin edge
  set index 0
  foreach slew $slews {
    set_input_transition $slew $input
    sta::find_timing
    foreach edge {rise fall} {
      set at_receiver [get_property $receiver arrival_max_$edge]
      set at_driver [get_property $driver arrival_max_$edge]
      puts "arrival $mode $index $slew $edge $at_receiver $at_driver"
    }
    incr index
  }
}
puts "done [llength $modes] modes, [llength $slews] slews"
