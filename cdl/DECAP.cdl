* DECAP: decoupling capacitor: the tie pair with 4 fingers, gates on the held nodes
* Hand-written schematic netlist (swpecl). Bodies: VPB = NWell tie ring, VNB = substrate tie ring.
.SUBCKT DECAP VDD VSS VPB VNB
*.PININFO VDD:P VSS:G VPB:P VNB:G
MN0 lo hi VSS VNB sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP0 hi lo VDD VPB sg13_lv_pmos w=4.24u l=0.13u ng=4 m=1
.ENDS DECAP
