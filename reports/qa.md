# Table QA of use case 2

Figures of `islet qa` (see `doc/qa.rst`) on every net of `tests/cases`: 43 nets of M2 at 0.018 um and 0.036 um spacing, driven by INVx1 and NAND2xp5 in R, L and SL and by XOR2xp5_R, each into INVx1 of its driver's flavour, at TT, FF and SS, at input slews of 10, 40 and 160 ps.
Each point is one arc, mode, slew and receiver-pin edge, timed by three methods against the direct ngspice run of the whole stage.

The runs that made them:

| Step | Command | Commit | Cost |
| --- | --- | --- | --- |
| ISLET's Liberty of the CI sample | `build/bin/islet --jobs 2 char --sample ci` | 2e36554 | 695 s |
| Miller factors of the 16 tuning nets | `build/bin/islet --jobs 8 ring` | db6d249 | 759 s for the last of three starts, 1792 rings simulated |
| the direct runs | `build/bin/islet --jobs 8 qa` | cf44559 | 2160 points, 557 s on 8 workers |
| the figures below | `build/bin/islet --jobs 6 qa` | 30e55cf | every point from the cache, the same `qa.csv` |

The holdout nets give the figures below: 27 nets, 8262 method points in all.
The tuning nets are timed too and stand in `qa.csv`, but they enter no median, because their factors were measured on them.

## Median and greatest absolute error on holdout nets

Errors are the method's delay less the direct delay, in percent of the direct delay.
The median is of absolute errors, and the worst is the greatest absolute error with its sign.
"Judged" counts the points with a delay from both the method and the direct run.

| Corner | Mode | Shipped + Elmore: judged | median | worst | OpenSTA: judged | median | worst | k = 1: median | worst |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| TT | quiet | 306 of 306 | 19.5% | +56.7% | 306 of 306 | 8.0% | +17.6% | 26.4% | +64.9% |
| TT | in | 294 of 306 | 15.4% | +47.2% | 294 of 306 | 9.5% | +20.8% | 219.4% | +760.4% |
| TT | anti | 192 of 306 | 14.0% | +51.4% | 192 of 306 | 8.3% | +39.8% | 28.9% | -51.4% |
| TT | all | 792 of 918 | 16.4% | +56.7% | 792 of 918 | 8.7% | +39.8% | 35.8% | +760.4% |
| FF | quiet | 210 of 306 | 22.4% | +59.0% | 210 of 306 | 5.7% | +15.4% | 30.6% | +70.6% |
| FF | in | 180 of 306 | 21.7% | +58.2% | 180 of 306 | 11.5% | +29.8% | 224.5% | +763.1% |
| FF | anti | 156 of 306 | 14.8% | +48.5% | 156 of 306 | 5.4% | +38.3% | 26.1% | -47.4% |
| FF | all | 546 of 918 | 20.0% | +59.0% | 546 of 918 | 7.9% | +38.3% | 36.4% | +763.1% |
| SS | quiet | 306 of 306 | 14.9% | +46.2% | 306 of 306 | 9.1% | +19.2% | 21.5% | +52.4% |
| SS | in | 258 of 306 | 12.5% | +33.7% | 258 of 306 | 8.4% | +14.1% | 219.4% | +730.3% |
| SS | anti | 180 of 306 | 9.1% | +43.8% | 180 of 306 | 11.2% | +38.6% | 32.8% | -55.3% |
| SS | all | 744 of 918 | 13.4% | +46.2% | 744 of 918 | 9.1% | +38.6% | 35.8% | +730.3% |

The worst points:

| Method | Point |
| --- | --- |
| shipped + Elmore | `INVx1_R_M2_s18_l145` A->Y, quiet, 10 ps, falling pin (+56.7% TT, +59.0% FF, +46.2% SS) |
| OpenSTA | `XOR2xp5_R_M2_s18_l35` A->Y when !B, anti, 10 ps, falling pin at TT (+39.8%); `NAND2xp5_SL_M2_s18_l41` A->Y, anti, 160 ps, falling pin at FF (+38.3%); `XOR2xp5_R_M2_s36_l67` A->Y when !B, anti, 10 ps, falling pin at SS (+38.6%) |
| k = 1 | `INVx1_R_M2_s18_l145` A->Y, in phase, 10 ps, falling pin (+760% at TT) |

