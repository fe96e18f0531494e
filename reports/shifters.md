# 3.3 V cells: bench figures

Made by `python -m swpecl.signoff.shifters --pvt` on the extracted netlists (klayout-pex 2.5D, `build/pex/<CELL>.spice`), ngspice 45, kit models. Function: the input (A, SLEEP) steps 0 -> VDDAO -> 0 -> VDDH -> 0 (edges 50 ps, 0-100 %), each level held 10 ns, the output loaded with 10 fF; it must sit within 10 % of its rail at the end of each level (a 3.3 V input is accepted: the ACK of one header drives the next one's SLEEP). Delays: input 50 % of VDDAO to output 50 % of VDDH. Duty-cycle distortion: a 100 MHz 50 % clock on A, the output's high time less the input's, in % of the period. Leakage: operating point, every supply's current times its voltage, the input's too. HEADER_HV_Xn: 2n sg13_hv_pmos fingers; rated current I_R = n x I_UNIT; on-resistance = (VDDH - VDDH_SW) / current with SLEEP = 0 and 0.1 I_R drawn from VDDH_SW (kpex 2.5D netlist: device resistance, no wiring resistance); off leakage: SLEEP = VDDAO, VDDH_SW at 0 V, the current out of VDDH, drivers included; on leakage: SLEEP = 0, VDDH_SW held at VDDH, the drivers' current; wake-up: load LOAD_C a unit in parallel with the resistor that draws I_R at nominal VDDH, SLEEP falls from the rested off state, time from SLEEP 50 % to VDDH_SW at 90 % of VDDH; in-rush: the peak current out of VDDH; ACK: SLEEP 50 % to ACK 50 %.

## LSHV_X1

Output load 10 fF, input edges 50 ps (0-100 %). The function and the delays are measured at every mix of mos tt/ss/ff/sf/fs, -40/25/125 C, VDDH 3.0/3.6 V and VDDAO 1.08/1.32 V (--pvt fails if one misses). No 3.3 V -> 1.2 V shifter exists: a 3.3 V input is accepted (N2 stays off).

| condition | function | d_rise (ns) | d_fall (ns) | dcd (%) | leak_lo (pW) | leak_hi (pW) |
|---|---|---|---|---|---|---|
| ff -40 C VDDH 3.60 V VDDAO 1.32 V | pass | 0.1899 | 0.6395 | 4.504 | 19.48 | 4.928 |
| ff 125 C VDDH 3.60 V VDDAO 1.32 V | pass | 0.2696 | 0.9541 | 6.844 | 6865 | 1762 |
| ff 25 C VDDH 3.60 V VDDAO 1.32 V | pass | 0.2214 | 0.7587 | 5.373 | 70.5 | 18.04 |
| ss -40 C VDDH 3.00 V VDDAO 1.08 V | pass | 0.5771 | 1.283 | 7.136 | 0.1071 | 0.06595 |
| ss 125 C VDDH 3.00 V VDDAO 1.08 V | pass | 0.7066 | 1.763 | 10.57 | 300.9 | 70.05 |
| ss 25 C VDDH 3.00 V VDDAO 1.08 V | pass | 0.6527 | 1.5 | 8.492 | 0.404 | 0.1659 |
| tt -40 C VDDH 3.30 V VDDAO 1.20 V | pass | 0.2883 | 0.8342 | 5.481 | 0.3902 | 0.1433 |
| tt 125 C VDDH 3.30 V VDDAO 1.20 V | pass | 0.399 | 1.232 | 8.328 | 1331 | 320.1 |
| tt 25 C VDDH 3.30 V VDDAO 1.20 V | pass | 0.3362 | 0.99 | 6.541 | 4.098 | 1.084 |
| ff -40 C VDDH 3.00 V VDDAO 1.08 V | pass | 0.2895 | 0.824 | - | - | - |
| ff -40 C VDDH 3.00 V VDDAO 1.32 V | pass | 0.173 | 0.7371 | - | - | - |
| ff -40 C VDDH 3.60 V VDDAO 1.08 V | pass | 0.3443 | 0.7695 | - | - | - |
| ff 125 C VDDH 3.00 V VDDAO 1.08 V | pass | 0.4017 | 1.231 | - | - | - |
| ff 125 C VDDH 3.00 V VDDAO 1.32 V | pass | 0.2466 | 1.11 | - | - | - |
| ff 125 C VDDH 3.60 V VDDAO 1.08 V | pass | 0.4727 | 1.134 | - | - | - |
| ff 25 C VDDH 3.00 V VDDAO 1.08 V | pass | 0.3403 | 0.9868 | - | - | - |
| ff 25 C VDDH 3.00 V VDDAO 1.32 V | pass | 0.2023 | 0.8794 | - | - | - |
| ff 25 C VDDH 3.60 V VDDAO 1.08 V | pass | 0.404 | 0.9218 | - | - | - |
| fs -40 C VDDH 3.00 V VDDAO 1.08 V | pass | 0.3349 | 0.9562 | - | - | - |
| fs -40 C VDDH 3.00 V VDDAO 1.32 V | pass | 0.1967 | 0.8599 | - | - | - |
| fs -40 C VDDH 3.60 V VDDAO 1.08 V | pass | 0.3944 | 0.8808 | - | - | - |
| fs -40 C VDDH 3.60 V VDDAO 1.32 V | pass | 0.2134 | 0.7435 | - | - | - |
| fs 125 C VDDH 3.00 V VDDAO 1.08 V | pass | 0.4584 | 1.401 | - | - | - |
| fs 125 C VDDH 3.00 V VDDAO 1.32 V | pass | 0.2778 | 1.269 | - | - | - |
| fs 125 C VDDH 3.60 V VDDAO 1.08 V | pass | 0.5349 | 1.277 | - | - | - |
| fs 125 C VDDH 3.60 V VDDAO 1.32 V | pass | 0.3009 | 1.087 | - | - | - |
| fs 25 C VDDH 3.00 V VDDAO 1.08 V | pass | 0.3922 | 1.136 | - | - | - |
| fs 25 C VDDH 3.00 V VDDAO 1.32 V | pass | 0.2293 | 1.018 | - | - | - |
| fs 25 C VDDH 3.60 V VDDAO 1.08 V | pass | 0.461 | 1.046 | - | - | - |
| fs 25 C VDDH 3.60 V VDDAO 1.32 V | pass | 0.2483 | 0.8751 | - | - | - |
| sf -40 C VDDH 3.00 V VDDAO 1.08 V | pass | 0.4834 | 1.096 | - | - | - |
| sf -40 C VDDH 3.00 V VDDAO 1.32 V | pass | 0.2296 | 0.8441 | - | - | - |
| sf -40 C VDDH 3.60 V VDDAO 1.08 V | pass | 0.6315 | 1.177 | - | - | - |
| sf -40 C VDDH 3.60 V VDDAO 1.32 V | pass | 0.2596 | 0.7485 | - | - | - |
| sf 125 C VDDH 3.00 V VDDAO 1.08 V | pass | 0.6086 | 1.542 | - | - | - |
| sf 125 C VDDH 3.00 V VDDAO 1.32 V | pass | 0.3184 | 1.26 | - | - | - |
| sf 125 C VDDH 3.60 V VDDAO 1.08 V | pass | 0.768 | 1.578 | - | - | - |
| sf 125 C VDDH 3.60 V VDDAO 1.32 V | pass | 0.3568 | 1.104 | - | - | - |
| sf 25 C VDDH 3.00 V VDDAO 1.08 V | pass | 0.5516 | 1.295 | - | - | - |
| sf 25 C VDDH 3.00 V VDDAO 1.32 V | pass | 0.2663 | 1.003 | - | - | - |
| sf 25 C VDDH 3.60 V VDDAO 1.08 V | pass | 0.7168 | 1.388 | - | - | - |
| sf 25 C VDDH 3.60 V VDDAO 1.32 V | pass | 0.2997 | 0.8852 | - | - | - |
| ss -40 C VDDH 3.00 V VDDAO 1.32 V | pass | 0.2635 | 0.999 | - | - | - |
| ss -40 C VDDH 3.60 V VDDAO 1.08 V | pass | 0.7356 | 1.322 | - | - | - |
| ss -40 C VDDH 3.60 V VDDAO 1.32 V | pass | 0.2932 | 0.8841 | - | - | - |
| ss 125 C VDDH 3.00 V VDDAO 1.32 V | pass | 0.361 | 1.456 | - | - | - |
| ss 125 C VDDH 3.60 V VDDAO 1.08 V | pass | 0.876 | 1.751 | - | - | - |
| ss 125 C VDDH 3.60 V VDDAO 1.32 V | pass | 0.3999 | 1.275 | - | - | - |
| ss 25 C VDDH 3.00 V VDDAO 1.32 V | pass | 0.3045 | 1.175 | - | - | - |
| ss 25 C VDDH 3.60 V VDDAO 1.08 V | pass | 0.8292 | 1.545 | - | - | - |
| ss 25 C VDDH 3.60 V VDDAO 1.32 V | pass | 0.3378 | 1.035 | - | - | - |
| tt -40 C VDDH 3.00 V VDDAO 1.08 V | pass | 0.3933 | 0.996 | - | - | - |
| tt -40 C VDDH 3.00 V VDDAO 1.32 V | pass | 0.2106 | 0.8473 | - | - | - |
| tt -40 C VDDH 3.60 V VDDAO 1.08 V | pass | 0.4828 | 0.9687 | - | - | - |
| tt -40 C VDDH 3.60 V VDDAO 1.32 V | pass | 0.2328 | 0.7391 | - | - | - |
| tt 125 C VDDH 3.00 V VDDAO 1.08 V | pass | 0.5216 | 1.448 | - | - | - |
| tt 125 C VDDH 3.00 V VDDAO 1.32 V | pass | 0.2957 | 1.26 | - | - | - |
| tt 125 C VDDH 3.60 V VDDAO 1.08 V | pass | 0.6291 | 1.378 | - | - | - |
| tt 125 C VDDH 3.60 V VDDAO 1.32 V | pass | 0.3254 | 1.089 | - | - | - |
| tt 25 C VDDH 3.00 V VDDAO 1.08 V | pass | 0.4565 | 1.184 | - | - | - |
| tt 25 C VDDH 3.00 V VDDAO 1.32 V | pass | 0.2452 | 1.005 | - | - | - |
| tt 25 C VDDH 3.60 V VDDAO 1.08 V | pass | 0.5587 | 1.153 | - | - | - |
| tt 25 C VDDH 3.60 V VDDAO 1.32 V | pass | 0.2703 | 0.8728 | - | - | - |

## HEADER_HV_X4

8 fingers; rated current I_R = 160 uA; wake-up load 4 pF in parallel with 20.62 kohm (I_R at 3.3 V); SLEEP edges 50 ps (0-100 %), ACK load 10 fF. SLEEP takes 1.2 V (VDDAO) or 3.3 V (the ACK of the header before).

| condition | function | ron (ohm) | leak_off (nA) | leak_on (nA) | wake (ns) | inrush (mA) | ack (ns) | d_rise (ns) | d_fall (ns) |
|---|---|---|---|---|---|---|---|---|---|
| ff -40 C VDDH 3.60 V VDDAO 1.32 V | pass | 440.6 | 0.01346 | 0.00676 | 8.271 | 2.474 | 0.8592 | 0.4661 | 0.8939 |
| ff 125 C VDDH 3.60 V VDDAO 1.32 V | pass | 635 | 2.685 | 2.281 | 11.71 | 1.822 | 1.232 | 0.6459 | 1.286 |
| ff 25 C VDDH 3.60 V VDDAO 1.32 V | pass | 512.1 | 0.04162 | 0.02411 | 9.463 | 2.2 | 0.9947 | 0.5319 | 1.037 |
| ss -40 C VDDH 3.00 V VDDAO 1.08 V | pass | 861.3 | 5.808e-05 | 4.221e-05 | 15.73 | 1.243 | 1.649 | 0.9737 | 1.69 |
| ss 125 C VDDH 3.00 V VDDAO 1.08 V | pass | 1165 | 0.1866 | 0.123 | 22.31 | 0.9246 | 2.204 | 1.257 | 2.282 |
| ss 25 C VDDH 3.00 V VDDAO 1.08 V | pass | 975.9 | 0.0002317 | 0.0001634 | 18.11 | 1.104 | 1.89 | 1.103 | 1.954 |
| tt -40 C VDDH 3.30 V VDDAO 1.20 V | pass | 599.9 | 0.0002595 | 0.0001449 | 11.03 | 1.797 | 1.109 | 0.6173 | 1.149 |
| tt 125 C VDDH 3.30 V VDDAO 1.20 V | pass | 836.2 | 0.6473 | 0.4881 | 15.62 | 1.322 | 1.568 | 0.8507 | 1.634 |
| tt 25 C VDDH 3.30 V VDDAO 1.20 V | pass | 687.9 | 0.002367 | 0.001518 | 12.66 | 1.592 | 1.283 | 0.708 | 1.336 |
| ff -40 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.5964 | 1.121 |
| ff -40 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.5051 | 1.022 |
| ff -40 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.5915 | 1.037 |
| ff 125 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.8336 | 1.617 |
| ff 125 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.7084 | 1.488 |
| ff 125 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.8159 | 1.474 |
| ff 25 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.6904 | 1.315 |
| ff 25 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.5801 | 1.195 |
| ff 25 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.683 | 1.214 |
| fs -40 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.699 | 1.29 |
| fs -40 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.5935 | 1.181 |
| fs -40 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.6865 | 1.18 |
| fs -40 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.5453 | 1.029 |
| fs 125 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.9622 | 1.83 |
| fs 125 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.8209 | 1.688 |
| fs 125 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.9341 | 1.654 |
| fs 125 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.7466 | 1.455 |
| fs 25 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.8053 | 1.505 |
| fs 25 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.6789 | 1.371 |
| fs 25 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.7888 | 1.374 |
| fs 25 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.6201 | 1.186 |
| sf -40 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.816 | 1.46 |
| sf -40 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.5964 | 1.186 |
| sf -40 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.8921 | 1.502 |
| sf -40 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.562 | 1.054 |
| sf 125 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.079 | 2.006 |
| sf 125 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.8247 | 1.7 |
| sf 125 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.137 | 1.98 |
| sf 125 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.7675 | 1.489 |
| sf 25 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.9323 | 1.703 |
| sf 25 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.6827 | 1.381 |
| sf 25 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.012 | 1.746 |
| sf 25 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.6395 | 1.218 |
| ss -40 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.71 | 1.384 |
| ss -40 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.045 | 1.685 |
| ss -40 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.6676 | 1.228 |
| ss 125 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.9659 | 1.948 |
| ss 125 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.307 | 2.202 |
| ss 125 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.8981 | 1.704 |
| ss 25 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.8083 | 1.601 |
| ss 25 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.177 | 1.945 |
| ss 25 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.7558 | 1.409 |
| tt -40 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.7388 | 1.341 |
| tt -40 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.5907 | 1.178 |
| tt -40 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.757 | 1.281 |
| tt -40 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.5477 | 1.033 |
| tt 125 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.005 | 1.89 |
| tt 125 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.8187 | 1.688 |
| tt 125 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.01 | 1.766 |
| tt 125 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.7511 | 1.463 |
| tt 25 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.8502 | 1.568 |
| tt 25 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.6766 | 1.37 |
| tt 25 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.8681 | 1.496 |
| tt 25 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.6237 | 1.193 |

## HEADER_HV_X8

16 fingers; rated current I_R = 320 uA; wake-up load 8 pF in parallel with 10.31 kohm (I_R at 3.3 V); SLEEP edges 50 ps (0-100 %), ACK load 10 fF. SLEEP takes 1.2 V (VDDAO) or 3.3 V (the ACK of the header before).

| condition | function | ron (ohm) | leak_off (nA) | leak_on (nA) | wake (ns) | inrush (mA) | ack (ns) | d_rise (ns) | d_fall (ns) |
|---|---|---|---|---|---|---|---|---|---|
| ff -40 C VDDH 3.60 V VDDAO 1.32 V | pass | 220.4 | 0.0242 | 0.00676 | 8.396 | 4.731 | 0.9645 | 0.5911 | 1.02 |
| ff 125 C VDDH 3.60 V VDDAO 1.32 V | pass | 317.5 | 4.506 | 2.281 | 11.89 | 3.571 | 1.377 | 0.8159 | 1.456 |
| ff 25 C VDDH 3.60 V VDDAO 1.32 V | pass | 256.1 | 0.0737 | 0.02411 | 9.608 | 4.257 | 1.114 | 0.6724 | 1.179 |
| ss -40 C VDDH 3.00 V VDDAO 1.08 V | pass | 430.7 | 8.19e-05 | 4.214e-05 | 15.9 | 2.326 | 1.799 | 1.175 | 1.862 |
| ss 125 C VDDH 3.00 V VDDAO 1.08 V | pass | 582.5 | 0.3275 | 0.123 | 22.55 | 1.771 | 2.407 | 1.53 | 2.513 |
| ss 25 C VDDH 3.00 V VDDAO 1.08 V | pass | 488 | 0.0003745 | 0.0001633 | 18.3 | 2.085 | 2.058 | 1.331 | 2.147 |
| tt -40 C VDDH 3.30 V VDDAO 1.20 V | pass | 299.9 | 0.0004429 | 0.0001451 | 11.17 | 3.399 | 1.235 | 0.7721 | 1.294 |
| tt 125 C VDDH 3.30 V VDDAO 1.20 V | pass | 418.1 | 1.113 | 0.4881 | 15.83 | 2.563 | 1.739 | 1.062 | 1.829 |
| tt 25 C VDDH 3.30 V VDDAO 1.20 V | pass | 344 | 0.004124 | 0.001518 | 12.83 | 3.044 | 1.424 | 0.8833 | 1.499 |
| ff -40 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.7425 | 1.259 |
| ff -40 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.6511 | 1.161 |
| ff -40 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.715 | 1.163 |
| ff 125 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.037 | 1.809 |
| ff 125 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.9111 | 1.68 |
| ff 125 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.9851 | 1.644 |
| ff 25 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.8571 | 1.472 |
| ff 25 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.7465 | 1.352 |
| ff 25 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.8225 | 1.355 |
| fs -40 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.8756 | 1.437 |
| fs -40 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.77 | 1.328 |
| fs -40 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.8368 | 1.315 |
| fs -40 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.6974 | 1.163 |
| fs 125 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.204 | 2.033 |
| fs 125 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.062 | 1.892 |
| fs 125 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.137 | 1.834 |
| fs 125 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.9513 | 1.635 |
| fs 25 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.006 | 1.672 |
| fs 25 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.8793 | 1.538 |
| fs 25 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.9582 | 1.524 |
| fs 25 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.7911 | 1.336 |
| sf -40 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.9784 | 1.62 |
| sf -40 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.7595 | 1.346 |
| sf -40 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.03 | 1.648 |
| sf -40 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.7004 | 1.199 |
| sf 125 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.303 | 2.223 |
| sf 125 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.049 | 1.917 |
| sf 125 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.325 | 2.171 |
| sf 125 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.9549 | 1.681 |
| sf 25 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.118 | 1.882 |
| sf 25 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.868 | 1.561 |
| sf 25 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.168 | 1.908 |
| sf 25 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.795 | 1.38 |
| ss -40 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.9124 | 1.557 |
| ss -40 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.218 | 1.841 |
| ss -40 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.8433 | 1.384 |
| ss 125 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.239 | 2.179 |
| ss 125 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.539 | 2.406 |
| ss 125 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.132 | 1.908 |
| ss 25 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.037 | 1.794 |
| ss 25 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.372 | 2.118 |
| ss 25 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.9526 | 1.583 |
| tt -40 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.9079 | 1.494 |
| tt -40 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.7601 | 1.33 |
| tt -40 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.8993 | 1.42 |
| tt -40 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.6922 | 1.172 |
| tt 125 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.238 | 2.099 |
| tt 125 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.051 | 1.897 |
| tt 125 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.204 | 1.951 |
| tt 125 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.9464 | 1.648 |
| tt 25 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.043 | 1.741 |
| tt 25 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.869 | 1.542 |
| tt 25 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.029 | 1.651 |
| tt 25 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.7862 | 1.348 |

## HEADER_HV_X16

32 fingers; rated current I_R = 640 uA; wake-up load 16 pF in parallel with 5.156 kohm (I_R at 3.3 V); SLEEP edges 50 ps (0-100 %), ACK load 10 fF. SLEEP takes 1.2 V (VDDAO) or 3.3 V (the ACK of the header before).

| condition | function | ron (ohm) | leak_off (nA) | leak_on (nA) | wake (ns) | inrush (mA) | ack (ns) | d_rise (ns) | d_fall (ns) |
|---|---|---|---|---|---|---|---|---|---|
| ff -40 C VDDH 3.60 V VDDAO 1.32 V | pass | 110.2 | 0.04567 | 0.00676 | 8.628 | 9.353 | 1.154 | 0.8213 | 1.234 |
| ff 125 C VDDH 3.60 V VDDAO 1.32 V | pass | 158.8 | 8.147 | 2.281 | 12.22 | 7.033 | 1.628 | 1.128 | 1.737 |
| ff 25 C VDDH 3.60 V VDDAO 1.32 V | pass | 128 | 0.1379 | 0.02411 | 9.876 | 8.402 | 1.324 | 0.931 | 1.415 |
| ss -40 C VDDH 3.00 V VDDAO 1.08 V | pass | 215.3 | 0.0001307 | 4.215e-05 | 16.22 | 4.614 | 2.056 | 1.544 | 2.142 |
| ss 125 C VDDH 3.00 V VDDAO 1.08 V | pass | 291.3 | 0.6091 | 0.123 | 22.99 | 3.502 | 2.75 | 2.03 | 2.885 |
| ss 25 C VDDH 3.00 V VDDAO 1.08 V | pass | 244 | 0.000661 | 0.0001635 | 18.66 | 4.13 | 2.346 | 1.749 | 2.459 |
| tt -40 C VDDH 3.30 V VDDAO 1.20 V | pass | 150 | 0.0008106 | 0.0001451 | 11.44 | 6.731 | 1.451 | 1.057 | 1.534 |
| tt 125 C VDDH 3.30 V VDDAO 1.20 V | pass | 209 | 2.044 | 0.4881 | 16.21 | 5.058 | 2.027 | 1.451 | 2.149 |
| tt 25 C VDDH 3.30 V VDDAO 1.20 V | pass | 172 | 0.00764 | 0.001518 | 13.13 | 6.018 | 1.664 | 1.205 | 1.766 |
| ff -40 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.01 | 1.488 |
| ff -40 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.9189 | 1.39 |
| ff -40 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 0.9438 | 1.377 |
| ff 125 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.409 | 2.123 |
| ff 125 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.283 | 1.994 |
| ff 125 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.296 | 1.925 |
| ff 25 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.163 | 1.731 |
| ff 25 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.052 | 1.61 |
| ff 25 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.08 | 1.592 |
| fs -40 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.199 | 1.677 |
| fs -40 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.093 | 1.568 |
| fs -40 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.115 | 1.539 |
| fs -40 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.9772 | 1.387 |
| fs 125 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.646 | 2.362 |
| fs 125 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.504 | 2.22 |
| fs 125 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.511 | 2.129 |
| fs 125 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.327 | 1.93 |
| fs 25 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.373 | 1.943 |
| fs 25 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.246 | 1.808 |
| fs 25 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.271 | 1.772 |
| fs 25 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.105 | 1.585 |
| sf -40 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.277 | 1.885 |
| sf -40 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.059 | 1.61 |
| sf -40 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.28 | 1.894 |
| sf -40 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.9563 | 1.446 |
| sf 125 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.715 | 2.577 |
| sf 125 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.461 | 2.271 |
| sf 125 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.666 | 2.489 |
| sf 125 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.3 | 1.999 |
| sf 25 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.457 | 2.178 |
| sf 25 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.208 | 1.856 |
| sf 25 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.45 | 2.178 |
| sf 25 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.082 | 1.651 |
| ss -40 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.283 | 1.836 |
| ss -40 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.536 | 2.102 |
| ss -40 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.168 | 1.645 |
| ss 125 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.739 | 2.551 |
| ss 125 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.964 | 2.742 |
| ss 125 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.563 | 2.243 |
| ss 25 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.456 | 2.105 |
| ss 25 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.729 | 2.404 |
| ss 25 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.316 | 1.869 |
| tt -40 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.218 | 1.744 |
| tt -40 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.07 | 1.581 |
| tt -40 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.163 | 1.654 |
| tt -40 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 0.9586 | 1.405 |
| tt 125 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.664 | 2.439 |
| tt 125 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.477 | 2.237 |
| tt 125 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.56 | 2.256 |
| tt 125 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.305 | 1.953 |
| tt 25 C VDDH 3.00 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.395 | 2.023 |
| tt 25 C VDDH 3.00 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.222 | 1.823 |
| tt 25 C VDDH 3.60 V VDDAO 1.08 V | pass | - | - | - | - | - | - | 1.325 | 1.909 |
| tt 25 C VDDH 3.60 V VDDAO 1.32 V | pass | - | - | - | - | - | - | 1.085 | 1.606 |
