* ISLET timing arc @CELL@ @INPUT@ to @OUTPUT@ at @CORNER@
.include "@MODEL@"
.include "@NETLIST@"
.param slew=20p load=1f t2=500p
.temp @TEMP@

* supply and straight input ramps, 10-90 time equal to slew
vdd vdd 0 @VDD@
vss vss 0 0
vin @INPUT_NODE@ 0 pwl(0 0 @T1@ 0 {@T1@+slew*@RISE_SCALE@} @VDD@ {t2} @VDD@ {t2+slew*@FALL_SCALE@} 0)
@SIDE@
xdut @PORTS@ @CELL@
cload @OUTPUT_NODE@ 0 {load}
@OTHER_LOADS@
.save v(@INPUT_NODE@) v(@OUTPUT_NODE@) i(vdd) i(vin)
.end
