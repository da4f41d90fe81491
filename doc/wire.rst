==================
Wire data and nets
==================

Every use case of ISLET times a cell that drives a coupled net: a victim wire
between two aggressor wires of the same layer, length and spacing. The kit
stage builds a layer model from the platform files, and ``islet nets`` cuts
each configured net into π sections and writes it as a detailed SPEF file
with a small Verilog netlist, so that OpenSTA can time the same stage that
ngspice simulates.

Layer model
===========

R and the total C per um of each routing layer come from
``$FLOW_HOME/platforms/asap7/setRC.tcl``. The file states no unit. OpenROAD
reads it in the units of the first Liberty file it loads, so the kit stage
reads it in the units of the shipped Liberty header of the first corner
(kohm and fF here). The split into coupling and ground parts comes from
``$FLOW_HOME/platforms/asap7/rcx_patterns.rules``, in the block
``Metal N OVER N-1``, which takes the layer below as the ground plane. A DIST
row of that block gives, in pF per um, the coupling to one neighbour (Cc) and
the ground part (Cg) at one spacing. Cc is per side, the net's C is
2 Cc + Cg, and the coupling share is C1 = 2 Cc / (2 Cc + Cg).

The rules row at the net's own spacing is used, scaled by one factor per
layer: setRC.tcl's C over the rules' total 2 Cc + Cg at minimum spacing
(0.954922 on M2). A net at minimum spacing therefore carries setRC.tcl's C,
and a wider net carries less, in the proportion the rules give. Keeping
setRC.tcl's total at every spacing would put Cc at 0.036 um on M2 54% above
the rules.

The rules' own total 2 Cc + Cg at minimum spacing must lie within 10% of
setRC.tcl's C. This catches a unit read wrongly, which would move R and C by
a factor of 1000. A layer that misses is not modelled. A layer that a comment
of setRC.tcl names is not modelled either, with that comment as the reason.
``islet kit`` prints the table and writes it into ``build/kit/kit.json``.
At commit 56aff0a it prints the following (paths shortened). Cc, Cg and C1
are those of minimum spacing, and Scale is the factor above.

.. list-table::
   :header-rows: 1
   :widths: 8 12 12 10 10 7 9 10 9 8 8

   * - Layer
     - R (kohm/um)
     - C (fF/um)
     - Cc
     - Cg
     - C1
     - Spacing (um)
     - Rules C
     - Difference
     - Scale
     - Status
   * - M1
     - 0.0704175
     - 1e-10
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - not modelled
   * - M2
     - 0.0462311
     - 0.184542
     - 0.08326
     - 0.01802
     - 0.902
     - 0.018
     - 0.193253
     - +4.7%
     - 0.9549
     - modelled
   * - M3
     - 0.0363251
     - 0.153955
     - 0.06950
     - 0.01495
     - 0.903
     - 0.018
     - 0.198485
     - +28.9%
     - 0.7757
     - not modelled
   * - M4
     - 0.0203083
     - 0.189434
     - 0.08360
     - 0.02223
     - 0.883
     - 0.024
     - 0.225361
     - +19.0%
     - 0.8406
     - not modelled
   * - M5
     - 0.0193005
     - 0.171593
     - 0.07679
     - 0.01802
     - 0.895
     - 0.024
     - 0.22778
     - +32.7%
     - 0.7533
     - not modelled
   * - M6
     - 0.0118619
     - 0.176146
     - 0.07911
     - 0.01794
     - 0.898
     - 0.024
     - 0.289983
     - +64.6%
     - 0.6074
     - not modelled
   * - M7
     - 0.0125311
     - 0.147030
     - 0.06859
     - 0.00986
     - 0.933
     - 0.024
     - 0.284547
     - +93.5%
     - 0.5167
     - not modelled

For M2, the one modelled layer, ``islet kit`` also lists the split at each
spacing with coupling (commit 56aff0a). The nets of ``tests/cases`` use 0.018
and 0.036 um.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 15 10 15 15

   * - Spacing (um)
     - Cc (fF/um)
     - Cg (fF/um)
     - C (fF/um)
     - C1
     - Rules C
     - Rules line
   * - 0.018
     - 0.08326
     - 0.01802
     - 0.18454
     - 0.902
     - 0.193253
     - 404
   * - 0.036
     - 0.04583
     - 0.02310
     - 0.11475
     - 0.799
     - 0.120169
     - 405
   * - 0.045
     - 0.03685
     - 0.02615
     - 0.09985
     - 0.738
     - 0.104562
     - 406
   * - 0.054
     - 0.03086
     - 0.02819
     - 0.08991
     - 0.687
     - 0.0941594
     - 407
   * - 0.063
     - 0.02659
     - 0.02964
     - 0.08282
     - 0.642
     - 0.0867314
     - 408
   * - 0.072
     - 0.02338
     - 0.03073
     - 0.07750
     - 0.603
     - 0.0811552
     - 409

