# Power switches: bench figures

Made by `python -m swpecl.signoff.switches --pvt` on the extracted netlists (klayout-pex 2.5D, `build/pex/<CELL>.spice`), ngspice 45, kit models. One unit of drive (X1) is swpecl.cells.switches.I_UNIT of rated current; the rated current I_R = Xn x I_UNIT. On-resistance: the switch's drop over the current with SLEEP = 0 and 0.1 I_R drawn from the virtual rail (the extracted netlist has device resistance and coupling capacitance, no wiring resistance). Off leakage: SLEEP = 1, the virtual rail collapsed (header: VDD at 0 V; footer: VSS at VDD), the current of the always-on supply (header: out of VDDAO; footer: into VSSAO), drivers included. On leakage: SLEEP = 0, rails at their levels: the drivers alone. Wake-up: the load is a capacitor of LOAD_C a unit from the virtual rail to its opposite rail in parallel with the resistor that draws I_R at nominal VDD (the row's logic); SLEEP falls from the rested off state; wake-up time is SLEEP 50 % to the virtual rail at 90 % of VDD (footer: down to 10 %), in-rush the peak current of the always-on supply, ACK the time from SLEEP 50 % to ACK 50 %.

## HEADER_LV_X2

8 fingers; rated current I_R = 160 uA; wake-up load 2 pF in parallel with 7.5 kohm (I_R at 1.2 V); SLEEP ramp 50 ps (0-100 %), ACK load 5 fF.

| condition | Ron (ohm) | off leakage (nA) | on leakage (nA) | wake-up (ns) | in-rush (mA) | SLEEP->ACK (ns) |
|---|---|---|---|---|---|---|
| tt 1.20 V -40 C | 272.5 | 0.03632 | 0.06637 | 2.559 | 1.385 | 0.2203 |
| tt 1.20 V 25 C | 295.7 | 0.405 | 0.1843 | 2.742 | 1.314 | 0.2237 |
| tt 1.20 V 125 C | 322.2 | 22.61 | 5.696 | 2.914 | 1.273 | 0.231 |
| ss 1.08 V -40 C | 375 | 0.005492 | 0.01265 | 4.222 | 0.7878 | 0.3604 |
| ss 1.08 V 25 C | 405 | 0.02618 | 0.02272 | 4.485 | 0.7576 | 0.3592 |
| ss 1.08 V 125 C | 434.3 | 3.259 | 0.7818 | 4.616 | 0.7546 | 0.3575 |
| ff 1.32 V -40 C | 196.4 | 0.3266 | 0.3588 | 1.685 | 2.272 | 0.1492 |
| ff 1.32 V 25 C | 212.9 | 4.285 | 1.426 | 1.807 | 2.149 | 0.154 |
| ff 1.32 V 125 C | 233.2 | 132 | 32.21 | 1.943 | 2.044 | 0.1636 |

## HEADER_LV_X4

16 fingers; rated current I_R = 320 uA; wake-up load 4 pF in parallel with 3.75 kohm (I_R at 1.2 V); SLEEP ramp 50 ps (0-100 %), ACK load 5 fF.

| condition | Ron (ohm) | off leakage (nA) | on leakage (nA) | wake-up (ns) | in-rush (mA) | SLEEP->ACK (ns) |
|---|---|---|---|---|---|---|
| tt 1.20 V -40 C | 136.2 | 0.04627 | 0.09876 | 2.635 | 2.711 | 0.2703 |
| tt 1.20 V 25 C | 147.8 | 0.6863 | 0.2329 | 2.819 | 2.578 | 0.2737 |
| tt 1.20 V 125 C | 161.1 | 39.63 | 5.774 | 2.997 | 2.492 | 0.2827 |
| ss 1.08 V -40 C | 187.5 | 0.006346 | 0.01965 | 4.35 | 1.531 | 0.4483 |
| ss 1.08 V 25 C | 202.5 | 0.0414 | 0.03295 | 4.611 | 1.476 | 0.4447 |
| ss 1.08 V 125 C | 217.1 | 5.755 | 0.7977 | 4.746 | 1.478 | 0.4413 |
| ff 1.32 V -40 C | 98.18 | 0.4869 | 0.4997 | 1.738 | 4.442 | 0.1817 |
| ff 1.32 V 25 C | 106.5 | 7.445 | 1.644 | 1.863 | 4.198 | 0.1878 |
| ff 1.32 V 125 C | 116.6 | 232.2 | 32.56 | 2.005 | 3.981 | 0.2004 |

