==============
The ring bench
==============

Use case 1 measures how much a net's coupling capacitance changes when its
neighbours switch. It follows the test-pattern method of "Variation of
Coupling Capacitance for Interconnect Lines of CMOSFETs" (sections II and
III). A ring oscillator of five inverting stages of the cell under test is
built on a coupled net, and its period is measured with the neighbours quiet,
switching with the victim and switching against it. ``islet ring`` runs the
seven cases of a ring, turns their stage delays into the coupling figures
of the method (C1, dCc/Cc, Ceff and the Miller factor k), and holds each
figure to ngspice by two further sets of rings.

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
     - receiver copy on the aggressor's far end ``af<k>_<j>``, driving
       ``ro<k>_<j>`` (for BUFx4f an INVx1 driving ``ri<k>_<j>`` and a BUFx4f
       copy ``xb<k>_<j>`` driving ``ro<k>_<j>``)
   * - ``xw<k>_<j>``
     - the wire that the aggressor's receiver drives, subcircuit
       ``ring_load``, from ``ro<k>_<j>`` to ``rf<k>_<j>``
   * - ``xe<k>_<j>``
     - a receiver copy of its own on ``rf<k>_<j>``, output open
   * - ``vdd``, ``vss``
     - supplies at the corner's nominal voltage and 0 V

Each aggressor line is loaded as a line of an equal bus switching in the
same mode, so that its edge keeps step with the victim's. Its outer side
carries the grounded Miller equivalent of an outer neighbour, and its
receiver drives a copy of the victim's wire whose coupling is grounded at the
same equivalent. The victim's receiver drives the next stage's wire, so a
receiver left open would have a smaller input capacitance through its
gate-drain overlap, and an aggressor with a neighbour on one side only would
see less load than the victim.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Case
     - Outer side of each aggressor
     - Wire driven by each aggressor's receiver
   * - ``in``
     - nothing
     - Cg only
   * - ``anti``
     - grounded 2 Cc
     - Cg + 4 Cc
   * - ``quiet``
     - grounded Cc
     - Cg + 2 Cc

The outer capacitors are placed node by node, each the mode's multiple of the
coupling capacitor that ties that aggressor node to the victim.
``RingDeck`` tests read the deck of each mode and sum these capacitors
against the SPEF's own totals.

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

The method
==========

Once the seven cases have run, ``islet ring`` derives the coupling figures
of each ring in the steps below. Every step after the first is a batch of
rings through the same pool, and every division checks its denominator, so a
zero or negative one fails its point instead of giving an infinite figure.

C1 from the length sweeps
-------------------------

C1 is the share of the wire's delay that its coupling capacitance causes.
The net's driver, receiver, layer, spacing and section count are generated
again at 10, 20, 40 and 80 um, and at twice the longest length until the
sweep reaches the net's own length. A length past the driver's limit is left
out, and three lengths are needed. Each length is run twice with the victim
alone: with the coupling part alone, grounded (case ``cc``), and with the
coupling and ground parts together (Tp). C1 is the slope of stage delay
against length of the first sweep over that of the second, both fitted by
least squares. It must lie within 0.05 of the layer model's share,
2 Cc / (2 Cc + Cg) at the net's spacing, which catches a swapped or doubled
part.

The method assumes that the wire's resistance is small against the driver's
on-resistance, so that the stage delay is linear in length. A sweep whose
worst point lies more than 2% of its delay off the fitted line is listed as
a finding with the ratio of the net's wire resistance to the driver's
on-resistance. Ron is fitted from the Tp sweep as
TD = T + 0.7 Ron C L + 0.4 R C L\ :sup:`2`, with R and C the wire's figures
per um, so the receiver's pin term stays in Ron.

Miller factors
--------------

For each crossed case (quiet, in and anti) the change of coupling is

   dCc/Cc = \|T - Tp\| / ((Tp - T0) x C1)

and the Miller factor is k = Ceff / Cc = 1 - dCc/Cc when the case is faster
than Tp and 1 + dCc/Cc when it is slower. Ceff is k times the victim's
coupling to both aggressors. The driver-held quiet case has its own k,
measured against the grounded Tp like the others, because its aggressor far
ends move with the victim.

Grounded Ceff rings
-------------------

Each Miller factor is held to ngspice by a ring of the victim alone whose
coupling capacitors are grounded at k times their value (case ``k``). Its
stage delay must match the crossed delay within 5% or 2 ps, whichever is
larger. Each victim node is placed as one grounded capacitor, its ground part
plus k times its coupling, so that a negative k gives a node that is checked:
a node below zero is refused by name. A k below the lowest feasible value
(below) is not run, and its point fails and is listed as a finding.

Bisection
---------

