# Map the test adder onto one Liberty file (LIB) and write its statistics (OUT)
# and its netlist (NETLIST).
# ABC refuses a library of fewer than three cell classes, so such a library
# (FLAVOUR set) gets NAND and NOT gates from ABC and a techmap onto its cells.
yosys read_liberty -lib $::env(LIB)
yosys read_verilog tests/cases/adder4.v
yosys synth -flatten -top adder4
if {[info exists ::env(FLAVOUR)]} {
  yosys abc -g NAND
  yosys techmap -D FLAVOUR=$::env(FLAVOUR) -map yosys/nand_not_map.v
} else {
  # ABC's default script ends in &nf, buffering and sizing, and it crashes
  # (status B) on a library without a buffer, such as the CI sample's R
  # flavour, so the classic mapper is used
  yosys abc -liberty $::env(LIB) -script "+strash;dch,-f;map"
}
yosys opt_clean
yosys tee -q -o $::env(OUT) stat
yosys write_verilog -noattr $::env(NETLIST)
