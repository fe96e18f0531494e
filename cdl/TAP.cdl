* TAP: well tap: contacts on the rail legs tie the tie rings (the row's VPB/VNB) to VDD/VSS
* Hand-written schematic netlist (swpecl). No devices; LVS in a row (swpecl.signoff.abut).
.SUBCKT TAP VDD VSS
*.PININFO VDD:P VSS:G
.ENDS TAP
