==============
The ring bench
==============

Use case 1 measures how much a net's coupling capacitance changes when its
neighbours switch. It follows the test-pattern method of "Variation of
Coupling Capacitance for Interconnect Lines of CMOSFETs" (sections II and
III). A ring oscillator of five inverting stages of the cell under test is
built on a coupled net, and its period is measured with the neighbours quiet,
switching with the victim and switching against it. ``islet ring`` runs the
seven cases of one ring and reports their stage delays. The coupling figures
that follow from them (C1, dCc/Cc, Ceff and the Miller factors) are not built
yet and stand on the pending list.

The circuit
===========

Each stage drives one victim wire, the coupled ladder of a net from
``tests/cases``, and the far end of that wire is the next stage's input. The
two aggressor wires of the same net run beside it. Each aggressor is driven
by a copy of the victim's driver cell, and its far end carries a copy of the
victim's receiver. The copies take their input from an ideal behavioural
source that reads the victim driver's own input pin, so the copies load
nothing and the ring is the same circuit in every case.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Node or element
     - Role
   * - ``in<k>``
     - input of stage k and far end of the previous stage's victim wire
   * - ``xd<k>``
     - driver of stage k, the cell under test, from ``in<k>`` (or
       ``mid<k>``) to ``out<k>``
   * - ``xp<k>``, ``mid<k>``
     - BUFx4f rings only: the INVx1 of the same flavour ahead of the driver,
       and its output
   * - ``out<k>``
     - near end of the victim wire
   * - ``xl<k>``
     - the wire, subcircuit ``ring_wire`` made from the net's SPEF
   * - ``ag<k>_<j>``
     - input of aggressor j's driver copy
   * - ``bag<k>_<j>``
     - behavioural source on ``ag<k>_<j>``: ``v(in<k>)`` in phase, VDD less
       ``v(in<k>)`` against it (``mid<k>`` for BUFx4f)
   * - ``vag<k>_<j>``
     - DC source on ``ag<k>_<j>`` for quiet aggressors, at the input level
       that drives the aggressor low
   * - ``xa<k>_<j>``
     - aggressor driver copy, from ``ag<k>_<j>`` to the near end ``an<k>_<j>``
   * - ``xr<k>_<j>``
     - receiver copy on the aggressor's far end ``af<k>_<j>``, output open
   * - ``vdd``, ``vss``
     - supplies at the corner's nominal voltage and 0 V

Side inputs are tied to their non-controlling levels, and an output that the
ring does not use is left open.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Cell kind
     - Switching pin
     - Other inputs
   * - INVx1
     - A to Y
     - none
   * - BUFx4f
     - A to Y
     - none; an INVx1 ahead makes the stage inverting
   * - NAND2xp5
     - A to Y
     - B = 1
   * - AOI22xp5
     - A1 to Y
     - A2 = 1, B1 = B2 = 0
   * - XOR2xp5
     - A to Y
     - B = 1
   * - FAx1
     - A to CON, and A to SN
     - B = 1, CI = 0 for CON; B = CI = 0 for SN (two rings)

Before a deck is written, the stage is checked against the cell's Liberty
function, so that a side input at a controlling level is refused by name.

The seven cases
===============

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Case
     - Wire
     - Aggressors
   * - ``T0``
     - none, each output tied to the next input
     - none
   * - ``Tp``
     - the victim alone, its coupling capacitors tied to ground
     - none (ideal quiet)
   * - ``quiet``
     - full coupled ladder
     - held low by their drivers through their own wire
   * - ``in``
     - full coupled ladder
     - switching with the victim
   * - ``anti``
     - full coupled ladder
     - switching against the victim
   * - ``2Cc``
     - the victim alone, each coupling capacitor tied to ground at twice its
       value
     - none
   * - ``0``
     - the victim alone, coupling capacitors removed
     - none

Tp is the reference of the method, so its coupling is grounded. The quiet
case is not a ground, because the aggressor far ends move when the victim
switches. ``islet ring`` reports how far the far end of one quiet aggressor
rises (``quiet_far_end_mv``).

Measuring the stage delay
=========================

The ring starts from ``.ic v(in0)=0``. The period is taken from the rising
crossings of ``in0`` at half the supply, counted from the end of the first
full swing (the first time ``in0`` has been within 10% of both rails). Two
periods are skipped, and the next three must agree within 0.1% of their
mean. If they do not, the window moves on one period at a time. The stage
delay is the mean period of the window over twice the stage count.