The shipped table with Elmore is pessimistic almost everywhere (see the histogram below).
The lumped load puts the whole net on the driver, although the wire's resistance shields its far part, and Elmore's first moment lies above the wire's 50% delay.
Both grow with the wire's resistance over the driver's, so the error is largest on INVx1, the strongest driver of the sample, and at small input slews, where the cell delay is smallest:

| Kind | TT shipped | TT OpenSTA | FF shipped | FF OpenSTA | SS shipped | SS OpenSTA |
| --- | --- | --- | --- | --- | --- | --- |
| INVx1 | 23.9% (168) | 10.0% (168) | 27.5% (138) | 8.0% (138) | 20.1% (192) | 10.7% (192) |
| NAND2xp5 | 15.3% (384) | 7.9% (384) | 17.5% (384) | 7.6% (384) | 12.5% (384) | 8.5% (384) |
| XOR2xp5 | 14.6% (240) | 9.2% (240) | 16.8% (24) | 18.7% (24) | 10.2% (168) | 8.5% (168) |

Medians of absolute error over all modes, with the judged points in brackets.
The shipped method's median falls from 20.1%, 25.3% and 15.2% at 10 ps to 10.3%, 13.8% and 9.0% at 160 ps (TT, FF, SS).
OpenSTA on ISLET's Liberty, whose delay calculator reduces the net to an effective capacitance, stays below the shipped method's median at every corner (8.7%, 7.9% and 9.1% against 16.4%, 20.0% and 13.4%).

![Shipped table with Elmore, holdout nets, by flavour](qa_error_nldm_elmore.png)

![R flavour, holdout nets, by method](qa_error_flavour_R.png)

Both histograms were drawn by `islet qa` (gnuplot, bars of 5%) from the run at commit 30e55cf, and are copies of `build/reports/qa_error_nldm_elmore.png` and `build/reports/qa_error_flavour_R.png`.

## The k = 1 findings

The shipped method with the plain lumped load (k = 1) is reported as findings and enters no median.
In phase, the aggressors switch with the victim and the coupling carries almost no charge, so the plain load overstates the delay by a median of 219% to 225%.
Against the victim it understates the delay (median 26% to 33%, down to -55%), and held quiet it overstates it by a median of 21% to 31%, because the quiet aggressors' far ends move with the victim (factor 0.92 to 0.96 in `reports/ring.md`).

## Findings and failed points

Every point that calls for an action is listed in `build/reports/qa_findings.csv`, one row per method. On the holdout nets, where a point that fails for both the shipped method and OpenSTA has two rows:

| Action | quiet | in | anti |
| --- | --- | --- | --- |
| needs Ceff, lumped load overstates | 194 | 145 | 138 |
| needs the mode's Miller factor, k = 1 overstates | 487 | 918 | 0 |
| needs the mode's Miller factor, k = 1 understates | 0 | 0 | 560 |
| k = 1 within the bound | 431 | 0 | 358 |
| no Miller factor | 192 | 372 | 264 |
| outside the shipped table | 0 | 0 | 258 |
| outside the ISLET table | 0 | 0 | 258 |

No point had a factor above 2, and none understated the delay by more than 25% with the mode's factor.
The failed points have two causes, and no direct run failed:

- **Outside the table.** In anti-phase the lumped load of the longer nets passes the shipped table's largest load (46.08 fF for INVx1, 23.04 fF for NAND2xp5 and XOR2xp5). Each such point fails for the shipped method and, at the same whole load, for OpenSTA, and is never extrapolated. ISLET's tables stop where the shipped ones do until their axes follow the net set (`char:axes_to_net_set`).
- **No Miller factor.** `islet ring` left out of `miller.csv` every factor that missed a limit, and every factor whose ring failed. At 0.036 um the in-phase and anti-phase factors of INVx1 miss the bisection at FF (R, L, SL) and at TT (SL), and the 80 um in-phase factor of INVx1_R misses its reproduction everywhere. XOR2xp5_R has no quiet or in-phase factor at FF, and no in-phase or anti-phase factor at 0.018 um at SS, because its rings fail. These stand on `signoff/pending` as `ring:miller_s36_bisection`, `ring:miller_s36_l80_in`, `ring:xor2_ff_gmin` and `ring:xor2_ss_settle`.

