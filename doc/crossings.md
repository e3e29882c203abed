# Crossed corners

The locked corners move process, supply, temperature and passives together. Slow transistors meet the low supply and wcs resistors and capacitors, and fast transistors meet the high supply and bcs. A block can also fail where these pull apart, for example a slow process at the high supply, skewed NMOS and PMOS in the TSPC flip-flops, or bcs resistors under slow transistors. The crossed corners below cover those cases. They live in `crossings/cherm_crossings.toml`, which includes `signoff/cherm.toml`, so every bench and row of the sign-off configuration applies to them unchanged. CI never runs them.

| corner | process | VDD (V) | temperature (°C) | res, cap | case |
|---|---|---|---|---|---|
| ss_1v32_hot | ss | 1.32 | 85 | wcs | slow process at the high supply, hot |
| ss_1v32_cold | ss | 1.32 | -20 | wcs | slow process at the high supply, cold |
| ff_1v08_hot | ff | 1.08 | 85 | bcs | fast and hot at the low supply |
| sf_1v08_hot | sf | 1.08 | 85 | typical | slow NMOS, fast PMOS, hot |
| sf_1v08_cold | sf | 1.08 | -20 | typical | slow NMOS, fast PMOS, cold |
| fs_1v08_hot | fs | 1.08 | 85 | typical | fast NMOS, slow PMOS, hot |
| fs_1v08_cold | fs | 1.08 | -20 | typical | fast NMOS, slow PMOS, cold |
| ss_cold_bcs | ss | 1.08 | -20 | bcs | ss_cold with low resistors and capacitors |
| ff_cold_wcs | ff | 1.32 | -20 | wcs | ff_cold with high resistors and capacitors |
| ss_hot_bcs | ss | 1.08 | 85 | bcs | ss_hot with low resistors and capacitors |

## Running them

```
make crossings
```

This runs the shortest benches of each block at every crossed corner that bears on it, one `signoff sim` call per bench and corner, two at a time. The LO generator and the core have no resistors or capacitors, so `lo_timing` and `lo_recovery` skip the three passive crossings. Every other bench runs at all ten, because each block has an NMOS to PMOS ratio that sets its operating point: the start-up sense node of the bias, the self-biased NMOS gate of each transconductor finger, and the PMOS input pair and NMOS loads of the TIA. `startup` and `lo_recovery` run last. The target ends with an error when a run fails or misses a row, after every run has finished and the files below are written.

The results go to `build/crossings/`:

| file | contents |
|---|---|
| `figures.csv` | every figure that each run printed |
| `rows.csv` | every row verdict, as `signoff sim` printed it |
| `runs.csv` | start time, CPU and wall time, exit status, the commit, the modification time and hash of the deck, and a hash of the cells |
| `runs/BENCH.CORNER.log` | the printed output of one run, with its signoff folder under `runs/BENCH/CORNER/` |

To repeat some runs and keep the others on record, give them as arguments, for example `python3 crossings/run.py lo_recovery:ss_1v32_hot startup`. A whole run takes about 41 CPU-minutes.

## Results

The figures below come from the run of `make crossings` on commit 3366d22, started on 2026-12-20 at 12:10 UTC, which took 2470 CPU-seconds. In that commit the chain, the loaded TIA, the start-up and the LO benches see the extracted core, the quad inputs are held at each TIA's own output common mode, and the TIA's common-mode sense carries its 25 fF lead capacitors. `gm_path` probes the core's devices by name, so it runs on the schematic core. Every one of the 54 runs met every row that it carries. Two failures were found on the way and are recorded under the blocks below: `if_droop` at sf_1v08_hot, which was mended, and the conversion gain at ss_hot_bcs, which is still open and listed in `signoff/pending`.

### Bias

| corner | start-up (µs) | limit (µs) | row |
|---|---|---|---|
| ss_1v32_hot | 1.63 | 2 or less | met |
| ss_1v32_cold | 1.71 | 2 or less | met |
| ff_1v08_hot | 1.09 | 2 or less | met |
| sf_1v08_hot | 1.30 | 2 or less | met |
| sf_1v08_cold | 1.37 | 2 or less | met |
| fs_1v08_hot | 1.23 | 2 or less | met |
| fs_1v08_cold | 1.28 | 2 or less | met |
| ss_cold_bcs | 0.93 | 2 or less | met |
| ff_cold_wcs | 1.77 | 2 or less | met |
| ss_hot_bcs | 0.84 | 2 or less | met |

