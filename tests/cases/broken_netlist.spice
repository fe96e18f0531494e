* A netlist that is not INV_X1's: the subcircuit has another name and a dangling line.
.SUBCKT INV_Y1 A Y VDD VSS
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
+
.ENDS
