Large-signal study of the unit
==============================

The first unit of ``bpamp`` is a class-A pair, and it cannot hold its G_m at the swing that band 7 reaches at the
compression point. This study compares it with a complementary class-AB unit with load cells and with a mixed unit, on
the same schematic-level benches at tt, ss_hot and ff_cold, and chooses the unit that the layout and the core are built
on. The chosen unit is the class-AB unit at C_B/C_A = 0.5 (candidate ``ab_050_share``). No candidate meets both band-7
compression (50 mV rms) and the supply current (25 mA in all) at every corner, so the rows that stay open are listed at
the end.

Every figure below comes from one run of ``outputtanksizer study --workers 4`` on 2026-12-23, with every finger on
the 5 nm grid: 285 ngspice runs and 11 unit runs on 4 workers in 2027 s. The run judges the kick decay from each kick
run's waveforms with the same classifier as the kick post step (``outputtanksizer post kick``). It writes
``build/study/results.json`` and prints the table that this page reproduces. The runs are deterministic, so the same
command gives the same figures.

The ``class_a`` and ``mixed_050`` candidates, their templates and the ``outputtanksizer handcalc`` command that sized
the class-A unit left the tool after that run. Their figures stay on this page, and you can find the tool that made
them at commit f76f29b21013a6dd0f6b2cac02411c9b401c98a7. ``outputtanksizer study`` now runs only the class-AB
candidates.

The candidates
--------------

All candidates place seven units between the node pairs A and B, as band 7 of the core does: a cell of 1, a cell of 2
and a cell of 4 units on the enables ``en1``, ``en2`` and ``en4``.

.. list-table::
   :header-rows: 1

   * - candidate
     - unit
     - C_B/C_A
     - notes
   * - ``class_a``
     - the drawn ``ai_unit`` of two ``gm_unit`` (triode-degenerated NMOS pairs)
     - 1
     - sized by ``outputtanksizer handcalc``, retired after this run
   * - ``ab_100``, ``ab_050``
     - ``unit_ab``, complementary transconductors with load cells
     - 1, 0.5
     - load cells with a diode-connected share of 0.47
   * - ``ab_100_share``, ``ab_050_share``
     - ``unit_ab``
     - 1, 0.5
     - diode-connected share 0.465 and 0.477, set for about 13 dB of band-7 gain at tt
   * - ``ab_050_share495``
     - ``unit_ab``
     - 0.5
     - diode-connected share 0.495, a smaller negative remainder
   * - ``ab_050_plain``
     - ``unit_ab`` without the neutralization devices
     - 0.5
     - diode-connected share 0.477
   * - ``ab_035``
     - ``unit_ab``
     - 0.35
     - not simulated: seven units bring 1.90 pF to B, more than C_B = 1.89 pF
   * - ``mixed_050``
     - ``unit_mixed``, a tailed G_m1 and a complementary G_m2, no load cells
     - 0.5
     - beta = 2, so G_2 = 2 omega C_A and G_1 = omega C_B / 2, retired after this run

The sizes follow from ``design/study.toml`` and the gm/ID tables at tt. The widths are set for the design G_m
(2 pi 125 MHz sqrt(C_A C_B) over an expected coupling ratio of 0.93) at an NMOS gate bias of 0.52 V. C_A is 5.4 pF a
side in every candidate. The tank capacitors are C_A and C_B less the capacitance of seven units, which the unit bench
measures first.

Each width is rounded to 50 nm. Where its fingers would then fall off the kit's 5 nm grid, it is moved to the nearest
multiple of the finger count times 5 nm (a tie goes up), because the layout places every finger as its own PCell. The
main PMOS of ``ab_050_share``, for example, moves from 18.35 to 18.36 um in four fingers.

Class-AB unit
~~~~~~~~~~~~~

The transconductor ``gm_ab`` is a pseudo-differential inverter pair: an NMOS and a PMOS a side with their sources on the
rails and their drains on the output, L = 0.28 um and the PMOS twice the NMOS width. Each gate is AC-coupled from its node
through a 26 um square ``cap_cmim`` and biased through a 120 kohm ``rppd`` from its own line, so the NMOS and PMOS gates
of one side sit on separate nodes.

The unit ``unit_ab`` holds G_m1 (from A to B, outputs crossed), G_m2 (from B to A) and a load cell at each node pair.
A load cell is a diode-connected inverter on each side and a cross-coupled pair of inverters, with their gates coupled
from the node they load. The load NMOS gates share the coupled NMOS gate node of the transconductor that reads the same
node, and the load PMOS gates have their own coupled node on the PMOS line of the node they drive. The lines are:

.. list-table::
   :header-rows: 1

   * - line
     - feeds
   * - ``vbn``
     - every NMOS gate of the unit
   * - ``vbpa``
     - the PMOS gates of the devices whose drains are on A (G_m2 and the load cell at A)
   * - ``vbpb``
     - the PMOS gates of the devices whose drains are on B (G_m1 and the load cell at B)

The load cells are sized for a common-mode conductance of 1.5 times the driving G_m. Their differential remainder,
diode-connected minus cross-coupled, is the loss compensation.

Each transconductor carries neutralization devices: for every NMOS and PMOS, a device of half its width with its gate
on the same gate node and its source and drain on the opposite output, which stays off and couples only its overlap.
Each coupled gate node also carries a dummy gate of the other type, 0.55 times the gate area of its node: a PMOS on the
NMOS gate nodes with its source and drain on ``off``, an NMOS on the PMOS gate nodes with its source and drain on ``on``.
The dummy is inverted when the unit is off and depleted when it is on, so it stands in for the gate capacitance that an
off unit loses.

The unit is switched at its lines only. ``on`` is ``en`` and not ``pd``, made by an inverter and a NOR gate in the
unit. When the unit is on, an NMOS switch passes ``vbn`` and PMOS switches pass ``vbpa`` and ``vbpb`` to the unit's
own lines. When it is off, the NMOS line is pulled to vss and the PMOS lines to vdd. No switch sits in the signal path.

Mixed unit
~~~~~~~~~~

``unit_mixed`` has a complementary G_m2 sized for beta omega C_A and a G_m1 that is an NMOS pair with a tail sink a side
and an ``rppd`` between the sources (N = 4, 0.45 mA a side). PMOS sources feed B, with their gates on the midpoint of
two 20 kohm ``rppd`` resistors across B, so that they act as a diode for the common mode of B and as current sources
for the differential signal. It has no load cells.

Bench-only elements
-------------------

The bias lines and the common-mode feedback of A and B are not designed yet. In this study they come from the benches:

- ``vbn`` is the gate of a replica of the main NMOS fed by an ideal current. The trim sets that current. For the
  mixed unit it also set the G_m1 tail current in proportion.
- ``vbpa`` and ``vbpb`` are the outputs of ideal integrators of the node pair's common mode against 0.6 V (1 mS into
  10 nF), so they set the DC level and are frozen over the transients.
- The class-A unit had no PMOS sources in its cell. Ideal current sources controlled by the same integrators fed A and
  B, and an ideal common-mode conductance of 50 mS a side held its common mode, because its tailed pairs latch without
  a fast loop (common-mode loop ratio 0.043 on the unit bench).
- The mixed unit's G_m1 gate line was a fixed source at the pair's gate voltage.
- The drive is a differential current i_in = v_in / R_IN with R_IN = 95 ohm, which stands for the common-gate stage.
- R_L is one 454 ohm ``rppd`` across A, so it adds no common-mode conductance, and C_A and C_B are ``cap_cmim``.

The benches
-----------

Every bench is a Jinja2 template under ``outputtanksizer/templates/study`` and runs with the kit's ``.spiceinit``, one
thread a run. Grids and amplitudes are fixed by count.

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
   * - unit
     - one unit at its design bias with A and B held by voltage sources. At 125 MHz it gives the capacitance of the
       unit at A and at B, on and off, and its transadmittances. At 20 MHz it gives the common-mode conductances g_cmA and
       g_cmB and the common-mode transadmittances, and prints the ratio g_cmA g_cmB / (G_1cm G_2cm), which must exceed 1.
   * - linearity
     - one transconductor with its gates driven directly at the bias that gives the design G_m (the PMOS gate balanced
       so that the outputs draw no DC current). An angle is swept over 256 points of a period at 11 amplitudes from 2 to
       600 mV differential peak, and G_m is the fundamental of the output current over the input peak.
   * - tank
     - the seven units with the tank. The reference current is first set so that band 4 lies at 500 MHz, which
       stands for the trim. In the band under test, .op gives the supply current of the units, .ac gives f_BP (zero
       phase of the differential impedance), the gain Z(f_BP) / R_IN and the -3 dB bandwidth, and .tran at f_BP gives
       the gain of the fundamental over whole periods after 30 ns, at input amplitudes of 10, 25, 40, 55, 70, 85, 100
       and 120 mV rms. The steps stop after the first amplitude whose gain is 1 dB below that at 10 mV. The 1 dB
       compression point is interpolated in the logarithm of the amplitude.
   * - kick
     - after the same trim, 1 mA for 0.3 ns into both sides of A (common mode) and then into A+ and out of A-
       (differential), 80 ns each, with at least 32 time steps a period of the band. The time from 2.5 to 80 ns is split into four equal windows, and the decay figure is
       the largest deviation of A from its value before the kick in the last window over that in the first. A figure
       of 0.5 or more is a sustained response and above 1.5 a growing one. Both fail.
   * - offset_b
     - after the same trim, the differential DC at B in band 1 and band 7 with the kit's mismatch models, seeds 1 to 10,
       at tt.

