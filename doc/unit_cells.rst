Unit cells
==========

The active-inductor cells of ``bpamp`` are built from one unit, ``unit_ab``, which the large-signal study chose
(candidate ``ab_050_share`` of "Large-signal study of the unit", C_B/C_A = 0.5). It holds two complementary
transconductors ``gm_ab`` (G_m1 from A to B with crossed outputs, G_m2 from B to A), a load cell ``load_ab`` at each
node pair, the dummy gates that keep an off unit's capacitance, twelve coupling capacitors with their bias resistors,
and the enable logic that switches the unit at its bias lines. This page gives the cells, the hand calculation, the
layout, and the figures of the schematic against the extracted netlist.

The first class-A unit (``gm_unit``, ``ai_unit``) and its hand calculation ``outputtanksizer handcalc`` are retired.
Their figures stay in "Large-signal study of the unit", which names the commit at which you can still find them.

Cells
-----

.. list-table:: Ports of ``gm_ab`` and ``load_ab``
   :header-rows: 1

   * - port
     - gm_ab
     - load_ab
   * - gnp, gnn
     - NMOS gates of the two sides
     - NMOS gates: the diode-connected device of the own side, the cross-coupled device of the other
   * - gpp, gpn
     - PMOS gates of the two sides
     - the same for the PMOS devices
   * - outp, outn
     - drains; current into ``outp`` falls as ``gnp`` and ``gpp`` rise
     - the node pair that the cell loads
   * - vdd, vss
     - supply, ground and substrate
     - supply, ground and substrate

``gm_ab`` also holds the neutralization devices: an off NMOS of half width from each NMOS gate to the opposite output
and an off PMOS of half width from each PMOS gate to the opposite output.

.. list-table:: Ports of ``unit_ab``
   :header-rows: 1

   * - port
     - function
   * - ap, an
     - node A, read by G_m1 and the load cell at A, driven by G_m2
   * - bp, bn
     - node B, read by G_m2 and the load cell at B, driven by G_m1
   * - vbn
     - NMOS bias line of every unit
   * - vbpa, vbpb
     - PMOS bias lines of the devices whose drains are on A and on B
   * - en, pd
     - the unit is on when ``en`` is high and ``pd`` is low
   * - vdd, vss
     - supply and ground

The devices, at L = 0.28 um, are sized by ``outputtanksizer study`` from ``design/study.toml`` and the gm/ID tables.

.. list-table:: Device sizes of the chosen unit
   :header-rows: 1

   * - device
     - NMOS
     - PMOS
   * - gm_ab main device
     - 9.15 um, 2 fingers
     - 18.36 um, 4 fingers
   * - gm_ab neutralization device
     - 4.55 um, 1 finger
     - 9.2 um, 2 fingers
   * - load_ab diode-connected device
     - 6.55 um, 2 fingers
     - 13.16 um, 4 fingers
   * - load_ab cross-coupled device
     - 7.2 um, 2 fingers
     - 14.4 um, 4 fingers
   * - dummy gate on an NMOS gate node
     -
     - 12.6 um, 4 fingers
   * - dummy gate on a PMOS gate node of G_m / of the load
     - 10.1 um / 15.16 um, 4 fingers
     -
   * - switches and enable logic
     - 1 um, L = 0.13 um
     - 2 um, L = 0.13 um

Each coupling capacitor is a 26 um square ``cap_cmim`` with its top plate on the gate, biased through a 120 kohm
``rppd`` (0.5 um wide, 7 bends) from its line.

Hand calculation
----------------

The sizing takes the per-metre g_m of the gm/ID tables at tt and 27 C, at V_GS = 0.52 V for the NMOS, at the PMOS V_SG
whose current per metre balances it (0.6702 V), and at |V_DS| = 0.6 V. For the drawn widths this gives
G_m = 9.15 um x 199.95 S/m + 18.36 um x 75.79 S/m = 1.8295 + 1.3915 = 3.2211 mS, against the sizing target of
3.2247 mS before the widths were rounded. The bench deck carries this value in a comment.

Benches
-------

