Design review
=============

Two readings of the plan of ``bpamp``, with hand calculations, found the cases below. The table keeps each finding with the
fix that the design carries and the test or run that covers it. Where no test exists yet, the row of
``signoff/pending`` that holds the finding is named. Figures name the run that made them; the unit-cell runs are
described in the unit-cell guide (``doc/unit_cells.rst``). The class-A unit, its benches ``gm_unit`` and
``gm_offset`` and ``outputtanksizer handcalc``, which some rows below name, were retired after the large-signal study.
"Large-signal study of the unit" names the commit at which you can still find them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - DR1
     - A 15 MHz coupling corner puts about 4 pi f_hp C_A = 1.1 mS on node A, so the gain falls to 11.6 dB and band 1
       lands 10 % high; the coupling sections also make a low-frequency peak.
     - high
     - The unit biases each gate through a 120 kohm rppd with a 1.02 pF cap_cmim: 1.18 MHz at tt and 1.44 MHz with
       both 10 % low, by the hand calculation. The ``ac`` bench looks for f_BP only between 0.45 and 1.8 times
       n x 125 MHz. The model carries the coupling network through the unit's measured admittances and reports its
       share at A: 0.17 mS in band 1 and 0.51 mS in band 7 at tt (doc/amplifier.rst).
     - ``tests/test_passives.py`` (the bias resistor simulated at 120 kohm within 2 %), ``tests/test_model.py`` (the
       coupling term against an .ac run at one point within 3 %, and by hand at resonance), the item
       predicted_bandwidth/schematic (within 0.7 % at tt in the ``signoff run`` of 2026-12-23); the rows
       predicted_bandwidth, gain, bandwidth and fbp_error are pending under ``bpamp:spec:*`` until the core is laid
       out.
   * - DR2
     - The output conductance of n units, with A0 about 20, adds 2 f_BP/A0 to the bandwidth, so band 7 reaches
       212 MHz and 8.9 dB.
     - high
     - Per-band losses in the model and a negative-gm pair in each unit. The first class-A unit had A0 = 12.1 to
       14.9, below the plan's 20. The chosen class-AB unit has A0 = 23.6 to 29.8 (signoff row ``unit_a0``) and its
       load cells' cross-coupled pairs are the negative-gm pairs.
     - The model's per-band losses, held to ngspice by the items predicted_gain/schematic and
       predicted_bandwidth/schematic at tt (within 1.3 % and 0.7 %); rows bandwidth and gain and the ring-down bench,
       pending under
       ``bpamp:spec:bandwidth``, ``bpamp:spec:gain`` and ``outputtanksizer:bench:ringdown``.
   * - DR3
     - At 50 mV rms in band 7 the inductor current is 5 mA peak a side, so a class-A G_m2 needs a 12 to 15 mA tail,
       and a design that passes at ff_cold takes about 32 mA at ss_hot.
     - high
     - The sizing search over all three corners, with a class-AB transconductor tried before layout, or the row
       recorded out of reach after three attempts. The second review's case 2 below adds G_m1's drive.
     - The tran bench and the rows input_compression and supply_current, pending under
       ``bpamp:spec:input_compression``, ``bpamp:spec:supply_current`` and
       ``outputtanksizer:miss:class_a_current_budget``.
   * - DR4
     - A self-biased centre-tap load puts A at 0.55 V at ss_hot, which leaves the pairs in triode on the signal peaks.
     - high
     - Loads with common-mode feedback hold A and B near 0.68 V. The unit is designed for its drains at 0.68 V and
       its sources at 0.30 V, with the tails at V_DS = 0.30 V against a V_dsat of 0.20 V at tt
       (``outputtanksizer handcalc``). The core holds A and B at 0.59 to 0.60 V with a transistor-level CMFB
       amplifier per node pair on the units' PMOS lines. The sizing checks the common-gate stack at ss_hot under the
       band-7 swing at 50 mV rms input, and its margins are 24 mV for the sink and 23 mV for the common-gate device.
     - The headroom check of ``outputtanksizer size``; the row input_compression is pending under
       ``bpamp:spec:input_compression``.
   * - DR5
     - 0.70 to 1.40 in 31 linear steps gives 3.2 to 4.8 % steps at the low end, and ff_cold lands near code 4 with
       band 1 at -5.6 %.
     - medium
     - A window budget in place of the step rule, K chosen away from the coarsest codes, an optional per-band code
       offset, and the untrimmed runs at the design code.
     - Rows fbp_error, fbp_error_mismatch, trim_convergence and dac_monotonic, and the calibration tests, pending
       under ``bpamp:spec:*`` and ``outputtanksizer:flow:calibration``.
   * - DR6
     - An off unit loses 20 to 60 fF of gate capacitance, which moves band 7 by 1.7 to 4 % against band 4 at
       C_B = C_A/4.
     - medium
     - The coupling capacitors sit inside each unit, so every cell has them in proportion to its units, and the unit
       runs at C_B/C_A = 1. The on and off gate capacitance of every device comes from the gm/ID tables
       (doc/gmid_tables.rst), whose off-state lookup is compared with a direct operating point in tests/test_gmid.py.
     - The model sums the on and off admittances of every unit (doc/amplifier.rst); item predicted_fbp/schematic,
       within 1.0 % at tt; rows predicted_fbp and fbp_error pending under ``bpamp:spec:*`` until the core is laid
       out.
   * - DR7
     - Every bench starts from .op, which finds the conducting state of a constant-gm loop without its start-up
       branch, and band 0 left 4.5 mA and a low-pass path on.
     - medium
     - A power-up bench from a supply ramp with uic at every corner, the fault startup_removed and a real pd pin.
       The second review's case 3 below adds a restart from pd with the supply held up.
     - Pending under ``outputtanksizer:bench:powerup`` and ``outputtanksizer:fault:startup_removed``.
   * - DR8
     - With 8 degrees of net loop lag in band 7 the tank oscillates, and .ac shows the same magnitude for poles
       mirrored into the right half-plane.
     - medium
     - A ring-down bench in bands 1 and 7 at every corner.
     - Pending under ``outputtanksizer:bench:ringdown``.
   * - DR9
     - Noise currents at B reach A multiplied by (C_A/C_B)^2, about 19.7 dB in band 7 at C_B = C_A/4.
     - medium, stretch
     - C_B/C_A is searched against noise and current together. The unit runs at C_B/C_A = 1, the plan's lower-noise
       end, at the cost of current (case 2 below).
     - The stretch row noise_figure, printed but not measured until the noise bench exists.
   * - DR10
     - The tran bench makes 120,000 to 245,000 time steps, which fits in 60 minutes on two cores only below 20 to
       40 ms a step on the extracted netlist.
     - medium
     - One step on the extracted ``unit_ab`` costs 3.7 to 5.4 ms in one ngspice thread (``outputtanksizer steptime``,
       808 points in 2.98 to 4.34 s over three runs), against 2.8 to 3.5 ms on the first unit. A band-7 core of
       seven units is expected at 30 to 40 ms a step, so the tran bench must search the amplitude and count periods
       by the settling of the tank.
     - ``outputtanksizer steptime`` and its tests; the CI time printed by ``.ci/run``; the tran bench is pending
       under ``bpamp:spec:input_compression``.

