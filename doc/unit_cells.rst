Unit transconductor and active-inductor cell
============================================

The active-inductor cells of ``bpamp`` are built from one unit. The unit transconductor ``gm_unit`` is an NMOS
differential pair linearized by triode MOS degeneration, after the transconductor of Krummenacher and Joehl cited in
"Tuned Active Inductor and Switched Bandpass Amplifier in CMOS Technology" (section "Bandpass Amplifier"). The unit
active-inductor cell ``ai_unit`` connects two of them as a gyrator between the nodes A and B. This page gives the
circuits, the hand calculation that sized them at tt, the runs that check it, and the layout.

Unit transconductor
-------------------

The input pair M1/M2 runs in saturation with its drains on the outputs. The triode devices M3/M4 lie in series between
the two sources and take their gates from the inputs, so that their conductance follows the pair's overdrive. Each
source has its own tail sink, M5 and M6. The tail gate ``tg`` is connected to the bias line ``vbn`` through M7 when
``en`` is high and pulled to ground by M8 when it is low, so that no switch sits in the signal path or in the stack.
The inverter M9/M10 makes the complement of ``en`` inside the cell.

.. list-table:: Ports of ``gm_unit``
   :header-rows: 1

   * - port
     - function
   * - inp, inn
     - gates of the pair and of the triode devices
   * - outp, outn
     - drains of the pair; current into ``outp`` rises with ``inp``
   * - vbn
     - tail bias line, the gate voltage of a diode-connected tail unit
   * - en
     - high connects the tails to ``vbn``, low turns them off
   * - vdd, vss
     - supply of the inverter, ground and substrate

In the half circuit the transconductance is

.. math::

   G_m = \frac{g_{m1}\,(g_{ds3} + g_{ds5})}{g_{m1} + g_{mb1} + g_{ds1} + g_{ds3} + g_{ds5}} = \frac{g_{m1}}{N}

because the midpoint of M3/M4 is at rest for a differential signal. N is the degeneration factor of the plan's
headroom table.

Unit active-inductor cell
-------------------------

G_m1 reads A through coupling capacitors and drives B with its outputs crossed, so it does not invert. G_m2 reads B and
drives A straight, so it inverts. Node A then sees the inductance L = C_B / (G_m1 G_m2). Each transconductor input is
AC-coupled by a ``cap_cmim`` whose top plate is on the gate and biased through an ``rppd`` resistor from its own gate
bias line, so the common mode of A and B is free of the pairs' gate-source voltage.

.. list-table:: Ports of ``ai_unit``
   :header-rows: 1

   * - port
     - function
   * - ap, an
     - node A, read by G_m1 and driven by G_m2
   * - bp, bn
     - node B, driven by G_m1 and read by G_m2
   * - vg1, vg2
     - gate bias lines of G_m1 and G_m2
   * - vbn, en
     - tail bias line and enable of both transconductors
   * - vdd, vss
     - supply and ground

Hand calculation
----------------

The unit is sized for band 1 at the plan's nominal point: f_BP1 = 125 MHz with C = 5.4 pF on each node, so
G_m = 2 pi f_BP1 C = 4.241 mS. Both transconductors are the same unit, which makes C_B/C_A = 1. The bias is the
plan's: A and B at 0.68 V, the pair's sources at 0.30 V and N = 3.

``outputtanksizer handcalc`` takes one two-finger reference unit of each device (10 um of input pair, 12 um of tail,
8 um of triode device) to an ngspice operating point at tt, 27 C and 1.2 V, at the cell's own terminal voltages. The
pair and tail points are found on a V_GS sweep at gm/ID = 13.5 and 9.0. The triode point has its gate at the pair's
gate voltage and 1 mV across it. The run of 2026-12-22 gave:

