# Design failures

Each entry is a thing that did not work on the way, its cause and the fix. Figures name the run that gave them.

## Transconductors and quads

**Transconductance 40% over target with a small-drop footer.** With the NMOS gate fully driven and a footer of 12 mV drop, a unit slice gave 0.40 mS per side at 350 MHz against 0.29 mS (`gm_path` at tt). The PMOS finger (0.3/0.13 um at 5 uA) sits near gm/I = 8.3 in the PSP model, not 5, so it alone gives 0.20 mS per unit. The footers were split per side and lengthened to 0.3/2.0 um per finger, so their on-resistance (about 0.1 V drop) degenerates the NMOS to about a third of its gm. A unit gave 0.297 mS at tt and 0.289 mS at ss_cold with an ideal 40 uA replica, and gives 0.306 mS at tt on the real bias (`gm_path`, 2026-12-20). A capacitive divider at the NMOS gate was rejected, because the 200 kohm self-bias resistor's noise then reaches the order of the source noise at 150 MHz.

**Finger current sigma near 8%, not 5%.** The same gm/I of 8.3 puts the finger current sigma well above the 5% that the trim step budget assumes. A 30-sample run of one quadrature core at tt (`gm_match`, seeds 1 to 30, 2026-12-20) measured 7.95% for a single PMOS finger against the mean fixed finger, and trim slice errors of 0.060, 0.088, 0.106, 0.186 and 0.310 fingers (sigma) for the slices of 1, 2, 4, 8 and 16 fingers. The kit draws its length and width mismatch once per instance, whatever `ng` is, which inflates the error of the large slices. The finger width and length are parameters of the layout script. The model's 200-draw run found that a larger finger alone would not lift its worst draw to 55 dB (Model, below), so the finger keeps its size. Three larger fingers were run through `gm_match` (30 samples at tt, the sigma taken over the four single fingers of each sample) and `gm_path` at tt and ss_hot, on copies of the schematic core with the bias replica scaled alike (2026-12-20). A PMOS 0.45 um wide read 7.36%. A PMOS 0.2 um long read 5.45% but lost 12% of gm. Both together read 5.07%, lost 3% of gm at tt and 3.6% at ss_hot, raised the input capacitance from 542 to 734 fF and lowered the output resistance ratio at ss_hot from 11.4 to 10.6. None reaches 5%, a larger finger would cost more gain where the crossed corner ss_hot_bcs already misses 18 dB, and each needs the core redrawn, so the finger keeps its size.

**Output resistance ratio under 20 with 0.35 pF per unit.** The first output coupling capacitors met the 10% rule at 150 MHz but left 76 ohm of reactance at 350 MHz, and the ratio of path output resistance to load was 18.3 (`gm_path` at tt). The coupling is now 0.5 pF per unit, which gave 21.3 before the quad-input resistors were added.

**Output resistance ratio near 12 at the slow corners.** At ss_hot and ss_cold the quad switches see about 0.15 V of overdrive, so the load seen by the center path rises to about 160 ohm. On the quadrature cell with its quad-input resistors the ratio is 16.6 at tt, 11.4 at ss_hot, 13.0 at ss_cold and 17.5 at ff_cold (`gm_path`, 2026-12-20), and 8.0 at the crossed corner ss_hot_bcs, where the PMOS finger keeps only 0.23 V of drain-source voltage. The loss is equal between paths within about 1%, which the trim covers. Three further variants of the schematic core were run through `gm_path` at the four corners (2026-12-20). Switches 1.5 times wider read 17.1, 13.0, 14.2 and 17.2 at tt, ss_hot, ss_cold and ff_cold. Inverter devices 0.16 um long read 18.5, 12.6, 13.5 and 20.3 and cost 11% of gm. Both together read 18.6, 14.0, 14.7 and 19.2. None reaches 20 at the slow corners, where the switch overdrive and the finger's drain-source voltage set the limit, and each would load the LO buffers or cost gain. The core keeps its sizes, and the budget stays open with its best figures.

**Conversion gain under 18 dB at a crossed corner.** At ss_hot_bcs (ss, 1.08 V, 85 C, low resistors and capacitors) the chain reads 17.42 dB on I and 17.41 dB on Q (`make crossings`, 2026-12-20). The low reference resistor raises the finger current by 17% over ss_hot, but g_u rises by only 2% while R_F falls by 18%, so the product does not track. The 0.3/2.0 um footer drops 0.169 V there against 0.106 V at tt, which leaves the PMOS finger 0.23 V of drain-source voltage. Degenerating the NMOS with an rppd resistor of the R_F type behind a short footer switch, and a bias reference pair built from finger-type devices, are the proposed fixes. Both were tried with the other candidates below, and none was taken, so the gain at ss_hot_bcs is still open.

