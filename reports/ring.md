# Ring of use case 1

Figures of the ring of use case 1 (five stages of INVx1_ASAP7_75t_R, see `doc/ring.rst`) on the two CI ring nets, 40 um of M2 with 10 π sections at 0.018 um spacing (`INVx1_R_M2_s18_l40`) and at 0.036 um (`INVx1_R_M2_s36_l40`).
Unless a section says otherwise, they were made by `build/bin/islet --jobs 4 ring --cell INVx1_ASAP7_75t_R --net INVx1_R_M2_s18_l40 --net INVx1_R_M2_s36_l40` at commit 131f968, which ran 254 rings on a cold cache in 260 s (677 core-s of ngspice and measurement) and wrote `ring.csv` and `coupling.csv`.
The benches `ring_m2` and `ring_m2w` of `signoff/ci.toml`, run through `signoff` with its own model header and the kit's cell netlist on a clean clone of commit 131f968, printed the same figures.

## Stage delays

| Spacing (um) | Corner | T0 (ps) | Tp (ps) | quiet (ps) | in-phase (ps) | anti-phase (ps) | 2Cc (ps) | 0 (ps) | quiet far end (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.018 | TT | 6.3348 | 62.896 | 59.887 | 12.813 | 112.09 | 112.92 | 12.811 | 68.7 |
| 0.018 | FF | 4.4778 | 43.517 | 40.671 | 9.2554 | 77.362 | 77.728 | 9.2530 | 86.3 |
| 0.018 | SS | 9.7576 | 97.599 | 93.812 | 19.283 | 174.03 | 175.84 | 19.282 | 54.0 |
| 0.036 | TT | 6.3348 | 41.923 | 40.570 | 14.349 | 69.118 | 69.464 | 14.347 | 57.6 |
| 0.036 | FF | 4.4778 | 29.174 | 27.905 | 10.308 | 47.864 | 48.009 | 10.306 | 71.8 |
| 0.036 | SS | 9.7576 | 64.798 | 63.086 | 21.681 | 107.12 | 107.87 | 21.680 | 45.4 |

The in-phase delay lies below Tp and the anti-phase delay above it on both nets at every corner, which the rows `ring_m2_in_below_tp`, `ring_m2_anti_above_tp` and their `ring_m2w` twins hold.

## Aggressors loaded as an equal bus

Each aggressor line is now loaded as a line of an equal bus switching in the same mode (`doc/ring.rst`, section The circuit).
The gaps below set the in-phase ring against the ring with no coupling (in/0 - 1) and the anti-phase ring against the ring with twice the coupling grounded (anti/2Cc - 1).
Before is the binary of commit 451b6de (open aggressor receivers, one-sided aggressors), run with `--bench` at each corner on each net; after is the run above.

| Spacing (um) | Corner | in/0 before | in/0 after | anti/2Cc before | anti/2Cc after |
| --- | --- | --- | --- | --- | --- |
| 0.018 | TT | +2.39% | +0.016% | -1.74% | -0.74% |
| 0.018 | FF | +2.69% | +0.026% | -1.35% | -0.47% |
| 0.018 | SS | +2.17% | +0.008% | -1.69% | -1.03% |
| 0.036 | TT | +1.61% | +0.014% | -0.48% | -0.50% |
| 0.036 | FF | +1.87% | +0.016% | +0.10% | -0.30% |
| 0.036 | SS | +1.43% | +0.007% | -0.52% | -0.70% |

The in-phase ring now equals the ring without coupling within 0.03% everywhere, as an equal bus in phase should.
The anti-phase ring stays 0.3% to 1.0% faster than the 2Cc ring, so anti-phase does not exceed 2Cc on these nets (`anti_exceeds_twice_cc = 0`).
That is reported and not required, and its cause was not traced.

## C1 and the Miller factors

C1 comes from the sweeps at 10, 20, 40 and 80 um, the layer model's share from the net's per-um split.
dCc/Cc and k follow from the formula of the method, Ceff is k times the victim's coupling to both aggressors (6.661 fF at 0.018 um, 3.666 fF at 0.036 um).

| Spacing (um) | Corner | C1 | layer model | dCc/Cc quiet | dCc/Cc in | dCc/Cc anti | k quiet | k in | k anti | Ceff quiet (fF) | Ceff in (fF) | Ceff anti (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.018 | TT | 0.9040 | 0.9024 | 0.0588 | 0.9795 | 0.9620 | 0.9412 | 0.0205 | 1.9620 | 6.269 | 0.137 | 13.069 |
| 0.018 | FF | 0.9047 | 0.9024 | 0.0806 | 0.9701 | 0.9583 | 0.9194 | 0.0299 | 1.9583 | 6.124 | 0.199 | 13.044 |
| 0.018 | SS | 0.9034 | 0.9024 | 0.0477 | 0.9868 | 0.9631 | 0.9523 | 0.0132 | 1.9631 | 6.343 | 0.088 | 13.076 |
| 0.036 | TT | 0.8041 | 0.7987 | 0.0473 | 0.9636 | 0.9503 | 0.9527 | 0.0364 | 1.9503 | 3.493 | 0.134 | 7.150 |
| 0.036 | FF | 0.8064 | 0.7987 | 0.0637 | 0.9474 | 0.9386 | 0.9363 | 0.0526 | 1.9386 | 3.433 | 0.193 | 7.107 |
| 0.036 | SS | 0.8023 | 0.7987 | 0.0388 | 0.9764 | 0.9584 | 0.9612 | 0.0236 | 1.9584 | 3.524 | 0.086 | 7.180 |

C1 lies within 0.008 of the layer model everywhere (row `c1_share`, limit 0.05).
The driver-held quiet aggressors give k of 0.92 to 0.96, because their far ends rise by 45 to 86 mV when the victim switches.

## Held to ngspice

Each Miller factor was run again as a ring of the victim alone with its coupling grounded at k times its value, and a bisection found the grounded k that reproduces the crossed delay.

| Spacing (um) | Corner | Mode | crossed (ps) | grounded Ceff (ps) | error (ps) | error (%) | bound (ps) | bisected k | formula k | difference | steps |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.018 | TT | quiet | 59.89 | 59.95 | +0.065 | +0.11 | 2.99 | 0.9349 | 0.9412 | 0.0063 | 8 |
| 0.018 | TT | in | 12.81 | 13.84 | +1.031 | +8.04 | 2 | 0.0041 | 0.0205 | 0.0164 | 8 |
| 0.018 | TT | anti | 112.1 | 111.0 | -1.061 | -0.95 | 5.60 | 1.9860 | 1.9620 | 0.0240 | 9 |
| 0.018 | FF | quiet | 40.67 | 40.76 | +0.089 | +0.22 | 2.03 | 0.9188 | 0.9194 | 0.0006 | 2 |
| 0.018 | FF | in | 9.255 | 10.29 | +1.031 | +11.14 | 2 | 0.0041 | 0.0299 | 0.0258 | 8 |
| 0.018 | FF | anti | 77.36 | 76.30 | -1.063 | -1.37 | 3.87 | 1.9940 | 1.9583 | 0.0358 | 8 |
| 0.018 | SS | quiet | 93.81 | 93.86 | +0.053 | +0.06 | 4.69 | 0.9509 | 0.9523 | 0.0013 | 7 |
| 0.018 | SS | in | 19.28 | 20.32 | +1.033 | +5.36 | 2 | 0.0041 | 0.0132 | 0.0090 | 8 |
| 0.018 | SS | anti | 174.0 | 173.0 | -1.076 | -0.62 | 8.70 | 1.9780 | 1.9631 | 0.0148 | 7 |
| 0.036 | TT | quiet | 40.57 | 40.62 | +0.051 | +0.12 | 2.03 | 0.9521 | 0.9527 | 0.0006 | 9 |
| 0.036 | TT | in | 14.35 | 15.35 | +1.006 | +7.01 | 2 | -0.0029 | 0.0364 | 0.0393 | 8 |
| 0.036 | TT | anti | 69.12 | 68.10 | -1.022 | -1.48 | 3.46 | 1.9902 | 1.9503 | 0.0399 | 8 |
| 0.036 | FF | quiet | 27.91 | 27.97 | +0.069 | +0.25 | 2 | 0.9355 | 0.9363 | 0.0008 | 9 |
| 0.036 | FF | in | 10.31 | 11.30 | +0.997 | +9.67 | 2 | -0.0029 | 0.0526 | **0.0556** | 8 |
| 0.036 | FF | anti | 47.86 | 46.85 | -1.012 | -2.11 | 2.39 | 1.9902 | 1.9386 | **0.0517** | 8 |
| 0.036 | SS | quiet | 63.09 | 63.13 | +0.042 | +0.07 | 3.15 | 0.9604 | 0.9612 | 0.0008 | 8 |
| 0.036 | SS | in | 21.68 | 22.70 | +1.017 | +4.69 | 2 | -0.0029 | 0.0236 | 0.0265 | 8 |
| 0.036 | SS | anti | 107.1 | 106.1 | -1.038 | -0.97 | 5.36 | 1.9819 | 1.9584 | 0.0235 | 9 |

Every grounded Ceff ring holds its bound (worst 0.52 of it, row `ceff_reproduction`).
The bisection row holds on the 0.018 um ring (worst 0.036) and at TT and SS on the 0.036 um ring, but at FF on that ring the formula's in-phase and anti-phase factors lie 0.0556 and 0.0517 from the bisection's, past the limit of 0.05.
That row stands on `signoff/pending` with these figures, and both factors are left out of `miller.csv`.
Every bisection straddled its target at the first step and met the stop in two to nine steps, so no point failed and all seven points of each ring were judged.

Every grounded Ceff ring of the in-phase and anti-phase cases misses the crossed ring by about 1 ps, in opposite directions, at every corner and on both nets.
The formula takes (Tp - T0) as the delay that the wire's capacitance causes.
A copy of the source whose `0` case also removes the victim's ground capacitance, so that the wire keeps only its resistors (its decks otherwise those of commit 131f968), ran 1.00 ps (TT), 1.01 ps (FF) and 0.98 ps (SS) slower than T0 on both nets.
That is the 0.7 Rint Ctr L term of the seed paper's delay equation: 1.85 kohm of wire in front of the receiver's input.
It sits in (Tp - T0) without scaling with the coupling, so (Tp - T0) x C1 overstates the coupling's share of the delay by about 1 ps, which is 5% of it at FF on the 0.036 um ring and 1% to 4% elsewhere.
The same term raises the measured C1 a little above the layer model's share, because it adds the same slope to both sweeps.
A copy with every maximum step halved instead (0.5 ps, and 0.25 ps for T0) gave the FF in-phase k on the 0.036 um ring as 0.0525 against 0.0526, and put the in-phase ring within k 0.0004 of the ring without coupling, so the step does not explain the miss.

## Linearity of the sweeps

Every sweep of both rings departs from its straight line by more than 2% at its 10 um point, so both nets are listed at every corner.

| Spacing (um) | Corner | worst residual (Tp sweep) | Rwire/Ron |
| --- | --- | --- | --- |
| 0.018 | TT | 9.7% at 10 um | 0.186 |
| 0.018 | FF | 13.7% at 10 um | 0.284 |
| 0.018 | SS | 6.2% at 10 um | 0.116 |
| 0.036 | TT | 8.0% at 10 um | 0.184 |
| 0.036 | FF | 11.2% at 10 um | 0.279 |
| 0.036 | SS | 5.1% at 10 um | 0.115 |

Ron is fitted from the Tp sweep, and Rwire is the net's own 1.85 kohm.
The residual grows with Rwire/Ron, which the method assumes small, and it is largest at FF, where the bisection row misses.

## Miller factors for table QA

`build/bin/islet --jobs 4 ring`, with no cell and no net, ran the method on every tuning net of `tests/cases/index.csv` with its own driver: 15 rings, 629 ring runs, 2194 core-s on a cache that held the two CI nets, at commit 131f968.
The binary of commit 7064d4c wrote `miller.csv` again from the cache, leaving out each factor that misses a limit.
Figures in brackets are left out of `miller.csv`.

| Net | Corner | k quiet | k in | k anti |
| --- | --- | --- | --- | --- |
| `INVx1_R_M2_s18_l40` | TT | 0.9412 | 0.0205 | 1.9620 |
| `INVx1_R_M2_s18_l40` | FF | 0.9194 | 0.0299 | 1.9583 |
| `INVx1_R_M2_s18_l40` | SS | 0.9523 | 0.0132 | 1.9631 |
| `NAND2xp5_R_M2_s18_l20` | TT | 0.9178 | 0.0117 | 1.9978 |
| `NAND2xp5_R_M2_s18_l20` | FF | 0.8972 | 0.0176 | 1.9974 |
| `NAND2xp5_R_M2_s18_l20` | SS | 0.9282 | 0.0076 | 1.9946 |
| `NAND2xp5_R_M2_s18_l40` | TT | 0.9069 | 0.0113 | 1.9960 |
| `NAND2xp5_R_M2_s18_l40` | FF | 0.8817 | 0.0171 | 1.9961 |
| `NAND2xp5_R_M2_s18_l40` | SS | 0.9195 | 0.0074 | 1.9928 |
| `INVx1_R_M2_s36_l40` | TT | 0.9527 | 0.0364 | 1.9503 |
| `INVx1_R_M2_s36_l40` | FF | 0.9363 | (0.0526) | (1.9386) |
| `INVx1_R_M2_s36_l40` | SS | 0.9612 | 0.0236 | 1.9584 |
| `INVx1_R_M2_s36_l80` | TT | 0.9431 | (0.0340) | 1.9534 |
| `INVx1_R_M2_s36_l80` | FF | 0.9202 | (0.0482) | 1.9431 |
| `INVx1_R_M2_s36_l80` | SS | 0.9550 | (0.0224) | 1.9596 |

On 80 um at 0.036 um the in-phase grounded Ceff ring lies 2.06, 2.08 and 2.06 ps from the crossed ring at TT, FF and SS, past the 2 ps bound, and at FF the formula's k lies 0.051 from the bisection's.
The wire is twice as long, so the resistance term above is twice as large.
The NAND2xp5 rings give anti-phase bisected factors of 2.00 to 2.02, so their anti-phase rings reach 2Cc where INVx1's do not.
With these factors left out, `miller.csv` holds no in-phase factor of INVx1_R at FF at 0.036 um.

### The other CI drivers

Table QA needs factors for every driver of the CI sample, so `tests/cases` gained a tuning net of 40 um at both spacings for each of them.
`build/bin/islet --jobs 8 ring` over all 16 tuning nets at commit db6d249 gave again every factor of the table above to four digits, and these for the new nets.
It simulated 1792 rings in its last of three starts (759 s on 8 workers); the first two were stopped and their rings came from the cache.
Figures in brackets are left out of `miller.csv`, and "failed" marks a factor whose ring failed.

| Net | Corner | k quiet | k in | k anti |
| --- | --- | --- | --- | --- |
| `INVx1_L_M2_s18_l40` | TT | 0.9115 | 0.0242 | 1.9587 |
| `INVx1_L_M2_s18_l40` | FF | 0.8891 | 0.0346 | 1.9513 |
| `INVx1_L_M2_s18_l40` | SS | 0.9265 | 0.0163 | 1.9635 |
| `INVx1_SL_M2_s18_l40` | TT | 0.8878 | 0.0282 | 1.9541 |
| `INVx1_SL_M2_s18_l40` | FF | 0.8683 | 0.0399 | 1.9446 |
| `INVx1_SL_M2_s18_l40` | SS | 0.9054 | 0.0196 | 1.9619 |
| `NAND2xp5_L_M2_s18_l40` | TT | 0.8726 | 0.0143 | 1.9938 |
| `NAND2xp5_L_M2_s18_l40` | FF | 0.8467 | 0.0212 | 1.9897 |
| `NAND2xp5_L_M2_s18_l40` | SS | 0.8894 | 0.0096 | 1.9926 |
| `NAND2xp5_SL_M2_s18_l40` | TT | 0.8450 | 0.0176 | 1.9828 |
| `NAND2xp5_SL_M2_s18_l40` | FF | 0.8239 | 0.0258 | 1.9794 |
| `NAND2xp5_SL_M2_s18_l40` | SS | 0.8646 | 0.0120 | 1.9842 |
| `XOR2xp5_R_M2_s18_l40` | TT | 0.8992 | 0.0166 | 1.9566 |
| `XOR2xp5_R_M2_s18_l40` | FF | failed | failed | 1.9520 |
| `XOR2xp5_R_M2_s18_l40` | SS | 0.9126 | (0.0102) | failed |
| `NAND2xp5_R_M2_s36_l40` | TT | 0.9243 | 0.0205 | 1.9921 |
| `NAND2xp5_R_M2_s36_l40` | FF | 0.9055 | 0.0306 | 1.9863 |
| `NAND2xp5_R_M2_s36_l40` | SS | 0.9338 | 0.0135 | 1.9923 |
| `INVx1_L_M2_s36_l40` | TT | 0.9294 | 0.0429 | 1.9445 |
| `INVx1_L_M2_s36_l40` | FF | 0.9132 | (0.0606) | (1.9280) |
| `INVx1_L_M2_s36_l40` | SS | 0.9404 | 0.0292 | 1.9567 |
| `INVx1_SL_M2_s36_l40` | TT | 0.9113 | (0.0497) | (1.9364) |
| `INVx1_SL_M2_s36_l40` | FF | 0.8982 | (0.0695) | (1.9171) |
| `INVx1_SL_M2_s36_l40` | SS | 0.9238 | 0.0350 | 1.9518 |
| `NAND2xp5_L_M2_s36_l40` | TT | 0.8980 | 0.0257 | 1.9876 |
| `NAND2xp5_L_M2_s36_l40` | FF | 0.8798 | 0.0378 | 1.9762 |
| `NAND2xp5_L_M2_s36_l40` | SS | 0.9101 | 0.0173 | 1.9914 |
| `NAND2xp5_SL_M2_s36_l40` | TT | 0.8775 | 0.0315 | 1.9734 |
| `NAND2xp5_SL_M2_s36_l40` | FF | 0.8639 | 0.0456 | 1.9621 |
| `NAND2xp5_SL_M2_s36_l40` | SS | 0.8914 | 0.0216 | 1.9808 |
| `XOR2xp5_R_M2_s36_l40` | TT | 0.9211 | 0.0298 | 1.9546 |
| `XOR2xp5_R_M2_s36_l40` | FF | failed | failed | (1.9391) |
| `XOR2xp5_R_M2_s36_l40` | SS | 0.9305 | 0.0186 | 1.9732 |

At 0.036 um INVx1_L at FF and INVx1_SL at TT and FF miss the bisection for the resistance term above, and so does the anti-phase factor of XOR2xp5_R at FF (`ring:miller_s36_bisection`).
The XOR2xp5_R quiet and in-phase rings at FF stop on ngspice's warning that dynamic gmin stepping failed (`ring:xor2_ff_gmin`).
At SS on 0.018 um its anti-phase ring, its 2Cc ring and the grounded ring at k = 1.946 of its in-phase bisection had not settled after four runs (`ring:xor2_ss_settle`).
The NAND2xp5 rings in L and SL, like R, give anti-phase factors of 1.96 to 1.99.

## Beside the seed paper

"Variation of Coupling Capacitance for Interconnect Lines of CMOSFETs" (section III) extracts C1 from the slopes of ring delay against length as 0.788 and 0.824 for its two dielectrics, and finds the anti-phase dCc larger than Cc (Ceff above 2 Cc) and the in-phase dCc smaller than Cc.

| Figure | Seed paper (150 nm, measured) | ISLET, M2 at 0.018 um | ISLET, M2 at 0.036 um |
| --- | --- | --- | --- |
| C1 from delay slopes | 0.788, 0.824 | 0.903 to 0.905 | 0.802 to 0.806 |
| C1 of the layer model | not given | 0.902 | 0.799 |
| anti-phase dCc/Cc, formula | above 1 | 0.958 to 0.963 | 0.939 to 0.958 |
| anti-phase dCc/Cc, bisection | not run | 0.978 to 0.994 | 0.982 to 0.990 |
| in-phase dCc/Cc, formula | below 1 | 0.970 to 0.987 | 0.947 to 0.976 |
| in-phase dCc/Cc, bisection | not run | 0.996 | 1.003 |

The figures differ for three reasons.
The paper's lines are wide and thick 150 nm metal whose resistance it neglects, while 40 um of ASAP7 M2 has 1.85 kohm, 0.11 to 0.28 of the driver's on-resistance, and that resistance makes the formula read dCc/Cc 1% to 6% below the bisection.
In ISLET's bench the aggressors are copies of the victim's driver loaded as an equal bus, so an in-phase aggressor cancels the coupling almost exactly (bisected dCc/Cc of 1.00) and an anti-phase one comes near twice it, while the paper's aggressors are its own test structure's drivers, whose edges need not match the victim's.
The paper's C1 is a measured share of a 150 nm stack, while ISLET's is the ASAP7 M2 share at two spacings, which agrees with the layer model.

## Cost in CI

A clean clone of commit 466b64b ran `.ci/run` with an empty HOME on two otherwise idle cores (`taskset -c 0,1`) in 25.9 min: unit tests 3.8 min (372 tests), characterisation 8.2 min, and `signoff` 14.0 min, of which the two ring benches took 5.4 min and the two faults 3.2 min.
`signoff` runs the three corners of a bench at once, so each corner's wall time below is shared with the other two.

| Bench or fault | TT (s) | FF (s) | SS (s) | Rings run (TT, FF, SS) |
| --- | --- | --- | --- | --- |
| `ring_m2` | 121 | 74 | 152 | 44, 37, 41 |
| `ring_m2w` | 78 | 69 | 95 | 44, 44, 44 |

The fault builds took 14 s (`ring_phase_swapped`) and 11 s (`c1_forced_one`), because the copy's compiler takes every unchanged object from `build/ccache`; at commit 2344aec the phase-swap fault with its fresh build of islet took 3.9 min.
The fault runs then took 172 s and 15 s, the second mostly from the point cache that the copy holds.

## One ring of each cell kind at TT

These figures predate the equal-bus loading and were not run again.
Each ring that `islet ring` builds was run once at TT on the same M2 net, `INVx1_R_M2_s18_l40`, by `build/bin/islet --jobs 6 ring --cell CELL --net INVx1_R_M2_s18_l40 --corner TT`.
The runs were made on 2026-12-20 while commit 3125c39 was prepared, with the decks that it holds, and `ring.csv` was written again from the cache by the binary of commit 73219e8 (the cache key covers the deck text).
The two FAx1 rings came from one run of `--cell FAx1_ASAP7_75t_R`.
Cost is the ngspice analysis time of the seven cases, summed over every run of each ring, as `ring.csv` records it.
Runs counts the runs of the seven cases together, including the reruns of rings that had not settled.

| Ring | T0 (ps) | Tp (ps) | quiet (ps) | in-phase (ps) | anti-phase (ps) | 2Cc (ps) | 0 (ps) | Runs | Cost (core-s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| INVx1_R A to Y | 6.335 | 62.90 | 60.44 | 13.12 | 111.0 | 112.9 | 12.81 | 13 | 96 |
| NAND2xp5_R A to Y | 9.335 | 89.91 | 83.93 | 18.14 | 163.3 | 161.7 | 17.95 | 13 | 235 |
| AOI22xp5_R A1 to Y | 11.88 | 88.22 | 81.09 | 20.15 | 163.7 | 156.2 | 20.09 | 13 | 481 |
| XOR2xp5_R A to Y | 17.44 | 101.8 | 94.57 | 26.89 | 186.4 | 176.6 | 26.82 | 14 | 675 |
| BUFx4f_R A to Y (INVx1 ahead) | 22.97 | 43.16 | 42.48 | 26.72 | 56.64 | 57.04 | 26.58 | 11 | 288 |
| FAx1_R A to CON | 33.72 | 120.7 | 114.6 | 44.59 | 206.8 | 196.2 | 44.56 | 20 | 5790 |
| FAx1_R A to SN | 35.22 | 141.0 | 134.2 | 47.61 | 242.2 | 234.3 | 47.39 | 20 | 5547 |
