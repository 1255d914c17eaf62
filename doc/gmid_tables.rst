gm/ID tables
============

The sizing model reads ``sg13_lv_nmos`` and ``sg13_lv_pmos`` from tables that ngspice sweeps at every section of
``cornerMOSlv.lib`` (mos_tt, mos_ss, mos_ff, mos_sf and mos_fs) at -40, 27 and 85 C. Each table holds the small-signal,
capacitance and noise values of the PSP model over a grid of L, V_GS, V_DS and V_SB, and the gate capacitance of a
device that is switched off. You look up a device by gm/ID or by V_GS, and the lookup interpolates and scales to the
drawn width. It never extrapolates: a point outside the grid is an error.

Building the tables
-------------------

``make build`` builds the tables before the netlists. You can also build them alone::

   outputtanksizer tables            # sweep what is missing or out of date
   outputtanksizer tables --plot     # and write the design charts
   outputtanksizer tables --accuracy 5

Each device at each section and temperature is one ngspice run, so a build from scratch makes 30 runs. They run in
parallel, one thread and one folder each, as many at a time as the process has cores. On this project's machine a build
from scratch took 32 s on 8 cores and 113 s with the process held to 2 cores (2026-12-22). One run on one core took
6.3 s for the grid below. Its time grows with the number of device operating points in the run plus about a second of
start-up: halving the V_DS list took it to 3.7 s and doubling the V_GS points to 9.7 s.

