===============
Getting started
===============

ISLET is one C++17 program, ``islet``, built with CMake. It reads the ASAP7 kit
at run time, simulates the kit's cells with ngspice through the libngspice
shared API and writes Liberty files with the kit's cell names, units and
thresholds. OpenSTA and Yosys read those files, and the ``signoff`` command
judges them against fresh ngspice runs and against the kit's tables.

A run moves through stages, and each stage reads only what earlier stages
wrote, so you can rerun one stage alone. Three stages are built today.

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Stage
     - Reads
     - Writes
   * - kit
     - kit netlists, model cards, shipped Liberty headers, platform files
     - run-time copies and the kit record in ``build/kit/``
   * - char
     - the kit record and the cell netlists
     - ``build/lib/CORNER/islet_FLAVOUR_CORNER.lib`` and the reports in
       ``build/reports/``
   * - nets
     - the kit record and its layer model
     - ``tests/cases/NAME.spef``, ``NAME.v`` and ``index.csv``

The nets are committed, so ``islet run`` does not rewrite them. Run
``islet nets`` after a change to the ``[nets]`` table. ``islet ring`` runs
the rings of use case 1 and writes the Miller factors (see the ring
chapter), and ``islet qa`` runs the table QA of use case 2 on them (see the
table QA chapter). ``islet run`` runs neither. The π model and timed paths of
use case 2, the reduced models of use case 3 and the driver resistance fit of
use case 4 are not built yet. Each has a row on ``signoff/pending``.

What the machine must provide
=============================

The items below must be installed on the machine, where the build finds them
on ``PATH`` or through the environment. The build never downloads them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Use
   * - ngspice 45 with libngspice
     - all simulation, through the shared library. The ``ngspice`` command
       itself runs only in the engine benchmark and in one unit test.
   * - OpenSTA as ``sta``
     - reads Liberty from the Liberty writer in the unit tests
   * - Yosys
     - maps a test adder onto each written Liberty file
   * - the ASAP7 kit under ``$PDK_ROOT``
     - ``$PDK_ROOT/asap7`` holds the netlists, the ngspice model cards and
       the compiled BSIM-CMG model ``bsimcmg.osdi``
   * - OpenROAD-flow-scripts under ``$FLOW_HOME``
     - ``$FLOW_HOME/platforms/asap7`` holds ``config.mk``, the LEF files and
       the shipped Liberty files
   * - ``signoff``
     - the project's sign-off, which judges the written Liberty files

``PDK_ROOT`` and ``FLOW_HOME`` must be set in the environment. ISLET stops with
a message when either is missing. The paths in ``PDK_ROOT`` and ``FLOW_HOME``
and the build folder may hold spaces, but the path of ``bsimcmg.osdi`` must not
hold a single quote, because ngspice cannot take one.

The Debian packages of the build (CMake, a C++ compiler, GoogleTest, Eigen,
nlohmann-json, toml++, CLI11, zlib and gnuplot-nox) are installed by
``scripts/install-deps.sh`` where they are missing. The same script stops when
``ngspice``, ``sta``, ``yosys`` or ``signoff`` is not on ``PATH``, or when the
two kit folders are absent.

Running ISLET
=============

On a fresh machine you need two commands. Each installs the missing packages
and builds first.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Command
     - Effect
   * - ``make run``
     - runs ``islet run`` on the default configuration in ``islet.toml``,
       which characterises INVx1, BUFx4f, NAND2xp5, AOI22xp5, XOR2xp5 and
       FAx1 in the R, L and SL flavours at TT, FF and SS and writes
       ``build/lib/CORNER/islet_FLAVOUR_CORNER.lib``. FAx1 takes most of the
       time.
   * - ``make test``
     - runs the unit tests, characterises the CI sample, maps a test adder
       with Yosys onto each written library and has OpenSTA write and read
       back its SDF, runs ``signoff run signoff/ci.toml`` and prints
       ``signoff/pending``