The tank bench's 1 dB point is not a steady-state figure. It takes its 10 mV step as the small-signal reference and
measures 30 ns after each step starts, while the units' gate couplings settle with 139 ns and the bench's
common-mode integrators more slowly still. ``outputtanksizer study --tank-check`` runs the design's unit in this tank
at tt in band 7 on the schematic, once as the bench does and once as long runs of 4 us from t = 0 at a 2 mV
reference and at 0.62 to 0.86 times the bench's point, and writes ``tests/cases/study_tank_check_tt_b7.json``. On
2026-12-24 the bench gave 18.02 mV and the long runs 11.65 mV. The bench's 10 mV reference (18.81 dB) lay 0.41 dB
below the long run at 2 mV (19.22 dB), and at 12.6 mV the gain after 3 us was still 0.19 dB above the gain after
4 us, so the tank's steady-state point lies below 11.65 mV. The compression figures below and in "After extraction"
therefore read at least 1.5 times high, and the bench left the sign-off run (``signoff/pending``,
``outputtanksizer:miss:study_tank_reads_high``). The core's ``tran`` bench, which reaches steady state, judges the row
input_compression (the amplifier guide, "Compression on the schematic").

Results
-------

G_m/mA is the small-signal G_m of one transconductor over its supply current, at the design G_m. The 3.5 % column is
the differential peak at which G_m leaves its small-signal value by 3.5 %, with d for a drop and r for a rise. "none"
means that it stays within 3.5 % up to 600 mV. For the mixed unit the weaker of G_m1 and G_m2 is shown. Compression is
the 1 dB point of the tank as the equivalent differential input in mV rms; ">120" means that the gain falls by less than
1 dB up to 120 mV. The band-7 current is that of the seven units with their load cells, and "load" is the load cells'
part of it. Decay figures are common mode (cm) and differential (dm) in the band shown.

.. list-table::
   :header-rows: 1

   * - candidate
     - corner
     - G_m/mA (mS/mA)
     - 3.5 % point (mV)
     - P1dB band 7 (mV)
     - P1dB band 1 (mV)
     - I band 7 (mA)
     - load (mA)
     - cm decay b7
     - dm decay b7
     - cm decay b1
     - f_BP7/f_BP1
     - gain b1/b7 (dB)
     - bandwidth b1/b7 (MHz)
   * - class_a
     - tt
     - 2.14
     - 70 d
     - 103.7
     - >120
     - 33.12
     - \-
     - 3.1e-05
     - 0.00074
     - 8.0e-06
     - 6.698
     - 11.2 / 4.3
     - 179 / 377
   * - class_a
     - ss_hot
     - 1.87
     - 82 d
     - 117.6
     - >120
     - 39.72
     - \-
     - 0.00053
     - 0.00057
     - 6.2e-06
     - 6.704
     - 11.8 / 4.1
     - 155 / 361
   * - class_a
     - ff_cold
     - 2.65
     - 60 d
     - 89.7
     - >120
     - 25.07
     - \-
     - 3.2e-05
     - 0.00092
     - 8.1e-06
     - 6.668
     - 10.6 / 4.6
     - 207 / 390
   * - ab_100
     - tt
     - 7.45
     - none
     - 59.7
     - 111.8
     - 22.96
     - 13.80
     - 0.0054
     - 0.00043
     - 0.0097
     - 6.939
     - 12.3 / 11.4
     - 151 / 165
   * - ab_100
     - ss_hot
     - 5.82
     - none
     - 59.4
     - 79.5
     - 32.27
     - 19.39
     - 0.0036
     - 0.00057
     - 0.0058
     - 6.855
     - 12.4 / 8.5
     - 143 / 220
   * - ab_100
     - ff_cold
     - 9.59
     - 434 r
     - 71.2
     - >120
     - 16.80
     - 10.10
     - 0.0072
     - 0.00046
     - 0.013
     - 6.969
     - 11.6 / 11.8
     - 171 / 167
   * - ab_050
     - tt
     - 7.48
     - none
     - 26.2
     - 82.9
     - 15.14
     - 9.13
     - 0.0051
     - 0.00047
     - 0.013
     - 6.945
     - 12.6 / 15.1
     - 146 / 109
   * - ab_050
     - ss_hot
     - 5.84
     - none
     - 30.9
     - 60.2
     - 20.93
     - 12.61
     - 0.0033
     - 0.00065
     - 0.0081
     - 6.879
     - 12.7 / 10.9
     - 137 / 164
   * - ab_050
     - ff_cold
     - 9.64
     - 427 r
     - 26.7
     - 101.7
     - 11.18
     - 6.74
     - 0.0067
     - 0.00047
     - 0.017
     - 6.970
     - 11.9 / 16.1
     - 168 / 103
   * - ab_100_share
     - tt
     - 7.45
     - none
     - 45.9
     - 107.3
     - 22.97
     - 13.81
     - 0.0083
     - 0.00039
     - 0.0097
     - 6.931
     - 12.6 / 13.0
     - 147 / 139
   * - ab_100_share
     - ss_hot
     - 5.82
     - none
     - 48.7
     - 75.5
     - 32.23
     - 19.36
     - 0.0036
     - 0.00052
     - 0.0058
     - 6.846
     - 12.7 / 9.6
     - 139 / 193
   * - ab_100_share
     - ff_cold
     - 9.59
     - 434 r
     - 55.5
     - >120
     - 16.81
     - 10.10
     - 0.0072
     - 0.00041
     - 0.013
     - 6.959
     - 11.8 / 13.3
     - 167 / 139
   * - ab_050_share (chosen)
     - tt
     - 7.48
     - none
     - 40.1
     - 89.0
     - 15.13
     - 9.12
     - 0.0051
     - 0.00056
     - 0.013
     - 6.972
     - 12.2 / 12.3
     - 152 / 150
   * - ab_050_share (chosen)
     - ss_hot
     - 5.84
     - none
     - 43.2
     - 66.2
     - 21.00
     - 12.65
     - 0.0033
     - 0.00075
     - 0.0080
     - 6.904
     - 12.3 / 9.0
     - 143 / 206
   * - ab_050_share (chosen)
     - ff_cold
     - 9.64
     - 427 r
     - 41.2
     - 106.7
     - 11.15
     - 6.73
     - 0.0067
     - 0.00058
     - 0.017
     - 6.999
     - 11.6 / 13.2
     - 174 / 144
   * - ab_050_share495
     - tt
     - 7.48
     - none
     - 85.1
     - 106.2
     - 15.22
     - 9.16
     - 0.0051
     - 0.00081
     - 0.013
     - 7.037
     - 11.4 / 7.8
     - 167 / 252
   * - ab_050_share495
     - ss_hot
     - 5.84
     - none
     - 82.7
     - 84.7
     - 21.37
     - 12.86
     - 0.0033
     - 0.001
     - 0.008
     - 6.965
     - 11.4 / 5.4
     - 159 / 311
   * - ab_050_share495
     - ff_cold
     - 9.64
     - 427 r
     - 85.7
     - >120
     - 11.17
     - 6.73
     - 0.0067
     - 0.00086
     - 0.017
     - 7.070
     - 10.9 / 8.6
     - 189 / 246
   * - ab_050_plain
     - tt
     - 7.48
     - none
     - 43.4
     - 90.5
     - 14.94
     - 9.00
     - 0.005
     - 0.00059
     - 0.013
     - 6.999
     - 12.1 / 11.7
     - 154 / 160
   * - ab_050_plain
     - ss_hot
     - 5.84
     - none
     - 45.7
     - 67.0
     - 20.95
     - 12.62
     - 0.0033
     - 0.00077
     - 0.0081
     - 6.930
     - 12.2 / 8.6
     - 144 / 215
   * - ab_050_plain
     - ff_cold
     - 9.64
     - 427 r
     - 44.7
     - 107.4
     - 10.88
     - 6.56
     - 0.0066
     - 0.00061
     - 0.017
     - 7.034
     - 11.5 / 12.5
     - 176 / 157
   * - mixed_050
     - tt
     - 1.33
     - none
     - 39.2
     - 42.0
     - 15.55
     - \-
     - 1.0
     - 0.0028
     - 0.033
     - 7.288
     - 10.9 / 8.3
     - 171 / 238
   * - mixed_050
     - ss_hot
     - 1.32
     - 567 d
     - >120
     - >120
     - 18.28
     - \-
     - 1.4
     - 0.00019
     - 1.6
     - 7.184
     - 11.2 / 6.9
     - 153 / 259
   * - mixed_050
     - ff_cold
     - 1.99
     - 402 d
     - 12.4
     - >120
     - 10.53
     - \-
     - 1.2
     - 0.0025
     - 0.015
     - 7.384
     - 10.4 / 9.2
     - 199 / 234

