Sizing report
=============

Bitcell sizing
--------------

The committed sizing of ``bitcell_8t`` is written by the sizing tool, ``python -m pecan size`` (``make size``), as its first line says. The tool and its run are described under The sizing tool, below.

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
     - 0.155
   * - write access
     - 0.30
     - 0.13
   * - read driver
     - 0.305
     - 0.13
   * - read access
     - 0.305
     - 0.13

Every contacted Activ is 0.30 um tall, so a device narrower than that saves no area in this layout. A narrow device is drawn as a dogbone, and its gate then keeps 0.14 um instead of 0.11 um from the contacts beside it, because the Activ step must clear the gate by 0.07 um (Gat.d) and the contact must sit 0.07 um inside the wide part (Cnt.c). In the ``rows`` cell, with the pull-up at 0.15 um and the write access at 0.20 um, the generator draws the cell 2.80 um wide (8.53 um2), and either one alone gives 2.70 um (8.22 um2). The first layouts therefore kept every device at 0.30/0.13 um, and the tool's sizing keeps the same area (6.8544 um2 in the thin cell). Inside that area it lengthens the pull-up to 0.155 um, which raises the write margin at sf_m40, and widens the read stack to 0.305 um. The cell ratio stays 1, which the decoupled read port allows, because reads never disturb the storage nodes.

The tap cell carries an NMOS decoupling capacitor of 0.30 by 0.30 um between its rails.

Layout
------

The generator draws two arrangements of the same circuit, and the sizing file chooses one with the key ``arrangement``. The committed sizing uses the thin cell (``thin``, next section). The first arrangement (``rows``) is kept for comparison, with its two sizings under ``tests/cases/sizing_rows`` and ``tests/cases/sizing_rows_second``.

The ``rows`` cell is drawn like a standard cell, with horizontal rails and vertical gate lines, so that it tiles by mirroring and its n-well runs across the whole width to the tap columns. From bottom to top:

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

Results of the ``rows`` cell
----------------------------

Run: ``signoff run signoff/pecan.toml`` at commit 308b68e on 2026-12-25, on the extracted cell.

.. list-table::
   :header-rows: 1

   * - corner
     - hold SNM (mV)
     - write margin (mV)
     - retention voltage (V)
   * - tt_27
     - 485.0
     - 345.7
     - 0.08
   * - ss_m40
     - 527.0
     - 301.5
     - 0.14
   * - ss_125
     - 480.0
     - 342.3
     - 0.09
   * - ff_m40
     - 479.0
     - 343.3
     - 0.08
   * - ff_125
     - 429.5
     - 384.2
     - 0.10
   * - sf_m40
     - 502.0
     - 273.8
     - 0.16
   * - fs_125
     - 445.0
     - 419.5
     - 0.11

- Area 7.765 um2 against the limit of 8.0 um2. The stretch row of 5.5 um2 is missed.
- The write margin is smallest at sf_m40, where a slow NMOS access device fights a fast pull-up, and the retention voltage is highest there too.
- Over 40 mismatch samples at tt_27, hold SNM is 457.5 mV and write margin 289.8 mV as mean less three sigma, and the retention voltage is 0.136 V as mean plus three sigma. That 0.136 V is the allowance that the array's sleep margin will take for the weakest of its 256 cells (second review, case 1), against the 0.6 V limit.
- Extracted wiring capacitance of the cell is 3.78 fF.

The fault ``pullup_3x`` (both pull-ups widened from 0.30 to 0.90 um) was caught by the write-margin row in the same run. On its extracted cell a trial ``signoff sim`` of the write bench gave 93.1 mV at sf_m40 and 142.9 to 212.5 mV at the other corners.

Thin arrangement
----------------

The thin cell is drawn turned a quarter turn, so that its n-well stripe runs along signoff's row and the tap cells at the row ends tie it (R3). Five diffusion strips run along the row, and the gate lines stand across them in two columns between three contact columns. From bottom to top:

