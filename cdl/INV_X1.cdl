* INV_X1: inverter, 1 finger(s) per device
* Hand-written schematic netlist (swpecl). Bodies: VPB = NWell tie ring, VNB = substrate tie ring.
.SUBCKT INV_X1 A Y VDD VSS VPB VNB
*.PININFO A:I Y:O VDD:P VSS:G VPB:P VNB:G
MN0 Y A VSS VNB sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VPB sg13_lv_pmos w=1.06u l=0.13u ng=1 m=1
.ENDS INV_X1