The CMake build folder is ``build/cmake``, and the make targets call the
program as ``build/bin/islet``. ``make bench-engine`` runs the engine benchmark
of the chapter on characterisation, and ``make clean`` removes ``build/``.

The CI script ``.ci/run`` calls ``make test`` from a fresh clone. It must end
within 60 minutes on two cores, so the CI sample is fixed and small.

The islet command
=================

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Command
     - Effect
   * - ``islet kit``
     - imports the kit for the configured cells and prints what was read
       for each corner
   * - ``islet kit --write-manifest``
     - rewrites the kit manifest ``kit/asap7.sha256`` from the kit on the
       machine
   * - ``islet char``
     - characterises the configured cells and writes Liberty
   * - ``islet char --cells NAME ...``
     - characterises the named cells, by full name (``INVx1_ASAP7_75t_R``) or
       by base name in every configured flavour (``INVx1``)
   * - ``islet char --sample ci``
     - characterises a sample named in the configuration
   * - ``islet nets``
     - writes the configured CI set of coupled nets into ``tests/cases``
       (``--out DIR`` writes elsewhere, ``--set release`` writes the release
       set into ``build/cases``)
   * - ``islet run``
     - runs the kit and char stages on the configuration
   * - ``islet ring --cell NAME --net NET ...``
     - runs the seven ring cases of a cell on nets of ``tests/cases`` (see
       the ring chapter)
   * - ``islet qa``
     - times each arc of every net's driver by the shipped table with Elmore
       and by OpenSTA against a direct ngspice run, after ``islet ring`` has
       written the Miller factors (see the table QA chapter)
   * - ``islet read-spef FILE ...``
     - reads detailed SPEF files and prints each net's totals
   * - ``islet report-library --run TEXT``
     - writes ``reports/library.md`` from a sign-off report of the full
       library and the characterisation's ``char.csv``
   * - ``islet bench-engine --cell NAME --runs N``
     - times the engine against batch ngspice on one cell, point by point,
       N times (default 3)
   * - ``islet worker``
     - serves one simulation worker. The engine starts it, so you do not
       need to.

Four options go before the command. ``--config FILE`` names the
configuration (default ``islet.toml``), ``--jobs N`` sets the number of
workers in place of the configuration's ``jobs``, within the same range,
``--build DIR`` sets the build folder in place of the configuration's
``build``, and ``--manifest FILE`` names the kit manifest (default
``kit/asap7.sha256``).

A command that writes into the build folder (``kit``, ``char``, ``run``,
``nets``, ``ring`` and ``bench-engine``) locks it for as long as it runs.
The lock is the file ``islet.lock`` in the build folder, which holds the
process number and command line of the run that holds it. A second command on
the same build folder is refused at once, and its message names the folder and
the process that holds the lock. Give the second run its own folder with
``--build DIR``, or wait for the first to end. When a run is killed, its lock
is released with it, and the next run takes the folder over and prints
``took over the lock of build folder ... from process N, which ended without
releasing it``. ``kit --write-manifest``, ``read-spef`` and
``report-library`` take no lock.

Each worker holds the file ``worker.lock`` in its own folder under
``build/run`` for as long as it lives, and the file holds its process number.
A worker ends as soon as the islet process that started it ends, even when
that process was killed with ``SIGKILL``, and its ``worker.log`` then ends
with ``worker: the pool process has ended, so this worker ends``. A command
that runs workers (``char``, ``run``, ``ring``, ``qa`` and ``bench-engine``)
refuses a build folder in
which a worker still holds its folder, and names the folder and the process,
so that no two runs write into one worker folder or its log.

When you stop a run with ``SIGINT`` (Ctrl-C), ``SIGTERM`` or ``SIGHUP``, islet
ends its workers, removes the files that it was writing, releases the build
folder and prints one line, for example ``islet: stopped by signal 15
(Terminated) after ending 2 workers and releasing the build folder``. A signal
that was ignored when islet started, as under ``nohup``, stays ignored.