The node-B offset, one sigma over 10 mismatch samples at tt, across B (differential):

.. list-table::
   :header-rows: 1

   * - candidate
     - band 1 (mV)
     - band 7 (mV)
   * - class_a
     - 55.3
     - 19.4
   * - ab_100, ab_100_share
     - 22.9
     - 11.5
   * - ab_050
     - 27.7
     - 14.0
   * - ab_050_share
     - 27.6
     - 14.0
   * - ab_050_share495
     - 27.5
     - 13.9
   * - ab_050_plain
     - 41.2
     - 12.5
   * - mixed_050
     - 9.5
     - 7.4

The unit bench at tt gives, per unit and side:

.. list-table::
   :header-rows: 1

   * - candidate
     - C at A on / off (fF)
     - C at B on / off (fF)
     - g_cmA g_cmB / (G_1cm G_2cm)
   * - class_a
     - 233.0 / 190.3
     - 233.0 / 190.3
     - 0.043
   * - ab_100
     - 413.5 / 407.1
     - 413.5 / 407.1
     - 2.60
   * - ab_050
     - 315.1 / 311.9
     - 315.1 / 311.9
     - 2.51
   * - ab_050_share
     - 315.1 / 311.4
     - 315.1 / 311.4
     - 2.51
   * - mixed_050
     - 157.8 / 180.7
     - 349.1 / 338.8
     - 1.08

Reading the results
-------------------

**Class A.** The drawn unit loses 3.5 % of its G_m at 60 to 82 mV differential peak and gives 1.9 to 2.7 mS/mA. Its
band-7 gain is 4.1 to 4.6 dB with 361 to 390 MHz of bandwidth, because seven units' output conductance is not
compensated, so its large compression figures only reflect the low gain. It draws 33 mA at tt and 40 mA at ss_hot in
band 7 before the common-gate stage. Its tailed pairs also make a positive common-mode loop (ratio 0.043) that the real
design would have to break with a fast CMFB. It is out.

**Class AB.** The complementary transconductor holds its G_m within 3.5 % up to 600 mV differential peak at tt and
ss_hot, and to 427 to 434 mV at ff_cold, where it rises. It gives 7.4 to 7.5 mS/mA at tt, 5.8 at ss_hot and 9.6 at
ff_cold. The dummy gates keep a unit's capacitance within 1.6 % between on and off (413.5 against 407.1 fF), and
f_BP7/f_BP1 lies between 6.85 and 7.07 after the band-4 trim, within 2.2 % of 7. Both kicks decay in every band and
corner, with a common-mode loop ratio of 2.5 to 2.6. The load cells draw 60 % of the units' current.

The band-7 compression of the class-AB units follows the band-7 gain, not the transconductors. At about 13 dB of
band-7 gain at tt, the ``_share`` candidates compress at 40 to 56 mV, while ``ab_050`` at 15.1 to 16.1 dB compresses at
26 to 31 mV and ``ab_050_share495`` at 5.4 to 8.6 dB at 83 to 86 mV. The phase of the band-7 response of
``ab_050_share`` against its drive moves by 9.0 degrees at tt between 10 and 120 mV. At a Q of 5.8 that is a 1.4 %
detuning, which costs about 0.1 dB of the 4.6 dB that the gain loses over that range, so the gain is lost to a
conductance that grows with the swing. The load cells are the likely source, because their diode-connected and
cross-coupled parts are each several times the tank conductance in band 7, but the study did not isolate them.
Without the neutralization devices (``ab_050_plain``) the band-7 gain falls by 0.4 to 0.7 dB and compression rises by
2.4 to 3.5 mV, about what the lower gain accounts for, and the band-1 node-B offset grows from 27.6 to 41.2 mV.

The band-7 gain does not track over the corners: ``ab_050_share`` has 12.3 dB at tt, 9.0 dB at ss_hot and 13.2 dB at
ff_cold. One 0.05 um step of a load width moves the share by 0.0036, about 1 dB of band-7 gain.

**Mixed.** The mixed unit's common-mode loop ratio is 1.08, and its common-mode kick does not decay in band 7 (1.0 to
1.4) or in band 1 at ss_hot (1.6). Its band-7 tank gives 6.9 to 9.2 dB with 234 to 259 MHz, its G_m1 needs 0.85 mA for
1.14 mS (1.3 mS/mA), and it draws 10.5 to 18.3 mA. Its node-B offset is the lowest, because the common-mode sense
resistors are a differential DC path at B. It is out.

**C_B/C_A below 0.5.** Each class-AB unit brings its gate capacitance to A and B through the coupling: 315 fF a side
at C_B/C_A = 0.5, 82 % of C_B over seven units. At 0.35 the seven units alone exceed C_B, so ``ab_035`` cannot be built
with these devices.

The chosen unit
---------------

The class-AB unit at C_B/C_A = 0.5 with a diode-connected share of 0.477 (``ab_050_share``) is chosen. Of the two
class-AB sizings set to the same band-7 gain, it is the one whose units and load cells leave room in the current
budget: 21.0 mA at ss_hot, against 32.2 mA at C_B/C_A = 1, which is over the 25 mA limit before the common-gate stage.
C_B/C_A = 1 does not close compression either (45.9 mV at tt). The chosen unit's figures on the principal trade-off are:

- band-7 supply current of the seven units and their load cells: 21.0 mA at ss_hot, the worst corner (12.7 mA of it in
  the load cells);
- band-7 compression: 40.1 mV rms at tt, the worst corner, 43.2 at ss_hot and 41.2 at ff_cold, against 50 mV.

The first unit's figures stay in the table above for comparison. ``design/study.json`` records the choice and the
unit capacitance that the tank benches leave room for; ``outputtanksizer netlist`` renders ``unit_ab`` and
``gm_ab`` and the study benches from it, and signoff prints their figures as stretch rows.

After extraction
----------------

The chosen unit is drawn and extracted in "Unit cells", section "Schematic against extracted". Its extracted netlist
adds 482 fF a side to A and B, against 315 fF on the schematic, so seven units exceed C_B = 2.7 pF. The tank and kick
benches of this study, run there on seven extracted units with the tank capacitors of this page, need 26.9 mA in band
7 at tt and lose their band-7 gain at ss_hot. The first class-A unit, whose layout is no longer built, had extracted
to a band-1 resonance of 93.6 MHz with a coupling ratio of 0.80 in the same kind of tank bench.

Attempts on band-7 compression and current
------------------------------------------

.. list-table::
   :header-rows: 1

   * - attempt
     - band-7 compression, worst corner
     - band-7 current, ss_hot
   * - class-A unit (``class_a``)
     - 89.7 mV at 4.1 to 4.6 dB of gain
     - 39.7 mA
   * - class AB at C_B/C_A = 1, share 0.47 and 0.465
     - 59.4 and 45.9 mV
     - 32.3 and 32.2 mA
   * - class AB at C_B/C_A = 0.5, share 0.47 and 0.477
     - 26.2 and 40.1 mV
     - 20.9 and 21.0 mA
   * - class AB at C_B/C_A = 0.5, share 0.495
     - 82.7 mV at 5.4 to 8.6 dB of band-7 gain
     - 21.4 mA
   * - class AB at C_B/C_A = 0.5, share 0.477, without the neutralization devices
     - 43.4 mV at 8.6 to 12.5 dB of band-7 gain
     - 20.9 mA
   * - class AB at C_B/C_A = 0.35
     - not buildable: the units exceed C_B
     - \-
   * - mixed unit at C_B/C_A = 0.5, beta = 2
     - common mode sustained after a kick
     - 18.3 mA

Checks of the benches
---------------------

These run in ``tests/test_study.py``:

- The quasi-static G_m of ``gm_ab`` at tt agrees with gm_n + gm_p from its operating point within 1 % (the test's
  deck, run on 2026-12-23 with the widths on the 5 nm grid, gave 3.2256 against 3.2247 mS for ``ab_050``).
- The band-1 tank of ``ab_050`` at its design bias resonates at 124.8 MHz in the same runs, against 125.6 MHz from
  sqrt(G_1 G_2 / (C_A C_B)) / 2 pi with G the unit's measured transadmittance (G_m times the coupling ratio) and C the
  tank capacitors plus the measured unit capacitance. The test allows 4 %.
- With load cells of 0.85 times the design (common-mode ratio 0.89, below the condition) the band-7 common-mode kick at
  tt gives 1.31 and fails; with 1.05 times (ratio 1.30) it gives 0.0043 and decays. The failing case stays in the
  tests as the one that shows that the bench can fail.
- Without mismatch the offset_b bench of the chosen unit at tt reads 2.1 nV across B in band 1, and the trim puts
  band 4 within 0.001 % of 500 MHz. The test allows 1 uV and 0.05 %. With the gate and drain of one dummy on a PMOS
  gate node swapped in ``unit_ab``, the same deck read 700 mV and the test failed.
- Started at 1.5 and at 0.75 times the design current, the trim lands within 0.05 % of 500 MHz in fewer than eight
  .ac runs and on the same current within 0.2 % (7 and 3 runs, 183.89 and 183.93 uA on the schematic at tt).

