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

To repeat some runs and keep the others on record, give them as arguments, for example `python3 crossings/run.py lo_recovery:ss_1v32_hot startup`. A whole run takes about 33 CPU-minutes and 17 minutes of wall time.

## Results

All figures come from the schematic, in the run of `make crossings` started on 2026-12-20 at 05:01 UTC, which took 1984 CPU-seconds and 17 minutes. Every run used the same cells, with the quad inputs held at VCM by 35 and 50 kohm resistors, and the `startup` and `lo_recovery` decks of commit 48dfc84, which time the start-up on a transconductor finger with its gate network and recover the counter from every invalid state. One row failed, `if_droop` at sf_1v08_hot, and was mended by the resistor change described under TIA. The chain runs described under Conversion gain add a second failure, at ss_hot_bcs, which is still open and listed in `signoff/pending`. The other blocks were not run again after the resistor change, which touches only the quadrature's coupling network and the TIA's load.

### Bias

| corner | start-up (µs) | limit (µs) | row |
|---|---|---|---|
| ss_1v32_hot | 1.69 | 2 or less | met |
| ss_1v32_cold | 1.77 | 2 or less | met |
| ff_1v08_hot | 1.12 | 2 or less | met |
| sf_1v08_hot | 1.35 | 2 or less | met |
| sf_1v08_cold | 1.42 | 2 or less | met |
| fs_1v08_hot | 1.28 | 2 or less | met |
| fs_1v08_cold | 1.33 | 2 or less | met |
| ss_cold_bcs | 0.98 | 2 or less | met |
| ff_cold_wcs | 1.83 | 2 or less | met |
| ss_hot_bcs | 0.90 | 2 or less | met |

The same deck and cells give 1.41, 1.49, 1.59 and 1.23 µs at tt, ss_hot, ss_cold and ff_cold (`startup`, 2026-12-20 04:50 UTC). The reference itself settles within 0.15 µs at every crossing. The finger takes longer with wcs passives and shorter with bcs, as the RC of its 200 kohm gate network would, and ff_cold_wcs keeps 0.17 µs of margin.

### LO generator

The rows are `lo_recovery` (at most 5 clocks, worst over every invalid start state) and `lo_sequence`. `lo_timing` has no row. Its figures are held to the divider budget of 270 ps at 2.8 GHz and the LO phase budget of 1 ps, both from the architecture.

| corner | recovery (clocks) | sequence held | timing checks failed | divider path (ps) | setup margin (ps) | phase skew (ps) | rows |
|---|---|---|---|---|---|---|---|
| ss_1v32_hot | 5 | 1 | 0 | 236 | 121 | 0.61 | met |
| ss_1v32_cold | 5 | 1 | 0 | 232 | 125 | 0.60 | met |
| ff_1v08_hot | 5 | 1 | 0 | 242 | 115 | 0.59 | met |
| sf_1v08_hot | 5 | 1 | 0 | 246 | 111 | 0.81 | met |
| sf_1v08_cold | 5 | 1 | 0 | 233 | 124 | 1.16 | met |
| fs_1v08_hot | 5 | 1 | 0 | 255 | 102 | 0.72 | met |
| fs_1v08_cold | 5 | 1 | 0 | 254 | 103 | 0.91 | met |

Every crossing needs the full 5 clocks, from the start states 1101 and 1001. The divider path stays within 270 ps everywhere, and the duty cycle stays between 48.7 and 49.4%. Phase skew exceeds the 1 ps budget only at sf_1v08_cold (1.16 ps), which is well under the 4.4 and 5.5 ps already open at ss_hot and ss_cold.

### TIA

