===================
Reading the results
===================

A characterisation run leaves its Liberty files in ``build/lib`` and its
reports in ``build/reports``. The console gives the same story in short, and
``signoff`` then judges the libraries against fresh ngspice runs. Nothing
under ``build/`` is committed.

Each ``islet char`` or ``islet run`` that starts first removes
``build/lib``, ``build/samples`` and the reports below, before it reads the
kit. What you find there afterwards therefore comes from that run alone, and a
run that fails or leaves a cell out leaves no older library behind that
``signoff`` could take for current. The cache keeps every passing point, so a
rerun costs only the points that changed.

A refused command (exit status 2, see the islet command in the chapter on
getting started) does not start. It leaves the libraries, samples and reports
of the build folder as the last run left them, and says so. A configuration
with an unknown key, a value of the wrong type or out of range, a lower-case
corner, an empty list, or a missing or unreadable file is refused in this way,
as is a second run on a build folder that another run holds, and a run whose
report or library folder cannot be written. Check the exit status before you
run ``signoff`` on the build folder.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - File
     - Content
   * - ``build/lib/CORNER/islet_FLAVOUR_CORNER.lib``
     - one Liberty file per flavour and corner, with the complete cells
   * - ``build/samples/CORNER/islet_FLAVOUR_CORNER.lib``
     - the cells of ``cells.liberty_sample`` (INVx1 and NAND2xp5) cut from each
       library; its first line names the command that wrote it
   * - ``build/reports/char.csv``
     - one row per cell and corner
   * - ``build/reports/misses.csv``
     - one row per table that still misses the bound after refinement
   * - ``build/reports/failed.csv``
     - one row per failed point
   * - ``build/reports/retried.csv``
     - one row per worker crash: the job, the point, its parameters, whether
       the worker was loading the deck or running the point, the reason and
       how the point ended on the retry
   * - ``build/reports/solver.csv``
     - one row per point, failed ones included: ngspice's Newton iterations, accepted and
       rejected time points, iterations per accepted time point and analysis
       seconds, from the run that made the point, also where it was read
       from the cache
   * - ``build/reports/windows.csv``
     - one row per arc: its calibrated window past the ramp at the largest
       load, in ps
   * - ``build/tools/``
     - the statistics, netlists, SDF files and logs of the adder check
   * - ``build/signoff/ci/report.json``
     - the sign-off report of ``signoff run signoff/ci.toml``

Characterisation reports
========================

``char.csv`` tells you which cells made it into the libraries.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Meaning
   * - ``cell``
     - full cell name, for example ``NAND2xp5_ASAP7_75t_SL``
   * - ``corner``
     - TT, FF or SS
   * - ``points``
     - points run for the cell at that corner, simulated or read from the
       cache, leakage states included
   * - ``complete``
     - 1 when all its points passed and all its tables met the centre check,
       so the cell is in the library, and 0 when it is left out
   * - ``misses``
     - the number of the cell's tables listed in ``misses.csv``
   * - ``analysis_s``
     - ngspice's own analysis seconds over the cell's points at that corner,
       summed over the runs that made them, so a cached point counts with the
       time it took when it ran. A point that the adder's CON and SN arcs
       share counts once.

``misses.csv`` has one column, ``table``. Each row names the cell, corner,
arc and ``when`` state, and the worst centre with the table's value against
the simulated one. A miss alone leaves the exit status at 0, but the cell is
absent from its library, so the liberty check of ``signoff`` fails the cell's
presence unless a committed row on ``signoff/pending`` names it with its
measured error. When every cell is left out, no library is written and the
run exits with status 1. Its last message names each left-out cell and
corner with its worst table, or with its first failed point, for example::

   islet: char wrote no library, because it left out every cell. The worst table or point of each:
     INVx1_ASAP7_75t_R/TT A->Y: midpoint slew 162.5 load 23.4: table 115.679 against 133.355

``failed.csv`` has the columns ``job``, ``point``, ``params``, ``reason`` and
``messages``. The job names the cell, corner and arc, ``params`` gives the
point's parameters in SI units (``slew``, ``load`` and ``t2`` for an arc, the
input levels for a leakage state), and ``messages`` holds the flagged ngspice
lines. Any failed point makes ``islet char`` exit with status 1. A worker
crash is also printed after ``char: worker crash:`` and kept in
``retried.csv``, even where the retry passed, because a point that crashes a
worker once often points to a deck or model problem. A measurement that fails
on a point read from the cache names the cache entry, so that you can look at
it or remove it.