## HEADER_LV_X8

32 fingers; rated current I_R = 640 uA; wake-up load 8 pF in parallel with 1.875 kohm (I_R at 1.2 V); SLEEP ramp 50 ps (0-100 %), ACK load 5 fF.

| condition | Ron (ohm) | off leakage (nA) | on leakage (nA) | wake-up (ns) | in-rush (mA) | SLEEP->ACK (ns) |
|---|---|---|---|---|---|---|
| tt 1.20 V -40 C | 68.11 | 0.06618 | 0.1635 | 2.788 | 5.224 | 0.3612 |
| tt 1.20 V 25 C | 73.92 | 1.249 | 0.33 | 2.975 | 4.967 | 0.3645 |
| tt 1.20 V 125 C | 80.56 | 73.66 | 5.928 | 3.165 | 4.783 | 0.3771 |
| ss 1.08 V -40 C | 93.75 | 0.008053 | 0.03366 | 4.608 | 2.957 | 0.6108 |
| ss 1.08 V 25 C | 101.3 | 0.07183 | 0.0534 | 4.865 | 2.853 | 0.6019 |
| ss 1.08 V 125 C | 108.6 | 10.75 | 0.8294 | 5.007 | 2.85 | 0.5936 |
| ff 1.32 V -40 C | 49.09 | 0.8076 | 0.7814 | 1.845 | 8.502 | 0.2411 |
| ff 1.32 V 25 C | 53.23 | 13.76 | 2.078 | 1.975 | 8.026 | 0.2497 |
| ff 1.32 V 125 C | 58.3 | 432.7 | 33.27 | 2.131 | 7.569 | 0.2688 |

## FOOTER_LV_X4

12 fingers; rated current I_R = 320 uA; wake-up load 4 pF in parallel with 3.75 kohm (I_R at 1.2 V); SLEEP ramp 50 ps (0-100 %), ACK load 5 fF.

| condition | Ron (ohm) | off leakage (nA) | on leakage (nA) | wake-up (ns) | in-rush (mA) | SLEEP->ACK (ns) |
|---|---|---|---|---|---|---|
| tt 1.20 V -40 C | 118.1 | 0.02208 | 0.05198 | 2.871 | 2.188 | 0.1593 |
| tt 1.20 V 25 C | 128.4 | 0.1796 | 0.1226 | 3.007 | 2.121 | 0.1613 |
| tt 1.20 V 125 C | 156.4 | 10.54 | 2.9 | 3.443 | 1.942 | 0.1624 |
| ss 1.08 V -40 C | 162.6 | 0.003387 | 0.006514 | 4.95 | 1.195 | 0.2572 |
| ss 1.08 V 25 C | 171.4 | 0.0113 | 0.01179 | 5.024 | 1.19 | 0.2574 |
| ss 1.08 V 125 C | 202.1 | 1.16 | 0.3918 | 5.518 | 1.136 | 0.25 |
| ff 1.32 V -40 C | 98.86 | 0.1533 | 0.3722 | 1.979 | 3.55 | 0.1065 |
| ff 1.32 V 25 C | 110.6 | 1.502 | 1.03 | 2.141 | 3.348 | 0.109 |
| ff 1.32 V 125 C | 136.9 | 53.93 | 16.65 | 2.539 | 2.961 | 0.1128 |
