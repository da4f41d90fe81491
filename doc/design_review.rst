=============
Design review
=============

The ISLET plan went through a design review before any design work, and the
plan was changed for each finding except the two notes at the end. This
chapter keeps the project's record of those findings, one row each, with the
test or run that covers it today. The findings are grouped as in "Design review of the ISLET plan"
(sections Ordinary operation, Limits, errors and mode changes, Budgets, and
Held but noted).

The parts built today are the kit stage, the simulation engine, the
measurements, the characterisation of all six cell kinds in the R, L and SL
flavours at TT, FF and SS, the Liberty writer, the SDF check of the mapped
adder, the layer model, the nets of ``islet nets`` on M2 with their SPEF
check in OpenSTA, the rings of use case 1, the first part of the table QA
of use case 2, and the sign-off configurations.
Not built yet are the nets on M3 to M7, the π model with effective
capacitance and the timed paths of use case 2, the reduced models of use
case 3, the driver resistance fit of use case 4, the planted fault of the
π model, and ``islet plan``,
``shard`` and ``merge``. A finding whose
fix lives in an unbuilt part gives the key of its row on ``signoff/pending``.

Findings on the plan
====================

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - O1
     - Tp taken with driver-held quiet aggressors is not the grounded
       baseline that the ring formula assumes. On INVx1_R with 80 um of M2
       the quiet far ends rise by 0.13 V, and the formula gives an
       anti-phase dCc/Cc of 1.80 where bisection gives 1.29.
     - high
     - Tp grounds its coupling capacitors (ideal quiet). The driver-held
       case is reported with its own Miller factor, which table QA uses for
       its quiet mode.
     - built. The Tp deck ties the victim's coupling capacitors to
       ground and places no aggressor
       (``RingDeck.CasesPlaceTheirWireAndAggressors``). The quiet case has
       its own Miller factor, measured against Tp and held to ngspice by its
       grounded Ceff ring and its bisection like the others (0.92 to 0.96 on
       the CI ring nets, ``reports/ring.md``).
   * - O2
     - A π model with a one-pole receiver side misses the slew at the
       receiver, by +15.5% for BUFx4f_R on 160 um of M2, while the two-pole
       model stays within 1.2%.
     - high
     - The π is judged at the driver pin and the two-pole model at the
       receiver. Receiver-side misses of the Elmore and π models go on the
       findings list.
     - not built yet (``reduce:pi_driver``, ``reduce:two_pole_receiver``)
   * - O3
     - In the BUFx4f ring the aggressor copies were fed from the stage
       input, which is the INVx1 input, so the in-phase aggressors switched
       against the victim and one stage early.
     - high
     - The copies are fed from the input pin of the victim's driver, and
       each ring must show the in-phase delay below Tp and Tp below the
       anti-phase delay.
     - built. The sources read the driver's own input, ``mid<k>`` in the
       BUFx4f ring (``RingDeck.BufferStageFeedsItsAggressorsFromTheInverterOutput``).
       The rows ``ring_m2_in_below_tp`` and ``ring_m2_anti_above_tp`` of
       ``signoff/ci.toml`` hold the order at every corner, and the planted
       fault ``ring_phase_swapped`` fails the first. The rows
       ``ring_m2w_in_below_tp`` and ``ring_m2w_anti_above_tp`` hold the same
       on the M2 ring at 0.036 um.
   * - O4
     - The median of shipped NLDM plus Elmore put a plain lumped load
       (k = 1) under each switching mode, so the large in-phase errors broke
       the 25% gate.
     - high
     - The shipped method scales the coupling by the mode's Miller factor.
       Rows with k = 1 are reported as findings and kept out of the median.
     - built. ``islet qa`` scales the coupling by the mode's factor from
       ``miller.csv`` and writes the k = 1 method as ``nldm_elmore_k1``,
       whose rows are findings and enter no median
       (``QaRun.OneNetFollowsItsFactorsAndTablesByHand``). The ``qa`` bench
       holds the median of the scaled method over its holdout nets to 25%
       at every corner (row ``qa_nldm_elmore_median``).
   * - O5
     - setRC.tcl states no units, so a reader must either stop or guess, and
       a wrong guess moves R and C by a factor of 1000.
     - medium
     - R and C take the units of the shipped Liberty header, as OpenROAD
       does, and the total C is checked against rcx_patterns.rules within
       10%.
     - built. ``WireLayers.WrongCapacitanceUnitIsCaught`` in
       ``tests/unit/test_wire.cpp`` reads setRC.tcl in pF and sees M2 miss
       the rules by 99.9%. ``WireLayers.AgreementHoldsJustInsideTenPercentAndFailsJustPast``
       holds the 10% bound on both sides, and
       ``WireLayers.KitStageStopsForANetOnARefusedLayer`` shows the message
       with both files and both values. The bound leaves M3 to M7 out
       (``nets:layer_agreement``).
   * - L1
     - A point that failed in CI led ISLET to write a pending row, so
       ``signoff`` ended OPEN with exit status 0 and CI passed.
     - high
     - ISLET never writes ``signoff/pending``. Failed points go to
       ``build/reports/failed.csv`` and the command exits non-zero. A model
       left out needs a committed row with its measured error.
     - built. In ``tests/unit/test_engine.cpp``,
       ``Engine.WarningAtLoadFailsEveryPoint`` and
       ``Engine.WarningAtRunFailsOnlyItsPoint`` show that a warning fails its
       point, and ``Engine.KilledWorkerIsReplacedAndPointRetriedOnce`` shows
       that a killed worker's point is tried once more and then fails.
   * - L2
     - A stop rule of "tolerance or 40 steps" always reaches its step count,
       so it cannot fail. At SS the period check leaves more error than the
       0.05 ps stop, and the bracket end came back as a result.
     - high
     - Each limit is a count, and reaching a count without meeting the
       tolerance is a failure. The bracket must straddle the target before
       the first step, and the tolerance is 0.005 in dCc/Cc.
     - built. The engine's point limit fails the points past it
       (``Engine.PointLimitFailsTheRest``). The bisection runs both ends
       first and must find them straddling the target, stops at 0.005 in
       dCc/Cc and fails its point after 40 midpoints
       (``RingMethodBisection.TargetOutsideTheBracket``,
       ``RingMethodBisection.StepDelayRunsOutOfSteps``, and the run with one
       step allowed in ``RingMethodRun.FiguresFollowFromTheirRingsByHand``).
   * - L3
     - In-phase Ceff at or below zero. OpenSTA refuses a negative coupling
       reduction factor with Error 572, and ngspice accepts without a
       message the negative node capacitance that a bisection step reaches.
     - high
     - The SPEF is written with its coupling already grounded and scaled
       and is read with no factor. The bisection starts at the lowest
       feasible value, and a target below it is a finding.
     - partly built. OpenSTA reads every written SPEF with no warning and
       no factor (``tests/tools/check_nets.sh`` in ``make test``). The
       bisection starts at the lowest feasible k, lists a target below it as
       a finding, and a grounded ring refuses a victim node below zero by
       name (``RingMethodFeasible.*``,
       ``WireLadder.VictimNodeBelowZeroIsRefusedAndAtZeroHasNoCapacitor``).
       Table QA writes each net's SPEF with its coupling grounded at k times
       its value, which OpenSTA reads with no factor and no warning, and
       refuses a node below zero by name
       (``QaSta.GroundedSpefRefusesNegativeNode``,
       ``QaShippedNet.NegativeNodeRefused``).
   * - L4
     - A 160 um M2 net in anti-phase loads NAND2xp5 with about 56 fF
       against a table that stops at 23.04 fF, so each method extrapolates
       where the gates are decided.
     - medium to high
     - The load and slew axes extend to what the net set produces, at most
       twice the shipped maxima. The generator limits each driver's net
       length to its table, and a lookup outside the index range fails the
       point.
     - partly built. A lookup outside the range fails
       (``tests/unit/test_table.cpp``, ``Table.OutsideTheRangeThrows``).
       The generator limits each length so that the load at the Miller
       bound of 3 plus the receiver pin stays within twice the shipped
       table's largest load (``WireNets.LengthLimitByHandAndJustPastIt``).
       Table QA fails a shipped lookup outside the table and an OpenSTA
       point whose input slew or whole grounded load lies outside ISLET's
       table, and lists both
       (``QaShippedLookup.JustOutsideEachEndOfEachAxisFails``,
       ``QaRun.MissingFactorAndTableEdgeFailTheirPointsByName``). The axis
       extension is not built yet (``char:axes_to_net_set``).
   * - L5
     - Divisions by zero. A spacing without coupling makes C1 and k 0/0, a
       NaN drops out of a worst-of figure, a dropped y2 gives an infinite
       resistance that ngspice rejects, and M2 and M3 give the C1 fault no
       layer to act on.
     - medium
     - The generator refuses spacings without coupling, and each division
       checks its denominator. The π builder returns its lumped limit when
       y2 is negligible, and the C1 fault is planted where C1 lies well
       below 1. M4 is not modelled, so the plan moved it to M2 at 0.036 um
       (C1 of 0.80).
     - partly built. The generator refuses a spacing without coupling
       with the rules file and line (``WireLayers.SpacingWithoutCouplingIsRefused``
       and ``WireLayers.KitStageStopsForANetOnARefusedLayer``). Every
       division of the ring method checks its denominator and fails its
       point (``RingMethodC1.RefusesBadDenominators``,
       ``RingMethodMiller.RefusesBadInputs``). The fault ``c1_forced_one``
       is planted on the M2 ring at 0.036 um and fails
       ``ring_m2w_c1_share``. The π builder is not built yet
       (``reduce:pi_driver``).
   * - B1
     - One ring per QA net at three corners takes 70 to 130 minutes on two
       cores for twelve INVx1 nets, so CI cannot end within 60 minutes.
     - high
     - The CI content is fixed and small. AOI22xp5 and FAx1 run only in the
       release configuration.
     - partly built. The characterisation part of the CI content is fixed
       in ``signoff/ci.toml``, and so are the ring benches of INVx1_R on the
       two M2 ring nets and the ``qa`` bench, which rings four tuning nets
       and times seven holdout nets at each corner. The part 2 figures of
       the QA and the reduce bench are not built yet (``qa:pi_ceff_worst``,
       ``reduce:pi_driver``).
   * - B2
     - A CMake build folder copied with the project rebuilds the original
       tree, so the patch of a planted fault is never compiled.
     - high
     - Each fault's build configures a fresh folder inside the copy by a
       relative path, and the benches call islet by a relative path.
     - partly built. Every build folder writes islet to ``build/bin`` of
       its own source tree, and the make targets and the ring benches call it
       there by a relative path. The faults ``ring_phase_swapped`` and
       ``c1_forced_one`` configure ``build/fault`` inside the copy and are
       caught. The compiler runs through ccache with its cache in
       ``build/ccache``, so the copy compiles only the patched file. The
       third fault is not built yet (``fault:pi_second_moment_dropped``).
   * - B3
     - The full library takes about 60 core-hours, and one corner's ring
       bench outlasts the default 30-minute run limit of ``signoff`` on a
       cold cache.
     - medium
     - A release run follows a cache-warming ``islet run``, the benches set
       ``minutes``, FAx1 rings use one net per flavour and corner, and
       ``islet plan`` and ``islet shard`` spread the rest.
     - partly built. The point cache is built
       (``Engine.KeyFollowsEveryInput``,
       ``Engine.CorruptCacheEntryIsRewritten``). Plan, shard and merge are
       not built yet (``engine:shards``).
   * - B4
     - A 0.05 ps bisection stop is finer than the ring can measure and far
       finer than the 0.05 gate on dCc/Cc needs, and it costs over half of
       each ring result.
     - medium
     - The bisection stops at 0.005 x (Tp - T0) x C1, about ten steps, and
       rings use a maximum step of 1 ps or less.
     - built. Rings step at 1 ps, and T0 at 0.5 ps, because at 1 ps
       its stage delay moved by 0.115% when the step was halved
       (``RingSim.HalvingTheStepMovesNoStageDelay``). The bisection stops at
       0.005 x (Tp - T0) x C1 and took two to nine steps on the CI rings
       (``reports/ring.md``).
   * - Note
     - Bilinear interpolation on the planned grid met the arc bound on the
       shipped INVx1 table with a wide margin.
     - note
     - No change. Each table is still checked at the centre of each grid
       cell.
     - built. The centre check runs on each characterised table and lists
       misses in ``build/reports/misses.csv``. ``tests/unit/test_grid.cpp``
       covers the miss rule and the centre estimate.
   * - Note
     - Halving the step from 0.4 ps to 0.2 ps moved an INVx1 delay by 0.04%,
       so the step rule is affordable.
     - note
     - The rule covers the output transition as well as the delay. The arc
       deck family's maximum step is 2% of the input slew, between 0.15 ps
       and 0.25 ps, because 0.5 ps moved the output transition of INVx1_SL
       at FF by 0.7%. Above that, a load term of 1.5 ps times the load over
       the table's largest load takes over, because the large loads hold
       most of the analysis time.
     - built (``tests/unit/test_char.cpp``, ``CharKit.HalvingTheStepHoldsOn*``
       on INVx1_R at TT, INVx1_SL at FF, FAx1_R at TT, BUFx4f_R at TT and
       NAND2xp5_R at FF)

