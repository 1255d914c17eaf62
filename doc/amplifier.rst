Amplifier core and its model
============================

``bpamp`` is sized from a target table by ``outputtanksizer size``. The command reads the table, the sizing
choices and the gm/ID tables, measures the chosen unit in ngspice, solves the half-circuit model for the targets in
band 4 at tt and writes ``design/bpamp.json``. ``outputtanksizer netlist`` renders the core from that file with
Jinja2, and the benches ``ac`` and ``predict`` judge it. This guide describes the core, the model, the sizing and
the first results. The figures below come from the runs of 2026-12-23 named with each table.

The core
--------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - part
     - circuit
   * - common-gate input
     - An NMOS a side (L 0.28 um, gm/ID 14) with its source on the input pin at about 0.30 V and its drain on A.
       Its gate is coupled from the opposite pin through a cap_cmim of five times its C_gg and biased from ``vcg``
       through a 120 kohm rppd, so the device sees about 1.6 times the pin voltage.
   * - sinks and sources
     - An NMOS sink (L 0.5 um, gm/ID 10) under each pin and a PMOS source (L 0.5 um, gm/ID 8) over each A, both
       mirrored 16 times from the reference current ``ibc``.
   * - tank
     - R_L as one rppd across A, C_A and C_B as cap_cmim from each node to vss, besides what the units bring.
   * - units
     - Seven ``unit_ab`` in cells of 1, 2 and 4 on ``en1``, ``en2`` and ``en4``.
   * - common-mode feedback
     - One amplifier per node pair: a 20 kohm rppd divider, an NMOS pair with a mirror load and a 20 uA tail, and a
       2 pF cap_cmim on its output. It drives the units' PMOS line of that node (``vbpa`` or ``vbpb``) against
       ``vcm``. The divider at B is also B's differential DC path.

.. list-table:: Ports
   :header-rows: 1
   :widths: 20 20 60

   * - port
     - kind
     - function
   * - inp, inn
     - analog input
     - differential input, DC set by the common-gate stage
   * - outp, outn
     - analog output
     - the tank nodes A. The rows hold with outp and outn unloaded. A resistance across A adds to R_L and lowers
       the gain.
   * - en1, en2, en4
     - digital input
     - enables of the cells of 1, 2 and 4 units
   * - pd
     - digital input
     - power-down of the units
   * - ibu, ibc
     - bias current
     - reference currents of the units' NMOS line and of the common-gate stage and the CMFB tails
   * - vcg, vcm
     - bias voltage
     - gate line of the common-gate devices and the common-mode reference of A and B
   * - vdd, vss
     - supply
     - 1.2 V nominal

The bias block, the trim DACs and their codes do not exist yet, so the benches feed ``ibu``, ``ibc``, ``vcg`` and
``vcm`` from ideal sources at the design's nominal values. The sizing writes ``ibc`` to 1 nA and ``vcg`` to
1 uV, so that the design does not hang on the last bits of its solver. The reference currents are drawn from vdd,
so the supply current includes them.

Start-up
--------

The core must come to its operating point after a power-up, after a band change and after a common-mode step at its
input. The CMFB of each node pair sets its common mode through the units' PMOS lines, and each unit passes its three
bias lines through transmission gates while it is on (see "Unit cells"). The ``startup`` bench trims ``ibu`` at band 4
as the ``tran`` bench does, drives the pins from 50 ohm through 1 nF each and leaves the outputs unloaded. It takes the
operating point of the run's band and then judges three events by the worst distance from that point.

.. list-table::
   :header-rows: 1

   * - event
     - conditions
     - judged
   * - power-up
     - supply, ``ibu``, ``ibc``, ``vcg``, ``vcm`` and the enables rise together from zero in 20 ns (bands 1 and 7)
       and in 20 us (band 7), with no operating point (uic)
     - 8 us after the ramp ends, the common modes of A and B and the CMFB outputs ``vbpa`` and ``vbpb``
   * - band change
     - band 1 at its operating point, then ``en2`` and ``en4`` rise in 1 ns
     - 8 us after, the same four
   * - common-mode step
     - 50 mV at the source
     - 4 us after, the common modes of A and B

