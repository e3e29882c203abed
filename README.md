# Cherm

Cherm is a harmonic-rejection I/Q downconversion mixer on IHP SG13G2 (1.2 V) for the full-band capture receiver of a cable-network gateway. The LO spans 0.15 to 0.35 GHz, so a channel's third and fifth LO harmonics fall on strong carriers of the same cable band. Cherm rejects them with three current-driven paths per quadrature, clocked 45 degrees apart and weighted 12 : 17 : 12 unit inverter slices. The two outer paths of each quadrature carry a 5-bit gain trim. Their third-harmonic contributions sit at plus and minus 135 degrees, so two real gain steps null the residual of the whole quadrature, LO phase error included.

```
             +-----------+   LO phases, one buffered pair per quad
 CLK ------->| cherm_lo  |---------------------------+
 RST ------->| 4+8 TSPC  |                           |
             +-----------+                           v
          +--> gm_outer (early, 44+31 fingers) --> quad (315/135) --+
 RFP/RFN -+--> gm_center (85 fingers) ----------> quad (0/180) -----+--> cherm_tia --> IP/IN
          +--> gm_outer (late, 44+31 fingers) --> quad (45/225) ----+
          |
          +--> the same three paths ------------> quads (45/225, 90/270, 135/315) --> cherm_tia --> QP/QN
 cherm_bias: VBP to the six transconductors, bias currents and VCM to the two TIAs
```

## How it works

The RF input drives six inverter transconductors built from identical fingers at L = 0.13 um (one unit slice is 5 fingers). The center path has 85 fingers and each outer path has 44 fixed fingers plus binary trim slices of 1, 2, 4, 8 and 16 fingers, so mid-code 10000 gives 12 units and one code step is 1/60 of the path. The PMOS gates take VBP from the constant-gm bias, so every finger current is mirrored from one reference whose resistor matches the TIA feedback resistor. Each transconductor is AC-coupled to its own passive NMOS quad, and the three quads of a quadrature sum their currents into a fully differential two-stage Miller TIA with R_F = 2 kohm. A Johnson counter on the 8 fLO clock gives the eight LO phases, retimed by eight equal flip-flops and buffered per quad. Its first stage takes D0 = NOR(Q3, Q2 AND NOT Q1), so every power-up state joins the valid cycle within five clocks.

Each quadrature is one cell, `cherm_quadrature`, around a leaf cell `cherm_core` that holds every transistor of its three transconductors and three quads. The same core serves I and Q. The coupling capacitors, the gate-bias resistors and the quad-input resistors stay in the schematic parent. The quad inputs are held at VCM through 50 kohm (outer) and 35 kohm (center) of rppd, so the operating point starts them where they run and the chain needs no long settling.

Phase phi below is the LO square wave delayed by phi/360 of a period from the retimed Q0.

| quad | LO+ | LO- | quad | LO+ | LO- |
|---|---|---|---|---|---|
| I early | 315 | 135 | Q early | 45 | 225 |
| I center | 0 | 180 | Q center | 90 | 270 |
| I late | 45 | 225 | Q late | 135 | 315 |

## Ports of `cherm`

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V, held between 1.08 and 1.32 V |
| RFP, RFN | input | RF input from a 100 ohm differential source, AC-coupled inside |
| CLK | input | 8 fLO clock, CMOS levels, 1.2 to 2.8 GHz, rising edge used |
| RST | input | asynchronous divider reset, active high |
| TRIM_I_EARLY4..0, TRIM_I_LATE4..0, TRIM_Q_EARLY4..0, TRIM_Q_LATE4..0 | input | static trim words of the four outer paths, mid-code 10000 |
| IP, IN, QP, QN | output | differential baseband outputs, each loaded by 100 ohm in series with 1 pF |

## Results

All figures below come from the schematic (no layout is drawn yet), in the CI run of commit a1995f6 on a clean clone (`.ci/run`, 2026-12-19), which ended SIGNOFF OPEN with every transistor row met. No figure comes from the model yet, because the model bench is not built.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| cg_i, conversion gain to I (dB) | 18 to 24 | 21.87 | 19.86 | 20.77 | 23.03 |
| cg_q, conversion gain to Q (dB) | 18 to 24 | 21.86 | 19.87 | 20.76 | 23.03 |
| function_tt, function, IRR (dB) | 30 or more | 65.6 | 66.4 | 60.3 | 67.9 |
| power (mW) | 30 or less | 15.9 | | | |
| hr3_pre, HR3 at mid-code, worst of 10 samples (dB) | 30 or more | 36.1 | | | |
| hr5_pre, HR5 at mid-code, worst of 10 samples (dB) | 30 or more | 47.2 | | | |
| hr3_post, HR3 after trim, worst of 10 samples (dB) | 45 or more | 55.7 | | | |
| nf_dsb, DSB NF at 1 MHz, estimate (dB) | 13 or less | 7.61 | 9.05 | 8.19 | 6.73 |
| tia_pm, differential phase margin (deg) | 55 or more | 70.8 | 74.0 | 69.7 | 67.7 |
| cmfb_pm, common-mode phase margin (deg) | 55 or more | 64.8 | 65.8 | 65.4 | 60.9 |
| startup, bias start-up (us) | 2 or less | 0.13 | 0.14 | 0.15 | 0.11 |
| lo_recovery, clocks from state 0100 | 5 or less | 4 | 4 | 4 | 4 |
| if_droop, TIA response at bin 2 (dB) | -0.1 or more | 0.12 | 0.15 | 0.22 | 0.09 |
| model_cg, model against transistors (dB) | 0.7 or less | not built | | | |

