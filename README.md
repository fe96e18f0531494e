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
| `make char` | `lib/liberty/swpecl_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib` from ngspice on the extracted netlists (resumable, cached in `build/char/`), lint, `reports/kit_inv1.md`, `reports/kit_dff.md`, `reports/kit_compare.md`, datasheets |
| `make datasheets` | `doc/datasheets/<CELL>.md` from the committed Liberty, pictures in `build/datasheets/` |
| `make char_speed` | our characterizer next to CharLib (installed in `build/charlib_venv`), `reports/char_speed.md` |
| `make picture` | `build/png/<CELL>.png` |
| `make speed` | the 2-core wall time of `make`, into `reports/signoff.md` |

## Where a cell's files are

| view | place |
|---|---|
| schematic (hand-written) | `cdl/<CELL>.cdl` |
| layout source | generator named in `swpecl/cells/__init__.py` (`inverters.py`, `ties.py`, `fillers.py`), primitives in `swpecl/layout.py` |
| layout | `build/gds/<CELL>.gds` |
| LEF / Verilog | `lib/lef/swpecl.lef` (with the kit's `sg13g2_tech.lef`), `lib/verilog/swpecl.v` |
| Liberty | `lib/liberty/swpecl_<corner>.lib` (`make char`; characterizer in `swpecl/char/`) |
| datasheet | `doc/datasheets/<CELL>.md` |
| extracted netlist | `build/pex/<CELL>.spice` |
| bench | `swpecl/bench.py`, judged in `swpecl/signoff/bench.py` |
| sign-off results | `reports/signoff.md`, `reports/kit_compare.md`, `reports/kit_inv1.md`, `reports/kit_dff.md`, `reports/char_speed.md` |
| row template | `tech/row.py`, `tech/ROW_TEMPLATE.md`, `tech/swpecl_rules.drc` |

## Liberty

`make char` characterizes every cell with ngspice 45 on its extracted netlist at the kit's
three corners (`typ_1p20V_25C` mos_tt 25 C 1.20 V, `slow_1p08V_125C` mos_ss 125 C 1.08 V,
`fast_1p32V_m40C` mos_ff -40 C 1.32 V), on the kit's 7x7 indices (loads scaled by the drive).
Input: a linear ramp whose 20-80 % time is the slew index; delay 50 %-50 %; each file says so
in its header. Every cell carries `pg_pin`s (VDD primary_power, VSS primary_ground, VPB nwell,
VNB pwell), `related_power_pin`/`related_ground_pin` on every pin and `power_down_function` on
every output; power-management attributes come from the cell's spec (`Cell.liberty`) and are
written as they stand. `make test` checks that OpenSTA and Yosys read the files without a
warning, lints them against the CDL (`python -m swpecl.char.lint`), re-simulates 3 points of 3
cells per corner (2 %), and runs an OpenSTA SDF through the Verilog in Icarus.
Flip-flops and latches get clock- (enable-) to-Q, clear, transparent D-to-Q, setup, hold,
recovery, removal and minimum pulse width (`swpecl/char/seq.py`); until our retention cells
exist, these benches are proven on the kit's `sg13g2_dfrbp_1` and `sg13g2_dlhq_1` against the
kit's own Liberty (`reports/kit_dff.md`, `tests/test_seq.py`).

## Cells

Every cell has the pins VDD, VSS (Metal1 rails) and VPB, VNB (its NWell and substrate tie
rings; TAP ties them to the rails). Status from the last `make`:

<!-- cells:begin -->
| cell | class | DRC | LVS | extracted | Liberty corners |
|---|---|---|---|---|---|
| INV_X1 | CORE | pass | pass | pass | 3 ([datasheet](doc/datasheets/INV_X1.md)) |
| INV_X2 | CORE | pass | pass | pass | 3 ([datasheet](doc/datasheets/INV_X2.md)) |
| INV_X4 | CORE | pass | pass | pass | 3 ([datasheet](doc/datasheets/INV_X4.md)) |
| BUF_X2 | CORE | pass | pass | pass | 3 ([datasheet](doc/datasheets/BUF_X2.md)) |
| BUF_X4 | CORE | pass | pass | pass | 3 ([datasheet](doc/datasheets/BUF_X4.md)) |
| TIEHI | CORE TIEHIGH | pass | pass | pass | 3 ([datasheet](doc/datasheets/TIEHI.md)) |
| TIELO | CORE TIELOW | pass | pass | pass | 3 ([datasheet](doc/datasheets/TIELO.md)) |
| TAP | CORE WELLTAP | pass | pass (in a row) | pass | 3 ([datasheet](doc/datasheets/TAP.md)) |
| DECAP | CORE SPACER | pass | pass | pass | 3 ([datasheet](doc/datasheets/DECAP.md)) |
| FILL1 | CORE SPACER | pass | pass (in a row) | pass | 3 ([datasheet](doc/datasheets/FILL1.md)) |
| FILL2 | CORE SPACER | pass | pass (in a row) | pass | 3 ([datasheet](doc/datasheets/FILL2.md)) |
| FILL4 | CORE SPACER | pass | pass (in a row) | pass | 3 ([datasheet](doc/datasheets/FILL4.md)) |
| FILL8 | CORE SPACER | pass | pass (in a row) | pass | 3 ([datasheet](doc/datasheets/FILL8.md)) |
<!-- cells:end -->
