Hand equations
==============

The hand equations of ``pecan/equations.py`` give the start point of the sizing and a sanity check for the optimiser. They take a sizing instance and one corner's device parameters, which ``python -m pecan.devices`` (``make devices``) extracts from ngspice runs of a 1 x 0.13 um sg13_lv_nmos and sg13_lv_pmos at every corner of the specification and writes to ``pecan/devices.toml``.

Device parameters
-----------------

.. list-table::
   :header-rows: 1

   * - parameter
     - how it is extracted
   * - vt
     - linear extrapolation at the peak gm of a gate sweep at 50 mV drain bias
   * - kp
     - mobility-oxide product from the same peak gm
   * - esat
     - velocity-saturation field that fits the saturated current at full gate and drain bias; where the square law with kp already reaches that current, as for the PMOS at four corners, no saturation is seen and the file holds inf
   * - ioff
     - drain current per um at Vgs = 0 and full drain bias
   * - slope
     - subthreshold slope factor from the steepest decade below vt
   * - dibl
     - threshold lowering per volt of drain bias, from the gate shift between the two sweeps
   * - cj, cjsw
     - drain junction per area and per perimeter at 0.6 V, from three drain probes of different area and perimeter

At tt_27 the NMOS has vt = 0.546 V, kp = 293 uA/V2 and esat = 24.9 V/um, and the PMOS vt = 0.469 V and kp = 102 uA/V2. A test fits a made-up device with known parameters, and another extracts tt_27 again and compares it with the committed file.

Equations
---------

- Cell ratio and pull-up ratio, CR = (W/L)pd / (W/L)ax and PR = (W/L)pu / (W/L)ax, and the ratios of the linear-region currents (Vgs = 1.2 V, Vds = 0.1 V), in which kp and the overdrive of each device enter.
- Read-stack current. The read driver and read access device act as one device whose squares add and whose length is the sum, with velocity saturation over that length. The body effect of the upper device is left out.
- RBL discharge time t = C_RBL dV / I_read for 16 rows. C_RBL is taken from the drawn cell: the read access drain (the RBL contact Activ of the layout plan) with cj and cjsw, the gate overlap and fringe of the read access device from the kit's model card, and the wire over one cell with the kit's extraction coefficients. In the row cell RBL runs on Metal3 over the cell height beside WBL and WBLB (11.994 aF/um2 to substrate, 37.679 aF/um sidewall). In the thin cell it runs on Metal2 across the cell width, beside the VSS rail and the RWL island (18.180 aF/um2, 40.981 aF/um).
- Row write current. In each of 16 cells the pull-up over Q, fully on, fights the write access device that pulls Q towards WBL at 0 V, and Q settles where the two currents are equal. Read current never passes the header, because RBL is precharged from the true supply.
- Header active drop dV = I_write R_on, with the header in deep triode, and its inverse, the header width for a given drop.
- Sleep level. VVDD settles where the header's current equals the leakage of 256 cells, both in subthreshold with the slope and DIBL parameters. In each cell the pull-down under the high node, the pull-up over the low node and the write access device leak, the write bitlines sit at 0 V and RBL floats. With the clamp, the diode-connected PMOS adds its current at |Vgs| = |Vds| = VDD - VVDD.

Comparison with ngspice
-----------------------

Each equation is compared with ngspice at tt_27 on the schematic netlists, in tests that fail outside a factor of 2 either way. The figures below were printed by ``pytest tests/test_equations.py::test_table_at_tt -s`` at commit 374b669 on 2026-12-25 (the test also writes ``build/equations_tt_27.csv``). The unequal sizing has pd 0.60, pu 0.15, ax 0.30, rd 0.45 and ra 0.30 um, with 0.13 um lengths.

