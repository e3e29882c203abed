# Cherm

Cherm is a harmonic-rejection I/Q downconversion mixer on IHP SG13G2 (1.2 V) for the full-band capture receiver of a cable-network gateway. The LO spans 0.15 to 0.35 GHz, so a channel's third and fifth LO harmonics fall on strong carriers of the same cable band. Cherm rejects them with three current-driven paths per quadrature, clocked 45 degrees apart and weighted 12 : 17 : 12 unit inverter slices. The two outer paths of each quadrature carry a 5-bit gain trim. Their third-harmonic contributions sit at plus and minus 135 degrees, so two real gain steps null the residual of the whole quadrature, LO phase error included.

```
             +-----------+   LO phases, one buffered pair per quad
 CLK ------->| cherm_lo  |---------------------------+
 RST ------->| 4+8 TSPC  |                           |
             +-----------+                           v
          +--> gm_outer (early, 51+31 fingers) --> quad (315/135) --+
 RFP/RFN -+--> gm_center (85 fingers) ----------> quad (0/180) -----+--> cherm_tia --> IP/IN
          +--> gm_outer (late, 38+31 fingers) --> quad (45/225) ----+
          |
          +--> the same three paths ------------> quads (45/225, 90/270, 135/315) --> cherm_tia --> QP/QN
 cherm_bias: VBP to the six transconductors, bias currents and VCM to the two TIAs
```

## How it works

The RF input drives six inverter transconductors built from identical fingers at L = 0.13 um (one unit slice is 5 fingers). The center path has 85 fingers, and the early and late paths have 51 and 38 fixed fingers plus binary trim slices of 1, 2, 4, 8 and 16 fingers, so mid-code 10000 gives 67 and 54 fingers and one code step is 1/67 or 1/54 of the path. The outer paths stand 7 fingers over and 6 under the 12-unit weight, and each center quad input carries 44 fF to ground, so that the charge which the paths' capacitance shares with the summing node at every LO edge cancels at the third and fifth harmonics (Model). The PMOS gates take VBP from the constant-gm bias, so every finger current is mirrored from one reference whose resistor matches the TIA feedback resistor. Each transconductor is AC-coupled to its own passive NMOS quad, and the three quads of a quadrature sum their currents into a fully differential two-stage Miller TIA with R_F = 2 kohm, drawn 4 um wide so that the two TIAs add only about 0.17% (sigma) to the gain mismatch between I and Q. A Johnson counter on the 8 fLO clock gives the eight LO phases, retimed by eight equal flip-flops and buffered per quad. Its first stage takes D0 = NOR(Q3, Q2 AND NOT Q1), so every power-up state joins the valid cycle within five clocks.

Each quadrature is one cell, `cherm_quadrature`, around a leaf cell `cherm_core` that holds every transistor of its three transconductors and three quads. The same core serves I and Q. The coupling capacitors, the gate-bias resistors and the quad-input resistors stay in the schematic parent. The core is drawn by `layout/cherm_core.tcl` as a compact array of multi-finger devices, two P tiers over two N tiers that hold the same slots in reverse order, so that every group's input centroid falls on the array centre. Its output nets carry under 30 fF of wiring each, because every femtofarad there costs third-harmonic rejection through the shared summing node. Every bench that a row uses and that holds the core simulates its extraction, with Magic's parallel fingers merged back into the schematic's devices (`make extract`). The quad inputs are held at the output common mode of their own TIA through 100 kohm (outer) and 71 kohm (center) of rppd, which meets 40 kohm from each TIA output. No DC current flows there, so the operating point starts them where they run even where the TIA settles off VCM.

The top level `cherm` and every block but the core are schematics, simulated with junction areas and estimated wire loads. The wiring between blocks that no layout covers is estimated in `cells/cherm.sp` as 60 fF on each RF input, across the six transconductors, and 20 fF on each LO line from the buffers to the core, whose own LO wiring is extracted. The coupling capacitors carry their bottom plates' Metal5 capacitance to substrate (48.7 fF on each center and 35.5 fF on each outer output capacitor, on the transconductor side, and 7.6 or 6.9 fF on each input capacitor, on the RF side) and 8 fF of routing on every net between the core and a capacitor, in `cells/cherm_quadrature.sp`, because the kit's `cap_cmim` model has no plate parasitic. They cost the nominal chain about 3 dB of HR3 and 5 dB of HR5 at mid-code (Design failures, Coupling capacitors without plate parasitics).

Phase phi below is the LO square wave delayed by phi/360 of a period from the retimed Q0.

| quad | LO+ | LO- | quad | LO+ | LO- |
|---|---|---|---|---|---|
| I early | 315 | 135 | Q early | 45 | 225 |
| I center | 0 | 180 | Q center | 90 | 270 |
| I late | 45 | 225 | Q late | 135 | 315 |

## Model

