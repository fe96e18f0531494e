# swpecl

A PECL-level I/O and power-management cell kit for IHP SG13G2 (the open kit under
`PDK_ROOT`): a 12-track row (site 0.48 x 5.04 um) with a tie ring in every cell and
always-on (VDDAO) and 3.3 V (VDDH) supplies on their own Metal3 tracks, support cells,
and, in later releases, PECL blocks re-sized from Boni (JSSC 2001), power switches,
retention and isolation cells.

## Set up and test (a fresh machine)

```
make          # Python 3.12 venv, layouts, views, sign-off with the kit's decks
make test     # sign-off, then the test suite (damaged copies must fail)
```

`make` needs the tools of the machine image: KLayout, ngspice 45, `/opt/eda/bin/python` for
the kit's `run_drc.py`/`run_lvs.py`, and the kit at `/opt/pdk/ihp-sg13g2` (the Makefile sets
`PDK_ROOT=/opt/pdk PDK=ihp-sg13g2`). It uses every core (`JOBS=$(nproc)`); `CELLS="INV_X1 TAP"`
limits a step to some cells.

| target | what |
|---|---|
| `make build` | `build/gds/<CELL>.gds` (top cell `<CELL>`), `build/swpecl.gds` |
| `make views` | `lib/lef/swpecl.lef`, `lib/verilog/swpecl.v` |
| `make drc lvs rules abut pex bench` | one sign-off step |
| `make picture` | `build/png/<CELL>.png` |
| `make speed` | the 2-core wall time of `make`, into `reports/signoff.md` |

## Where a cell's files are

| view | place |
|---|---|
| schematic (hand-written) | `cdl/<CELL>.cdl` |
| layout source | generator named in `swpecl/cells/__init__.py` (`inverters.py`, `ties.py`, `fillers.py`), primitives in `swpecl/layout.py` |
| layout | `build/gds/<CELL>.gds` |
| LEF / Verilog | `lib/lef/swpecl.lef` (with the kit's `sg13g2_tech.lef`), `lib/verilog/swpecl.v` |
| extracted netlist | `build/pex/<CELL>.spice` |
| bench | `swpecl/bench.py`, judged in `swpecl/signoff/bench.py` |
| sign-off results | `reports/signoff.md`, `reports/kit_compare.md` |
| row template | `tech/row.py`, `tech/ROW_TEMPLATE.md`, `tech/swpecl_rules.drc` |

## Cells

Every cell has the pins VDD, VSS (Metal1 rails) and VPB, VNB (its NWell and substrate tie
rings; TAP ties them to the rails). Status from the last `make`:

<!-- cells:begin -->
| cell | class | DRC | LVS | extracted | Liberty corners |
|---|---|---|---|---|---|
| INV_X1 | CORE | pass | pass | pass | none yet |
| INV_X2 | CORE | pass | pass | pass | none yet |
| INV_X4 | CORE | pass | pass | pass | none yet |
| BUF_X2 | CORE | pass | pass | pass | none yet |
| BUF_X4 | CORE | pass | pass | pass | none yet |
| TIEHI | CORE TIEHIGH | pass | pass | pass | none yet |
| TIELO | CORE TIELOW | pass | pass | pass | none yet |
| TAP | CORE WELLTAP | pass | pass (in a row) | pass | none yet |
| DECAP | CORE SPACER | pass | pass | pass | none yet |
| FILL1 | CORE SPACER | pass | pass (in a row) | pass | none yet |
| FILL2 | CORE SPACER | pass | pass (in a row) | pass | none yet |
| FILL4 | CORE SPACER | pass | pass (in a row) | pass | none yet |
| FILL8 | CORE SPACER | pass | pass (in a row) | pass | none yet |
<!-- cells:end -->
