==========
Kit import
==========

Everything ISLET knows about the process is read from the kit and the platform
files at run time, and no process figure is typed into the code. The kit stage
reads those files, makes the run-time copies that ngspice accepts and writes a
record of what it read to ``build/kit/kit.json``. The later stages read only
that record and the copies. The kit itself is never edited.

``islet kit`` imports the cells, flavours and corners of ``islet.toml`` and
prints what it read for each corner. ``islet char`` runs the same import for
the cells it characterises, so you need ``islet kit`` only to inspect the
import.

Inputs
======

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Data
     - Source
     - Taken
   * - Cell netlists
     - ``$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_FLAVOUR.sp``
     - each cell's subcircuit and the parasitic subcircuits it uses
   * - Device models
     - ``$PDK_ROOT/asap7/models/ngspice/7nm_CORNER.pm`` and
       ``$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi``
     - the model card of each corner, and the compiled model that each
       worker loads
   * - Conventions
     - the shipped Liberty files named in
       ``$FLOW_HOME/platforms/asap7/config.mk``
     - header figures, each cell's pins and functions and its delay template
   * - Area
     - the LEF named by ``SC_LEF`` in ``config.mk`` for the flavour
     - the ``SIZE`` of each cell
   * - Layer R and C
     - ``$FLOW_HOME/platforms/asap7/setRC.tcl`` and
       ``$FLOW_HOME/platforms/asap7/rcx_patterns.rules``
     - the layer model of the chapter `Wire data and nets <wire.rst>`__

The netlists are the extracted ``.sp`` files and never the ``.cdl``, because
``signoff`` simulates the ``.sp``. The corner picks the shipped Liberty files
through ``TC_NLDM_LIB_FILES`` for TT, ``BC_NLDM_LIB_FILES`` for FF and
``WC_NLDM_LIB_FILES`` for SS, with the flavour's VT tag put into the file
names.

Kit manifest
============

The kit stage checks every kit and platform file that it reads against
``kit/asap7.sha256``, the committed manifest of the kit this project was built
against. ngspice accepts a model card cut off in the middle of a card without a
message. A TT card cut inside ``pmos_rvt`` once gave a library whose
``cell_rise`` was up to 11.7% off with exit status 0, so a changed file must
stop the run before anything is written.

The manifest holds one line per file in the format of ``sha256sum``: the
SHA-256 of the file's bytes, two spaces and the path below its root, written
as ``$PDK_ROOT/asap7/...`` or ``$FLOW_HOME/platforms/asap7/...``. A copy of
the kit at another root with the same content passes. The manifest covers the
58 files of all three flavours and all three corners: ``config.mk``,
``setRC.tcl``, ``rcx_patterns.rules``, ``bsimcmg.osdi``, the three model
cards, the three netlists, the three LEF files and the 45 shipped Liberty
files. Links are followed, so a link is hashed as the file it points to.

The kit stage reads and hashes each file once, and it uses the bytes that it
checked. It checks only the files of the configured flavours and corners, and
the model cards of all three corners, which it always reads for the comparison
under Model cards. Lines for other files are not used. A missing kit file stops
the stage as listed under Errors, and each manifest failure stops it with a
message that names the following.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Message
   * - a file differs
     - the file, its SHA-256 and the one the manifest holds
   * - a file read has no line
     - the file, its name in the manifest and the manifest
   * - the manifest is missing
     - the manifest and the command that writes it
   * - a garbled line or a second line for one file
     - the manifest and the line number

A truncated model card stops the stage like this::

   islet: kit file /copy/pdk/asap7/models/ngspice/7nm_TT.pm differs from the
   kit manifest kit/asap7.sha256: its SHA-256 is 3210484f...3487e79, the
   manifest holds 09653053...a6712a7 for $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm;
   renew the manifest with `islet kit --write-manifest` only for a kit changed
   on purpose

``islet kit --write-manifest`` hashes all 58 files and rewrites
``kit/asap7.sha256``. It imports nothing. Run it only when the kit or the
platform was changed on purpose, for example for a new kit release, and commit
the new manifest with the change that needs it. The option ``--manifest FILE``
before the command names another manifest, both for the check and for
``--write-manifest``. You can check the kit against the manifest without ISLET:

.. code-block:: sh

   grep -v '^#' kit/asap7.sha256 | envsubst | sha256sum --strict -c -

Model cards
===========