The start-up is timed on the finger current of the transconductors, taken from each quadrature's supply. The finger takes longer with wcs passives and shorter with bcs, as the RC of its 200 kohm gate network would, and ff_cold_wcs keeps 0.23 µs of margin.

### LO generator

The rows are `lo_recovery` (at most 5 clocks, worst over every invalid start state) and `lo_sequence`. `lo_timing` has no row. Its figures are held to the divider budget of 270 ps at 2.8 GHz and the LO phase budget of 1 ps, both from the architecture.

| corner | recovery (clocks) | sequence held | timing checks failed | divider path (ps) | setup margin (ps) | phase skew (ps) | rows |
|---|---|---|---|---|---|---|---|
| ss_1v32_hot | 5 | 1 | 0 | 236 | 121 | 0.68 | met |
| ss_1v32_cold | 5 | 1 | 0 | 232 | 125 | 0.69 | met |
| ff_1v08_hot | 5 | 1 | 0 | 242 | 115 | 0.63 | met |
| sf_1v08_hot | 5 | 1 | 0 | 246 | 111 | 1.02 | met |
| sf_1v08_cold | 5 | 1 | 0 | 233 | 124 | 1.36 | met |
| fs_1v08_hot | 5 | 1 | 0 | 255 | 102 | 0.90 | met |
| fs_1v08_cold | 5 | 1 | 0 | 254 | 103 | 1.07 | met |

Every crossing needs the full 5 clocks, from the start states 1101 and 1001. The divider path stays within 270 ps everywhere, and the duty cycle stays between 48.7 and 49.4%. Phase skew exceeds the 1 ps budget at sf_1v08_hot, sf_1v08_cold and fs_1v08_cold (up to 1.36 ps), against the 4.6 and 5.8 ps already open at ss_hot and ss_cold. The skew rose by up to 0.2 ps against the schematic core, whose LO lines carried 20 fF estimates, and the budget stays on the pending list.

The pull-up of the counter's stage 1 was later widened from 8 to 10 um for the divider path at ss_hot and ss_cold (266.1 ps there, against 270.5 ps before). `lo_timing` and `lo_recovery` were run again at these seven crossings and at the three passive ones on the new cell (`signoff sim crossings/cherm_crossings.toml`, 2026-12-20). Recovery and sequence are unchanged, the divider paths in the table moved by at most 0.5 ps and the phase skew by at most 0.012 ps (1.348 ps at sf_1v08_cold), and the longest divider path of all ten crossings is 266.2 ps at ss_cold_bcs.

The LO generator was then changed to remove the phase skew of the slow corners (Design failures, LO generator): each retiming flip-flop's evaluate node is bled so that its output no longer follows the data arrival, the counter has its own clock inverter, and the outer buffers are a 12/17 copy of the center chain. `lo_timing` on that cell (`signoff sim`, 2026-12-20) read a phase skew of 0.19, 0.17 and 0.15 ps at sf_1v08_hot, sf_1v08_cold and fs_1v08_cold, divider paths of 245.2, 238.2 and 254.1 ps and no failed check, and 0.12, 0.71, 1.23 and 0.11 ps at tt, ss_hot, ss_cold and ff_cold. The other crossings were not run on it.

### TIA

| corner | differential PM (deg) | common-mode PM (deg) | IF response at bin 2 (dB) | loop gain at 27.3 MHz (dB) | OTA GBW (MHz) | IF corner (MHz) | rows |
|---|---|---|---|---|---|---|---|
| ss_1v32_hot | 70.5 | 76.6 | -0.047 | 13.2 | 489 | 81 | met |
| ss_1v32_cold | 65.9 | 73.3 | -0.055 | 13.5 | 482 | 87 | met |
| ff_1v08_hot | 73.3 | 75.1 | -0.034 | 13.8 | 617 | 103 | met |
| sf_1v08_hot | 76.8 | 78.3 | -0.070 | 11.0 | 488 | 78 | met |
| sf_1v08_cold | 63.8 | 70.2 | -0.063 | 14.0 | 511 | 100 | met |
| fs_1v08_hot | 70.2 | 73.3 | -0.038 | 13.1 | 509 | 91 | met |
| fs_1v08_cold | 63.1 | 69.4 | -0.046 | 14.3 | 516 | 102 | met |
| ss_cold_bcs | 60.3 | 65.0 | -0.017 | 15.5 | 576 | 123 | met |
| ff_cold_wcs | 69.7 | 77.2 | -0.051 | 13.8 | 539 | 85 | met |
| ss_hot_bcs | 74.5 | 73.0 | +0.045 | 11.9 | 537 | 92 | met |