.. list-table:: Reference operating points, per two-finger unit, tt
   :header-rows: 1

   * - device
     - V_G
     - I_D
     - g_m
     - g_mb
     - g_ds
   * - pair, L = 0.15 um, 2 x 5 um
     - 0.829 V
     - 85.0 uA
     - 1.147 mS
     - 0.121 mS
     - 0.089 mS
   * - tail, L = 0.5 um, 2 x 6 um
     - 0.469 V
     - 152 uA
     - 1.372 mS
     - 0.176 mS
     - 0.080 mS
   * - triode, L = 0.2 um, 2 x 4 um
     - 0.829 V
     - 1.2 uA
     -
     -
     - 1.204 mS

The calculation then runs as follows.

1. g_m1 = N G_m = 12.72 mS, which is 11.1 pair units. Rounded to an even count for the common-centroid row, this is
   12 units, W = 120 um, with g_m1 = 13.77 mS and I_D = 1.020 mA a side.
2. The tail carries I_D at 152 uA a unit, which is 6 units, W = 72 um, with g_ds5 = 0.537 mS.
3. The source conductance that N asks for is g_m1 (1 + (g_mb1 + g_ds1)/g_m1) / (N - 1) = 7.76 mS. Less g_ds5 this
   is 7.22 mS of triode conductance, 6 units, W = 48 um.
4. With the rounded sizes the formula above predicts G_m = 4.443 mS (N = 3.10) at gm/ID = 13.5.

The coupling capacitor is 26 um square, 1.02 pF, and the bias resistor is an rppd of 0.5 um width, 7 bends and
28.52 um segments, 120 kohm at res_typ. Against the 0.109 pF of C_gg of the pair and triode devices this predicts a
coupling gain of 0.90 and a high-pass corner of 1.18 MHz at tt. The same calculation with the resistor and the
capacitor both 10 % low, as at ff_cold, gives 1.44 MHz, under the plan's 2 MHz.

Check by simulation
-------------------

The bench ``build/benches/gm_unit.sp`` biases the unit as the amplifier will: the tail line comes from one tail unit
fed with I_D/6, the gates sit at 0.829 V and the outputs are held at 0.68 V. It drives the inputs differentially at
1 MHz and reads the differential output current, then drives the outputs in antiphase with the inputs at rest for the
output conductance. ``outputtanksizer bench gm_unit`` ran it on the schematic:

.. list-table:: ``outputtanksizer bench gm_unit``, schematic, bench bias fixed at the tt design values
   :header-rows: 1

   * - corner
     - G_m
     - against the hand calculation
     - I_D a side
     - g_out a side
     - A0 = G_m / g_out
   * - tt
     - 4.253 mS
     - -4.3 %
     - 0.947 mA
     - 0.334 mS
     - 12.7
   * - ss_hot
     - 3.757 mS
     - -15.4 %
     - 0.928 mA
     - 0.312 mS
     - 12.1
   * - ff_cold
     - 4.960 mS
     - +11.6 %
     - 0.964 mA
     - 0.333 mS
     - 14.9

The signoff row ``unit_gm`` holds the tt value within 10 % of the hand calculation on the extracted netlist, where it
reads -4.29 %, and the stretch row ``unit_gm_corners`` prints all three corners. The bias of the bench is fixed, so the
corner spread is that of the devices alone; the trim of a later issue takes it out. The tail carries 7 % less than the
hand calculation because the reference unit runs at V_DS = V_GS and the tails at 0.3 V.

The intrinsic gain A0 of 12.7 is below the plan's assumed 20, so the output conductance of the units costs more
bandwidth than the plan's estimate of 2 f_BP/A0. The sizing model of the next issues takes g_out from this bench.

Mismatch
--------

The bench ``build/benches/gm_offset.sp`` shorts the inputs at their bias and reads the differential output current,
divided by G_m, as the input offset. The signoff stretch row ``unit_offset`` runs it for 10 mismatch samples at tt and
gave a standard deviation of 2.60 mV.

The unit as an inductor
-----------------------

The bench ``build/benches/ai_tank.sp`` places 5.4 pF on each of A and B, holds their common mode at 0.68 V through
chokes, drives A with a differential current and finds the resonance where the phase of Z_A falls through zero,
between 40 and 400 MHz. It also reads the gate-to-node ratio of both coupling networks at 125 MHz.