A bisection on the grounded factor k finds the value that reproduces each
crossed delay, and its dCc/Cc must lie within 0.05 of the formula's. The
bracket runs from the lowest feasible k, which leaves the victim's tightest
node at zero capacitance (-Cg / Cc of that node, about -0.11 at 0.018 um and
-0.25 at 0.036 um), to 4. Both ends are run first and must straddle the
target. A target below the delay at the lowest feasible k is listed as a
finding (the crossed case is faster than any grounded load can make the
victim), and one above the top is unbracketed. Each step then runs the
midpoint, until a delay lies within 0.005 x (Tp - T0) x C1 of the target,
which is 0.005 in dCc/Cc and takes eight or nine steps. Forty steps without
that fail the point. A finer stop would be meaningless, because the period
check leaves up to 0.1% of settling error in each delay.

Judged points
-------------

Each ring has seven gated points: C1, three grounded Ceff rings and three
bisections. A point that is refused, unbracketed, out of steps or whose rings
failed counts as failed, never as a pass, and the bench prints how many
points were judged, so that a row holds them to seven.

Miller factors for table QA
---------------------------

k is measured on tuning nets only. ``islet ring`` refuses the method on a net
whose role is holdout (its rings alone run with ``--case``), and writes
``build/reports/miller.csv`` with one row per cell, flavour, corner, layer,
spacing, length and mode. Table QA takes k for a net from the rows of its own
cell, flavour, corner, layer, spacing and mode: linearly in length between
the two nearest measured lengths, and the nearest measured length's k outside
them. A key with no row is an error.

Findings
--------

A finding is printed at the end of the run as ``ring: finding:`` and does not
fail the ring. A Miller factor that misses a limit is printed as
``ring: left out of miller.csv:`` and is not written, so table QA never takes
it. The run of both CI ring nets at commit 131f968 (``reports/ring.md``)
listed these.

.. list-table::
   :header-rows: 1
   :widths: 26 10 64

   * - Net
     - Corner
     - Finding and reason
   * - ``INVx1_R_M2_s18_l40``
     - TT, FF, SS
     - The Tp sweep departs from its line by 9.7%, 13.7% and 6.2% at
       10 um, with Rwire/Ron of 0.19, 0.28 and 0.12. The wire's 1.85 kohm
       is not small against the driver's on-resistance, which the method
       assumes.
   * - ``INVx1_R_M2_s36_l40``
     - TT, FF, SS
     - The same, 8.0%, 11.2% and 5.1% at 10 um, with Rwire/Ron of 0.18,
       0.28 and 0.11.
   * - ``INVx1_R_M2_s36_l40``
     - FF
     - The in-phase and anti-phase factors are left out of ``miller.csv``:
       the formula's k lies 0.056 and 0.052 from the bisection's. The
       wire's resistance in front of the receiver adds about 1 ps to
       (Tp - T0) that does not scale with the coupling, which at FF is 5%
       of the coupling's delay.
   * - ``INVx1_R_M2_s36_l80``
     - TT, FF, SS
     - The Tp sweep departs as on the 40 um net, with Rwire/Ron of 0.37,
       0.56 and 0.23. The in-phase factor is left out of ``miller.csv``:
       its grounded Ceff ring lies 2.06 to 2.08 ps from the crossed ring,
       past the 2 ps bound, because the resistance term doubles with the
       length.
   * - ``NAND2xp5_R_M2_s18_l20``, ``NAND2xp5_R_M2_s18_l40``
     - TT, FF, SS
     - The Tp sweep departs from its line by 5.9%, 8.5% and 3.7% at 10 um,
       with Rwire/Ron of 0.04 to 0.20.

No target lay below the feasible range, and no sweep length was past the
driver's limit. The last three rows come from ``islet ring`` over every
tuning net at the same commit (``reports/ring.md``, section Miller factors
for table QA).

The tuning nets of the other CI drivers, run by ``islet ring`` over every
tuning net at commit db6d249, left out more factors. At 0.036 um the
in-phase and anti-phase factors of INVx1_L at FF and of INVx1_SL at TT and
FF lie 0.053 to 0.073 from the bisection's, past the 0.05 limit, for the
same resistance term as INVx1_R. The XOR2xp5_R rings at FF stop on the simulator's warning that
dynamic gmin stepping failed in the quiet and in-phase cases, and at SS on
0.018 um the anti-phase, 2Cc and one grounded ring have not settled after
four runs. Each stands on ``signoff/pending`` (``ring:miller_s36_bisection``,
``ring:xor2_ff_gmin``, ``ring:xor2_ss_settle``), and table QA fails the
points of the keys that have no factor.

Running it
==========

``islet ring`` runs the seven cases and the method on each ring::

   build/bin/islet ring --cell INVx1_ASAP7_75t_R --net INVx1_R_M2_s18_l40 --corner TT