Second review
-------------

All four cases held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - case
     - failing case
     - run and result
     - state
   * - 1
     - Node B has no differential DC path once the gyrator is AC-coupled, so a pair's offset reaches B with a DC gain
       of about 60 and uses up the 70 mV of headroom.
     - The signoff stretch row ``unit_offset``, then on the class-A unit's ``gm_offset`` bench (10 mismatch samples
       at tt), gave a standard deviation of 2.60 mV for the unit's input offset. With the plan's gain of 60 that is
       78 mV a side at one sigma, more than the headroom.
     - Still open. With the class-AB unit and its AC-coupled load cells, B has no differential DC path either: the
       study's offset bench gives 27.6 mV (band 1) and 14.0 mV (band 7) at one sigma across B for the chosen unit
       ("Large-signal study of the unit"), and 38.3 and 16.0 mV on the extracted units ("Unit cells"; the signoff rows
       ``study_node_b_offset_b1`` and ``_b7`` last ran on 2026-12-23). Listed as ``outputtanksizer:miss:node_b_offset``.
   * - 2
     - The class-A budget leaves out the current with which G_m1 drives C_B, so band 7 needs about 27 mA at tt.
     - ``outputtanksizer bench gm_unit`` gives 0.947 mA a side at tt, 1.89 mA a transconductor. Band 7 has seven
       units of two transconductors, 26.5 mA at tt before the common-gate stage, the negative-gm pairs and the bias.
       The unit runs at C_B/C_A = 1, so G_m1 equals G_m2 here and the case is worse than the plan's 0.5 ratio.
     - Replaced by the large-signal study, which measured the class-A unit at 33.1 mA in band 7 at tt and 39.7 mA at
       ss_hot and chose the class-AB unit at 21.0 mA at ss_hot. Its band-7 compression stays open as
       ``outputtanksizer:miss:unit_band7_compression``. The extracted unit adds 167 fF a side to A and B, so the
       study's band-7 tank on extracted units needs 26.9 mA at tt (``outputtanksizer:miss:unit_extracted_capacitance``).
   * - 3
     - Nothing tests pd with the supply already up: an edge-triggered start-up branch stays dead after pd, and a
       level-sensing one keeps drawing current with pd high.
     - No run: the reference and its start-up branch are not built.
     - Not built yet. Rule for them: the start-up branch is gated by pd, and the power-up bench, after settling at
       every corner, raises pd and bounds the supply current, then lowers pd with vdd held and requires the normal
       operating point. Added to the row ``outputtanksizer:bench:powerup``.
   * - 4
     - A band-4 code near 30 plus a per-band offset of the decoder wraps past 5 bits, so band 7 gets the lowest
       current after a trim that reports convergence.
     - No run: the decoder and the calibration are not built.
     - Not built yet. Rule for them: the decoder saturates at codes 0 and 31, and the calibration reports
       convergence only if the band-4 code plus the offset of every band stays within 1 to 30. Added to the row
       ``outputtanksizer:flow:calibration``.