``outputtanksizer netlist`` renders the benches from ``design/bpamp.json`` into ``build/benches``, and
``outputtanksizer bench NAME`` runs one on the schematic at every corner. signoff runs them on the extracted netlists.

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
   * - ``gm_ab``
     - holds both outputs at 0.6 V, sets the NMOS gates to 0.52 V and the PMOS gates to vdd less 0.6702 V, and drives
       both gates of each side with 0.5 V and -0.5 V at 1 MHz. G_m is the differential output current over the
       differential input. The outputs are then driven in antiphase for g_out a side.
   * - ``gm_ab_offset``
     - the same bias with the inputs at rest; the differential output current over G_m is the input offset
   * - ``unit_tank``
     - one unit in the band-1 tank of its rules, C_A = C_B = 6.50 pF a side for the sized unit, of which the bench's
       capacitors are these less the 702 fF a side that ``design/bpamp.json`` gives the extracted unit. vbn comes from a replica fed with the design reference current
       and vbpa and vbpb from bench-only common-mode integrators, as in the study. It gives the resonance of the
       differential impedance of A (zero phase, 40 to 400 MHz), its peak, and the gate-to-node ratios k1 of
       ``xa_np``/``xa_nn`` over A and k2 of ``xb_np``/``xb_nn`` over B at 125 MHz.
   * - ``unit_capacitance``
     - the study's unit bench: A and B held by sources at 0.6 V. It gives the supply current, the differential
       capacitance a side that the unit adds to A and B at 125 MHz, on and off, and the common-mode loop ratio at 20 MHz.

Schematic against extracted
---------------------------

The schematic figures come from ``signoff sim signoff/bpamp.toml BENCH --schematic``, the extracted ones from
``signoff run signoff/bpamp.toml`` on the layout drawn by the committed generator, both on 2026-12-23 and both on the
unit of ``design/bpamp.json`` (the rules of ``ab_050_share`` at C_A = 6.50 pF and C_B/C_A = 1.0). The offsets are the
standard deviation of 10 mismatch samples.

.. list-table:: At tt
   :header-rows: 1

   * - figure
     - schematic
     - extracted
   * - G_m of gm_ab (hand calculation 5.4839 mS)
     - 5.404 mS (-1.45 %)
     - 5.404 mS (-1.45 %)
   * - input offset of gm_ab, one sigma
     - 1.32 mV
     - 1.39 mV
   * - resonance of one unit in the band-1 tank
     - 123.7 MHz
     - 116.6 MHz
   * - peak impedance of that tank
     - 4783 ohm
     - 4439 ohm
   * - coupling ratio k1
     - 0.878
     - 0.851
   * - capacitance one unit adds to A, on / off
     - 480.6 / 473.9 fF
     - 710.0 / 708.2 fF
   * - capacitance one unit adds to B, on
     - 480.6 fF
     - 710.5 fF
   * - common-mode loop ratio
     - 2.49
     - 2.48
   * - supply current of one unit
     - 3.696 mA
     - 3.696 mA

Over the corners the extracted unit resonates at 102.5 to 133.8 MHz with k1 of 0.834 to 0.865. G_m is 4.011 mS at
ss_hot and 7.485 mS at ff_cold, because the bench fixes the gate bias.

The sized unit's layout adds 229 fF a side to A and B on top of the schematic's 481 fF. On the study's chosen unit
(C_A = 5.4 pF, C_B/C_A = 0.5) it added 167 fF to 315 fF, and trial runs of the unit bench on
copies of the extracted netlist with one kind of wiring capacitance deleted split it into 76 fF from the wiring of
the twelve coupling gates, which the coupling carries to the node almost whole, and 85 fF from the wiring of the
nodes themselves, the bottom plates of the three coupling capacitors on each node among it. With every wiring
capacitance deleted the unit adds 319.5 fF, so the drain areas of the single-finger layout add 4 fF.

Seven such units would bring 3.37 pF to B, more than the study's C_B of 2.7 pF. The sizing therefore takes the
unit's capacitance from the extracted netlist (``outputtanksizer unitfigures``) and chose C_B/C_A = 1.0, where seven
extracted units leave 0.37 pF a side at B (the amplifier guide, section "The sizing").

The study's benches on the extracted units
------------------------------------------

signoff runs the study's tank, kick and offset benches on seven extracted units of the sized design. The tank is the
design's own (C_A and C_B beside the units and R_L of ``design/bpamp.json``), driven by an ideal current of
v_in / 95 ohm in place of the common-gate stage, with bench-only common-mode integrators and the band-4 trim of the
reference current. The figures below come from ``signoff sim signoff/bpamp.toml study_tank_b7`` (and ``_b1``) on
2026-12-23.