Every signoff row ``startup_*`` allows 1 mV. The rows run at tt, ss_hot and ff_cold, and the power-up and band change
also at ss, 1.08 V and -40 C, the crossing of the slow corner with the cold end of the range.
``outputtanksizer core --bench startup`` runs the bench on the schematic core, with the schematic units or, with
``--units extracted``, with the ``unit_ab`` that ``signoff extract`` gives, and ``--temp -40`` with ``--corner ss_hot``
gives the crossing.

.. list-table:: Worst distance from the operating point in mV, bands 1 and 7 (``outputtanksizer core --bench startup``,
   2026-12-25)
   :header-rows: 1

   * - corner
     - units
     - trimmed ibu
     - power-up, 20 ns
     - power-up, 20 us
     - band change
     - common-mode step
   * - tt
     - schematic / extracted
     - 194.8 / 372.1 uA
     - 0.000 / 0.000
     - 0.000 / 0.000
     - 0.000 / 0.001
     - 0.000 / 0.000
   * - ss_hot
     - schematic / extracted
     - 253.9 / 513.4 uA
     - 0.001 / 0.000
     - 0.000 / 0.000
     - 0.002 / 0.002
     - 0.000 / 0.001
   * - ff_cold
     - schematic / extracted
     - 147.8 / 275.1 uA
     - 0.000 / 0.000
     - 0.000 / 0.000
     - 0.000 / 0.001
     - 0.000 / 0.000
   * - ss, 1.08 V, -40 C
     - schematic / extracted
     - 167.9 / 320.3 uA
     - 0.008 / 0.001
     - 0.001 / 0.000
     - 0.027 / 0.009
     - 0.004 / 0.001

Every case lies within 0.03 mV of its operating point, so the settling times of the rows leave a wide margin. The
figures with extracted units come from the schematic core with the ``unit_ab`` of ``signoff extract``, which signoff
does not judge until the core is laid out.

The model
---------

The model works on one side of the differential half circuit. The admittance of node A is that of C_A, R_L, the
sense divider, the PMOS source and the units:

    Y_A = j omega C_A + 1/R_L + 1/R_sense + g_source + n y_AA,on + (7 - n) y_AA,off

and node B likewise. The units enter through their measured admittances. ``outputtanksizer size`` runs one unit with
A and B held at 0.6 V, its PMOS lines set so that no DC current flows into either node, and sweeps it from 25 MHz
to 4 GHz with each node pair driven in turn, on and off, at tt, ss_hot and ff_cold. The four admittances y_AA,
y_AB, y_BA and y_BB then carry G_m1 and G_m2 with their phase, the coupling network, the output losses and the
load cells' compensation, the neutralization residue and the on and off capacitance of the unit. The gyrator
reflects B onto A:

    Y_A,eff = Y_A - Y_AB Y_BA / Y_B

The common-gate device is taken from the gm/ID tables at its corner, at the current that its sink mirrors and the
source voltage that this current sets. Its gate is a capacitive divider of the coupling capacitor, C_gs, C_gd and
C_gb, so the gate moves with both pins and with the drain. With alpha and beta the gate's share of the pin and of
the drain voltage, the gain from the pins to A is

    A_v = (g_m (1 - alpha) + g_mb + g_ds + j omega C_gd alpha) / (Y_A,eff + g_ds + g_m beta + j omega C_gd (1 - beta))

and Re(Z_IN) follows from the pin current. The capacitor and rppd values at each corner are the drawn values
scaled by probes of the kit's cap_cmim and rppd in the same ngspice run. f_BP is the first falling zero of the
gain's phase between 0.45 and 1.8 times n x 125 MHz, and the bandwidth is taken between the first rising and the
last falling -3 dB crossing of a sweep from 0.25 to 4 times n x 125 MHz, as the benches take them.

The units of the extracted view are measured at each corner on the unit that the parasitic model
(``design/unit_parasitics.json``) predicts after extraction for the unit's sizes. The model, its drawn sizes and its
check on a size left out of the fit are given in the unit guide, section "Parasitic model". A unit outside the
fitted sizes stops the sizing.