The model in `model/` computes the mixer from block data, as its equations read. A quadrature is a linear periodically time-varying network (`model/harmonic_transfer.py`). Its signals are vectors over the sidebands f_IF + n fLO, and a waveform g(t) that multiplies a signal is the conversion matrix T[n, m] = c(n - m) of its Fourier coefficients. Path k is a Norton source at its quad input, the current i_k per RF volt in parallel with the path's admittance Y_k (transconductor, coupling capacitor, plates, wiring and quad-input resistor), and its quad carries A_k = G+ - G- and B_k = G+ + G-, where G+ and G- are the conductances of its LO+ and LO- switch pairs over the LO period. The summing node has the TIA's input admittance Y_T and its output gain H. Then

    v_k = (Y_k + B_k)^-1 (i_k + A_k v_s)
    [Y_T + sum_k (B_k - A_k (Y_k + B_k)^-1 A_k)] v_s = sum_k A_k (Y_k + B_k)^-1 i_k

and the IF output for a tone on sideband m is H(f_IF) v_s at sideband 0. A resistive Y_k commutes back to itself and costs no rejection, while the charge that a capacitive Y_k shares with the summing node at every LO edge moves each path's weight and phase at 3 fLO and 5 fLO differently. The path terms are formed over twice the 48 sidebands kept on each side and cut back, because a product of cut conversion matrices misses its tail. The third-harmonic residual r = C_3 conj(u)^3 / |C_1|, with u the unit phasor of C_1, is the one that the trim bench reads, so the same solver (`model/trim.py`) computes the codes. pytest holds the model to known answers: with no path admittance it is the frozen-LO folding, a resistive admittance into a resistive node costs no rejection, and a capacitive one matches a time-domain reference of ideal switches and linear elements (`tests/switched_reference.py`) within 0.5 dB.

The `model` bench takes every parameter from block simulations at its own corner, through the cells of the configuration, so the quadrature core is its extraction:

| block data | how it is measured |
|---|---|
| path currents and admittances | one quadrature with every quad open and its quad inputs brought out, each into a probe and 1 uF to ground. The RF source gives i_k at each tone, and a probe driven alone gives Y_k at every sideband out to 96 fLO. |
| switch conductance | the same deck at 1 MHz, with one quad's LO+ gate held at 25 levels from 0 to VDD |
| summing node | a test current across the TIA inputs with every quad open, for Y_T and H at every sideband |
| LO gates | the generator on the chain's clock, loaded by both cores and the LO wire estimates, each line over one period on 2048 points |
| trim steps | the path currents and admittances again with the early or the late path at code 24 |
| frozen-LO data, third-order coefficients | the quadrature into the loaded TIA with the LO frozen, the transconductors' static transfer with their outputs held, and two IF tones into the loaded TIA |

In the same run the bench simulates the chain for 32 LO cycles at mid-code with 10 mV tones near fLO, 3 fLO and 5 fLO on IF bins 2, 3 and 5 of fLO/32, with a 5 ps step, and prints the difference between the model's and the transistors' complex residuals (`residual3_err_db`, `residual5_err_db`) and conversion gains (`cg_err_db`), with the frozen-LO model's gain beside them. It prints the model's step vectors for one code of the early and the late path and compares them with the trim step table (`model/trim_steps.json`, written by `make steps` with `doc/trim_steps.py`), which the trim bench solves with. It then draws 200 fixed-seed mismatch samples (seed 1): the gain of each path's fixed fingers and of every trim slice, each with a sigma of finger_sigma / sqrt(fingers), and each path's LO edge time. Each draw moves the frozen-LO conversions, and the switched model's nominal part on top of them is added to every draw. The finger sigma comes from the kit's PMOS threshold and mobility mismatch coefficients on the 0.3/0.13 um input device, scaled by the measured sensitivity of the gm to a common PMOS gate shift, and the bench runs the draws a second time with the sigma scaled until the codes spread as the ten transistor samples of the trim bench did (0.68 steps rms). Every draw is trimmed as the trim bench trims a sample, with the table's steps on the irregular lattice of its own slices, and the bench prints the worst HR3 after trim (`hr3_post_mc_db`, at the matched sigma), its median, the worst with exact slices, the worst HR5 and IRR after trim and the number of clipped codes. The in-band IIP3 combines the transconductors' intercept with the TIA's, referred to the RF pins through the quadrature's current conversion, into 100 ohm differential.

`make records` runs the switched model over the LO range (0.15 to 0.35 GHz) and over temperature with the codes of 27 C and 0.35 GHz held, at tt, ss_hot and ff_cold, into `build/records/`, outside CI.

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