.. list-table:: After the band-4 trim, extracted units
   :header-rows: 1

   * - corner
     - reference current
     - current of seven units, band 7
     - f_BP7
     - gain, band 7
     - bandwidth, band 7
     - 1 dB compression, band 7
     - gain and compression, band 1
   * - tt
     - 354 uA
     - 24.8 mA
     - 873.1 MHz
     - 14.9 dB
     - 91 MHz
     - 30.2 mV
     - 16.2 dB, 55.7 mV
   * - ss_hot
     - 487 uA
     - 33.2 mA
     - 869.1 MHz
     - 10.2 dB
     - 149 MHz
     - 41.4 mV
     - 15.8 dB, 41.7 mV
   * - ff_cold
     - 260 uA
     - 18.8 mA
     - 874.4 MHz
     - 17.1 dB
     - 73 MHz
     - 26.1 mV
     - 15.8 dB, 65.8 mV

The ideal drive leaves out the common-gate device's output conductance, about 1 mS a side, so this tank has more gain
and less bandwidth than the core. In the same run the common-mode kicks decay to 0.0061 to 0.0129 of their first
window in band 1 and 0.0032 to 0.0064 in band 7, the differential one to 0.00039 to 0.00050 in band 7 (0.5 or more
fails), and the node-B offset with mismatch is 21.1 mV in band 1 and 13.7 mV in band 7 at one sigma (signoff run of
2026-12-23).

Layout
------

``outputtanksizer layout`` draws ``gm_ab``, ``load_ab`` and ``unit_ab`` at the sizes of ``design/bpamp.json`` with
klayout.db and the kit's SG13_dev PCells into ``build/gds``. Every cell is a set of rows under a p+ substrate ring.
Each finger is a PCell of its own, so the fingers of the two sides can be interleaved. A row ends in a one-finger
dummy at each end whose gate, source and drain are tied to the row's bulk net. Every PMOS row sits in an n-well with
an n+ ring that is contacted all round, and its dummies and the ring are tied to ``vdd``.

The finger order of a row follows from the finger counts, which are one or even. The matched pairs of the row fill
half of it with their fingers spread evenly, and the other half mirrors the first. This is repeated as often as the
counts allow, so a pair of two fingers a device gives n1 n2 n2 n1. One-finger pairs sit in the middle as mirror images
of each other. The neutralization devices of ``gm_ab`` are split between the two ends of their row in the same way.
Every device therefore has its centroid in the middle of its row.

.. list-table:: Finger order of the rows of the current design, left to right, without the end dummies
   :header-rows: 1

   * - row
     - fingers a device
     - order
   * - gm_ab NMOS
     - 4 (n1, n2), 2 (n3, n4)
     - n3 n4 n1 n2 n2 n1 n1 n2 n2 n1 n4 n3
   * - gm_ab PMOS
     - 8 (p1, p2), 4 (p3, p4)
     - p3 p4 p3 p4 p1 p2 p2 p1 p1 p2 p2 p1 p1 p2 p2 p1 p1 p2 p2 p1 p4 p3 p4 p3
   * - load_ab NMOS
     - 4
     - d1 d3 c1 c3 c3 c1 d3 d1 d1 d3 c1 c3 c3 c1 d3 d1
   * - load_ab PMOS
     - 6
     - d2 d4 c2 c4 c4 c2 d4 d2 d2 d4 c2 c4 c4 c2 d4 d2 d2 d4 c2 c4 c4 c2 d4 d2

Gates are strapped below their fingers and contacted under a strip that is wired upward. Outputs and drains go up to
Metal2 tracks above the row, and gates, supplies and bias lines down to tracks below. The tracks of one net join on a
Metal3 trunk at the right of the cell, where the port is labelled. Trunks of gates of one sign sit side by side, with
an empty pitch between them and any other net, and the two outputs are a pitch apart.

``unit_ab`` places, from left to right, the load cell at A, G_m1, the enable logic with the line switches
(``unit_control``), G_m2 and the load cell at B. A channel of horizontal Metal4 lanes runs above them, and the trunks
rise into it on Metal3. Above the channel lie the bias resistors of each side and the dummy gates of each side
(``unit_gate_dummies``), whose trunks drop into it. The lanes of the coupled gates of one sign lie side by side next
to their node's lane, and empty lanes separate the two signs and the two halves of each node pair.