- the storage NMOS with WBLB (pull-down under Q's gate line, write access, WBLB contact);
- the first PMOS strip (VDD, pull-up, QB) and the second (Q, pull-up, VDD), with the two cross-couple contacts between them;
- the storage NMOS with WBL (WBL contact, write access, Q, pull-down);
- the read stack (RBL contact, read access, uncontacted node X, read driver).

The read driver's gate continues the QB gate line through the second storage strip. The n-well stripe covers the two PMOS strips, and the tap cell continues it at each end of the row. Every contact lies whole inside the pitch, with its Activ, Metal1, via and implant (route b of issue 10), so the bounding box is the tiling pitch and the LEF size.

.. list-table::
   :header-rows: 1

   * - net
     - layer
     - direction in the drawn cell
   * - VSS
     - Metal1 rail at the bottom edge, Metal2 rail between the second storage strip and the read stack
     - along the row
   * - VDD
     - two Metal2 rails, one over each PMOS strip
     - along the row
   * - WBL, WBLB, RBL
     - Metal2, over their own strips
     - along the row
   * - WWL, RWL
     - Metal3, on Metal2 islands to their poly contacts
     - across the row
   * - Q, QB
     - Metal1
     - inside the cell

The bitlines therefore run along signoff's row, and the word lines across it. In the array a row of thin cells shares its bitlines, and the WWL and RWL drivers stand at opposite ends of the word lines. The tile cell numbers the word lines by column and the bitlines by row. Each row's VDD rails are joined by its own taps only, so the tile lists VDD as joined, as it does VSS.

The cell measures 1.53 x 4.48 um (6.854 um2). The width holds three contact columns and two gate columns at minimum rules, from half of Act.b (0.105 um) at each side. The PMOS strips must keep pSD.c (0.18 um) inside the pitch, so they stand 0.075 um further in, and their gate lines jog by that much in the well gaps. The cross-couple pads then move apart along their gate lines to keep Gat.b. The height is set as follows.

.. list-table::
   :header-rows: 1

   * - part
     - height (um)
     - set by
   * - bottom edge to the WBLB strip
     - 0.295
     - VSS rail (M1.a) and M1.b to the WBLB via landing
   * - each of the five strips
     - 0.30
     - contacted Activ (Cnt.a, Cnt.c)
   * - each well gap
     - 0.62
     - NW.c and NW.d
   * - PMOS gap
     - 0.44
     - Cnt.e on both sides of the cross-couple contacts
   * - gap under the read stack
     - 0.54
     - Gat.c, Gat.b and Gat.c between the WWL and RWL gate ends
   * - read stack to top edge
     - 0.465
     - RWL contact (Cnt.e), its Metal2 island one track above RBL (Mn.b) and half of Mn.b to the edge

The count of issue 10 (4.07 x 1.02 um) shares the edge contacts with the neighbours and leaves the word-line and cross-couple contacts out. The figure above is for the lone cell, and it stays over the 5.5 um2 stretch row.

The tap cell is 1.20 x 4.48 um. It holds a substrate tie under the Metal1 VSS rail, an n-well tie across both VDD rails and the NMOS decoupling device, whose gate contact drops onto the n-well tie's Metal1. The LEF site is the widest on the 5 nm grid that divides both the cell and the tap, which is 0.03 x 4.48 um.

We tried three sets of edges, each signed off with ``signoff run signoff/pecan.toml --only drc,lvs,pex,lef`` on its commit.

.. list-table::
   :header-rows: 1

   * - commit
     - edges
     - width x height (um)
     - area (um2)
     - signoff
   * - 69cd461
     - every strip 0.18 um from the side, straight gate lines
     - 1.68 x 4.515
     - 7.585
     - drc, lvs, pex and lef pass for the cell, tap and tile
   * - 2daf12e
     - NMOS strips 0.105 um from the side, PMOS gate lines jogged
     - 1.53 x 4.575
     - 7.000
     - drc, lvs, pex and lef pass
   * - ed362ed
     - as before, via landings grown away from the word-line and cross-couple pads
     - 1.53 x 4.48
     - 6.854
     - drc, lvs, pex and lef pass

The full run at ed362ed failed its fault check. The copy with the fault ``pullup_3x`` (pull-ups of 0.90 um) gave no write margin, because a PMOS of its extracted cell was broken. Built as a variant, that copy failed drc (Gat.c) and lvs, since the upper WWL contact sat beside the second PMOS strip and its gate line crossed the strip. Commit a33f33b keeps that gate end clear by Gat.d and draws the committed cell unchanged. A test now counts the drawn gates of five spread sizings, and each of them also passed drc, lvs and lef as a variant.

Results of ``signoff run signoff/pecan.toml`` at commit a33f33b on 2026-12-25, on the extracted thin cell:

.. list-table::
   :header-rows: 1

   * - corner
     - hold SNM (mV)
     - write margin (mV)
     - retention voltage (V)
   * - tt_27
     - 485.0
     - 345.7
     - 0.08
   * - ss_m40
     - 527.0
     - 301.9
     - 0.14
   * - ss_125
     - 480.0
     - 342.7
     - 0.09
   * - ff_m40
     - 479.0
     - 343.3
     - 0.08
   * - ff_125
     - 429.5
     - 384.7
     - 0.10
   * - sf_m40
     - 502.0
     - 274.3
     - 0.16
   * - fs_125
     - 445.0
     - 419.6
     - 0.11

- drc, lvs, pex and lef pass for every cell, and the second sizing (1.66 x 4.915 um) passes drc and lvs.
- Over 40 mismatch samples at tt_27, hold SNM is 458.0 mV and write margin 290.8 mV as mean less three sigma, and the retention voltage is 0.135 V as mean plus three sigma.
- The fault ``pullup_3x`` gave a write margin of 93.1 mV at sf_m40 and was caught.
- Extracted wiring capacitance of the cell is 5.19 fF.

The corner figures lie within 0.5 mV of those of the ``rows`` cell. The three benches sweep at DC or slowly, where the wiring capacitance, the largest difference between the two extracted cells, hardly enters.

.. list-table::
   :header-rows: 1

   * - arrangement
     - width x height (um)
     - area (um2)
     - set by
     - worst hold SNM (mV)
     - worst write margin (mV)
     - worst retention voltage (V)
     - run
   * - rows
     - 2.55 x 3.045
     - 7.765
     - width by the nine items of the storage row, height by the read-stack gate end and the well gap
     - 429.5 at ff_125
     - 273.8 at sf_m40
     - 0.16 at sf_m40
     - 308b68e
   * - thin
     - 1.53 x 4.48
     - 6.854
     - width by two contacted gate pitches and pSD.c, height as in the table above
     - 429.5 at ff_125
     - 274.3 at sf_m40
     - 0.16 at sf_m40
     - a33f33b

Benches
-------

- Hold. Q, then QB, is forced through 1 mOhm while the other path is opened to 1 TOhm, so both halves of the butterfly come from one cell with one mismatch sample. The post script ``pecan.snm`` takes the largest square in each lobe. A test compares these squares with the series noise voltage that flips the same schematic cell at tt_27 (Seevinck's definition). In the run of 2026-12-24 the two agreed within 1 mV (485 mV against 486 mV for both lobes).
- Write. The cell starts with Q high. WWL ramps from 0 to VDD over 200 ns with WBL low and WBLB high, falls, and ramps again with the bitlines swapped, so one cell and one mismatch sample give both states. The ramps are slow enough for the cell to follow them as in a DC sweep. The post script ``pecan.trip`` takes the WWL level at which Q and QB cross in each ramp, and the margin is VDD less the higher level. A state that never flips gives 0 mV, which fails the row.
- Retention. The cell supply falls from 0.70 V in 10 mV steps with both word lines low, both write bitlines at 0 V as they are left in sleep, and RBL floating. At each step the butterfly is traced as in the hold bench. The post script ``pecan.retention`` counts a step as held when the two curves cross three times and both lobes between the crossings hold a square of at least 2 mV, and the retention voltage is the lowest step of the unbroken run from the top. The largest-square search of the hold bench is not used here, because below the point where the half-cell gain falls under 1 it finds squares in the open wedges beside a single crossing.

Tests check both benches with ngspice on the schematic cell at tt_27, in the run of ``make test`` at commit c0265f7:

- The write bench gave trip levels of 0.8538 V (writing a 0) and 0.8543 V (writing a 1), a margin of 345.7 mV. In transients that hold WWL 10 mV above each level for 1 us, both states flip, and 10 mV below, neither does.
- The retention bench gave 0.080 V. Holding each state for 10 ms at 0.100 V and restoring VDD keeps both states, and at 0.060 V both are lost (Q and QB end at 0.581 V). The supply ramps over 10 us each way, and the hold is long because at these supplies the nodes move only on leakage.
- A test copy of the cell with both pull-ups widened threefold gives a write margin of 156.8 mV, and a copy of the write bench whose second ramp writes a 0 again gives 0 mV.

Tiling
------

signoff checks the bitcell alone between two taps in one row. Mirrored neighbours are checked in ``bitcell_tile``, two rows by two columns in every mirror with a tap column at each side, drawn by the array tiler from the same cells. Its netlist repeats the instances of ``bitcell_8t`` and ``bitcell_tap``, and every port is labelled in its top cell, named by row (WWL0, RWL1) or by column (WBL0, RBL1). In ``signoff run signoff/pecan.toml`` at commit 2feb18e on 2026-12-25 it passed drc, lvs and pex. The second sizing, with unequal and narrow devices drawn as dogbones, passed drc and lvs of all three cells as the variant ``-D sizing=second -D views=build/second`` in the same CI run.

Periphery
---------

The periphery cells are drawn by their own generators from the sizing files ``sizing/<cell>.toml``, each with its own substrate and n-well ties. Every sizing is a start point. The header's scheme and finger count, the latch's pairs, ``vref_ratio`` and the length of the SAE chain are still to be chosen by the tool.

The column periphery and the word-line drivers are drawn at the bitcell's pitch, which they take from the bitcell's layout plan at every build:

- ``write_driver`` and ``sense_latch`` are strips exactly as high as the bitcell, mirrored with their row and placed beyond the row's tap in that order. VSS runs on Metal1 along the bottom edge and the true VDD along the top edge, which the mirrored strip above shares. WBLB, WBL and RBL reach the write driver on Metal2 at the row's heights, and RBL goes on through it to the latch. The signals of every bit (WE, PREB, SLEEP, SAE, and VREF between two VSS shields) cross the strip on Metal3 from edge to edge, so stacked strips continue them. DIN is a Metal3 pad that the array reaches on Metal4 over the latch, and DOUT leaves the latch's far side on Metal2.
- The tap's n-well stripe is on the cells' virtual supply, so the write driver keeps its own n-well 1.80 um (NW.b1) and its N+ Activ 0.31 um (NW.d) from the side that meets the tap. Both strips run their pSD to the top edge, where it merges with the mirrored neighbour's.
- A device too wide for its row of the strip is folded into fingers. The sizing file keeps the total width and gives the finger count, the schematic repeats the device once per finger as the layout draws it, and a count that does not divide the width or a finger that does not fit the strip is refused with the field or the device named.
- ``wordline_driver`` is ``tiers`` cell widths wide and any height. Drivers of one tier abut side by side and share EN, and the tiers are stacked away from the array, mirrored in turn. SEL, EN and WL are Metal2 bars across the driver, which draws no Metal3, so that the word lines and selects of the other tiers pass over it.
- ``sae_driver`` is two inverters, the first a quarter of the last, at the end of the SAE chain (review A1).

.. list-table::
   :header-rows: 1

   * - cell
     - start sizing (W/L in um, fingers)
     - width x height (um)
     - area (um2)
   * - sense_latch
     - input pair 6.0/0.40 in 4, tail 2.0/0.13 in 2, latch pairs 1.5/0.30 in 2, resets 0.30/0.13, hold stage 0.30/0.13
     - 20.15 x 4.48
     - 90.27
   * - write_driver
     - pull-downs 1.0/0.13 in 1, write pull-ups 0.5/0.13, precharge 1.0/0.13, DIN inverter 0.30 and 0.60/0.13
     - 5.35 x 4.48
     - 23.97
   * - wordline_driver
     - NAND2 0.60/0.13, inverter 0.60 and 1.20/0.13, 2 tiers
     - 3.06 x 4.29
     - 13.13
   * - sae_driver
     - first stage 1.75 and 3.50/0.13, last stage 7.0 and 14.0/0.13 in 4
     - 4.26 x 6.61
     - 28.16
   * - sleep_header
     - 16 fingers of 2.0/0.13 and a 1.0/0.13 diode clamp
     - 10.10 x 3.92
     - 39.59
   * - sae_delay
     - two inverters of 0.30/0.50
     - 3.12 x 2.005
     - 6.26

The sizes are those of the build at commit d3fded3 (the SAE driver at e3ff3ff, after it grew by 0.11 um to take a via on its input), and every cell passed drc, lvs, pex and lef in ``signoff run signoff/pecan.toml`` there. With the second sizing the strips are 4.915 um high (latch 20.09 um and write driver 5.51 um long), the word-line driver is 3.32 x 5.59 um in two tiers, and all pass drc and lvs. Before this change the latch was a free block of 9.83 x 14.47 um, the write driver 1.98 x 10.095 um and the word-line driver 3.13 x 3.16 um.

- ``sense_latch`` is drawn as two mirror-image halves about the centre line, each with its latch pair (NMOS fingers under PMOS fingers on shared gate lines), its two reset devices, its input fingers and its tail finger, and the hold stage as two mirror-image halves at the far end. SAE runs down the centre line on Metal3 and onto two Metal2 levels over the core, between which the two output wires run, so each output sees one SAE wire and the other output. In signoff's extraction of the latch at commit ae69e6f, OUTM and OUTP carry 8.547 and 8.549 fF, and DP and DN 3.039 and 3.069 fF. The outputs carry more than the free block's 5.45 fF, mostly the 3.53 fF between the two output wires.
- ``sleep_header`` shares source and drain diffusion between neighbouring fingers and carries VDD and VVDD on full-width Metal2 straps.
- The word-line driver needs two cell widths for both sizings. In one width its EN devices reach 2.04 um from its side against the cell's 1.53 um.

Sense latch offset
------------------

The offset bench searches, per mismatch sample, for the RBL level at which the latch decides 1, once with a 0 and once with a 1 held in the hold stage from the read before. The held bit is set by a node set on DOUT, and ``alterparam`` with ``reset`` changes it within one run, which keeps the sample's mismatch. The post script ``pecan.offset`` gives the flip level farther from VREF as ``offset_mv``, since a read must overcome it whatever the latch held, and prints the difference of the two as ``held_shift_mv``. Two runs at the window ends, 300 mV either side of VREF, give the latch's sense, and eleven halvings then leave 0.3 mV. A window that does not bracket the flip prints no figure. RBL floats on the capacitance of a 16-row bitline. It is precharged to the searched level and released 100 ps before SAE, and the latch is given 2.4 ns to decide. The bitline bench gives that capacitance from sixteen extracted bitcells as ``c_rbl_ff``, 17.2 fF at tt_27 and 17.1 to 18.6 fF over the seven corners (``signoff sim signoff/pecan.toml bitline`` at commit d80b7e0).

The reference is one latch's share of the array's VREF network. Three choices came out of trial runs of 2026-12-25 at tt_27:

- The share of the VREF capacitor equals the bitline. With a stiff VREF (a 250 fF share) the kickback of the input pair moved only RBL, and the flip level sat 85 mV above VREF on sixteen extracted bitcells. With equal capacitance both inputs move alike, and it sat 0.4 mV above.
- The divider share is 150 kOhm (9.4 kOhm for sixteen latches). A stiffer divider refills VREF during the decision while RBL cannot be refilled, and a softer one leaves a residue of every decision on VREF. On the schematic the flip level was 8.6 mV above VREF for one decision and 7.5 mV at a 20 ns read cycle with 100 kOhm, 6.0 and 6.5 mV with 150 kOhm, and 1.0 and 26.5 mV with 1 MOhm.
- The latch outputs drive two inverters into a NOR2 hold stage. The first netlist had its NAND2 hold stage on OUTM and OUTP directly, and the NAND whose output changed fed charge back onto the deciding output. The flip level then depended on the held bit, by 7.3 mV at tt_27 and 27 mV at ss_m40 on the schematic. The inverters switch alike whatever is held.

The pitch-matched latch puts its VREF line between two VSS shields, which add wiring that RBL does not have (2.12 fF more in the extracted latch). With the bench's VREF share equal to the bitline, the extra load on VREF alone moved the nominal flip level at tt_27 from 5.4 mV to 16.3 mV (``signoff sim`` of the offset bench on the latch at commit ae69e6f). The array's VREF capacitor is therefore sized so that both inputs see the same capacitance, and the bench takes the difference off its VREF share (``c_vref_trim`` from ``runs/records.toml``). With it the nominal flip level at tt_27 is 5.7 mV again.

Results of the CI run of ``signoff run signoff/pecan.toml`` at commit d3fded3 on 2026-12-25, 40 samples at each corner on the extracted pitch-matched latch with both held bits:

.. list-table::
   :header-rows: 1

   * - corner
     - mean (mV)
     - sigma (mV)
     - mean less 3 sigma (mV)
     - mean plus 3 sigma (mV)
   * - tt_27
     - 5.6
     - 2.94
     - -3.2
     - 14.5
   * - ss_m40
     - 10.5
     - 2.78
     - 2.1
     - 18.8
   * - ss_125
     - 6.8
     - 2.99
     - -2.2
     - 15.8
   * - ff_m40
     - 4.5
     - 2.94
     - -4.4
     - 13.3
   * - ff_125
     - 4.1
     - 3.28
     - -5.7
     - 13.9

Both stretch rows are met: sigma is at most 3.3 mV against 10 mV, and the three-sigma range lies within 30 mV. The held bit moved the flip level of a sample by at most 1.5 mV (ff_125), and by at most one 0.3 mV step of the search at tt_27, ss_125 and ff_m40. The free-block latch of commit 19751d7, with a held 0 only and VREF on the bitline's share, gave sigmas of 3.38 to 4.53 mV and a three-sigma range of -10.2 to 20.3 mV. The first trial of the latch, with a 2.0 x 0.30 um input pair, gave a sigma of 10.7 mV over 20 schematic samples at tt_27.

Four tests check the bench with ngspice on the schematic at tt_27:

- A slow ramp of the precharge level, one decision every 20 ns in one transient, finds the flip level of a fixed mismatch sample within 2 mV of the binary search.
- The sigma of 20 samples lies within a factor of 2 of Pelgrom's law for the input pair, sqrt(2) times the kit's threshold coefficient (3.9 mV um) over the root of the gate area, which is 3.56 mV. The extracted sigma of 3.70 mV at tt_27 is close to it.
- A copy with RBL and VREF exchanged on the input pair gives the same sample's offset with its sign reversed about the nominal one, and a copy whose RBL device sees VDD gives no figure.
- A copy with a 500 kOhm leak from DOUT into DP moves the flip level by more than 3 mV between the held bits, where the intact latch moves it by less than 1 mV, and the post script takes the level farther from VREF.

Array slice
-----------

``array_slice`` holds two bits of four words, laid out and wired as the array will be, so that every abutment of the floorplan is signed off on a small cell. It is drawn by ``pecan.layout.floorplan`` from the built cells:

- Two rows of four bitcells in every mirror, with a tap at each end, as in ``bitcell_tile``. The cells' VDD rails are the virtual supply VVDD. They stop at the taps and are joined across the rows by a Metal3 spine over each tap column.
- Beyond the right tap, the write driver and the sense latch of each row, mirrored with it. WBLB, WBL and RBL cross the right tap on Metal2, and DIN reaches the write driver on Metal4 over the latch.
- The word-line drivers of the four words in two tiers, WWL above the array and RWL below, each tier's VSS edge on the array's. A word line runs on its own Metal3 track to its driver's WL bar, and the select comes in from the slice's edge on the other word line's track, which is free beyond the array. The EN bars of each side meet a Metal3 line over the right tap column. Above the array it turns to the write driver's WE line, and below it is the RE port.
- Its ports and the probes (word lines and read bitlines) are labelled in its top cell. VDD and VSS are in pieces that the level above joins.

In the build at commit d3fded3 the slice is 34.02 x 26.12 um (888.6 um2), and it passed drc, lvs (208 devices) and pex in ``signoff run signoff/pecan.toml`` there. With the second sizing it is 1,124.7 um2 and passes drc and lvs.

The slice bench (``benches/slice.sp``) writes word 0 with bit 0 high and bit 1 low and reads it back through the sense latches, with SAE 1 ns after the read enable. In ``signoff sim signoff/pecan.toml slice --corner tt_27`` at commit 6c1b5f0 on the extracted slice, DOUT0 ended at 1.2 V and DOUT1 at 6 nV, and at SAE the bitline of the stored 0 had fallen to 0.16 mV while the other stood at 1.213 V.

``make records`` takes three figures from the extracted latch and slice into ``runs/records.toml`` (run at commit 6c1b5f0):

.. list-table::
   :header-rows: 1

   * - record
     - value
     - use
   * - c_vref_trim_ff
     - 2.125 fF
     - wiring of the latch's VREF line, shields and input over its RBL input, taken off the offset bench's VREF decoupling share
   * - c_sae_vref_ff
     - 0.0006 fF
     - SAE to VREF coupling of one strip of the slice beyond the 0.15 fF inside the latch, in the offset bench
   * - array_ff (SAE load)
     - 177.4 fF
     - the slice's SAE net, 22.18 fF as the mean of SAE low and high in an AC run (``benches/sae_load.sp``), times eight, the load of ``benches/sae_rise.sp``

The hand calculation of the SAE load (``pecan.equations.sae_load``) takes the tail and the four reset gates from the kit's oxide, overlap and fringe capacitances, in the mean of the two SAE states as the bench does, with the latch's two Metal2 SAE wires, each beside an output wire, and the Metal3 line across the strip. It gives 217.5 fF for sixteen strips, 1.23 times the simulated load, and a test holds the two within 1.6 times, so a factor of 2 either way fails. The first sizing of ``sae_driver``, from a hand calculation for the plan's 150 fF, rose in 117.7 ps into 150 fF on the extracted cell. Both stages were made 1.4 times wider for the recorded load, and the last stage of 14/0.13 um rises in 102.9 ps into 177.4 fF at tt_27 (records of commit eec9cc7, after the driver grew by 0.11 um; 102.7 ps before).

``python -m pecan.records speed`` runs the slice bench again on one core, on the deck and extracted netlist that ``signoff sim`` wrote, and takes the least of three runs. At commit 6c1b5f0 it took 0.51 s per ns of the transient (``runs/slice_speed.txt``). The extracted slice has 208 devices and 818 capacitors, and the array will have about 3,000 devices, 14.5 times as many. If the time grows at least in proportion, the extracted array takes 7.4 s per ns or more on one core, twice the 3.7 s per ns of the schematic array in the plan's review (R8). That is an estimate from the slice, to be replaced by a run of the array itself.

Array
-----

``array_16x16`` is drawn by ``pecan.layout.array`` on the floorplan that the slice proved, at sixteen bits of sixteen words, from the sizing ``sizing/array_16x16.toml`` (words and bits) and the sizings of its cells beside it. Beyond the slice it holds three blocks of its own:

- ``sleep_header`` above the latches. Its VVDD plate reaches the Metal3 spine over the right tap column through Via2, Metal4 and Via3, and SLEEP comes to its Metal1 bar from the write drivers' SLEEP line.
- ``sae_chain`` under the column periphery: ``stages`` copies of ``sae_delay`` ahead of ``sae_driver`` (two stages in ``sizing/sae_chain.toml``, a start point until the read bench chooses the length). RE reaches it from the line over the right tap, and its SAE rises on Metal5 and comes down onto the latches' SAE line at the middle of the strips, where rows meet on a VSS edge and no DIN wire runs. Through the chain SAE follows RE by 1,014.5 ps at tt_27, 1,360.2 ps at ss_125 and 776.0 ps at ff_m40 on the extracted chain into the recorded SAE load (``signoff sim signoff/pecan.toml sae_chain`` on the chain's branch at commit 5c9861c).
- ``vref_cap`` beside the chain, four fingers of 2.55/2.00 um NMOS with the gate on VREF, 241.1 fF at 0.6 V on the schematic at tt_27 (an AC run of one finger gave 11.8 fF/um2). That is sixteen bitlines of 17.2 fF less the 2.12 fF that each latch's shielded VREF line adds. VREF comes down from the latches' line onto its Metal3 bar.

Every port of the plan's table is labelled in the top cell, and so are the probes: the word lines, the read bitlines, SAE and VVDD. Storage nodes are not labelled. VDD and VSS are in pieces that the level above joins. The LEF is written from the flattened block with one obstruction a layer over its metal.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - array_16x16.area_um2 (52.885 x 88.84 um)
     - 4,698.3 um2, 18.35 um2 a bit
   * - cells and taps (26.88 x 71.68 um)
     - 1,926.8 um2, 7.53 um2 a bit
   * - the kit's 64x64 SRAM macro
     - 50,489 um2, 12.3 um2 a bit
   * - the kit's dual-port cell with its taps
     - 5.72 um2 a bit

The figures are those of ``signoff run signoff/pecan.toml`` on the array's branch at commit e3ff3ff, where the array passed drc, lvs (about 3,000 devices) and pex, and its LEF passed lef. The kit's figures are given for comparison only. At sixteen words the periphery, drivers and blocks take 59% of the block, against a 64x64 macro that spreads its periphery over sixteen times as many bits.

The array trial (``benches/array_trial.sp``) writes word 0 with the odd bits high and reads it back, SAE coming from the array's own chain. ``signoff sim signoff/pecan.toml array_trial --corner tt_27`` on the array's branch at commit 9b78604 extracted the array and ran the deck for 2 min 20 s on one core, and ngspice settled with every inner node near 0 V, so all sixteen bits read 0. The deck that signoff wrote differs from the bench in two ``.param`` lines that it appends after the control section (``vdd`` again and a hundred spare parameters). Run again by ``pecan.spice.run`` on the same extracted netlist without those two lines, it read all sixteen bits right (``bit_errors = 0``), with SAE at 50% 1.018 ns after RE, RBL of a stored 0 at 0.158 V 0.8 ns after RE, and VVDD at 1.200 V. Without the line of spare parameters alone it read all sixteen bits right as well, and with that line back and nothing else changed it failed again. This stands on ``signoff/pending`` as a ``tool:`` row, and the array's benches wait for it.

CI time
-------

The README's two commands were each run alone on a fresh clone with an empty HOME, held to two cores by ``taskset``.

.. list-table::
   :header-rows: 1

   * - commit
     - date
     - ``make test`` alone
     - ``.ci/run``
   * - 2feb18e
     - 2026-12-25
     - 13 s, 98 tests
     - 36 s
   * - 94c4e55
     - 2026-12-25
     - 33 s, 196 tests
     - 150 s
   * - e4dc29d
     - 2026-12-25
     - 52 s, 265 tests and 13 expected failures
     - 173 s
   * - 465605d
     - 2026-12-25
     - 62 s, 317 tests and 13 expected failures
     - 262 s, with the write and retention benches and the fault pullup_3x
   * - f435357
     - 2026-12-25
     - 61 s, 363 tests and 13 expected failures
     - 275 s, with the thin cell committed and the rows and second sizings as variants
   * - 3dd25a9
     - 2026-12-25
     - 90 s, 398 tests and 13 expected failures
     - 316 s, with the area study and the search tests
   * - 9cae294
     - 2026-12-25
     - 116 s, 399 tests and 13 expected failures
     - 346 s
   * - 11ca2a2
     - 2026-12-25
     - 112 s, 441 tests and 14 expected failures
     - 315 s, with the sizing tool's tests and the column bench's test on ngspice
   * - 0a678c3
     - 2026-12-25
     - 129 s, 463 tests and 14 expected failures (in the CI run)
     - 464 s, with the sizing tool as a package; other jobs shared the two cores
   * - d3fded3
     - 2026-12-25
     - 162 s, 560 tests and 14 expected failures (in the CI run)
     - 685 s, with the pitch-matched periphery, the slice and the offset bench's two held bits (spec 479 s)
   * - 8c6dbc7
     - 2026-12-25
     - 372 s, 606 tests and 14 expected failures (in the CI run)
     - 2,309 s, with array_16x16, its blocks and the fault rbl_open_lvs

Each run made ``build/venv`` from ``requirements.txt`` and downloaded the pip packages, because an empty HOME has no pip cache. From the second row on, most of the added time is the offset bench in signoff (five corners of 40 samples, two searches a sample since d3fded3) and the ngspice tests of the offset and bitline benches. The last two rows were taken from the CI runs, not from ``make test`` run alone. In the run at 8c6dbc7 signoff's lef check of ``array_16x16`` took 1,317 s on one core, the longest single item, and the spec check ended at 1,848 s. Extraction of the array is quick: drc, lvs and pex of every cell, the array's 3,000 devices included, took 12 s, 8 s and 8 s in ``signoff run signoff/pecan.toml --only drc,lvs,pex -j 4`` on the array's branch before e3ff3ff, and the second sizing's lvs of every cell took 17 s in the CI run. The CI run was 38.5 minutes against the plan's 60. The plan's CI limit is 60 minutes on 2 cores.

Thin arrangement with shared edges
----------------------------------

Route (a) of the thin cell drew every contact shared with the neighbour along the row whole and centred on the side edge, with its Activ, Metal1, via and pSD, and a tap that keeps a clear strip of at least 0.36 um where it meets the cell. Its repeat pitch was 1.02 x 4.61 um (4.702 um2): two contacted poly pitches set the width, and the height was the 4.07 um count of the logic rules plus 0.285 um for the Metal1 cross-couple between the PMOS strips and 0.235 um for the WWL contact of the Q-side access gate, which shares its column with the read access gate. The LEF size was the pitch, and signoff's lef check accepted it.

signoff measures the area row on the lone cell's bounding box, where the shapes centred on the edges count. Three treatments of the side edges were run, each as ``signoff run signoff/pecan.toml -D sizing=thin -D views=build/thin --only drc,lvs,pex,lef,spec`` at the commit named, with every device at 0.30/0.13 um. The commits are kept in the history, and their generator was not taken into the product.

.. list-table::
   :header-rows: 1

   * - commit
     - side edges
     - bounding box (um2)
     - what signoff printed
   * - a9f89c3
     - n-well drawn to the pitch
     - 8.2488
     - lvs: "bitcell_8t: in the layout, port VDD also has 6 sg13_lv_nmos body; in the layout, port VSS lacks 6 sg13_lv_nmos body", because the P+ Activ of the edge PMOS contacts lay outside the well; spec: "bitcell_area: 8.2488 um2 (at most 8)"
   * - 7ed53b4
     - n-well 0.31 um around the edge PMOS contacts
     - 9.5254
     - drc, lvs, pex and lef pass; spec: "bitcell_area: 9.5254 um2 (at most 8)"
   * - dd31d0d
     - n-well over the edge contacts only, NW.c from the row's well stripe
     - 8.2488
     - drc, lvs, pex and lef pass; spec: "bitcell_area: 8.2488 um2 (at most 8)"

Route (a) is therefore refused by the binding area row. Its bounding box is at least (1.02 + 2 x 0.33) x (H + 2 x 0.15) um, so it would need a height under 4.46 um. On the extracted cell at dd31d0d the hold, write and retention figures agreed with the rows cell within 1 mV (worst hold SNM 429.5 mV at ff_125, write margin 274.27 mV and retention voltage 0.16 V at sf_m40).

Area study
----------

The sizing search takes its objective from ``pecan.size.space.area``, which is the width times the height of the layout plan for either arrangement. Nothing is drawn or simulated. The plan's frame is the bounding box that signoff measures as ``bitcell_8t.area_um2``, and a test compares the two on the built GDS for the committed and the second sizing of each arrangement. A sizing that the plan cannot draw has no area.

The figures below come from ``python -m pecan.optimise study`` at commit ed026b6 (the same command is now ``python -m pecan.size study``). Each dimension was stepped over its whole grid (widths 0.15 to 0.60 um, lengths 0.13 to 0.26 um, 5 nm steps) with the other nine held at the least-area point. In both arrangements that point has every width at 0.30 um and every length at 0.13 um, the sizing of the first layouts.

Thin cell
~~~~~~~~~

The width is the sum of three contact columns, two gate columns and their gate-to-contact spacings, with half of Act.b at each side. The height is the five strips, the two well gaps (NW.c and NW.d), the PMOS gap (Cnt.e) and the read word-line contact at the top edge, as in the table of the thin arrangement above. At the least-area point the cell is 1.53 x 4.48 um (6.8544 um2).

.. list-table::
   :header-rows: 1

   * - dimension
     - flat range (um)
     - first step
   * - pd_w, ax_w
     - 0.30 only
     - 0.305 um gives 1.59 x 4.49 um (7.139 um2), then 10 nm of height per step. Under 0.30 um the cell is 1.65 um wide (7.392 um2).
   * - pu_w
     - 0.30 only
     - 10 nm of height per step above 0.30 um. Under 0.30 um the plan cannot draw the cell (Gat.b between the cross-couple pads).
   * - rd_w, ra_w
     - 0.30 to 0.305
     - 5 nm of height per step from 0.31 um. Under 0.30 um the cell is 1.56 um wide (6.989 um2).
   * - pd_l, ax_l
     - 0.13 only
     - 10 nm of width per step. Above 0.225 um the plan cannot draw the cell (Gat.b at the read word-line contact).
   * - pu_l
     - 0.13 to 0.155
     - The plan cannot draw the cell above 0.155 um (Gat.b between the cross-couple pads).
   * - rd_l
     - 0.13 only
     - 5 nm of width per step.
   * - ra_l
     - 0.13 to 0.26
     - none

A width above 0.30 um costs more than its own growth. It makes the contacted Activ it shares taller than the neighbouring gate, so that gate becomes a dogbone and its spacing to the contact rises from 0.11 to 0.14 um (Gat.d and Cnt.c). For pd_w and ax_w this adds 0.06 um to the width at the first step.

Rows cell
~~~~~~~~~

The width is twice the distance from the cell side to the VSS column, rounded up to a whole site of 0.05 um, so the width moves in steps of 0.05 um. The height is set by the read stack under the storage row (Gat.c and Gat.b between the gate-line ends), the well gap (NW.c and NW.d) and the PMOS row, as described for the ``rows`` cell above. At the least-area point the cell is 2.55 x 3.045 um (7.76475 um2).

.. list-table::
   :header-rows: 1

   * - dimension
     - flat range (um)
     - first step
   * - pd_w
     - 0.30 only
     - 0.305 um gives 2.70 x 3.05 um (8.235 um2). Under 0.30 um the cell is 2.70 um wide (8.222 um2).
   * - ax_w, rd_w
     - 0.30 only
     - 0.305 um gives 2.65 x 3.05 um (8.083 um2). Under 0.30 um the cell is 2.70 um (ax_w) or 2.65 um (rd_w) wide.
   * - pu_w
     - 0.30 only
     - 5 nm of height per step above 0.30 um. Under 0.30 um the cell is 2.70 um wide.
   * - ra_w
     - 0.15 to 0.31
     - 5 nm of height per step from 0.315 um.
   * - pd_l, pu_l, ax_l, rd_l
     - 0.13 only
     - One site (0.05 um) of width at 0.135 um, then one site for every further 0.025 um (flat over 0.135 to 0.155, 0.16 to 0.18 and so on).
   * - ra_l
     - 0.13 to 0.26
     - none

Area levels
~~~~~~~~~~~

The search visits the distinct areas from the smallest up. ``pecan.size.space.levels`` ranks the flat runs of each dimension by their area and walks the lattice of those ranks best first. A level is kept as a box of grid ranges, and the search checks the area of every point it takes from that box, because the runs were found with the other dimensions held. The smallest levels found in the same run are listed below.

.. list-table::
   :header-rows: 1

   * - arrangement
     - smallest levels (um2)
   * - thin
     - 6.8544, 6.86205, 6.8697, 6.8768, 6.87735, 6.884475
   * - rows
     - 7.76475, 7.7775, 7.79025, 7.803, 7.81575, 7.8285

Outside the flat runs in the tables every 5 nm step changes the area, so the levels lie close together (0.008 um2 apart at the bottom of the thin cell and 0.013 um2 in the rows cell). Inside a level the search maximises the smallest normalised margin, (figure - limit) / limit for a lower limit and (limit - figure) / limit for an upper one, over the rows hold_snm, write_margin and drv at all seven corners. These rows are read from ``signoff/pecan.limits.toml``.

The minimum devices with every width doubled (0.60 um, lengths kept) measure 1.53 x 5.975 um (9.14175 um2) in the thin cell against 6.8544 um2, and 2.55 x 3.935 um (10.03425 um2) against 7.76475 um2 in the rows cell. A test checks both. The baseline of the tool's own sizing is under The sizing tool, below.

The minimum devices of the plan are the least-area point, with every width at the contacted Activ height (0.30 um) and every length at 0.13 um.

The sizing tool
---------------

``python -m pecan size`` (``make size``) writes ``sizing/bitcell_8t.toml`` and its record under ``runs/``: ``size.txt`` (the summary), ``size_corners.csv`` (every row at every corner for both searches, the final sizing and the baseline) and ``size_mismatch.csv`` (the mismatch rows of the final candidates). CI does not run it, because it is a design step. Its tests run in CI: the search on a toy problem, refusals, failed and garbled runs, the choice between arrangements and candidates, the baseline, and the whole step on made-up figures in place of ngspice.

The tool is the package ``pecan/size``, one module to each part of the step:

.. list-table::
   :header-rows: 1

   * - module
     - holds
   * - ``space``
     - the search grid of the ten bitcell dimensions, the drawn area from the layout plan, the area levels and the start points
   * - ``rows``
     - the bitcell rows and the column read as rows of the search, their guard bands and hardest corners
   * - ``benches``
     - the decks and their readers on ngspice, and the column's cell load
   * - ``search``
     - the level-by-level search and the leximin comparison of margins
   * - ``mismatch``
     - the mismatch rows, their samples and the rivals of the search's choice
   * - ``sizing``
     - the step that ``make size`` runs, with the choice of arrangement, the baseline, the sizing file and the records
   * - ``study``
     - ``python -m pecan.size study``, ``search`` and ``bind``

The limits file and its corners are read by ``pecan.limits`` alone, for the sizing tool and for ``pecan.devices``.

Constraints
~~~~~~~~~~~

The search must meet four rows at all seven corners, on the schematic netlist, each with its limit moved inwards by a guard band for extraction:

- hold_snm, write_margin and drv, read from ``signoff/pecan.limits.toml`` and measured by the product's hold, write and retention decks and their post scripts. The guard is 5 mV on hold SNM and write margin and 0.01 V (one step of the retention bench) on drv. In the signoff run below, the schematic and the extracted cell agreed exactly in hold SNM and drv at all seven corners and within 0.4 mV in write margin.
- column_read, our own row for the 16-cell column read. The bench ``benches/column.sp`` holds two columns of sixteen cells, each with the write driver's precharge and a sense latch's input. In one column the read cell stores the 0 that discharges RBL and the other fifteen keep their read drivers off. In the other the read cell stores a 1 and the other fifteen keep their read drivers on, so they leak through their access devices. The figure is half the difference of the two bitlines at 1 ns after the read word line reaches 50%. That is a quarter of the 4 ns read_access row, the same share as the hand equations' read budget, and it leaves the rest to the word line, the SAE chain, the latch and its output. Half the difference is what a reference midway between the two bitlines would see on each side. VREF is not chosen yet (plan:vref_ratio), and the array's read bench will measure the figure against the chosen reference.
- The column read's limit is the goal swing_to_offset (2, from the limits file) times 20.3 mV. That is the largest magnitude of mean plus or minus three sigma from the sense latch's offset bench, in ``signoff run signoff/pecan.toml`` at commit 19751d7. With the guard of 5 mV, the limit is 45.6 mV.
- The schematic netlist holds no drain junction or wire, so each cell adds a capacitor of its read access drain and RBL wire from the drawn plan (``pecan.equations.rbl_junction`` and ``rbl_wire``). It is scaled by 1.275, so that the schematic's 4.35 fF (bitline bench at tt_27) plus sixteen of these equals the 17.2 fF of sixteen extracted cells (``signoff sim signoff/pecan.toml bitline`` at commit d80b7e0). A test checks the sum on the committed cell.
- A test compares the column bench with a second simulation. The bench is run at 0.2 ns instead of 1 ns, the read stack's current is taken with RBL held at VDD, and the bitline's capacitance from the admittance of the same column. On the committed cell at tt_27, in the ``make test`` of commit 11ca2a2, the bench gave 201.5 mV, and half of I t / C gave 235.6 mV (61.7 uA, 26.2 fF). The test allows 25%. The bench falls short of the hand figure because the current drops as RBL falls and the word line takes 100 ps to rise.

The mismatch rows are the specification's hold_snm_mismatch and write_margin_mismatch (stretch rows) and our own drv_mismatch. They are run at tt_27 with seeds 1 to 40 and the kit's mismatch models, on the search's choice and on its two nearest rivals only.

Search
~~~~~~

- Start: the hand equations' sizing (``pecan.equations.start_bitcell``, every width 0.15 um and every length 0.13 um). From there, moving one dimension at a time reaches only 7.392 um2 in the thin cell and 8.2215 um2 in the rows cell. Raising one width to 0.30 um saves little or nothing while the others stay narrow, because each narrow device is a dogbone that can set the cell's size on its own. The tool therefore also starts from every width at the contacted Activ height and walks the area levels up from the smaller of the two results. A test shows the stall and the way round it.
- Levels: as in Area levels above, the smallest first. ngspice runs are spent only on feasibility until a level holds a feasible sizing. The hardest corner of each row runs first, so a failing candidate costs one run, and the other corners of a candidate then run side by side.
- Inside the level, differential evolution (scipy, seed 11, three members per free dimension, at most 200 runs a level and four restarts) maximises the smallest normalised margin. Between equal smallest margins the next smallest row decides, and so on (leximin). Margins within 0.001 of each other count as equal, about 0.2 mV of write margin, so that bench noise does not outweigh a real gain in a later row. In a trial run of the tool without the leximin rule, before commit 11ca2a2, the search left the read access 0.17 um long, which loses read current for no area, because the column read is never the smallest margin.
- After the evolution, each free dimension is tried at both ends of the level's range with the others at the best point, for up to two passes. Over a flat range a margin moves one way as a device grows, so a dimension that no binding row depends on gains its own row most at an end. A small population seldom lands there.
- The budget is 2,000 ngspice runs for the whole step. The mismatch runs (3 sizings x 120) and the baseline (28) are set aside first, and the two arrangements share the rest in turn.
- The choice between arrangements is the least area, with ties going to the larger smallest margin. Among the search's choice and its rivals, the final sizing is the leximin best of those that meet every mismatch row as well.

Results
~~~~~~~

Run: ``make size`` on a fresh clone of commit 11ca2a2, held to six cores with ``taskset``. It reproduced the committed ``sizing/bitcell_8t.toml`` and the three records under ``runs/`` exactly (``git status`` clean). The tool reported 400 s (6 min 55 s with making ``build/venv``), while a CI run held the other two cores. It spent 1,144 of its 2,000 ngspice runs: 280 on the rows cell, 476 on the thin cell, 360 in mismatch and 28 on the baseline. After the tool became the package ``pecan/size`` (commit c323910), ``make size`` on a fresh clone of that commit, held to six cores with ``taskset``, again reproduced the sizing and the three records exactly (``git status`` clean). The tool reported 589 s (10 min 5 s with making ``build/venv``). Three other jobs started on those six cores during the run, so the time is longer than the first one and is not a measure of the tool alone. These counts hold for two or more workers, which run a candidate's remaining corners side by side. With one worker a failing candidate would stop at its first failing run, so the counts would be lower. That case was not run.

.. list-table::
   :header-rows: 1

   * - arrangement
     - area (um2)
     - sizing found (the rest at 0.30/0.13 um)
     - smallest margin
     - binding row
     - ngspice runs
   * - thin
     - 6.8544
     - pu_l 0.155, rd_w 0.305, ra_w 0.305 um
     - 0.461
     - write_margin at sf_m40 (299.5 mV)
     - 476
   * - rows
     - 7.76475
     - ra_w 0.31 um
     - 0.338
     - write_margin at sf_m40 (274.3 mV)
     - 280

The thin cell is the smaller, so it is chosen. Both searches stopped at the smallest level, which holds a feasible sizing. In the thin cell the pull-up length is flat in area up to 0.155 um, and the longer pull-up raises the write margin at sf_m40 from 274.3 to 299.5 mV. The read stack takes the widest devices of its flat range and the minimum lengths, the strongest read at no area. The rows cell has no room for a longer pull-up.

The two rivals of the thin cell's choice differ only in the read stack: ra_l 0.17 um, and ra_w alone at 0.305 um. All three gave the same figures in mismatch at tt_27, on the schematic with seeds 1 to 40:

.. list-table::
   :header-rows: 1

   * - row
     - mean
     - sigma
     - statistic
     - limit
     - signoff, extracted
   * - hold_snm_mismatch
     - 479.2 mV
     - 6.7 mV
     - 459.0 mV (mean less 3 sigma)
     - at least 250 mV (stretch)
     - 458.4 mV
   * - write_margin_mismatch
     - 364.7 mV
     - 16.4 mV
     - 315.4 mV (mean less 3 sigma)
     - at least 200 mV (stretch)
     - 318.9 mV
   * - drv_mismatch
     - 0.094 V
     - 0.011 V
     - 0.127 V (mean plus 3 sigma)
     - at most 0.6 V (own row)
     - 0.130 V

The last column is signoff's figure on the extracted cell with its own seeds, in the signoff run of commit 11ca2a2 below. It is the second simulation of each mismatch figure, and the two differ by 0.6 mV, 3.5 mV and 0.003 V.

Doubled baseline
~~~~~~~~~~~~~~~~

The baseline doubles every width of the tool's sizing and keeps the lengths, and it is measured by the same benches. Its area is 9.15705 um2 (1.53 x 5.985 um) against 6.8544 um2, so the tool's sizing is smaller, as R11 asks. The baseline's margins are larger, because wider devices sit further from the limits:

.. list-table::
   :header-rows: 1

   * - row
     - worst corner, tool
     - worst corner, baseline
   * - hold_snm
     - 429.5 mV at ff_125
     - 428.0 mV at ff_125
   * - write_margin
     - 299.5 mV at sf_m40
     - 305.6 mV at sf_m40
   * - drv
     - 0.15 V at sf_m40
     - 0.13 V at sf_m40
   * - column_read
     - 590.1 mV at ss_125
     - 614.0 mV at fs_125

Signoff of the tool's sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Results of ``signoff run signoff/pecan.toml`` at commit 11ca2a2 on 2026-12-25, in the CI run of a fresh clone, on the extracted thin cell of the tool's sizing:

.. list-table::
   :header-rows: 1

   * - corner
     - hold SNM (mV)
     - write margin (mV)
     - retention voltage (V)
   * - tt_27
     - 486.0
     - 371.66
     - 0.08
   * - ss_m40
     - 528.0
     - 314.67
     - 0.13
   * - ss_125
     - 480.0
     - 367.34
     - 0.09
   * - ff_m40
     - 481.0
     - 373.88
     - 0.07
   * - ff_125
     - 429.5
     - 428.51
     - 0.09
   * - sf_m40
     - 506.0
     - 299.49
     - 0.15
   * - fs_125
     - 443.0
     - 449.50
     - 0.11

- Every bitcell row of the specification is met at every corner, and the area is 6.8544 um2.
- drc, lvs, pex and lef pass for every cell, the committed LEF views equal the built ones, and the second sizing and the rows arrangement pass drc and lvs.
- The mismatch rows are in the table of Results above.
- The fault ``pullup_3x`` (pull-ups of 0.90 um) was caught by write_margin, at 128.5 mV at sf_m40, with five of the seven corners under 200 mV.
- The schematic figures of the tool (``runs/size_corners.csv``) agree with these exactly in hold SNM and drv, and within 0.4 mV in write margin (tt_27). A test keeps the schematic within the guard bands of these figures.

Against the first layouts (every device 0.30/0.13 um, run a33f33b), the worst write margin rose from 274.3 to 299.5 mV at sf_m40 and the worst retention voltage fell from 0.16 to 0.15 V. Hold SNM moved by -2 to +4 mV and is unchanged at its worst corner, ff_125 (429.5 mV).

Binding rows
~~~~~~~~~~~~

To find the row that binds first, we ran the minimum devices and then each width at 0.15 um or each length at 0.26 um alone, with ``python -m pecan.optimise bind`` (now ``python -m pecan.size bind``) on the working tree of commit 11ca2a2, on the thin cell. The schematic figures of the hold, write and retention benches do not depend on the arrangement. Smallest margins are against the guarded limits, with the column read among the rows.

.. list-table::
   :header-rows: 1

   * - change from the minimum devices
     - smallest margin
     - binding row
   * - none
     - 0.338
     - write_margin at sf_m40
   * - ax_w 0.15
     - 0.192
     - write_margin at sf_m40
   * - pd_l 0.26
     - 0.268
     - write_margin at sf_m40
   * - rd_l 0.26
     - 0.335
     - write_margin at sf_m40
   * - pd_w 0.15
     - 0.356
     - write_margin at sf_m40
   * - pu_w 0.15
     - 0.511
     - write_margin at sf_m40
   * - ax_l 0.26
     - 0.578
     - write_margin at sf_m40
   * - pu_l 0.26
     - 0.649
     - hold_snm at ff_125

The rd_w, ra_w and ra_l changes leave the margin at 0.338. The column read is never the smallest margin: its smallest was 11.9 (590 mV against 45.6 mV) for the tool's sizing. Write margin at sf_m40 binds first for every change except a longer pull-up, where hold SNM at ff_125 binds. None of these single changes fails a row. The minimum devices are therefore not the optimum of the thin cell. A longer pull-up, up to the 0.155 um that keeps the area, gains write margin until hold SNM would bind.

Area trades against the binding write margin as follows. A longer pull-up gains it for free up to 0.155 um in the thin cell, and beyond that the plan cannot draw the cell. The write margin falls with a narrower write access (0.192 at 0.15 um in the table). A wider one costs 0.285 um2 at its first step (7.139 um2). A wider write access alone was not run. The doubled baseline shows the far end of the trade: 2.30 um2 more gives 6.1 mV more write margin at sf_m40.

Next steps
----------

- The sense latch, the header, ``vref_ratio`` and the SAE chain sized by one-dimensional searches after the bitcell (R9), and the column read measured against the chosen VREF in the array's read bench.
- The empty corner under the right half of the storage row of the ``rows`` cell could take the read stack, which would shorten it further.
- The array's repeat pitch with contacts shared between neighbours (4.70 um2 in route a) is smaller than the lone cell that signoff measures, so the array's area per bit can be lower than the bitcell row shows.
