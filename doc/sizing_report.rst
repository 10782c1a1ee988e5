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

Thin arrangement, route (a)
---------------------------

The thin cell is the arrangement the array is meant to tile. As it stands in signoff's row, its five diffusion strips run along the row and its gate lines across it. From the bottom the strips are the QB-side storage NMOS, two PMOS, the Q-side storage NMOS and the read stack. Every strip has a contact on each side edge and one in the middle, so two contacted poly pitches set the width. The read driver continues the gate line of the Q-side pull-down, and the n-well is a stripe through both PMOS strips that the taps at the row ends tie.

- Bitlines (WBL, WBLB, RBL) and rails (two VSS and two VDD tracks) run along the row on Metal2.
- Word lines cross the row on Metal3, RWL over the first gate column and WWL over the second, 0.51 um apart.
- The WWL stack of the QB-side access gate sits on the bottom edge and the RWL stack on the top edge, each drawn whole so that the mirrored cell above or below shares it. The Q-side access gate shares its column with the read access gate, so its WWL stack stands in the split under the read stack.

In route (a) every contact shared with the neighbour along the row is drawn whole and centred on the side edge, with its Activ, Metal1, via and pSD. The LEF size is the pitch and signoff's lef check accepts it. The tap keeps its Activ at least 0.36 um from its sides, and its N+ 0.51 um where the cell's pSD reaches in, so the cell's half shapes land in a clear strip.

.. list-table::
   :header-rows: 1

   * - part
     - size (um)
     - set by
   * - width
     - 1.02
     - two contacted poly pitches of 0.51 um (Cnt.a, two Cnt.f, Gat.a)
   * - bottom edge to first NMOS
     - 0.27
     - the Q line's end cap and half of Gat.b to the mirrored cell
   * - NMOS to PMOS, twice
     - 0.62
     - NW.d and NW.c
   * - PMOS to PMOS
     - 0.535
     - the Q pad's Metal1 clear of the VDD via landing (M1.b), the pads 0.14 um from Activ (Cnt.e)
   * - storage NMOS to read stack
     - 0.775
     - the WWL stack of the Q-side access gate (Mn.b to the VSS track, M1.b to the Q contact), then Gat.c and Gat.b to the read access gate
   * - read stack to top edge
     - 0.29
     - the RWL landing 0.18 um from the RBL landing (M1.b)
   * - height
     - 4.61
     - five strips of 0.30 um and the gaps above
   * - overhang on the side edges
     - 0.33
     - pSD.c around the PMOS contacts on the edges
   * - overhang on the top and bottom edges
     - 0.15
     - the word-line poly pads

The pitch is 1.02 x 4.61 um (4.702 um2), against 1.02 x 4.07 um (4.15 um2) for the count of the logic rules. The count leaves out the Metal1 cross-couple, which widens the PMOS gap by 0.285 um, and the WWL contact of the Q-side access gate, which costs 0.235 um. The site is 0.085 um, the widest step of the 5 nm grid up to 0.1 um that divides the cell width, so the cell is 12 sites and the tap (1.70 x 4.61 um) is 20.

signoff measures the area row on the cell's bounding box, so the half shapes count. We tried three treatments of the side edges, each at its own commit with the sizing of ``tests/cases/sizing_thin`` (the start point above), built by ``make thin`` and run as ``signoff run signoff/pecan.toml -D sizing=thin -D views=build/thin --only drc,lvs,pex,lef,spec``.

.. list-table::
   :header-rows: 1

   * - commit
     - side edges
     - bounding box (um2)
     - what signoff printed
   * - a9f89c3
     - n-well drawn to the pitch
     - 8.2488
     - lvs: "bitcell_8t: in the layout, port VDD also has 6 sg13_lv_nmos body; in the layout, port VSS lacks 6 sg13_lv_nmos body". The P+ Activ of the edge PMOS contacts lay outside the well and tied VDD to the substrate in the lone cell. spec: "bitcell_area: 8.2488 um2 (at most 8) at the bounding box of bitcell_8t", and on that extraction hold_snm gave 0 mV and the write and retention benches no figure.
   * - 7ed53b4
     - n-well 0.31 um around the edge PMOS contacts (NW.c inside the cell)
     - 9.5254
     - drc, lvs, pex and lef pass. spec: "bitcell_area: 9.5254 um2 (at most 8) at the bounding box of bitcell_8t".
   * - dd31d0d
     - n-well over the edge PMOS contacts only, NW.c from the row's well stripe
     - 8.2488
     - drc, lvs, pex and lef pass for bitcell_8t, bitcell_tap and bitcell_tile. spec: "bitcell_area: 8.2488 um2 (at most 8) at the bounding box of bitcell_8t".

