# Sign-off report

Made by `make` (`python -m swpecl.signoff.report`) from `build/signoff/<step>/<CELL>.json`.
Tools: KLayout 0.30.8, ngspice-45, kit ihp-sg13g2 at /opt/pdk/ihp-sg13g2. Benches: mos_tt, 25 C, VDD 1.2 V, extracted netlist
(`build/pex/<CELL>.spice`), 10 fF load, linear input ramp 50 ps 0-100 %.

Abutment, all cells beside all cells in R0/MY and in R0/MX rows (`build/abut/rows.gds`):
pass: clean.

| cell | kit DRC | kit LVS | project deck | row LVS | extraction | extracted bench |
|---|---|---|---|---|---|---|
| INV_X1 | pass: clean | pass: netlists match | pass: clean | - | pass: 2 devices, 20 coupling caps | pass: delay A rise/fall -> Y 45.0/53.6 ps into 10 fF, ext/sch 1.03/1.03 |
| INV_X2 | pass: clean | pass: netlists match | pass: clean | - | pass: 4 devices, 20 coupling caps | pass: delay A rise/fall -> Y 32.4/37.0 ps into 10 fF, ext/sch 1.05/1.05 |
| INV_X4 | pass: clean | pass: netlists match | pass: clean | - | pass: 8 devices, 20 coupling caps | pass: delay A rise/fall -> Y 26.6/29.4 ps into 10 fF, ext/sch 1.07/1.08 |
| BUF_X2 | pass: clean | pass: netlists match | pass: clean | - | pass: 6 devices, 26 coupling caps | pass: delay A rise/fall -> Y 75.7/84.4 ps into 10 fF, ext/sch 1.15/1.17 |
| BUF_X4 | pass: clean | pass: netlists match | pass: clean | - | pass: 12 devices, 26 coupling caps | pass: delay A rise/fall -> Y 64.5/73.0 ps into 10 fF, ext/sch 1.19/1.21 |
| TIEHI | pass: clean | pass: netlists match | pass: clean | - | pass: 2 devices, 20 coupling caps | pass: output 1.200 V after supply ramp |
| TIELO | pass: clean | pass: netlists match | pass: clean | - | pass: 2 devices, 20 coupling caps | pass: output 0.000 V after supply ramp |
| TAP | pass: clean | - | pass: clean | pass: netlists match | pass: 0 devices, 2 coupling caps | - |
| DECAP | pass: clean | pass: netlists match | pass: clean | - | pass: 8 devices, 20 coupling caps | pass: C(VDD-VSS) 14.9 fF at 1 MHz, ext/sch 1.31 |
| FILL1 | pass: clean | - | pass: clean | pass: netlists match | pass: 0 devices, 9 coupling caps | - |
| FILL2 | pass: clean | - | pass: clean | pass: netlists match | pass: 0 devices, 9 coupling caps | - |
| FILL4 | pass: clean | - | pass: clean | pass: netlists match | pass: 0 devices, 9 coupling caps | - |
| FILL8 | pass: clean | - | pass: clean | pass: netlists match | pass: 0 devices, 9 coupling caps | - |

Cells without devices (fillers, TAP) have no LVS of their own (the kit extracts an empty
circuit and compares nothing); "row LVS" checks each in a row where an INV_X1's body and
rails reach a TAP only through it (`swpecl/signoff/abut.py`).

## Commands

- kit DRC: `/opt/eda/bin/python /opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/gds/<CELL>.gds --topcell=<CELL> --run_dir=build/signoff/drc/<CELL> --no_density --mp=1`
- kit LVS: `/opt/eda/bin/python /opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/gds/<CELL>.gds --netlist=cdl/<CELL>.cdl --topcell=<CELL> --run_dir=build/signoff/lvs/<CELL>`
- project deck: `/usr/local/bin/klayout -b -r tech/swpecl_rules.drc -rd input=build/gds/<CELL>.gds -rd topcell=<CELL> -rd report=build/signoff/rules/<CELL>/<CELL>_rules.lyrdb -rd template=build/tech/row.json`
- row LVS: `/opt/eda/bin/python /opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/abut/ROW_<CELL>.gds --netlist=build/abut/ROW_<CELL>.cdl --topcell=ROW_<CELL> --run_dir=build/signoff/abut_lvs/<CELL>`
- extraction: `.venv/bin/kpex extract --pdk ihp-sg13g2 --gds build/gds/<CELL>.gds --cell <CELL> --2.5D --out-dir build/signoff/pex/<CELL> --schematic cdl/<CELL>.cdl`
- extracted bench: `python -m swpecl.signoff.bench <CELL>`
- abutment rows DRC: `/opt/eda/bin/python /opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/abut/rows.gds --topcell=ABUT_ROWS --run_dir=build/signoff/abut_drc/rows --no_density --mp=$JOBS`

## Speed

`make speed`: the whole `make` (layouts, views, every sign-off step above) with a warm venv, `JOBS=2 taskset -c 0,1`, took **5.5 min** (333 s) on 2026-12-16.