The sizing
----------

``outputtanksizer size [TARGETS]`` sizes the core for a target table (default ``targets/bpamp.toml``) with the
choices of ``design/sizing.toml``:

1. C_A is estimated from the gain, bandwidth and R_IN targets with the common-gate device's output conductance.
   The targets of 13.5 dB, 130 MHz and 95 ohm need 6.50 pF a side, more than the 5.4 pF of the plan, because the
   device's g_ds loads A.
2. The unit is sized by the rules of the study's chosen candidate for that C_A and the chosen C_B/C_A, and its
   admittances are measured at the three corners.
3. C_A and C_B beside the units, R_L and the gate width of the common-gate device are solved so that band 4 at tt
   meets 500 MHz, 13.5 dB, 130 MHz and 95 ohm on the extracted units.
4. The drawn sizes are rounded to the kit's grids and every band is predicted at every corner on both views. The
   solve fails if C_B beside the units falls below the 0.25 pF kept for the core's own wiring, or if the band-7
   swing at 50 mV rms input leaves a device of the common-gate stack out of saturation at ss_hot.

The file names its generator, and the same inputs give the same file. A bad target table or choice file stops the
command before anything is written.

The chosen C_B/C_A is 1.0. At 0.5, 0.7, 0.8 and 0.9 the seven extracted units bring more capacitance to B than the
tank can hold with the margin, because each unit adds 229 fF a side of wiring to its 481 fF on the schematic. The
drawn unit then resonates with C_B/C_A = 0.81 of the totals, since its measured G_m lies below the unit rules'
target.

.. list-table:: Sized core (``outputtanksizer size``, 2026-12-23)
   :header-rows: 1

   * - quantity
     - value
   * - C_A beside the units / in all
     - 1.655 pF / 6.649 pF a side
   * - C_B beside the units / in all
     - 0.371 pF / 5.369 pF a side
   * - R_L
     - 394.6 ohm a side (one rppd of 789 ohm across A)
   * - common-gate device
     - 166.9 um in 34 fingers, 1.00 mA a side, vcg 0.747 V
   * - unit capacitance at 125 MHz, A and B
     - 480.5 fF on the schematic, 710 fF extracted

Acceptance on the schematic
---------------------------

The ``predict`` bench runs the ``ac`` bench and compares it with the model on the schematic units, because
``bpamp`` has no layout yet. The table is from ``outputtanksizer core --bench ac`` (each entry model / ngspice).

.. list-table:: tt, schematic
   :header-rows: 1

   * - band
     - f_BP MHz
     - gain dB
     - bandwidth MHz
     - Re(Z_IN) ohm
     - supply mA
   * - 1
     - 176.1 / 174.3 (+1.0 %)
     - 14.59 / 14.54 (+0.6 %)
     - 151.0 / 151.2 (-0.1 %)
     - 102.7 / 103.3 (-0.5 %)
     - 6.20 / 6.18
   * - 2
     - 352.1 / 349.6 (+0.7 %)
     - 14.24 / 14.19 (+0.6 %)
     - 156.8 / 157.1 (-0.2 %)
     - 99.7 / 100.3 (-0.7 %)
     - 9.86 / 9.84
   * - 3
     - 527.2 / 524.0 (+0.6 %)
     - 14.13 / 14.07 (+0.7 %)
     - 158.6 / 159.0 (-0.2 %)
     - 96.7 / 97.7 (-1.0 %)
     - 13.52 / 13.49
   * - 4
     - 701.4 / 697.5 (+0.6 %)
     - 14.22 / 14.15 (+0.8 %)
     - 156.6 / 157.0 (-0.3 %)
     - 93.8 / 95.1 (-1.3 %)
     - 17.18 / 17.14
   * - 5
     - 874.8 / 870.4 (+0.5 %)
     - 14.53 / 14.46 (+0.8 %)
     - 150.7 / 151.2 (-0.4 %)
     - 90.8 / 92.5 (-1.8 %)
     - 20.84 / 20.80
   * - 6
     - 1047.4 / 1042.5 (+0.5 %)
     - 15.09 / 15.00 (+1.0 %)
     - 141.0 / 141.7 (-0.5 %)
     - 87.5 / 89.6 (-2.4 %)
     - 24.50 / 24.45
   * - 7
     - 1219.2 / 1213.9 (+0.4 %)
     - 15.94 / 15.83 (+1.3 %)
     - 127.6 / 128.4 (-0.7 %)
     - 83.6 / 86.3 (-3.1 %)
     - 28.16 / 28.10