Route (a) is refused by the binding row ``bitcell_area`` and misses the stretch row, so the committed sizing stays in the rows arrangement. The bounding box is at least (1.02 + 2 x 0.33) x (H + 2 x 0.15) um, which needs a height under 4.46 um to meet 8 um2. The split under the read stack is the only part with room to gain, and only if the Q-side WWL contact can leave it.

The benches gave these figures on the extracted thin cell at dd31d0d. They agree with the rows cell within 1 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - hold SNM (mV)
     - write margin (mV)
     - retention voltage (V)
   * - tt_27
     - 485.0
     - 345.72
     - 0.08
   * - ss_m40
     - 527.0
     - 301.89
     - 0.14
   * - ss_125
     - 480.0
     - 342.69
     - 0.09
   * - ff_m40
     - 479.0
     - 343.28
     - 0.08
   * - ff_125
     - 429.5
     - 384.68
     - 0.10
   * - sf_m40
     - 502.0
     - 274.27
     - 0.16
   * - fs_125
     - 445.0
     - 420.07
     - 0.11

- Over 40 mismatch samples at tt_27, hold SNM is 461.6 mV and write margin 291.0 mV as mean less three sigma, and the retention voltage is 0.136 V as mean plus three sigma.
- Extracted wiring capacitance of the cell is 4.53 fF, against 3.78 fF for the rows cell.
- The second thin sizing (``tests/cases/sizing_thin_second``, 1.16 x 4.985 um) passed drc, lvs, pex and lef at dd31d0d.
- The hand equations still take the RBL load from the rows drawing, because the thin cell's Metal2 bitline has no model there yet.

Periphery
---------

The periphery cells are drawn by their own generators from the sizing files ``sizing/<cell>.toml``. Each is a block with a substrate tie under its VSS rail and an n-well tie under its VDD rail, and each generator refuses a sizing that would put a device more than 20 um from its tie (LU.a, LU.b). Every sizing is a start point for the first layout. The header's scheme and finger count, the latch's pairs, ``vref_ratio`` and the length of the SAE chain are still to be chosen by the tool.

.. list-table::
   :header-rows: 1

   * - cell
     - start sizing
     - width x height (um)
     - area (um2)
   * - sense_latch
     - input pair 6.0/0.40, tail 2.0/0.13, latch pairs 1.5/0.30, resets 0.30/0.13, hold stage 0.30/0.13
     - 9.83 x 14.47
     - 142.24
   * - sleep_header
     - 16 fingers of 2.0/0.13 and a 1.0/0.13 diode clamp
     - 10.10 x 3.92
     - 39.59
   * - write_driver
     - pull-downs 1.0/0.13, write pull-ups 0.5/0.13, precharge 1.0/0.13, DIN inverter 0.30 and 0.60/0.13
     - 1.98 x 10.095
     - 19.99
   * - wordline_driver
     - NAND2 0.60/0.13, inverter 0.60 and 1.20/0.13
     - 3.13 x 3.16
     - 9.89
   * - sae_delay
     - two inverters of 0.30/0.50
     - 3.12 x 2.005
     - 6.26

Widths and lengths are in um. The sizes are those of ``signoff run signoff/pecan.toml`` at commit 19751d7 on 2026-12-25, where every cell passed drc, lvs, pex and lef.

- ``sense_latch`` is drawn as two mirror-image halves about the tail, each with its StrongARM half, its output inverter and one NOR2 of the hold stage. In the extracted netlist OUTM and OUTP carry 5.45 fF each, and DP and DN 1.333 and 1.334 fF. The first drawing, with one half copied beside the other, had 5.76 and 5.24 fF on the outputs.
- ``sleep_header`` shares source and drain diffusion between neighbouring fingers and carries VDD and VVDD on full-width Metal2 straps.
- ``write_driver`` is narrow and tall, with WBL, RBL and WBLB leaving its top edge on Metal3 for the foot of a column.

