# pecan-cell

pecan-cell sizes and draws a small 8T SRAM bitcell on IHP SG13G2 with the 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos), for power-gated scratch arrays next to compute-in-memory logic. One sizing instance gives the cell's SPICE subcircuit, its GDS and its LEF, and the same views are drawn for the tap cell that ties the wells in the array. The same flow draws the periphery of the array (sense latch, sleep header, write driver, word-line driver, SAE delay stage and SAE driver) from their own sizing files, the column periphery and the word-line drivers at the bitcell's pitch, a slice of the array (two bits of four words) that wires them together, and the 16x16 array with its sleep header, SAE chain and VREF capacitor. The array's read, pattern and sleep benches are not built yet.

## Commands

Set-up and the main job, as CI runs it on a fresh clone:

```
.ci/run
```

It builds every view with `make views second rows` (which makes the Python environment `build/venv` from `requirements.txt` when it is missing), runs the tests with `make test`, and then runs `signoff run signoff/pecan.toml`, followed by drc and lvs of the second sizing and of the rows arrangement (`signoff run signoff/rows.toml`).

Tests:

```
make test
```

This works alone on a fresh clone, because it makes `build/venv` first. `make` builds the views into `build/`, and `make signoff` runs sign-off on them. `make size` runs the sizing tool, which searches the bitcell sizing of least drawn area that meets the bitcell rows at every corner and writes it to `sizing/bitcell_8t.toml`, with its record under `runs/`. It is a design step of a few minutes on six cores, and CI does not run it. `make devices` extracts the device parameters of the hand equations from ngspice into `pecan/devices.toml`; the equations, their comparison with ngspice and the start sizing they give are in the Hand equations note under `doc/`. `make records` has signoff extract the sense latch and the slice and simulate the slice's SAE net, and writes `runs/records.toml` with the two record lines of the offset bench's VREF network and the SAE driver's load, which it also writes into `benches/offset.sp` and `benches/sae_rise.sp`. It is run after a change to the latch or the floorplan, and CI does not run it.

## Tools

The project needs these tools on PATH, as the machine image provides them:

- `signoff`, the sign-off command. It runs the kit's DRC deck, LVS with Magic and Netgen, extraction, the LEF check and the benches of the specification over every corner and mismatch sample. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.
- ngspice, Magic, Netgen and KLayout, with the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3.11 with `venv` and `pip`. The packages of `requirements.txt` (numpy, scipy, gdstk, klayout, jinja2, pytest) come from PyPI into `build/venv`.

## Cells

| cell | ports | views |
|---|---|---|
| bitcell_8t | WWL RWL WBL WBLB RBL VDD VSS | SPICE, GDS, LEF |
| bitcell_tap | VDD VSS | SPICE, GDS, LEF |
| bitcell_tile | WWL0 RWL0 WWL1 RWL1 WBL0 WBLB0 RBL0 WBL1 WBLB1 RBL1 VDD VSS | SPICE, GDS |
| sense_latch | RBL VREF SAE DOUT VDD VSS | SPICE, GDS, LEF |
| sleep_header | SLEEP VDD VVDD VSS | SPICE, GDS, LEF |
| write_driver | DIN WE PREB SLEEP WBL WBLB RBL VDD VSS | SPICE, GDS, LEF |
| wordline_driver | SEL EN WL VDD VSS | SPICE, GDS, LEF |
| sae_delay | IN OUT VDD VSS | SPICE, GDS, LEF |
| sae_driver | IN OUT VDD VSS | SPICE, GDS, LEF |
| sae_chain | RE SAE VDD VSS | SPICE, GDS, LEF |
| vref_cap | VREF VSS | SPICE, GDS, LEF |
| array_slice | WWL_SEL0-3 RWL_SEL0-3 DIN0-1 DOUT0-1 WE RE PREB SLEEP SAE VREF WWL0-3 RWL0-3 RBL0-1 VDD VVDD VSS | SPICE, GDS |
| array_16x16 | WWL_SEL0-15 RWL_SEL0-15 DIN0-15 DOUT0-15 WE RE PREB SLEEP SAE VREF WWL0-15 RWL0-15 RBL0-15 VDD VVDD VSS | SPICE, GDS, LEF |

