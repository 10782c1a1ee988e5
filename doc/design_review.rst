Design review
=============

This table carries every row of the plan's design review (R1 to R11), the three cases of the second review (C1 to C3), the three rows of the review of the thin-cell change (T1 to T3), the five rows of the review of the array floorplan (A1 to A5) and one row on the array's conditions of use (U1), with the fix that we adopted and what covers it today. A row whose part is not built yet says so, and its cover stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - row
     - case
     - severity
     - fix
     - covered by
   * - R1
     - A doubled read-stack length cannot fail the access time when SAE fires at a fixed time.
     - high
     - SAE comes from a delay chain inside the array whose length is committed in the sizing file. The read bench reports access to DOUT settled at the stored value and prints its window length on a misread. A second fault entry targets the goal swing_to_offset.
     - Not built yet. The read bench and the faults read_stack_long and read_stack_long_swing are pending.
   * - R2
     - Inverting word-line drivers make one-hot selects one-cold, so a write reaches fifteen rows.
     - medium
     - Non-inverting word-line gates of select and enable, so idle word lines are low.
     - Built: ``wordline_driver`` is a NAND2 of SEL and EN into an inverter, placed in ``array_slice`` and ``array_16x16``, which signoff's lvs holds to the schematic. The pattern test that writes one row among sixteen is pending.
   * - R3
     - A tapless cell alone has a floating n-well and substrate, fails LVS and is flagged by LU.a and LU.b.
     - high
     - The bitcell is a row cell between our own tap cell (``library.tap``), whose substrate and n-well ties serve the latch-up rules as in the array. The tap holds an NMOS decoupling capacitor so that signoff's LVS accepts it.
     - signoff drc and lvs of bitcell_8t between two bitcell_tap cells, and of bitcell_tile, whose tap columns tie four mirrored bitcells. The kit's deck runs LU.a and LU.b on every cell that signoff checks, so the project writes no latch-up check of its own, and the array will be covered by the same drc.
   * - R4
     - Latch kickback on a floating RBL and a shared, undecoupled VREF are in neither the offset nor the swing.
     - medium to high
     - The offset bench presents RBL as a floating node of the 16-row bitline capacitance and VREF through one latch's share of the array's divider and decoupling capacitor. We changed the size of that capacitor from the plan's: in trial ngspice runs of 2026-12-25 at tt_27 (first latch sizing with NAND2 hold stage, sixteen extracted bitcells on RBL), a share of 250 fF (VREF moving by a few mV) left the kickback on RBL alone and put the flip level 85 mV above VREF, while a share equal to the bitline moved both inputs alike and gave 0.4 mV. The array's VREF capacitor is therefore sized to sixteen bitlines.
     - The offset bench in signoff at five corners and 40 samples, and the bitline bench that gives c_rbl_ff. The array's capacitor ``vref_cap`` is built into ``array_16x16``, and no bench of the project measures VREF in the array yet.
   * - R5
     - With a diode clamp the shrunk-header fault cannot fail, and a header sized only for the active drop loses data at ff_125. The drop equation counted read current.
     - high
     - Both header schemes are sized and compared on margin, leakage and area. The drop equation uses one row write. The fault removes fingers and keeps every device valid.
     - Not built yet. The retention bench and the fault header_shrunk are pending.
   * - R6
     - VVDD takes milliseconds to settle in sleep, so a transient window passes any header.
     - high
     - Sleep level and sleep current are DC operating points with ``.nodeset`` for the stored data, and the wake transient starts from there.
     - Not built yet. The retention and leakage benches are pending.
   * - R7
     - A pull-up widened threefold still writes at the TT, SS and FF corners.
     - high
     - The skewed corners sf_m40 and fs_125 are part of the specification.
     - The write bench runs at all seven corners, and the fault pullup_3x is caught by the write-margin row (93.1 mV at sf_m40 in a trial run of its extracted cell).
   * - R8
     - A CI pattern of 16 rows at three corners does not fit in 60 minutes.
     - high
     - The CI pattern writes and reads the ten code rows at ss_m40 and ff_125. Retention and leakage run at DC. Measured times replace the estimates.
     - The first CI time is recorded in the Sizing report. The pattern bench is not built yet.
   * - R9
     - An optimiser over fourteen variables with array benches would take weeks.
     - high
     - The global search covers the ten bitcell dimensions with DC cell benches and a 16-cell column read. The periphery is sized afterwards by one-dimensional searches.
     - The bitcell search is built (``make size``): hold, write, retention and a 16-cell column read at seven corners on the schematic, the mismatch rows on the final candidates, 1,144 of 2,000 ngspice runs in 400 s on six cores, as the Sizing report gives under The sizing tool. The periphery searches are not built (plan:periphery_sizing).
   * - R10
     - A precharged RBL in sleep leaks as in standby, so the sleep-leakage stretch row is out of reach.
     - medium
     - RBL floats in sleep and waking includes one precharge.
     - Not built yet. The leakage bench is pending.
   * - R11
     - Widths between 0.15 and 0.30 um cost no area, so a doubled baseline can equal the tool's area.
     - medium
     - Area ties are broken by the smallest normalised margin. The generator draws narrow devices as dogbones. An equal area against the baseline counts as unmet.
     - The dogbone drawing is tested on a second sizing with narrow devices: drawn gate widths and lengths in a test, and signoff's drc and lvs of all three cells, bitcell_tile included, as the variant ``-D sizing=second``. The tool's area ties are broken by the smallest normalised margin and then the next rows (leximin). Its doubled baseline measures 9.157 um2 against 6.854 um2, with larger margins (Sizing report, The sizing tool).
   * - C1
     - Sleep retention is judged against the DRV of one nominal cell, while the weakest of 256 mismatched cells loses its bit first.
     - high
     - The sleep margin subtracts, at each corner, the DRV plus a recorded mismatch allowance for the weakest of 256 cells, simulated with the write bitlines at their sleep levels. The header is sized against that figure.
     - The allowance is measured: our own row drv_mismatch gives 0.130 V at tt_27 as mean plus three sigma of 40 samples, with the write bitlines at 0 V. The sleep margin of the array is not built yet, so the case stays on ``signoff/pending``.
   * - C2
     - A pattern that never overwrites an opposite bit can pass with a write driver too weak to flip a stored 1.
     - high
     - The pattern bench starts every cell holding the complement of the bit it will receive, by initial conditions on Q and QB, and checks that state before the first write.
     - Not built yet. Listed on ``signoff/pending`` as case:pattern_complement_start.
   * - C3
     - If SLEEP does not gate the RBL precharge, a user who leaves PREB low keeps every RBL at VDD through sleep, and the read stacks leak around the header.
     - high
     - SLEEP forces the RBL precharge and the write-bitline pull-ups off inside the array, whatever PREB is. The retention and leakage benches enter sleep with PREB still low.
     - Not built yet. Listed on ``signoff/pending`` as case:sleep_gates_precharge.
   * - T1
     - Contacts shared at the edges of a thin cell fail signoff's check of the lone cell between taps, and one tap cannot complete both sides.
     - high
     - Two routes are tried apart. In the one built here (route b of issue 10) every contact, with its Activ, Metal1, via and implant, lies inside the pitch, so the lone cell is whole and its bounding box is the pitch. The PMOS strips keep pSD.c inside the pitch and their gate lines jog in the well gaps.
     - signoff drc, lvs, pex and lef of bitcell_8t (1.53 x 4.48 um), bitcell_tap and bitcell_tile at commit a33f33b, and a test that the bounding box equals the tiling pitch and the LEF size. The shared-edge route is not covered here.
   * - T2
     - The thin cell's width is not a whole number of 0.05 um sites.
     - medium
     - The LEF site is the widest step of the 5 nm grid that divides both the cell and the tap (0.03 um for 1.53 and 1.20 um).
     - signoff's lef check of both cells, and tests that the site divides both widths.
   * - T3
     - Differential evolution over a flat area spends its budget on the first population, in two arrangements.
     - medium
     - Area from the layout plan without ngspice, area levels visited from the smallest up.
     - Built: ngspice runs go to feasibility on the smallest level first, and a small differential evolution and a pass over the range ends work inside it. Both arrangements stopped on their smallest level, after 476 runs (thin) and 280 (rows).
   * - A1
     - The last stage of the SAE delay chain cannot drive the SAE net of sixteen latches and about 72 um of wire, so no read meets the access row.
     - high
     - The chain ends in ``sae_driver``, two inverters sized for the SAE load of sixteen strips. The load is the slice's SAE net (gates and wiring, simulated on the extracted ``array_slice``) scaled to sixteen strips, 177 fF, which a hand calculation of the gates and wires gives within 1.6 times. Its last stage of 14/0.13 um rises in 102.9 ps into that load at tt_27 on the extracted cell (records of commit eec9cc7).
     - ``sae_driver`` passes drc, lvs, pex and lef, and ``make records`` writes the load and the rise to ``runs/records.toml``. The sizing tool's column bench does not carry the driver yet, and the chain's length is not chosen (plan:sae_chain_length), so both stay with the read bench.
   * - A2
     - SAE couples into VREF over 72 um of unshielded Metal3, about 45 mV at every sense.
     - high
     - VREF crosses the strips on Metal3 between two VSS shields, and the offset bench's VREF network carries the SAE to VREF coupling of one strip of the extracted slice beyond the latch's own.
     - ``array_slice`` in signoff's drc, lvs and pex. The coupling is 0.15 fF inside each latch and adds 0.0006 fF a strip in the slice (``runs/records.toml``). The shields add 2.1 fF of wiring to VREF over RBL in the latch, which is taken off the bench's VREF decoupling share so that both inputs see the same capacitance. The array's VREF capacitor ``vref_cap`` is built into ``array_16x16``.
   * - A3
     - The SAE chain's length chosen at ss_125 misses the smallest swing, which is at the skewed corners.
     - high
     - The length is chosen against the smallest swing over all seven corners with a guard band recorded at each.
     - Not built yet. The read bench and plan:sae_chain_length are pending.
   * - A4
     - The pattern bench's start on storage nodes cannot be set in a layout-fault copy, where only nets labelled in the top cell exist.
     - high
     - The start is set through the array's ports, or on storage nodes labelled in the top cell and held by LVS.
     - The pattern bench is pending. ``array_slice`` and ``array_16x16`` label only their ports and probes (word lines, read bitlines, and in the array SAE and VVDD) in the top cell, and no storage node.
   * - A5
     - CI does not fit in 60 minutes at the schematic rate of the array.
     - high
     - The array benches are budgeted from the speed measured on the extracted slice, and each fault entry is counted at the cost of the row that it re-runs.
     - ``python -m pecan.records speed`` times the slice bench on the extracted slice on one core (0.51 s per ns, ``runs/slice_speed.txt``), and the Sizing report gives the budget from it. The array benches are not built.
   * - U1
     - With the supply 10% low, a read of 0 at ss, -40 C keeps the old DOUT without sign.
     - high
     - The README gives 1.2 V only, the DOUT load, and RE held until DOUT settles.
     - Documents only.

Checks that signoff makes
-------------------------

The project runs no check of its own that signoff makes. Mirrored neighbours are checked by signoff's drc, lvs and pex of ``bitcell_tile``, two rows by two columns in every mirror with tap columns at both sides. That the generated LEF pin boxes match the GDS labels is signoff's lef check (pins on their own nets, all metal covered). The project's tests of the LEF writer check only what it writes for a known drawing: macro size, site, pin names and their layers.

Rules for the parts not built yet
---------------------------------

The cases C1 to C3 set rules that the array, the header and their benches must follow when they are built:

- The retention figure uses a mismatch allowance for the weakest of 256 cells, with the write bitlines at their sleep levels, and the header is sized against it.
- The pattern bench begins from the complement of the pattern, set by initial conditions, and fails when that start state is not held before the first write.
- SLEEP gates the RBL precharge and the write-bitline pull-ups off inside the array. The retention and leakage benches raise SLEEP with PREB still low.