The manifest guards the kit only as long as it is not renewed, and a manifest
renewed after a kit update also accepts a card that was cut short. The kit
stage therefore compares the model cards of TT, FF and SS with each other on
every run, including a run at one corner. Every corner must hold the same
``.model`` cards, and each card must hold the same parameter names as the card
of the same name in the other two corners. Card and parameter names are
compared without case, and the values are not compared.

A difference stops the stage before anything is written. The message gives
one line for each file and card at fault, with the line of the card's
``.model`` statement, the corners whose card holds the names and the first 12
missing names. The TT card cut after line 380, behind a renewed manifest,
stops the stage like this::

   islet: the model files of the corners do not hold the same cards and
   parameter names, so one may be cut short or edited:
     /copy/pdk/asap7/models/ngspice/7nm_TT.pm: no .model card pmos_slvt,
     pmos_sram, which the FF and SS cards hold
     /copy/pdk/asap7/models/ngspice/7nm_TT.pm:355: card pmos_rvt lacks 63
     parameters of the pmos_rvt cards of FF and SS: rshd, vsat, deltavsat,
     ksativ, mexp, ptwg, pclm, pclmg, pdibl1, pdibl2, drout, pvag and 51 more

One difference of the shipped kit is accepted. The FF card of ``pmos_lvt``
sets ``qmtcencv = 0``, and the TT and SS cards leave ``qmtcencv`` out. The
kit's BSIM-CMG source (``$PDK_ROOT/asap7/bsimcmg/bsimcmg_parameters.include``)
gives ``qmtcencv`` a default of 0, so the three cards describe the same
device. A card can lack ``qmtcencv`` only where the other card sets it to
exactly 0. Any other value, and any other missing name, stops the stage.

Run-time copies
===============

ngspice does not accept the kit files as they are, so two adjusted copies are
written under ``build/kit/``.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Copy
     - Changes
   * - ``build/kit/netlist/FLAVOUR/CELL.sp``
     - one cell with its parasitic subcircuits. Each MOSFET line is renamed
       from M to N, because ngspice binds OSDI devices only to N instances.
       ``W=`` is dropped, because BSIM-CMG takes the width from ``nfin``.
       The extractor's ``$`` annotations are removed. A resistor under
       1 mOhm is written as a 0 V source between its two nodes, and a third
       header line counts them. The extractor joins two terminals of one net
       with 10 uOhm (two such resistors in FAx1 and in BUFx4f). Their
       conductance of 1e5 S puts more than abstol of rounding noise into the
       supply branch currents, so Newton rarely converges: a FAx1 edge pair
       then takes about 22 iterations per accepted time point and 9 to 15 times
       the analysis time. With the 0 V sources every arc deck needs under
       three iterations per time point, and no delay, transition, energy or
       input charge of three FAx1 points moves by more than 0.02%
       (``islet_tests --gtest_filter=CharKit.ShortedJoinsMoveNoFigureOfTheAdder``).
   * - ``build/kit/models/7nm_CORNER.pm``
     - the model card without ``version``, ``coremod``, ``capmod`` and
       ``nseg``. The OSDI model does not know these four names, and ngspice
       warns for each. A warning fails a point, so the copy drops these four
       names and nothing else.

The model card copy also refuses a line that is not a comment, a blank line,
a ``.model NAME TYPE`` line with or without ``name = value`` pairs, or a ``+``
line of ``name = value`` pairs. The error names the kit file and the line.
Without this check ngspice would report such a line against the model of the
card it stands in.

Two unit tests hold the model copy to this rule. ``KitModelCard.CopyDiffersOnlyByTheFourNames``
compares the copy with the original token by token, and
``CharKit.CopiedModelCardsLoadWithoutWarning`` loads the copy in ngspice and
expects no warning where the original card gives one.

Conventions
===========

Each corner's conventions come from the headers of its shipped Liberty files.
The kit stage reads the nominal voltage, temperature and process, the
operating conditions, the delay and slew thresholds, the slew derate and the
units. It stops when two headers of one corner disagree on any of these
figures, or when the operating conditions do not match the nominal voltage and
temperature. The corners read on this machine are the following.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Corner
     - Voltage
     - Temperature
   * - TT
     - 0.7 V
     - 25 C
   * - FF
     - 0.77 V
     - 0 C
   * - SS
     - 0.63 V
     - 100 C

At each corner the headers give 50% delay thresholds, 10% to 90% slew
thresholds and a slew derate of 1.