The bitcell and its tap are row cells. The bitcell is drawn in one of two arrangements, chosen by the key `arrangement` of its sizing file. The committed sizing uses the thin cell (`thin`), whose five diffusion strips and n-well stripe run along the row, with the bitlines and rails on Metal2 along the row and the word lines on Metal3 across it. The first arrangement (`rows`, 2.55 x 3.045 um) is kept for comparison as a bitcell variant: its sizing in `tests/cases/sizing_rows` is built into `build/rows` (the bitcell, tap and tile only) and passes drc and lvs in CI under its own configuration `signoff/rows.toml`. The LEF site is the widest on the 5 nm grid that divides both the bitcell and the tap. The periphery cells are blocks with their own substrate and n-well ties. `write_driver` and `sense_latch` are the column periphery of one bit: each is a strip exactly as high as the bitcell, mirrored with its row, placed beyond the tap at the row's end in the order tap, write driver, sense latch. WBLB, WBL and RBL reach them on Metal2 at the row's heights, the signals shared by every bit (WE, PREB, SLEEP, SAE, and VREF between two VSS shields) cross the strips on Metal3, and devices too wide for the strip are folded into fingers whose count the sizing file gives. `wordline_driver` is a whole number of cell widths (`tiers`), so that drivers stacked in staggered tiers serve one word line per cell width, WWL above the array and RWL below; it carries SEL, EN and WL on Metal2 bars and leaves Metal3 to the word lines that pass over it. `sae_driver` is a two-inverter buffer sized for the SAE net of sixteen strips. `sense_latch` is a StrongARM latch whose outputs drive two inverters into a NOR2 hold stage, so DOUT holds the last decision until the next SAE. `sleep_header` is a PMOS switch of `hdr_fingers` fingers from VDD to VVDD with an optional diode clamp. `write_driver` pulls WBL or WBLB low while WE is high, and its write-bitline pull-ups and RBL precharge each have a SLEEP device in series, so they are off in sleep.

`bitcell_tile` holds two rows by two columns of the bitcell in every mirror, with a tap column at each side. It is drawn by the array tiler and signed off in drc, lvs and pex like the other cells, so mirrored neighbours are checked before the array exists. `array_slice` does the same for the floorplan of the array: two bits of four words with their taps, the column periphery at the row ends and the word-line drivers of the four words in two tiers above and below, wired as the array will be. The cells' VDD rails are the virtual supply VVDD, joined by Metal3 spines over the tap columns, and stop at the taps, so the periphery is on the true VDD. Its ports and probes (word lines and read bitlines) are labelled in its top cell. `array_16x16` is the same floorplan at sixteen bits of sixteen words (`sizing/array_16x16.toml`), with the sleep header above the column periphery feeding the VVDD spine, the SAE chain (`sae_chain`, `stages` copies of `sae_delay` ahead of `sae_driver`) under it feeding SAE at the middle of the strips on Metal5, and `vref_cap`, the MOS capacitor that decouples VREF, beside the chain. SAE and VVDD are probes of the array, labelled in its top cell, and not inputs.

The read access row is for a load on each DOUT of one standard-cell input and 10 fF of wire. DOUT is driven by the latch's NOR2 hold stage, whose two PMOS in series make the access time grow quickly with a heavier load. RE must stay high until DOUT has settled at the read value, because SAE falls a chain delay after RE does, and a latch that has not decided by then leaves DOUT at the word read before, with no sign of the miss. The array is specified at 1.2 V only, the supply of every corner of the specification. With the supply 10% low a read of a 0 fails at the slow-cold corner (ss, -40 C). At sense enable the input gates of the sixteen latches pull the shared VREF down close to the threshold of the VREF-side input pair, which alone can discharge the latch while RBL is at 0 V, so the latch does not decide while SAE is high and DOUT keeps the word read before. This was seen on the extracted array in a run outside the project's benches, and no bench of the project reads at a supply below 1.2 V.

The second sizing under `tests/cases/sizing_second` (thin cell, narrow devices drawn as dogbones) is built into `build/second` and passes signoff's drc and lvs as the variant `-D sizing=second -D views=build/second`.

The LEF views are written from the drawn cells. That their pin boxes match the GDS labels is signoff's lef check (pins on their own nets, all metal covered), and the project has no check of its own for it.

