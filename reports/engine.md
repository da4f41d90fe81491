# Engine report

This report gives the cost of ISLET's simulation engine: the solver work per point, the engine's CPU against batch ngspice, how well the pool uses its workers, and the maximum transient step of the arc decks. Each figure names the command and the commit that made it. Times are ngspice's own analysis seconds or wall seconds on the development machine (8 cores). The efficiency rounds and the benchmark at commit 3dc5936 ran alone on it, and the other figures shared it with other runs, so compare figures within one table, not across tables.

## Newton iterations per time point

The kit stage writes every resistor under 1 mOhm as a 0 V source. The extractor joins terminals of one net with 10 uOhm in FAx1 and BUFx4f (two each, in every flavour). A conductance of 1e5 S puts one rounding step of a node voltage (about 1e-16 V) worth 1e-11 A into the supply branch currents, ten times abstol, so Newton rarely met its current tolerance. Raising abstol to 1e-9 A also cures it in a batch run, which confirms the cause, but it would blur the leakage currents of about 1e-10 A, so the netlist is changed instead.

FAx1_ASAP7_75t_R at TT, arc A to SN with B and CI low, 5 ps and 0.72 fF, at a fixed 0.5 ps maximum step. Command: `build/cmake/islet_tests --gtest_filter=CharKit.ShortedJoinsMoveNoFigureOfTheAdder`, commit 5716abb, least of three runs.

| netlist | Newton iterations | accepted | rejected | iterations per accepted point | analysis |
|---|---|---|---|---|---|
| 10 uOhm joins (as shipped) | 32316 | 1501 | 286 | 21.5 | 10.87 s |
| 0 V sources | 1523 | 643 | 0 | 2.37 | 0.64 s |

At commit 5716abb the same test held every delay, transition, energy and input charge of three FAx1 points (two arcs, the smallest and the largest load) within 0.1% of the netlist with the joins. The largest change is 0.017%, in the energy after the rising input at 46.08 fF. INVx1 and NAND2xp5 have no such resistor, so their imported netlists are unchanged byte for byte. Since the adder's decks load every output (commit 88dcd5e), the joined netlist's own rounding noise moves two figures of the small-load point past 0.1%: the energy after the rising input by 0.18% and the rising input charge by 0.14%, while the 0 V figures stayed the same to six digits. Both stand on `signoff/pending` as `test:joined_adder_rise_energy`. The joined netlist at the largest load did not finish in 300 s of batch ngspice with the new deck, so the test's reference there loads SN first (`test:joined_adder_large_load`).

The quiet start, stopped at 19 ps before the first edge, took 907 accepted and 286 rejected time points and 30,895 iterations (6.8 s) in a batch ngspice run of a deck written like decks/arc.sp, with the joins and a 0.5 ps step (the deck is not committed). With the 0 V sources, at the point's own maximum step of 0.15 ps, it takes 138 accepted time points and 308 iterations (0.12 s), as `build/cmake/islet_tests --gtest_filter=CharKit.FullAdderQuietStartIsCheap` printed at commit 2689708. `CharKit.FullAdderQuietStartIsCheap` holds it to twice the time points that 19 ps needs at that step and to three iterations per accepted point.

`CharKit.EveryArcDeckNeedsAtMostThreeIterationsPerTimePoint` runs the fastest ramp of all 38 arcs of the six R cells at TT, at the smallest load and at the largest load of each cell's table (where the load term of the step gives 1.5 ps). Command: `build/cmake/islet_tests --gtest_filter=CharKit.EveryArcDeckNeedsAtMostThreeIterationsPerTimePoint`, commit 3058541, three workers:

| cell | arcs | iterations per accepted point, smallest load | analysis per edge pair | iterations per accepted point, largest load | analysis per edge pair |
|---|---|---|---|---|---|
| INVx1 | 1 | 2.11 | 0.14 s | 2.08 | 0.30 s |
| BUFx4f | 1 | 2.35 | 0.81 s | 2.24 | 1.58 s |
| NAND2xp5 | 2 | 2.11 to 2.13 | 0.30 to 0.31 s | 2.09 to 2.11 | 0.57 to 0.58 s |
| AOI22xp5 | 12 | 2.12 to 2.19 | 0.46 to 0.74 s | 2.11 to 2.15 | 0.74 to 1.04 s |
| XOR2xp5 | 4 | 2.21 to 2.29 | 0.69 to 0.98 s | 2.17 to 2.19 | 1.24 to 1.37 s |
| FAx1 | 18 | 2.19 to 2.48 | 1.82 to 3.06 s | 2.13 to 2.45 | 3.82 to 4.81 s |