M1 is not modelled because setRC.tcl says that its capacitance was "fixed up
from -4.8e-02 to 1e-10 as a minuscule positive value". Only M2 meets the
10% bound. On M3 to M7 the rules at minimum spacing give 19% to 94% more than
setRC.tcl, which is a correlation over routed designs. These layers stand on
``signoff/pending`` (row ``nets:layer_agreement``), and no net is built on
them. The plan's second ring net and the C1 fault therefore sit on M2 at
0.036 um, where the share is 0.799. The C1 column is still printed for each
layer. M2, M3 and M4 give 0.902, 0.903 and 0.883 at minimum spacing, the
figures of the design review.

A spacing must be a row of the DIST block. The rules give no coupling from
0.081 um on M2 and M3 and from 0.144 um on M4 and M5, and such a spacing is
refused with the rules file and line, because C1 and the Miller factors of
use case 1 would be 0/0 there.

Nets
====

``islet nets`` writes the nets of the CI set of the ``[nets]`` table of
``islet.toml`` into ``tests/cases/``. The folder is committed, and the unit
test ``WireNets.CommittedCasesAreTheGeneratorsOutput`` fails when the
committed files differ from what the generator writes or when a committed net
is no longer configured. Run ``islet nets`` and commit the result after you
change a CI group. ``islet nets --set release`` writes every group, the CI
groups included, into the folder ``cases`` of the build folder
(``build/cases/``). These files are not committed.
``--out DIR`` writes either set elsewhere.