The n-well of the bitcell is tied to VDD in the tap cell. In the extracted bitcell signoff puts the pull-up bodies on the VDD rail, because the tapless cell has no well contact of its own. A separate well port VNW would need a well rail through every cell and its own tie in the tap. It was not tried, and the choice is left to the sleep header work.

## Status

Figures from `signoff run signoff/pecan.toml` at commit d3fded3 on 2026-12-25, in the CI run of a fresh clone. The bitcell sizing is the sizing tool's (`make size`): every device at 0.30/0.13 um except a 0.155 um pull-up length and a 0.305 um read stack. The periphery sizings are start points.

| figure | value | limit |
|---|---|---|
| bitcell_8t area, thin cell | 6.854 um2 (1.53 x 4.48 um) | at most 8.0 um2, and 5.5 um2 (stretch, missed) |
| hold SNM, worst corner | 429.5 mV at ff_125 | at least 250 mV |
| hold SNM, tt_27, mean less 3 sigma of 40 samples | 458.4 mV | at least 250 mV (stretch) |
| write margin, worst corner | 299.5 mV at sf_m40 | at least 200 mV |
| write margin, tt_27, mean less 3 sigma of 40 samples | 318.9 mV | at least 200 mV (stretch) |
| retention voltage, worst corner | 0.15 V at sf_m40 | at most 0.6 V |
| retention voltage, tt_27, mean plus 3 sigma of 40 samples | 0.130 V | at most 0.6 V (own row) |
| sense_latch offset, worst mean, the worse of both held bits | 10.5 mV at ss_m40 | |
| sense_latch offset, worst sigma of 40 samples | 3.3 mV at ff_125 | at most 10 mV (stretch) |
| sense_latch offset, mean plus and minus 3 sigma | -5.7 to 18.8 mV | within 30 mV (stretch) |

From the sizing tool's run (`runs/size.txt`, on the schematic with extraction guards), not measured by signoff:

| figure | value | limit |
|---|---|---|
| 16-cell column read, half the bitline difference 1 ns after the read word line | 590.1 mV at ss_125 | at least 40.6 mV, twice the latch's 3-sigma offset |
| doubled baseline (every width doubled) | 9.157 um2 | the tool's 6.854 um2 must be smaller |

| cell | width x height (um) | area (um2) |
|---|---|---|
| bitcell_8t | 1.53 x 4.48 | 6.854 |
| bitcell_tap | 1.20 x 4.48 | 5.376 |
| sense_latch | 20.15 x 4.48 | 90.27 |
| write_driver | 5.35 x 4.48 | 23.97 |
| wordline_driver (2 tiers) | 3.06 x 4.29 | 13.13 |
| sae_driver | 4.26 x 6.61 | 28.16 |
| sleep_header | 10.10 x 3.92 | 39.59 |
| sae_delay | 3.12 x 2.005 | 6.26 |
| array_slice | 34.02 x 26.12 | 888.6 |
| sae_chain (2 stages) | 11.12 x 6.61 | 73.50 |
| vref_cap | 10.03 x 3.84 | 38.52 |
| array_16x16 | 52.885 x 88.84 | 4698.3 (18.35 a bit; cells and taps 7.53 a bit) |

Every cell passes drc, lvs and pex, and every cell but the tile and the slice, which have no LEF, passes lef, in the CI run at commit 8c6dbc7, where `array_16x16` is 52.885 x 88.84 um and the fault rbl_open_lvs is caught by lvs. On the extracted slice the SAE load of sixteen strips is 177.4 fF, into which `sae_driver` rises in 102.9 ps at tt_27, and the slice's transient took 0.51 s per ns on one core (`runs/records.toml` at commit eec9cc7 and `runs/slice_speed.txt` at 6c1b5f0). The second sizing and the rows arrangement pass drc and lvs. The array as built misses the sleep-leakage stretch row at the hot corners (ff_125 and fs_125), where its supply current in sleep, with the diode clamp holding VVDD, stays above the row's share of the awake standby current. That was seen in a run outside the project's benches. The project's leakage bench on `array_16x16` is not built, so no figure is given here. What is not built or met yet stands on `signoff/pending` with its reason, so the verdict is `SIGNOFF OPEN`. The layouts, the sizing tool and its run, the periphery at the bitcell's pitch, the slice and the offset study are described in the Sizing report, and the project's review table is the Design review, both under `doc/`.