Without ``--net`` it takes every tuning net of ``tests/cases/index.csv``, and
without ``--cell`` each net's own driver, so ``build/bin/islet ring`` alone
writes the Miller factors of every driver that the nets use. With ``--case``
it runs the cases named and no method. A ring whose stage delay the method
already expects (a sweep length, a grounded factor) starts with a run long
enough for its settling and window, and may run up to 20 of its periods.
Every ring is one job of the engine,
so the cache and the workers serve it, and the progress names each phase and
each run. The command prints a table of the rings and one of the figures, and
writes three reports beside ``--csv`` (default ``build/reports``).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Report
     - Content
   * - ``ring.csv``
     - every ring run: the ring (cell, output, corner), the net and its
       layer, spacing and length, the case and its k, the stage delay and
       period, the window's spread, the runs and the last run's length, the
       quiet far end, and ``ok`` or ``failed`` with the reason
   * - ``coupling.csv``
     - one row per ring and crossed case: T0, Tp, 2Cc and 0, C1 and the
       layer model's share, the crossed delay, dCc/Cc, k, Ceff in fF, the
       grounded Ceff ring with its error and bound, the bisected k with its
       steps and state, and the point's status with the reason
   * - ``miller.csv``
     - the Miller factors for table QA (above)

Findings and failed points are printed at the end of the progress, one line
each. A net that is not in the index is refused by name. When the net's layer
is not modelled (M4, for example), the message gives the layer model's reason.

Sign-off
========

With ``--bench`` the command prints the figures of one ring as
``name = number`` and exits non-zero when a ring or a point failed.
``signoff`` runs it at every corner through the benches ``ring_m2`` (40 um of
M2 at 0.018 um) and ``ring_m2w`` (40 um of M2 at 0.036 um) of
``signoff/ci.toml``. Each bench passes signoff's model header and cell
netlist with ``--header`` and ``--netlist``, and gives every corner its own
build folder (``--build build/ring_m2-$SIGNOFF_CORNER``), because signoff
runs the corners at once and a run locks its build folder. ISLET includes
that netlist as it is, and it includes the kit stage's copy of the header's
model card, after checking that the header names the kit's card of that
corner and its temperature. The raw card holds four parameters that the OSDI
model does not know, and the engine fails a point on the warnings they give.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Content
   * - ``t0_ps``, ``tp_ps``, ``quiet_ps``, ``in_ps``, ``anti_ps``,
       ``twice_cc_ps``, ``no_cc_ps``
     - stage delays of the seven cases
   * - ``tp_minus_in_ps``, ``anti_minus_tp_ps``
     - the phase order; both must be positive
   * - ``in_over_no_cc_pct``, ``anti_over_twice_cc_pct``,
       ``anti_exceeds_twice_cc``
     - the in-phase ring against the ring with no coupling, and the
       anti-phase ring against the 2Cc ring (reported, not required)
   * - ``quiet_far_end_mv``
     - far-end rise of a quiet aggressor
   * - ``failed_points``, ``judged_rings``
     - rings of the seven cases that failed, and those measured
   * - ``c1``, ``c1_model``, ``c1_error``
     - C1 from the sweeps, the layer model's share and their distance
   * - ``sweep_worst_residual_pct``, ``rwire_over_ron``
     - linearity of the sweeps
   * - ``dcc_MODE``, ``k_MODE``, ``ceff_MODE_ff``
     - the Miller figures of quiet, in and anti
   * - ``reproduction_MODE_ps``, ``reproduction_MODE_pct``,
       ``reproduction_worst_of_bound``
     - grounded Ceff ring less the crossed ring, and the worst error over its
       bound of 5% or 2 ps
   * - ``bisected_dcc_MODE``, ``bisection_MODE_difference``,
       ``bisection_MODE_steps``, ``bisection_worst_difference``
     - the bisection's dCc/Cc, its distance from the formula's k, its steps,
       and the worst distance
   * - ``method_failed_points``, ``method_judged_points``
     - gated points that failed, and those judged, of seven
   * - ``method_rings``, ``method_failed_rings``, ``findings``
     - rings run for the method, those that failed, and findings listed

The rows ``ring_m2_*`` and ``ring_m2w_*`` hold both rings: the phase order,
no failed ring, seven rings judged, ``c1_share`` (0.05), ``ceff_reproduction``
(1 over the bound), ``bisection`` (0.05), no failed point and seven points
judged. Two planted faults guard them. ``tests/faults/ring_phase_swapped.patch``
swaps the in-phase and anti-phase sources, and ``ring_m2_in_below_tp`` must
fail on it. ``tests/faults/c1_forced_one.patch`` forces C1 to 1, and
``ring_m2w_c1_share`` must fail on it, because the share at 0.036 um is 0.80.
Each fault's build configures a fresh build folder inside the copy, so the
patched source is compiled, and the bench runs the copy's own
``build/bin/islet``. The compiler runs through ccache with its cache in
``build/ccache``, which the copy holds too, so the copy compiles only the
patched file and takes the rest from the cache.

The figures of the CI rings at each corner are in ``reports/ring.md``.
