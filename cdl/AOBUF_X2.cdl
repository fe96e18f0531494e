* AOBUF_X2: always-on buffer: every PMOS source on VDDAO, so it drives while VDD (the row's
* switched rail) is off. 1-finger inverter into a 2-finger inverter.
* Hand-written schematic netlist (swpecl). Bodies: VPB = NWell tie ring, VNB = substrate tie ring.
.SUBCKT AOBUF_X2 A Y VDDAO VDD VSS VPB VNB
*.PININFO A:I Y:O VDDAO:P VDD:P VSS:G VPB:P VNB:G
MN0 AN A VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP0 AN A VDDAO VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN1 Y AN VSS VNB sg13_lv_nmos w=0.96u l=0.13u ng=2 m=1
MP1 Y AN VDDAO VPB sg13_lv_pmos w=1.60u l=0.13u ng=2 m=1
.ENDS AOBUF_X2