The limits are 55 degrees or more for both margins (`tia_pm`, `cmfb_pm`) and -0.1 dB or more at bin 2 (`if_droop`). The loop gain at bin 5 and the GBW have budgets of 10 dB and 500 MHz. The lowest margin, 60.3 degrees, sits at ss_cold_bcs. sf_1v08_hot is the tightest case for bandwidth, with 11.0 dB of loop gain at bin 5 and 488 MHz of GBW.

The TIA's output sources were later made 15% smaller for the power budget. `tia_loop` and `tia_ac` were run again at the ten crossings on that cell (a design configuration with the extracted core as the load, 2026-12-20). Every row is met: the lowest margin is 59.1 degrees at ss_cold_bcs, the IF response at bin 2 is -0.063 dB at worst (sf_1v08_cold, -0.038 dB at sf_1v08_hot), the GBW moved by at most 11 MHz, and one TIA draws 3.04 mW at ff_1v08_hot, the only crossing over 3 mW.

An earlier run (2026-12-20 05:01 UTC, schematic core, quad inputs held at VCM by 35 and 50 kohm) missed `if_droop` at sf_1v08_hot with -0.112 dB, because those resistors loaded each TIA input with 14.6 kohm. They were raised to 71 and 100 kohm, which read -0.088 dB there, and returning them to the TIA's own common mode left -0.070 dB in the run above.

### Transconductors and quads

`gm_path` has no row. Its figures are held to the architecture's budgets: an output resistance of 20 times the load, and a trim step of 1/60 of an outer path (1.667%).

| corner | g per unit (mS) | finger current (µA) | output resistance over load | trim step (%) | ratio of 20 |
|---|---|---|---|---|---|
| ss_1v32_hot | 0.286 | 5.44 | 17.9 | 1.665 | not met |
| ss_1v32_cold | 0.305 | 3.84 | 19.7 | 1.663 | not met |
| ff_1v08_hot | 0.297 | 6.41 | 11.6 | 1.662 | not met |
| sf_1v08_hot | 0.254 | 5.11 | 9.9 | 1.667 | not met |
| sf_1v08_cold | 0.283 | 3.65 | 12.9 | 1.663 | not met |
| fs_1v08_hot | 0.264 | 5.08 | 13.6 | 1.664 | not met |
| fs_1v08_cold | 0.284 | 3.56 | 15.2 | 1.663 | not met |
| ss_cold_bcs | 0.274 | 3.56 | 11.4 | 1.663 | not met |
| ff_cold_wcs | 0.350 | 4.81 | 20.8 | 1.662 | met |
| ss_hot_bcs | 0.234 | 4.78 | 8.0 | 1.669 | not met |

At the locked corners the output resistance ratio is 16.6 (tt), 11.4 (ss_hot), 13.0 (ss_cold) and 17.5 (ff_cold), so the budget is already open there and listed. The trim step and the outer-to-center ratio hold at every crossing.

## Conversion gain

The product g_u·R_F sets the gain, and the bias is meant to make it track the resistor corner. The `gm_path` figures showed that it does not. At ss_hot_bcs the bcs reference resistor raises the finger current by 17% over ss_hot, but g_u by only 2%, while R_F falls by 18%. The chain was therefore run at the two passive crossings, first on the schematic core (2026-12-20 04:39 UTC, chain deck of commit 5dc1220) and again on the extracted core of commit 3366d22 (2026-12-20 12:30 UTC).

