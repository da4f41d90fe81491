# Ring stage delays

Stage delays of the ring of use case 1 (five stages, see `doc/ring.rst`) for INVx1_ASAP7_75t_R on the M2 ring net `INVx1_R_M2_s18_l40` (40 um of M2 at 0.018 um spacing, 10 π sections).
The figures were made by `build/bin/islet ring --cell INVx1_ASAP7_75t_R --net INVx1_R_M2_s18_l40` at commit 3125c39, which wrote `build/reports/ring.csv`.
The `ring_m2` bench of `signoff/ci.toml`, run through `signoff` with its own model header and the kit's cell netlist, printed the same figures to six digits at each corner.

| Corner | T0 (ps) | Tp (ps) | quiet (ps) | in-phase (ps) | anti-phase (ps) | 2Cc (ps) | 0 (ps) | quiet far end (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| TT | 6.3348 | 62.896 | 60.437 | 13.117 | 110.96 | 112.92 | 12.811 | 72.7 |
| FF | 4.4778 | 43.517 | 41.150 | 9.5020 | 76.678 | 77.728 | 9.2530 | 92.8 |
| SS | 9.7576 | 97.599 | 94.470 | 19.700 | 172.87 | 175.84 | 19.282 | 56.5 |

The in-phase delay lies below Tp and the anti-phase delay above it at every corner, which the rows `ring_m2_in_below_tp` and `ring_m2_anti_above_tp` hold.
The driver-held quiet case is 3.2% to 5.4% faster than Tp, because the quiet aggressors' far ends move with the victim.
The in-phase ring is 2.2% to 2.7% slower than the ring with the coupling removed, and the anti-phase ring is 1.4% to 1.7% faster than the ring with twice the coupling grounded.

The M4 ring net `INVx1_R_M4_s24_l40` is not built, because M4 is not modelled (row `nets:layer_agreement`), so its bench `ring_m4` stops naming the net.

## One ring of each cell kind at TT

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

Every ring gives an in-phase delay below Tp and an anti-phase delay above it.
The anti-phase ring is slower than the 2Cc ring for NAND2xp5, AOI22xp5, XOR2xp5 and both FAx1 rings, and faster for INVx1 and BUFx4f.
The FAx1 anti-phase rings needed all four runs (16 ns), the most a ring may take. The quiet and anti-phase cases cost most, because each of them simulates ten aggressor driver copies and ten receiver copies beside the ring.
