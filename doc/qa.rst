=============
Table QA
=============

Use case 2 asks how far a cell's table delay is from ngspice once the cell
drives a resistive, coupled net. ``islet qa`` times each arc of a net's
driver, at each corner and with the two neighbouring lines quiet, switching
with the victim and switching against it, by three methods, and holds each
to a direct ngspice run of the whole stage. The delay is taken from the
driver's input to the receiver's pin, each at its 50% point.

The methods
===========

.. list-table::
   :header-rows: 1
   :widths: 18 36 46

   * - Method
     - Cell model
     - Wire model
   * - ``nldm_elmore``
     - the kit's shipped table at the input slew and the lumped load
       Cg + 2k Cc + Cpin
     - Elmore delay from the driver pin to the receiver pin of the same
       grounded net, each node holding Cg + k Cc per side
   * - ``sta``
     - ISLET's own Liberty
     - OpenSTA (``dmp_ceff_elmore``) on a SPEF of the net with its coupling
       already grounded and scaled
   * - ``nldm_elmore_k1``
     - as ``nldm_elmore`` with k = 1, the plain lumped load of a flow
       without crosstalk
     - as ``nldm_elmore`` with k = 1
   * - direct (reference)
     - transistor netlists of the driver and the receiver
     - the full coupled ladder with both aggressors driven

k is the Miller factor of the mode, from ``build/reports/miller.csv`` as
``islet ring`` writes it (see `The ring bench <ring.rst>`__). The quiet mode
takes the driver-held factor, and the in-phase and anti-phase modes take
their own. A net takes the factor of its own cell, flavour, corner, layer,
spacing and mode, linear in length between the two nearest tuning lengths
and the nearest one's outside them. Factors are measured on tuning nets
only, so a holdout net is never read by a step that sets a value. A mode
whose key has no factor fails its ``nldm_elmore`` and ``sta`` points with
the reason ``no Miller factor``.

The ``nldm_elmore_k1`` rows are findings only. They show what a lumped load
that ignores the switching does, and they never enter a median.

The shipped tables are read for comparison only and are never written out.
A shipped method takes the receiver's ``rise_capacitance`` for a rising pin
and ``fall_capacitance`` for a falling one, as OpenSTA does.

The direct reference
====================

One deck holds the stage (template ``decks/stage.sp``). The driver is the
cell under test with its side inputs tied to the levels of the arc, driven
by a ramp that rises and then falls, each edge with the point's slew between
the corner's Liberty slew thresholds. The victim wire is the net's coupled
ladder, and its far end drives the receiver's pin. Each aggressor is driven
by a copy of the driver with the same side inputs, fed by an ideal source
that follows the victim driver's input (in phase), its complement (anti
phase), or a level that holds the aggressor low (quiet), as in the ring of
use case 1. Each aggressor's far end carries a copy of the receiver, and
every receiver output is left open, so that the three lines are loaded
alike. The aggressors' outer sides carry the grounded Miller equivalent of
an outer neighbour of the same bus: nothing in phase, 2 Cc against, Cc
quiet.

The operating point starts from the level that every line and receiver
output holds before the first edge (a ``.nodeset``). Without it, BSIM-CMG
leaves a singular matrix at the first Newton step of some stages at SS, and
the warning that ngspice prints before gmin stepping recovers would fail the
point. On the two stages that warned, a batch run of the same deck with and
without it gave the same receiver crossing to five digits
(``DirectSim.StageThatWarnedAtItsOperatingPointRuns`` runs one of them).

The delay is measured from the driver input's threshold crossing to the
receiver pin's, and the receiver pin's slew between the corner's slew
thresholds, for the rising and the falling pin. A point whose receiver pin
has not settled before the next input edge or at the end of the run fails,
never measured.

OpenSTA
=======

For each mode with a factor, ``islet qa`` writes a SPEF of the victim net
alone in which every node holds its ground capacitance plus k times each
coupling capacitor at that node. OpenSTA reads it with no reduction factor,
because ``read_spef`` refuses a negative one. A node that would fall below
zero is refused by name, and its points fail. The stage's Verilog ties the
driver's side inputs to constants, so that OpenSTA times exactly the
conditional arc whose ``when`` holds. ``sta/qa_stage.tcl`` sets the input
transition on the stage's input port and reports the arrival at the
receiver pin. Any warning or error in OpenSTA's log fails every point of
that run.

Tables and their range
======================