Each ``[[nets.group]]`` names a driver cell, a receiver cell, a layer and a
spacing. A list in ``drivers`` stands for one group per driver, in the listed
order, with the other keys shared. A receiver given by base name (``INVx1``)
is that cell in the flavour of each driver. The lengths listed in
``tuning_um`` give nets with the role tuning. ``holdout`` further lengths are
drawn by ``seed`` in whole um from ``holdout_from_um`` to ``holdout_to_um``
(or to the driver's length limit where that is lower), never equal to a
tuning length or to each other, and these nets take the role holdout. The
draws depend only on the seed and the order of the groups, never on the
commit. Miller factors are measured on tuning nets only, and the acceptance
figures of the table QA are computed on holdout nets only.

A group with ``set = "release"`` belongs to the release set alone. Every
release group must come after every CI group, because the draws run through
the groups in order. A release group placed earlier would move the drawn
lengths of the CI groups behind it, so the configuration reader refuses a CI
group that follows a release group and names its line. The release set
therefore holds the CI nets with the same lengths.

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - Key
     - Range
     - Meaning
   * - ``[nets]`` ``sections``
     - 1 to 100
     - π sections of each wire
   * - ``[nets]`` ``seed``
     - 0 to 9e15
     - seed of the drawn lengths
   * - ``[nets]`` ``holdout_from_um``, ``holdout_to_um``
     - 1 to 10000
     - range of the drawn lengths
   * - ``[[nets.group]]`` ``driver`` or ``drivers``
     - full names of cells in ``cells.names``
     - cell at the near end, or a list of them
   * - ``[[nets.group]]`` ``receiver``
     - a full name, or a base name in ``cells.names``
     - cell at the far end
   * - ``[[nets.group]]`` ``output``
     - an output of every driver
     - driver pin on the wire; the first output when it is not given
   * - ``[[nets.group]]`` ``layer``, ``spacing_um``
     - a modelled layer, 0.001 to 10
     - the wire; the spacing must be a row with coupling
   * - ``[[nets.group]]`` ``tuning_um``
     - 0.1 to 10000 each
     - lengths of the tuning nets; optional
   * - ``[[nets.group]]`` ``holdout``
     - 0 to 50
     - number of drawn holdout lengths
   * - ``[[nets.group]]`` ``set``
     - ``ci`` or ``release``
     - net set of the group; ``ci`` when it is not given

An unknown key, a cell outside ``cells.names``, a driver given twice in one
list, an output that a driver lacks and a length past a driver's limit are
refused with the configuration file and line.

A driver's length limit keeps its lumped load inside twice the largest load
of its shipped delay table, with the coupling at the Miller bound of 3:

   L × (Cg + 2 × 3 × Cc) + Cpin ≤ 2 × largest table load

Cpin is the receiver's input capacitance in the shipped Liberty, the largest
over its corners. A listed length past the limit is refused with the load, the
table load and the limit. The limits on M2 into INVx1 are the following,
rounded down to whole um. The flavours of a cell kind differ by less than
0.2 um, through the pin capacitance of their receivers, and INVx1_R at
0.018 um gives 176.7 um.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Driver
     - 0.018 um
     - 0.036 um
   * - INVx1, FAx1
     - 176
     - 306
   * - NAND2xp5, XOR2xp5, AOI22xp5
     - 87
     - 152
   * - BUFx4f
     - 710
     - 1234

A net is named after its driver, layer, spacing in nm and length in um
(``INVx1_R_M2_s18_l40``). The name of a net whose driver has two outputs also
gives the output on the wire (``FAx1_R_SN_M2_s18_l40``). ``index.csv`` lists
every net of its folder.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Content
   * - ``name``
     - net name, also the SPEF design and the Verilog module
   * - ``layer``, ``spacing_um``, ``length_um``
     - the wire
   * - ``sections``
     - π sections of each of the three wires
   * - ``driver``, ``receiver``
     - full cell names
   * - ``role``
     - ``tuning`` or ``holdout``
   * - ``origin``
     - ``generated`` for a net written by ``islet nets``, ``extracted`` for a
       net written by anything else
   * - ``sha256``
     - SHA-256 of the net's SPEF file in lower-case hex, empty for a
       generated net

Every net of ``islet.toml`` is on M2 and is driven into INVx1 of the
driver's own flavour. The CI set has 43 nets, 27 of them holdout, and the
release set has 127, 83 of them holdout. Every one is generated.

.. list-table::
   :header-rows: 1
   :widths: 12 40 10 18 20

   * - Set
     - Drivers
     - Spacing (um)
     - Tuning (um)
     - Holdout nets each
   * - CI
     - INVx1_R
     - 0.018
     - 40
     - 2
   * - CI
     - NAND2xp5_R
     - 0.018
     - 20, 40
     - 2
   * - CI
     - INVx1_R
     - 0.036
     - 80, then 40 in a group of its own
     - 1, then 0
   * - CI
     - INVx1 and NAND2xp5 in L and SL, XOR2xp5_R
     - 0.018
     - 40
     - 2
   * - CI
     - NAND2xp5_R, then INVx1 and NAND2xp5 in L and SL, XOR2xp5_R
     - 0.036
     - 40
     - 2
   * - release
     - BUFx4f and AOI22xp5 in R, L and SL, XOR2xp5 in L and SL
     - 0.018 and 0.036
     - 40
     - 2
   * - release
     - FAx1 in R, L and SL, on CON and on SN
     - 0.018 and 0.036
     - 40
     - 2

The first four CI groups stand first and in their original order, so their
ten nets keep the lengths drawn for them before the other groups were added.
The test ``WireNets.EarlierNetsKeepTheirDrawnLengths`` holds them to their
names. The second INVx1_R group at 0.036 um is kept apart for the same
reason.

FAx1 is a mirror adder with no output stage. CON drives the gates of the sum
stage inside the cell as well as its pin, so a wire on CON loads both, and SN
drives its pin alone. The shipped tables of both outputs have the same load
index (up to 46.08 fF), so both have the same length limit. The release set
takes a net on each output (``output = "CON"`` and ``output = "SN"``), which
matches the two ring stages of FAx1. With B and CI tied together, the A to
CON path of FAx1 would be constant, so a driver with two or more side inputs
gets a port for each (see below).

``islet ring`` holds the SPEF file of every net it reads to its index row
before any other work, so a damaged row or file stops the run with exit
status 1 and no simulation starts. A net that is listed twice is refused, and
the message gives the lines of both rows. A generated net is held to the
comments that the generator wrote at the head of its SPEF file:

* The name, role, driver, receiver, layer, spacing, length and section count
  of the row must be those of the comments.
* The victim ``v`` must have one resistor per section, and its driver and
  receiver pins in ``*CONN`` must name the row's cells.
* The victim's capacitance (its ground capacitors and every coupling
  capacitor on it, whichever net lists it), its ``*D_NET`` total and its
  resistance from the driver pin to the receiver pin must each lie within
  0.01% of the per-um figures of the comments times the length. The comparison is made in SI units, so a
  changed ``*C_UNIT`` or ``*R_UNIT`` is caught as well.

An extracted net carries no such comments, so it is held to the SHA-256 of
its file instead. Each message names the index file and line and the SPEF
file and line, with both values:

.. code-block:: text

   islet: cases/index.csv:3: length_um of INVx1_R_M2_s18_l40 is 80, but cases/INVx1_R_M2_s18_l40.spef:2 gives 40

