# Our characterizer on the kit's sg13g2_inv_1

Made by `make char` (`python -m swpecl.char.kit_inv`). Netlist: the kit's schematic
`libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` (sg13g2_inv_1). Corner typ_1p20V_25C:
mos_tt, 25 C, VDD 1.2 V. Tables: the kit's own 7x7 indices (input
slew 20-80 %, ns x load, pF). Reference: `libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib` in the kit.
Error = (ours - kit) / kit, in %.

| table | mean abs error % | worst % |
|---|---:|---:|
| cell_rise | 4.1 | -9.3 |
| cell_fall | 5.6 | -12.1 |
| rise_transition | 5.4 | -13.5 |
| fall_transition | 8.0 | -20.8 |
| rise_power | 12.7 | +44.3 |
| fall_power | 9.3 | +51.5 |

Input capacitance: ours 3.20 fF (range 2.68-3.75),
kit 2.87 fF (rise range 2.58-3.27).

## cell_rise, error % a point

| slew \ load pF | 0.001 | 0.0234 | 0.039 | 0.0648 | 0.108 | 0.18 | 0.3 |
|---|---|---|---|---|---|---|---|
| 0.0186 ns | -5.7 | -2.6 | -1.9 | -1.3 | -1.0 | -0.8 | -0.6 |
| 0.0966 ns | -1.3 | -9.0 | -7.6 | -5.5 | -3.8 | -2.8 | -1.8 |
| 0.174 ns | -0.4 | -7.1 | -8.8 | -7.7 | -5.6 | -3.9 | -2.6 |
| 0.3294 ns | +0.7 | -3.2 | -6.0 | -8.7 | -8.2 | -6.3 | -4.4 |
| 0.6408 ns | +1.4 | -1.8 | -3.0 | -5.4 | -8.6 | -9.0 | -7.3 |
| 1.263 ns | +1.3 | -0.9 | -1.7 | -2.5 | -4.5 | -7.5 | -9.3 |
| 2.5074 ns | +0.1 | -0.5 | -1.1 | -1.8 | -2.3 | -3.8 | -6.4 |

## cell_fall, error % a point

| slew \ load pF | 0.001 | 0.0234 | 0.039 | 0.0648 | 0.108 | 0.18 | 0.3 |
|---|---|---|---|---|---|---|---|
| 0.0186 ns | -9.2 | -5.1 | -3.6 | -2.6 | -1.9 | -1.4 | -1.1 |
| 0.0966 ns | -2.4 | -12.1 | -11.3 | -8.9 | -6.3 | -4.4 | -3.0 |
| 0.174 ns | -0.6 | -8.8 | -11.7 | -11.5 | -9.3 | -6.7 | -4.6 |
| 0.3294 ns | +2.4 | -4.0 | -7.0 | -10.7 | -11.6 | -9.8 | -7.1 |
| 0.6408 ns | +3.9 | -1.3 | -3.0 | -5.8 | -9.5 | -11.6 | -10.5 |
| 1.263 ns | +4.5 | +0.0 | -1.1 | -2.4 | -4.9 | -8.1 | -11.5 |
| 2.5074 ns | +4.3 | +1.3 | +0.1 | -1.0 | -2.0 | -4.1 | -6.9 |

## Why they differ

- Input waveform. Ours is a linear ramp whose 20-80 % time is the index (0-100 % = index / 0.6).
  The kit's Liberty does not say what edge its characterizer drove (no driver_waveform). Our
  delays come out low along the diagonal of the table, where the input edge and the output
  edge take about as long, and agree at the corners, where either the input or the load
  dominates. That is the signature of a reference edge with slower tails than a ramp
  (a gate-driven edge, as most characterizers use): with the same 20-80 % time it starts
  earlier and ends later, so the cell starts switching later relative to the input's 50 %.
- Internal energy. Ours splits the cell's own energy evenly between the rising and falling
  output (mean of supply and ground charge, less 1/2 C V^2 of the load); the sum over a
  cycle is the energy the supply delivers. A different split moves energy between the rise
  and fall tables while the sum stays put, so compare rise + fall. The worst errors sit in
  the largest-load column: there the internal energy (about 2 fJ) is the difference of the
  supply's charge and the load's 1/2 C V^2 (216 fJ at 0.3 pF), so a 0.25 % difference in
  where either tool ends its integration window, or in its integration error, moves it 25 %.
- Input capacitance. Ours is the charge over the input ramp / VDD; the kit's is a
  characterizer's own definition (it also spans a range across the table), so expect the
  same order, not the same digits.
