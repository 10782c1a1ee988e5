# pecan-cell

pecan-cell sizes and draws a small 8T SRAM bitcell on IHP SG13G2 with the 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos), for power-gated scratch arrays next to compute-in-memory logic. One sizing instance gives the cell's SPICE subcircuit, its GDS and its LEF, and the same views are drawn for the tap cell that ties the wells in the array. Later the tool also sizes the single-ended sense latch and the sleep header and proves a 16x16 array.

## Commands

Set-up and the main job, as CI runs it on a fresh clone:

```
.ci/run
```

It builds every view with `make views second` (which makes the Python environment `build/venv` from `requirements.txt` when it is missing), runs the tests with `make test`, and then runs `signoff run signoff/pecan.toml`, followed by drc and lvs of the second sizing.

Tests:

```
make test
```

This works alone on a fresh clone, because it makes `build/venv` first. `make` builds the views into `build/`, and `make signoff` runs sign-off on them.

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

`bitcell_tile` holds two rows by two columns of the bitcell in every mirror, with a tap column at each side. It is drawn by the array tiler and signed off in drc, lvs and pex like the other cells, so mirrored neighbours are checked before the array exists. The second sizing under `tests/cases/sizing_second` (narrow devices drawn as dogbones) is built into `build/second` and passes signoff's drc and lvs as the variant `-D sizing=second -D views=build/second`.

The LEF views are written from the drawn cells. That their pin boxes match the GDS labels is signoff's lef check (pins on their own nets, all metal covered), and the project has no check of its own for it.

The n-well of the bitcell is tied to VDD in the tap cell. In the extracted bitcell signoff puts the pull-up bodies on the VDD rail, because the tapless cell has no well contact of its own. A separate well port VNW would need a well rail through every cell and its own tie in the tap. It was not tried, and the choice is left to the sleep header work.

## Status

Figures from `signoff run signoff/pecan.toml` at commit 26c151a on 2026-12-24, with the hand start sizing of `sizing/bitcell_8t.toml`:

| figure | value | limit |
|---|---|---|
| bitcell_8t area | 7.765 um2 (2.55 x 3.045 um) | at most 8.0 um2 |
| hold SNM, worst corner | 429.5 mV at ff_125 | at least 250 mV |
| hold SNM, tt_27, mean less 3 sigma of 40 samples | 457.5 mV | at least 250 mV (stretch) |

In `.ci/run` on a fresh clone of commit 2feb18e on 2026-12-25, bitcell_8t, bitcell_tap and bitcell_tile passed drc, lvs and pex, the two library cells passed lef, and the second sizing passed drc and lvs. Every row, cell, fault and part of the plan that is not built or met yet stands on `signoff/pending` with its reason, so the verdict is `SIGNOFF OPEN`. The layout and its start sizing are described in the Sizing report, and the project's review table is the Design review, both under `doc/`.
