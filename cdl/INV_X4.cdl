* INV_X4: inverter, 4 finger(s) per device
* Hand-written schematic netlist (swpecl). Bodies: VPB = NWell tie ring, VNB = substrate tie ring.
.SUBCKT INV_X4 A Y VDD VSS VPB VNB
*.PININFO A:I Y:O VDD:P VSS:G VPB:P VNB:G
MN0 Y A VSS VNB sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP0 Y A VDD VPB sg13_lv_pmos w=4.24u l=0.13u ng=4 m=1
.ENDS INV_X4
