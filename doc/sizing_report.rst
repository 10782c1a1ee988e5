Sizing report
=============

Start point
-----------

The committed sizing of ``bitcell_8t`` is a hand start point for the first layout. It is not an optimiser result, and no search over the ten dimensions has been run yet.

.. list-table::
   :header-rows: 1

   * - device
     - W (um)
     - L (um)
   * - pull-down
     - 0.30
     - 0.13
   * - pull-up
     - 0.30
     - 0.13
   * - write access
     - 0.30
     - 0.13
   * - read driver
     - 0.30
     - 0.13
   * - read access
     - 0.30
     - 0.13

Every contacted Activ is 0.30 um tall, so a device narrower than that saves no area in this layout. A narrow device is drawn as a dogbone, and its gate then keeps 0.14 um instead of 0.11 um from the contacts beside it, because the Activ step must clear the gate by 0.07 um (Gat.d) and the contact must sit 0.07 um inside the wide part (Cnt.c). With the pull-up at 0.15 um and the write access at 0.20 um the generator draws the cell 2.80 um wide (8.53 um2), and either one alone gives 2.70 um (8.22 um2). The start point therefore keeps every width at 0.30 um. This is a cell ratio of 1 and a pull-up ratio of 1, which the decoupled read port allows, because reads never disturb the storage nodes.

The tap cell carries an NMOS decoupling capacitor of 0.30 by 0.30 um between its rails.

Layout
------

The cell is drawn like a standard cell, with horizontal rails and vertical gate lines, so that it tiles by mirroring and its n-well runs across the whole width to the tap columns. From bottom to top:

- the VSS rail on Metal1 and the read word line RWL on Metal2;
- the read stack (RBL contact, read access gate, uncontacted node X, read driver gate, VSS contact);
- the storage NMOS row (WBL, write access, Q, pull-down, VSS node, pull-down, QB, write access, WBLB);
- the well gap, with the write word line WWL on Metal2 and the QB cross-couple pad;
- the PMOS row (Q, pull-up, VDD, pull-up, QB) and the VDD rail.

The read driver shares the gate line of the left pull-down, so QB reaches it without a contact. The bitlines WBL, WBLB and RBL run vertically on Metal3.

Two choices set the height:

- The read access gate line ends under the write access gate line, and two gate-line ends must keep 0.18 um, so the read stack sits 0.545 um below the storage row.
- The two cross-couple links cross each other, and in the well gap they needed two pad tracks 0.48 um apart (the poly pads meet diagonally). We moved the Q link into the gap under the storage row, where the right pull-down gate line ends in a poly pad, and removed the storage row's VSS contact. The VSS node between the pull-downs reaches the read stack's VSS contact through a 0.24 um Activ tab. The well gap is then set by the n-well spacing (0.62 um), and the cell went from 3.375 to 3.045 um in height.

Every shape lies inside the 2.55 by 3.045 um pitch, and the width is a whole number of 0.05 um sites. The generator raises an error for an instance that it cannot draw under the rules.

Results
-------

Run: ``signoff run signoff/pecan.toml`` at commit 26c151a on 2026-12-24, on the extracted cell.

.. list-table::
   :header-rows: 1

   * - corner
     - hold SNM (mV)
   * - tt_27
     - 485.0
   * - ss_m40
     - 527.0
   * - ss_125
     - 480.0
   * - ff_m40
     - 479.0
   * - ff_125
     - 429.5
   * - sf_m40
     - 502.0
   * - fs_125
     - 445.0

- Area 7.765 um2 against the limit of 8.0 um2. The stretch row of 5.5 um2 is missed.
- Hold SNM at tt_27 over 40 mismatch samples: mean less three sigma is 457.5 mV.
- Extracted wiring capacitance of the cell is 3.78 fF.

The hold bench forces Q, then QB, through 1 mOhm while the other path is opened to 1 TOhm, so both halves of the butterfly come from one cell with one mismatch sample. The post script ``pecan.snm`` takes the largest square in each lobe. A test compares these squares with the series noise voltage that flips the same schematic cell at tt_27 (Seevinck's definition). In the run of 2026-12-24 the two agreed within 1 mV (485 mV against 486 mV for both lobes).

Tiling
------

signoff checks the bitcell alone between two taps in one row. Mirrored neighbours are checked in ``bitcell_tile``, two rows by two columns in every mirror with a tap column at each side, drawn by the array tiler from the same cells. Its netlist repeats the instances of ``bitcell_8t`` and ``bitcell_tap``, and every port is labelled in its top cell, named by row (WWL0, RWL1) or by column (WBL0, RBL1). In ``signoff run signoff/pecan.toml`` at commit 2feb18e on 2026-12-25 it passed drc, lvs and pex. The second sizing, with unequal and narrow devices drawn as dogbones, passed drc and lvs of all three cells as the variant ``-D sizing=second -D views=build/second`` in the same CI run.

CI time
-------

The README's two commands were each run alone on a fresh clone of commit 2feb18e on 2026-12-25, with an empty HOME and held to two cores by ``taskset``:

- ``make test`` made ``build/venv`` from ``requirements.txt`` and ran 98 tests, in 13 s in all.
- ``.ci/run`` took 36 s: the environment, both builds, the tests, signoff on the committed sizing (verdict ``SIGNOFF OPEN``) and drc and lvs of the second sizing.

The pip packages were downloaded in both runs, because an empty HOME has no pip cache. The plan's CI limit is 60 minutes on 2 cores.

Next steps
----------

- The optimiser, which will trade the start point against the write margin and retention rows once their benches exist.
- The empty corner under the right half of the storage row could take the read stack, which would shorten the cell further.