| corner | differential PM (deg) | common-mode PM (deg) | IF response at bin 2 (dB) | loop gain at 27.3 MHz (dB) | OTA GBW (MHz) | IF corner (MHz) | rows |
|---|---|---|---|---|---|---|---|
| ss_1v32_hot | 71.7 | 75.1 | -0.052 | 13.1 | 489 | 80 | met |
| ss_1v32_cold | 67.1 | 73.1 | -0.058 | 13.5 | 483 | 86 | met |
| ff_1v08_hot | 75.6 | 74.9 | -0.081 | 13.2 | 588 | 99 | met |
| sf_1v08_hot | 78.7 | 76.6 | -0.112 | 10.6 | 475 | 75 | if_droop missed |
| sf_1v08_cold | 64.9 | 71.8 | -0.059 | 14.0 | 513 | 100 | met |
| fs_1v08_hot | 71.9 | 71.3 | -0.061 | 12.9 | 501 | 89 | met |
| fs_1v08_cold | 64.3 | 70.5 | -0.047 | 14.3 | 516 | 101 | met |
| ss_cold_bcs | 61.6 | 66.2 | -0.016 | 15.4 | 577 | 122 | met |
| ff_cold_wcs | 70.9 | 75.4 | -0.053 | 13.7 | 539 | 84 | met |
| ss_hot_bcs | 77.0 | 70.9 | -0.005 | 11.3 | 515 | 88 | met |

The limits are 55 degrees or more for both margins (`tia_pm`, `cmfb_pm`) and -0.1 dB or more at bin 2 (`if_droop`). The loop gain at bin 5 and the GBW have budgets of 10 dB and 500 MHz. The lowest margin, 61.6 degrees, sits at ss_cold_bcs. sf_1v08_hot is the tightest case for bandwidth, with 10.6 dB of loop gain at bin 5 and 475 MHz of GBW, and its IF response at bin 2 missed the row in this run. The IF corner falls under the architecture's 100 MHz at seven crossings, down to 75 MHz at sf_1v08_hot.

The miss followed the quad-input resistors (35 and 50 kohm then), which load each TIA input with 14.6 kohm. They were raised to 71 and 100 kohm, and `tia_ac` and `tia_loop` were run again at every crossing (2026-12-20 05:35 UTC). Every TIA row is now met:

| corner | differential PM (deg) | common-mode PM (deg) | IF response at bin 2 (dB) |
|---|---|---|---|
| ss_1v32_hot | 71.1 | 71.8 | -0.049 |
| ss_1v32_cold | 66.5 | 69.5 | -0.056 |
| ff_1v08_hot | 74.5 | 71.0 | -0.055 |
| sf_1v08_hot | 77.8 | 73.5 | -0.088 |
| sf_1v08_cold | 64.3 | 68.2 | -0.059 |
| fs_1v08_hot | 71.1 | 68.1 | -0.048 |
| fs_1v08_cold | 63.7 | 66.9 | -0.045 |
| ss_cold_bcs | 60.9 | 63.0 | -0.015 |
| ff_cold_wcs | 70.4 | 72.1 | -0.051 |
| ss_hot_bcs | 75.8 | 67.9 | +0.023 |

At the locked corners the row reads -0.038, -0.045, -0.063 and +0.009 dB for tt, ss_hot, ss_cold and ff_cold with the same cells.

### Transconductors and quads

`gm_path` has no row. Its figures are held to the architecture's budgets: an output resistance of 20 times the load, and a trim step of 1/60 of an outer path (1.667%). The PMOS drain-source voltage of a center finger is printed in the run log.

| corner | g per unit (mS) | finger current (µA) | PMOS drain-source (V) | output resistance over load | trim step (%) | ratio of 20 |
|---|---|---|---|---|---|---|
| ss_1v32_hot | 0.285 | 5.44 | 0.48 | 18.0 | 1.665 | not met |
| ss_1v32_cold | 0.305 | 3.84 | 0.57 | 19.8 | 1.663 | not met |
| ff_1v08_hot | 0.297 | 6.41 | 0.31 | 11.5 | 1.662 | not met |
| sf_1v08_hot | 0.254 | 5.11 | 0.26 | 9.9 | 1.666 | not met |
| sf_1v08_cold | 0.282 | 3.65 | 0.36 | 13.0 | 1.663 | not met |
| fs_1v08_hot | 0.264 | 5.08 | 0.34 | 13.6 | 1.664 | not met |
| fs_1v08_cold | 0.284 | 3.56 | 0.43 | 15.3 | 1.663 | not met |
| ss_cold_bcs | 0.274 | 3.56 | 0.32 | 11.4 | 1.664 | not met |
| ff_cold_wcs | 0.350 | 4.81 | 0.67 | 20.9 | 1.662 | met |
| ss_hot_bcs | 0.234 | 4.78 | 0.23 | 8.0 | 1.669 | not met |

