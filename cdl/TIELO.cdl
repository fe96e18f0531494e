* TIELO: tie-low: cross-coupled pair, LO is the NMOS drain, no gate on a rail
* Hand-written schematic netlist (swpecl). Bodies: VPB = NWell tie ring, VNB = substrate tie ring.
.SUBCKT TIELO LO VDD VSS VPB VNB
*.PININFO LO:O VDD:P VSS:G VPB:P VNB:G
MN0 LO hi VSS VNB sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 hi LO VDD VPB sg13_lv_pmos w=1.06u l=0.13u ng=1 m=1
.ENDS TIELO
