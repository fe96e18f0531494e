* LSHV_X1: 1.2 V -> 3.3 V level shifter (HV row: every device sg13_hv_*, NWell = VDDH).
* N1 pulls X low while A is high; the common-gate N2 (gate VDDAO) pulls Y low while A is low;
* the cross-coupled PMOS (2 long fingers in series each) restore the other side. Z = A on VDDH.
.SUBCKT LSHV_X1 A Z VDDH VDDAO VDD VSS
*.PININFO A:I Z:O VDDH:P VDDAO:P VDD:P VSS:G
MN1 X A VSS VSS sg13_hv_nmos w=0.44u l=0.45u ng=1 m=8
MN2 Y VDDAO A VSS sg13_hv_nmos w=0.44u l=0.45u ng=1 m=8
MP1A P1A Y VDDH VDDH sg13_hv_pmos w=0.76u l=0.58u ng=1 m=1
MP1B X Y P1A VDDH sg13_hv_pmos w=0.76u l=0.58u ng=1 m=1
MP2A P2A X VDDH VDDH sg13_hv_pmos w=0.76u l=0.58u ng=1 m=1
MP2B Y X P2A VDDH sg13_hv_pmos w=0.76u l=0.58u ng=1 m=1
MN3 Z X VSS VSS sg13_hv_nmos w=0.44u l=0.45u ng=1 m=3
MP3 Z X VDDH VDDH sg13_hv_pmos w=0.76u l=0.40u ng=1 m=3
.ENDS LSHV_X1