The trim used two chain runs on every sample, clipped no code and needed no refine step. HR3 after trim ranged from 55.7 to 63.1 dB over the 10 samples. The noise figure is an estimate from `.noise` at frozen switch phases, folded over the odd LO harmonics, and is printed as one.

In the same run one chain transient took 297 CPU-seconds at tt (263 to 373 s over the corners, with all eight cores busy), which is over the budget of 180 s. The longest bench is the trim, at 654 to 701 CPU-seconds a sample. `make test` took 1340 s of wall time.

Every row that is not met yet, every part that is not built yet and every budget of the plan that is missed is listed in `signoff/pending`, which CI prints after the verdict.

## Design records

These runs were made once while designing, outside CI, and come from the schematic at tt, 1.2 V, without mismatch, on 2026-12-20, with the cells of this commit.

The chain reads a settled circuit from 40 ns on. The nominal chain trimmed with the codes that the trim bench solves at tt (early 20 and late 13 on I and on Q) was run to 423.5 ns and read in windows of 64 LO cycles opening at 40 and at 240 ns:

| window | CG I / Q (dB) | HR3 I / Q (dB) | HR5 I / Q (dB) |
|---|---|---|---|
| from 40 ns | 21.8576 / 21.8574 | 60.06 / 59.78 | 47.55 / 47.45 |
| from 240 ns | 21.8581 / 21.8579 | 60.05 / 59.74 | 47.56 / 47.46 |

With the harmonic tones removed (the `floor` deck run to 423.5 ns), the output at bins 3 and 5 was 94.8 dB or more below the wanted tone from 40 ns and 121 dB or more from 240 ns, and CG moved by 0.0005 dB between the windows. Before the quad inputs had their DC path, the same reading gave -52.5 dBc at bin 3 in the 40 ns window, and HR3 read 42.8 and 39.3 dB there against 40.6 and 40.7 dB settled (Design failures, Chain and trim testbenches).

The nominal chain reads HR3 of 39.7 dB at mid-code. The trim at 27 C (`trim_hold`, codes early 20 and late 13 on I and Q) gives the following, with the codes held at both ends of the temperature range:

| temperature | HR3 (dB) | HR5 (dB) | IRR (dB) |
|---|---|---|---|
| -20 C, codes held | 59.2 | 47.0 | 78.5 |
| 27 C, trimmed here | 59.8 | 47.4 | 91.6 |
| 85 C, codes held | 57.7 | 46.7 | 85.5 |

A 30-sample mismatch run of one quadrature core at tt (`gm_match`) gives a finger current sigma of 7.95% and trim slice errors of 0.060, 0.088, 0.106, 0.186 and 0.310 fingers (sigma) for the slices of 1, 2, 4, 8 and 16 fingers.