The coupling capacitors sit over the cells in two columns a side, the p halves on the left. The lowest row lies over
the cells below the channel and the other two over the resistors above it, so no plate covers the lanes. The bottom
plates of a column are joined on Metal5 along its outer edge and drop onto the node's lane. Each top plate reaches a
TopVia1 landing in the gap between the columns, and a Metal5 strap drops from it to its gate's lane.

.. list-table:: ``signoff run signoff/bpamp.toml --only drc,lvs,pex`` on the current design, 2026-12-23
   :header-rows: 1

   * - cell
     - area
     - DRC
     - LVS
     - extracted wiring capacitance
   * - gm_ab
     - 1485 um^2
     - no violation
     - 8 devices and 8 ports match
     - 75 fF
   * - load_ab
     - 1450 um^2
     - no violation
     - 8 devices and 8 ports match
     - 80 fF
   * - unit_ab
     - 31698 um^2
     - no violation
     - 82 devices and 11 ports match
     - 1251 fF

The extracted unit of the current design (``signoff extract signoff/bpamp.toml unit_ab``, then ``outputtanksizer
unitfigures``) adds 709.9 fF to A and 710.4 fF to B at 125 MHz, against 480.5 fF on its schematic.

Four placements of the capacitors and lanes were measured on the study's chosen unit with the unit bench on the
extracted netlist at tt:

.. list-table:: Capacitance one unit adds to A
   :header-rows: 1

   * - layout
     - capacitance at A
     - area
   * - capacitors over the cells, lanes of one sign together
     - 539.6 fF
     - 18413 um^2
   * - capacitors above the resistors, not over the cells
     - 506.0 fF
     - 36221 um^2
   * - over the cells, outputs and gate tracks a pitch apart, empty lanes between the node halves
     - 503.9 fF
     - 19033 um^2
   * - as above, and no capacitor row over the channel (drawn)
     - 481.9 fF
     - 24558 um^2

Layout check and planted faults
-------------------------------

``outputtanksizer check build/gds/*.gds`` finds a contacted p+ ring around the devices of every drawn cell, an n+ ring around
every n-well with PMOS devices, a dummy at both ends of every row of fingers, and a label on metal for every port of
the schematic. The faults ``guard_ring_removed`` (every block loses its p+ ring) and ``dummy_removed`` (every row
loses its left dummy) of ``signoff/bpamp.toml`` patch ``outputtanksizer/layout/cells.py``, and signoff's run shows
both caught. Its tests are in ``tests/test_layout_check.py`` and, on the drawn cells, in ``tests/test_layout.py``.

Transient cost
--------------

``outputtanksizer steptime`` runs the extracted ``unit_ab`` (``signoff extract signoff/bpamp.toml unit_ab``) in the
band-1 tank of ``unit_tank``, driven with 20 uA at 125 MHz for 20 periods with a step limit of a fortieth of a
period, in one ngspice thread. On the study's chosen unit, with 174 transistors extracted, three runs made 808 time
points each in 2.98 to 4.34 s, so one step cost 3.7 to 5.4 ms (38 transistors and 2.8 to 3.5 ms in the extracted first
unit). One run on the sized unit, 258 transistors extracted, made 808 points in 2.57 s, 3.2 ms a step, on
2026-12-23. A band-7 core of seven units is therefore expected at 30 to 40 ms a step,
at the top of what the transient bench can afford.

Checks of the benches
---------------------

These run in ``tests/test_unit_benches.py``, one ngspice thread a run:

- The hand calculation agrees with gm_n + gm_p from the operating point of ``gm_ab`` at tt within 2 % (5.4839 against
  5.4044 mS). The same calculation with the NMOS or the PMOS width halved or doubled misses it by more than 10 %.
- g_out agrees with gds_n + gds_p from the operating point within 2 %, and A0 is G_m / g_out.
- A DC step of 2 mV or -3 mV on both gates of one side reads back as vos_mv of the same value within 5 %.
- The tank of one unit at tt resonates at 123.7 MHz, against 124.1 MHz from sqrt(G_1 G_2 / (C_A C_B)) / 2 pi with G
  the unit's transadmittance from the unit bench and C the bench's capacitors plus the capacitance that the same bench
  measured. The test allows 5 %.
- The benches refuse a chosen unit that is missing, garbled, not class AB or too large for C_A and C_B.
