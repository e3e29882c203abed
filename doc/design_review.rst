Design review
=============

The plan was reviewed before any circuit was designed, and again by reading the plan and the
specification after the first review. Each row gives the failing case in short, how severe it
is, the fix that the design carries, and the test or run of this project that covers it. Rows
DR1 to DR11 come from the first review and DR12 and DR13 from the second. DR14 was found while
the bin plan was coded. DR15 to DR22 come from the review of the first cut, which read its
netlists, benches and notes and ran the chain. DR23 and DR24 were found by the crossed corners,
DR25 by the new floor row, DR26 and DR27 by the chain and benches on the extracted core, and
DR28 and DR29 by the model bench and the trim register. DR30 to DR35 come from the review of
the finished specification, which read its cells, benches, model and documents, ran the chain at
the bottom of the LO range and tried the README's first command in a fresh clone. DR36 to DR41
come from the switched model of the summing node and the design changes that it led to. DR42 to
DR46 come from the image rejection of the mismatch samples, a reading of the block benches'
finger counts, and a trace of the floor at the hot slow corners.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 28 21

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - About 38 chain runs at 4 CPU-minutes each make the trim alone take 24 of the 30 CI minutes.
     - blocker
     - Chain transient held to 3 CPU-minutes. The trim makes two runs per sample and a third only
       under 50 dB. Faults aim at short benches.
     - ``chain`` deck prints ngspice's CPU time in its log, ``trim`` prints ``trim_cpu_s`` and
       ``chain_runs``. The README records both from the CI run.
   * - DR2
     - The measured H3/H1 turns with the LO delay from CLK (37.8 degrees for 150 ps) and by 90
       degrees per clock slipped at reset release, so a trim in a wrong frame makes HR3 worse.
     - major
     - The residual is referred to the cube of the wanted tone's unit phasor, with the RF phasors
       at the pins divided out, and the TIA's IF phase between the bins taken from an ``.ac`` run
       in the same session. A secant step refines the frame.
     - ``tests/test_trim.py``: an LO delayed by 150 ps or by one clock gives the same codes on I
       and on Q. ``benches/trim.py`` reads the IF phases before the first chain run.
   * - DR3
     - With a 40 MHz IF corner the high IF bins lose up to 3 dB at wcs, so a wanted tone on bin 6
       misses the gain row and HR reads high.
     - major
     - Wanted tone on bin 2, harmonics on bins 3 and 5. IF corner of 100 MHz or more.
     - ``tia_ac`` prints the IF response at bins 2, 3 and 5.
   * - DR4
     - A 10 pF input shunt drops the TIA loop gain at bin 5 to 6 dB.
     - major
     - Shunt and GBW sized together, loop gain above 10 dB at 27.3 MHz with the shunt in place.
     - ``tia_loop`` prints ``dm_lg_27m_db`` beside both phase margins.
   * - DR5
     - A 6-finger unit reaches only 2.5 units of trim, so a sample just above 30 dB before trim ends
       near 43 dB.
     - minor
     - Unit slice of 5 fingers, reach of -3.2 and +3.0 units in 0.2-unit steps. A clipped code sets
       a flag.
     - ``tests/test_trim.py``: a residual at the 30 dB limit on either axis trims past 50 dB, and a
       clipped code is flagged. ``trim`` prints ``trim_clipped``.
   * - DR6
     - Half of the 16 power-up states of a plain Johnson counter run an invalid cycle that costs
       7.7 dB of gain while HR and IRR look normal.
     - minor
     - First stage takes D0 = NOR(Q3, Q2 AND NOT Q1). RST stays.
     - ``lo_recovery`` starts the counter in 0100 and checks the valid sequence within five
       clocks.
   * - DR7
     - A start-up branch that never turns off holds the reference 10 to 30% high while the
       start-up row still passes.
     - minor
     - Start-up time counts only once the branch carries under 1% of the reference current.
     - ``startup`` prints the branch current at the end.
   * - DR8
     - The transconductor noise term is 3 gamma for the pseudo-differential pair, not 1.6.
     - minor
     - Noise budget of 10 dB designed.
     - ``noise`` prints each contribution relative to the source.
   * - DR9
     - A minimum-size finger has a current sigma near 13%, so trim steps of different slices
       disagree and the 200-draw worst case falls near 51 dB.
     - minor
     - The PMOS that sets each finger's current is 0.3 um wide at gm/I near 5.
     - ``model`` prints the 200-draw worst case with and without step errors and the finger sigma
       that it used. The stretch row is unmet and listed in ``signoff/pending``.
   * - DR10
     - With Q clocked after I, the wanted tone leaves I + jQ at the negative bin, so reading the
       larger side hides a swapped phase.
     - minor
     - IRR is read from z = I - jQ at the wanted bin.
     - ``tests/test_measure.py``: Q lagging reads high, Q leading and I swapped with Q read low.
   * - DR11
     - With bins (2, 6, 4) the TIA's third harmonic of the wanted tone lands on bin 6 and
       f1 + f3 - f5 on bin 4.
     - minor
     - Bins (2, 3, 5).
     - ``tests/test_bins.py`` finds no odd-order product on a tone bin, and catches the old plan.
   * - DR12
     - At ss_cold a start-up branch that never conducts leaves the reference at leakage. A bench
       that compares the current with the end of its own ramp reads a start within 0.1 us.
     - major
     - The target is the reference current of the conducting operating point solved at the same
       corner in the same deck, checked against the design value. No settling within 1% of it
       prints a failing start-up time.
     - ``startup`` prints ``iref_op_ua`` beside ``iref_end_ua``.
   * - DR13
     - The serial trim register has no defined frame, bit order, update rule or reset, so a driver
       that shifts LSB first turns mid-code 10000 into 00001 and HR3 falls to about 30.6 dB.
     - major
     - Port table and 20-bit frame given in the README (MSB first, words I early, I late, Q early,
       Q late), all outputs updated together on the load strobe, reset values and divider reset
       stated.
     - ``logic`` (every word in both bit orders, a strobe inside a frame, reset at every bit) and
       the planted LSB-first fault.
   * - DR14
     - Bins 2, 3 and 5 sum pairwise onto each other (2 + 3 = 5, 5 - 2 = 3, 5 - 3 = 2), so every
       second-order product of two tones lands on the third tone's bin.
     - minor
     - None in the bin plan. The chain is fully differential, so second-order products are held
       down by its symmetry, and the harmonic tones reach the IF some 70 dB below the wanted one.
     - ``tests/test_bins.py`` lists exactly these three collisions, so a change of plan shows.
   * - DR15
     - The trim solves, and HR3 after trim is read, in a window that opens 40 ns into a run whose
       transconductor outputs drift for 240 ns after the LO starts. With the harmonic tones removed
       the output at bin 3 read -52.5 dBc in that window, as high as the 55.7 dB figure itself.
     - blocker
     - The quad inputs have a DC path to VCM (50 and 35 kohm, sized per unit), so the operating
       point starts them where they run and nothing is left to settle.
     - ``floor`` and the row ``settle_floor`` (75 dB at every corner). The recorded settled-state
       runs are in the README.
   * - DR16
     - The trim moves the outer paths about four steps and can give I and Q different codes, which
       costs HR5 and IRR, and neither was printed after trim.
     - major
     - ``trim`` prints HR5 and IRR after trim, the lower of I and Q on every sample.
     - Rows ``hr5_post`` and ``irr_post``, 30 dB on every sample.
   * - DR17
     - The TIA benches loaded the TIA with hand copies of the coupling network that had gone stale
       (4 and 6 pF against 6 and 8.5 pF), so the trim's IF frame was 3 to 4 degrees off.
     - minor
     - ``tia_loop`` and ``tia_load`` instance the real ``cherm_quadrature`` biased by
       ``cherm_bias``.
     - ``tia_loop``, ``tia_ac`` and the trim's IF phase.
   * - DR18
     - The start-up row timed the reference core with one finger on VBP, while VBP feeds twelve
       gate networks of 200 kohm into 1 pF. A finger settles at 1.42 us, not 0.13 us.
     - major
     - ``startup`` times the center finger current of both quadratures with their real gate
       networks and TIAs.
     - Row ``startup`` (2 us).
   * - DR19
     - The counter bench started only from 0100, while 1001 and 1101 take five clocks.
     - minor
     - ``lo_recovery`` starts from each of the eight invalid states in one session.
     - Rows ``lo_recovery`` (worst of eight) and ``lo_sequence``.
   * - DR20
     - The nominal chain reads HR3 near 40.5 dB at mid-code where 17:12 allows 70.8 dB, so the trim
       spends about four steps on design error.
     - major
     - Traced to the interaction of the three paths through the shared summing node and, less, to
       unequal output load per unit. Three recorded attempts did not reach 50 dB (Design failures, Chain and trim testbenches).
     - ``signoff/pending`` row ``hr3_systematic`` with the best figure.
   * - DR21
     - The noise bench read the baseband noise with the coupling capacitors open, so the OTA's noise
       gain was about 1.2 against about 3 in operation.
     - minor
     - The operating source admittance of the quads is folded from their frozen admittance at the
       odd LO harmonics and stands in at the TIA input while the baseband noise is read.
     - ``noise`` prints ``noise_gain_frozen`` and ``noise_gain_used``.
   * - DR22
     - One chain run takes 300 to 800 CPU-s, so CI on a two-core machine nears its limit.
     - major
     - The chain prints its time points per LO cycle, Newton iterations per point and the share of
       device evaluation. The trim's IF phase runs in a session of its own.
     - ``chain_cpu_s`` and the README's CPU figures.
   * - DR23
     - At the crossed corner ss_hot_bcs the chain reads 17.4 dB of gain against 18 dB, because the
       finger's gm does not follow the bias current when the reference resistor is low and the
       PMOS keeps 0.23 V of drain-source voltage.
     - major
     - None yet. NMOS degeneration by an rppd resistor of the R_F type and a reference pair of
       finger-type devices are proposed. Footers 1.5 um long with R_F 4% lower met the gain at every
       corner on the extraction but lost ``if_droop`` at sf_1v08_hot, so they were not taken.
     - ``make crossings`` and Crossed corners, and the row ``crossing_cg_ss_hot_bcs`` in
       ``signoff/pending``.
   * - DR24
     - At the crossed corner sf_1v08_hot the loaded TIA lost 0.112 dB at bin 2 against the 0.1 dB
       of ``if_droop``, because the first quad-input resistors loaded each TIA input with 14.6 kohm.
     - minor
     - The quad-input resistors are 71 and 100 kohm, which reads -0.088 dB there.
     - ``make crossings`` (TIA), row ``if_droop`` at the locked corners.
   * - DR25
     - With the harmonic tones removed, the output at bin 3 is only 65.6 dB under the wanted tone at
       ss_hot and 73.6 dB at ss_cold in the 40 ns window, against 94.8 dB at tt, so a node still
       settles at the slow corners.
     - major
     - Traced to the quad inputs' common mode: with the quads off, the TIA's common-mode loop
       settles 13.7 mV under VCM at ss_hot and 8.7 mV over it at ss_cold, and the quad-input
       resistors carried that step into VCM when the LO started. They now return to each TIA's
       own output common mode, and 25 fF across each output sense resistor keeps the
       common-mode margin.
     - Row ``settle_floor`` at every corner.
   * - DR26
     - The first drawn core put 640 to 930 fF of wiring on each transconductor output, and the
       nominal chain on its extraction read HR3 of 22.0 dB against 40.1 dB with the drawn devices
       alone. Ten femtofarads per unit on each output net, balanced, already cost 7 dB.
     - critical
     - The core is redrawn as a compact array of multi-finger devices with one short strap per
       output net and run, which leaves 28.5 to 29.9 fF on each output net.
     - The chain, trim and noise benches run on the extracted core (``signoff/cherm.toml``), and
       ``cg_core`` in ``signoff/cherm_core.toml``.
   * - DR27
     - The start-up and noise benches found the core's devices by their schematic names, which
       the extraction renumbers.
     - minor
     - Start-up times the finger current from each quadrature's supply, and the noise bench finds
       the quad switches as the core's devices with an LO gate.
     - ``startup`` and ``noise`` at every corner on the extracted core.

   * - DR28
     - The model read each path's admittance into the TIA with the LO frozen at the RF tone's own
       frequency, where the TIA input is no virtual ground, and its conversion gain came out
       1.1 dB under the transistors at tt.
     - major
     - The paths are read into a short across the TIA inputs, which is what the downconverted
       current sees, and the TIA's transimpedance is read with the short open.
     - Row ``model_cg`` at every corner.
   * - DR29
     - RESET_N is released without a synchroniser, so a release next to an SCLK edge could leave
       part of the register in reset.
     - minor
     - The trim procedure releases RESET_N with SCLK idle, and the flow bounds the reset paths
       with a maximum delay of half a period.
     - ``logic`` reset test, ``flow`` timing.
   * - DR30
     - The start-up row times the transconductors' finger current, which is AC-coupled from the
       TIAs, so a TIA whose common-mode loop latches at a rail after power-up still passes it. The
       fix of the latch with every node at VDD had been checked on a 100 ns ramp at tt, ss_cold and
       ff_cold only, never at ss_hot, where the common-mode tail has 0.16 V of drain voltage
       against 0.22 V of saturation voltage.
     - major
     - The start-up bench also reads each TIA's output common mode against VCM after the 100 ns
       ramp and after a 10 us ramp. A TIA latched at a rail sits 270 mV or more off VCM, and a
       working one settles within 16 mV at the four corners. At ss_hot a TIA started latched at
       full supply leaves the latch within 0.3 us.
     - Row ``startup_tia_cm`` (50 mV or less) at every corner. A TIA with its common-mode loop
       broken in a scratch copy read 808 to 898 mV and missed it, while the row ``startup`` passed.
   * - DR31
     - The simulations of one CI run add up to about 18,400 CPU-seconds, two and a half hours on
       two cores against CI's 120 minutes. The chain is truncation-limited, and 36 chain-length
       transients make most of the time.
     - major
     - The settle floor is read inside the chain run, the window opens at 20 ns, the core bench
       reads 32 LO cycles, and the chain runs use KLU. Looser truncation control moved HR3 and HR5
       by 0.35 to 3 dB and was not taken. The 20 trim runs alone exceed the budget on this
       machine, so the row ``chain_cpu`` stays open with its best total.
     - ``make test`` prints every bench's CPU time and the run's total (``benches/cpu_total.py``),
       and the README records them.
   * - DR32
     - ``cap_cmim`` carries no plate parasitic in the kit's model, and the coupling capacitors sit
       outside the extracted core with no wire estimate. Their bottom plates alone read HR3 of
       35.44 dB and HR5 of 45.19 dB at tt against 37.2 and 49.1 dB.
     - major
     - Each bottom plate's Metal5 area and perimeter capacitance and 8 fF of routing on every net
       between the core and a capacitor are estimated wire loads in ``cherm_quadrature``, named by
       ``top_wiring``. The output plates face the transconductors, which read 0.05 dB more HR3
       than the quad side.
     - ``chain`` and every bench that holds a quadrature.
   * - DR33
     - The kit draws the width and length offsets once per instance whatever its finger count,
       while the threshold and mobility terms scale with the gate area, so a 44-finger group
       carries one finger's 1.5% length error, on the schematic and the merged extraction alike.
     - minor
     - Stated wherever the mismatch rows are reported and in the ``finger_sigma`` row of
       ``signoff/pending``. The ten-sample run is pessimistic for the large groups.
     - README, datasheet, ``signoff/pending``.
   * - DR34
     - HR7 and HR9 are stated nowhere. Eight LO phases leave them near 20 log10(7) = 16.9 dB and
       20 log10(9) = 19.1 dB whatever the weights, and 7 fLO falls in the cable band below fLO
       0.26 GHz (9 fLO below 0.2 GHz).
     - minor
     - The datasheet states HR7 and HR9 from transistor runs of the whole chain at fLO 0.15, 0.25
       and 0.35 GHz at tt and ss_hot, and how far the codes found at 0.35 GHz hold over the LO
       range. Until one set of codes holds, the mixer is trimmed per LO band through the trim
       register.
     - ``make lo_range`` (bench ``lo_range``, outside CI). ``tests/test_lo_range.py``: an ideal
       eight-phase mixer reads HR7 of 20 log10(7) and HR9 of 20 log10(9) at 0.35 and 0.15 GHz.
   * - DR35
     - In a fresh clone ``make chain`` stopped at once with "there is no file
       build/extracted/cherm_core.merged.spice", because the target did not build the extracted
       core that it simulates.
     - minor
     - Every make target that simulates the core depends on the merged extraction, which is
       rebuilt when the layout script or the merge changes.
     - ``make lo_range`` in a fresh clone built the extraction first (2026-12-20).
   * - DR36
     - The model read each path with the LO frozen and predicted about 51 dB of HR3 at mid-code,
       where the chain read 34.1 dB, so its statistics and LO-range curves did not describe the
       circuit. The paths interact through the summing node, which no frozen block bench sees.
     - major
     - The model treats a quadrature as a linear periodically time-varying network over the
       sidebands n fLO + f_IF, with each path's Norton data at its quad, the switch conductance
       against gate voltage, the LO gates over one period and the summing node's admittance, all
       from block benches at the bench's corner.
     - Row ``residual_agreement`` (the complex third residual within 0.98e-3 of the model's own
       32-cycle chain run, 60 dB) at every corner, with the fifth beside it.
       ``tests/test_harmonic_transfer.py``: frozen-LO folding, a resistive path, and a capacitive
       path against ``tests/switched_reference.py``.
   * - DR37
     - The trim solved with ideal steps at -135 and +135 degrees, but the paths' interaction turns
       and scales them: the model reads the early step at 63 degrees and 0.89 of its ideal length
       at tt.
     - minor
     - The trim bench, ``trim_hold`` and ``lo_range`` solve with the step table
       ``model/trim_steps.json``, which ``make steps`` writes from a named model run, and the
       datasheet tables it.
     - Rows ``step_table_length`` (5%) and ``step_table_angle`` (3 degrees) compare the table with
       the model's steps from fresh block data at every corner.
   * - DR38
     - The rejection came from the trim. The nominal chain read HR3 of 34.1 dB at mid-code, and the
       trim spent seven steps on each outer path, which cost HR5 and IRR after trim and made the
       codes depend on the LO frequency.
     - major
     - The outer paths have 51 and 38 fixed fingers, and each center quad input carries 44 fF, so
       the charge that the paths' capacitance shares with the summing node cancels at the third
       and fifth harmonics at mid-code.
     - ``chain`` at every corner (HR3 and HR5 at mid-code), ``trim`` (codes at the ten samples),
       ``lo_range`` outside CI.
   * - DR39
     - The chain's 10 ps step leaves about 5e-4 of error in the third residual, half the model's
       agreement limit, so a model that agrees with the circuit could miss the row.
     - minor
     - The model's agreement run takes 5 ps, which agrees with a 2.5 ps run within 4e-5.
     - ``residual_agreement``.
   * - DR40
     - A session run at ss_hot stopped on "Warning: singular matrix" in the operating point,
       although ngspice finished it by gmin stepping, because the LO's dynamic nodes float there.
     - minor
     - The session passes that warning where gmin or source stepping completes in the same output.
     - The model bench at ss_hot.
   * - DR41
     - With the residual cancelled at tt, the slow corners read HR3 near 45 dB at mid-code in the
       model, because the LO's center lines switched about 3 ps ahead of the outer lines there:
       the retiming outputs followed the data arrival, the clock edges moved with the counter
       state, and the buffers were matched at tt only.
     - major
     - The retiming flip-flops bleed their evaluate node, the counter has its own clock inverter,
       and the outer buffers are a 12/17 copy of the center chain with loaded dummies and padding
       on the center lines. The late path's one extra finger then centres the residual between
       the slow and the fast corners.
     - ``chain`` at every corner (HR3 and HR5 at mid-code), ``lo_timing`` outside CI, and the
       ``lo_skew`` row of ``signoff/pending`` for the 1.23 ps left at ss_cold.
   * - DR42
     - The ten mismatch samples read image rejection down to 40 dB after trim, and the I/Q gain
       mismatch came mostly from the TIA feedback resistors: one 1 x 7.6 um rppd body carries a
       0.68% sigma, which put 0.72% on the Q/I gain ratio through the two TIAs.
     - major
     - The feedback resistors are 4 x 30.94 um, 16 times the area at the same 2.02 kohm, which
       leaves 0.17% through the TIAs; the loop margins and the IF response are unchanged within
       0.1 degree and 0.01 dB at the four corners.
     - ``trim`` (``irr_pre_db`` and ``irr_post_db`` at ten samples), ``tia_loop``, ``tia_ac``.
   * - DR43
     - The merged extraction makes each path's fixed fingers one instance, and the kit draws the
       width and length offsets once per instance (DR33), so the samples read a 0.555% sigma of
       the transconductors' Q/I gain ratio where one instance a finger reads 0.233%.
     - minor
     - The trim bench splits each transconductor device into parallel groups of at most 16
       fingers (0.350%), for about 14% more CPU time in its chain runs. The circuit is unchanged
       and the samples stay pessimistic.
     - ``tests/test_finger_groups.py``: the groups keep the merged sizes, only the devices on the
       RAW outputs of the core are split, and unreadable netlists fail. ``trim``.
   * - DR44
     - ``gm_match``, ``gm_path`` and ``startup`` still counted 44 fixed fingers (410 PMOS at
       mid-code) after the outer paths became 51 and 38.
     - minor
     - Each takes the counts of the cells (412 PMOS at mid-code).
     - ``gm_match`` and ``gm_path`` with ``--schematic`` at tt (nominal finger ratio 1), ``startup``.
   * - DR45
     - A path's third-harmonic current is a third of its fundamental, so a quadrature's trim of
       its third residual r moves its gain by about 3|r|, and I and Q trimmed to different codes
       leave with gains apart by up to about 1%: the ten samples read 46.9 dB of image rejection at
       mid-code and 42.2 dB after trim at worst (CI run of commit 42d901b).
     - major
     - None in this version. The datasheet states the cost, and ``irr_post_samples`` in
       ``signoff/pending`` holds the 50 dB aim, which needs about 56 dB of HR3 at mid-code on every
       sample or a gain trim between I and Q.
     - ``trim`` (``irr_pre_db`` and ``irr_post_db`` at ten samples).
   * - DR46
     - ``settle_floor`` reads its guard bin 1 on a chain run with all three tones, and the RF
       third-order products 2 f1 - f3 and 2 f3 - f5 fall one bin under and over fLO, so on IF bin 1.
       At ss_hot they set the Q figure (75.4 dB, against 82.5 dB with the wanted tone alone), and
       at ss_hot_bcs they miss the limit (72.5 dB, against 83.7 dB).
     - minor
     - The row keeps the products in its reading and its text says so. The crossed corner stays
       on ``signoff/pending`` (``crossing_floor_ss_hot_bcs``) until the tone plan keeps third-order
       products off the guard bins or the floor is read without the harmonic tones.
     - Development runs of the chain deck at ss_hot and ss_hot_bcs: a later window and runs with
       the harmonic tones removed (2026-12-21).
