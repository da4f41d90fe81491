* ISLET coupled ladder @NET@ driven by an ideal ramp
.param slew=@SLEW@ load=@LOAD@
@LADDER@
* 10-90 time equal to slew
vin vnear 0 pwl(0 0 10p 0 {10p+slew*1.25} @VDD@)
va1 a1near 0 0
va2 a2near 0 0
xnet vnear vfar a1near a1far a2near a2far @SUBCKT@
cv vfar 0 {load}
ca1 a1far 0 {load}
ca2 a2far 0 {load}
.save v(vnear) v(vfar)
.end
