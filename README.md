# ISLET

ISLET is a wire-delay and coupling QA tool for the ASAP7 kit. It characterises standard cells with its own ngspice runs on the kit's extracted netlists and BSIM-CMG models, writes Liberty (NLDM) that OpenSTA and Yosys read, and measures how far the lumped-load picture of a cell is from ngspice once the cell drives a resistive, coupled net.

The tool is one C++17 program, `islet`, built with CMake. It talks to ngspice only through the libngspice shared API, in a pool of worker processes with a content-keyed cache.

## Set-up and use

On a fresh machine these two commands do all set-up. Each installs the Debian packages it needs and builds first.

| Command | Effect |
| --- | --- |
| `make run` | characterises the default configuration in `islet.toml` (INVx1, BUFx4f, NAND2xp5, AOI22xp5, XOR2xp5 and FAx1 in the R, L and SL flavours at TT, FF and SS) and writes `build/lib/CORNER/islet_FLAVOUR_CORNER.lib`. On a cold cache it took 1.8 hours on 7 workers of an 8-core machine, 9.3 hours of ngspice analysis of which FAx1 took 7.3 (`islet char` in five parts and then `islet run`, 2026-12-20, commits 32f0640 to 54b63c1; see `reports/library.md`). |
| `make test` | builds, runs the unit tests, characterises the CI sample (INVx1 and NAND2xp5 in every flavour and XOR2xp5 in R), maps a test adder with Yosys onto each written library and has OpenSTA write and read back its SDF, has OpenSTA link and read each coupled net of `tests/cases` (written by `islet nets`), runs `signoff run signoff/ci.toml` (which also runs the ring benches of INVx1_R on 40 um of M2 at 0.018 um and at 0.036 um spacing at every corner, with the coupling figures of use case 1, the table QA bench of use case 2 on five holdout nets of INVx1 in R, L and SL, and plants the ring's phase and C1 faults) and prints `signoff/pending` |

The machine must provide ngspice 45 with libngspice, OpenSTA (`sta`), Yosys, the ASAP7 kit under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`. The user guide in `doc/` explains each stage and how to read its results.

## Sign-off

The project needs the `signoff` command, which is installed on the machine. It judges the written Liberty files against fresh ngspice runs of the kit's netlists and against the kit's own tables, and holds the project to the locked limits in `signoff/islet.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` still has rows on `signoff/pending`, the one list of every figure, cell, use case and fault that is not met or not built yet.

| Configuration | Content |
| --- | --- |
| `signoff/ci.toml` | the CI sample, the ring benches and the table QA bench, run by `make test` |
| `signoff/islet.toml` | all 18 cells, run after `make run` and before a release |

`signoff/ci.toml` also compares the Liberty samples in `samples/liberty/` (INVx1 and NAND2xp5 cut from each library of the CI sample) with the ones that `make test` has just written.

## Reports

Committed reports give measured figures, each with the command and commit that made it.

| Report | Content |
| --- | --- |
| `reports/engine.md` | solver iterations per time point, the engine against batch ngspice, parallel efficiency and the maximum step of the arc decks |
| `reports/library.md` | the full library by cell and corner: `signoff`'s verdict, the worst arc item and the median error against the kit, written by `islet report-library` |
| `reports/ring.md` | the ring of use case 1 on the two M2 ring nets at TT, FF and SS: the seven stage delays, C1, dCc/Cc, the Miller factors and their checks against ngspice, beside the seed paper's figures, and the cost of one ring of each cell kind |
| `reports/qa.md` | table QA of use case 2 on every net of `tests/cases` at TT, FF and SS: the median and greatest absolute error of the shipped table with Elmore and of OpenSTA against the direct ngspice run, per corner and mode, the k = 1 findings and two error histograms |
