* HEADER_HV_X4: 3.3 V power-switch header, 8 sg13_hv_pmos fingers VDDH -> VDDH_SW (HV row).
* SLEEP (1.2 V, or a 3.3 V ACK) through the LSHV_X1 core to X; G = !X drives the switch gates
* (SLEEP = 1: G = VDDH, off); ACK = G buffered on VDDH.
.SUBCKT HEADER_HV_X4 SLEEP ACK VDDH_SW VDDH VDDAO VDD VSS
*.PININFO SLEEP:I ACK:O VDDH_SW:P VDDH:P VDDAO:P VDD:P VSS:G
MN1 X SLEEP VSS VSS sg13_hv_nmos w=0.44u l=0.45u ng=1 m=8
MN2 Y VDDAO SLEEP VSS sg13_hv_nmos w=0.44u l=0.45u ng=1 m=8
MP1A P1A Y VDDH VDDH sg13_hv_pmos w=0.76u l=0.58u ng=1 m=1
MP1B X Y P1A VDDH sg13_hv_pmos w=0.76u l=0.58u ng=1 m=1
MP2A P2A X VDDH VDDH sg13_hv_pmos w=0.76u l=0.58u ng=1 m=1
MP2B Y X P2A VDDH sg13_hv_pmos w=0.76u l=0.58u ng=1 m=1
MND G X VSS VSS sg13_hv_nmos w=0.44u l=0.45u ng=1 m=1
MPD G X VDDH VDDH sg13_hv_pmos w=0.76u l=0.40u ng=1 m=1
MSW VDDH_SW G VDDH VDDH sg13_hv_pmos w=0.76u l=0.40u ng=1 m=8
MNA GB G VSS VSS sg13_hv_nmos w=0.44u l=0.45u ng=1 m=1
MPA GB G VDDH VDDH sg13_hv_pmos w=0.76u l=0.40u ng=1 m=1
MNK ACK GB VSS VSS sg13_hv_nmos w=0.44u l=0.45u ng=1 m=3
MPK ACK GB VDDH VDDH sg13_hv_pmos w=0.76u l=0.40u ng=1 m=3
.ENDS HEADER_HV_X4