Sense latch offset
------------------

The offset bench searches, per mismatch sample, for the RBL level at which the latch decides 1. Two runs at the window ends, 300 mV either side of VREF, give the latch's sense, and eleven halvings then leave 0.3 mV. A window that does not bracket the flip prints no figure. RBL floats on the capacitance of a 16-row bitline. It is precharged to the searched level and released 100 ps before SAE, and the latch is given 2.4 ns to decide. The bitline bench gives that capacitance from sixteen extracted bitcells as ``c_rbl_ff``, 17.2 fF at tt_27 and 17.1 to 18.6 fF over the seven corners (``signoff sim signoff/pecan.toml bitline`` at commit d80b7e0).

The reference is one latch's share of the array's VREF network. Three choices came out of trial runs of 2026-12-25 at tt_27:

- The share of the VREF capacitor equals the bitline. With a stiff VREF (a 250 fF share) the kickback of the input pair moved only RBL, and the flip level sat 85 mV above VREF on sixteen extracted bitcells. With equal capacitance both inputs move alike, and it sat 0.4 mV above.
- The divider share is 150 kOhm (9.4 kOhm for sixteen latches). A stiffer divider refills VREF during the decision while RBL cannot be refilled, and a softer one leaves a residue of every decision on VREF. On the schematic the flip level was 8.6 mV above VREF for one decision and 7.5 mV at a 20 ns read cycle with 100 kOhm, 6.0 and 6.5 mV with 150 kOhm, and 1.0 and 26.5 mV with 1 MOhm.
- The latch outputs drive two inverters into a NOR2 hold stage. The first netlist had its NAND2 hold stage on OUTM and OUTP directly, and the NAND whose output changed fed charge back onto the deciding output. The flip level then depended on the held bit, by 7.3 mV at tt_27 and 27 mV at ss_m40 on the schematic. The inverters switch alike whatever is held. The bench still holds a 0 before each decision.

Results of ``signoff run signoff/pecan.toml`` at commit 19751d7 on 2026-12-25, 40 samples at each corner on the extracted latch:

.. list-table::
   :header-rows: 1

   * - corner
     - mean (mV)
     - sigma (mV)
     - mean less 3 sigma (mV)
     - mean plus 3 sigma (mV)
   * - tt_27
     - 5.6
     - 3.70
     - -5.5
     - 16.7
   * - ss_m40
     - 10.1
     - 3.38
     - 0.0
     - 20.3
   * - ss_125
     - 6.3
     - 3.90
     - -5.4
     - 18.1
   * - ff_m40
     - 4.7
     - 3.67
     - -6.3
     - 15.7
   * - ff_125
     - 3.4
     - 4.53
     - -10.2
     - 17.0

Both stretch rows are met: sigma is at most 4.5 mV against 10 mV, and the three-sigma range lies within 30 mV. The first trial of the latch, with a 2.0 x 0.30 um input pair, gave a sigma of 10.7 mV over 20 schematic samples at tt_27.

Three tests check the bench with ngspice on the schematic at tt_27:

- A slow ramp of the precharge level, one decision every 20 ns in one transient, finds the flip level of a fixed mismatch sample within 2 mV of the binary search.
- The sigma of 20 samples lies within a factor of 2 of Pelgrom's law for the input pair, sqrt(2) times the kit's threshold coefficient (3.9 mV um) over the root of the gate area, which is 3.56 mV. The extracted sigma of 3.70 mV at tt_27 is close to it.
- A copy with RBL and VREF exchanged on the input pair gives the same sample's offset with its sign reversed about the nominal one, and a copy whose RBL device sees VDD gives no figure.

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

Each run made ``build/venv`` from ``requirements.txt`` and downloaded the pip packages, because an empty HOME has no pip cache. In the second row most of the added time is the offset bench in signoff (five corners of 40 samples) and the ngspice tests of the offset and bitline benches. The plan's CI limit is 60 minutes on 2 cores.

Next steps
----------

- The optimiser, which will trade the start point against the write margin and retention rows once their benches exist.
- The empty corner under the right half of the storage row could take the read stack, which would shorten the cell further.