The measurement code (describing function, 3.5 % point, 1 dB point, the tank's amplitude steps, decay classifier and
signoff's post step) has its own tests on synthetic curves with known answers and on missing or garbled data. The
sizing is tested for whole 5 nm fingers in every candidate and for the rounding of a tie and of the widths either
side of it.

Bench cost in CI
----------------

Signoff runs the study's benches as stretch rows on seven extracted units at each corner, and that netlist is slow to
simulate. ngspice reads the deck in about 10 s, and every .op takes about 6 s on one core, because the first Newton
attempt fails and dynamic gmin stepping needs 300 to 490 iterations, most of their time spent loading the PSP models.
The benches were therefore shaped by count, without changing what they measure:

- The band-4 trim of every tank, kick and offset run was a bisection of 16 .ac runs, each with its own .op. It is now
  a secant search on log f against log I from the design current, which stops once band 4 lies within 0.02 % of
  500 MHz and after eight .ac runs at most. On the extracted units it lands in three or four runs at every corner.
  On the tt deck of the band-1 offset run, the trim took 22 s in place of 101 s (each deck run alone on one core).
- The kick runs took a time step of at most 20 ps in both bands. The step is now at most 1/32 of a period of the band
  under test (36 ps in band 7, 250 ps in band 1), printed at twice that rate.
- The tank steps up its amplitude only until the gain has fallen by 1 dB, which is all that the 1 dB point needs. In
  band 7 that is three or four of the eight amplitudes, and in band 1 four to six.

The core-seconds below are the summed wall times of the runs of each bench, from the deck's start to its log's last
line, in two CI runs on a clean clone held to two cores. Signoff ran two decks at a time in both. The first ran on
f76f29b while other work used the machine's remaining cores, so short runs can differ by up to two times between the
two runs (``study_linearity`` did not change).

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - core-seconds before
     - after
   * - study_linearity
     - 3
     - 28
     - 58
   * - study_tank_b1
     - 3
     - 553
     - 323
   * - study_tank_b7
     - 3
     - 1237
     - 600
   * - study_kick_b1
     - 3
     - 698
     - 156
   * - study_kick_b7
     - 3
     - 711
     - 406
   * - study_offset_b1
     - 10
     - 917
     - 253
   * - study_offset_b7
     - 10
     - 942
     - 240
   * - all study rows
     - 35
     - 5085
     - 2037

The figures of the stretch rows moved by less than their last printed digit, except the kick decays, which moved by
up to 0.7 %, far from the 0.5 at which a response counts as sustained. Each entry is tt / ss_hot / ff_cold, before and
after.

.. list-table::
   :header-rows: 1

   * - row
     - before
     - after
   * - study_compression_b7 (mV)
     - 30.155 / 41.366 / 26.075
     - 30.155 / 41.365 / 26.075
   * - study_compression_b1 (mV)
     - 55.670 / 41.692 / 65.846
     - 55.670 / 41.694 / 65.846
   * - study_current_b7 (mA)
     - 24.811 / 33.171 / 18.829
     - 24.810 / 33.170 / 18.830
   * - study_band_b1 (MHz)
     - 125.062 / 125.556 / 124.877
     - 125.061 / 125.555 / 124.879
   * - study_band_b7 (MHz)
     - 873.07 / 869.10 / 874.43
     - 873.06 / 869.10 / 874.44
   * - study_cm_decay_b1
     - 0.00975 / 0.00607 / 0.01294
     - 0.00970 / 0.00604 / 0.01288
   * - study_cm_decay_b7
     - 0.00490 / 0.00324 / 0.00638
     - 0.00490 / 0.00323 / 0.00637
   * - study_dm_decay_b7
     - 0.000390 / 0.000502 / 0.000392
     - 0.000391 / 0.000503 / 0.000392
   * - study_node_b_offset_b1, _b7 (mV, tt)
     - 21.134, 13.707
     - 21.134, 13.707

The trim residual at band 4 was at most 0.0017 % before and is at most 0.0025 % after. The band-7 tank at tt gave
the same first three gains after the change (14.7363, 14.0881 and 13.2062 dB) as the run before it, which went on to
all eight amplitudes.

The tank, kick and offset benches on the extracted units (about 2300 core-seconds of the runs above) left the
sign-off run on 2026-12-24, when the core's ``tran`` bench moved to steady state and took about 2250 core-seconds in
place of 780 (its 21 runs in the CI run of 2026-12-24 on 524976f), which left no room for them within the 45 minutes of CI on two cores. The tank's compression figures
read high, and the core's bench gives the compression, the current and f_BP of the real core. The figures above are
the last that signoff made of the kick and offset rows (``signoff/pending``, ``outputtanksizer:miss:study_tank_reads_high``);
``outputtanksizer study`` runs all three benches on the schematic unit.

The unit's large-signal conductance
----------------------------------

The ``unit_df`` bench measures one unit as the gyrator drives it. It trims the study's seven-unit tank of the chosen
unit at band 4, finds the band-7 f_BP and the swing of B against A there, and then drives the four nodes of one more
unit on the same lines from ideal sources at 0.6 V. A swings a peak per side, B swings r a = sqrt(C_A G_1 / (C_B G_2)) a
per side, 90 degrees away as the tank's .ac shows. The amplitude of A steps through 10, 25, 50, 75, 100, 130, 160, 200
and 250 mV in one .tran. Each step holds three periods and is measured over the last two. The in-phase and quadrature
fundamental currents per side give g and b at A and at B, each over its own node's swing. A second unit without its
load cells (``bare``) takes the same drive, and a third is driven at A alone with B held at its DC level (``pair``),
which is the probe of the earlier study. ``outputtanksizer unitdf`` runs it at tt, ss_hot and ff_cold and writes
``build/unitdf/results.json``, the record that the compression model reads.

The deck is not a signoff bench yet. On the extracted unit in CI (2026-12-23) its operating point with the units under test on did not converge at ss_hot, and tt and ff_cold took 3.3
and 3.8 minutes of one core. Those two gave 0.067 and -0.007 mS at A at 10 mV and a rise of 0.126 and 0.087 mS to
200 mV, against -0.030 and -0.071 mS and 0.083 and 0.087 mS on the schematic. The row
``outputtanksizer:miss:unit_df_extracted`` holds this.

The table gives g per side in mS from ``outputtanksizer unitdf`` on the schematic, 2026-12-23, as whole unit, unit
without load cells and one pair driven, each at A / B.

.. list-table::
   :header-rows: 1

   * - A, mV peak
     - tt: whole, bare, pair
     - ss_hot
     - ff_cold
   * - 10
     - -0.030/-0.004, 0.017/0.044, 0.104/0.104
     - 0.029/0.055, 0.040/0.067, 0.166/0.166
     - -0.071/-0.046, 0.001/0.027, 0.061/0.061
   * - 50
     - -0.026/-0.000, 0.019/0.045, 0.106/0.107
     - 0.035/0.063, 0.042/0.069, 0.171/0.172
     - -0.067/-0.041, 0.003/0.029, 0.064/0.064
   * - 100
     - -0.013/0.014, 0.024/0.048, 0.115/0.118
     - 0.058/0.090, 0.048/0.074, 0.189/0.195
     - -0.054/-0.027, 0.009/0.033, 0.072/0.075
   * - 160
     - 0.018/0.050, 0.034/0.057, 0.137/0.148
     - 0.117/0.162, 0.063/0.087, 0.236/0.258
     - -0.020/0.010, 0.022/0.043, 0.093/0.103
   * - 200
     - 0.053/0.095, 0.044/0.065, 0.163/0.185
     - 0.185/0.250, 0.079/0.102, 0.292/0.335
     - 0.015/0.050, 0.035/0.052, 0.118/0.135
   * - 250
     - 0.125/0.188, 0.063/0.080, 0.219/0.266
     - 0.320/0.425, 0.109/0.132, 0.403/0.491
     - 0.076/0.123, 0.054/0.068, 0.161/0.194

The bench's trim puts the reference current at 183.9, 241.0 and 138.0 uA and band 7 at 876.4, 872.4 and 878.0 MHz.
B swings 1.162, 1.173 and 1.149 times A in the tank, at -90.0, -88.8 and -90.9 degrees. The drive uses r = 1.113,
which takes the design's extracted unit capacitance, where the schematic unit's own would give 1.159.

In the joint drive a unit's net conductance at A is small and negative at tt and ff_cold, so R_L and the rest of the
core hold the damping, and it grows with the swing at every corner. From 10 to 200 mV it rises by 0.083 / 0.099 mS at
A / B at tt, 0.156 / 0.194 at ss_hot and 0.087 / 0.096 at ff_cold. Without the load cells the rise is about a quarter
of that at ss_hot, so most of it comes from the load cells. The one-pair probe reads 0.13 mS more per unit at A than
the joint drive at every corner, and a smaller rise with the swing (0.059 against 0.083 mS at tt, 0.126 against
0.156 mS at ss_hot), which is the coupling that DR22 names.

At 10 mV the whole unit's g at A agrees with an .ac of the same driven units at the same bias within 0.2 % at every
corner in the same run. ``tests/test_describing.py`` runs this check at tt, where the bare and one-pair figures
agree within 0.35 % and every susceptance within 0.25 %. A deck takes 35.5,
24.8 and 38.2 s on one core on the schematic.

Compression model
-----------------

``outputtanksizer.compression`` predicts the band gain and the input 1 dB compression of the tank from the
describing-function record of one unit, without a simulation. The record comes from the ``unit_df`` bench, which
drives both node pairs of one unit at the gyrator's quadrature and swing ratio and returns, per corner, the in-phase
conductance g and the quadrature susceptance b per side at A and at B in mS against A's peak swing per side. The
entries at B are taken over B's own swing, r times that of A.

The common-gate stage turns the differential input into a current of v_in / R_IN per side, so A swings v_a with

::

   v_a |Y_A(v_a)| = sqrt(2) v_in,rms / R_IN
   Y_A(v_a) = G_s + offset + kappa N [dy_A(v_a) + (C_A/C_B) dy_B(r v_a)]
   G_s      = 2 / R_L + N [g_A(v_1) + (C_A/C_B) g_B(r v_1)]
   A_v      = 2 / (R_IN |Y_A(v_a)|)

with N the units on (band n has n), v_1 the smallest measured swing, dy = (g(v) - g(v_1)) + j (b(v) - b(v_1)) and
r = sqrt(C_A G_1 / (C_B G_2)). The gyrator reflects the admittance at B onto A scaled by C_A/C_B at resonance. The
small-signal susceptances of the tank cancel at f_BP, so only the change of b with the swing enters, and it detunes the
tank by 1/sqrt(1 + (db/G)^2). R_L and R_IN are differential, everything else is per side.

.. list-table::
   :header-rows: 1

   * - ``Tank`` field
     - meaning
   * - ``c_a``, ``c_b``
     - total capacitance per side at A and B (F)
   * - ``r_l``, ``r_in``
     - differential load resistance and input resistance of the common-gate stage (ohm)
   * - ``units``
     - units on, 1 to 7
   * - ``ratio``
     - r, B's swing over A's (the record's when not given)
   * - ``g_small``
     - replaces G_s when given (S per side)
   * - ``offset``, ``kappa``
     - calibration, 0 and 1 before it

The record is interpolated linearly in v^2 on each node's own swing axis, which is exact for g = g0 + k v^2, the
leading term of a describing function. Below the smallest swing the smallest's value is held. Above the largest the
model raises an error and never extrapolates, so the record must reach beyond the 1 dB swing (0.14 to 0.17 V peak per
side at A in band 7). Because A and B come from one joint drive, a tank ratio more than 5 % from the record's is
refused. A record that lacks a field, holds a value that is not finite, or has fewer than three amplitudes or
amplitudes that do not rise is refused as well.

The swing is solved, not assumed. ``swing`` samples the left side of the swing equation over the measured range (32
points between neighbouring amplitudes, evenly in v^2), requires exactly one crossing of the drive and refines it with
Brent's method. Two or more crossings mean that the tank jumps, and the solve raises an error. ``gain_curve`` returns
the swing and the gain in dB at a list of inputs. ``p1db`` finds the first swing at which the magnitude of Y_A is
10^(1/20) times its small-signal value, turns it into the rms differential input and solves that input back to the
same swing. When the gain stays within 1 dB up to the largest measured swing, the P1dB is None and ``above_mv`` holds
the input at that swing, which the 1 dB point exceeds. All inputs and P1dB figures are rms differential, and every
swing is the peak of A per side.

Calibration
~~~~~~~~~~~

Before the search relies on the model, you calibrate it at each corner against the core .tran with ``calibrate``,
which takes the small-signal gain (dB) and the P1dB (mV rms) of the core at that corner. It fits two values:

- the conductance offset, in closed form, that gives the model the core's small-signal gain;
- a scale kappa on the amplitude-dependent part dy, by Brent's method over 0.05 to 20 after a scan of 25 points evenly
  in log kappa, that gives the model the core's P1dB.

The fit raises an error when no kappa in the bracket reaches the core's P1dB, when more than one does, or when the
record's largest swing falls short of the core's P1dB. It returns the model's P1dB with the tank as given and as
fitted.

Comparing levers and corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At one corner the 1 dB point scales as the tank conductance to the power 1.5. For G = G0 + k v^2 the 1 dB swing goes
as sqrt(G0/k) and the input as G0 times that. ``normalised_p1db`` therefore moves a (gain, P1dB) pair to 12 dB as

::

   P1dB_12 = P1dB 10^(1.5 (gain_dB - 12) / 20)

and ``lever_share`` gives the factor by which a lever lowers the amplitude dependence k per unit of G_m, the square of
its P1dB_12 over that of the base. ``worst_corner`` picks the corner of least P1dB. Of exactly equal values it takes
the corner whose name sorts first, so the pick does not depend on the order of the results. A corner that does not
compress within its measured swing counts as above its bound. The pick raises an error if that bound lies below the
least P1dB found, or if no corner compresses within its swing.

``tests/test_compression.py`` checks the model against closed forms: the 1 dB point of g = g0 + k v^2 at A and at B,
the 2^1.5 rise of P1dB when G0 doubles, the detuning by a changing susceptance and the recovery of a known offset and
kappa.

Against the core
~~~~~~~~~~~~~~~~

The calibration below was made against the core's ``tran`` bench before its steady-state repair: its reference was
the 10 mV step, each step was measured 20 ns after it started, and the pins were coupled through 1 uF. That bench
read band 7 at 28.1, 31.3 and 22.2 mV at tt, ss_hot and ff_cold where the repaired bench gives 20.5, 25.9 and 14.4 mV,
and band 1 at 54.0, 53.2 and 49.4 mV against 47.0, 46.2 and 41.2 mV. The calibration stands until the next repair
makes it again on the repaired bench (``signoff/pending``, ``outputtanksizer:miss:compression_model_short_bench``).

``outputtanksizer compression`` runs the core's ``tran`` bench in band 7 at tt, ss_hot and ff_cold, builds the tank
of each corner with ``core_tank`` and calibrates the model there. ``core_tank`` takes C_A and C_B from the record, R_L
from the design, R_IN from the same tran run, and the rest of the core's conductance at A (the common-gate stage's
output and the sense divider, ``rest``) from the sizing model's band-7 losses at tt, 1.135 mS a side, at every corner.
The small-signal gain is the tran run's gain of the fundamental at 10 mV. The table gives band 7 from the run of
2026-12-23 on the schematic, with the ``unit_df`` records of the same day (``outputtanksizer unitdf`` and
``outputtanksizer compression``).

.. list-table::
   :header-rows: 1

   * - corner
     - core: gain, P1dB
     - model before calibration
     - offset
     - kappa
   * - tt
     - 16.18 dB, 28.14 mV
     - 15.50 dB, 30.07 mV (+6.9 %)
     - -0.257 mS
     - 0.902
   * - ss_hot
     - 13.79 dB, 31.26 mV
     - 13.22 dB, 35.38 mV (+13.2 %)
     - -0.276 mS
     - 1.067
   * - ff_cold
     - 17.74 dB, 22.15 mV
     - 17.66 dB, 18.70 mV (-15.6 %)
     - -0.025 mS
     - 0.680

After calibration the model gives the core's P1dB at each corner by construction. Before it, the model lies within
16 % of the core at every corner. The one-pair probe of DR22 had put the model 6 to 14 % above the tank in the
earlier study. At ff_cold the records' amplitude
dependence has to be scaled down to 0.68. The unit of ``unit_df`` sits in the study's tank, whose band-4 trim finds
a reference current 5 to 7 % below the core's at every corner, and the rest of the core is taken at tt. The model

In band 1 (``outputtanksizer unitdf --band 1`` and ``outputtanksizer compression --band 1``, the same day) the one
unit that is on compresses the tank far less than the core does. Before calibration the model gives 13.73, 12.62 and
14.92 dB at tt, ss_hot and ff_cold against the core's 14.81, 14.20 and 15.23 dB, and a 1 dB point beyond 80.05 mV, at
80.39 mV and beyond 70.20 mV against the core's 54.02, 53.18 and 49.42 mV. The calibration needs kappa of 2.36, 1.57
and 2.33. Most of the band-1 compression therefore comes from outside the units, most likely the common-gate stage,
which the model holds linear. The calibrated kappa stands in for it, but it is not a model of it.

Levers of band-7 compression
----------------------------

The chosen unit compresses in band 7 because its load cells leave the loss compensation as the small difference of
two conductances, each about twenty times the net, and the cross-coupled part loses magnitude with the swing. A lever
is a named change to the unit and core that aims at that amplitude dependence. The levers are listed in
``design/levers.toml``. Each one overrides keys of ``[class_ab]`` in ``design/study.toml`` for the design's unit
(``ab_050_share`` at C_B/C_A = 1), sets the common mode of A and B (``v_node``, which also sets the core's ``vcm``
port), or turns on a topology option of the unit and core templates.

``outputtanksizer levers`` builds a variant of ``design/bpamp.json`` for every lever. The unit is sized again by the
study's rules with the overrides, and the unit current of the bench (``ibu``) and the unit's reference device follow
the new sizes. The external C_A and C_B are then changed so that the total tank capacitance at A and B stays the
design's. The unit's capacitance a side is taken from the study's capacitance bench at tt (``ca_on`` and ``cb_on`` at
125 MHz on the schematic unit), and each external capacitor is moved by seven times the change against the baseline
unit (480.6 fF a side). The schematic core keeps 5.02 pF at A and 3.74 pF at B in every variant. A variant that
would leave less than 0.1 pF of an external capacitor is refused. Note that the sizing keeps 0.25 pF at B for the
core's wiring, and ``cross_p4``, ``cross_p5``, ``lines``, ``lines_m115_vgs046`` and ``lines_m100_vgs044`` go below it.