Second round: the unit after its first runs
-------------------------------------------

The figures name the study run of 2026-12-23 in ``doc/large_signal_study.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - DR11
     - The class-A unit loses 7 % of G_m at 100 mV and 15 % at 150 mV differential peak.
     - high
     - The study measured it: 3.5 % at 60 to 82 mV peak, 1.9 to 2.7 mS/mA, and 33 to 40 mA for band 7. The class-AB
       unit holds 3.5 % to 427 mV or more at 5.8 to 9.6 mS/mA and is chosen. Its band-7 compression is 40.1 to
       43.2 mV on the schematic, set by the loss of the load cells rather than by the transconductors.
     - The study's linearity and tank benches, signoff row ``study_gm_change_400mv`` and ``outputtanksizer study``
       (the tank's rows left the sign-off run on 2026-12-24, ``outputtanksizer:miss:study_tank_reads_high``); the open
       compression is ``outputtanksizer:miss:unit_band7_compression``.
   * - DR12
     - Tail-less transconductors latch in common mode unless g_cmA g_cmB > G_1 G_2.
     - high
     - Load cells of 1.5 times G_m give a loop ratio of 2.5 to 2.6 on the unit bench, and every kick decays. With cells
       of 0.85 times (ratio 0.89) the common-mode kick does not decay (1.31); with 1.05 times (ratio 1.30) it decays.
     - ``tests/test_study.py`` (the failing and the passing load size), the kick bench of ``outputtanksizer study``
       and ``outputtanksizer levers``; the signoff rows ``study_cm_decay_b1`` and ``study_cm_decay_b7`` on the
       extracted units last ran on 2026-12-23 (``outputtanksizer:miss:study_tank_reads_high``).
   * - DR13
     - Two circuits would set the DC level of A and B.
     - high
     - The load cells are AC-coupled, so only the PMOS gate lines set the level. The core's CMFB amplifiers drive
       them against the reference ``vcm``, which the bench feeds at 0.6 V.
     - The headroom check of ``outputtanksizer size`` for the common-gate stack; the window of the reference at each
       corner is pending under ``outputtanksizer:flow:sizing``.
   * - DR14
     - Self-biased load cells lose the common-mode condition at ss_hot.
     - high
     - The load cells share the unit's lines, so their gm follows G_m: the loop ratio holds and the kicks decay at
       all three corners. The lines come from a bench-only reference in the study.
     - The kick bench at three corners; the bias lines are pending under ``outputtanksizer:flow:calibration``.
   * - DR15
     - Off units' cross-coupled cells latch B in band 1, and pd leaves current on.
     - high
     - Every line of ``unit_ab`` is pulled to its rail by en and by pd, and the cross-coupled cells are AC-coupled.
       The band-1 kicks decay (0.0058 to 0.017) and the node-B offset stays at 27.6 mV across B at one sigma.
     - The kick and offset benches in band 1; the pd current is pending under ``outputtanksizer:bench:powerup``.
   * - DR16
     - The class-AB gates move f_BP with the band.
     - high
     - Each coupled gate node carries a dummy gate of the other type. A unit's capacitance changes by 1.0 to 1.6 %
       between on and off, where the class-A unit's changes by 18 %, and f_BP7/f_BP1 is 6.85 to 7.00 after the
       band-4 trim.
     - The unit and tank benches; the item ``predicted_fbp/schematic``; the row ``fbp_error`` under
       ``bpamp:spec:fbp_error``.
   * - DR17
     - Gate-drain feed-forward grows as n squared.
     - high
     - Each transconductor carries half-width off devices from each gate to the opposite output. Without them
       (candidate ``ab_050_plain``) the band-7 gain is 0.4 to 0.7 dB lower and f_BP7/f_BP1 0.4 to 0.5 % higher than
       with them.
     - The model's loss at A reflected from B, which falls from 0.63 mS in band 4 to 0.05 mS in band 7 at tt as
       the residue grows as n squared; the predict rows on the schematic.

Third round: band-7 compression after the study
-----------------------------------------------

The schematic figures name ``outputtanksizer core --bench tran`` of 2026-12-23 (doc/amplifier.rst, "Compression on
the schematic"), the unit figures ``outputtanksizer unitdf`` and the lever figures ``outputtanksizer levers`` of the
same day ("Large-signal study of the unit").

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - DR18
     - Band 7 at ss_hot cannot reach 12 dB and 50 mV together with the levers named so far. The 1 dB point scales
       as the tank conductance to the power 1.5, so the study's 43.1 mV at 9.0 dB would be about 26 mV at 12 dB.
     - high
     - Open. After the band-4 trim the schematic core compresses at 31.3 mV in band 7 at ss_hot with 13.9 dB, 43.4 mV
       at 12 dB, so a factor of 1.33 is missing there, where the review estimated 3.5 for the extracted core. The
       cross-coupled devices on their own lines at a 0.44 V NMOS line with a margin of 1.0 give a share of 3.32
       (67.6 mV at 12.9 dB, 15.4 mA), and at 0.47 V with a margin of 1.15 a share of 1.89. The margin alone gives
       1.10, the PMOS share 1.19 at most, the split 1.12 and the common-mode level 1.05. No lever is in the design
       yet, because the I_Q lines, the margin at ff_cold and the extracted unit are open.
     - The ``unit_df`` bench at tt, ss_hot and ff_cold (``outputtanksizer unitdf``; on the extracted unit it is the miss ``unit_df_extracted``), the core's ``tran``
       bench (item input_compression/schematic, row ``bpamp:spec:input_compression/schematic``) and the lever table.
   * - DR19
     - A fixed loss compensation cannot hold the band-7 gain over the corners, because the losses follow I_D and the
       compensation follows g_m.
     - high
     - Open. After the band-4 trim the schematic core gives 16.3, 13.9 and 18.0 dB in band 7 at tt, ss_hot and
       ff_cold. The cross-coupled part on lines of its own is measured as a lever; the I_Q code that sets it per
       corner and its calibration are not built.
     - The stretch row ``compression_gain`` at three corners; the I_Q code is pending under
       ``outputtanksizer:flow:calibration``.
   * - DR20
     - The split of G takes the band-7 current over 25 mA at ss_hot once the common-gate stage is counted.
     - high
     - Open. At the core's C_B/C_A of 1 the split is the identity, and at the schematic totals (0.74) it draws
       20.5 mA in band 7 at ss_hot against 20.1 mA. A margin of 1.15 saves 2.0 mA at ss_hot with a loop ratio of 1.62
       and decaying kicks. At 0.90 the common-mode kick grows at ff_cold, and ``margin_085`` (loop ratio 0.90 to
       0.93) is kept as the failing case, whose kick grows at ss_hot and ff_cold.
     - The row supply_current (item supply_current/schematic, untrimmed), the stretch row
       ``supply_current_trimmed`` from the ``tran`` bench after the trim, and the margin levers with their loop ratio
       and kick at ss_hot and ff_cold.
   * - DR21
     - The study's tank is driven by v_in / 95 ohm at every corner, while the common-gate g_m follows its corner.
     - medium
     - Fixed. The core's ``ac`` and ``tran`` benches drive the tank through the common-gate stage from voltage
       sources, so R_IN takes its own value at every corner.
     - The ``ac`` and ``tran`` benches at three corners (items gain/schematic, input_resistance/schematic and
       input_compression/schematic).
   * - DR22
     - A compression model fed by a probe that holds one node pair misses the coupling between A and B and passes a
       unit that fails.
     - medium
     - Fixed in the model. ``unit_df`` drives both node pairs at the gyrator's ratio and quadrature, and its
       one-pair run reads 0.13 mS more per unit at A at every corner. With the rest of the core from the sizing
       model, the compression model gives the core's band-7 P1dB within +6.9, +13.2 and -15.6 % at tt, ss_hot and
       ff_cold before calibration, and kappa comes to 0.90, 1.07 and 0.68.
     - The one-pair run of ``unit_df`` beside the joint drive, ``outputtanksizer compression`` at three corners, and
       ``tests/test_compression.py`` with the model's band-7 P1dB against the core's ``tran`` at tt within 15 %.

Fifth round: the core's tran bench in steady state
--------------------------------------------------

The figures name ``outputtanksizer core --bench tran`` of 2026-12-24 and the records of ``outputtanksizer steady``
(doc/amplifier.rst, "Compression on the schematic").

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - DR28
     - A steady state reached by simulated time does not fit CI: four gate time constants at 40 points a period over
       21 runs of several steps would take 8 to 10 hours on 2 cores.
     - high
     - Fixed. Each step starts from the charge balance that short runs and two operating points give: the mean
       voltages of the coupled gates, the nodes of A and B, the CMFB lines and the pins, with the rectified currents
       injected, and each gate's charge shift. The CMFB lines are part of the balance, as the 8 us run of the review
       showed. Three judged steps make a run (the reference and two around the point).
     - ``tests/test_core_tran.py``: the bench's 1 dB point at tt in band 7 against long runs of 4 us from t = 0
       within 0.5 mV, and the slow nodes of the bench's step at the point against the long run within 1 mV in bands 1
       and 7 (records of ``outputtanksizer steady``); the CI time printed by ``.ci/run``.
   * - DR29
     - The bench's 1 uF input coupling hides the common-gate stage's rectification behind a 64 us time constant.
     - high
     - Fixed. The bench drives the pins from 50 ohm a side through 1 nF, a time constant of about 98 ns at tt, below
       the units' gates, and a corner of 1.6 MHz; the pins' mean voltage is part of the charge balance. The
       steady state does not depend on the capacitor. The guide states that the row holds for an AC-coupled input in
       steady state.
     - The bench in bands 1 to 7 at three corners (item input_compression/schematic) and the long runs at tt; the
       pins' time constant against a hand figure in ``tests/test_core_tran.py``.
   * - DR30
     - A settle count shown at one corner under-settles another, and two windows 5 ns apart pass a step that still
       drifts.
     - medium
     - Fixed. The windows of a judged step lie one slow time constant apart, the largest of every coupled gate's and
       the pins' time constants, measured by an .ac run at that corner in the same deck. The post step fails a step
       whose gain moves more than 0.01 dB or a slow node more than 5 mV between them. The common-gate gates moved
       from 120 to 60 kohm, so that their 254 ns no longer set the gap.
     - ``tests/test_core_tran.py``: a step just past each settling limit fails and one just within passes, the gates'
       time constant against R times C within 15 %.

Fifth round: the order of the package
-------------------------------------

The module order is the table of the README, section "Code", and ``tests/test_imports.py`` reads it from there.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - DR31
     - The search and the calibration must run the core, benches and describing, but sizing sat below core, which
       read the design through sizing, so sizing, describing, benches, core and sizing formed a circle.
     - medium
     - Fixed. ``design_file`` (rank 10) holds the design file's reader and writer and the unit of a design, and core
       (rank 14) renders and runs the core without sizing. sizing (17) and calibrate (18) rank above core, benches
       and describing.
     - ``tests/test_imports.py``: the package's import graph, with imports inside functions, has no circle and no
       import of the same or a higher rank.
   * - DR32
     - A layer table with rows of several modules cannot be tested: a test that forbids imports inside a row fails
       at once, and one that allows them passes the study and describing circle.
     - medium
     - Fixed. Every module has its own rank in a total order. The unit admittance type and the count of units a band
       stay in model (8) below ``unit_cell`` (9), which takes the choices reader, the unit's rules and netlists and
       the admittance measurement from sizing and study. The bands and the trim band moved to targets (2), and the
       waveform measurements to ``waveforms`` (12).
     - ``tests/test_imports.py``: made-up packages with a circle, with an upward import and with an import of the
       same rank fail and name the pair, one in order passes, and a file that does not parse fails.
   * - DR33
     - One-device line switches stopped conducting near the trimmed lines at ss_hot and at ss, 1.08 V, -40 C,
       leaving lines off level after a power-up or band change.
     - high
     - Fixed: transmission gates.
     - rows ``startup_*``, ``tests/test_startup.py``

Found while building the unit
-----------------------------

The extracted unit with 5.4 pF on each node resonates at 93.6 MHz at tt (signoff row ``unit_f0``), not at the
125 MHz of band 1. The hand calculation aimed the transconductor at G_m = 2 pi 125 MHz x 5.4 pF and left out the
coupling ratio, 0.80 after extraction (row ``unit_coupling``), and the capacitance that the cell adds to each node. The
sizing model of the next issue takes both from simulation. Listed as ``outputtanksizer:miss:unit_band1_frequency``.