After you edit an extracted net on purpose, write its new hash into the row
with ``sha256sum NAME.spef``. Do not edit a generated net by hand. Change the
``[nets]`` table and run ``islet nets`` instead.

Files of a net
--------------

``NAME.v`` holds the module ``NAME`` with the victim driver ``dv`` and the
aggressor drivers ``da1`` and ``da2`` (inputs ``in_v``, ``in_a1`` and
``in_a2``), which drive the wires ``v``, ``a1`` and ``a2`` into the receivers
``rv``, ``ra1`` and ``ra2`` (outputs ``out_v``, ``out_a1`` and ``out_a2``).
A driver or receiver input other than the first is tied to the port
``side``. A driver with two or more such inputs (AOI22xp5, FAx1) instead
takes a port for each, named ``side_`` and the pin (``side_B``,
``side_CI``), so that a case analysis can set the state of one arc. The
driver's first output drives the wire, or the output that the group names.

``NAME.spef`` is an IEEE 1481 detailed SPEF in ps, fF and kohm with one
``*D_NET`` for each wire. Its first comment lines name the command that wrote
it and give the net's parameters, the seed, the layer figures with their file
lines and the length limit. A wire of N sections has nodes 0 to N. Node 0 is
the driver pin (``dv:Y``), node N the receiver pin (``rv:A``) and the others
are ``v:1`` to ``v:N-1``. Each section has a resistor R L / N. Each node has
a ground capacitor Cg L / N and coupling capacitors Cc L / N from the
victim's node to the same node of each aggressor, all halved at nodes 0 and
N. The aggressors couple to the victim only. The generator lists each
coupling capacitor in the ``*CAP`` of both nets it joins, because OpenSTA
counts it only where it is listed (see OpenSTA check), and each total counts
the net's own ground and coupling capacitors. Values are rounded to six
significant digits.

Section count
-------------

The default is 10 sections (``sections`` in ``[nets]``). On the longest net
of the set, INVx1_R_M2_s36_l158, an ideal 5 ps ramp at 0.7 V drives the
victim's near end, the aggressors are held at 0 V and each far end carries the
receiver's pin capacitance (0.684 fF). The far-end 50% delay is 44.9746 ps
with 10 sections and 45.0247 ps with 20, a change of 0.11% against the 0.5%
bound. The 20-section delay is 0.84 of the step delay of the distributed
line with its coupling grounded (0.377 R C + 0.69 R Cload, 53.37 ps), because
the far parts of the quiet aggressors follow the victim a little. The run is
the unit test
``islet_tests --gtest_filter=WireLadder.DefaultSectionsHoldOnTheLongestNet``
at commit 56aff0a. The deck template is ``decks/ladder.sp``.

Writing a net of your own
=========================

For a net that the generator can make, add a ``[[nets.group]]`` to your
configuration and run ``islet --config FILE nets --out DIR``. The layer must
be modelled and the spacing must be a row with coupling, or the kit stage
stops with both files and both values.

A net written without the generator must have the shape described above: the wire names
``v``, ``a1`` and ``a2``, the instance names of the Verilog netlist, each
coupling capacitor in both nets, and a row in the folder's ``index.csv`` with
the origin ``extracted`` and the SHA-256 of its SPEF file.
``tests/fixtures/nets_example/`` holds one such net, written without the generator. Check the
folder with OpenSTA as described below.

Reading SPEF
============

``islet read-spef``, ``islet ring`` and the ladder decks read SPEF with one
reader. It reads the header, ``*NAME_MAP``, ``*PORTS`` and detailed nets
(``*D_NET``) with their ``*CONN``, ``*CAP`` and ``*RES`` sections. Every
refusal names the file and the line, and the net, node or pin where there is
one, so that a damaged net stops the run instead of giving a wrong delay.

A coupling capacitor belongs to both of the nets it joins, wherever the file
lists it, because SPEF allows it under either net or under both. The
coupling of a net is therefore every coupling capacitor that the net or any
other net lists with one node on it, and each pair of nodes is placed once.
The following constructs are legal SPEF and are read as shown.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Construct
     - How ISLET reads it
   * - Coupling capacitor listed by one of its nets only
     - It counts for both nets.
   * - Coupling capacitor listed by both nets
     - It is placed once, with the value of the net that comes first in the
       file. The two values must agree within 0.1%.
   * - Two or more entries of one net between the same two nodes
     - Capacitors or resistors in parallel, as a circuit would see them. The
       capacitances add, and the resistances combine as parallel resistors.
   * - ``*D_NET`` total
     - It must match the net's own capacitors, or those plus the coupling
       capacitors that only other nets list, within 0.1%.
   * - Net without a ``*RES`` section
     - Lumped. Every node of the net is one node, and the ladder ties its far
       port to its driver with a 0 V source.
   * - Pin or port marked B
     - It is kept as a node of the net, but it is never taken as a driver or
       a receiver, because the file does not say which way it is driven.

