* ISOLO_X1: isolation, output forced 0 while ISO = 1: Y = A & !ISO, on VDDAO.
* NAND(A, ISOB) then an inverter: with ISO = 1 the NAND's NMOS stack is open, so a floating A
* (its domain off) draws no current and cannot move Y.
* Hand-written schematic netlist (swpecl). Bodies: VPB = NWell tie ring, VNB = substrate tie ring.
.SUBCKT ISOLO_X1 A ISO Y VDDAO VDD VSS VPB VNB
*.PININFO A:I ISO:I Y:O VDDAO:P VDD:P VSS:G VPB:P VNB:G
MN0 ISOB ISO VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP0 ISOB ISO VDDAO VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN1 nd ISOB VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN2 N1 A nd VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP1 N1 ISOB VDDAO VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP2 N1 A VDDAO VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN3 Y N1 VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP3 Y N1 VDDAO VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
.ENDS ISOLO_X1