At ss_hot the errors lie within 3.6 % and at ff_cold within 4.4 %, both led by Re(Z_IN) in band 7. The schematic
core resonates about 39 % above n x 125 MHz because its units lack the 229 fF a side of wiring that the external
capacitors leave room for.

Sign-off on the schematic
-------------------------

``signoff/bpamp.toml`` declares ``bpamp`` with ``layout = ""`` until the core is drawn, so ``signoff run`` holds its
schematic to every row in the items ROW/schematic, and each row itself stays open because the core has no layout.
The items below are from ``signoff run signoff/bpamp.toml`` in the CI run of commit 472ec69 on 2026-12-25
(untrimmed, at the nominal bias). The schematic units lack their wiring, about a quarter of the tank, so an item
that passes on the schematic does not meet its row. The last column gives the model's figure for the extracted core
(``design/bpamp.json``).

.. list-table::
   :header-rows: 1
   :widths: 28 30 10 32

   * - item
     - worst figure
     - verdict
     - model, extracted core
   * - predicted_fbp/schematic
     - 1.00 % (tt, band 1)
     - pass
     - \-
   * - predicted_gain/schematic
     - 1.12 % (tt, band 7)
     - pass
     - \-
   * - predicted_bandwidth/schematic
     - -0.62 % (tt, band 7)
     - pass
     - \-
   * - predicted_input_resistance/schematic
     - -3.16 % (tt, band 7)
     - pass
     - \-
   * - gain/schematic
     - 12.28 dB (ss_hot, band 5)
     - pass
     - 11.11 dB (ss_hot, band 7), under 12 dB untrimmed, and after the trim at ss_hot under 12 dB in bands 3 to 7
   * - bandwidth/schematic
     - 169.6 MHz (ff_cold, band 2), 6 of 21 runs over
     - fail
     - 147.0 MHz (ss_hot, band 7) untrimmed, and after the trim at ss_hot over 160 MHz in bands 5 to 7
   * - input_resistance/schematic
     - 113.6 ohm (ss_hot, band 1), 1 of 21 runs over
     - fail
     - 111.7 ohm (ss_hot, band 1)
   * - supply_current/schematic
     - 28.54 mA (ff_cold, band 7)
     - fail
     - 28.53 mA (ff_cold, band 7) untrimmed, and 37.31 mA after the trim at ss_hot
   * - fbp_error/schematic
     - 19.3 to 62.5 %, untrimmed (62.5 % at ff_cold, band 3)
     - fail
     - -14.7 to +17.7 %, untrimmed
   * - fbp_error_mismatch/schematic
     - 36.8 to 42.5 % over 30 runs, untrimmed
     - fail
     - \-
   * - trim_convergence/schematic
     - no value, the core has no trim
     - fail
     - \-

Every item that fails has its own row in ``signoff/pending`` with these figures.

Compression on the schematic
----------------------------

The ``tran`` bench judges the row input_compression. Compression is a steady-state figure, held for an AC-coupled
input under a continuous signal, so the bench measures every amplitude step in steady state. It drives the pins from
a 100 ohm differential source (50 ohm a side) through 1 nF a pin, and the input is the differential rms voltage
between the pins. Before it measures, it trims the unit current at the port ``ibu`` by secant search until band 4
sits within 0.02 % of 500 MHz, which stands in for the band-4 code search until the trim DAC and the calibration
exist. An .ac run then gives f_BP of the band, the small-signal gain and the drive's transfer to the pins, and a
second .ac run from 10 kHz to 30 MHz gives the slow time constants: the high-pass corner of every coupled gate against
the node that drives it, and that of the pins' coupling. The drive is a sine at f_BP whose amplitude rises over its
first three periods.

