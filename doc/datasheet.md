# Cherm datasheet

Cherm is an I/Q downconversion mixer for the full-band capture receiver of a cable-network gateway, on IHP SG13G2 at 1.2 V. It converts an RF channel at fLO (0.15 to 0.35 GHz) to differential I and Q at baseband and rejects the carriers that sit at the third and fifth LO harmonics. Each quadrature sums three current-driven paths, clocked 45 degrees apart and weighted 12 : 17 : 12 unit inverter slices. A 5-bit gain trim on each outer path nulls the third-harmonic residual that mismatch leaves, LO phase error included, so you trim once for each LO band and the rejection holds over temperature.

You supply one clock at 8 fLO, the RF input from a 100 ohm differential source and the four trim words, either on static pins or through the serial trim register. The outputs drive an ADC-like load of 100 ohm in series with 1 pF per pin.

## Block diagram

```
              +-------------+  eight 45-degree LO phases, one buffered pair per quad
  CLK ------->|  cherm_lo   |-----------------------------------------+
  RST ------->|  Johnson    |                                         |
              +-------------+                                         v
           +--> transconductor, early (51 + 0..31 fingers) --> quad 315/135 --+
  RFP/RFN -+--> transconductor, center (85 fingers) ----------> quad   0/180 --+--> TIA --> IP/IN
           +--> transconductor, late (38 + 0..31 fingers) ---> quad  45/225 --+
           |
           +--> the same three paths ----------------> quads 45/225, 90/270, 135/315 --> TIA --> QP/QN

  cherm_bias: constant-gm bias, VBP to the six transconductors, currents and VCM to the TIAs
  cherm_trim: SCLK, SDATA, SLOAD, RESET_N --> TRIM_* (20 pins) and RST
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V, 1.08 to 1.32 V |
| RFP, RFN | input | RF input, AC-coupled inside, from a 100 ohm differential source |
| CLK | input | 8 fLO clock at CMOS levels, 1.2 to 2.8 GHz, rising edge used |
| RST | input | divider reset, active high, asynchronous |
| TRIM_I_EARLY4..0, TRIM_I_LATE4..0, TRIM_Q_EARLY4..0, TRIM_Q_LATE4..0 | input | static trim words of the four outer paths, mid-code 10000 |
| IP, IN, QP, QN | output | differential baseband outputs |

The trim register (`rtl/cherm_trim.sv`) drives the 20 trim pins and RST from a serial port.

| pin | direction | function |
|---|---|---|
| RESET_N | input | asynchronous reset, active low: every trim word to 10000, shift register cleared, RST asserted |
| SCLK | input | shift clock, rising edge used, up to 50 MHz |
| SDATA | input | serial data, sampled on the rising edge of SCLK |
| SLOAD | input | load strobe, sampled on the rising edge of SCLK |
| TRIM_I_EARLY[4:0], TRIM_I_LATE[4:0], TRIM_Q_EARLY[4:0], TRIM_Q_LATE[4:0] | output | to the trim pins of the mixer |
| RST | output | to the mixer's RST pin |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| LO frequency fLO | 0.15 | | 0.35 | GHz |
| clock CLK (8 fLO), edges 40 ps (10 to 90%) through 50 ohm | 1.2 | | 2.8 | GHz |
| RF source impedance, differential | | 100 | | ohm |
| output load per pin, in series | | 100 ohm, 1 pF | | |
| SCLK | | | 50 | MHz |

## Electrical characteristics

The table gives the four corners of the sign-off: tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 85 C, worst-case passives), ss_cold (ss, 1.08 V, -20 C, worst-case passives) and ff_cold (ff, 1.32 V, -20 C, best-case passives). Min and max are taken over those corners and typ is tt, unless a row names a mismatch run. Conditions are fLO 0.35 GHz and mid-code unless a row says otherwise. The source column says what each figure comes from. Transistor and model figures come from the CI run on a clean clone of commit 068c374 (2026-12-21), which read the same figures as the runs of commits 9a364d1 and 42d901b, the last to change a cell or a bench, in which every bench that holds the quadrature core simulated its extraction and the coupling network, bias, LO generator and TIAs their schematics with estimated wire loads, unless a row names another run.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| conversion gain, RF pins to I or Q | wanted tone at fLO + 10.9 MHz | 19.54 | 21.56 | 22.72 | dB | extracted core |
| switched model against transistor conversion gain | 32-cycle chain run at 5 ps, I and Q | 0.004 | 0.004 | 0.010 | dB | model |
| switched model against transistor third residual | the same run, difference below the wanted tone | 62.86 | 65.43 | 68.75 | dB | model |
| HR3, mid-code, no mismatch | tone at 3 fLO + 16.4 MHz, lower of I and Q | 51.0 | 64.6 | 64.6 | dB | extracted core |
| HR5, mid-code, no mismatch | tone at 5 fLO + 27.3 MHz, lower of I and Q | 50.9 | 57.8 | 66.5 | dB | extracted core |
| HR7, no mismatch | tone at 7 fLO + 8 bins, fLO 0.15 to 0.35 GHz, tt | 16.93 | 17.19 | 17.19 | dB | extracted core, `lo_range` on commit dff5f68 |
| HR9, no mismatch | tone at 9 fLO + 10 bins, the same runs | 18.98 | 19.45 | 19.45 | dB | extracted core, `lo_range` on commit dff5f68 |
| HR3, mid-code | ten mismatch samples at tt | 49.17 | | 56.09 | dB | extracted core |
| HR5, mid-code | ten mismatch samples at tt | 48.67 | | 57.08 | dB | extracted core |
| HR3 after trim | ten mismatch samples at tt, codes from the step table | 57.04 | | 69.28 | dB | extracted core |
| HR5 after trim | ten mismatch samples at tt | 46.61 | | 62.86 | dB | extracted core |
| image rejection after trim | ten mismatch samples at tt | 42.23 | | 56.54 | dB | extracted core |
| image rejection, no mismatch | wanted tone | 78.9 | 95.3 | | dB | extracted core |
| HR3 after trim over 200 mismatch draws | tt, worst and median, finger sigma 4.66% | 52.02 | 59.41 | | dB | model |
| in-band IIP3 | tones at fLO + 21.9 and + 32.8 MHz, into 100 ohm differential | -1.56 | +2.24 | +3.92 | dBm | model |
| in-band IIP3, check | the same tones at -33 dBm each, tt | | +0.41 on I, +0.54 on Q | | dBm | extracted core, commit cc05353 |
| DSB noise figure at 1 MHz IF, estimate | .noise at frozen switch phases, flicker included | 8.12 | 9.19 | 11.36 | dB | extracted core |
| supply power | fLO 0.35 GHz, whole mixer | 9.38 | 15.67 | 20.36 | mW | extracted core |
| TIA differential loop phase margin | loaded by a quadrature and the output RC | 60.4 | 64.8 | 69.8 | deg | TIA schematic |
| TIA common-mode loop phase margin | same | 68.5 | 72.2 | 74.9 | deg | TIA schematic |
| TIA transimpedance at DC, differential | | 3.58 | 3.99 | 4.41 | kohm | TIA schematic |
| TIA IF corner (-3 dB) | | 73.5 | 100.6 | 128.2 | MHz | TIA schematic |
| IF response at 10.9 MHz, relative to DC | | -0.055 | -0.035 | +0.005 | dB | TIA schematic |
| bias start-up from a 100 ns supply ramp | transconductor finger current within 1% | 1.22 | 1.39 | 1.56 | us | bias schematic |
| TIA output common mode against VCM after start-up | worst of both TIAs after a 100 ns and a 10 us supply ramp | 0.87 | 1.72 | 15.60 | mV | TIA and bias schematics |
| LO recovery from an invalid counter state | worst of the eight invalid states | | 5 | 5 | clocks | LO schematic |
| LO duty cycle at the switch gates | 2.8 GHz clock | 48.65 | 49.32 | 49.64 | % | LO schematic, commit 6a066ed |
| LO phase skew at the switch gates | 2.8 GHz clock | 0.11 | 0.12 | 1.23 | ps | LO schematic, commit 6a066ed |

The rows of the noise figure, the TIA, the start-up and the LO carry the extracted core as their load. The mismatch rows are pessimistic for the large finger groups, because the kit's mismatch model draws the width and length offsets once for each device instance whatever its finger count. The trim bench splits the merged transconductor devices into groups of at most 16 fingers, and each group still carries the 1.5% length error of a single finger. The LO duty cycle and skew come from `signoff sim signoff/cherm.toml lo_timing` at the four corners on the LO cell of commit 6a066ed (2026-12-20). The skew of 1.23 ps is the single-ended rise of the 90-degree phase at ss_cold, while the differential crossings at the switch gates sit within 0.51 ps of their ideal spacing at every corner. The two-tone check is the `two_tone` bench at tt (2026-12-20, on the cells of commit cc05353, before the LO pull-up was widened, the TIA's output sources made smaller and the paths re-weighted), read at the lower third-order product on bin 2. On those cells the model read +1.81 dBm at tt. The third residual of the switched model agrees with its own chain run within 62.86 dB, so the model predicts the rejection at mid-code within about a quarter of a trim step.

The model's HR3 over 200 draws misses the specification's 55 dB stretch goal. With exact trim slices the worst draw reads 55.67 dB, so each slice's own error, which the solver does not know, holds it under 55 dB. The model's IIP3 meets the -5 dBm stretch goal at every corner. Its TIA coefficient comes from two IF tones at the TIA's inputs, because the TIA's loop gain falls from 41 dB at DC to 14.5 dB at 27.3 MHz.

## Trimming

The trim moves the gain of each outer path by one finger per code step, from 51 to 82 fingers on the early path and from 38 to 69 on the late path (codes 0 to 31). An ideal path of weight w at LO phase phi would move the third-harmonic residual by -(0.2/(3S)) exp(j 3 phi) per step, 1.96e-3 of the wanted signal along -135 or +135 degrees. In the circuit the paths share the summing node, so the steps are turned and scaled, and the trim solves with the steps of the switched model at each corner, tabled below. The early and late axes still cross near right angles, so any residual inside the range has a code pair that leaves at most half a lattice diagonal.

Trim each quadrature at 27 C, once for each LO band that you use (see LO range below):

1. Reset the register (RESET_N low, then high with SCLK idle). Every word is at mid-code and RST is asserted.
2. Shift in the mid-code frame 0x84210 and strobe SLOAD. This also releases RST, and the divider starts.
3. Apply two tones of equal amplitude, one at fLO + 10.9 MHz and one at 3 fLO + 16.4 MHz, and measure the complex outputs H1 and H3 at 10.9 and 16.4 MHz on I and on Q, with the source phasors T1 and T3 of the tones over the same window.
4. Form each quadrature's residual r = (H3/T3) conj(u)^3 / |H1/T1|, where u is the unit phasor of H1/T1, and take out the TIA's IF phase, exp(-j(phi3 - 3 phi1)), with phi1 and phi3 the TIA's phase at the two IF frequencies. The cube of u removes the LO delay and the window start.
5. Solve r + a s_E + b s_L = 0 for real a and b, with s_E and s_L the early and late steps of the table below at your corner, as length times exp(j angle). The codes are 16 + a and 16 + b, rounded to the best of the neighbouring lattice points and held within 0 to 31. `model.trim.solve` does this step, and a code that would leave the range is flagged.
6. Shift in the frame and strobe SLOAD. Where HR3 is still under 50 dB, measure once more and refine by one secant step (`model.trim.refine`), which rescales both axes by the ratio of the measured to the predicted change.

<!-- trim steps, written by doc/trim_steps.py -->
Generated by `doc/trim_steps.py` from the model bench of commit 14d0012 at the four corners (make steps, 2026-12-20).

| corner | early step (x1e-3) | early angle (deg) | late step (x1e-3) | late angle (deg) |
|---|---|---|---|---|
| tt | 1.761 | 62.2 | 1.957 | -38.4 |
| ss_hot | 1.740 | 64.0 | 1.959 | -36.0 |
| ss_cold | 1.694 | 65.1 | 1.889 | -34.7 |
| ff_cold | 1.766 | 60.2 | 1.955 | -41.0 |
<!-- end of trim steps -->

A frame is 20 bits, shifted in MSB first in the order I early, I late, Q early, Q late, so the first bit is TRIM_I_EARLY4 and the last is TRIM_Q_LATE0. Change SDATA and SLOAD between 0.5 and 5 ns after a rising edge of SCLK. The register samples SLOAD on the next rising edge, and when it is high it loads all 20 outputs together and does not shift, so the pins stay static while a frame is shifted in. The first load after reset releases RST.

The nominal mixer at fLO 0.35 GHz trims to mid-code at tt and to within one step of it at the other corners (early 16 with late 17 at ss_hot and ss_cold, late 15 at ff_cold, solved from the nominal chain runs of the CI run of commit 42d901b by `doc/nominal_codes.py`), and the ten mismatch samples of that run trim to within two steps of it. Each step also moves the quadrature's gain by about 0.55%, because a path's third-harmonic current is a third of its fundamental, so I and Q trimmed to different codes differ in gain: the ten samples read 42.2 dB of image rejection after trim at worst, against 46.9 dB at mid-code. For example, a sample that trims to early 17 and late 15 on I and on Q takes the words 10001 and 01111 and the frame 10001 01111 10001 01111, so you shift in 0x8BE2F.

| code | early word | late word | frame |
|---|---|---|---|
| mid-code | 10000 | 10000 | 0x84210 |
| early 17, late 15 on I and Q | 10001 | 01111 | 0x8BE2F |

The switched model keeps mid-code at 27 C and reads HR3 of 61.1 and 60.9 dB at -20 and 27 C with it (`records` at tt on commit dff5f68, 2026-12-20, stopped before 85 C). On an earlier design the transistor chain held the codes of 27 C at 58.3 dB at -20 C and 62.6 dB at 85 C (`trim_hold` at tt, commit 3366d22). `trim_hold` was not run on this design.

## LO range

The design cancels the third- and fifth-harmonic residuals at fLO 0.35 GHz, where the trim at tt keeps mid-code. Lower in the LO range the charge that the paths share with the summing node and its cancellation move apart, and HR3 falls to 54.1 dB at 0.25 GHz and 46.1 dB at 0.15 GHz with the same codes. Trim per LO band if you need more there: run the trimming procedure at the centre of each band, keep each band's frame in your controller, and shift that frame in and strobe SLOAD when you retune into the band. The register loads all 20 trim pins at once and asserts RST only from RESET_N, so the divider keeps running. Two bands, 0.15 to 0.25 GHz and 0.25 to 0.35 GHz, are the fewest that the runs below allow. The codes of a trim at the lower band's own centre were not run.

Eight LO phases cannot reject the seventh and ninth LO harmonics, whatever the path weights. A carrier near 7 fLO reaches the output with HR7 of 16.9 to 17.2 dB and one near 9 fLO with HR9 of 19.0 to 19.5 dB, close to the 16.9 and 19.1 dB of an ideal eight-phase mixer. The cable band reaches 7 fLO for fLO below about 0.26 GHz and 9 fLO below about 0.2 GHz, so there you must attenuate the band near 7 fLO and 9 fLO ahead of the mixer or cancel it in the receiver's digital back end.

| fLO (GHz) | corner | codes (early, late) | CG (dB) | HR3 (dB) | HR5 (dB) | HR7 (dB) | HR9 (dB) | IRR (dB) |
|---|---|---|---|---|---|---|---|---|
| 0.35 | tt | mid-code, as trimmed | 21.56 | 63.7 | 57.7 | 17.19 | 19.45 | 92.6 |
| 0.25 | tt | mid-code | 21.63 | 54.1 | 60.0 | 16.93 | 18.98 | 77.4 |
| 0.15 | tt | mid-code | 21.69 | 46.1 | 59.2 | 16.95 | 19.03 | 80.3 |

The table comes from the `lo_range` bench at tt (`signoff sim signoff/cherm.toml lo_range` on commit dff5f68, 2026-12-20, 6462 CPU-s), which runs the whole chain with the extracted core and the coupling network's wire loads, without mismatch, with 10 mV tones at the wanted frequency and near 3, 5, 7 and 9 fLO on IF bins 2, 3, 5, 8 and 10 of fLO/64. HR figures are the lower of I and Q, and CG is that of I. The trim bench's solver, with the step table at tt, keeps mid-code at 0.35 GHz, so the trimmed rows are the mid-code rows. ss_hot was not run on this design. The switched model (`make records`) reads HR3 of 45.4 dB at 0.15 GHz against the chain's 46.1 dB, and the LO-range plot sets its curve beside the chain's points.

## Trim register

The register is synthesised and placed and routed with the PDK's stock OpenROAD flow for ihp-sg13g2 (41 flip-flops). Its timing is checked at the slow and fast corners with a 5% derate, one corner at a time, with the routed parasitics.

| figure | value | unit |
|---|---|---|
| setup slack, slow corner | 8.75 | ns |
| hold slack, slow corner | 0.361 | ns |
| setup slack, fast corner | 9.47 | ns |
| hold slack, fast corner | 0.122 | ns |
| routing violations after detailed routing | 0 | |
| antenna violations | 0 | |

These come from the `flow` bench in the CI run of commit 589d3b6. The self-checking testbench (every word in both bit orders, a strobe in the middle of a frame, back-to-back frames and reset at every point of a frame) found no failure in 10,140 checks, and the reset test found no unknown output.

## Typical performance

![HR3 and HR5 of ten samples](hr_samples.png)

HR3 and HR5 of the ten mismatch samples at tt, at mid-code and after trim (trim bench, CI run of commit 589d3b6).

![Noise contributions](noise_contributions.png)

Contributions to the DSB noise figure at 1 MHz IF at each corner (noise bench, CI run of commit 589d3b6). The noise figure is an estimate from `.noise` at frozen switch phases.

![TIA loop gain and phase](tia_loop.png)

Loop gain and phase of the TIA's differential and common-mode loops, loaded by a quadrature on the extracted core and the output RC (`tia_loop` at tt, CI run of commit 589d3b6).

![LO phases](lo_phases.png)

The eight LO phases at the switch gates with a 2.8 GHz clock (`lo_timing` at tt on the LO cell of commit dfbc83d, 2026-12-20).

![Gain and rejection over the LO range](lo_range.png)

Conversion gain and harmonic rejection without mismatch over the LO range. The lines are the model at tt, ss_hot and ff_cold (`make records` on commit 91deedf, 2026-12-20), and the markers the whole chain on transistors at tt and ss_hot (`make lo_range` on commit 91deedf, 2026-12-20), at mid-code and with the codes solved at 0.35 GHz. The model reads HR3 at mid-code of 48 to 54 dB, against 34 to 36 dB on the transistors, because its frozen-LO block data does not see the paths' interaction through the shared summing node, so read its curves for their trend only. HR7 and HR9 sit on the 20 log10(7) and 20 log10(9) lines of an ideal eight-phase mixer.

![Quadrature core layout](cherm_core_layout.png)

The quadrature core, 147.6 by 78.1 um, drawn by `layout/cherm_core.tcl` (metal 4 shown).
