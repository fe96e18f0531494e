* PECLTX: PECL 100K transmitter (Boni, Fig. 5 and 6) for VDD = 3.0-3.6 V, sg13_hv devices.
* Hand-written schematic netlist (swpecl); sizes and their reasons in doc/pecltx_design.md.
* Devices marked (x10) are 10 copies (m=10) of their BIASREP replica, so that VCH, VCL, VCLP,
* VBN and VBP set 10x the replica's currents. INP/INN: complementary CMOS data (0/VDD).
* ENPUL: pulsers BP/BN on. ENCL: correction loop on (OP3 drives M5D, M5 off).
.SUBCKT PECLTX INP INN ENPUL ENCL VCH VCL VCLP VBN VBP VCMR OUTP OUTN VDD VSS
*.PININFO INP:I INN:I ENPUL:I ENCL:I VCH:I VCL:I VCLP:I VBN:I VBP:I VCMR:I OUTP:O OUTN:O VDD:P VSS:G
* input buffers: P2/N2 follow INP/INN, NP3/NN3 (inverted, strong) drive M2/M7A and M1/M7B
MI1N NP1 INP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MI1P NP1 INP VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MI2N P2 NP1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1
MI2P P2 NP1 VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1 m=1
MI3N NP3 P2 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1
MI3P NP3 P2 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2 m=1
MJ1N NN1 INN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MJ1P NN1 INN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MJ2N N2 NN1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1
MJ2P N2 NN1 VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1 m=1
MJ3N NN3 N2 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1
MJ3P NN3 N2 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2 m=1
* differential stage: M5 (x10) / M5D at the head, M6 (x10) feeds I_S, M10 (x10) I_1, M8 (x10) I_S
M5 H G5 VDD VDD sg13_hv_pmos w=40u l=0.4u ng=4 m=10
M5D H G5D VDD VDD sg13_hv_pmos w=40u l=0.4u ng=4 m=20
M6 H VCLP VDD VDD sg13_hv_pmos w=8u l=1u ng=2 m=10
RLA H DA VSS rppd w=1u l=7.04u m=10
RLB H DB VSS rppd w=1u l=7.04u m=10
M1 DA NN3 T VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=10
M2 DB NP3 T VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=10
M10 T VBN VSS VSS sg13_hv_nmos w=32u l=0.5u ng=8 m=10
M8 T VCL VSS VSS sg13_hv_nmos w=8u l=1u ng=2 m=10
* OUTP: follower M3A (x10), p-MOS output follower M4A (x10), I3 (M9A, x10)
M3A VDD DB SA VSS sg13_hv_nmos w=8u l=0.45u ng=1 m=10
M11A SA VBN VSS VSS sg13_hv_nmos w=32u l=0.5u ng=8 m=10
M4A VSS SA OUTP OUTP sg13_hv_pmos w=200u l=0.4u ng=20 m=10
M9A OUTP VBP VDD VDD sg13_hv_pmos w=236u l=0.5u ng=59 m=10
* OUTN
M3B VDD DA SB VSS sg13_hv_nmos w=8u l=0.45u ng=1 m=10
M11B SB VBN VSS VSS sg13_hv_nmos w=32u l=0.5u ng=8 m=10
M4B VSS SB OUTN OUTN sg13_hv_pmos w=200u l=0.4u ng=20 m=10
M9B OUTN VBP VDD VDD sg13_hv_pmos w=236u l=0.5u ng=59 m=10
* I4 (M7T, x10) steered by M7A/M7B to the output that is high
M7T T7 VBP VDD VDD sg13_hv_pmos w=244u l=0.5u ng=61 m=10
M7A OUTP NP3 T7 VDD sg13_hv_pmos w=10u l=0.4u ng=1 m=10
M7B OUTN NN3 T7 VDD sg13_hv_pmos w=10u l=0.4u ng=1 m=10
* bias-line decoupling
MCBP VDD VBP VDD VDD sg13_hv_pmos w=20u l=5u ng=2 m=4
MCBN VSS VBN VSS VSS sg13_hv_nmos w=20u l=5u ng=2 m=4
* correction loop (Fig. 5, dashed): RC1/RC2 sense the output common mode, OP3 drives M5D
MEN1N ENCLB ENCL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MEN1P ENCLB ENCL VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MTGN G5 ENCLB VCH VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MTGP G5 ENCL VCH VDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1
MPU5 G5 ENCLB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MPU5D G5D ENCL VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
RC1 OUTP CM VSS rppd w=0.5u l=19.2u m=1
RC2 OUTN CM VSS rppd w=0.5u l=19.2u m=1
M3S O3S ENCL VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
M3T O3T VBN O3S VSS sg13_hv_nmos w=4u l=0.5u ng=1 m=1
M31 O3D CM O3T VSS sg13_hv_nmos w=20u l=2u ng=2 m=1
M32 G5D VCMR O3T VSS sg13_hv_nmos w=20u l=2u ng=2 m=1
M33 O3D O3D VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
M34 G5D O3D VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
MC3 VDD G5D VDD VDD sg13_hv_pmos w=20u l=5u ng=2 m=4
* pulsers (Fig. 6, as gates): a pulse as long as three inverter delays after each edge
MENPN ENPULB ENPUL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MENPP ENPULB ENPUL VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
* OUTP side: YP = P2 delayed and inverted
MDP1N DP1 P2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MDP1P DP1 P2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MDP2N DP2 DP1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MDP2P DP2 DP1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MDP3N YP DP2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MDP3P YP DP2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
* BP (OUTP rising): NAND3(P2, YP, ENPUL), two inverters, p-MOS MBPA to VDD
MBPA1 BPA1 P2 BPA2 VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1
MBPA2 BPA2 YP BPA3 VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1
MBPA3 BPA3 ENPUL VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1
MBPA4 BPA1 P2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MBPA5 BPA1 YP VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MBPA6 BPA1 ENPUL VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MBPA7N BPA4 BPA1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MBPA7P BPA4 BPA1 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1
MBPA8N BPAG BPA4 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 m=1
MBPA8P BPAG BPA4 VDD VDD sg13_hv_pmos w=12u l=0.4u ng=2 m=1
MBPA OUTP BPAG VDD VDD sg13_hv_pmos w=80u l=0.4u ng=8 m=1
* BN (OUTP falling): NOR3(P2, YP, ENPULB), two inverters, n-MOS MBNA to VSS
MBNA1 BNA1 P2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MBNA2 BNA1 YP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MBNA3 BNA1 ENPULB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MBNA4 BNA1 P2 BNA2 VDD sg13_hv_pmos w=6u l=0.4u ng=1 m=1
MBNA5 BNA2 YP BNA3 VDD sg13_hv_pmos w=6u l=0.4u ng=1 m=1
MBNA6 BNA3 ENPULB VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1 m=1
MBNA7N BNA4 BNA1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MBNA7P BNA4 BNA1 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1
MBNA8N BNAG BNA4 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 m=1
MBNA8P BNAG BNA4 VDD VDD sg13_hv_pmos w=12u l=0.4u ng=2 m=1
MBNA OUTP BNAG VSS VSS sg13_hv_nmos w=60u l=0.45u ng=6 m=1
* OUTN side: YN = N2 delayed and inverted
MDN1N DN1 N2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MDN1P DN1 N2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MDN2N DN2 DN1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MDN2P DN2 DN1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MDN3N YN DN2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MDN3P YN DN2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MBPB1 BPB1 N2 BPB2 VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1
MBPB2 BPB2 YN BPB3 VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1
MBPB3 BPB3 ENPUL VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1
MBPB4 BPB1 N2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MBPB5 BPB1 YN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MBPB6 BPB1 ENPUL VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MBPB7N BPB4 BPB1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MBPB7P BPB4 BPB1 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1
MBPB8N BPBG BPB4 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 m=1
MBPB8P BPBG BPB4 VDD VDD sg13_hv_pmos w=12u l=0.4u ng=2 m=1
MBPB OUTN BPBG VDD VDD sg13_hv_pmos w=80u l=0.4u ng=8 m=1
MBNB1 BNB1 N2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MBNB2 BNB1 YN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MBNB3 BNB1 ENPULB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MBNB4 BNB1 N2 BNB2 VDD sg13_hv_pmos w=6u l=0.4u ng=1 m=1
MBNB5 BNB2 YN BNB3 VDD sg13_hv_pmos w=6u l=0.4u ng=1 m=1
MBNB6 BNB3 ENPULB VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1 m=1
MBNB7N BNB4 BNB1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MBNB7P BNB4 BNB1 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1
MBNB8N BNBG BNB4 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 m=1
MBNB8P BNBG BNB4 VDD VDD sg13_hv_pmos w=12u l=0.4u ng=2 m=1
MBNB OUTN BNBG VSS VSS sg13_hv_nmos w=60u l=0.45u ng=6 m=1
.ENDS PECLTX
