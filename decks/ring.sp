* ISLET ring of @CELL@ @OUTPUT@, case @CASE@, net @NET@, corner @CORNER@
@INCLUDES@

* supplies
vdd vdd 0 @VDD@
vss vss 0 0

* wire of every stage
@LADDER@

* wire driven by every aggressor receiver
@LOAD@

* stage k: driver xd<k> from in<k> to the wire's near end out<k>, whose far
* end is in<k+1>; aggressor drivers xa<k>_<j> fed from the victim driver's
* own input, receivers xr<k>_<j> on the aggressor far ends af<k>_<j>, each
* driving a wire xw<k>_<j> that ends on a receiver xe<k>_<j> of its own
@STAGES@

* start from one node held low
.ic v(in0)=0
.save v(in0) @SAVES@
.end