| corner | core | CG to I (dB) | CG to Q (dB) | limit (dB) | row | IRR (dB) | chain CPU (s) |
|---|---|---|---|---|---|---|---|
| ss_hot_bcs | schematic | 17.42 | 17.41 | 18 to 24 | missed | 64.3 | 372 |
| ss_hot_bcs | extracted | 17.66 | 17.65 | 18 to 24 | missed | 69.0 | 587 |
| ff_cold_wcs | schematic | 23.83 | 23.83 | 18 to 24 | met | 80.2 | 526 |
| ff_cold_wcs | extracted | 23.73 | 23.73 | 18 to 24 | met | 89.6 | 817 |
| ss_hot_bcs | extracted, commit af00769 | 17.53 | 17.53 | 18 to 24 | missed | 70.2 | 496 |
| ss_cold_bcs | extracted, commit af00769 | 19.45 | 19.45 | 18 to 24 | met | 71.1 | 502 |
| ff_1v08_hot | extracted, commit af00769 | 19.91 | 19.91 | 18 to 24 | met | 104.5 | 526 |
| ss_hot_bcs | extracted, commit dff5f68 | 17.58 | 17.58 | 18 to 24 | missed | 80.7 | 727 |
| ff_cold_wcs | extracted, commit dff5f68 | 23.60 | 23.60 | 18 to 24 | met | 77.3 | 1107 |
| ss_hot_bcs | extracted, commit 42d901b | 17.57 | 17.57 | 18 to 24 | missed | 80.7 | 780 s of wall time, 387 ns |

The last five rows were run later (`signoff sim crossings/cherm_crossings.toml chain`, 2026-12-20): three on the cells of commit af00769, and two on those of commit dff5f68, whose outer paths carry 51 and 38 fingers, whose center quad inputs carry the balance capacitors and whose LO has no skew. On dff5f68 the chain reads HR3 of 47.7 and 54.6 dB and HR5 of 52.6 and 58.1 dB at mid-code at ss_hot_bcs and ff_cold_wcs. Its output at IF bins 1 and 4 reads 72.5 dB below the wanted tone on Q at ss_hot_bcs against the 75 dB of `settle_floor` (74.5 dB on af00769), and 80.3 dB at ff_cold_wcs. Eight candidates for the gain are recorded in the design failures (Transconductors and quads), and none was taken. The last row is the first window of a 387 ns chain run on the cells of commit 42d901b, whose TIA feedback resistors are 4 um wide (a development deck beside the chain bench that also saves the slow nodes, 2026-12-21). Its first window repeats the chain bench at ss_hot exactly (CG 19.544 dB, floor 75.40 dB on Q, against the CI run of that commit), and at ss_hot_bcs it reads HR3 of 47.6 dB and HR5 of 52.6 dB at mid-code and 72.5 dB at bins 1 and 4 on Q. Its chain CPU time was not taken (ngspice gives wall time, and its CPU line was not printed).

## Open cases and proposed fixes

**Conversion gain under 18 dB at ss_hot_bcs.** On the extracted core CG reads 17.66 dB on I and 17.65 dB on Q against 18 dB, and 23.73 dB at ff_cold_wcs leaves 0.27 dB below 24 dB. At ss_hot_bcs the finger current rises with the low reference resistor, but the PMOS finger has only 0.23 V of drain-source voltage (0.28 V at ss_hot), so its gm does not follow. In a trial operating point beside `gm_path` (2026-12-20 04:49 UTC), the 0.3/2.0 µm NMOS footer drops 0.169 V at ss_hot_bcs against 0.106 V at tt, because its on-resistance grows with the low supply and the slow NMOS. With the supply 0.12 V lower and 0.04 V more NMOS gate-source voltage, that leaves the PMOS 0.23 V against 0.46 V at tt. Two changes are proposed. First, degenerate the NMOS with an rppd resistor of the R_F type behind a short footer switch, so the drop stays near I·R and the NMOS share of g_u follows 1/R like R_F. Second, build the beta multiplier's reference pair from finger-type PMOS at L = 0.13 µm with its header, so that the loop sets the finger's own gm against the reference resistor. Both must be checked with `gm_path` and the chain at ss_hot_bcs and ff_cold_wcs. A simpler candidate, footers 1.5 um long with R_F 4% lower, was drawn and run on its extraction (2026-12-20, Design failures): the chain read 18.49 dB at ss_hot_bcs and 23.87 dB at ff_cold_wcs, but the loaded TIA then lost `if_droop` at sf_1v08_hot (-0.120 dB), so it was not taken.

**IF response at sf_1v08_hot.** The loaded TIA lost 0.112 dB at bin 2 against the `if_droop` limit of 0.1 dB, while the quad-input resistors were 35 and 50 kohm. With 71 and 100 kohm, returned to the TIA's own common mode, it loses 0.070 dB, and the row is met (see TIA above).
