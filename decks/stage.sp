* ISLET stage @CELL@ @ARC@ on net @NET@, mode @MODE@, corner @CORNER@
@INCLUDES@
.param slew=20p t2=1n

* supplies
vdd vdd 0 @VDD@
vss vss 0 0

* victim input: straight ramps up, then down at t2, 10-90 time equal to slew
vin in 0 pwl(0 0 @T1@ 0 {@T1@+slew*@RISE_SCALE@} @VDD@ {t2} @VDD@ {t2+slew*@FALL_SCALE@} 0)

* aggressor inputs follow the victim input as the mode says
@AGGRESSORS@

* drivers with their side inputs tied
@DRIVERS@

* coupled wire of the net
@LADDER@
xnet v_near v_far a1_near a1_far a2_near a2_far stage_wire

* receivers on every far end, outputs left open so that the three lines are loaded alike
@RECEIVERS@

* levels of every line before the first edge, for the operating point
@NODESET@

.save v(in) v(v_far)
.end
