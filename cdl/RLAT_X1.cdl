* RLAT_X1: D latch, transparent while GATE = 1, active-low RESET_B, balloon latch on VDDAO
* Hand-written schematic netlist (swpecl). Bodies: VPB = NWell tie ring, VNB = substrate tie ring.
* SAVE = 1 copies the latch (l2 and Q) into the balloon bs/bq through two NMOS pass gates;
* RESTORE = 1 (with GATE = 0, RESET_B = 1) drives l1 from the balloon and opens the latch loop.
* The balloon is a latch of two inverters on VDDAO with long-gate (L 0.40) PMOS, as in RDFFR_X1.
.SUBCKT RLAT_X1 GATE D RESET_B SAVE RESTORE Q VDD VSS VDDAO VPB VNB
*.PININFO GATE:I D:I RESET_B:I SAVE:I RESTORE:I Q:O VDD:P VSS:G VDDAO:P VPB:P VNB:G
* enable: gb = !GATE, gi = GATE
MN0 gb GATE VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP0 gb GATE VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN1 gi gb VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP1 gi gb VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
* input: dn = !D
MN2 dn D VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP2 dn D VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
* latch: l1 = !dn while GATE = 1; l2 = !(l1 & RESET_B); l1 = !l2 while GATE = 0 and RESTORE = 0
MN3 lin0 dn VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN4 l1 gi lin0 VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP3 lip0 dn VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP4 l1 gb lip0 VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN5 lnn RESET_B VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN6 l2 l1 lnn VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP5 l2 RESET_B VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP6 l2 l1 VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN7 lfn0 l2 VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN8 lfn1 gb lfn0 VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN9 l1 rstb lfn1 VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP7 lfp0 l2 VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP8 lfp1 gi lfp0 VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP9 l1 RESTORE lfp1 VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
* restore: l1 = !bs while RESTORE = 1; rstb = !RESTORE
MN10 rdn0 bs VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN11 l1 RESTORE rdn0 VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP10 rdp0 bs VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP11 l1 rstb rdp0 VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN12 rstb RESTORE VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP12 rstb RESTORE VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
* output: Q = !l2
MN13 Q l2 VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP13 Q l2 VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
* balloon on VDDAO: bs = l2 and bq = Q written while SAVE = 1, held by the weak latch
MN14 bs SAVE l2 VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN15 bq SAVE Q VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN16 bq bs VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP16 bq bs VDDAO VPB sg13_lv_pmos w=0.80u l=0.40u ng=1 m=1
MN17 bs bq VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP17 bs bq VDDAO VPB sg13_lv_pmos w=0.80u l=0.40u ng=1 m=1
.ENDS RLAT_X1
