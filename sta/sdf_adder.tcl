# SDF of the mapped adder, written and read back by OpenSTA
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design adder4

# a 20 ps ramp into every input and 2 fF on every output, in library units
set_input_transition 20 [all_inputs]
set_load 2 [all_outputs]

write_sdf -no_timestamp -no_version $::env(SDF)
read_sdf $::env(SDF)
report_annotated_delay
