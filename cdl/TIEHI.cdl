* TIEHI: tie-high: cross-coupled pair, HI is the PMOS drain, no gate on a rail
* Hand-written schematic netlist (swpecl). Bodies: VPB = NWell tie ring, VNB = substrate tie ring.
.SUBCKT TIEHI HI VDD VSS VPB VNB
*.PININFO HI:O VDD:P VSS:G VPB:P VNB:G
MN0 lo HI VSS VNB sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 HI lo VDD VPB sg13_lv_pmos w=1.06u l=0.13u ng=1 m=1
.ENDS TIEHI