The figures below come from the CI run on a clean clone of commit 068c374 (`bash .ci/run` in `/work/clean` beside the project, with HOME set to a new empty folder, 2026-12-21, 09:03 to 10:04 UTC), with each figure's margin to its limit in parentheses and the "from" column saying whether it comes from the extracted core, a schematic or the model. Every row of `signoff/cherm.toml` that simulates the quadrature core ran on its extraction (the merged netlist of `make extract`), the coupling network and the bias, LO generator and TIAs on their schematics, with the estimated wire loads that `top_wiring` in `signoff/pending` names. `signoff/cherm.toml` ended SIGNOFF PASS with 31 of 31 spec items, the locked limits compared and its three planted faults caught, and `signoff/cherm_core.toml` SIGNOFF PASS with DRC, LVS, extraction, the locked limits, its 2 spec items and the layout fault caught. pytest passed 131 cases, `.ci/run` exited with 0, and `make test` took 3630 s of wall time on eight cores. What is still open is listed in `signoff/pending`, which the run printed after the verdicts. The CI runs of commits 42d901b (the last commit that changed a cell or a bench) and 9a364d1 passed alike and printed the same 129 figures to the last digit; the commits after 42d901b add `doc/nominal_codes.py` and its test, change the comment and text of the `settle_floor` row (not its figure or limit), and change documents and the text of `signoff/pending`.

| row | limit | from | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| cg_i, conversion gain to I (dB) | 18 to 24 | extracted core | 21.56 (+1.56) | 19.54 (+1.54) | 20.39 (+2.39) | 22.72 (+1.28) |
| cg_q, conversion gain to Q (dB) | 18 to 24 | extracted core | 21.56 (+1.56) | 19.54 (+1.54) | 20.39 (+2.39) | 22.72 (+1.28) |
| function_tt, function, IRR (dB) | 30 or more | extracted core | 95.3 (+65.3) | 82.9 (+52.9) | 80.6 (+50.6) | 78.9 (+48.9) |
| power (mW) | 30 or less | extracted core | 15.7 (+14.3) | | | |
| nf_dsb, DSB NF at 1 MHz, estimate (dB) | 13 or less | extracted core | 9.19 (+3.81) | 11.36 (+1.64) | 9.97 (+3.03) | 8.12 (+4.88) |
| tia_pm, differential phase margin (deg) | 55 or more | TIA schematic, extracted core as load | 64.8 (+9.8) | 69.8 (+14.8) | 60.4 (+5.4) | 63.6 (+8.6) |
| cmfb_pm, common-mode phase margin (deg) | 55 or more | TIA schematic, extracted core as load | 72.2 (+17.2) | 74.9 (+19.9) | 68.5 (+13.5) | 71.0 (+16.0) |
| startup, finger current start-up (us) | 2 or less | bias schematic, extracted core as load | 1.39 (+0.61) | 1.45 (+0.55) | 1.56 (+0.44) | 1.22 (+0.78) |
| startup_tia_cm, TIA output common mode after both ramps (mV) | 50 or less | TIA and bias schematics, extracted core as load | 1.72 (+48.28) | 15.60 (+34.40) | 7.47 (+42.53) | 0.87 (+49.13) |
| model_cg, switched model against transistors (dB) | 0.7 or less | model, extracted core | 0.004 (+0.696) | 0.008 (+0.692) | 0.010 (+0.690) | 0.005 (+0.695) |
| residual_agreement, model against transistors, third residual (dB below the wanted tone) | 60 or more | model, extracted core | 65.43 (+5.43) | 67.74 (+7.74) | 68.75 (+8.75) | 62.86 (+2.86) |
| step_table_length, step_table_angle (%, deg) | 5 and 3 or less | model | 0.01, 0.00 | 0.02, 0.01 | 0.01, 0.01 | 0.01, 0.01 |
| iip3, in-band IIP3, stretch (dBm) | -5 or more | model | +2.24 (+7.24) | -1.56 (+3.44) | +2.42 (+7.42) | +3.92 (+8.92) |
| lo_recovery, worst clocks over the invalid states | 5 or less | LO schematic | 5 (0) | 5 (0) | 5 (0) | 5 (0) |
| lo_sequence | 1 | LO schematic | 1 | 1 | 1 | 1 |
| if_droop, TIA response at bin 2 (dB) | -0.1 or more | TIA schematic, extracted core as load | -0.035 (+0.065) | -0.021 (+0.079) | -0.055 (+0.045) | +0.005 (+0.105) |
| settle_floor, chain output at bins 1 and 4 (dB) | 75 or more | extracted core | 83.8 (+8.8) | 75.4 (+0.4) | 82.3 (+7.3) | 84.1 (+9.1) |
| cg_core, CG through the extracted core (dB), `signoff/cherm_core.toml` | 18 to 24 | extracted core | 21.56 (+1.56) | 19.55 (+1.55) | 20.39 (+2.39) | 22.72 (+1.28) |

