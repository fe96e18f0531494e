* TERM50: on-chip 50 ohm termination of a PECL line to VDD-2 V (pin VT), 12 rppd fingers in parallel.
* Hand-written schematic netlist (swpecl). rppd (p+ poly, salicide blocked): see doc/pecltx_design.md.
* 12 x 5 um of width keeps the 21 mA of a high level at 0.35 mA per um of resistor width.
.SUBCKT TERM50 P VT VSS
*.PININFO P:B VT:B VSS:G
R0 P VT VSS rppd w=5u l=11.3u m=1
R1 P VT VSS rppd w=5u l=11.3u m=1
R2 P VT VSS rppd w=5u l=11.3u m=1
R3 P VT VSS rppd w=5u l=11.3u m=1
R4 P VT VSS rppd w=5u l=11.3u m=1
R5 P VT VSS rppd w=5u l=11.3u m=1
R6 P VT VSS rppd w=5u l=11.3u m=1
R7 P VT VSS rppd w=5u l=11.3u m=1
R8 P VT VSS rppd w=5u l=11.3u m=1
R9 P VT VSS rppd w=5u l=11.3u m=1
R10 P VT VSS rppd w=5u l=11.3u m=1
R11 P VT VSS rppd w=5u l=11.3u m=1
.ENDS TERM50
