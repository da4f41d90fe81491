# Map the test adder onto one Liberty file (LIB) and write its statistics (OUT)
yosys read_liberty -lib $::env(LIB)
yosys read_verilog tests/cases/adder4.v
yosys synth -flatten -top adder4
yosys abc -liberty $::env(LIB)
yosys opt_clean
yosys tee -q -o $::env(OUT) stat