Every variant runs the core's ``tran`` bench at tt, ss_hot and ff_cold in bands 1 and 7, with the band-4 trim of the
unit current. The common-mode loop ratio (``cm_ratio``) comes from the same capacitance bench at each corner, with the
lines at their design bias and not trimmed. Where a lever changes the margin, and for the baseline and ``lines``, the
study's kick bench runs in band 7 at ss_hot and ff_cold on a study tank of the same total capacitance. A kick decays
when the last of four windows holds less than half the first window's peak.

Every lever figure of this section was measured on the core's ``tran`` bench before its steady-state repair (10 mV
reference, 20 ns after each step started, 1 uF input coupling), which read the baseline's band 7 about 7 mV high at
every corner. Runs of 1.2 us recorded in the plan ("Architecture of outputtanksizer", "Linearity against current")
put the best lever of that bench, the cross-coupled devices on their own lines at 0.44 V with a margin of 1.0, below
half its figure in band 7 in steady state. The shares below are therefore not known on the repaired bench, and the
next repair measures the levers again.

Because the 1 dB point scales as the tank conductance to the power 1.5 at one corner, levers are compared by the
compression moved to 12 dB of gain, P1dB_12 = P1dB 10^(1.5 (G - 12) / 20), with G the band-7 gain in dB. The share of
a lever is (P1dB_12 / P1dB_12,baseline)^2 at ss_hot, which is its factor on the amplitude dependence per unit of
G_m. On this schematic core the baseline reaches 43.4 mV at 12 dB, so a share of 1.33 would reach 50 mV there. The
design review's factor of about 3.5 was estimated for the extracted core, whose units carry about 230 fF more a side.
The normalisation is only trusted a few dB from 12 dB, because the gain also moves the tank's Q.

