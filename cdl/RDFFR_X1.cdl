* RDFFR_X1: D flip-flop, rising CLK, active-low RESET_B, balloon latch on VDDAO
* Hand-written schematic netlist (swpecl). Bodies: VPB = NWell tie ring, VNB = substrate tie ring.
* SAVE = 1 copies the slave (s2 and Q) into the balloon bs/bq through two NMOS pass gates;
* RESTORE = 1 (with CLK = 0, RESET_B = 1) drives s1 from the balloon and opens the slave loop.
* The balloon is a latch of two inverters on VDDAO with long-gate (L 0.40) PMOS: the pass gates
* pull its high side down against a weak pull-up, so SAVE wins at every corner. Its NMOS keep the
* minimum length: a long thin-oxide gate leaks more (gate current grows with gate area) than the
* subthreshold current it saves.
.SUBCKT RDFFR_X1 CLK D RESET_B SAVE RESTORE Q VDD VSS VDDAO VPB VNB
*.PININFO CLK:I D:I RESET_B:I SAVE:I RESTORE:I Q:O VDD:P VSS:G VDDAO:P VPB:P VNB:G
* clock: ckb = !CLK, cki = CLK
MN0 ckb CLK VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP0 ckb CLK VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN1 cki ckb VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP1 cki ckb VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
* master: dn = !D; m1 = !dn while CLK = 0; m2 = !(m1 & RESET_B); m1 = !m2 while CLK = 1
* (RESET_B = 0 sets m2 = 1, the master's D = 0, as the slave's reset sets Q = 0)
MN2 dn D VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP2 dn D VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN3 min0 dn VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN4 m1 ckb min0 VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP3 mip0 dn VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP4 m1 cki mip0 VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN5 mnn RESET_B VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN6 m2 m1 mnn VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP5 m2 RESET_B VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP6 m2 m1 VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN7 mfn0 m2 VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN8 m1 cki mfn0 VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP7 mfp0 m2 VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP8 m1 ckb mfp0 VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
* slave: s1 = !m2 while CLK = 1; s2 = !(s1 & RESET_B); s1 = !s2 while CLK = 0 and RESTORE = 0
MN9 sin0 m2 VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN10 s1 cki sin0 VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP9 sip0 m2 VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP10 s1 ckb sip0 VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN11 snn RESET_B VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN12 s2 s1 snn VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP11 s2 RESET_B VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP12 s2 s1 VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN13 sfn0 s2 VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN14 sfn1 ckb sfn0 VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN15 s1 rstb sfn1 VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP13 sfp0 s2 VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP14 sfp1 cki sfp0 VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP15 s1 RESTORE sfp1 VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
* restore: s1 = !bs while RESTORE = 1; rstb = !RESTORE
MN16 rdn0 bs VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN17 s1 RESTORE rdn0 VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP16 rdp0 bs VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP17 s1 rstb rdp0 VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN18 rstb RESTORE VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP18 rstb RESTORE VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
* output: Q = !s2
MN19 Q s2 VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP19 Q s2 VDD VPB sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
* balloon on VDDAO: bs = s2 and bq = Q written while SAVE = 1, held by the weak latch
MN20 bs SAVE s2 VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN21 bq SAVE Q VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MN22 bq bs VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP20 bq bs VDDAO VPB sg13_lv_pmos w=0.80u l=0.40u ng=1 m=1
MN23 bs bq VSS VNB sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP21 bs bq VDDAO VPB sg13_lv_pmos w=0.80u l=0.40u ng=1 m=1
.ENDS RDFFR_X1
