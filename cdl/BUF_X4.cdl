* BUF_X4: buffer: a 2-finger inverter driving a 4-finger inverter
* Hand-written schematic netlist (swpecl). Bodies: VPB = NWell tie ring, VNB = substrate tie ring.
.SUBCKT BUF_X4 A Y VDD VSS VPB VNB
*.PININFO A:I Y:O VDD:P VSS:G VPB:P VNB:G
MN0 nA A VSS VNB sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP0 nA A VDD VPB sg13_lv_pmos w=2.12u l=0.13u ng=2 m=1
MN1 Y nA VSS VNB sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP1 Y nA VDD VPB sg13_lv_pmos w=4.24u l=0.13u ng=4 m=1
.ENDS BUF_X4