Cross-coupled devices on their own lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``cross_lines = true`` the cross-coupled devices of both load cells leave the coupled gates of the diode part.
Each gets its own coupling capacitor and its own 120 kohm ``rppd`` from its node, biased from the unit lines ``lqn``
and ``lqp``, which the enable switches like the others. The unit then has the ports ``vqn`` and ``vqp``, and ``bpamp``
has the ports ``iqn`` and ``iqp`` into a diode-connected copy of one unit's cross-coupled NMOS and PMOS. The benches
stand in for I_Q until the bias block exists: a current-controlled source takes a fixed share of the unit current, so
I_Q follows the trim. The product's netlists render unchanged without the option, as a test compares them with the
rendering made before the change.

The sub-levers are the NMOS line's gate voltage at tt (``cross_gate_n``, the overdrive, with the PMOS balanced at
``cross_p_ratio``), the length (``cross_l``) and the coupling capacitor (``cross_coupling``, a factor on the matched
capacitor, with the devices widened so that the product of width and coupling ratio holds). Their widths keep the
cross-coupled part's gm of the baseline at the new current density.

The compensation rests on the two parts seeing the same coupling ratio. The coupling capacitors are first sized from the gm/ID tables, with the Miller charge of each drain and
the gate end of the bias resistor counted (11.1 fF). A gate probe then measures each coupled pair against A at
125 MHz at tt, and the capacitors are trimmed once so that the cross-coupled gates take the measured ratio of the
main gates. On ``lines`` the first estimate gave 0.9024 against 0.9123 for the NMOS gates, and after the trim
0.9125. A first run of ``lines``, sized from gate capacitance alone (0.878 on its cross-coupled NMOS gates), lost
2.3 dB of band-7 gain at ss_hot against the baseline. That run is not in the table.

Load inverters on a common-mode sense
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``cm_sense = true`` the load cells lose their diode-connected part, and the cross-coupled part shrinks to a small
pair on its own lines (``vqn``, ``vqp`` and the ``iqn``, ``iqp`` ports of ``bpamp``, as with ``cross_lines``) that only
sets the net differential conductance. The common-mode conductance comes from a pair of inverters at each node pair.
Their NMOS gates sit on one sense node and their PMOS gates on another, and each sense node takes a ``cap_cmim`` from
both nodes of the pair and an ``rppd`` from the unit line (``ln`` for the NMOS, ``lpa`` or ``lpb`` for the PMOS of A or
B). In differential mode the sense nodes stay quiet, so each node carries the whole sense capacitance as tank
capacitance and the inverters add only their output conductance.

The keys are listed below. The sizing solves x for the margin of ``load_cm``, with the cross pair's own share of the
common mode counted.

.. list-table::
   :header-rows: 1

   * - key
     - meaning
   * - ``cm_sense_cap``
     - sense capacitance a node, split between the NMOS and PMOS sense so that both divide alike (default 0.3 pF)
   * - ``cm_size``
     - inverter size x over the main transconductor, instead of the size that ``load_cm`` asks for
   * - ``cm_cross``
     - gm of the cross pair over the unit's G_m, instead of the baseline's diode-minus-cross net plus the output
       conductance that the inverters add
   * - ``cm_sense_tau``
     - factor on the sense's time constant over the main coupled gates' (default 1)

An inverter x times the main size gives a common-mode conductance of x G_m (C_s + x C_gd) / (C_s + x C_gg), so the
inverters' own C_gd, which joins the node to the sense node, works as part of the sense capacitor. Without that term
``sense_m115`` would need inverters of 2.5 rather than 1.8 times the main size (with the 120 kohm bias). The sense's
``rppd`` is lengthened until its corner is no higher than the main coupled gates' (a time constant of 133 ns), which
takes 418 and 227 kohm for the NMOS and PMOS sense of ``sense_m115``. The cross pair keeps the main 120 kohm, because a
longer resistor loads its node through its own capacitance. The sense nodes carry no dummy gates, and the option cannot
be combined with ``split``, ``cross_lines`` or ``cross_p_ratio``.

The external C_A and C_B are re-sized from the unit's ``ca_on`` and ``cb_on``, which the capacitance bench takes with
the nodes driven differentially, so they include the sense capacitors. The sensed unit's common-mode conductance is
compared with the ``margin_115`` unit on the capacitance bench at tt by a test of the lever suite, and it lies 6 % above
it (6.68 against 6.33 mS at A on 2026-12-23).

Lever table
~~~~~~~~~~~

The table is from ``outputtanksizer levers --workers 3`` on 2026-12-23, run on the schematic core. The first run
took every lever of that time, and later runs with ``--lever NAME`` added levers and replaced ``lines``,
``lines_vgs060`` and ``lines_coupling050`` after the coupling trim was in place. Each cell gives ss_hot / tt /
ff_cold. A ">" would mark a last step still within 1 dB, and none occurs. The rows ``sense_m115`` and ``sense_m150``
are from ``outputtanksizer levers --lever sense_m115 --lever sense_m150 --workers 4`` on 2026-12-23, against the
same baseline. ``build/levers/table.txt`` holds the same figures with the trimmed unit current and the worst
corners.