ISLET writes its Liberty in 1 ps, 1 fF, 1 V, 1 mA, 1 kohm and 1 pW, and its
settling windows and load limits are set in these units. Every header that the
kit stage reads must therefore give exactly these units in ``time_unit``,
``capacitive_load_unit``, ``voltage_unit``, ``current_unit``,
``pulling_resistance_unit`` and ``leakage_power_unit``, so the headers of all
corners and flavours also agree with each other. A unit is compared by its
size, so ``(1.0,ff)`` passes. A header that lacks one of the six attributes
stops the stage, and so does one in other units, for example::

   islet: a shipped Liberty header does not use the units of the Liberty
   that ISLET writes:
     /copy/flow/platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz:40:
     capacitive_load_unit is (1,pf), expected (1,ff)

Without this check such a header stopped the run much later, in the window
calibration of the first arc, with ``output not settled``.

For each cell the kit stage also takes from the shipped Liberty the direction
of each pin, the ``function`` of each output, the ``max_capacitance`` of the
outputs, the capacitance of each input (the largest of ``capacitance``,
``rise_capacitance`` and ``fall_capacitance``) and the index ranges of the
cell's delay template at each corner. The function is taken as logic only,
the input capacitance only bounds the length of a generated net, and no table
value of the shipped library is read.

On this machine ``config.mk`` names ``asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz``,
which is a link to a 2025 recharacterisation of that library. Its operating
conditions are named ``FF_0.77_0``, and XOR2xp5 has an extra ``non_unate``
timing group for each input. Its thresholds, units, voltage and index ranges
agree with the other FF headers, so the kit stage reads it like the others.
Note that the written library takes the name of its operating conditions from
the first header read at its corner.

The kit record
==============

``build/kit/kit.json`` holds everything the later stages need.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Entry
     - Content
   * - ``kit``, ``osdi``, ``flavours``
     - the kit name, the compiled model and the flavours imported
   * - ``corners``
     - per corner the model card and its copy, the conventions with the
       headers they came from, and the shipped Liberty files per flavour
   * - ``cells``
     - per cell the flavour, the area from the LEF, the subcircuit ports,
       the inputs and outputs, each output's function, the delay template
       index and ``max_capacitance`` per corner, and the netlist copy
   * - ``manifest``, ``files``
     - the manifest checked against, and the SHA-256 of each kit and
       platform file read

``islet kit`` prints the same content per corner in a readable form, with the
slew and load range of each cell's template.

Errors
======

The kit stage checks its input files before the long reads. Each error stops
the command with a message that names the file or the name at fault.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Case
     - Message
   * - a kit file is missing
     - ``missing kit file`` or ``missing platform file`` with the path
   * - a kit file differs from the manifest, or the manifest is missing or
       garbled
     - as listed under Kit manifest
   * - a line of a model card that no card holds
     - the model card and the line number
   * - model cards that differ between corners
     - as listed under Model cards
   * - the kit name is not ``asap7`` (for example ``nokit``)
     - ``unknown kit 'nokit'; only asap7 is supported``
   * - an unknown cell
     - the cell is not defined in the named netlist file
   * - an unknown flavour
     - the flavour and the netlist file that does not exist
   * - an unknown corner
     - the corner, and that ``config.mk`` names shipped Liberty for TT, FF
       and SS only
   * - a garbled or incomplete Liberty header
     - the Liberty file and the attribute that is missing or unreadable
   * - a Liberty header in other units than ISLET writes
     - the Liberty file and line, the attribute, its value and the value
       expected

The unit tests ``KitImport.RefusesOtherKits``,
``KitImport.MissingPdkNamesTheFile``, ``KitImport.UnknownCellFlavourCorner``,
``KitConventions.GarbledHeaderNamesTheFile``,
``KitConventions.UnitsAreThoseIsletWrites``,
``KitModelCard.GarbageLineNamesFileAndLine``,
``KitModelCard.CornersHoldTheSameNames`` and the ``KitManifest`` tests
hold each of these messages to the name or file it must give.
``Cli.TruncatedModelCardFails`` and ``Cli.PicofaradHeaderFails`` run
``islet kit`` on a changed copy behind a renewed manifest. The
``KitManifest`` tests run on a copy of the kit made of links, with one file
truncated, changed or removed, and ``KitManifest.CommittedManifestMatchesThisKit``
holds the committed manifest to the kit on the machine.