.. list-table:: Tank bench at tt
   :header-rows: 1

   * - netlist
     - run
     - resonance
     - peak impedance
     - coupling ratio, G_m1 and G_m2
   * - schematic
     - ``outputtanksizer bench ai_tank``
     - 100.6 MHz
     - 1.75 kohm
     - 0.844 and 0.858
   * - extracted
     - ``signoff run signoff/bpamp.toml``, rows ``unit_f0``, ``unit_rp`` and ``unit_coupling``
     - 93.6 MHz
     - 1.65 kohm
     - 0.802 and not printed

Over the corners the extracted unit resonates between 84.7 and 106.0 MHz.

The ideal value for one unit and 5.4 pF is 4.25 mS x 0.90 / (2 pi 5.4 pF) = 113 MHz. The coupling ratio is below the
0.90 predicted from C_gg alone, and the cell adds capacitance of its own to each node. In the extracted netlist each
gate node carries another 44 to 54 fF of wiring, which lowers the coupling ratio to 0.80. The sizing model must
therefore take the input capacitance of the transconductor, the coupling ratio and the node capacitance of the cell
from simulation, and the next layout should keep the gate nodes short.

Layout
------

``outputtanksizer layout`` draws both cells with klayout.db and the kit's SG13_dev PCells into ``build/gds``.

The transconductor is drawn in four rows, bottom to top: control, tails, triode devices and input pair. Each pair row is
a common-centroid array of two-finger units in the order ABBA, with a one-finger dummy at each end whose gate, source
and drain are tied to ``vss``. The control row follows the same rule, with its PMOS devices and their two dummies,
tied to ``vdd``, inside an n-well and an n+ ring. Every terminal is brought on Metal1 to a Metal2 track above or below
its row, and the tracks of one net are joined by a vertical Metal3 trunk at the right of the cell. A p+ substrate ring
encloses the cell and is tied to the ``vss`` trunk. The ports are labelled on the Metal3 trunks.

The active-inductor cell places two transconductors side by side, with a channel of Metal4 buses above them and the
four capacitors and four bias resistors above the channel. The transconductor trunks rise on Metal3 to their buses, the
bottom plates drop on Metal5, and each top plate reaches Metal5 through a TopVia1 landing below its capacitor. The cell
has its own p+ ring, tied to the ``vss`` bus, and its ports are labelled on the Metal4 buses.

.. list-table:: ``signoff run signoff/bpamp.toml``, items of the unit cells
   :header-rows: 1

   * - cell
     - area
     - DRC
     - LVS
     - extracted wiring capacitance
   * - gm_unit
     - 2808 um^2
     - no violation
     - 10 devices and 8 ports match
     - 237 fF
   * - ai_unit
     - 14363 um^2
     - no violation
     - 28 devices and 10 ports match
     - 697 fF

``tests/layout/layout_check.py`` finds in the GDS a p+ ring around the devices of every drawn cell, a dummy at both
ends of every row of fingers, and a label on metal for every port of the schematic. The planted faults
``guard_ring_removed`` and ``dummy_removed`` of ``signoff/bpamp.toml`` patch the generator and are caught by it.

Transient cost
--------------

``outputtanksizer steptime`` runs the extracted ``ai_unit`` (``signoff extract signoff/bpamp.toml ai_unit``, wiring
capacitance only) in the tank above, driven at 125 MHz for 20 periods with a step limit of a fortieth of a period, in
one ngspice thread. Three runs made 808 time points each in 2.28 to 2.84 s, so one step costs 2.8 to 3.5 ms on this
machine. The unit holds 38
transistors. A band-7 core of seven units, the common-gate stage, the loads and the bias has about ten times as many,
so a step of the whole core is expected near 30 ms, at the top of the 20 to 40 ms that the transient bench can afford.
The tran bench must therefore search the amplitude rather than step through eight, and count periods by the settling
of the tank.
