# Retention cells: the register bench at every corner

Made by `make pvt` (`python -m swpecl.signoff.retention --pvt`). Extracted netlists (klayout-pex 2.5D). 8 cells in a register through HEADER_LV_X2; rest of the domain 20 kohm || 1 pF on the virtual rail; Q load 5 fF; control edges 50 ps (0-100 %); hold 1 us with the rail below 50 mV. Sequence per pass: reset, load, SAVE, overwrite with the complement, SLEEP, hold, wake, RESTORE (CLK/GATE low, RESET_B high), compare; then one balloon left alone 10 ms with VDD off from both states; pass 1 stores 11010010, pass 2 its complement. Definitions: `swpecl/signoff/retention.py`.

| cell | condition | restored | rail max in hold (mV) | bits wrong before RESTORE | retention energy a cell (fJ) | VDDAO hold leakage a cell (pW) | VPB leakage a cell (pW) |
|---|---|---|---:|---:|---:|---:|---:|
| RDFFR_X1 | tt 1.20 V -40 C | yes | 2.94 | 16 | 14.8 | 82.20 | 299.14 |
| RDFFR_X1 | tt 1.20 V 25 C | yes | 3.40 | 16 | 14.0 | 135.98 | 371.02 |
| RDFFR_X1 | tt 1.20 V 125 C | yes | 4.55 | 16 | 16.4 | 2093.31 | 4699.08 |
| RDFFR_X1 | ss 1.08 V -40 C | yes | 2.27 | 16 | 12.4 | 42.51 | 260.95 |
| RDFFR_X1 | ss 1.08 V 25 C | yes | 3.21 | 16 | 12.6 | 55.49 | 333.38 |
| RDFFR_X1 | ss 1.08 V 125 C | yes | 3.84 | 16 | 11.6 | 312.74 | 3350.38 |
| RDFFR_X1 | ff 1.32 V -40 C | yes | 3.38 | 16 | 18.4 | 266.71 | 333.41 |
| RDFFR_X1 | ff 1.32 V 25 C | yes | 3.96 | 16 | 18.0 | 612.68 | 424.18 |
| RDFFR_X1 | ff 1.32 V 125 C | yes | 6.64 | 8 | 29.0 | 8891.31 | 6385.91 |
| RDFFR_X2 | tt 1.20 V -40 C | yes | 3.02 | 16 | 14.2 | 75.59 | 307.83 |
| RDFFR_X2 | tt 1.20 V 25 C | yes | 3.50 | 16 | 13.5 | 128.17 | 384.24 |
| RDFFR_X2 | tt 1.20 V 125 C | yes | 4.69 | 16 | 15.6 | 2106.71 | 4955.32 |
| RDFFR_X2 | ss 1.08 V -40 C | yes | 2.51 | 16 | 12.8 | 37.62 | 273.23 |
| RDFFR_X2 | ss 1.08 V 25 C | yes | 2.82 | 16 | 11.1 | 48.63 | 341.02 |
| RDFFR_X2 | ss 1.08 V 125 C | yes | 3.96 | 16 | 11.2 | 303.75 | 3535.09 |
| RDFFR_X2 | ff 1.32 V -40 C | yes | 3.49 | 16 | 17.6 | 259.00 | 344.73 |
| RDFFR_X2 | ff 1.32 V 25 C | yes | 4.09 | 16 | 17.1 | 603.66 | 440.81 |
| RDFFR_X2 | ff 1.32 V 125 C | yes | 6.81 | 8 | 28.2 | 9180.35 | 6709.80 |
| RLAT_X1 | tt 1.20 V -40 C | yes | 2.17 | 16 | 14.1 | 77.81 | 226.05 |
| RLAT_X1 | tt 1.20 V 25 C | yes | 2.48 | 16 | 13.4 | 130.67 | 280.72 |
| RLAT_X1 | tt 1.20 V 125 C | yes | 3.33 | 16 | 15.8 | 2070.16 | 3413.49 |
| RLAT_X1 | ss 1.08 V -40 C | yes | 1.70 | 16 | 11.8 | 39.03 | 198.08 |
| RLAT_X1 | ss 1.08 V 25 C | yes | 2.03 | 16 | 10.9 | 50.85 | 250.50 |
| RLAT_X1 | ss 1.08 V 125 C | yes | 2.80 | 16 | 11.1 | 306.96 | 2424.24 |
| RLAT_X1 | ff 1.32 V -40 C | yes | 2.47 | 16 | 17.5 | 261.41 | 251.11 |
| RLAT_X1 | ff 1.32 V 25 C | yes | 2.87 | 16 | 17.1 | 606.33 | 322.17 |
| RLAT_X1 | ff 1.32 V 125 C | yes | 5.20 | 8 | 28.0 | 8746.23 | 4498.97 |

## Next to the kit

Typ (mos_tt, 25 C, 1.20 V), from `lib/liberty/swpecl_typ_1p20V_25C.lib` (ours, `make char`) and the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`, bilinear at input slew 0.0966 ns, load 6.5 fF (constraints: both pins at 0.0966 ns). Area: Liberty `area`; devices: our CDL, the kit's spice netlist. Our rows are 5.04 um high with two tie rings a cell, the kit's 3.78 um.

| cell | area (um2) | devices | clock->Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | leakage (pW) |
|---|---:|---:|---:|---:|---:|---:|
| RDFFR_X1 | not in the ours Liberty | | | | | |
| sg13g2_dfrbp_1 | 52.62 | 34 | 242 / 223 | 126 / 123 | -69 / -41 | 567 |
| RDFFR_X2 | not in the ours Liberty | | | | | |
| sg13g2_dfrbp_2 | 54.43 | 34 | 288 / 254 | 124 / 123 | -68 / -41 | 686 |
| RLAT_X1 | not in the ours Liberty | | | | | |
| sg13g2_dlhrq_1 | 27.22 | 20 | 220 / 221 | 112 / 49 | -97 / -39 | 397 |