.. list-table::
   :header-rows: 1

   * - equation
     - case
     - equation
     - ngspice
     - ratio
   * - CR as a current ratio
     - committed
     - 1
     - 1
     - 1.000
   * - CR as a current ratio
     - unequal
     - 2
     - 2.008
     - 0.996
   * - PR as a current ratio
     - committed
     - 0.4067
     - 0.4411
     - 0.922
   * - PR as a current ratio
     - unequal
     - 0.2034
     - 0.3412
     - 0.596
   * - read-stack current
     - committed
     - 65.58 uA
     - 60.87 uA
     - 1.077
   * - read-stack current
     - unequal
     - 78.70 uA
     - 73.78 uA
     - 1.067
   * - RBL device part, 16 cells
     - bitline bench on the schematic
     - 4.919 fF
     - 4.352 fF
     - 1.130
   * - discharge time for 100 mV
     - committed
     - 17.27 ps
     - 22.82 ps
     - 0.757
   * - discharge time for 100 mV
     - unequal
     - 16.54 ps
     - 21.45 ps
     - 0.771
   * - row write current
     - peak supply current of 16 cells written
     - 1.010 mA
     - 0.786 mA
     - 1.285
   * - header active drop
     - 16 fingers of 2.0 um, 1.01 mA
     - 54.81 mV
     - 64.84 mV
     - 0.845
   * - header width for that drop
     - against the 32 um drawn
     - 27.05 um
     - 32 um
     - 0.845
   * - sleep level, no clamp
     - 16 fingers
     - 0.060 V
     - 0.035 V
     - 1.705
   * - sleep level, no clamp
     - 72 fingers
     - 0.602 V
     - 0.480 V
     - 1.254
   * - sleep level with the clamp
     - 16 fingers
     - 0.977 V
     - 0.973 V
     - 1.004

The RBL capacitance of the schematic bitline bench is not the junction alone: the read access device's overlap and fringe are about 0.17 of the 0.27 fF a cell. The junction alone is 0.41 of the bench, outside the band, so the equation carries the overlap term and the junction-alone comparison stays in the tests as an expected failure. The extracted bitline adds the wire, 17.2 fF in all at tt_27 against 4.35 fF on the schematic.

On the tool's sizing
--------------------

The table above was printed on the first sizing, with every device at 0.30/0.13 um. The sizing tool then lengthened the pull-up to 0.155 um and widened the read stack to 0.305 um. On that sizing, the same test at commit 11ca2a2 gave ratios within 0.07 of those above, except for two:

- The sleep level of the 16-finger header without clamp is 0.078 V by the equation against 0.036 V in ngspice, 2.18 of it and outside the band. The equation scales the subthreshold currents of the 0.13 um device table by W/L, and the tool's 0.155 um pull-up leaks far less than that. This comparison stays in the tests as an expected failure and is a listed miss. The equation should not be trusted for lengths other than 0.13 um.
- The wide header, which the test sizes by the equation for a sleep level of 0.6 V, has 66 fingers instead of 72, and there the equation is 1.21 of ngspice.

Planted faults
--------------

Each equation is also run with a planted factor of 2 and a planted swap of sense (for example PR inverted, the series stack taken as parallel, the header width in the numerator of the drop) in a test copy, and the same comparison must reject it. Every swap of sense is caught but one. Twelve planted cases pass the factor-of-2 band and stay in the tests as expected failures:

- A factor of 2 is caught only in the direction away from ngspice, because each equation lies within 2 of it. Doubling passes for CR and PR of the unequal sizing, the discharge time, the header drop and the header width. Halving passes for the read current, the RBL device part, the row write current, both sleep levels without clamp and the clamp level.
- The sleep level of the wide header mirrored about VDD/2 (VDD - VVDD returned as the level) lands at 1.24 of ngspice on the first sizing and 1.19 on the tool's, because that level is near half the supply.

Start sizing
------------

``equations.start()`` gives the start point below, printed by ``pytest tests/test_equations.py::test_start_sizing -s`` at commit 374b669 (also ``build/equations_start.txt``). Its targets are CR of at least 1, PR of at most 1, a 100 mV swing on 16 rows within 1 ns at every corner (a quarter of the 4 ns read access, our own choice), an active header drop of at most 5% of VDD at one row write, and a leakage-balanced sleep level of at least 0.6 V at ff_125 and fs_125.

- Bitcell: every width 0.15 um and every length 0.13 um, for CR = 1 and PR = 1. In both drawn arrangements widths under 0.30 um cost area, so the sizing tool starts its walk over the area levels from this point and from every width at 0.30 um (Sizing report, The sizing tool).
- Header of 2.0 um fingers for that cell: 7 to 8 fingers for the active drop, and 34 at ff_125 and 113 at fs_125 for the sleep level without clamp.
- Header for the committed 0.30 um cell: 13 to 16 fingers for the drop, and 67 at ff_125 and 226 at fs_125 without clamp. With its clamp the committed 16-finger header settles at 0.908 V at ff_125 and 0.871 V at fs_125 by the equation.

At tt_27 the equation puts the 72-finger header 0.12 V above ngspice, so the finger counts for the 0.6 V floor are likely too low. Nothing was compared with ngspice away from tt_27.