The nominal chain at mid-code, without mismatch, reads HR3 of 64.6, 51.0, 53.4 and 52.7 dB and HR5 of 57.8, 51.4, 50.9 and 66.5 dB at tt, ss_hot, ss_cold and ff_cold (lower of I and Q), against 34.1 and 44.0 dB at tt before the outer paths were re-weighted and the center quad inputs given their balance capacitors (Design failures, Third-harmonic error at mid-code), so the rejection at mid-code comes from the design. Solved from those runs' waveforms with the trim's solver and step table (`doc/nominal_codes.py` on the run's folder), the nominal codes are early 16 and late 16 at tt, 16 and 17 at ss_hot and ss_cold, and 16 and 15 at ff_cold, on I and on Q, so within one step of mid-code at every corner. The switched model's own 32-cycle chain run at 5 ps agrees with its complex third residual within 62.86 dB and its fifth within 66.94 dB at every corner. The fifth residual's difference has no row of its own. The step table comes from the model bench of commit 14d0012, and the fresh block data of this run move its steps by 0.02% and 0.01 degree at most. `settle_floor` keeps only 0.4 dB at ss_hot on the Q output, where the CI run of commit 589d3b6 read 79.0 dB, and the crossed corner ss_hot_bcs misses it (`crossing_floor_ss_hot_bcs`).

The ten fixed-seed mismatch samples at tt, on the extracted core, give:

| row | limit | worst sample | range | margin |
|---|---|---|---|---|
| hr3_pre, HR3 at mid-code (dB) | 30 or more | 49.17 (sample 3) | 49.17 to 56.09 | 19.17 |
| hr5_pre, HR5 at mid-code (dB) | 30 or more | 48.67 (sample 3) | 48.67 to 57.08 | 18.67 |
| hr3_post, HR3 after trim (dB) | 45 or more | 57.04 (sample 8) | 57.04 to 69.28 | 12.04 |
| hr5_post, HR5 after trim (dB) | 30 or more | 46.61 (sample 3) | 46.61 to 62.86 | 16.61 |
| irr_post, IRR after trim (dB) | 30 or more | 42.23 (sample 10) | 42.23 to 56.54 | 12.23 |

The kit's mismatch model draws the width and length offsets (4 nm and 2 nm) once for each device instance whatever its finger count, while the threshold and mobility terms scale with the gate area, and the merged extraction makes each path's fixed fingers one instance. The trim bench therefore splits the 52 transconductor devices of each merged core into 92 parallel groups of at most 16 fingers, whose sizes add up to the merged devices'. A group of 16 fingers still carries one finger's 1.5% length error, so these ten samples stay pessimistic: in a frozen-LO bench of the two quadratures (200 seeds at tt, design runs, 2026-12-21) the Q/I gain ratio of the transconductors and quads reads a sigma of 0.555% with the merged devices, 0.350% with the groups of the trim bench and 0.233% with one instance a finger (Design failures, Image rejection after trim).

The trim used two chain runs on every sample, clipped no code and needed no refine step. Its codes lie between 14 and 17 on the early paths and between 14 and 18 on the late paths, within two steps of mid-code (16). The design aims for the ten samples, HR3 of 40 dB or more at mid-code, 55 dB or more after trim and HR5 of 45 dB or more after trim, are met, and IRR after trim misses its 50 dB aim (`irr_post_samples`): it reads 46.93 to 59.29 dB at mid-code and 42.23 to 56.54 dB after trim, because each quadrature's codes correct its own third residual and one code step moves the quadrature's gain by about 0.55%. The feedback resistors of this version (4 x 30.94 um) and the trim bench's finger groups raised the worst sample at mid-code from 41.45 dB (CI run of commit dff5f68). The noise figure is an estimate from `.noise` at frozen switch phases, folded over the odd LO harmonics, with the OTA's noise gain taken from the source admittance that the quads present in operation, and is printed as one. The counter reaches the valid cycle from every invalid state, and the slowest states, 1001 and 1101, take the five clocks that the limit allows.

The model's stretch row for HR3 after trim over 200 draws reads 52.02 dB at tt, against 55 dB, with the finger sigma scaled from the kit's 3.47% to 4.66%, so that the model's codes spread by 0.61 steps as the transistor samples' codes did (0.68 steps in the CI run of commit 589d3b6), and 51.98 dB at the kit's sigma. Its median is 59.41 dB, and 55.67 dB with exact slices, so each slice's own error is what holds it under 55 dB. HR5 and IRR after trim read 52.08 and 36.69 dB at worst, and no code clipped. The trim register's rows are all met: no failed check in the testbench, no unknown output after reset, setup slack of 8.75 and 9.47 ns and hold slack of 0.361 and 0.122 ns at the slow and fast corners with the 5% derate, and no routing or antenna violation. One TIA draws 2.35, 1.92, 1.17 and 2.93 mW at the four corners (`tia_ac`).

| planted fault | file | caught by |
|---|---|---|
| TIA feedback capacitors drawn a tenth as wide | `tests/faults/tia_feedback_cap.patch` | tia_pm |
| TIA feedback resistors drawn ten times as long, which moves the model's transimpedance | `tests/faults/tia_feedback_resistor.patch` | if_droop |
| trim register shifting LSB first | `tests/faults/trim_lsb_first.patch` | logic_bench |
| finger counts of two trim slices swapped in the layout script | `tests/faults/swapped_trim_fingers.patch` | LVS of the drawn core |

The drawn core is DRC clean and matches LVS, with 1.96 pF of wiring in an array 153.5 um wide, one column wider on the early and the late run than before (51 and 38 fixed fingers).

### Simulation time

`make test` ends by printing the CPU time of every run, which each bench prints itself: the simulator's user and system time from its process status for a deck (ngspice's own usage report gives wall-clock time), and the process and its simulators for a command. The CI run of commit 068c374 printed:

| bench | runs | CPU-s | longest run (CPU-s) | time points |
|---|---|---|---|---|
| trim, two chain runs a sample | 10 | 14,103 | 1444 | 461,097 |
| model, with a 32-cycle chain run at 5 ps | 4 | 3149 | 843 | |
| chain | 4 | 2668 | 870 | 97,109 |
| core, 32 cycles, `signoff/cherm_core.toml` | 4 | 1571 | 490 | 53,449 |
| lo_recovery | 4 | 1548 | 511 | |
| noise | 4 | 412 | 125 | |
| startup | 4 | 261 | 69 | |
| flow | 1 | 109 | 109 | |
| tia_loop, with the fault's reruns | 8 | 32 | 5 | |
| tia_ac, with the fault's reruns | 8 | 17 | 3 | |
| logic, with the fault's rerun | 2 | 2 | 1 | |
| total | | 23,873 | | |

The machine's load average stood near 7 during that run, and the same work read 19,999 CPU-seconds in the CI run of commit 9a364d1 and 20,203 in that of commit 42d901b with no other simulation on the machine. A trim sample takes its transconductor devices in groups of at most 16 fingers, which cost about 14% more than the merged devices (a mid-code chain run at tt read 584 CPU-seconds merged and 753 with every device of the core split, 2026-12-21). The total stays over the 11,000 CPU-seconds that two cores finish in about 95 minutes (`chain_cpu` in `signoff/pending`). The longest bench is the trim, 14,103 CPU-seconds in all and up to 1444 CPU-seconds a sample.

## Design records

These runs were made once while designing, outside CI, and come from the schematic core at tt, 1.2 V, without mismatch, on 2026-12-20, with the cells of commit f537807, whose quad-input resistors still returned to VCM, unless a paragraph names the extracted core. The settled-window and matching runs were not made again on the extracted core.

At tt the chain read a settled circuit from 40 ns on. At ss_hot and ss_cold a node then still settled, which the quad-input resistors, now returned to each TIA's own common mode, have removed (the settle_floor row above). The nominal chain trimmed with the codes that the trim bench solves at tt (early 20 and late 13 on I and on Q) was run to 423.5 ns and read in windows of 64 LO cycles opening at 40 and at 240 ns:

| window | CG I / Q (dB) | HR3 I / Q (dB) | HR5 I / Q (dB) |
|---|---|---|---|
| from 40 ns | 21.8576 / 21.8574 | 60.06 / 59.78 | 47.55 / 47.45 |
| from 240 ns | 21.8581 / 21.8579 | 60.05 / 59.74 | 47.56 / 47.46 |

With the harmonic tones removed (the `floor` deck run to 423.5 ns), the output at bins 3 and 5 was 94.8 dB or more below the wanted tone from 40 ns and 121 dB or more from 240 ns, and CG moved by 0.0005 dB between the windows. Before the quad inputs had their DC path, a run of the untrimmed chain to 400 ns read HR3 of 42.8 and 39.3 dB in the 40 ns window against 40.6 and 40.7 dB settled (Design failures, Chain and trim testbenches).

The trim was also held over temperature on the extracted core of commit 3366d22 (`trim_hold` at tt, 1.2 V, 2026-12-20, 1632 s of wall time in one process). The nominal chain reads HR3 of 37.3 dB at mid-code there, and the trim at 27 C sets early 21 and late 11 on I and on Q. The codes are then held at both ends of the temperature range:

| temperature | HR3 (dB) | HR5 (dB) | IRR (dB) |
|---|---|---|---|
| -20 C, codes held | 58.3 | 46.1 | 72.8 |
| 27 C, trimmed here | 62.1 | 46.7 | 91.7 |
| 85 C, codes held | 62.6 | 45.4 | 94.2 |

On the schematic core of commit f537807 the same bench read 59.2, 59.8 and 57.7 dB of HR3 at -20, 27 and 85 C, with codes early 20 and late 13.