Steady state takes far longer to reach by simulated time than CI allows. The units' gate coupling (120 kohm with
about 1.16 pF) has a time constant of 139 ns at tt, and the CMFB, which holds the common mode of A and B by moving
the units' PMOS lines through those couplings, rings for more than 2 us in band 7 before the gain settles (one run of
5 us at tt). The bench therefore starts each step from the charge balance of that step instead:

1. A short run from a given state (the coupled gates, the nodes of A and B, the CMFB lines ``vbpa`` and ``vbpb`` and
   the pins, forced for the first 0.1 ns), with the CMFB lines held, gives the mean voltage of every slow node over
   whole periods once the tank has settled.
2. An operating point with every slow node forced at those means gives the circuit's DC currents there; the rest of
   each node's mean current, which the run measured (zero at A and B, the hold current of each CMFB line and the
   coupling current of each pin), is what the signal rectifies.
3. An operating point with those rectified currents injected gives the mean voltages of the steady state.
4. Each coupled gate is started at its line, plus the offset that its leakage gives it at the operating point,
   less the charge shift that the swing gives it. The short runs measure that shift as the gate's offset from its
   line less what its drive's common-mode shift couples in, taken back through the gate's own time constant.

A judged run then starts from that state, holds the CMFB lines while the tank builds up (12 ns after the ramp) and
takes two windows of whole periods (5 ns, two periods at the least) one slow time constant apart: the largest of the
gates' and the pins' time constants at that corner, 139.8 ns at tt. Its gain, output phase and pin voltage come from
the later window.

The first step is the small-signal reference at 2 mV, started from the operating point. Two estimates from short runs
(at 12 mV and at the point that it predicts) place the next judged step, and judged steps follow until two of them
bracket the 1 dB point within 1.13 times. Before each judged step the state of the last one is scaled to the new
amplitude as the square of the swing and refined by two short runs. The post step (``outputtanksizer post tran``)
then

- fails the run if the reference lies more than 0.02 dB from the .ac gain;
- fails it if a step has not settled, that is, if its gain moved more than 0.01 dB or any slow node more than 5 mV
  between its windows;
- fails it unless the smallest step 1 dB down and the largest below it lie within 1.15 times, and interpolates the
  1 dB point between them linearly in the logarithm of the input, and the output's phase there.

A run whose steps reach 200 mV without falling 1 dB prints that step as a bound. The gain limit of the settling test
is what the 1 dB point needs: near the point the gain falls about 2 dB for each unit of the logarithm of the
input, so 0.01 dB moves the point by 0.1 mV in band 7 and 0.2 mV in band 1.
The node limit catches a slow node that has not yet moved the gain. In the runs below the worst node moved 1.0 mV
with 0.001 dB of gain, in band 1 at ff_cold.
The largest gain drift between windows was 0.009 dB, close to its limit, in band 6 at ff_cold, where the
nodes moved 0.1 mV.

