* INV_X2: inverter, 2 finger(s) per device
* Hand-written schematic netlist (swpecl). Bodies: VPB = NWell tie ring, VNB = substrate tie ring.
.SUBCKT INV_X2 A Y VDD VSS VPB VNB
*.PININFO A:I Y:O VDD:P VSS:G VPB:P VNB:G
MN0 Y A VSS VNB sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP0 Y A VDD VPB sg13_lv_pmos w=2.12u l=0.13u ng=2 m=1
.ENDS INV_X2
