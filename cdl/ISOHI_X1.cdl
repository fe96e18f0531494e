* ISOHI_X1: isolation, output forced 1 while ISO = 1: Y = A | ISO, on VDDAO.
* NOR(A, ISO) then an inverter: with ISO = 1 the NOR's PMOS stack is open, so a floating A
* (its domain off) draws no current and cannot move Y.
* Hand-written schematic netlist (swpecl). Bodies: VPB = NWell tie ring, VNB = substrate tie ring.
.SUBCKT ISOHI_X1 A ISO Y VDDAO VDD VSS VPB VNB
*.PININFO A:I ISO:I Y:O VDDAO:P VDD:P VSS:G VPB:P VNB:G
MN0 N1 ISO VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN1 N1 A VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP0 nr ISO VDDAO VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP1 N1 A nr VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN2 Y N1 VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP2 Y N1 VDDAO VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
.ENDS ISOHI_X1