The table gives ``outputtanksizer core --bench tran`` on the schematic, run on 2026-12-25 on the design of this
guide (the common-gate gates on 60 kohm, see below, and the units' lines on transmission gates): the 1 dB point, the output's phase against the input there, and
the gain of the 2 mV reference.

.. list-table::
   :header-rows: 1

   * - band
     - tt
     - ss_hot
     - ff_cold
   * - 1
     - 46.91 mV, 6.4 deg, 14.84 dB
     - 46.13, 1.6, 14.24
     - 41.15, 10.4, 15.27
   * - 2
     - 40.66, 8.8, 14.68
     - 40.53, 2.1, 13.78
     - 34.78, 13.5, 15.31
   * - 3
     - 36.00, 10.1, 14.68
     - 37.10, 2.3, 13.49
     - 29.80, 15.2, 15.49
   * - 4
     - 31.95, 11.0, 14.83
     - 34.26, 2.4, 13.36
     - 25.54, 16.3, 15.82
   * - 5
     - 28.10, 11.7, 15.15
     - 31.55, 2.4, 13.39
     - 21.64, 17.1, 16.33
   * - 6
     - 24.27, 12.2, 15.64
     - 28.74, 2.3, 13.56
     - 17.94, 17.6, 17.03
   * - 7
     - 20.42, 12.5, 16.34
     - 25.75, 2.2, 13.90
     - 14.38, 18.1, 18.00

Every band at every corner compresses below 50 mV. Before the repair the bench took its 10 mV step, already
0.12 to 0.25 dB compressed in band 7, as the reference, measured 20 ns after each step started and coupled the pins
through 1 uF from ideal sources. On the design before the common-gate gates moved to 60 kohm it gave 28.2, 31.3 and
22.2 mV in band 7 and 54.0, 53.1 and 49.5 mV in band 1 at tt, ss_hot and ff_cold (``outputtanksizer core --bench tran
--band 7 --band 1``, 2026-12-23). In band 7 the tank also detunes under the signal: the output's phase moves from
-1.6 degrees at 2 mV to 12.5 degrees at the 1 dB point at tt, and to 18.1 degrees at ff_cold.

The bench's method is checked against a second simulation, ``outputtanksizer steady``, which runs the bench at one
corner and band and then long runs of the same deck from t = 0 (4 us, unforced) at 2 mV and at the bench's 1 dB
point times 1/1.04, 1 and 1.04, with their gain taken over the last whole periods. It writes the record
``tests/cases/tran_steady_CORNER_bBAND.json`` and the bench's log beside it, and ``tests/test_core_tran.py`` holds the
bench's 1 dB point within 0.5 mV of the long runs' and the slow nodes of the bench's step at the point within 1 mV of
the long run at the same drive.

The records of 2026-12-25 (``outputtanksizer steady --corner tt --band 7`` and ``--band 1``) give:

.. list-table::
   :header-rows: 1

   * - tt
     - bench: 1 dB point, phase
     - long runs: 1 dB point, phase
     - step at the point against the long run: gain, worst slow node at the first and last window
   * - band 7
     - 20.420 mV, 12.53 deg
     - 20.377 mV, 12.61 deg
     - +0.0058 dB; +0.19 mV (node B), +0.13 mV (node A)
   * - band 1
     - 46.906 mV, 6.38 deg
     - 46.830 mV, 6.35 deg
     - +0.0067 dB; -0.51 mV, -0.57 mV (coupled gates of the units)

The long runs' last two windows lay within 0.0001 dB and 0.011 mV of each other in band 7. The CMFB lines ended
within 0.12 mV of the long run in band 7 (vbpa 607.66 against 607.55 mV) and within 0.23 mV in band 1 (vbpa 600.61
against 600.61 mV, vbpb 587.39 against 587.62 mV), and the pins within 0.02 mV (300.05 and 302.89 mV). The review's
runs on the design with the gates on 120 kohm gave 20.2 and 46.8 mV with 1.2 us of settling through 2 nF a pin.

The common-gate stage's gates were coupled through 120 kohm, whose time constant with the gate's 1.7 pF coupling
capacitor (254 ns at tt) was the slowest of the core and set the window gap. At 60 kohm it is 127 ns, below the units'
139 ns, and the corner of 1.25 MHz stays two decades below band 1. The model does not carry that resistor, and the
sized design changed only in its length.

Predicted on the extracted units
--------------------------------

These are the model's figures for the core as it will be built, untrimmed at the nominal bias
(``design/bpamp.json``, sized on 2026-12-25 with the parasitic model). Each corner now has its own predicted
extracted unit, where the first sizing added the difference measured at tt to every corner, so f_BP at ss_hot and
ff_cold moved by 0.8 to 0.9 % against that sizing.

The binding rows are judged after the band-4 trim of the same run, and at ss_hot the trim makes the misses larger.
With the extracted units it raises ``ibu`` from 366 to 513 uA there, and the core then draws 37.31 mA in band 7
(``outputtanksizer core --bench startup --units extracted``, 2026-12-25). After that trim at ss_hot the core with the
extracted units fails the gain row in bands 3 to 7 and the bandwidth row in bands 5 to 7, so the bandwidths of the
table below hold untrimmed only. These two come from a trimmed .ac of the startup bench's deck, run outside the
project's commands on 2026-12-25, because no bench of the project measures gain and bandwidth after the trim with
the extracted units yet.

.. list-table::
   :header-rows: 1

   * - corner
     - band 1: f_BP, gain, bandwidth, Re(Z_IN)
     - band 4
     - band 7
     - band-7 supply
   * - tt
     - 125.0 MHz, 14.55 dB, 115.3 MHz, 102.9 ohm
     - 500.0, 13.50, 130.0, 95.0
     - 873.0, 13.55, 128.8, 88.4
     - 28.16 mA
   * - ss_hot
     - 107.1, 14.00, 106.1, 111.7
     - 428.1, 12.01, 133.2, 101.3
     - 746.4, 11.11, 147.0, 94.0
     - 27.76 mA
   * - ff_cold
     - 147.1, 14.95, 128.8, 92.6
     - 587.9, 14.61, 133.7, 87.0
     - 1026.1, 15.59, 119.0, 81.4
     - 28.53 mA

The band-7 supply current is over the 25 mA limit at every corner before the bias block is counted. The large-signal
study estimated 15.1 mA at tt and 21.0 mA at ss_hot for seven schematic units of the unit sized for C_A = 5.4 pF and
C_B/C_A = 0.5, with the trimmed current and without the common-gate stage. The sized unit carries 1.70 times that
unit's G_m, because C_A grew to 6.65 pF and C_B/C_A to 1.0, and the common-gate stage adds 2.0 mA. The band-7 gain
spreads from 11.1 dB at ss_hot to 15.6 dB at ff_cold, because the losses follow I_D while the compensation follows
g_m. Both are the subject of the sizing search and the I_Q trim.

Losses at A
-----------

The model keeps each loss at A apart (tt, extracted units, at f_BP, mS a side).

.. list-table::
   :header-rows: 1

   * - band
     - R_L, divider and PMOS source
     - common-gate g_ds
     - units at A, net of their compensation
     - reflected from B
     - of which the coupling network
   * - 1
     - 2.70
     - 0.97
     - 0.31
     - 0.52
     - 0.17
   * - 4
     - 2.70
     - 0.97
     - 0.84
     - 0.63
     - 0.34
   * - 7
     - 2.70
     - 0.97
     - 1.37
     - 0.06
     - 0.51

The coupling column is the loss that the coupling capacitors and bias resistors of the units' gates put on A,
from the gate lead and the resistors' load, with three coupled gates a node for every unit on. A test compares it with an
.ac run of ideal transconductors within 3 %. The reflected loss falls with n because the residue of the
neutralization grows as n squared.

Benches
-------

``ac`` drives the input pins through 1 uF bench capacitors, runs .op for the supply current and .ac from 0.25 to 4
times n x 125 MHz with 400 points a decade, and prints ``fbp_mhz``, ``fbp_err_pct``, ``gain_db``, ``bw_mhz``,
``rin_ohm`` and ``idd_ma``. ``predict`` adds the model's figures for the band and prints ``fbp_err_pct``,
``gain_err_pct``, ``bw_err_pct`` and ``rin_err_pct`` (model over simulation, the gain on the linear scale). The band
selects the enables through the parameter ``band``. ``outputtanksizer core`` runs either bench over every band and
corner on the schematic and prints the table above.

Two faults check that the acceptance sees a broken core. ``gml3_one_unit`` builds the cell of four units from one
unit and ``load_halved`` puts a second R_L in parallel with the first. Each is a patch of the core's template, and
signoff plants it in a copy, renders the netlist again and runs one item on the schematic. In the ``signoff run`` of
the CI run of 472ec69 (2026-12-25), ``gml3_one_unit`` failed ``predicted_fbp/schematic`` (bands 1 to 3 found no f_BP in their window, and bands 4
to 7 gave errors of 17 to 169 %) and ``load_halved`` failed
``predicted_gain/schematic`` (the model 49.4 to 61.3 % above the simulated gain). Once the core is laid out, the
rows themselves take over.