Over a whole table the figure stays as low. `islet --jobs 3 char --cells FAx1_ASAP7_75t_R`, with the configuration's corners reduced to TT, at commit 5ca72f0 (0.5 ps step) simulated 2690 points in 49.6 min. Its 2682 transient points needed a median of 2.52 and at most 2.86 iterations per accepted point, and 8623 s of analysis in all. Every char run prints the median and the worst of this figure over its simulated points, and `build/reports/solver.csv` keeps the counts of each point.

## Engine against batch ngspice

`islet bench-engine` runs the initial grid of one arc through the engine with one worker and through one batch ngspice process per point, in turn point by point, so that both see the same machine speed. The engine's CPU is the worker's own process time for its start-up, one deck load per job and each point. Command: `build/bin/islet --jobs 1 bench-engine --cell INVx1_ASAP7_75t_R`, commit 3dc5936, 64 points, three runs.

| | engine CPU | batch CPU | batch / engine | engine analysis | batch analysis |
|---|---|---|---|---|---|
| least | 13.28 s | 13.88 s | 1.045 | 12.99 s | 12.80 s |
| median | 13.28 s | 14.19 s | 1.066 | 13.07 s | 13.28 s |

ngspice's analysis is 98% of the engine's CPU. An INVx1 point of this grid costs about 0.2 s of analysis, so the start-up and deck parsing that the engine saves are small against it. At commit 5716abb, with the slew term alone, the same command gave a ratio of 0.975 to 1.027 over three runs.

## Parallel efficiency

The pool hands a worker its next point before it decodes the last result and writes its cache entry, splits jobs into units of a quarter of each worker's share, and queues the longest units first (by time points at the largest step). Efficiency is T1 / (N x TN) of the wall time that `islet char` prints, with a fresh build folder and cache, TT only, the workers pinned with `taskset`. Command: `taskset -c CPUS build/bin/islet --config CONFIG --jobs N char --cells CELL`, where CONFIG is islet.toml with corners = ["TT"] and its own build folder, commit 3dc5936. The three rounds ran 1, 2 and 8 workers in turn, so that each round's ratio sees one machine speed.

| cell | round | T1 | T2 | T8 | T1 / (2 x T2) | T1 / (8 x T8) |
|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | 1 | 23.2 s | 14.5 s | 4.9 s | 0.80 | 0.59 |
| INVx1_ASAP7_75t_R | 2 | 23.0 s | 13.1 s | 4.6 s | 0.88 | 0.63 |
| INVx1_ASAP7_75t_R | 3 | 20.8 s | 12.6 s | 3.7 s | 0.83 | 0.70 |
| NAND2xp5_ASAP7_75t_R | 1 | 75.6 s | 43.2 s | 12.2 s | 0.88 | 0.78 |
| NAND2xp5_ASAP7_75t_R | 2 | 74.0 s | 40.9 s | 9.9 s | 0.91 | 0.93 |
| NAND2xp5_ASAP7_75t_R | 3 | 69.3 s | 43.1 s | 11.0 s | 0.80 | 0.79 |

The median efficiency is 0.83 at 2 and 0.63 at 8 workers for INVx1_R, and 0.88 at 2 and 0.79 at 8 workers for NAND2xp5_R.

A cell's run is a chain of stages that each wait for the last: the leakage points, one calibration point per arc at the largest load in a window four times the configured one, the initial grid, and up to three refinement passes of a few points each. INVx1 has one arc, so its calibration point and its refinement points run on one worker while the others wait, and 116 points leave little for eight workers to share. The parent also shares the pinned cores with its workers. At commit 5716abb, before the load term of the step cut the INVx1 calibration point from 5.2 s to 0.57 s of analysis (81,575 time points to 8179), the same rounds gave 0.45 at 8 workers for INVx1_R and 0.49 to 0.66 for NAND2xp5_R. A characterisation of many cells at once keeps the workers far busier, because the stages of all cells run together.

## Maximum step of the arc decks

The plan's rule is that halving the maximum step moves no delay or output transition of either edge by 0.1% or more. A fixed 0.5 ps step fails it at the smallest load: the output transition of INVx1_SL at FF moves by 0.70% at a 5 ps ramp and that of INVx1_R at TT by 0.155%. A fixed 0.2 ps fails and 0.15 ps holds. Each point now runs at the larger of a slew term, 2% of the input slew clamped to 0.15 to 0.25 ps, and a load term, 1.5 ps times the load over the largest load of the cell's table. These figures were measured with a one-off program on the engine that is not committed. The tests below check the rule on a subset of the points and print every figure, at commit ebac1e8:

    build/cmake/islet_tests --gtest_filter='CharKit.HalvingTheStepHolds*'