Cases from a second review
==========================

A second review of the plan gave the five cases below. Each comes with the
rule that closes it and a row on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 7 33 40 20

   * - ID
     - Failing case
     - Rule
     - Status
   * - R2-1
     - One input edge of FAx1 switches both CON and SN, and the internal
       energy of that edge is written in full in the groups of both
       outputs, so a power tool counts it twice.
     - Where one input edge switches several outputs, the measured energy
       is shared among their groups so that it sums to the energy once.
       OpenSTA's internal power of FAx1 is compared with ngspice in one such
       state.
     - built in part. The energy is shared equally between the outputs
       that switch, and the sum is held within 2% of a second ngspice
       simulation at FAx1_L at FF
       (``CharKit.AdderEdgeThatSwitchesBothOutputsSharesItsEnergy``).
       OpenSTA's power report is not compared yet
       (``char:fax1_energy_sta``).
   * - R2-2
     - A refused or unbracketed case (a bisection bracket that does not
       straddle, a negative node, a refused two-pole fit) drops out of the
       gated figures.
     - Each such case in a gated set counts as a failed point. Each bench
       prints the number of cases judged, and a [[spec]] row holds it to the
       planned number.
     - built for the ring benches. A C1, reproduction or bisection point
       that is refused, unbracketed, out of steps or whose rings failed
       counts as failed, and the rows ``ring_m2_method_judged_points`` and
       ``ring_m2w_method_judged_points`` hold the judged count to seven
       (``RingMethodRun.FiguresFollowFromTheirRingsByHand``). In the ``qa``
       bench a point with no factor, outside a table, refused by OpenSTA or
       whose direct run failed counts as failed, and the row
       ``qa_judged_points`` holds the judged count to the plan. The reduce
       bench is not built yet (``bench:refused_cases_counted``).
   * - R2-3
     - The plan does not say where the Miller factor k of a net with the
       role holdout comes from, and the obvious reading measures it on that
       same net.
     - k is measured on tuning nets only, keyed by cell, flavour, corner,
       layer, spacing, length and mode, with a defined interpolation over
       length. Rings are run for each driver that the qa bench uses.
     - built. ``islet ring`` refuses the method on a holdout net,
       runs every tuning net with its own driver when no net is named, and
       writes ``build/reports/miller.csv``. The rule over length is linear
       between the nearest measured lengths and the nearest length's k
       outside them (``RingMethodTable.*``). ``islet qa`` reads it for
       every net and fails a mode whose key has no factor
       (``QaRun.MissingFactorAndTableEdgeFailTheirPointsByName``).
   * - R2-4
     - Reduced SPEF is only checked for being read, and the delay that
       OpenSTA computes from it is not compared with anything.
     - For each reduced model type, a resistively shielded net is timed in
       OpenSTA from the written ``*R_NET`` file, and a [[spec]] row holds
       that delay to ngspice.
     - not built yet (``reduce:sta_delay``)
   * - R2-5
     - The 25% median gate takes signed errors, so errors of opposite sign
       cancel.
     - The gated figure is the median of the absolute percentage errors, and
       the worst error is the greatest absolute error. Signed errors stay in
       the findings and histograms. A test uses errors of both signs.
     - built. ``qa::median_absolute`` and ``qa::greatest_absolute``
       (``QaFigures.MedianIsOfAbsoluteErrorsInEitherOrder``,
       ``QaFigures.GreatestIsOfAbsoluteSizeAndKeepsItsSign``), and the
       bench figures are held to them
       (``QaRun.OneNetFollowsItsFactorsAndTablesByHand``).