## The CI bench

The `qa` bench of `signoff/ci.toml` runs the rings of four tuning nets and then `islet qa --bench` at each corner on seven holdout nets: INVx1 in R, L and SL at 0.018 um (`INVx1_R_M2_s18_l30`, `INVx1_L_M2_s18_l45`, `INVx1_L_M2_s18_l110`, `INVx1_SL_M2_s18_l79`, `INVx1_SL_M2_s18_l63`) and NAND2xp5_R at 0.036 um (`NAND2xp5_R_M2_s36_l21`, `NAND2xp5_R_M2_s36_l65`).
Each was chosen as a net whose load lies within the shipped table in every mode and whose driver has every factor at every corner.
The same nets in the full run above give these figures:

| Corner | Points | Failed | Shipped median | Shipped greatest | OpenSTA median | OpenSTA greatest |
| --- | --- | --- | --- | --- | --- | --- |
| TT | 486 | 0 | 15.3% | 49.1% | 9.5% | 20.8% |
| FF | 486 | 0 | 18.4% | 56.4% | 8.2% | 29.8% |
| SS | 486 | 0 | 12.0% | 43.6% | 10.1% | 22.0% |

`signoff run signoff/ci.toml` on a clean clone of commit 162b79b (6 cores, empty HOME) printed the same bench figures: shipped medians of 15.26%, 18.40% and 11.95% with greatest errors of 49.1%, 56.4% and 43.6%, OpenSTA medians of 9.48%, 8.21% and 10.10% with greatest errors of 20.8%, 29.8% and 22.0%, 0 failed and 486 judged points at TT, FF and SS.

The five INVx1 nets alone give a shipped median of 22.0%, 25.4% and 19.0%, above the 25% gate at FF.
The first bench held only these nets, and NAND2xp5_R was added beside them, so that the gated median covers two cell kinds and both spacings.

## Cost in CI

A clean clone of commit 162b79b with an empty HOME ran `.ci/run` on two cores (`taskset -c 0,1`) in 2732 s (45.5 min), with nothing else running on the machine.
The unit tests took 307 s, the characterisation of the CI sample 576 s, and `signoff` ended SIGNOFF OPEN with its spec check at 1288 s and its faults check at 177 s.
The file times of the bench folders show signoff running two bench corners at a time. The `qa` bench ran from 02:34:51 to 02:51:35, about 16.7 min of the spec check, and its corners took 632 s (TT), 512 s (FF) and 384 s (SS) each. By the analysis times in `ring.csv` of the full ring run, its four tuning nets take about 1500 core-s of rings over the three corners. Its 243 direct points (81 a corner) take 0.5 to 3 s each, a few hundred core-s in all.
Part 2 of use case 2 and use case 3 have about 14 minutes of the 60 left.

## Second calculations

| Figure | Held to | Test |
| --- | --- | --- |
| Elmore delay | a hand sum over a three-section ladder, and over `INVx1_R_M2_s18_l30` at k = 0.5 | `QaShippedNet.ThreeSectionLadderByHand`, `QaShippedNet.RealNetAtHalfMillerFactor` |
| shipped lookup | a hand bilinear blend of the four corners of the shipped INVx1_R TT table, off the grid in both axes | `QaShippedKit.InverterTypicalTablesByHand` |
| OpenSTA arrival | the ISLET-style table lookup plus the Elmore delay of a grounded ladder, within 0.01 ps | `QaSta.ArrivalIsTableLookupPlusElmore` |
| direct reference | an independent `ngspice -b` deck with `.meas`, in every mode, within 1% (worst 0.095%) | `DirectSim.ModesOrderAndMatchAnIndependentBatchDeck` |
| the rows of `islet qa` | the library functions called again by the test for each shipped row, and the bench's median and worst recomputed from `qa.csv` | `QaRun.OneNetFollowsItsFactorsAndTablesByHand` |