A lookup outside a table's range fails that method's point, and the point is
listed. It is never extrapolated. The shipped method is held to the shipped
table at the input slew and the lumped load of the mode. OpenSTA extrapolates
silently, so ``islet qa`` holds each ``sta`` point to ISLET's own table at
the input slew and the net's whole grounded load, which bounds the effective
capacitance OpenSTA uses.

Errors and findings
===================

The signed error of a method is its delay minus the direct ngspice delay,
in ps and in percent of the direct delay. ``build/reports/qa.csv`` holds
every point of every method. ``build/reports/qa_findings.csv`` lists the
points that call for an action, with the cell, flavour, corner, arc, net,
mode, method and signed error. The first rule that applies gives the action.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Rule
     - Action
   * - the point failed at a table's edge
     - ``outside the shipped table`` or ``outside the ISLET table``
   * - the mode's key has no factor in ``miller.csv``
     - ``no Miller factor``
   * - any other failed point
     - ``failed point, see the reason`` (the reason is in ``qa.csv``)
   * - k above 2
     - ``Miller factor above 2``
   * - a ``nldm_elmore_k1`` row
     - ``needs the mode's Miller factor, k = 1 understates`` below -25%,
       ``... overstates`` above +25%, else ``k = 1 within the bound``
   * - error above +25%
     - ``needs Ceff, lumped load overstates``
   * - error below -25%
     - ``lumped load understates``

The 25% is the specification's median bound of the shipped method.

The figures of a run
====================

At the end of a run, ``islet qa`` prints, for the holdout nets, the median
of the absolute percent errors and the greatest absolute error of each
method, by corner and mode and over all modes of a corner. Errors of
opposite sign never cancel in the median, and the worst keeps its sign in
the table. It writes PNG histograms of the signed errors of the holdout
nets, one per method with a series per flavour
(``qa_error_METHOD.png``) and one per flavour with a series per method
(``qa_error_flavour_F.png``), beside ``qa.csv``. gnuplot draws them, and a
run whose gnuplot fails or is missing fails.

Running it
==========

``islet qa`` needs the Miller factors and ISLET's Liberty:

.. code-block:: sh

   build/bin/islet ring                  # every tuning net: build/reports/miller.csv
   build/bin/islet char --sample ci      # build/lib/CORNER/islet_FLAVOUR_CORNER.lib
   build/bin/islet qa                    # every net of tests/cases

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Option
     - Meaning
   * - ``--net NAME``
     - a net of the cases folder, repeatable (default: every net)
   * - ``--cell NAME``
     - only the nets that this cell drives
   * - ``--corner C``
     - a corner, repeatable (default: the configuration's)
   * - ``--miller FILE``
     - the Miller factors (default ``build/reports/miller.csv``)
   * - ``--libraries DIR``
     - ISLET's Liberty folder (default ``build/lib``)
   * - ``--csv FILE``
     - the report; the findings and histograms go beside it
   * - ``--bench``
     - print the holdout figures of one corner as ``name = number``

The input slews are the ``[qa] slews_ps`` of ``islet.toml``, and each must
lie on the driver's table axis.

Sign-off
========

With ``--bench`` the command prints the figures of the holdout nets of one
corner as ``name = number`` and exits non-zero when a point failed.
``signoff`` runs it at every corner through the bench ``qa`` of
``signoff/ci.toml``. The bench first runs ``islet ring`` on the tuning nets
of its drivers at that corner, so that every factor comes from a tuning net
and has passed the ring's checks, and then times seven holdout nets:
INVx1 in R, L and SL at 0.018 um and NAND2xp5_R at 0.036 um. Each of them
lies within the shipped table in every mode, and its driver has every factor
at every corner. The bench passes signoff's model header and cell netlist to
both commands and reads ISLET's Liberty from ``build/lib``, which
``make char-ci`` wrote before.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Content
   * - ``nldm_elmore_median_abs_pct``
     - median absolute error of the shipped table with Elmore over every
       mode; the row ``qa_nldm_elmore_median`` holds it within 25%
   * - ``METHOD_median_abs_pct_MODE``, ``METHOD_worst_abs_pct[_MODE]``
     - median and greatest absolute error of each method, over every mode
       and per mode (reported)
   * - ``failed_points``
     - points with no factor, outside a table, refused by OpenSTA or whose
       direct run failed; the row ``qa_failed_points`` holds it to zero
   * - ``judged_points``
     - points with both delays; the row ``qa_judged_points`` holds it to
       the 486 that the seven nets plan

The figures of a full run over every net of ``tests/cases``, and of the
bench's nets within it, are in ``reports/qa.md``.