The console prints each refinement pass and, for each run of the engine, a
line with its points, how many come from the cache, how many repeat another
point of the same run (the adder's CON and SN arcs of one input edge) and how
many are left to simulate. At each tenth of those (at each point when fewer
than 20 are left, as in a ring run) it prints the points done, the failures so
far and an estimate of the time left, for example
``engine: 1200 of 3002 points, 0 failed, about 2 min left``. It then prints
each library written, and a closing line with the points simulated, the points read from the cache, the failed
points, the tables that miss the bound and the time taken, and a line with
the median and the worst Newton iterations per accepted time point of the
points just simulated, naming the worst point. An arc deck normally needs
between 2 and 3. It then lists each
left-out table after ``char: left out:`` and each failed point after
``char: failed:``.

The engine never fails or ends a point for its time. Instead, it names each
point that has run for more than 20 times the median time of the points
finished so far in the same run, once, with its job and the process id of
its worker, for example::

   engine: point 4 of job INVx1_ASAP7_75t_R/TT/A->Y on worker 12345 has run 41 s, more than 20 times the median point time of 1.9 s

You can then look at that process, which may be stopped, swapped out or
stuck in the solver, and end it if you need to. An ended worker is replaced
and its point is tried once more, as after any crash. No point is named
before the first point of the run has finished.

Internal power against the shipped library
==========================================

ISLET writes one ``internal_power`` group per arc, related to VDD, and it
books in it the whole internal energy that the supply delivers on each edge.
The shipped library writes two groups per arc, one with
``related_pg_pin : VDD`` and one with ``related_pg_pin : VSS``, and it splits
the same energy between them, so that each of its groups holds about half of
ISLET's. Its split between the rising and the falling edge also differs from
ISLET's. For INVx1_ASAP7_75t_R at TT, 5 ps and 0.72 fF, its VDD group gives
0.1216 fJ on the rise and -0.0231 fJ on the fall, and its VSS group gives
-0.0286 fJ and 0.1261 fJ. ISLET gives 0.2427 fJ and -0.0473 fJ. Compare the
sum of ``rise_power`` and ``fall_power`` over both of the shipped groups with
the same sum of ISLET's one group, which is also the figure that ``signoff``
compares with ngspice. A single group or a single edge set beside ISLET's
shows a false factor of two or worse.

The table gives the sums at the four corners of the A to Y table of
INVx1_ASAP7_75t_R at TT, in fJ. ISLET's figures come from
``islet --jobs 4 char --sample ci`` at commit 3359a51
(``build/lib/tt/islet_R_tt.lib``), and the shipped ones from
``asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz``, which ``config.mk`` names.

.. list-table::
   :header-rows: 1

   * - Slew (ps)
     - Load (fF)
     - ISLET rise
     - ISLET fall
     - ISLET sum
     - Kit VDD group
     - Kit VSS group
     - Kit sum
     - ISLET over kit
   * - 5
     - 0.72
     - 0.2427
     - -0.0473
     - 0.1954
     - 0.0985
     - 0.0975
     - 0.1959
     - 0.997
   * - 5
     - 46.08
     - 0.2595
     - -0.0330
     - 0.2265
     - 0.1129
     - 0.1124
     - 0.2253
     - 1.005
   * - 320
     - 0.72
     - 0.3575
     - 0.0511
     - 0.4086
     - 0.2451
     - 0.2447
     - 0.4898
     - 0.834
   * - 320
     - 46.08
     - 0.2595
     - -0.0331
     - 0.2264
     - 0.0823
     - 0.1151
     - 0.1974
     - 1.147

Each kit group is the sum of its ``rise_power`` and ``fall_power``. The unit
test ``CharKit.EnergyAtTheLargestLoadAgainstALongWindowAndTheKit`` holds the
5 ps and 46.08 fF sum within 2% of an ngspice run whose windows are five
times as long, and within 35% of the kit's sum, the factor that ``signoff``
allows for energy.

The adder check
===============

``tests/tools/map_adder.sh`` maps the four-bit adder ``tests/cases/adder4.v``
onto each Liberty file under ``build/lib`` with ``yosys/map_adder.tcl``.
It fails a library when Yosys fails, when a gate stays unmapped, or when the
mapped netlist uses a cell from outside that library. NAND2xp5 is in every
flavour of the CI sample because Yosys cannot map an adder from INVx1 alone.
In the R flavour the sample adds XOR2xp5, so ABC maps the adder onto XOR2xp5
and NAND2xp5 there.

OpenSTA then reads each library with the mapped netlist
(``sta/sdf_adder.tcl``), sets a 20 ps input transition and a 2 fF output
load, writes the adder's SDF and reads it back. The check fails the library
when ``sta`` fails, when its log holds any line with ``warning`` or ``error``
in it, or when ``report_annotated_delay`` leaves an arc unannotated or prints
no total. XOR2xp5's conditional groups appear in the SDF as ``COND``
entries, and its default groups as plain ``IOPATH`` entries. For each library
the check prints the cells used, the arcs annotated and the conditional
delays. The statistics, netlists, SDF files and logs go to ``build/tools/``.
``make test`` runs the check after the CI sample is characterised.

The sign-off report
===================

``signoff run signoff/ci.toml`` runs four checks on each library of the CI
sample at TT, FF and SS.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Check
     - What is judged
   * - logic
     - through every input vector the outputs settle near a rail as the
       Liberty function says
   * - liberty
     - OpenSTA reads the file with no warning and Yosys reads it. Voltage,
       temperature, pins and area agree with the kit's views, the senses fit
       the function, the inputs have a capacitance, and each listed cell is
       present.
   * - arcs
     - each delay and slew table, at a grid point and between points, lies
       within 5% or 2 ps of ngspice with the library's thresholds and a
       straight input ramp. Pin capacitance, leakage and energy are compared
       within a factor of 1.35.
   * - reference
     - the median error of the delays and slews against the kit's tables
       at that corner is at most 25%

The last line is the verdict.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Verdict
     - Meaning
   * - ``SIGNOFF PASS``
     - every check passed. Only this is signed off.
   * - ``SIGNOFF OPEN``
     - everything that failed stands on ``signoff/pending``. The exit status
       is 0.
   * - ``SIGNOFF FAIL``
     - a check failed that has no pending row. The exit status is 1.
   * - ``SIGNOFF ERROR``
     - the configuration cannot be read. The exit status is 2.

``build/signoff/ci/report.json`` holds the verdict, the figures and each
check with its items. An item of the arcs check gives the library's value
(``table_ps``) beside the simulated one (``ngspice_ps``). The folder also
holds each tool's script, command line and log, and it is emptied at the start
of each run. Add ``-v`` to print the passed items as well.

The library report
==================

``reports/library.md`` is the committed summary of the full library. It is
written from the sign-off report of ``signoff/islet.toml`` and from
``build/reports/char.csv`` of the run that made the libraries:

.. code-block:: sh

   make run
   signoff run signoff/islet.toml
   build/bin/islet report-library --run "islet run at commit ABC and signoff run signoff/islet.toml"

The table has one row per cell and one column per corner. An entry reads
``pass`` when every item of ``signoff`` for that cell and corner passed, or
gives how many of its items failed. ``left out`` means that ISLET left the
cell out of that library because one of its tables missed the bound after
refinement (the cell then stands on ``signoff/pending`` with its measured
error). After the verdict comes the cell's worst delay or slew item of the
arcs check, as a percentage and in ps. An item's error is the distance from the
table value to the nearest ngspice figure of the states its group allows,
which for a state group is its one figure and for a default group the range
of its states. The worst item is the one that uses most of the bound of 5% or
2 ps. The last row gives the median error of the delays and slews against
the kit's tables at each corner, which ``signoff`` holds to 25%.

Below the table the report names the worst item of the whole library and
gives the ngspice analysis time of each cell kind, summed over its flavours
and corners, so that you can see where a full run spends its time. The
report's second line names the runs that made it.

The pending list
================

``signoff/pending`` has one row per figure, cell, use case or fault that is
not met or not built yet. Each row is a key followed by the reason.
``make test`` prints the list at the end. Keys of the form
``ci:CHECK:ITEM`` belong to ``signoff`` items, for example
``ci:liberty:CELL/CORNER/present`` for a cell left out of a library, and a
row under which nothing fails must be removed. The other keys, such as
``ring:miller_s36_l80_in`` or ``engine:shards``, are the project's own and
stand for figures that are not met or parts that are not built yet.

ISLET does not write this file. A failed point is a failure of the run, and a
cell left out for a miss needs a committed row that gives its measured error.
An accuracy figure of a use-case bench never goes on the list, so a miss there
fails CI.
