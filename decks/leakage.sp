* ISLET leakage @CELL@ at @CORNER@
.include "@MODEL@"
.include "@NETLIST@"
.param @LEVELS@
.temp @TEMP@

vdd vdd 0 @VDD@
vss vss 0 0
@INPUTS@
xdut @PORTS@ @CELL@
.save i(vdd)
.end
