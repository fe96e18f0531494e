# Our sequential characterizer on the kit's sg13g2_dfrbp_1 and sg13g2_dlhq_1

Made by `make char` (`python -m swpecl.char.kit_dff`). Netlist: the kit's schematic
(`libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`). Corner typ_1p20V_25C: mos_tt,
25 C, VDD 1.2 V. Reference: the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`. Our tables use the
kit's indices (delay 7x7, constraints 4x4 in constrained x related slew, pulse width 4).
Our Liberty of these cells: `build/char/kit_seq.lib` (built, not committed).

Criteria (`swpecl/char/seq.py`): setup and recovery = latest arrival for which clock-to-Q
grows by at most 10 %; hold = earliest change after the clock for which
Q still takes the old value within that push-out and keeps it; removal (and a latch's hold) =
earliest change after the edge for which Q moves less than 10 % of VDD; pulse
width = shortest full-swing pulse that still sets (clears) the cell, so it is never shorter than
the pulse's own ramp (index / 0.6: the +42 ps at the 2.5 ns index); bisection to
2 ps. Input edges are linear ramps (20-80 % = index).

Error = ours - kit: delays and transitions in % of the kit's value; constraints (setup, hold,
recovery, removal, pulse width: offsets that may cross zero) in ps.

| cell | pin | related | timing_type | table | mean abs error | worst | unit |
|---|---|---|---|---|---:|---:|---|
| sg13g2_dfrbp_1 | CLK | CLK | min_pulse_width | fall_constraint | 22.9 | +42.0 | ps |
| sg13g2_dfrbp_1 | CLK | CLK | min_pulse_width | rise_constraint | 18.0 | +42.0 | ps |
| sg13g2_dfrbp_1 | D | CLK | hold_rising | fall_constraint | 20.8 | +99.9 | ps |
| sg13g2_dfrbp_1 | D | CLK | hold_rising | rise_constraint | 13.3 | +64.8 | ps |
| sg13g2_dfrbp_1 | D | CLK | setup_rising | fall_constraint | 4.7 | +17.0 | ps |
| sg13g2_dfrbp_1 | D | CLK | setup_rising | rise_constraint | 14.0 | +51.9 | ps |
| sg13g2_dfrbp_1 | Q | CLK | rising_edge | cell_fall | 2.7 | -7.7 | % |
| sg13g2_dfrbp_1 | Q | CLK | rising_edge | cell_rise | 1.1 | -5.9 | % |
| sg13g2_dfrbp_1 | Q | CLK | rising_edge | fall_transition | 1.8 | -6.2 | % |
| sg13g2_dfrbp_1 | Q | CLK | rising_edge | rise_transition | 1.7 | -7.9 | % |
| sg13g2_dfrbp_1 | Q | RESET_B | clear | cell_fall | 6.8 | -19.5 | % |
| sg13g2_dfrbp_1 | Q | RESET_B | clear | fall_transition | 2.3 | +11.7 | % |
| sg13g2_dfrbp_1 | Q_N | CLK | rising_edge | cell_fall | 3.4 | -7.7 | % |
| sg13g2_dfrbp_1 | Q_N | CLK | rising_edge | cell_rise | 3.7 | -9.3 | % |
| sg13g2_dfrbp_1 | Q_N | CLK | rising_edge | fall_transition | 2.4 | -4.8 | % |
| sg13g2_dfrbp_1 | Q_N | CLK | rising_edge | rise_transition | 1.8 | -5.9 | % |
| sg13g2_dfrbp_1 | Q_N | RESET_B | preset | cell_rise | 7.0 | -21.8 | % |
| sg13g2_dfrbp_1 | Q_N | RESET_B | preset | rise_transition | 6.5 | +34.9 | % |
| sg13g2_dfrbp_1 | RESET_B | CLK | recovery_rising | rise_constraint | 14.2 | +44.9 | ps |
| sg13g2_dfrbp_1 | RESET_B | CLK | removal_rising | rise_constraint | 7.4 | -18.8 | ps |
| sg13g2_dfrbp_1 | RESET_B | RESET_B | min_pulse_width | fall_constraint | 23.6 | +42.0 | ps |
| sg13g2_dlhq_1 | D | GATE | hold_falling | fall_constraint | 2.7 | -4.9 | ps |
| sg13g2_dlhq_1 | D | GATE | hold_falling | rise_constraint | 3.3 | -9.6 | ps |
| sg13g2_dlhq_1 | D | GATE | setup_falling | fall_constraint | 4.5 | -8.8 | ps |
| sg13g2_dlhq_1 | D | GATE | setup_falling | rise_constraint | 29.0 | -114.4 | ps |
| sg13g2_dlhq_1 | GATE | GATE | min_pulse_width | rise_constraint | 19.3 | +42.0 | ps |
| sg13g2_dlhq_1 | Q | D | combinational | cell_fall | 4.0 | -8.2 | % |
| sg13g2_dlhq_1 | Q | D | combinational | cell_rise | 2.4 | -5.8 | % |
| sg13g2_dlhq_1 | Q | D | combinational | fall_transition | 1.8 | -10.5 | % |
| sg13g2_dlhq_1 | Q | D | combinational | rise_transition | 1.4 | -6.2 | % |
| sg13g2_dlhq_1 | Q | GATE | rising_edge | cell_fall | 2.9 | -6.8 | % |
| sg13g2_dlhq_1 | Q | GATE | rising_edge | cell_rise | 2.3 | -19.3 | % |
| sg13g2_dlhq_1 | Q | GATE | rising_edge | fall_transition | 1.2 | -6.5 | % |
| sg13g2_dlhq_1 | Q | GATE | rising_edge | rise_transition | 1.2 | -5.0 | % |

| cell | input | our capacitance fF | kit fF |
|---|---|---:|---:|
| sg13g2_dfrbp_1 | CLK | 3.58 | 2.80 |
| sg13g2_dfrbp_1 | D | 1.44 | 1.55 |
| sg13g2_dfrbp_1 | RESET_B | 4.38 | 5.13 |
| sg13g2_dlhq_1 | D | 2.76 | 2.28 |
| sg13g2_dlhq_1 | GATE | 3.10 | 2.28 |

Leakage, pW: ours is the mean over the four held states with the clock (enable) low; the
kit's `cell_leakage_power` is its mean over all its states.

| cell | ours | kit |
|---|---:|---:|
| sg13g2_dfrbp_1 | 528 | 567 |
| sg13g2_dlhq_1 | 331 | 369 |

Where they differ, the reasons are those of `reports/kit_inv1.md` (input waveform) and the
constraint criteria: the kit's characterizer does not publish its push-out or glitch limits.
A hold time judged by Q's glitch alone came out up to 170 ps more optimistic than the kit's
at slow edges; judged by push-out, as now, it is within the figures above.