The in-band IIP3 of the whole chain was checked once with two 10 mV tones at fLO + 21.9 and + 32.8 MHz (`two_tone` at tt, 2026-12-20, on the cells of commit cc05353, 557 CPU-s). The third-order product on bin 2 sits 67.0 dB under the tones on I and 67.3 dB on Q, so IIP3 is +0.41 and +0.54 dBm, 1.4 dB under the model's +1.81 dBm on the same cells. The TIA's output sources were made smaller afterwards, and the chain was not run with two tones again. The switched model's records at tt (`signoff sim signoff/cherm.toml records` on commit dff5f68, 2026-12-20, stopped before its last point at 85 C) put the conversion gain within 0.14 dB from 0.15 to 0.35 GHz, and HR3 at mid-code at 60.9, 57.6, 53.7, 49.5 and 45.4 dB at 0.35, 0.30, 0.25, 0.20 and 0.15 GHz. The model keeps mid-code at 0.35 GHz and reads 61.1 and 60.9 dB at -20 and 27 C with it. The earlier records of the frozen-LO model (commit 91deedf) read 49.2 dB at mid-code where the transistors read 34.1 dB, which is what the switched model replaced.

The whole chain was run over the LO range on transistors (`lo_range` at tt on commit dff5f68, 2026-12-20, 6462 CPU-s, three chain runs at a time). The trim at 0.35 GHz keeps mid-code, and HR3 reads 63.7, 54.1 and 46.1 dB at 0.35, 0.25 and 0.15 GHz, HR5 57.7, 60.0 and 59.2 dB, HR7 16.93 to 17.19 dB and HR9 18.98 to 19.45 dB. The switched model's curve lies within 0.7 dB of the chain's HR3 at 0.15 and 0.25 GHz and 2.8 dB under it at 0.35 GHz, where both are over 60 dB (the datasheet's LO-range plot). One set of codes therefore does not hold 50 dB over the LO range (`lo_range_hold` in `signoff/pending`), and the datasheet asks for a trim per LO band. ss_hot was not run on this design.

A 30-sample mismatch run of one quadrature core at tt (`gm_match` with `--schematic`, 2026-12-21, on the cells of commit 42d901b) gives a finger current sigma of 8.14% and trim slice errors of 0.062, 0.088, 0.105, 0.193 and 0.311 fingers (sigma) for the slices of 1, 2, 4, 8 and 16 fingers. The same run on the cells of 2026-12-20, whose outer paths had 44 fixed fingers, read 7.95%.

## Using it

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 with OSDI, Magic, KLayout and netgen, Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with numpy and scipy (pytest for the tests, matplotlib for the plots), and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`, which CI prints.

Simulate the whole chain at typical and print its figures, then run the tests and the whole sign-off:

```
make chain
make test
```

`make chain` builds the drawn core and its extraction first when `build/` does not hold them, as every target that simulates the core does. `make test` runs the pytest cases of the model and measurement code, the layout and its extraction, then `signoff run` whole on `signoff/cherm.toml` and on `signoff/cherm_core.toml`, and ends by printing the CPU time of every bench with the run's total (`benches/cpu_total.py`) and the pending list.

Draw the quadrature core into `build/layout/`, then extract it and merge its parallel fingers into the netlist that the benches simulate (`build/extracted/cherm_core.merged.spice`):

```
make layout
make extract
```

Run the trim register's testbenches, or take it through the OpenROAD flow:

```
make logic
make flow
```

`make bench BENCH=tia_loop CORNER=ss_cold` runs any one bench at one corner, and `make bench BENCH=two_tone` the in-band two-tone test of the whole chain. `make records` writes the switched model's records over the LO range and temperature to `build/records/`, `make steps STEPS_LABEL="..."` runs the model bench at the four corners and writes the trim step table (`model/trim_steps.json`) and its copy in the datasheet from that run, which the label names, `make lo_range` runs the whole chain over the LO range at tt and ss_hot into `build/lo_range/` (six cores for about an hour), and `make plots PLOTFLAGS='--label "..."'` redraws the datasheet's plots from the runs under `build/` (name the run in the label). The extracted core renumbers its devices, so `gm_path` and `gm_match`, which probe devices by name, need `SIMFLAGS=--schematic`. `make crossings` runs the shortest bench of every block at the crossed corners of `crossings/cherm_crossings.toml`, outside CI, and the results are kept in the Crossed corners document under `doc/`. CI runs `.ci/run`, which installs what the tests use and then calls `make test`.

## Testbenches

| bench | kind | what it prints |
|---|---|---|
| `chain` | deck and post script | CG on I and Q, IRR from z = I - jQ, supply power, HR3 and HR5 on I and Q, the floor at IF bins 1 and 4, CPU time, time points, Newton iterations per point |
| `floor` | deck and post script | the chain with the harmonic tones removed: output at bins 3 and 5 below the wanted tone, CG, design use only |
| `trim` | command, one ngspice session a sample, the core's transconductor devices split into parallel groups of at most 16 fingers (`benches/finger_groups.py`) so that the kit's per-instance length offset covers 16 fingers, not a whole path | HR3 and HR5 at mid-code, the codes solved with the step table at the corner, HR3, HR5 and IRR after trim, clip flag, chain runs used, CPU time and time points |
| `trim_hold` | command | nominal chain trimmed at the corner's temperature, then held at -20 and 85 C, design use only |
| `noise` | command | DSB NF estimate at 1 MHz IF with each contribution and the OTA's noise gain |
| `tia_loop` | deck | differential and common-mode phase margins, loop gain at 27.3 MHz, with a real quadrature as the load |
| `tia_ac` | deck | IF response of the loaded TIA at bins 2, 3 and 5 |
| `startup` | deck | start-up time of the transconductors' finger current (each quadrature's supply over its 412 input PMOS at mid-code) from a 100 ns supply ramp, start-up branch current at the end, each TIA's output common mode against VCM after that ramp and after a 10 us ramp, and the finger currents against the solved point after the slow ramp |
| `lo_recovery` | deck | clocks from each of the eight invalid counter states to the valid Johnson cycle |
| `lo_timing` | deck | LO duty cycle, phase skew, edge time and power at 2.8 GHz, design use only |
| `gm_path` | deck | transconductance per unit, trim step, output resistance ratio, input capacitance, design use only, on the schematic core |
| `gm_match` | deck | finger current and trim slice errors in fingers over mismatch samples, design use only, on the schematic core |
| `model` | command | block data of the switched model, its conversion gain and complex third and fifth residuals against a 32-cycle chain run at 5 ps, its step vectors against the step table, HR3 after trim over 200 mismatch draws at the kit's and at the matched finger sigma, IIP3 |
| `two_tone` | deck and post script | IM3 and IIP3 of the whole chain with two 10 mV tones at fLO + 21.9 and 32.8 MHz, design use only |
| `records` | command | the switched model over the LO range and temperature, with the codes of 0.35 GHz and 27 C held, design use only, through `make records` |
| `lo_range` | command | the whole chain at fLO 0.15, 0.25 and 0.35 GHz with tones at the third, fifth, seventh and ninth harmonics, at mid-code and with the codes solved at 0.35 GHz, design use only, through `make lo_range` |
| `logic` | command, no corners | failed checks of the trim register's self-checking testbench, unknown outputs after reset |
| `flow` | command, no corners | setup and hold slack at the slow and fast corners with a 5% derate, routing and antenna violations |

`signoff run` runs every bench that a row uses, at every corner of that row. No row uses `floor`, `trim_hold`, `lo_timing`, `gm_path`, `gm_match`, `two_tone`, `records` or `lo_range`, so they run only with `make bench` or their own make targets. Every bench that a row uses prints its own CPU time (a `cpu_s` figure, from ngspice's usage report for a deck and from the process and its simulators for a command), and `benches/cpu_total.py` adds them up. The library of `signoff/cherm.toml` lists the parents `cherm_tia` and `cherm_lo` beside their leaves, because signoff takes a deck's cells from what the deck instantiates, and a trial with only the leaves listed and the parents included stopped with "the deck of bench lo_recovery does not instantiate cherm_lo_inv, cherm_lo_dff". Neither parent has a layout, so no listed parent hides a child's layout. Besides the locked rows, the configuration holds rows of its own:

| row | figure | limit | why |
|---|---|---|---|
| lo_recovery | worst clocks to the valid cycle over the eight invalid states | 5 or less | every power-up state must join the valid cycle |
| lo_sequence | valid sequence held for eight clocks after recovery | 1 | |
| if_droop | loaded TIA response at bin 2 relative to DC | -0.1 dB or more | the wanted bin sits on the flat part of the IF response |
| settle_floor | output of the chain at IF bins 1 and 4, which no tone reaches, below the wanted tone | 75 dB or more | a floor 20 dB under a 55 dB reading moves it by at most 0.9 dB, so a slow node that comes back shows here. With the quad inputs' DC path removed the chain reads 47.1 dB there and the `floor` deck 51.3 dB at bins 3 and 5 (tt, 2026-12-20), so the chain's own bins catch what the separate run caught |
| startup_tia_cm | worst output common-mode error of the I and Q TIAs against VCM after the 100 ns and the 10 us supply ramps | 50 mV or less | the finger current that the start-up row times is AC-coupled from the TIAs, so a TIA latched at a rail passes that row. A latched TIA sits 270 mV or more from VCM, and a working one settled within 16 mV at the four corners and 33 mV at the crossed corners (`startup`, 2026-12-20) |
| hr5_post, irr_post | HR5 and IRR with the trim codes applied, every sample | 30 dB or more | the trim must cost no other figure |
| residual_agreement | magnitude of the difference between the switched model's and its own 32-cycle chain run's complex third-harmonic residual, below the wanted tone, worse of I and Q | 60 dB or more | half a trim step (0.98e-3): a model that predicts the circuit to that level leaves the trim one step to take. The fifth residual's difference is printed beside it |
| step_table_length, step_table_angle | the trim step table against the model's steps from fresh block data, early and late | 5% and 3 degrees or less | the trim solves with the table and adds no chain run of its own, so the table must stay the model's |

The chain drives CLK at 2.8 GHz through 50 ohm with 40 ps edges and the RF input through 50 ohm per side. The wanted tone sits on IF bin 2 of fLO/64 (fLO + 10.9 MHz), the third-harmonic tone on bin 3 (3 fLO + 16.4 MHz) and the fifth on bin 5 (5 fLO + 27.3 MHz). After 20 ns of settling one window of 64 LO cycles is analysed, and every gain is taken from the RF pins to the differential output. The window from 20 ns reads CG, HR3 and HR5 within 0.001, 0.011 and 0.026 dB of the window from 40 ns on the same run (tt, 2026-12-20), and the chain's own IF bins 1 and 4, which no tone reaches, guard the settling at every corner (`settle_floor`). The core bench reads the wanted tone alone over 32 LO cycles, where it sits on bin 1. The model's agreement run reads the wanted, third- and fifth-harmonic tones on bins 2, 3 and 5 of fLO/32 with a 5 ps step, because the chain's 10 ps step leaves about 5e-4 of error in the third residual (Design failures, Model).

The trim bench runs the chain at mid-code, refers the third-harmonic residual to the cube of the wanted tone's unit phasor (so the LO delay and the window start cancel), corrects the TIA's IF phase between the bins from an `.ac` run of the loaded TIA in a short session of its own, and solves the two real code steps of each quadrature with the steps of the table `model/trim_steps.json` at its corner. It applies the codes with `alter` in the same ngspice session as the mid-code run, so the mismatch sample is unchanged, and refines once by a secant step only where HR3 is still under 50 dB.

## Trim register

The serial trim register, `rtl/cherm_trim.sv`, drives the 20 trim pins and RST of `cherm` from a three-wire port. It holds a 20-bit shift register and a 20-bit output register, 41 flip-flops with RST.

| port | direction | function |
|---|---|---|
| RESET_N | input | asynchronous reset, active low: trim outputs to 10000 on every word, shift register cleared, RST asserted |
| SCLK | input | shift clock, rising edge used |
| SDATA | input | serial data, sampled on the rising edge of SCLK |
| SLOAD | input | load strobe, sampled on the rising edge of SCLK |
| TRIM_* | output | the 20 static trim pins of `cherm` |
| RST | output | divider reset of `cherm` |

A frame is 20 bits, shifted in MSB first in the word order I early, I late, Q early, Q late, so the first bit is TRIM_I_EARLY4 and the last is TRIM_Q_LATE0. The mid-code frame is 0x84210. The trim outputs change only when SLOAD is sampled high, and then all 20 together, so the pins stay static while a frame is shifted in. An SCLK edge with SLOAD high loads and does not shift. RST is asserted while RESET_N is low and released at the first SLOAD after reset, which is harmless at any clock phase because only the counter's first stage moves from 0000. RESET_N has no synchroniser, so release it with SCLK idle.

The `logic` bench runs two testbenches in Icarus. The first checks the register against a reference model of the frame after every clock edge: every word value on every word in both bit orders, a strobe after every bit count, 40 back-to-back frames, and reset at every point of a frame and around the strobe (10,140 checks). The second starts from unknown inputs and counts unknown output bits after reset. The `flow` bench takes the register through the PDK's stock OpenROAD flow for ihp-sg13g2 (`flow/`, SCLK at 50 MHz, both corners repaired, fill without decaps) and then times the routed design with OpenSTA at the slow and the fast corner, one at a time, with a 5% derate and the routed parasitics. Both corners take the flow's one parasitic extraction at nominal RC.

## Files

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a file, with the reason for each size beside the device |
| `layout/` | the Magic Tcl script of the quadrature core, the merge of its extracted fingers and the layout plot |
| `benches/` | ngspice decks and the command benches |
| `model/` | the behavioural model and measurement code |
| `rtl/`, `flow/` | the trim register and its OpenROAD flow script and constraints |
| `tests/` | pytest cases, with inputs written here in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and `pending` |
| `crossings/` | the crossed corners and their run script, outside CI |
| `doc/` | datasheet, design review, design failures, crossed corners, the plots and their script (`doc/plots.py` generates every PNG there but the layout plot), the trim step table's generator (`doc/trim_steps.py`) and `doc/nominal_codes.py`, which solves the nominal trim codes at each corner from a sign-off run's chain waveforms (`python3 doc/nominal_codes.py build/signoff/cherm/spec`) |
