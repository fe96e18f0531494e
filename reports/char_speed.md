# Characterizer speed: swpecl next to CharLib

Made by `make char_speed` (`python -m swpecl.char.speed`), all rows in one run on one machine
(this machine: 8 cores, x86_64, Python
3.12.1). Job: INV_X1, extracted netlist (`build/pex/INV_X1.spice`), corner
typ_1p20V_25C (mos_tt, 25 C, VDD 1.2 V), 7x7 tables (input slew 20-80 % 0.0186-2.5074 ns x load
0.001-0.3 pF), linear input ramp in both tools, no cache. Wall and CPU seconds (CPU = user +
system of the tool and every child process). Speed-up = CharLib wall / row wall.

| tool | processes | decks | wall s | CPU s | speed-up |
|---|---:|---:|---:|---:|---:|
| swpecl | 1 | 51 | 22.7 | 22.8 | 1.29 |
| swpecl | 8 | 51 | 4.2 | 28.2 | 7.04 |
| CharLib 1.0.0 | 1 | 98 transients + input cap | 29.4 | 29.3 | 1.00 |

What each run does: ours is one ngspice 45 process per table point (49 decks, each measuring
both input edges, delay, transition, input charge and supply charge for energy) plus one
operating point per input state for leakage. CharLib 1.0.0 (in-process ngspice through
PySpice 1.5, with a shim that hands it the printed `.meas` values: `swpecl/char/charlib_run.py`)
runs one transient per point and edge and an AC sweep for input capacitance, and writes no
energy or leakage tables in this set-up; so per table ours does more.

## Do they agree? |CharLib - ours| / ours over the 49 points, %

| table | mean | worst | worst at (slew, load) |
|---|---:|---:|---|
| cell_rise | 0.05 | 0.90 | 0.0186 ns, 1 fF |
| cell_fall | 0.07 | 1.23 | 0.0186 ns, 1 fF |
| rise_transition | 0.23 | 5.73 | 0.0186 ns, 1 fF |
| fall_transition | 0.36 | 10.60 | 0.0186 ns, 1 fF |

The differences are time-step error, largest for the fastest outputs (1 fF load, 10-40 ps
edges). CharLib fixes its largest step at a quarter of its smallest slew index (7.75 ps here)
for every point; ours is the smaller of 2 ps and 1/50 of the deck's own ramp, and our points
move by under 0.5 % when that step is cut 20 times (`TMAX` in `swpecl/char/engine.py`), so at
those points the error is CharLib's.