The AOI22xp5 and XOR2xp5 rows come from the same command at commit d269802.

| deck | worst change at half the step | where |
|---|---|---|
| INVx1_R TT | 0.050% | transition, 0.72 fF, 16 ps ramp |
| INVx1_SL FF | 0.062% | transition, 0.72 fF, 16 ps ramp |
| FAx1_R TT (A to SN when B & !CI) | 0.0085% | transition, 1.30 fF, 320 ps ramp |
| BUFx4f_R TT | 0.029% | transition, 2.88 fF, 16 ps ramp |
| NAND2xp5_R FF (A to Y) | 0.057% | transition, smallest load, 16 ps ramp |
| NAND2xp5_R FF (A to Y), load term | 0.047% | delay, 23.04 fF, 5 ps ramp |
| AOI22xp5_R TT (A1 to Y when A2 & !B2 & !B1) | 0.037% | delay, 23.04 fF, 5 ps ramp |
| XOR2xp5_R TT (A to Y when B and when !B) | 0.050% | transition, 0.36 fF, 16 ps ramp (when !B) |

The whole study covered the 5, 16 and 320 ps ramps at each of the eight loads of the initial grid and the points where the load term takes over. A slew term above 0.25 ps fails (0.11% at a 0.3 ps ceiling), because at a small load the output edge stays fast however slow the ramp is. A 4 ps load term fails on BUFx4f_R (0.11%) and on NAND2xp5_R FF (0.14%).

Analysis time over the 64 points of one arc's initial grid, three workers, and of the whole CI sample (`islet --jobs 3 char --sample ci`, 3132 points):

| step | INVx1_R TT A to Y | FAx1_R TT A to SN | CI sample wall | CI sample analysis |
|---|---|---|---|---|
| fixed 0.5 ps (fails the rule) | 14.1 s | 285.5 s | 221 s | 612 s |
| fixed 0.15 ps | 44.0 s | 838.8 s | | |
| slew term only | 33.6 to 38.9 s | 458 to 601 s | 486 to 544 s | 1385 to 1514 s |
| slew and load terms (adopted) | 16.7 s | 252.9 s | 264 s | 749 s |

The ranges are two runs of the same rule on the shared machine. The adopted rule costs about as much as the old fixed 0.5 ps step and holds the rule. No delay or transition of the CI sample's libraries moved by more than 0.063% between the slew-only and the adopted rule.

## Parent memory

The parent keeps each point's figures and solver counts and drops its vectors as soon as the point is measured, whether the result came from a worker, from the cache or from an equal point of the same run (`engine::run_measured`, `Measured.EachPointIsHandledOnceAndItsVectorsAreDropped`). Before commit 765c969 it kept every point's vectors until the run ended.

Peak resident memory of the parent (`/usr/bin/time -v`, "Maximum resident set size"; the workers are separate processes and not counted) for `islet --config CONFIG --jobs 3 char` at TT in the R flavour, each run with a fresh build folder and cache. CONFIG is islet.toml with corners = ["TT"], flavours = ["R"], the cells below and a build folder of its own. The old figures are of commit 47d4d4b and the new of commit 5d5f253. The runs shared the machine with other runs, so their wall times are not comparable.

| cells | points | before (47d4d4b) | after (5d5f253) |
|---|---|---|---|
| `islet kit` alone, INVx1 | 0 | 99.4 MB | 101.0 MB |
| INVx1 | 116 | 99.2 MB | 101.7 MB |
| INVx1, NAND2xp5, XOR2xp5 | 808 | 122.4 MB | 102.2 MB |
| FAx1 | 1376 simulated, 684 repeated | 398.5 MB | 98.7 MB |

The first row is `islet --config CONFIG kit` with the INVx1 configuration. The kit stage alone takes about 100 MB. After the change a char run stays within 1.3 MB of that, whatever its number of points, where before it added 23 MB for the three cells and about 300 MB for FAx1. The kit stage of 5d5f253 reads the model cards of all three corners to compare them, which adds about 1.6 MB.

Between the two FAx1_R libraries every timing table, pin capacitance and leakage value is the same byte for byte. Only 192 `rise_power` and `fall_power` lines differ, with every value on them halved, because 5d5f253 also shares the energy of an input edge that switches both CON and SN between their two groups.