The commands that write results (``char``, ``run``, ``ring``, ``qa``, ``nets`` and
``report-library``) check before any simulation that their output folders
and files can be written, and refuse the command otherwise. The message names
the path and gives the system's reason, for example ``cannot write into folder
build/reports: Permission denied``. A write that a file size limit (``ulimit
-f``) refuses is reported as any other failed write, with ``File too large``,
and leaves no temporary file behind.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Exit status
     - Meaning
   * - 0
     - the command did its work. ``islet char`` and ``islet run`` exit with 0
       also when they left some cells out, as long as they wrote at least one
       library. ``--help`` exits with 0.
   * - 1
     - the run failed: a kit file was missing or damaged, a point failed, a
       file could not be written, a ring case failed, or ``islet char`` wrote
       no library because it left out every cell. The message gives the
       reason, and for a file the system's reason, for example ``No space
       left on device``.
   * - 2
     - the command was refused before anything ran: an unknown command or
       option, an option value that is not an integer or is out of range, a
       configuration that cannot be read or holds an error, an argument that
       the command cannot take (an unknown sample, a repeated cell, a corner
       or case that ``islet ring`` does not know), an output folder or file
       that cannot be written, a build folder that another run holds, or a
       worker folder that a live process holds. The message ends with ``the
       command was refused, so nothing ran and the build folder was left as
       it was``.
   * - 128 + N
     - the run was stopped by signal N: 130 for ``SIGINT``, 143 for
       ``SIGTERM`` and 129 for ``SIGHUP``. Its workers were ended and its
       outputs are incomplete.

Configuration
=============

``islet.toml`` holds the defaults of the commands. Every key below must be
present, except the samples. A key that is not listed, a value of the wrong
type or outside its range, and an entry that is repeated in a list are errors.
The message names the file, the line and the key, for example
``islet.toml:12: unknown key char.max_passes``.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Key
     - Range
     - Meaning
   * - ``kit``
     - ``asap7``
     - the kit name
   * - ``build``
     - a folder
     - the build folder, ``build`` by default
   * - ``jobs``
     - 0 to 256
     - the number of workers, where 0 means one per core
   * - ``[cells]`` ``names``
     - base names
     - the cells of ``islet run`` and ``islet char``
   * - ``[cells]`` ``flavours``
     - R, L, SL
     - the flavours of those cells
   * - ``[cells]`` ``corners``
     - TT, FF, SS
     - the corners of those cells
   * - ``[sample.NAME]`` ``cells``
     - full names
     - a sample for ``islet char --sample NAME``. ``[sample.ci]`` holds the
       CI sample: INVx1 and NAND2xp5 in the three flavours and XOR2xp5_R.
   * - ``[cells]`` ``liberty_sample``
     - base names from ``names``
     - cells cut from each written library into ``build/samples``; optional
   * - ``[char]``
     - see the chapter on characterisation
     - the grid, the bound and the simulation window
   * - ``[nets]``
     - see the chapter on wire data and nets
     - the section count, the seed, the range of drawn lengths and one
       ``[[nets.group]]`` per driver, receiver, layer and spacing; optional
   * - ``[qa]`` ``slews_ps``
     - values of the drivers' table axes, rising
     - the input slews of ``islet qa``; optional, and ``islet qa`` refuses
       to run without it

Sign-off
========

``signoff`` is the project's sign-off. ``make test`` runs it on
``signoff/ci.toml``, and ``signoff/islet.toml`` holds all 18 cells for a
release run. Both include the locked limits in ``signoff/islet.limits.toml``.
Only a last line of ``SIGNOFF PASS`` is signed off. A last line of
``SIGNOFF OPEN`` means that everything that failed stands on
``signoff/pending``, the single list of the figures, cells, use cases and
faults that are not met or not built yet. The chapter on results explains how to read
the report.