.. list-table::
   :header-rows: 1

   * - lever
     - P1dB b7 (mV)
     - gain b7 (dB)
     - I b7 (mA)
     - P1dB b1 (mV)
     - P1dB at 12 dB, ss_hot (mV)
     - share, ss_hot
     - loop ratio
     - kick cm, ss_hot / ff_cold
   * - ``baseline``
     - 31.3 / 28.1 / 22.2
     - 13.90 / 16.34 / 17.99
     - 20.11 / 16.45 / 13.44
     - 53.2 / 54.0 / 49.4
     - 43.4
     - 1.00
     - 2.51 / 2.49 / 2.50
     - 0.0034 / 0.0068
   * - ``margin_115``
     - 32.4 / 30.4 / 23.4
     - 13.98 / 16.24 / 17.77
     - 18.07 / 14.73 / 12.00
     - 53.9 / 54.5 / 49.6
     - 45.6
     - 1.10
     - 1.63 / 1.62 / 1.62
     - 0.0029 / 0.0066
   * - ``margin_090``
     - 34.3 / 33.4 / 26.2
     - 13.89 / 15.88 / 17.21
     - 16.08 / 13.04 / 10.60
     - 54.0 / 54.4 / 49.2
     - 47.5
     - 1.20
     - 1.01 / 1.01 / 1.03
     - 0.024 / 1.7
   * - ``margin_085``
     - 30.6 / 30.5 / 25.4
     - 13.83 / 15.77 / 17.06
     - 15.70 / 12.73 / 10.34
     - 53.6 / 54.0 / 48.8
     - 42.0
     - 0.93
     - 0.90 / 0.91 / 0.93
     - 1.9 / 1.3
   * - ``vnode_054``
     - 32.3 / 27.9 / 22.3
     - 13.86 / 15.89 / 17.45
     - 19.83 / 16.31 / 13.37
     - 48.8 / 46.2 / 41.8
     - 44.4
     - 1.05
     - 2.52 / 2.49 / 2.49
     - \-
   * - ``vnode_050``
     - 32.0 / 26.8 / 21.9
     - 13.48 / 15.35 / 16.88
     - 19.67 / 16.23 / 13.32
     - 43.8 / 40.7 / 35.9
     - 41.4
     - 0.91
     - 2.53 / 2.49 / 2.48
     - \-
   * - ``cross_p3``
     - 37.2 / 37.9 / 30.7
     - 13.16 / 15.09 / 16.46
     - 19.71 / 16.16 / 13.22
     - 55.7 / 57.6 / 52.9
     - 45.5
     - 1.10
     - 2.32 / 2.44 / 2.56
     - \-
   * - ``cross_p4``
     - 31.5 / 31.3 / 23.9
     - 14.37 / 16.55 / 18.13
     - 19.69 / 16.19 / 13.27
     - 54.6 / 56.9 / 52.6
     - 47.4
     - 1.19
     - 2.27 / 2.47 / 2.66
     - \-
   * - ``cross_p5``
     - 42.5 / 44.1 / 34.7
     - 12.56 / 14.29 / 15.63
     - 19.39 / 15.95 / 13.08
     - 57.7 / 59.9 / 54.7
     - 46.8
     - 1.16
     - 2.16 / 2.43 / 2.67
     - \-
   * - ``split_074``
     - 43.3 / 41.2 / 32.6
     - 12.34 / 14.33 / 15.72
     - 20.54 / 16.81 / 13.71
     - 57.6 / 57.6 / 52.4
     - 45.9
     - 1.12
     - 2.57 / 2.54 / 2.54
     - \-
   * - ``lines``
     - 31.2 / 26.8 / 19.5
     - 13.78 / 16.53 / 19.10
     - 20.49 / 16.90 / 13.94
     - 55.7 / 54.5 / 46.0
     - 42.4
     - 0.95
     - 3.51 / 2.71 / 2.22
     - 0.0051 / 0.01
   * - ``lines_vgs060``
     - 29.5 / 18.2 / 13.8
     - 12.58 / 18.09 / 21.88
     - 23.47 / 18.92 / 15.31
     - 50.8 / 48.4 / 40.9
     - 32.6
     - 0.56
     - 3.45 / 2.69 / 2.21
     - \-
   * - ``lines_coupling050``
     - 33.8 / 31.6 / 24.6
     - 12.91 / 15.41 / 17.09
     - 23.77 / 19.18 / 15.53
     - 55.5 / 55.4 / 47.6
     - 39.6
     - 0.83
     - 3.53 / 2.69 / 2.18
     - \-
   * - ``lines_m115``
     - 45.7 / 44.4 / 33.3
     - 11.80 / 13.74 / 15.44
     - 18.33 / 14.99 / 12.29
     - 59.9 / 58.1 / 49.6
     - 44.1
     - 1.03
     - 2.18 / 1.69 / 1.39
     - 0.0064 / 0.014
   * - ``lines_m115_l035``
     - 45.0 / 38.4 / 26.3
     - 11.69 / 14.00 / 16.22
     - 17.86 / 14.76 / 12.23
     - 59.0 / 56.0 / 46.6
     - 42.6
     - 0.96
     - 2.14 / 1.67 / 1.39
     - 0.0044 / 0.0096
   * - ``lines_m115_p3``
     - 51.2 / 52.9 / 37.8
     - 12.09 / 13.79 / 15.55
     - 17.61 / 14.56 / 12.05
     - 62.7 / 61.5 / 52.7
     - 52.0
     - 1.44
     - 2.18 / 1.69 / 1.39
     - 0.005 / 0.01
   * - ``lines_m115_vgs047``
     - 61.0 / 66.2 / 45.8
     - 11.88 / 13.40 / 15.16
     - 16.95 / 14.09 / 11.72
     - 65.4 / 64.3 / 55.6
     - 59.7
     - 1.89
     - 2.20 / 1.70 / 1.40
     - 0.0046 / 0.0094
   * - ``lines_m115_vgs046``
     - 64.9 / 71.5 / 48.0
     - 11.99 / 13.49 / 15.31
     - 16.67 / 13.91 / 11.61
     - 66.9 / 66.1 / 57.9
     - 64.8
     - 2.22
     - 2.21 / 1.71 / 1.41
     - 0.0041 / 0.0085
   * - ``lines_m100_vgs046``
     - 58.5 / 64.3 / 42.6
     - 12.68 / 14.23 / 16.05
     - 15.85 / 13.15 / 10.92
     - 65.2 / 64.5 / 56.3
     - 65.8
     - 2.29
     - 1.69 / 1.31 / 1.08
     - 0.0048 / 0.013
   * - ``lines_m100_vgs044``
     - 67.6 / 73.4 / 43.9
     - 12.92 / 14.45 / 16.43
     - 15.36 / 12.84 / 10.74
     - 68.8 / 69.4 / 61.8
     - 79.2
     - 3.32
     - 1.70 / 1.32 / 1.10
     - 0.003 / 0.0077
   * - ``m115_p4``
     - 47.1 / 51.0 / 41.2
     - 12.11 / 13.60 / 14.70
     - 17.49 / 14.29 / 11.66
     - 58.1 / 59.7 / 54.1
     - 48.0
     - 1.22
     - 1.41 / 1.55 / 1.68
     - 0.0026 / 0.0062
   * - ``m115_p4_v054``
     - 47.3 / 46.5 / 38.6
     - 12.16 / 13.39 / 14.43
     - 17.27 / 14.17 / 11.60
     - 52.4 / 50.7 / 45.5
     - 48.7
     - 1.26
     - 1.43 / 1.56 / 1.68
     - 0.0027 / 0.0061
   * - ``m115_p5``
     - 55.0 / 59.8 / 47.9
     - 11.20 / 12.54 / 13.59
     - 17.29 / 14.14 / 11.55
     - 59.9 / 60.9 / 55.1
     - 47.9
     - 1.22
     - 1.35 / 1.53 / 1.69
     - 0.0025 / 0.006
   * - ``m115_p4_split074``
     - 49.5 / 53.2 / 42.9
     - 12.49 / 13.97 / 15.05
     - 17.71 / 14.47 / 11.80
     - 60.4 / 61.4 / 56.5
     - 53.9
     - 1.54
     - 1.42 / 1.56 / 1.69
     - 0.0028 / 0.0064
   * - ``sense_m115``
     - 53.3 / 47.3 / 29.8
     - 12.75 / 15.71 / 17.68
     - 25.55 / 19.84 / 15.37
     - 63.9 / 63.0 / 57.0
     - 60.7
     - 1.95
     - 2.00 / 1.75 / 1.56
     - 0.034 / 0.0066
   * - ``sense_m150``
     - 50.4 / 38.4 / 16.7
     - 12.26 / 17.06 / 20.75
     - 41.56 / 32.12 / 24.71
     - 63.8 / 64.4 / 60.7
     - 52.7
     - 1.47
     - 3.71 / 3.12 / 2.74
     - 0.024 / 0.0074

The baseline gives 13.9 dB, 31.3 mV and 20.1 mA in band 7 at ss_hot, as in the core's own ``tran`` run. In every
lever with all three corners, the least P1dB_12 and the highest band-7 current both fall at ss_hot. The raw band-7
compression is lowest at ff_cold, where the gain is highest.

**Margin.** At 1.15 the load cells shrink by a quarter, the band-7 current falls by 2.0 mA at ss_hot and the share
is 1.10. The loop ratio is 1.62 to 1.63 and both kicks decay. At 0.90 the loop ratio is 1.01 to 1.03 and the
common-mode kick grows at ff_cold (ratio 1.66), so 0.90 is already outside the condition with the trimmed bias.
``margin_085`` is the failing case (loop ratio 0.90 to 0.93). Its common-mode kick grows at ss_hot (1.92) and at
ff_cold (1.32). Its core ``tran`` still gave figures, because the core's own common-mode feedback holds the DC level,
but they are not a working design.

**Common-mode level.** 0.54 V gives a share of 1.05 and costs band 1, which compresses at 48.8 mV at ss_hot against
53.2 mV. 0.50 V is worse (0.91). No other level was run.

**PMOS share of the cross-coupled part.** With the cross-coupled PMOS at 3, 4 and 5 times the NMOS width and the
same gm, the shares are 1.10, 1.19 and 1.16. The cross-coupled PMOS shares its line with the diode part and with
G_m2 or G_m1, so the common-mode feedback moves that line, and the band-7 gain moves with it (14.4 dB at ss_hot at 4,
12.6 dB at 5).