At the locked corners the same bench and cells give an output resistance ratio of 16.6 (tt), 11.4 (ss_hot), 13.0 (ss_cold) and 17.5 (ff_cold), so the budget is already open there (`gm_path`, 2026-12-20 04:58 UTC). The trim step and the outer-to-center ratio (0.706 to 0.707) hold at every crossing.

## Conversion gain

The product g_u·R_F sets the gain, and the bias is meant to make it track the resistor corner. The `gm_path` figures showed that it does not. At ss_hot_bcs the bcs reference resistor raises the finger current by 17% over ss_hot, but g_u by only 2%, while R_F falls by 18%. The chain was therefore run at the two passive crossings (`chain`, 2026-12-20 04:39 UTC), with the cells of the crossing run and the chain deck of commit 5dc1220.

| corner | CG to I (dB) | CG to Q (dB) | limit (dB) | row | IRR (dB) | chain CPU (s) |
|---|---|---|---|---|---|---|
| ss_hot_bcs | 17.42 | 17.41 | 18 to 24 | missed | 64.3 | 372 |
| ff_cold_wcs | 23.83 | 23.83 | 18 to 24 | met | 80.2 | 526 |

## Open cases and proposed fixes

**Conversion gain under 18 dB at ss_hot_bcs.** CG reads 17.42 dB on I and 17.41 dB on Q against 18 dB, and 23.83 dB at ff_cold_wcs leaves 0.17 dB below 24 dB. At ss_hot_bcs the finger current rises with the low reference resistor, but the PMOS finger has only 0.23 V of drain-source voltage (0.28 V at ss_hot), so its gm does not follow. In a trial operating point beside `gm_path` (2026-12-20 04:49 UTC), the 0.3/2.0 µm NMOS footer drops 0.169 V at ss_hot_bcs against 0.106 V at tt, because its on-resistance grows with the low supply and the slow NMOS. With the supply 0.12 V lower and 0.04 V more NMOS gate-source voltage, that leaves the PMOS 0.23 V against 0.46 V at tt. Two changes are proposed. First, degenerate the NMOS with an rppd resistor of the R_F type behind a short footer switch, so the drop stays near I·R and the NMOS share of g_u follows 1/R like R_F. Second, build the beta multiplier's reference pair from finger-type PMOS at L = 0.13 µm with its header, so that the loop sets the finger's own gm against the reference resistor. Both must be checked with `gm_path` and the chain at ss_hot_bcs and ff_cold_wcs.

**IF response at sf_1v08_hot.** The loaded TIA lost 0.112 dB at bin 2 against the `if_droop` limit of 0.1 dB, while the quad-input resistors were 35 and 50 kohm. With 71 and 100 kohm it loses 0.088 dB, and the row is met (see TIA above). Longer resistors would cost HR3 through their body capacitance (200 and 141 kohm read 38.8 dB at mid-code against 39.8 dB).

**Output resistance under 20 times the load.** The ratio falls to 8.0 at ss_hot_bcs and 9.9 at sf_1v08_hot, against 11.4 at ss_hot. Its cause is the same PMOS headroom, so the footer change above also serves it. At ss_hot_bcs the center path keeps a ratio of 9.0 against 8.0 for the outer paths, so the current lost differs by roughly 1% between paths, about 0.13 units, which is well inside the trim's reach.

**LO phase skew at sf_1v08_cold.** The skew is 1.16 ps against the 1 ps budget. The fix proposed for the ss_hot skew in Design failures (LO generator), equal data arrival at every retiming input, is expected to cover it.