Three simpler variants of the schematic core were run through `gm_path` at tt, ss_hot, ss_hot_bcs and ff_cold_wcs (2026-12-20), and their gain read as the chain's on the extracted core shifted by the change of g_u. Footers 1.5 um long raise g_u by 11.8% at ss_hot_bcs and 5.7% at ff_cold_wcs, which would put CG at 18.63 and 24.21 dB, a span of 5.58 dB that fits the 6 dB window only with R_F about 4% lower. Headers 1.5 times wider, with the bias replica's header alike, moved g_u by under 1%. Both together read as the footers alone. The shorter footer with a 4% lower R_F was then drawn (the layout script's footer length set to 1.5 um, DRC clean and LVS matched, 1.88 pF of wiring) and run on its extraction in a scratch clone (2026-12-20). The chain read CG of 21.93, 20.14, 20.68 and 23.04 dB at tt, ss_hot, ss_cold and ff_cold, 18.49 dB at ss_hot_bcs and 23.87 dB at ff_cold_wcs, so the gain fit every corner, and HR3 at mid-code rose by about 0.2 dB. But the quads' new source impedance cost the loaded TIA its IF flatness: `if_droop` read -0.120 dB at the crossed corner sf_1v08_hot against -0.1 (-0.126 dB with the footer alone and R_F as built) and -0.065 dB at ss_hot. The change was not taken, because it trades one crossed-corner miss for another.

The candidates below were run on copies of the cells (2026-12-20): `gm_path` on the schematic core for g_u, `tia_ac` for the IF response at bin 2, and `startup`, each at the corners named. A gain given without a chain run is the chain's on the extracted core at that corner, shifted by the change of g_u and of R_F.

| candidate | g_u at ss_hot_bcs / ff_cold_wcs (mS) | gain at ss_hot_bcs / ff_cold_wcs (dB) | worst IF response at bin 2 (dB) | why it was not taken |
|---|---|---|---|---|
| as built | 0.232 / 0.348 | 17.66 / 23.73 (chain, commit 3366d22) | -0.059 (ss_cold, sf_1v08_cold) | |
| 1. reference pair of finger-type PMOS | 0.228 / 0.356 | 17.49 / 23.94 | not run | span grows |
| 2. NMOS degenerated by 26 kohm of rppd per finger | 0.252 / 0.296 | 18.37 / 22.33 | -0.053 (sf_1v08_hot) | needs more area than the core |
| 3. finger-stack replica at 1.4 times the reference, R_F 2.28 kohm | 0.231 / 0.280 | 18.65 / 22.90 | -0.111 (ff_cold_wcs) | IF response, start-up |
| 4. as 3 at 1.3 times, 144 kohm from VBP to VSS, C_F 0.62 pF | 0.231 / 0.299 | 18.07 / 23.34 (chain) | -0.080 (ff_cold_wcs) | `settle_floor` at tt, 0.07 dB of gain margin |

1. A beta multiplier whose pair is built from finger-type PMOS (8 and 32 fingers at L = 0.13 um with their headers, 3.1 kohm of rppd) sets the gm of its own devices, but at 0.7 V or more of drain-source voltage. The fingers ran at 4.21 uA at ss_hot_bcs and 5.06 uA at ff_cold_wcs, so the current rose at the fast end, and the span grew from 6.07 to 6.45 dB.
2. With 0.13 um footer switches and the NMOS degenerated by rppd, the gain follows R_F, but the IF response follows the degeneration: 21 kohm per finger read 18.92 and 22.74 dB with -0.088 dB at sf_1v08_hot, and 16 kohm read 19.53 and 23.25 dB with -0.116 dB. 26 kohm is 100 squares of 0.5 um rppd per finger, about 11,700 um2 for the 470 NMOS fingers of a core, which is more than the whole core (11,529 um2) and does not fit its columns, so it was not drawn. One resistor for every footer of a side, which could sit in the quadrature, read a trim step of 1.529% at tt against 1.667%, because a slice's current then degenerates the fixed fingers as well.
3. A diode-connected VBP replica sits at 0.73 V of drain-source voltage at ss_hot_bcs, where the fingers have 0.23 V, so the fingers ran 21% under it there and their current barely moved between the two corners. A replica with a finger's header, input pair and footer, whose NMOS current is copied back to VBP, holds the fingers at a fixed multiple of the reference, which falls by 1.5 times from ss_hot_bcs to ff_cold_wcs. The gain then fit with R_F 1 dB higher, but the cold corners lost finger current (3.15 uA against 4.81 uA at ff_cold_wcs), and the loaded TIA read -0.111 dB at ff_cold_wcs, -0.101 dB at sf_1v08_hot and -0.096 dB at ss_1v32_cold and sf_1v08_cold. The start-up at ff_cold_wcs took 2.00 us against 2 us (2.03 us at 1.3 times the reference, which read 1.78 us at ss_cold).
4. A resistor from VBP to VSS adds a part of the current that grows with VBP, so the cold corners keep more of it, and C_F was scaled with R_F to hold the 114 MHz corner. The design runs read the gain from 18.66 to 23.46 dB, the IF response at -0.080 dB at worst (ff_cold_wcs), the start-up at 1.95 us at ff_cold_wcs, and the differential margin at 58.2 degrees at ss_cold_bcs. The chain on the extracted core (`chain`, 2026-12-20) read 22.00, 18.07 and 23.34 dB at tt, ss_hot_bcs and ff_cold_wcs, with 14.70 mW at tt, HR3 of 33.90 dB and HR5 of 43.89 dB at tt, and IRR of 86.8, 69.5 and 97.7 dB. But ss_hot_bcs kept only 0.07 dB of margin, 0.6 dB under the estimate, and `settle_floor` read 74.7 dB at tt (I) and 74.4 dB at ss_hot_bcs (Q) against 75 dB. At tt the floor read 86.7 dB with the bias change alone, 86.0 dB with the TIA change alone and 86.8 dB with both but C_F kept at 0.7 pF, so the new bias and the smaller C_F together leave the component near bin 1. At ss_hot_bcs the chain read 17.10 dB with the bias change alone and 18.51 dB with the TIA change alone. The finger current there (5.15 uA against 4.78 uA as built) costs 0.56 dB in the chain, where `gm_path` showed 0.05 dB, and the chain's gain at that corner falls with the finger current sooner than the small-signal g_u does. Those two runs read floors of 74.1 and 74.9 dB at ss_hot_bcs as well, and so do the cells as built: the chain on them read 17.53 dB at ss_hot_bcs with a floor of 74.5 dB (Q), 19.45 dB at ss_cold_bcs with 79.7 dB and 19.91 dB at ff_1v08_hot with 75.2 dB (`chain`, 2026-12-20). So `settle_floor` at ss_hot_bcs is short before any of these changes. The same frozen-LO runs show a bump of the loaded TIA's response at 3 to 5 MHz and, at ss_hot_bcs, a peak of +0.24 dB at 16 MHz.

The IF response at bin 2 follows the finger current closely, which points to each path's coupling capacitor meeting the inductive output of the transconductor, whose NMOS is self-biased through 200 kohm. With the original VBP sink 20% weaker and 20% stronger, sf_1v08_hot read -0.140 and +0.137 dB (`tia_ac`, design runs, 2026-12-20). NMOS gate-bias resistors 28% longer or input coupling capacitors 20% larger flattened it with candidate 3 (-0.082 and -0.094 dB at ff_cold_wcs against -0.111 dB), but they lengthen the RC that the start-up waits on, and `startup` was not run with them. Any fix that lowers the finger current at the cold corners, or the degeneration at the hot ones, must therefore be checked with `tia_ac` at every crossed corner.

**Coupling capacitors without plate parasitics.** The kit's `cap_cmim` model carries no plate capacitance, and the 18 coupling capacitors of each quadrature sit outside the extracted core, so the chain had simulated them as ideal. The quadrature now carries each bottom plate's Metal5 area and perimeter capacitance to substrate (48.7 fF on each center output capacitor, 35.5 fF on each outer one, 7.6 and 6.9 fF on the input capacitors) and 8 fF of routing on every net between the core and a capacitor, as estimated wire loads. The nominal chain at tt and mid-code fell from HR3 of 37.2 dB, HR5 of 49.1 dB and CG of 21.68 dB to HR3 of 34.1 dB, HR5 of 44.0 dB and CG of 21.51 dB (`chain` at tt, 2026-12-20). The output capacitors were run with their bottom plates on either side: on the quad inputs HR3 read 34.04 dB, HR5 43.95 dB and CG 21.56 dB, and on the transconductor outputs 34.09, 43.98 and 21.51 dB. The coupling capacitor is a few tens of ohms at 3 fLO, so both sides are nearly one node there, and the plates face the transconductor outputs, which read the higher rejection. The input capacitors face the RF pins, where the source absorbs them and no path sees them alone. The loss adds to the summing-node error that the trim removes, and it stays until the coupling network is drawn and extracted.

## Bias and TIA

**TIA latched with every node at VDD.** The first common-mode loop drove only the NMOS first-stage loads from a diode on the sense half of the common-mode pair. The operating point settled with outputs and inputs at VDD, because the inputs follow the outputs through R_F and the PMOS input pair was cut off. Loads biased from a fixed diode, a shared tail and NMOS followers all failed to leave the latch. The first-stage loads are now mirrored from the sense diode, so they turn off in the latched state, and the reference half of the common-mode pair feeds the first-stage outputs and lifts them. A 100 ns supply ramp at tt, ss_cold and ff_cold ends with the outputs at VCM. The row `startup_tia_cm` now checks both TIAs after a 100 ns and a 10 us ramp at the four corners. At ss_hot, with the outputs and inputs started at VDD at full supply, the TIA leaves the latch within 0.3 us and settles 15.6 mV under VCM (`startup` and a design run at ss_hot, 2026-12-20).

**Common-mode loop crossed far above the differential loop.** With the mirrored loads the common-mode loop crossed at 129 MHz with 30 degrees of margin while the differential loop crossed at 51 MHz. A resistor from the sense node to VCM scaled the loop but brought the latch back. The sense node is now tied to the two TIA inputs through 13 kohm each. The inputs sit at the output common mode at DC, and above a few MHz the shunt holds them, so the sense reads about a fifth of the output swing. Both margins are now 60 degrees or more at every corner (`tia_loop`).

**Input pair starved the tail of headroom.** A 40 um input pair ran at gm/Id of 6.6 with 0.68 V of source-gate voltage, which left no room for the tail at ss_cold. The pair is now 160 um wide and the tail has 0.26 V at tt.

**Loop gain at bin 5 short at the slow corners.** With Cc = 1 pF the loop gain at 27.3 MHz was 8.5 dB at ss_hot and ss_cold. Cc is now 0.8 pF with 290 ohm in series to move the right-half-plane zero, and the loop gain is 10.6 dB at the slow corners (`tia_loop`).

**TIA bandwidth and power budgets, five attempts.** The plan gives the loaded OTA 500 MHz of GBW and one TIA 3 mW. The TIA reads 412 and 407 MHz at ss_hot and ss_cold and 3.24 mW at ff_cold, because the constant-gm reference moves its current by a factor of two over the corners and the input pair, near weak inversion, carries that into its gm. Five variants were run through `tia_loop` and `tia_ac` at the four corners, on copies of the cells in a design configuration with the extracted core as the load (2026-12-20):

| variant | GBW ss_hot / ss_cold (MHz) | power ff_cold (mW) | lowest phase margin (deg) | IF response at bin 2, worst (dB) |
|---|---|---|---|---|
| as built | 411.6 / 406.5 | 3.24 | 62.6 | -0.063 |
| 1. Cc 0.65 pF | 501.2 / 497.3 | 3.24 | 61.6 | -0.082 |
| 2. as 1, output sources 15% smaller | 504.2 / 496.9 | 2.93 | 60.3 | -0.085 |
| 3. as 2, input pair 240 um | 582.1 / 576.9 | 2.94 | 57.7 | -0.074 |
| 4. as 2, input pair 200 um | 546.8 / 540.3 | 2.93 | 58.9 | -0.079 |
| 5. as 2, Cc 0.6 pF | 542.3 / 535.5 | 2.93 | 59.9 | -0.092 |

Variant 4 meets both budgets at the four corners. At the crossed corners (`make crossings` corners in the same design configuration) it loses the `if_droop` row at sf_1v08_hot (-0.106 dB against -0.1), draws 3.05 mW at ff_1v08_hot, and keeps 56.2 degrees at ss_cold_bcs. The smaller Miller capacitor is what costs the IF response.

A sixth variant, the output sources 15% smaller with the Miller capacitor as built, draws 2.93 mW at ff_cold, keeps every row at the four corners and the ten crossed corners (lowest margin 59.1 degrees at ss_cold_bcs, IF response -0.065 dB at worst), and draws 3.04 mW at the crossed corner ff_1v08_hot. It is taken, so the power budget is met at the four corners. Its GBW is unchanged (414 and 406 MHz at ss_hot and ss_cold), and that budget stays open.

**Start-up ramp does not prove the start-up branch.** With its injector removed, the reference core still started on the 100 ns ramp at tt through displacement current in the mirror. The start-up bench therefore also checks that the solved operating point carries more than half of the design current, so a core that never conducts reads as no start.

## LO generator

**Clock input inverter too small for its fan-out.** The first input inverter (3u/8u) drove both clock drivers and the eight clock-bar gates of the retiming latches. At ss_hot its output swung only between 0.23 and 0.94 V, and the retiming outputs stayed at mid-level for a whole clock (`lo_timing`). The input inverter is now 14u/36u, which the 50 ohm source still drives with a 3.5 ps time constant, and a 28u/70u retiming clock driver gives 20 ps edges.

**Counter clocked late to keep data off the retiming edges.** Two small inverters meant to delay the counter clock by 50 ps delayed it by 134 ps, distorted its duty cycle, and a phase slipped by one clock. The delay was removed in favour of a closed input latch.

**Phase-dependent skew from retiming inputs that move during evaluation.** Every retiming output changes on the same edge as the counter bit that it samples, so the TSPC input node moved while the evaluate node was falling, and phases fed directly by the counter came out up to 1.5 ps later than phases fed through an inverter. The input latch of every flip-flop now has an NMOS gated by the inverted clock in series with its pull-down, so the input node holds through evaluation. The rise and fall spread at tt fell below 1 ps.

**Counter lost a state at ss_hot through an open latch pull-down.** After the stage 0 pull-down was made stronger, its input node fell while the evaluate node was still discharging, and Q0 stayed high for three clocks and low for five. The counter latches now have the same clock-bar gated pull-down as the retiming latches.

**TSPC output glitch and weak precharge at ss_hot.** With 1 um precharge devices the evaluate node did not return high within the low phase at ss_hot, and counter outputs stalled near 0.7 V for two clocks. The evaluate node is now discharged by 4u/4u stacks and precharged by 2 um (counter) and 3 um (retiming) PMOS.

**Self-correcting branch too slow at ss_hot.** The Q2 AND NOT Q1 branch of stage 0 must discharge its latch within the low phase. With 2 um devices it missed at ss_hot and the counter needed seven clocks to recover from 0100. With 4 um devices in the branch it recovers in four clocks at tt and ss_hot (`lo_recovery`).

**Center and outer buffer delays.** Outer buffers scaled to 0.75 of the center buffers came out 2 to 4 ps faster at tt, because the center first stage carries more Miller load. The outer final stage is 18.7u/40.4u against 24u/48u, which matches the delays at tt within 0.5 ps. At ss_hot the center buffers lead again by 1 to 2 ps.

**Separate clock chain for the counter.** Its own input inverter for the counter clock lowered the tt skew from 0.54 to 0.26 ps, but left the ss_hot rise spread at 6.5 ps and cut the ss_hot setup margin from 87 to 67 ps. The shared clock was kept.

**Clocked device next to the evaluate node.** Swapping the order of the clocked and data devices in the evaluate stack cut the ss_hot rise spread from 5.7 to 1.2 ps, but the node between them then shared charge with the evaluate node, the falling outputs slowed to 72 ps and the fall spread reached 40 ps. The original order was restored.

**Rise-edge spread at ss_hot follows the data arrival.** At ss_hot the rising retiming outputs still spread by 5.7 ps (1.0 ps at tt). The node between the data and clock devices of the evaluate stage charges only after the data input rises, and that is later for phases whose input comes through a slow counter pull-up. Widening the evaluate stack to 6 um made it 6.9 ps. Equal data arrival at every retiming input, or a faster counter, is the remaining fix, and the skew is still open.

**Divider path over its budget at the slow corners.** The worst setup margin at ss_hot and ss_cold belonged to the retiming latch of the 225 degree phase, whose data comes from q1n through an inverter, and the divider path read 270.5 ps against 270 ps (`lo_timing` with its per-node margins printed, in a design configuration, 2026-12-20). Widening that inverter to 3u/8u loaded q1n and made it 271.0 ps. Widening the pull-up of stage 1 from 8 to 10 um gives 266.1 ps at ss_hot and ss_cold with the skew unchanged within 0.03 ps, and it is kept.

**Operating point fails at ss_cold.** Every dynamic node floats in the operating point with the clock low, and at ss_cold gmin and source stepping both failed. The testbenches set `rshunt=1e12`, which ties every node to ground through 1 Tohm and changes no figure at tt or ss_hot.

**Precharged node under the evaluate input.** To stop the retiming outputs from following the data arrival, the node between the data and clock devices of the evaluate stage was precharged to VDD by a clocked PMOS. When the clock rose, that node fell the full supply and pulled the floating latch node X down through the gate of the data device, so the rising outputs came 45 ps later than before and the differential crossings read -23 to +10 ps from ideal at ss_hot (skew deck with both extracted cores as the LO load, 2026-12-20). The precharge was removed in favour of a 0.5 um bleeder gated by the inverted clock, which holds the node at one level whatever the time that X rose.

**Wider retiming latch with the bleeder.** With the bleeder in place, the latch PMOS of every retiming flip-flop was widened from 3 to 5 um so that X would rise sooner after a late data fall. The extra drain on X and the extra load on the counter outputs left X of the 270 degree flip-flop at 0.55 V when the clock rose at ss_hot, because q2 rises slowly through its stacked pull-up and the 1 um latch pull-down could not discharge X in time. That phase glitched, and the Q center rise read +8.9 ps (skew deck, ss_hot, 2026-12-20). The latch was kept at 3 um.

**Outer buffers as a 12/17 copy with open dummies.** The outer chains were scaled to exactly 12/17 of the center chain and the center lines were padded with 10 fF of MIM, so that wire and switch load scale together. The outer lines then came 1.4 to 2.3 ps early at tt and 0.8 to 1.6 ps early at ss_hot (skew deck, 2026-12-20). The open dummy inverters on the even phases switched fast, and their Miller charge slowed the tail of those phases, so the center first stage ran 3.2 ps slower than the scaled outer one at tt. Each dummy now drives the gate of a dummy final stage, and the outer final stage was narrowed from 16.9u/33.9u to 16.2u/33u, which matched both chains within 0.11 ps at all four corners in a deck of the two chains alone.

**Bleeder on the shared clock.** With the bleeder and the scaled buffers but the counter still clocked from the shared clock-bar node, the crossings spread from -0.76 to +1.44 ps at ss_hot and from -1.06 to +1.64 ps at ss_cold with a 0.3 um bleeder, and from -0.70 to +1.37 ps at ss_hot with 0.5 um (skew deck, 2026-12-20). The retiming clock edges moved by up to 1.2 ps from one clock to the next, because the counter's latch gates and clock driver loaded the clock-bar node differently in each state. The counter now has its own input inverter. The earlier attempt with a separate counter clock (above) left the data arrival in place, which is why it did not help at ss_hot then.

**Wider bleeder for the single-ended skew at ss_cold.** With the 0.5 um bleeder the differential crossings sit within 0.51 ps of ideal at ss_cold, but the single-ended skew of `lo_timing` reads 1.23 ps there, because the rising edge of the 90 degree phase, whose data q2n falls last, still comes early. A 0.7 um bleeder brought it to 0.94 ps at ss_cold and 0.41 ps at ss_hot, but the divider path read 270.97 ps at ss_hot against the 270 ps budget (`lo_timing` decks of the committed cells with only the bleeder changed, 2026-12-20). The bleeder stays at 0.5 um, where the path reads 269.97 ps.

## Chain and trim testbenches

**IF phase from the chain's own operating point.** The first trim bench injected a test current at the TIA summing nodes of the chain and read the IF phase in an `.ac` run. The LO generator has no defined state in an operating point, so some quads loaded the summing nodes and the phase at bin 2 read -52 degrees instead of about -9.5. The third-harmonic frame, which takes three times the bin 2 phase, was then 80 degrees off. The IF phase now comes from a loaded TIA (`benches/tia_load.sp`), the same circuit that `tia_ac` measures.

**Loaded TIA beside every trim chain run.** The loaded TIA for the IF phase sat in the trim session's own deck, so its devices were evaluated at every time point of both chain runs. Once it carried a whole quadrature as its load (123 transistors), that was a fifth more devices per run. It now runs in a short session of its own. Its instances never shared the chain's mismatch draws anyway, because they are other instances.

**Operating point of the chain at ss_cold and ff_cold.** With `rshunt=1e12` the chain's operating point failed gmin and source stepping at ss_cold and ff_cold and fell back to a transient operating point, because the dynamic nodes of the TSPC flip-flops float with the clock low. The chain, the trim session and the LO benches now set `rshunt=1e9`, with which the operating point converges at every corner. One gigaohm to ground leaks a 2 fF dynamic node with a 2 us time constant, far longer than a clock period, and shifts the 200 kohm gate-bias nodes by 0.02%.

**Chain run over its CPU budget.** One chain run took 297 CPU-seconds at tt in the CI run of commit a1995f6, against a budget of 180. With a pulse clock the run needed about 31,000 time points, because each clock edge is a breakpoint. A tanh-shaped clock with the same 40 ps edges cut that to 23,500 and the run by about 15%. Looser tolerances (trtol, abstol, vntol) and a longer maximum step saved nothing. The cost per time point is set by about 500 PSP transistors at some 7 us an evaluation, of which the trim slices of the transconductors and the 12 flip-flops of the LO generator are most. The budget is still missed.

**Chain run over its CPU budget on two cores, three attempts.** The simulations of the CI run of commit 451c695 added up to about 18,400 CPU-seconds, against the 11,000 that two cores finish in about 95 minutes, and 36 chain-length transients made most of them. Each attempt below was compared with the baseline chain at tt (`chain`, 2026-12-20: CG 21.68 dB, HR3 37.23 dB, HR5 49.13 dB, 26,600 time points and 108,800 Newton iterations), in the window from 20 ns, and by the error vector at bins 3 and 5 between the two runs.

1. Looser truncation control. A maximum step of 20 ps with trtol 20 took 38% fewer iterations, but HR3 read 38.10 dB and HR5 46.06 dB. The trapezoidal rule at 20 ps read HR3 of 36.71 dB, HR5 of 51.37 dB and spurs 68 dB under the wanted tone at every empty bin. A charge tolerance of 1e-13 at 10 ps removed every rejected point and took 13% fewer iterations, but read HR5 of 50.99 dB, an error vector of -63 dBc at bin 5, and with a 12 ps step a floor of 66 dB. None holds HR3 and HR5 within 0.3 dB, so the chain keeps the default tolerances and its 10 ps step.
2. Newton tolerances. The chain takes 4.1 Newton iterations per time point, and reltol 2e-3, abstol 1e-9 with vntol 1e-5, and abstol 1e-10 with chgtol 1e-13 left that at 4.1 to 4.2 (60 ns runs at tt), so the tolerances do not set it.
3. Less simulated time and cheaper factoring. The window opens at 20 ns, where CG, HR3 and HR5 agree with the 40 ns window within 0.001, 0.011 and 0.026 dB and the guard bins read 86.5 dB (at 10 ns they read 67 dB, at 15 ns 86.1 dB). The settle floor is read inside the chain run at IF bins 1 and 4, which no tone reaches, so the four runs without harmonic tones are gone. The core bench reads its gain over 32 LO cycles, like the model's agreement run. The chain runs use KLU, which took the same time points as the default solver, agreed within 1 nV and halved the factoring time, 5% of the run over 60 ns. The resulting total is in the README, from the CI run that made it.

The floor read inside the chain was checked against the run that it replaces. With the quad-input resistors removed, so that the quad inputs have no DC path, the chain reads 47.1 dB at bins 1 and 4 and the floor deck 51.3 dB at bins 3 and 5 (tt, 2026-12-20), and both miss the 75 dB of `settle_floor`. With the resistors in place the chain reads 86.5 dB at tt, where the floor deck read 99.8 dB in the CI run of commit 451c695, because bins 1 and 4 also carry second- and third-order products of the tones.

ngspice's usage report gives wall-clock time, not CPU time: a short chain run on a machine with ten simulators on eight cores read 47.0 s of analysis time for 33.5 s of user and system time (2026-12-20). The chain's CPU figures in earlier records, 568 s in the CI run of commit 451c695 among them, are therefore wall-clock times, which match the CPU time only while no more simulators run than cores. Every deck now prints its simulator's process status at its end, and `benches/usage.py` reads user and system time from it. The trim, model and noise benches always took their figures from the operating system's count of their simulators' CPU time, and their 946 to 1136 CPU-seconds a trim sample in that CI run put one chain run near 500 CPU-seconds.

**Chain window before the bias nodes settle.** The gate-bias nodes of the transconductors settle with a time constant near 200 ns once the LO starts, and the window opens 40 ns after reset. A run of the nominal chain at tt to 400 ns (`drift` in a design configuration, 2026-12-20) read HR3 of 42.8 and 39.3 dB on I and Q from 40 ns and 40.6 and 40.7 dB from 217 ns, and IRR of 65.6 against 87.5 dB. The same run saved the bias nodes. The operating point leaves every LO line low, because the TSPC nodes float, so all quads are off and the quad side of each output coupling capacitor sits near 60 mV. The first LO cycles pull those plates to VCM and the summing nodes dip to 225 mV, which kicks the transconductor outputs from 722 to 858 mV. The NMOS self-bias loop (200 kohm into the 1 pF input coupling, against the 8.5 pF output coupling) then rings down to 692 mV at 80 ns and settles at 722 mV by 240 ns. The quad inputs now have a DC path to VCM, so the operating point starts them where they run. See the next note for the resistor sizes.

**Equal quad-input resistors cost 2 dB of HR3.** The first DC path was 200 kohm of rppd from every quad input to VCM. The drift was gone (windows from 40 to 247 ns agreed within 0.03 dB in HR3 and HR5), but HR3 at mid-code fell from 40.6 to 38.6 dB and HR5 from 60.1 to 55.2 dB (`chain` at tt in design configurations, 2026-12-20). The 390 um resistor body puts the same capacitance on a 12-unit and a 17-unit quad input, and while a quad is open between its LO phases that node alone holds the path's current. A run with no resistor and the quad inputs started at VCM by `.ic` read 40.65 dB, and a decoupled VCM changed nothing, which located the loss. With 97.5 um long resistors 0.5 um (outer) or 0.71 um (center) wide, so that their conductance and body capacitance per unit are equal in every path, HR3 read 40.3 dB and HR5 58.3 dB. Those 35 and 50 kohm resistors load each TIA input with 14.6 kohm, and the IF response at bin 2 then missed its row at the crossed corner sf_1v08_hot (-0.112 dB). The resistors are now 195 um long (71 and 100 kohm), which reads -0.088 dB there, and HR3 of 39.8 dB and HR5 of 56.1 dB at tt. At 390 um (141 and 200 kohm) HR3 fell to 38.8 dB.

**Quad inputs moved with the TIA common mode at the slow corners.** With the quad inputs held at VCM the floor at bins 3 and 5 read 94.8 dB at tt and 101.6 dB at ff_cold, but 65.6 dB at ss_hot and 73.6 dB at ss_cold (the `settle_floor` row in the CI run of commit c296052, 2026-12-20), against 75 dB. A copy of the `floor` deck run to 480 ns with the inner nodes saved and averaged over two LO cycles (a design configuration, 2026-12-20) traced it to the common mode of the quad inputs. With the quads off, the TIA's common-mode loop holds its inputs and outputs 13.7 mV under VCM at ss_hot and 8.7 mV over it at ss_cold, against 0.07 mV at tt. At ss_hot the common-mode tail has 0.16 V of drain voltage against 0.22 V of saturation voltage and loses 8% of its current, and at ss_cold the first-stage loads sit 45 mV above their diode and mirror it by 7.0 instead of 6.7, so the common-mode pair must split off balance. Once the LO starts, the quads tie the quad inputs to the TIA inputs, and the quad-input resistors carry the difference into VCM, whose divider has about 8 kohm of source resistance. VCM then fell by 12.7 mV at ss_hot, the TIA followed it, and the quad inputs moved from 271.5 to 246.1 mV with a time constant of 34 ns (at ss_cold from 271.7 to 283.0 mV, 32 ns). Through the output coupling capacitors this kicked the transconductor outputs and NMOS self-bias gates, which rang for about 100 ns and modulated the gain. The same runs read the floor at 87.5 dB (ss_hot) and 98.4 dB (ss_cold) in a window from 240 ns, so it was settling and not a spur.

The quad-input resistors now return to the output common mode of their own TIA, taken through 40 kohm from each output in the top level, and VCM feeds the TIAs alone. No DC current flows in that path, with the LO stopped or running, so the operating point starts the quad inputs where they run whatever the TIA's offset. The step left at the LO start is the 2 to 3 mV by which the switching quad inputs average below the TIA inputs.

That alone cost the common-mode loop about 10 degrees (58.2 degrees at ss_cold in `tia_loop`, and 54.0 at the crossed corner ss_cold_bcs). VCM had followed the TIA's input common mode through the quad-input resistors and scaled the loop down by about 4 dB, and a run with the quads on an ideal copy of VCM lost the same margin. A 20 kohm resistor from the sense node to VCM restored it, but it turned the loop's offset into a pull on VCM, and at the hot crossings the output common mode fell by up to 17 mV and the IF response at bin 2 missed its row at sf_1v08_hot (-0.105 dB). Output sense resistors of 40 kohm recovered about 3 degrees. A 25 fF capacitor across each output sense resistor puts a lead near 80 MHz into the loop and passes no DC, so it is kept. The lowest common-mode margin over the crossed corners is now 65.1 degrees (ss_cold_bcs, against 63.0 before), and the IF response at bin 2 reads -0.070 dB at sf_1v08_hot.

| corner | floor before (dB) | floor after (dB) | common-mode margin before (deg) | common-mode margin after (deg) |
|---|---|---|---|---|
| tt | 94.8 | 94.9 | 69.8 | 73.3 |
| ss_hot | 65.6 | 81.8 | 69.7 | 75.5 |
| ss_cold | 73.6 | 85.5 | 67.2 | 69.7 |
| ff_cold | 101.6 | 97.6 | 69.0 | 72.2 |

The figures after come from `floor` and `tia_loop` on 2026-12-20. The loaded-TIA testbenches (`tia_loop`, `tia_ac`, `startup`) and the drawn core's testbench carry the same two resistors, so their quads are referenced as in the top level.

**Third-harmonic rejection near 40 dB at mid-code, three attempts.** The settled nominal chain reads HR3 of 39.8 dB at tt where the 17:12 weights allow 70.8 dB (the attempts below ran while the quad-input resistors were still changing, so each is compared with a run of the same cells without its change). An `.ac` run with the LO frozen and one path at a time (`path_ac` in a design configuration) puts the outer paths 1.2 degrees behind the center at 3 fLO and predicts 48.8 dB, so most of the residual comes from the switching itself. Each attempt below is one chain run at tt without mismatch (2026-12-20).

1. Twenty-one dummy center fingers, always off, to give the center path the drain load per unit of an outer path at mid-code (75 fingers for 60 on). HR3 rose by 1.3 dB to 39.8 dB, but HR5 fell by 6.5 dB to 48.8 dB (200 kohm quad-input resistors). Rejected.
2. LO pulse width, with ideal LO sources standing in for the generator (200 kohm quad-input resistors). At 176 degrees (the generator's width at 0.8 V) HR3 read 38.3 dB, as with the generator. At 184 degrees, where both switch pairs of a quad overlap, it fell to 28.1 dB, because each overlap shorts the shared summing nodes and steals the other paths' current. At 170 degrees HR3 rose by only 0.6 dB, although HR5 rose by 11 dB. The LO width is not the cause. The generator keeps its width.
3. The TIA input shunt raised from 2.5 to 10 pF per side (35 and 50 kohm quad-input resistors). HR3 rose by 4.9 dB to 45.2 dB and HR5 fell by 3.4 dB. The paths interact through the finite impedance of the shared summing node at the LO harmonics, where each path's output impedance takes a share of the current that depends on the other paths' switching. A shunt that large drops the TIA loop gain at bin 5 far under its 10 dB budget, so it is not taken.

The remainder stays open with its cause. The trim removes it on every sample, and the nominal I and Q codes are equal (early 20, late 13), so the trim costs no IRR on the nominal chain.

**Third-harmonic error at mid-code, found in the switched model.** The settled nominal chain read HR3 of 34.1 dB and HR5 of 44.0 dB at tt on the extracted core with the coupling network's loads. The switched model (Model, below) reads 33.6 and 44.4 dB on the same cells and puts the whole error on the capacitive part of each path's admittance at its quad: with that part set to zero it reads 55.5 dB, with the real part halved 33.1 dB. Each path's capacitance holds plus or minus the summing-node voltage and flips with its LO, so it shares charge with the summing node at every edge, and that charge adds to each path a term that the 12 : 17 : 12 weights do not cancel. Each lead below was first read in the model at tt (a design script on the model's block data, 2026-12-20).

1. A larger summing node. 2.5 and 7.5 pF more input shunt per side read 36.5 and 39.5 dB, HR5 53.3 and 59.0 dB. With 2.5 pF more and the outer weights re-centred, the model read 55.3 dB of HR3 at 0.35 GHz and held 55.3 dB at 0.15 GHz with the same codes. A TIA with a 5 pF shunt was run (`tia_loop` and `tia_ac`, 2026-12-20): the differential phase margin fell to 56.1 degrees at tt and 51.9 degrees at ss_cold against 55, and the loop gain at 27.3 MHz to 9.4 dB at ss_hot against its 10 dB budget. It is not taken without a faster OTA, whose earlier attempts cost the IF response at a crossed corner (Bias and TIA).
2. Less path capacitance. Without the coupling capacitors' plates and routing the model read 36.5 dB. Two thirds of the rest is the transconductors' own drain and wiring capacitance and the switches' junctions, which no layout change removes.
3. Centred weights. The trim had spent seven steps on the error (nominal codes early 23, late 9). With 51 and 37 fixed fingers, so that mid-code stands where those codes stood, the drawn and extracted core read 53.9 dB of HR3 and only 44.6 dB of HR5 in the model, because a weight difference between the outer paths moves the fifth residual too. The design keeps these weights and adds 50 fF to each center quad input, which the model found to null both residuals at tt together with the new weights (HR3 57.0 dB, HR5 55.8 dB). The nominal chain then read HR3 of 52.2 dB and HR5 of 57.3 dB at tt (`chain` at tt, 2026-12-20, 648 CPU-s). The model read 45.1 and 45.8 dB at ss_hot and ss_cold, where the LO's center lines switched about 3 ps ahead of the outer lines, and 62.9 dB at ff_cold. With that skew removed (LO generator) it read 46.2 and 47.6 dB, because the slower LO edges and the summing node at the slow corners move the residual as well. The late path then took one finger more (38), which centres the residual between the slow and the fast corners and read 62.0, 50.9, 53.5 and 51.0 dB of HR3 and 62.8, 53.4, 52.5 and 66.4 dB of HR5 at tt, ss_hot, ss_cold and ff_cold in the model (with the finger added to the block data of 37, a design script). The chain on those cells read 62.5, 49.7, 52.1 and 52.8 dB of HR3 and 60.5, 52.8, 52.0 and 72.0 dB of HR5 (`chain` at the four corners, 2026-12-20), and the model's own 5 ps chain run read 49.7 dB at ss_hot as well. The balance capacitors were then cut from 50 to 44 fF, which the model's sensitivity puts at about 51 dB of HR3 at ss_hot and 51 dB of HR5 at ss_cold. At 0.15 GHz it reads 47.2 dB at mid-code, against 34.6 dB before the change, so the error and the balance that cancels it at 0.35 GHz do not move alike with the LO frequency.

**Image rejection after trim under 50 dB on the mismatch samples, three attempts.** The ten samples at tt of the CI run of commit dff5f68 read IRR of 41.45 to 65.35 dB at mid-code and 39.99 to 57.89 dB after trim, against the design aim of 50 dB (the locked row asks 30 dB). The error is of gain, not phase: at sample 3 the Q output stood 1.64% under the I output and 0.21 degrees off 90. A frozen-LO bench split it by block (design runs on the cells of that commit, 2026-12-21, 200 seeds at tt each, about 2 CPU-s a seed): two quadratures and their TIAs on one bias with the LO held on one half, read once at 350 MHz from the RF pins into summing nodes held at VCM and once at IF bin 2 from a current at the TIA inputs. The sigma of the Q/I gain ratio was 0.555% for the transconductors and quads and 0.72% for the two TIAs, and 0.02 to 0.05 degrees of phase. With the MOS mismatch alone the RF part read 0.545%, so the transistors carry it. A run of 200 rppd bodies read 0.68% for one feedback resistor of 1 x 7.6 um, 0.30% at 2 x 15.2 um and 0.15% at 4 x 30.4 um. The attempts:

1. A trim that picks, among the lattice points next to each quadrature's solution, the pair with the best predicted image rejection. The wanted tone's change for one code step, fitted from the mid-code and trimmed runs of the same ten samples, is 0.59% at -41 degrees for an early step and 0.51% at +44 degrees for a late step. On those samples' waveforms the choice predicts a worst IRR of 44.4 dB if each quadrature keeps a predicted HR3 of 57 dB, and 41.7 dB at 58 dB (a design script on the run's files, no new simulation). A code step moves the gain by about half a percent and the third residual by about a step together, so the trim cannot correct the I/Q gain without spending HR3, and the choice was not taken.
2. Feedback resistors of 4 x 30.94 um, 16 times the area at the same 2.02 kohm. The TIA part fell from 0.72% to 0.17% (200 seeds). `tia_loop` and `tia_ac` met every row at the four corners and at sf_1v08_hot, sf_1v08_cold, ss_hot_bcs and ss_cold_bcs, with margins within 0.1 degree of the 1 um resistor at the four corners and 58.0 degrees at ss_cold_bcs against 59.1 (`signoff sim`, 2026-12-21). Taken.
3. The trim bench's mismatch samples with the transconductor devices split into groups of at most 16 fingers. The kit draws the width and length offsets once for each instance (finding DR33 of the design review), and the merged extraction makes each path's fixed fingers one instance. The frozen-LO bench read the RF part at 0.555% with the merged devices, 0.350% with the devices on the RAW outputs split into groups of at most 16 fingers, 0.322% with every device of the core so split, and 0.233% with one instance a finger (2012 devices a core). One mid-code chain run at tt took 584 CPU-s merged and 753 CPU-s with the whole core split (ngspice batch runs of sample 6's deck, 2026-12-21), so the bench splits only the 52 transconductor devices, into 92. This changes what the samples draw, not the circuit, and the samples stay pessimistic, since a group of 16 fingers still carries one finger's length offset.

The CI run of commit 42d901b, which carries attempts 2 and 3, read IRR of 46.93 to 59.29 dB at mid-code and 42.23 to 56.54 dB after trim, with HR3 after trim of 57.04 dB or more. The choice of attempt 1 on that run's samples (steps fitted again: 0.54% at -42 degrees and 0.55% at +50 degrees) predicts 43.3 dB if each quadrature keeps a predicted HR3 of 57 dB and 46.9 dB at 55 dB. What is left is the trim's own cost. A path's third-harmonic current is a third of its fundamental, so each quadrature's correction of its third residual r moves its gain by about 3|r| (a step moves the gain by 0.54 and 0.55% and the residual by 1.76e-3 and 1.96e-3 at tt), and the I and Q residuals of a sample differ. Sample 5 read 56.3 dB at mid-code and 45.2 dB after its I codes moved to early 17, late 16 and its Q codes to 15, 17. Holding 50 dB after trim needs the two residuals within about 0.2% of the wanted tone, about 56 dB of HR3 at mid-code on every sample, or a gain trim between I and Q, which the outer-path trim does not give. The row stays on `signoff/pending` as `irr_post_samples`.

**Guard bin 1 reads the tones' third-order products.** `settle_floor` read 75.4 dB on Q at ss_hot in the CI run of commit 42d901b, 0.4 dB over its limit, and 72.5 dB at the crossed corner ss_hot_bcs, which had been taken for a node still settling on the Q side. A development copy of the chain deck run to 387 ns, with the bias, common-mode, gate-bias and quad-input nodes saved (`signoff sim` on the cells of that commit, 2026-12-21, 780 s of wall time at ss_hot_bcs), showed otherwise. Its first window repeats the chain bench (CG 19.544 dB and 75.40 dB on Q at ss_hot), and a window from 203.5 ns reads 75.5 dB on Q at ss_hot and 71.9 dB at ss_hot_bcs; the mean of every saved node moves by 0.2 mV or less between the two halves of the first window. Bin 1 sets the figure, and bin 4 rises by 6 to 8 dB in the later window. Runs to 203.5 ns at ss_hot_bcs with the harmonic tones removed read 83.7 dB at bin 1 and 85.2 dB at bin 4 on Q with the wanted tone alone (82.5 and 84.6 dB at ss_hot), and 75.7 dB at bin 1 with the wanted and third tones. So the reading is the bench's own RF third-order products: 2 f1 - f3 falls one bin under fLO and 2 f3 - f5 one bin over it, and both convert to IF bin 1. The bin plan checks the products that land on a tone's bin, not on a guard bin. The row keeps them in its reading, and `crossing_floor_ss_hot_bcs` in `signoff/pending` holds the crossed corner.

## Drawn core

**Gate nets coupled through neighbouring tracks.** The first extraction of the core put about 350 fF on each gate net, mostly sidewall coupling to the neighbouring metal 2 track 0.26 um away, some of it in antiphase. The tracks are now sorted by signal class with 1.26 um between classes.

**First DRC failures.** Taps too small for the active and implant minimums (Act.d, pSD.k) are now 0.3 by 0.8 um. Footers more than 20 um from a p-tap (LU.b) got a p-tap under the VSS track between the footer rows. Inverter n-tap stubs 0.21 um from footer gate stubs on the same VDD track (M1.b, V1.b) were moved, because the script's clash check compared only different nets and now also flags stubs of one net that do not coincide. Supply tracks 0.4 um wide at the pitch of 0.24 um tracks (M2.b, M2.e) are spaced by both widths, and the inverter n-taps, enclosed by 0.20 um of NWell against 0.24 um (NW.e), have 0.6 um now.

**Trim slice centroids off centre.** The first grid left the trim slices' y-centroids up to 3.2 um off, because the rows had different heights, and the one-finger slices 0.057 um off in x. The slot template is now symmetric about its centre, the taps sit on slot edges and every row has the same channel heights, which cost 56 um of height. All 13 groups sit on the array centre within 0.001 um.

**Script procedures named like commands.** Procedures named `switch` and `path` shadowed a Tcl command and a Magic command and stopped the script with "wrong # args". They are named `quad_switch` and `path_of`.

**Extracted core too slow to simulate.** Magic writes one device for each gate, and the signoff extraction does not merge them, so the core came out as 2060 transistors against the schematic's 123. The core bench, with both quadratures on it, ran at about 21 to 25 CPU-s per simulated ns, 77 to 95 CPU-minutes per corner, and timed out at 30 and 60 minutes. `layout/merge_extracted.py` now merges the parallel fingers of each device back into one multi-finger device, drops the fully shorted dummies and keeps every capacitor, and the benches simulate that netlist (123 devices, 14.2 pF of wiring). The core bench then takes about 500 CPU-s at tt.

**Paths coupled through the drawn core.** On the first drawn core the nominal chain read HR3 of 22.1 dB at mid-code against 39.8 dB on the schematic, HR5 of 29.8 dB against 56.1 dB, and 1.2 dB less gain (`chain` on the merged extraction at tt, 2026-12-20). Its output straps of different paths ran side by side, with about 380 fF between RAWN_C and RAWN_E and between RAWN_E and RAWN_L (400 ohm at 1 GHz), and the wiring per unit of weight on the output nets was 77.5, 39.3 and 53.7 fF for the early, center and late paths.

Three attempts followed, each checked by the chain on the extracted core at tt (2026-12-20), and none is kept:

1. Grounded tracks between the paths' straps at 0.7 um and grounded walls between slots. Every coupling between paths fell under 3.5 fF, but the output wiring per unit stayed unequal (57.2, 44.6 and 59.9 fF). HR3 read 22.7 dB, HR5 35.6 dB and CG 18.68 dB.
2. The same, with each path's track lengths scaled so that its output and quad-input wiring per unit of weight and its gate wiring per finger are equal within 0.6%. HR3 read 23.9 dB, HR5 31.2 dB and CG 18.30 dB, with a cell of 334 by 530 um.
3. The footer and header nodes balanced per finger too. HR3 read 23.4 dB, HR5 30.8 dB and CG 18.19 dB.

A diagnostic run of the third attempt with every capacitor on the output nets scaled to a quarter read HR3 of 28.2 dB. So the balance is not what costs the rejection. The total wiring on the transconductor outputs (about 58 fF per unit against a few fF of drain) lowers each path's output impedance several times, and the paths' interaction through the shared summing node (see the HR3 attempts above) grows with it. The fix is a compact array with far less output wiring. The first drawn core was kept until then, and the chain, trim and noise benches simulated the schematic core.

**Which wiring costs the rejection.** The merged extraction of the first drawn core was simulated in the chain at tt with classes of its capacitors removed or replaced (one run each, `chain` on copies of the merged netlist, 2026-12-20). The figures are HR3, HR5 and CG at mid-code.

| Capacitors kept | HR3 (dB) | HR5 (dB) | CG (dB) |
|---|---|---|---|
| none (drawn devices only) | 40.1 | 53.0 | 21.91 |
| all | 22.0 | 29.7 | 20.64 |
| every coupling capacitor moved to ground at both ends | 19.9 | 33.1 | 18.47 |
| only those on the output nets | 23.1 | 31.5 | 21.45 |
| all but those on the output nets | 36.8 | 42.1 | 21.11 |
| all but those on the output and quad-input nets | 39.4 | 44.8 | 21.12 |
| none, plus 10 fF per unit on each output net | 33.0 | 39.8 | 21.65 |
| none, plus 25 fF per unit on each output net | 28.6 | 35.0 | 21.24 |
| none, plus 50 fF per unit on each output net | 25.7 | 32.9 | 20.55 |

The output nets (RAWP and RAWN) carry nearly the whole loss, and balance per unit does not remove it. Ten femtofarads per unit, balanced, already cost 7 dB of HR3, because the shared summing node's voltage at the LO harmonics reaches each output net through its quad, and the current that this drives into the output capacitance returns through the other paths' switching. The quad-input nets cost a further 2.6 dB, and the LO lines nothing. The core must therefore keep its output nets to a few femtofarads per unit.

**Compact core.** The core was redrawn from multi-finger devices with shared diffusion, up to four fingers of one group to a column, each path's columns in one run per tier, and two P tiers above two N tiers that hold the same slots in reverse order. Each finger's PMOS and NMOS drains are joined by straight metal 1, one metal 2 strap runs along each path's run, and each output net leaves on its own metal 3 line through its own tiers. The output nets carry 28.5 to 29.9 fF each (2.39 fF per unit on the outer paths and 1.76 on the center), and the whole core 1.9 pF of wiring in 11,529 um2 against 14.2 pF in 82,736 um2. On the merged extraction the nominal chain at tt reads HR3 of 37.35 dB, HR5 of 49.37 dB and CG of 21.70 dB (`chain` on the merged extraction, 2026-12-20, 623 CPU-s). Two thirds of the output-net capacitance is coupling from drain to source and header stripes inside the devices, which follows the finger count, so the outer paths carry 36% more per unit than the center. The attempts on the way:

1. The first DRC of the new script failed eleven rule groups: 0.4 um supply tracks at a 0.5 um pitch (M2.b, M2.e), via patches under the minimum metal 1 area (M1.d), via pads with no end cap (V1.c1, M2.c1, V2.c1), an inverter n-tap out of its well (NW.e), stubs past the stripe beside gate pads (M1.b) and an output line in a column with a group line (M3.e). Each was fixed by spacing or sizing.
2. The first LVS found 106 NMOS against 74, because the early path's fixed fingers sat in two blocks per tier and the source lines join only inside a tier pair, so srcp_E and srcn_E split. The run straps also stopped at the empty slot of the one-finger slice. Each group's columns are now contiguous and the straps bridge that slot.
3. A gate pad of the center run over a tap came 0.14 um from a bridged source segment (M2.b). The source level moved 0.1 um lower.
4. The quad tracks at 0.5 um pitch put 56 and 61 fF on SUMP and SUMN and 18 fF between them, and HR3 read 36.79 dB. At 1.0 um pitch it reads 37.35 dB.
5. Padding the center path's output nets with 10.7 fF each, to balance the wiring per unit (a netlist diagnostic), raised HR3 by 0.5 dB but cost 2.3 dB of HR5. It is not taken.

The first drawn core could not have been trimmed. A trim run on its extraction at tt (2026-12-20, stopped after the solve) read a residual of 21.8 dB on I and 22.0 dB on Q and solved the late code to 0 on both, the end of its range.

## Model

**Model gain 1.1 dB under the transistors.** The first model bench read each path's admittance into the loaded TIA with the LO frozen, at the RF tone's own frequency. There the TIA input is no virtual ground, so part of each path's current stayed in the summing node, and the model read 20.60 dB against 21.69 dB from its 32-cycle chain run at tt (`cg_err_db` 1.10 dB, `signoff sim signoff/cherm.toml model --corner tt`, 2026-12-20). In operation the quads carry the downconverted current into the TIA's virtual ground at IF, so the bench now reads the paths into a 1 uF short across the TIA inputs, and opens it for the transimpedance. The error is then 0.21, 0.41, 0.16 and 0.20 dB at tt, ss_hot, ss_cold and ff_cold.

**Cubic fit that dropped its high orders.** The fit of the TIA's static transfer solved for odd powers of a drive in amperes, so the fifth and seventh powers (1e-20 and 1e-28) fell below the solver's rank cut and every order read the same cubic. A pytest case with a microampere drive and a fifth-order bend now guards it, and the fit scales the drive to one. Over the whole 0.6 V swing the transfer clips and the fit's a3 changed sign with the order, so the sweep now stops at 0.25 V of differential output.

**Two-tone check at large tones.** The first two-tone chain run put 25 mV tones on bins 3 and 5 (2026-12-20, 577 CPU-s). Its fifth-order products were within 3 dB of the third-order ones, because the two tones drove the TIA output to 0.6 V, and the lower fifth-order product fell on the lower third-order bin. It read IIP3 of -6.3 and -4.3 dBm on I and Q. The tones were moved to bins 4 and 6 at 10 mV, where the fifth-order products sit 15 to 20 dB under the third.

**Model IIP3 from static transfers.** With 10 mV tones the chain reads IM3 of -67.0 dBc, so IIP3 of +0.4 dBm on I and +0.5 dBm on Q (`two_tone` at tt, 2026-12-20, 557 CPU-s). A model built from the transconductors' and the TIA's static transfers read +6.9 dBm at tt (`model` at the four corners, 2026-12-20), because a DC sweep sees the TIA at its full loop gain of 41.0 dB, against 14.6 dB at 27.3 MHz (`tia_loop` at tt in the CI run of commit 3366d22). A frozen-LO two-tone run of the quadrature into the TIA short (a design script, 2026-12-20) read the same -72 dBc at its third-order bin for tones of 1, 5 and 10 mV, so it was bounded by its own floor, which puts the paths' own intercept above +3 dBm. The TIA's coefficient now comes from two IF tones injected at its inputs on bins 4 and 6, at the output level of the two-tone test, and the model read +1.8 dBm at tt on the same cells, 1.4 dB over the chain. The rest is the switching, which no frozen block bench sees.

**Finger sigma from the kit narrower than the transistor run.** The model takes the finger's gm sigma from the kit's PMOS threshold and mobility coefficients on the 0.3/0.13 um input device, with the gm's measured sensitivity to a common shift of the PMOS gates. That gives 3.47% at tt. The ten-sample trim run of the CI run of commit 3366d22 spread its codes by about 0.6 steps on each axis (early 21 to 23, late 10 to 13 over 20 quadratures, nominal early 21 and late 11), where the model's 200 draws at 3.47% spread them by 0.48 and 0.44 steps. Redrawing the model's tt block data of 2026-12-20 with the sigma set by hand (a design script), 5% reproduces the transistor spread (0.57 steps), and 7.95%, the finger current sigma of `gm_match`, spreads them by 0.82. The NMOS threshold, which moves the shared output node, and the header are left out of the model's sigma.

**HR3 after trim over 200 draws under 55 dB.** The model's worst draw reads 53.67 dB at tt (median 59.83 dB), and 54.72 dB with exact trim slices. So the slices' step errors do not hold it under 55 dB, and the transconductor finger was not grown. The solver takes one step on the nominal axes, as the trim bench does, and refines only under 50 dB. On the same block data and draws (the design script above), a solver that searched the nominal lattice of the measured slices read 54.19 dB, and one that knew each draw's real slices 55.92 dB at 3.47%, 56.16 dB at 5% and 54.08 dB at 7.95%. Reaching 55 dB needs both a solver that measures each slice and a finger sigma near 5%.

**Frozen-LO model blind to the summing node.** The model read each path's admittance with the LO frozen and predicted about 51 dB of HR3 at mid-code where the chain read 34 to 37 dB. A quadrature is now a linear periodically time-varying network in the model (`model/harmonic_transfer.py`), and its first cut on the tt block data read 33.6 dB against the chain's 34.1 dB, and CG within 0.01 dB.

**Agreement run too coarse for the residual.** The model's residual and its 32-cycle chain run at tt differed by 1.07e-3 of the wanted tone at the third harmonic (59.4 dB, `model` at tt, 2026-12-20), against 0.98e-3. The same chain run with a 5 ps and a 2.5 ps maximum step moved the chain's residual by 5.3e-4 and then by 4e-5 more, and left the model 5.2e-4 away (65.7 dB). So the chain's 10 ps step carries about 5e-4 of error in the residual, and the agreement run takes 5 ps. The chain and trim benches keep 10 ps, whose HR3 readings near 52 dB carry that error, about 1.5 dB.

**Singular first iteration at ss_hot.** The model's agreement run at ss_hot stopped with "Warning: singular matrix: check node xdut.xlo.ck", which the session took for a failure, although ngspice then finished the operating point by gmin stepping. The LO's dynamic nodes float in the operating point, and a run with `noopiter` read the same warning. The session now passes that warning where gmin or source stepping completes in the same output.

## Testbench pitfalls

**Benches that probed the core's devices by name.** With the extracted core in `signoff/cherm.toml`, `startup` stopped with "no such device or model name n.xqi.xcore.xmpp_c" at ss_cold (`signoff sim`, 2026-12-20), because the extraction numbers its devices X0, X1 and so on. The noise bench ran but counted the quad switches, which it found by their schematic names, among the transconductor noise. `startup` now takes a finger's current as each quadrature's supply current over its 410 input PMOS at mid-code, and the noise bench reads the quad switches from the core's netlist as the devices whose gate is an LO port. `gm_path` and `gm_match`, which no row uses, run on the schematic core.

**Noise contributions read from the wrong columns.** ngspice names some parts of a resistor's noise with spaces (for example `nr1_body 1/f noise`), so a header written by `wrdata ... all` split into more names than values, and the first noise run found no source noise at all. The noise bench now takes each device's total from the vector listing (a total is a name that starts other names), writes those in groups, and fails unless the totals add up to the whole output noise within 1%.

**Trim session read its own waveform as garbled.** The interactive session had not set `wr_vecnames`, so the waveform file had no header and every sample failed with a clear error rather than a figure. The session now sets it before each run.

**One AC point where two were asked for.** `ac lin 2` between the bin 2 and bin 3 frequencies gave one data row, and the IF phase read failed. Each frequency now has its own `ac lin 1` run.

**Includes and supply parameters in decks.** signoff inlines a deck's `.include` of a project-relative path but dropped one written with `$ROOT`, so the TIA testbenches include `benches/tia_load.sp` by its relative path. Inside `.control`, `{vdd}` is not the parameter, so benches read `v(vdd)`. In control scripts `<` and `>` are redirections, so comparisons use `lt` and `gt`. Every `meas` prints its own `name = value` line, which signoff judges, so measure results carry names apart from the echoed figures.

**Start-up bench read operating-point values after the transient.** The start-up deck used `$&vbp_op` after `tran` and ngspice answered "no such variable", because `tran` makes a new current plot and the vectors of the `op` plot are out of reach. The values are carried across in control variables with `set`, as the reference current already was.

**Noise-gain probe not placed in the TIA.** The noise bench copies `cherm_tia` with zero-volt probes in series with the OTA inputs by a regular expression, and stopped with "cannot place the noise gain probe". A word boundary never holds before the dot of `.subckt` at the start of a line, and the pattern lacked the multi-line flag. It is anchored with `^` now, and the bench's own count check still fails when the copy does not apply.

**Leaf cells alone in the library.** A trial of `signoff/cherm.toml` with only the leaf cells listed and the TIA and LO parents given as `[spice] include` files stopped with "the deck of bench lo_recovery does not instantiate cherm_lo_inv, cherm_lo_dff" (`signoff sim`, 2026-12-20), because signoff takes a deck's cells from what the deck instantiates. The parents stay listed, and neither has a layout to hide.

**Vectors lost between analyses.** In `gm_path` the supply level and the per-path results were kept in vectors, which vanish once the next `ac` makes a new plot, so every later `alter` failed and the first input capacitance read 1481 fF with every quad off. They are kept in control variables (`set`) and lists now, and the input capacitance is read with every LO+ high (542 fF).

**Crossed corners run on mixed versions.** The first `make crossings` ran `lo_recovery` on two deck versions while a cell changed under it. The run script now records the commit and the hashes of each deck and of the cells in `runs.csv`, and the whole run was repeated.

**Chain bench timed out at ff_cold.** With twelve simulators on eight cores, a chain run at ff_cold stopped at the bench's 20-minute time-out (`signoff sim` at ff_cold, 2026-12-20), because signoff's time-out counts wall-clock time and a chain run takes 510 to 690 CPU-seconds on its own core. The chain-length benches now allow 45 minutes, the trim 90 minutes for its two runs a sample, and the model 60 minutes.

**Trim lines shorted after the outer runs changed length.** The first layout with 51 and 37 fixed fingers gave the early run one more column and the late run one fewer, and `signoff extract` reported "the ports TE4 and TE3 are shorted" and TE2 with TE1 and TE0, and the same on the late side. The N tiers hold the P tiers' slots reversed, so with runs of unequal length a P-side trim line's metal 3 fell on an N-side line of another bit. Both outer runs now hold 14 slots (seven fixed-finger columns each), and the core is DRC clean and matches LVS.

**Truncated products in the switched model.** The first harmonic-transfer code formed each quad's terms from conversion matrices cut at the kept sidebands. With a switch conductance far above the summing node's admittance, the missing tail of each product weighed on the node: on a test network of three paths (a design script, 2026-12-20) the third residual at 48 sidebands differed from the time-domain reference by 3.4e-3 of the wanted tone. The path terms are now formed over twice the sidebands and cut back, which left 6.5e-5 at 48 sidebands on the same network, and the benches read every response out to 96 fLO.

**LO gate run too short at the slow corners.** The first switched-block bench read one LO period after the first crossing past 6 ns from a 10 ns run, and at ss_hot, ss_cold and ff_cold that period ran past the end ("LO run ends before one period after its reference crossing"). The run now lasts at least 2.2 periods past its start.

**Finger counts left over from 44 fixed fingers.** After the outer paths became 51 and 38 fixed fingers, `gm_match` still divided each outer path's current by 44 fingers and `gm_path` the early path's by 88 PMOS, and `startup` took a finger's current as the quadrature's supply over 410 PMOS where 412 are on at mid-code. By those counts `gm_match` took a nominal early finger as 0.86 of the mean and a late one as 1.16, and its slice errors were off alike (worked from the counts; the old bench was not run on this design). The start-up row compares the current with its own settled value, so its time did not move, but its printed finger currents were 0.5% high. Each bench now takes the counts of the cells (`signoff sim` of `gm_match` and `gm_path` with `--schematic` at tt, 2026-12-21: nominal finger ratio 1, slice errors under 2e-6 fingers).

**Planted layout fault off its context.** The CI run of commit dff5f68 ended SIGNOFF FAIL on `signoff/cherm_core.toml` alone, with "patch exited with 1: 1 out of 1 hunk FAILED", because the planted fault `swapped_trim_fingers` still named the early and late fixed fingers of the old split (22 and 22 a tier) that this version changed to 26/25 and 19/19. The patch now carries the new split, and its slices and the LVS failure it plants are unchanged.
