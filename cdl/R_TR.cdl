* R_TR: the 500 ohm replica of the 50 ohm PECL termination, scaled 10x (Boni, Fig. 4 and 8).
* Hand-written schematic netlist (swpecl). rppd (p+ poly, salicide blocked): see doc/pecltx_design.md.
* One narrow finger (w = 0.5 um) so that each terminal holds exactly one contact.
.SUBCKT R_TR A B VSS
*.PININFO A:B B:B VSS:G
R0 A B VSS rppd w=0.5u l=0.71u m=1
.ENDS R_TR