The reader refuses the following.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Construct
     - Message names
   * - A ``*CAP`` or ``*RES`` ID used twice within one net (``01`` and ``1``
       are the same ID)
     - both lines
   * - One coupling capacitor that two nets list with values more than 0.1%
       apart (entries of one net between the same nodes are added first)
     - both nets, both values and their lines
   * - A ``*RES`` section that leaves a pin or a capacitor node unconnected
       to the driver
     - the net, the nodes on the driver's side and the nodes cut off, up to
       eight of each
   * - A total that matches neither sum above
     - both sums
   * - A node of another net in ``*CAP`` or ``*RES``, or a coupling
       capacitor whose far node is on no net of the file
     - the node and its net
   * - A resistance of zero or below, a negative capacitance, a repeated
       net, a value that is not a number
     - the entry
   * - Reduced nets (``*R_NET``), inductors (``*INDUC``), ``*POWER_NETS``,
       ``*GROUND_NETS``, ``*DEFINE`` and any other keyword not listed above
     - the keyword

When the net has no single driver, the connection check starts from its first
``*CONN`` pin instead of the driver.

Every net that ISLET times as a stage must have exactly one driver and at
least one receiver in ``*CONN``. A driver is an instance pin marked O or a
port marked I, and a receiver is an instance pin marked I or a port marked O.
``islet read-spef`` applies this check to every net of the file, and the
ladder applies it to ``v``, ``a1`` and ``a2``. The ladder takes the first
receiver as the far end. A net without a driver is refused with its
``*D_NET`` line and each pin with its direction and line, and a second driver
is refused with the lines of both.

``islet read-spef`` prints, for each net, the ``*D_NET`` total, the
coupling as defined above, the number of ``*CONN`` entries and R. R is the
greatest resistance from the driver to a receiver through the resistors, so a
second resistor across a section lowers it as the parallel pair does.

OpenSTA check
=============

``tests/tools/check_nets.sh --cases DIR --lib LIB`` links each net of
``DIR/index.csv`` with the Liberty files given and reads its SPEF, one
OpenSTA run per net. A Warning or Error line, a failed link, a missing file,
an unannotated wire, a malformed index, a net listed twice or an extracted
net whose file does not have the SHA-256 of its row fails the check. The
script does not read the generator comments, which ISLET checks itself. The script also
checks the SPEF text for what OpenSTA lets through without a word: OpenSTA
counts a coupling capacitor only in the net that lists it and ignores the
``*D_NET`` total, so each coupling capacitor must appear in both nets with
one value, and each total must match its capacitors. This is stricter than
ISLET's own reader, which accepts a coupling capacitor listed by one net. A
repeated ``*CAP`` or ``*RES`` ID within a net and a ``*RES`` section that
leaves a node cut off from the driver fail the check as well.

At one net (``--hand NET``, by default the first row) it compares the
victim's wire capacitance and resistance that OpenSTA reports with the layer's
R and C read from setRC.tcl by ``awk`` times the length, within 1%. OpenSTA
has no command for resistance, so the script takes the Elmore delay from
``dv/Y`` to ``rv/A`` twice, with and without the receiver pin capacitance,
and divides the difference by that capacitance. ``make test`` runs the check
on ``tests/cases`` at each corner with the CI sample's R, L and SL libraries,
because the CI set has drivers and receivers in every flavour. The 43 nets
take about 4 s per corner.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Figure at INVx1_R_M2_s18_l40
     - OpenSTA
     - Hand
     - Difference
   * - wire capacitance of ``v``
     - 7.38168 fF
     - 7.38168 fF
     - below 0.001%
   * - resistance of ``v``
     - 1.84924 kohm
     - 1.84924 kohm
     - below 0.001%

These figures come from
``tests/tools/check_nets.sh --cases tests/cases --lib tests/fixtures/islet_R_tt.lib``
at commit ad0a440. ``tests/tools/test_check_nets.sh`` runs the check on the
example net and on broken copies of it. A garbled or cut SPEF, doubled
capacitors, doubled resistors, a coupling capacitor listed by one net only, a
wrong total, a repeated ``*CAP`` or ``*RES`` ID, an open resistor chain, an
unknown pin, missing files, a malformed or repeated index row and a SPEF file
with one byte changed must each fail.