A ring that has not settled by the end of its run is run again for longer:
twice the last run, or the length that its last period asks for, whichever is
longer. The first run is 2 ns, and a ring has at most four runs (16 ns at
most). A ring that has not settled after the fourth run is a failed point,
never a result.

The maximum time step is 1 ps, and 0.5 ps for T0, whose edges last only a
few ps. ``RingSim.HalvingTheStepMovesNoStageDelay`` halves both and requires
every stage delay of T0, Tp and the in-phase case to move by less than 0.1%.

``RingSim.T0AgreesWithTheLibraryAtTheRingsOwnSlew`` compares T0 with ISLET's
own INVx1_R Liberty at TT. The stage's fall and rise delays are read from
``cell_fall`` and ``cell_rise`` at the ring's own measured input slews and
the next stage's pin capacitance, extrapolated below the table's smallest
load. The ramp tables read at the 10 to 90% slew of a ring edge sit about 9%
above the ring, because a ring edge is steeper around its middle than a ramp
of the same slew. The test holds each edge and the stage within 10%, which
catches a factor of two in the period-to-delay step. It cannot catch a rise
and fall swap at this point (pending row ``test:ring_t0_rise_fall_swap``).

Running it
==========

``islet ring`` needs the cell, one or more nets of ``tests/cases`` and,
optionally, the corners and cases::

   build/bin/islet ring --cell INVx1_ASAP7_75t_R --net INVx1_R_M2_s18_l40 --corner TT

Every case of every ring is one job of the engine, so the cache and the
workers serve it, and a long run prints its progress. The command prints a
table and writes ``build/reports/ring.csv``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Column
     - Content
   * - ``cell``, ``output``, ``corner``
     - the ring
   * - ``net``, ``layer``, ``spacing_um``, ``length_um``
     - the net, from ``tests/cases/index.csv``
   * - ``case``
     - one of the seven cases
   * - ``stage_delay_ps``, ``period_ps``
     - the measured figures, empty for a failed ring
   * - ``window_spread``
     - spread of the window's three periods over their mean
   * - ``runs``, ``tstop_ns``
     - runs of the ring and the length of the last one
   * - ``quiet_far_end_mv``
     - quiet case only: the highest far-end voltage of one aggressor
   * - ``status``, ``reason``
     - ``ok`` or ``failed``, and why

A net that is not in the index is refused by name. When the net's layer is
not modelled (M4, for example), the message gives the layer model's reason.

Sign-off
========

With ``--bench`` the command prints the figures of one ring as
``name = number`` and exits non-zero when any case failed. ``signoff`` runs
it at every corner through the benches ``ring_m2`` and ``ring_m4`` of
``signoff/ci.toml``. Each bench passes signoff's model header and cell
netlist with ``--header`` and ``--netlist``. ``signoff`` runs the three
corners at once, so each bench gives every corner its own build folder with
``--build build/ring_m2-$SIGNOFF_CORNER`` (``ring_m4`` likewise), because a
run locks its build folder and refuses a second run on it. ISLET includes that netlist as it
is, and it includes the kit stage's copy of the header's model card, after
checking that the header names the kit's card of that corner and its
temperature. The raw card holds four parameters that the OSDI model does not
know, and the engine fails a point on the warnings they give.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Content
   * - ``t0_ps``, ``tp_ps``, ``quiet_ps``, ``in_ps``, ``anti_ps``,
       ``twice_cc_ps``, ``no_cc_ps``
     - stage delays of the seven cases
   * - ``tp_minus_in_ps``, ``anti_minus_tp_ps``
     - the phase order; both must be positive
   * - ``quiet_far_end_mv``
     - far-end rise of a quiet aggressor
   * - ``failed_points``
     - rings that failed or did not settle
   * - ``judged_rings``
     - rings measured; the specification rows require all seven

The rows ``ring_m2_*`` hold the M2 ring. The M4 ring cannot be built while
M4 is not modelled, so its rows ``ring_m4_*`` stand on the pending list. The
fault ``tests/faults/ring_phase_swapped.patch`` swaps the in-phase and
anti-phase sources in a copy of the project, and the row
``ring_m2_in_below_tp`` must fail on it. Its build configures a fresh build
folder inside the copy, so the patched source is compiled, and the bench runs
the copy's own ``build/bin/islet``.

The stage delays of the CI rings at each corner are in ``reports/ring.md``.
