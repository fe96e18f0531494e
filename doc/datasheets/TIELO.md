# TIELO: Tie-low

Function: `LO = 0` (Liberty `function`).
Area 14.5152 µm² (Liberty `area`); LEF class `CORE TIELOW`; kit equivalent: `sg13g2_tielo`.

## Pins

| pin | direction | role | related pins |
|---|---|---|---|
| LO | output | `0` | power VDD, ground VSS |
| VDD | pg_pin | primary_power | bias VPB |
| VSS | pg_pin | primary_ground | bias VNB |
| VPB | pg_pin | nwell | physical connection device_layer |
| VNB | pg_pin | pwell | physical connection device_layer |

## Files

- Schematic netlist (CDL): [cdl/TIELO.cdl](../../cdl/TIELO.cdl)
- Layout generator: [swpecl/cells/ties.py](../../swpecl/cells/ties.py), `tie_pair(out='LO')`
- Extracted netlist (built): [build/pex/TIELO.spice](../../build/pex/TIELO.spice)
- LEF: [lib/lef/swpecl.lef](../../lib/lef/swpecl.lef); Verilog: [lib/verilog/swpecl.v](../../lib/verilog/swpecl.v)
- Liberty: [lib/liberty/swpecl_typ_1p20V_25C.lib](../../lib/liberty/swpecl_typ_1p20V_25C.lib), [lib/liberty/swpecl_slow_1p08V_125C.lib](../../lib/liberty/swpecl_slow_1p08V_125C.lib), [lib/liberty/swpecl_fast_1p32V_m40C.lib](../../lib/liberty/swpecl_fast_1p32V_m40C.lib)
- Benches: [swpecl/bench.py](../../swpecl/bench.py), [swpecl/signoff/bench.py](../../swpecl/signoff/bench.py); sign-off results: [reports/signoff.md](../../reports/signoff.md)

## Use

Drives a constant 0 to inputs that must be tied, so no gate connects to a rail directly.

| quantity | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| area (µm²) | 14.5152 | 14.5152 | 14.5152 |
| leakage, cell average (pW) | 44.2 | 10.0 | 186.0 |

## Figures

Built by `make datasheets`, not committed.

![TIELO layout](../../build/datasheets/TIELO_layout.png)

---

Made by `make datasheets` (`python -m swpecl.char.datasheet`); every figure is read from the committed Liberty (`lib/liberty/`). Do not edit; rerun after `make char`.