The command prints a line as each table is done. It skips a table whose file records the same grid, the same ngspice
version, the same model files (``cornerMOSlv.lib``, ``sg13g2_moslv_mod.lib``, ``sg13g2_moslv_parm.lib``,
``psp103.osdi`` and the kit's ``.spiceinit``, by their SHA-256) and the same sweep deck. A table that cannot be read is
swept again.

The tables are written to ``build/gmid/<device>_<section>_<temp>C.npz``. Each file holds a ``meta`` record in JSON
with the grid, the ngspice version, the model digest, the units and the generator.

.. list-table:: Grid of every table (voltages are magnitudes, also for the PMOS)
   :header-rows: 1

   * - axis
     - values
   * - L
     - 0.13, 0.15, 0.18, 0.22, 0.28, 0.35, 0.5, 0.7 and 1.0 um
   * - V_GS
     - 0 to 1.32 V in 10 mV steps (133 points)
   * - V_DS
     - 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.1 and 1.32 V
   * - V_SB
     - 0, 0.2, 0.4 and 0.6 V
   * - width
     - 5 um fingers, swept at 2 and 4 fingers
   * - off state, gate and channel from the bulk
     - 0 to 1.32 V in 67 and 34 points

What a table holds
------------------

The values come from the operating-point output of the PSP model. PSP reports its overlap and junction capacitances
apart from the intrinsic ones, so the tables add them up. In the test run of 2026-12-22 (``tests/test_gmid.py``) the
looked-up C_gg agreed with the gate current of an .ac analysis within 0.1 % for both devices.

.. list-table:: Stored quantities
   :header-rows: 1

   * - quantity
     - from the PSP output
   * - I_D, g_m, g_ds, g_mb
     - ``ids``, ``gm``, ``gds``, ``gmb``
   * - C_gg
     - ``cgg + cgsol + cgdol``
   * - C_gs, C_gd
     - ``cgs + cgsol``, ``cgd + cgdol``
   * - C_dd
     - ``cdd + cgdol + cjd``
   * - V_th, V_dsat
     - ``vth``, ``vdss``
   * - S_id, drain thermal noise current density
     - ``sid``
   * - f_T
     - g_m / (2 pi C_gg), computed at the lookup

Every quantity that grows with the device is kept as a part per metre of width and a part per device, from the sweeps
at 2 and 4 fingers. The overlap capacitance has a part per device: at tt, L = 0.35 um and V_GS = 0.7 V, ``cgdol`` of
the NMOS was 5.11 fF at 10 um and 9.22 fF at 20 um, so about 1 fF of it does not scale with the width. The currents
scale exactly with the number of fingers.

The off-state part holds C_gg, C_gs and C_gd of a device whose drain and source are tied, over the gate and channel
voltages from the bulk. This is a unit whose tail is off: no current flows, the source floats up to the drain, and the
gate sits at its bias.

Looking up a device
-------------------

.. code-block:: python

   from outputtanksizer import gmid

   # g_m of a 30 um NMOS (6 fingers) at L = 0.3 um, biased at gm/ID = 12 at ss_hot
   gmid.lookup("sg13_lv_nmos", "ss", 85, "gm", l=0.3e-6, w=30e-6, vds=0.5, vsb=0.1, gm_id=12)

   # every quantity of the same device at V_GS = 0.55 V
   gmid.device_point("sg13_lv_nmos", "tt", 27, l=0.3e-6, w=30e-6, vds=0.5, vsb=0.1, vgs=0.55)

   # per-metre values of a wide device, for a search over continuous widths
   gmid.density("sg13_lv_pmos", "ff", -40, l=0.5e-6, vds=0.6, gm_id=15)

   # C_gg of the same NMOS switched off: gate at 0.6 V, drain and source pulled up to 1.2 V
   gmid.lookup_off("sg13_lv_nmos", "tt", 27, "cgg", l=0.3e-6, w=30e-6, vg=0.6, vs=1.2)

A quantity is one of ``id``, ``gm``, ``gds``, ``gmb``, ``cgg``, ``cgs``, ``cgd``, ``cdd``, ``vth``, ``vdsat``, ``sid``,
``ft``, ``gm_id``, ``gm_gds`` and ``vgs``, in SI units. The width must be an even number of 5 um fingers, because that
is what the tables hold. The section is the process name of ``cornerMOSlv.lib`` and the temperature is one of the three
of the grid.

Along V_GS the lookup interpolates between neighbouring 10 mV points, on the logarithm for currents, conductances and
noise. Across lengths it is cubic on a logarithmic L axis over four grid lengths, because the threshold bends below
0.2 um. Across V_DS it is linear on a logarithmic axis, on which the triode current blends exactly, and across V_SB it
is linear. The neighbouring curves are read at the same overdrive V_GS - V_th, because L, V_DS and V_SB mainly move the
threshold. A gm/ID is found on the falling branch of each curve above its weak-inversion peak.

Each of these is an error with a message that names the limit: a device other than the two, a section other than the
five (the tests use the name ``nokit``), a temperature off the grid, a missing or unreadable table, a table that holds
another device or corner than its name, L, V_DS, V_SB or V_GS outside the grid, a gm/ID above the peak or below the
strong-inversion end of the sweep, a width that is not an even number of fingers, and an argument that is not a
number.

Accuracy
--------

``outputtanksizer tables --accuracy N`` draws N bias points per device off the grid in L, V_GS and V_DS (fixed seed),
runs ngspice on each drawn device at tt, ss_hot and ff_cold, and prints the error of the lookup at each point. The run
of 2026-12-22 with ngspice-45 gave these largest errors, in percent:

.. list-table:: Largest lookup error against direct operating points
   :header-rows: 1

   * - run
     - I_D
     - g_m
     - g_ds
     - g_mb
     - C_gg
     - C_gd
     - C_dd
     - V_th
     - f_T
     - S_id
   * - ``--accuracy 5`` (30 points)
     - 0.72
     - 0.53
     - 0.89
     - 0.76
     - 0.11
     - 0.97
     - 0.66
     - 0.07
     - 0.50
     - 0.61
   * - ``--accuracy 40`` (240 points)
     - 0.75
     - 0.85
     - 5.23
     - 0.88
     - 0.48
     - 5.55
     - 3.75
     - 0.11
     - 1.12
     - 0.73

The larger g_ds and C_gd errors lie at the edge of saturation, where both change fast with V_DS between grid points.

The tables hold devices of 5 um fingers. Narrow-width effects make other fingers differ: at tt, L = 0.35 um and
V_GS = 0.7 V, the tables gave 11 % more drain current than ngspice for four NMOS fingers of 2 um, and 10 % less for
four of 10 um, at the same total width. Draw the devices that the model sizes with 5 um fingers.

The tests in ``tests/test_gmid.py`` compare the lookup with a direct operating point off the grid, C_gg, C_gd and C_dd
with the currents of an .ac analysis, S_id with a .noise analysis, and the peak gm/ID in weak inversion with
1/(n U_T), where n = 1 + g_mb/g_m + C_T from the body effect and PSP's interface-trap factor at the same bias.

Design charts
-------------

``outputtanksizer tables --plot`` writes four charts to ``build/gmid/charts/``: f_T, I_D/W, g_m/g_ds and V_dsat against
gm/ID, for both devices at tt, ss_hot and ff_cold, at L = 0.13, 0.35 and 1 um, V_DS = 0.6 V and V_SB = 0. The peak
gm/ID in weak inversion moves with U_T, from about 26 at ss_hot to about 40 at ff_cold for long devices. At gm/ID = 15
and L = 0.13 um the NMOS reaches f_T = 13.4 GHz at tt, 12.2 GHz at ss_hot and 15.4 GHz at ff_cold, and the PMOS 7.4,
5.9 and 9.7 GHz.
