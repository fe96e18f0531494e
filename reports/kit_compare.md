# Support cells next to the kit's sg13g2_stdcell

Made by `make signoff` (`python -m swpecl.signoff.kit_compare`). One ngspice 45 bench for all
rows (`swpecl/bench.py`): corner mos_tt, 25 C, VDD 1.2 V. Netlists: **kit** = the
kit's schematic netlist (`libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`, with its
drawn AS/AD), **schematic** = our hand CDL (`cdl/<CELL>.cdl`), **extracted** = our
klayout-pex 2.5D netlist (`build/pex/<CELL>.spice`).

- Input: linear ramp 0-100 % in 50 ps. Delay: 50 % in to 50 % out,
  mean of the rising and falling input edge.
- Cin: charge drawn from the input source over the rising input edge / VDD, with the
  output into 10 fF (includes the Miller charge).
- FO4: the cell driven by a copy of itself and loading four copies.
- Leakage: supply current, mean of input low and input high (tie cells: after power-up).
- Area: LEF SIZE. Our row is 5.04 um (12 tracks, with two tie rings a cell); the kit's
  3.78 um (9 tracks, no rings).

| cell | netlist | area um2 | Cin fF | FO4 delay ps | delay @10 fF ps | leakage pA |
|---|---|---:|---:|---:|---:|---:|
| sg13g2_inv_1 | kit | 5.44 | 3.7 | 46.4 | 47.0 | 39.5 |
| INV_X1 | schematic | 9.68 | 3.6 | 46.4 | 47.7 | 38.0 |
| INV_X1 | extracted | 9.68 | 4.8 | 62.9 | 49.3 | 38.0 |
| sg13g2_inv_2 | kit | 7.26 | 6.7 | 40.7 | 32.7 | 78.7 |
| INV_X2 | schematic | 12.10 | 6.5 | 40.7 | 33.1 | 75.8 |
| INV_X2 | extracted | 12.10 | 8.6 | 54.7 | 34.7 | 76.0 |
| sg13g2_inv_4 | kit | 10.89 | 12.7 | 38.5 | 25.8 | 157.2 |
| INV_X4 | schematic | 19.35 | 12.3 | 38.5 | 26.0 | 151.3 |
| INV_X4 | extracted | 19.35 | 16.3 | 51.8 | 28.0 | 152.0 |
| sg13g2_buf_2 | kit | 9.07 | 3.3 | 67.8 | 71.8 | 135.3 |
| BUF_X2 | schematic | 21.77 | 3.6 | 66.3 | 68.9 | 135.2 |
| BUF_X2 | extracted | 21.77 | 4.8 | 86.6 | 80.0 | 135.1 |
| sg13g2_buf_4 | kit | 14.52 | 4.5 | 70.4 | 70.7 | 257.0 |
| BUF_X4 | schematic | 29.03 | 6.5 | 60.2 | 57.3 | 270.1 |
| BUF_X4 | extracted | 29.03 | 8.7 | 80.2 | 68.7 | 270.3 |
| sg13g2_tiehi | kit | 7.26 | - | - | - | 10019.7 |
| TIEHI | schematic | 14.52 | - | - | - | 36.9 |
| TIEHI | extracted | 14.52 | - | - | - | 36.9 |
| sg13g2_tielo | kit | 7.26 | - | - | - | 7965.1 |
| TIELO | schematic | 14.52 | - | - | - | 36.9 |
| TIELO | extracted | 14.52 | - | - | - | 36.9 |