## Using it

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 with OSDI, Magic, KLayout and netgen, Python 3 with numpy and scipy (pytest for the tests), and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`, which CI prints.

Simulate the whole chain at typical and print its figures:

```
make chain
```

Draw the quadrature core into `build/layout/`, then extract it and merge its parallel fingers into the netlist that the benches simulate (`build/extracted/cherm_core.merged.spice`):

```
make layout
make extract
```

Run the tests (the pytest cases of the model and measurement code, the layout and its extraction, then `signoff run` whole on `signoff/cherm.toml` and on `signoff/cherm_core.toml`):

```
make test
```

`make bench BENCH=tia_loop CORNER=ss_cold` runs any one bench at one corner. `make crossings` runs the shortest bench of every block at the crossed corners of `crossings/cherm_crossings.toml`, outside CI, and the results are kept in `doc/crossings.md`. CI runs `.ci/run`, which installs what the tests use and then calls `make test`.

## Testbenches

| bench | kind | what it prints |
|---|---|---|
| `chain` | deck and post script | CG on I and Q, IRR from z = I - jQ, supply power, HR3 and HR5 on I and Q, CPU time, time points per LO cycle, Newton iterations per point |
| `floor` | deck and post script | the chain with the harmonic tones removed: output at bins 3 and 5 below the wanted tone, CG |
| `trim` | command, one ngspice session a sample | HR3 and HR5 at mid-code, the model's codes, HR3, HR5 and IRR after trim, clip flag, chain runs used |
| `trim_hold` | command | nominal chain trimmed at the corner's temperature, then held at -20 and 85 C, design use only |
| `noise` | command | DSB NF estimate at 1 MHz IF with each contribution and the OTA's noise gain |
| `tia_loop` | deck | differential and common-mode phase margins, loop gain at 27.3 MHz, with a real quadrature as the load |
| `tia_ac` | deck | IF response of the loaded TIA at bins 2, 3 and 5 |
| `startup` | deck | start-up time of a transconductor finger's current from a supply ramp, start-up branch current at the end |
| `lo_recovery` | deck | clocks from each of the eight invalid counter states to the valid Johnson cycle |
| `lo_timing` | deck | LO duty cycle, phase skew, edge time and power at 2.8 GHz, design use only |
| `gm_path` | deck | transconductance per unit, trim step, output resistance ratio, input capacitance, design use only |
| `gm_match` | deck | finger current and trim slice errors in fingers over mismatch samples, design use only |

`signoff run` runs every bench that a row uses, at every corner of that row. No row uses `trim_hold`, `lo_timing`, `gm_path` or `gm_match`, so they run only with `make bench`. Besides the locked rows, the configuration holds rows of its own:

| row | figure | limit | why |
|---|---|---|---|
| lo_recovery | worst clocks to the valid cycle over the eight invalid states | 5 or less | every power-up state must join the valid cycle |
| lo_sequence | valid sequence held for eight clocks after recovery | 1 | |
| if_droop | loaded TIA response at bin 2 relative to DC | -0.1 dB or more | the wanted bin sits on the flat part of the IF response |
| settle_floor | output at bins 3 and 5 with those tones removed, below the wanted tone | 75 dB or more | a floor 20 dB under a 55 dB reading moves it by at most 0.9 dB, so a slow node that comes back shows here |
| hr5_post, irr_post | HR5 and IRR with the trim codes applied, every sample | 30 dB or more | the trim must cost no other figure |

The chain drives CLK at 2.8 GHz through 50 ohm with 40 ps edges and the RF input through 50 ohm per side. The wanted tone sits on IF bin 2 of fLO/64 (fLO + 10.9 MHz), the third-harmonic tone on bin 3 (3 fLO + 16.4 MHz) and the fifth on bin 5 (5 fLO + 27.3 MHz). After 40 ns of settling one window of 64 LO cycles is analysed, and every gain is taken from the RF pins to the differential output.

The trim bench runs the chain at mid-code, refers the third-harmonic residual to the cube of the wanted tone's unit phasor (so the LO delay and the window start cancel), corrects the TIA's IF phase between the bins from an `.ac` run of the loaded TIA in a short session of its own, and solves the two real code steps of each quadrature. It applies the codes with `alter` in the same ngspice session as the mid-code run, so the mismatch sample is unchanged, and refines once by a secant step only where HR3 is still under 50 dB.

## Trim register

The serial trim register is not built yet. It must follow this frame, so that the driver and the logic agree.

| port | direction | function |
|---|---|---|
| RESET_N | input | asynchronous reset, active low: trim outputs to 10000 on every word, shift register cleared, RST asserted |
| SCLK | input | shift clock, rising edge used |
| SDATA | input | serial data, sampled on the rising edge of SCLK |
| SLOAD | input | load strobe, sampled on the rising edge of SCLK |
| TRIM_* | output | the 20 static trim pins of `cherm` |
| RST | output | divider reset of `cherm` |

A frame is 20 bits, shifted in MSB first in the word order I early, I late, Q early, Q late, so the first bit is TRIM_I_EARLY4 and the last is TRIM_Q_LATE0. The mid-code frame is 0x84210. The trim outputs change only when SLOAD is sampled high, and then all 20 together, so the pins stay static while a frame is shifted in. RST is asserted while RESET_N is low and released at the first SLOAD after reset, which is harmless at any clock phase because only the counter's first stage moves from 0000.

## Files

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a file, with the reason for each size beside the device |
| `layout/` | the Magic Tcl script of the quadrature core, the merge of its extracted fingers and the layout plot |
| `benches/` | ngspice decks and the command benches |
| `model/` | the behavioural model and measurement code |
| `tests/` | pytest cases, with inputs written here in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and `pending` |
| `crossings/` | the crossed corners and their run script, outside CI |
| `doc/` | design review, design failures, crossed corners and plots |