Cases from the review of the ring bench
=======================================

A review of the ring bench, the layer model and the SPEF changes gave the two
cases below.

.. list-table::
   :header-rows: 1
   :widths: 7 33 40 20

   * - ID
     - Failing case
     - Rule
     - Status
   * - R1
     - A grounded Cc on the outer side of every aggressor makes the
       aggressors lag in phase, so the in-phase ring runs 74% slower than
       the ring without coupling, and dCc/Cc falls with no check failing.
     - Each aggressor is loaded as a line of an equal bus in the same mode:
       nothing outside and a Cg receiver wire in phase, 2 Cc and Cg + 4 Cc
       against, Cc and Cg + 2 Cc held quiet.
     - built (``RingDeck.AggressorsAreLoadedAsLinesOfAnEqualBus``,
       ``RingDeck.BufferAggressorReceiverMirrorsTheVictimsNextStage``). The
       in-phase ring lies within 0.03% of the ring without coupling on both
       CI ring nets at every corner (``reports/ring.md``).
   * - R2
     - At 0.036 um on M2 the layer model kept setRC.tcl's total, so Cc came
       out 54% above the rules' figure.
     - Each spacing takes its own rules row, scaled by one factor per layer,
       setRC.tcl's C over the rules' total at minimum spacing.
     - built (``WireLayers.WiderSpacingTakesItsOwnRulesRowScaledByOneFactor``).
       The C1 from the sweeps of the 0.036 um ring lies within 0.008 of the
       model's 0.799 (``reports/ring.md``).
