# DECAP: Decoupling capacitor, cross-coupled so no gate sits on a rail

Area 19.3536 µm² (Liberty `area`); LEF class `CORE SPACER`; kit equivalent: none.

## Pins

| pin | direction | role | related pins |
|---|---|---|---|
| VDD | pg_pin | primary_power | bias VPB |
| VSS | pg_pin | primary_ground | bias VNB |
| VPB | pg_pin | nwell | physical connection device_layer |
| VNB | pg_pin | pwell | physical connection device_layer |

## Files

- Schematic netlist (CDL): [cdl/DECAP.cdl](../../cdl/DECAP.cdl)
- Layout generator: [swpecl/cells/ties.py](../../swpecl/cells/ties.py), `tie_pair(out='', nf=4)`
- Extracted netlist (built): [build/pex/DECAP.spice](../../build/pex/DECAP.spice)
- LEF: [lib/lef/swpecl.lef](../../lib/lef/swpecl.lef); Verilog: [lib/verilog/swpecl.v](../../lib/verilog/swpecl.v)
- Liberty: [lib/liberty/swpecl_typ_1p20V_25C.lib](../../lib/liberty/swpecl_typ_1p20V_25C.lib), [lib/liberty/swpecl_slow_1p08V_125C.lib](../../lib/liberty/swpecl_slow_1p08V_125C.lib), [lib/liberty/swpecl_fast_1p32V_m40C.lib](../../lib/liberty/swpecl_fast_1p32V_m40C.lib)
- Benches: [swpecl/bench.py](../../swpecl/bench.py), [swpecl/signoff/bench.py](../../swpecl/signoff/bench.py); sign-off results: [reports/signoff.md](../../reports/signoff.md)

## Use

Placed in empty sites next to switching logic to add VDD-VSS capacitance; its gates sit on internal nodes, never on a rail.

| quantity | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| area (µm²) | 19.3536 | 19.3536 | 19.3536 |
| leakage, cell average (pW) | 176.9 | 40.1 | 743.9 |

## Figures

Built by `make datasheets`, not committed.

![DECAP layout](../../build/datasheets/DECAP_layout.png)

---

Made by `make datasheets` (`python -m swpecl.char.datasheet`); every figure is read from the committed Liberty (`lib/liberty/`). Do not edit; rerun after `make char`.