**Split of G.** The sizing's C_B/C_A of 1 makes G_1 = omega_0 C_B and G_2 = omega_0 C_A the identity. The schematic
core's totals sit at 3.74 over 5.02 pF (0.74), because C_A is held by the gain, bandwidth and R_IN rows and C_B by
the units, so ``split_074`` sizes G_m1 at sqrt(0.74) and G_m2 at 1/sqrt(0.74) of the unit's G, each node's load
cells for the G_m that drives it. It leaves 0.46 pF at B and gives a share of 1.12.

**Own lines.** Moving the cross-coupled devices to their own lines at the baseline's density changes little (0.95),
and adds 22 fF a unit side. A higher overdrive (0.60 V) is worse (0.56), and a longer device (0.35 um, with the
margin at 1.15) gains nothing (0.96). Half the coupling capacitor gives 0.83. A lower overdrive is the strongest lever
found: with the margin at 1.15, 0.47 V gives 1.89 and 0.46 V gives 2.22, and with the margin at 1.0, 0.46 V gives 2.29
and 0.44 V gives 3.32. The lower density widens the devices, so each step costs capacitance at B, and 0.46 V at 1.15
(0.19 pF left at B) and 0.44 V at 1.0 (0.24 pF) are about the last that fit. ``lines_m100_vgs044`` compresses at 67.6 mV with 12.9 dB and
15.4 mA in band 7 at ss_hot. Its loop ratio is 1.10 at ff_cold and both kicks decay, but that is within 0.1 of the
ratio at which ``margin_090`` failed, so a margin of 1.0 is not yet safe. Its band-7 compression at ff_cold is
43.9 mV at 16.4 dB, which only the per-corner I_Q calibration can bring down to the gain that 12 dB at ss_hot needs.

**Combinations without own lines.** A margin of 1.15 with the cross-coupled PMOS at 4 gives 1.22 at 17.5 mA, with
nodes at 0.54 V 1.26, with the PMOS at 5 1.22, and with the split 1.54 at 17.7 mA.

**Common-mode sense.** ``sense_m115`` (0.2 pF of sense a node, margin 1.15) needs inverters of 1.89 times the main size
and a cross pair of 0.09 of G_m (1.4 um NMOS against 12.3 um in the baseline). Its share is 1.95, about that of
``lines_m115_vgs047``, but the band-7 current at ss_hot is 25.6 mA against 20.1 mA for the baseline and 17.0 mA for
``lines_m115_vgs047``. The unit draws 4.38 mA at tt on the capacitance bench, against 3.70 mA for the baseline and 3.17
mA for ``margin_115``, because the sense divides the inverters' gm by about two. Its unit carries 511.7 fF a side (31 fF
more than the baseline), which leaves 0.15 pF of the external C_B. The loop ratio is 1.56 to 2.00 and both kicks decay.
``sense_m150`` (0.12 pF, margin 1.5) needs inverters of 3.78 times the main size and draws 41.6 mA in band 7 at ss_hot
for a share of 1.47. Both variants spread the band-7 gain more over the corners than the baseline (4.9 and 8.5 dB
against 4.1 dB), presumably because the inverters' output conductance follows I_D while the small cross pair alone
compensates it. A run of ``--lever sense_m150_c200`` on the same day refused the margin of 1.5 on 0.2 pF of sense. Its
unit carries 539.7 fF a side, so seven units add 414 fF against the 371 fF of the external C_B. Its loop ratio was 2.57
to 3.38, and its unit drew 5.75 mA at tt on the capacitance bench.

The unit's describing-function bench ran on ``sense_m115`` and the baseline in their own tanks
(``outputtanksizer levers --unitdf`` on 2026-12-23). The table gives the rise of the in-phase conductance a side
from 10 to 200 mV at A in band 7, for the whole unit and for the unit without its load cells (bare).

.. list-table::
   :header-rows: 1

   * - unit, corner
     - whole A (mS)
     - whole B (mS)
     - bare A (mS)
     - bare B (mS)
   * - ``baseline``, tt
     - 0.084
     - 0.099
     - 0.027
     - 0.022
   * - ``sense_m115``, tt
     - 0.027
     - 0.021
     - 0.028
     - 0.022
   * - ``baseline``, ff_cold
     - 0.087
     - 0.096
     - 0.034
     - 0.025
   * - ``sense_m115``, ff_cold
     - 0.019
     - 0.007
     - 0.035
     - 0.026

With the sense, the load cells no longer add to the amplitude dependence, and what is left is about that of the bare
unit. The core ``tran`` shows less of this, a share of 1.95 at ss_hot, and the bare unit's own rise is left in both. At
ss_hot the bench's operating point did not converge on ``sense_m115`` (transient op failed after gmin and source
stepping), so its row is missing. A hand run of the same deck with the four sense resistors set back to the main gates'
120 kohm converged, so the long ``rppd`` of the sense is the suspect.

A first run of ``sense_m115`` on the same day biased its sense through the main gates' 120 kohm, so the sense's time
constant was 32 ns (NMOS) and 69 ns (PMOS) against their 133 ns. Its loop ratio at 20 MHz was 1.45 to 1.84, but its
common-mode kick did not decay at ss_hot (0.70) and grew at ff_cold (3.12). This points to the band between the two
corners, where the inverters let go of the common mode while the transconductors still act. The kicks decay once the
corner rule is in place. That run is not in the table.

The following were not measured. Cross-coupled devices on their own lines at 0.45 V overdrive or 0.5 um with the margin
at 1.5, on their own lines with the PMOS at 3 and the margin at 1.5, at 0.45 V with the margin at 1.15, and at 0.47 V
with the PMOS at 3 and the margin at 1.15 were refused, because seven units overrun the external C_B. The split is not
combined with own lines (the sizing refuses it), and neither the split nor the PMOS share is combined with the
common-mode sense. No lever was calibrated for I_Q, so their gains differ, and no lever ran on the extracted unit. The
loop ratio was taken with untrimmed lines and the kick only in band 7.


Unit conductance of the levers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``outputtanksizer levers --unitdf`` runs the ``unit_df`` bench on the unit of a lever in that lever's own tank. Every
buildable lever of the table but the two with a common-mode sense ran on 2026-12-23, in two runs. The rise of g at A
from 10 to 200 mV at ss_hot lies between 0.110 and 0.285 mS for every lever without own lines at a low overdrive
(0.156 mS for the baseline). With own lines it is 0.067 mS at 0.47 V, 0.049 and 0.050 mS at 0.46 V (margin 1.15
and 1.0) and 0.015 mS at 0.44 V. ``build/levers/results.json`` holds every record. The table gives the whole unit's g at A at 10 mV at ss_hot and its rise from 10 to 200 mV
per side at A and at B, and the lever's band-7 gain at 10 mV and compression at ss_hot from the core ``tran`` beside
the compression model's, with the offset and kappa of the baseline's calibration at ss_hot (-0.276 mS and 1.066 from the first
``unit_df`` records of that day, section "Against the core") and R_IN of the baseline's tran run.

.. list-table::
   :header-rows: 1

   * - lever
     - g at A, 10 mV, ss_hot
     - rise at A / B, ss_hot
     - rise at A, tt / ff_cold
     - core, ss_hot
     - model, ss_hot
   * - ``baseline``
     - 0.029 mS
     - 0.156 / 0.194 mS
     - 0.083 / 0.087
     - 13.79 dB, 31.3 mV
     - 13.79 dB, 31.3 mV
   * - ``margin_115``
     - 0.028
     - 0.137 / 0.167
     - 0.074 / 0.076
     - 13.88, 32.4
     - 13.87, 32.8
   * - ``split_074``
     - 0.042
     - 0.180 / 0.155
     - 0.095 / 0.097
     - 12.29, 43.3
     - 12.31, 41.4
   * - ``m115_p5``
     - 0.127
     - 0.138 / 0.170
     - 0.083 / 0.101
     - 11.19, 55.0
     - 11.03, 52.8
   * - ``lines_m115_vgs047``
     - 0.105
     - 0.067 / 0.083
     - 0.004 / -0.015
     - 11.88, 61.0
     - 11.54, 69.1
   * - ``lines_m100_vgs044``
     - 0.066
     - 0.015 / 0.018
     - -0.048 / -0.087
     - 12.96, 67.6
     - 12.59, 79.8

The margin, the split and the PMOS share move the units' net small-signal conductance more than its rise, and the
model with the baseline's calibration follows their core compression within 5 %. The cross-coupled devices on their
own lines at a low overdrive remove the rise itself: at 0.44 V it falls to a tenth of the baseline's at ss_hot and
turns into an expansion at tt and ff_cold. There the model, which sees only the units, gives 13 to 18 % more than the
core. What is left of the compression then most likely comes from the rest of the core (the common-gate stage
above all), which the model holds linear. That was not isolated.


Running the study
-----------------

::

   outputtanksizer study                       # every candidate of design/study.toml
   outputtanksizer study --candidate ab_050    # one candidate
   outputtanksizer study --choose ab_050_share # record the chosen unit from the last run

The study needs the gm/ID tables (``outputtanksizer tables``). The run of 2026-12-23 took 2027 s on 4 workers for all
candidates, ``class_a`` and ``mixed_050`` among them. Each run keeps its deck and log under ``build/study/runs``. A
candidate of the retired kinds ``a`` or ``mixed`` in ``design/study.toml`` is refused with an error that names it.
