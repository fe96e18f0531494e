* BIASREP: DC biasing of the PECL transmitter (Boni, Fig. 8) with its on-chip references.
* Hand-written schematic netlist (swpecl); sizes and their reasons in doc/pecltx_design.md.
* PECLREF: current-mode (Banba) bandgap on pnpMPA whose current, mirrored into an rppd string
* hanging from VDD, gives VDD-referenced V_OH_REF, V_CM_REF, V_OL_REF and V_T = VDD-2 V.
.SUBCKT PECLREF VDD VSS VOHR VCMR VOLR VTR NB
*.PININFO VDD:P VSS:G VOHR:O VCMR:O VOLR:O VTR:O NB:O
* bandgap core: currents into Q1 || R2 and R1 + 8 Q1 || R2; MPA is 2.5 % wider than MPB so that,
* below the diodes' turn-on (both nodes on R2 alone), VA > VB drives the loop up, not into a
* zero-gain region where start-up cannot tell the state from the operating one
MPA VA PG VDD VDD sg13_hv_pmos w=16.4u l=4u ng=2 m=1
MPB VB PG VDD VDD sg13_hv_pmos w=16u l=4u ng=2 m=1
MPC NB PG VDD VDD sg13_hv_pmos w=32u l=4u ng=4 m=1
Q1 VSS VSS VA pnpMPA a=2p p=6u
QB0 VSS VSS QE pnpMPA a=2p p=6u
QB1 VSS VSS QE pnpMPA a=2p p=6u
QB2 VSS VSS QE pnpMPA a=2p p=6u
QB3 VSS VSS QE pnpMPA a=2p p=6u
QB4 VSS VSS QE pnpMPA a=2p p=6u
QB5 VSS VSS QE pnpMPA a=2p p=6u
QB6 VSS VSS QE pnpMPA a=2p p=6u
QB7 VSS VSS QE pnpMPA a=2p p=6u
RR1 VB QE VSS rppd w=1u l=23.5u m=1
RA0 VA RA1 VSS rppd w=1u l=34.7u m=1
RA1 RA1 RA2 VSS rppd w=1u l=34.7u m=1
RA2 RA2 RA3 VSS rppd w=1u l=34.7u m=1
RA3 RA3 RA4 VSS rppd w=1u l=34.7u m=1
RA4 RA4 VSS VSS rppd w=1u l=34.7u m=1
RB0 VB RB1 VSS rppd w=1u l=34.7u m=1
RB1 RB1 RB2 VSS rppd w=1u l=34.7u m=1
RB2 RB2 RB3 VSS rppd w=1u l=34.7u m=1
RB3 RB3 RB4 VSS rppd w=1u l=34.7u m=1
RB4 RB4 VSS VSS rppd w=1u l=34.7u m=1
* error amplifier: p-MOS input stage (self-biased from PG), n-MOS common source MX into the
* diode MPD that sets PG; VA on the stage's diode side, so VA > VB raises the current
MPD PG PG VDD VDD sg13_hv_pmos w=16u l=4u ng=2 m=1
MX PG O1 VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
MOT OT PG VDD VDD sg13_hv_pmos w=16u l=4u ng=2 m=1
MO1 OD VA OT OT sg13_hv_pmos w=40u l=2u ng=4 m=1
MO2 O1 VB OT OT sg13_hv_pmos w=40u l=2u ng=4 m=1
MO3 OD OD VSS VSS sg13_hv_nmos w=20u l=4u ng=2 m=1
MO4 O1 OD VSS VSS sg13_hv_nmos w=20u l=4u ng=2 m=1
MOC VSS O1 VSS VSS sg13_hv_nmos w=20u l=10u ng=2 m=6
* start-up: X stays high (MS3 pulls PG down) until VA reaches a diode drop
MS1 X VSS VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
MS2 X VA VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
MS3 PG X VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1
* output: NB diode, mirror into the string
MND NB NB VSS VSS sg13_hv_nmos w=50u l=8u ng=5 m=1
MNS VTR NB VSS VSS sg13_hv_nmos w=90u l=8u ng=9 m=1
RS1 VDD VOHR VSS rppd w=1u l=37.62u m=1
RS2 VOHR VCMR VSS rppd w=1u l=14.89u m=1
RS3 VCMR VOLR VSS rppd w=1u l=14.89u m=1
RS4 VOLR VTR VSS rppd w=1u l=11.06u m=1
.ENDS PECLREF

* BIASREP: 10x scaled replica (one half-circuit high, one low, each into R_TR to V_T),
* OP1 sets VCH (gate of M5) from V_OH_REF, OP2 sets VCL (gate of M8, and through M8M/M6D
* VCLP, gate of M6) from V_OL_REF; M6R keeps I_S/10 out of M5R. VBN, VBP bias every source.
.SUBCKT BIASREP VDD VSS VCH VCL VCLP VBN VBP VCMR
*.PININFO VDD:P VSS:G VCH:O VCL:O VCLP:O VBN:O VBP:O VCMR:O
XREF VDD VSS VOHR VCMR VOLR VTR NB PECLREF
* bias lines: 4 fingers at 25 uA each in both diodes
MB0 VBP NB VSS VSS sg13_hv_nmos w=90u l=8u ng=9 m=1
MBPD VBP VBP VDD VDD sg13_hv_pmos w=16u l=0.5u ng=4 m=1
MB1 VBN VBP VDD VDD sg13_hv_pmos w=16u l=0.5u ng=4 m=1
MBND VBN VBN VSS VSS sg13_hv_nmos w=16u l=0.5u ng=4 m=1
* V_T buffer: p-MOS input amplifier, n-MOS sink; + input VT on the mirror's diode side
MT0 TT VBP VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2 m=1
MT1 TD VT TT VDD sg13_hv_pmos w=20u l=2u ng=2 m=1
MT2 TG VTR TT VDD sg13_hv_pmos w=20u l=2u ng=2 m=1
MT3 TD TD VSS VSS sg13_hv_nmos w=8u l=4u ng=1 m=1
MT4 TG TD VSS VSS sg13_hv_nmos w=8u l=4u ng=1 m=1
MTS VT TG VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
MTC VSS TG VSS VSS sg13_hv_nmos w=20u l=5u ng=2 m=1
* replica of the differential stage (M1R on, M2R off)
MR5 HR VCH VDD VDD sg13_hv_pmos w=40u l=0.4u ng=4 m=1
MR6 HR VCLP VDD VDD sg13_hv_pmos w=8u l=1u ng=2 m=1
RRLA HR DAR VSS rppd w=1u l=7.04u m=1
RRLB HR DBR VSS rppd w=1u l=7.04u m=1
MR1 DAR VDD TR VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
MR2 DBR VSS TR VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
MR10 TR VBN VSS VSS sg13_hv_nmos w=32u l=0.5u ng=8 m=1
MR8 TR VCL VSS VSS sg13_hv_nmos w=8u l=1u ng=2 m=1
* high half-circuit: follower, p-MOS output follower, I3/10 + I4/10 (switch on), R_TR
MR3A VDD DBR SAR VSS sg13_hv_nmos w=8u l=0.45u ng=1 m=1
MR11A SAR VBN VSS VSS sg13_hv_nmos w=32u l=0.5u ng=8 m=1
MR4A VSS SAR VOHP VOHP sg13_hv_pmos w=200u l=0.4u ng=20 m=1
MR9A VOHP VBP VDD VDD sg13_hv_pmos w=236u l=0.5u ng=59 m=1
MR7T T7R VBP VDD VDD sg13_hv_pmos w=244u l=0.5u ng=61 m=1
MR7A VOHP VSS T7R VDD sg13_hv_pmos w=10u l=0.4u ng=1 m=1
XRTRH VOHP VT VSS R_TR
* low half-circuit: I3/10 only (switch off)
MR3B VDD DAR SBR VSS sg13_hv_nmos w=8u l=0.45u ng=1 m=1
MR11B SBR VBN VSS VSS sg13_hv_nmos w=32u l=0.5u ng=8 m=1
MR4B VSS SBR VOLP VOLP sg13_hv_pmos w=200u l=0.4u ng=20 m=1
MR9B VOLP VBP VDD VDD sg13_hv_pmos w=236u l=0.5u ng=59 m=1
MR7B VOLP VDD T7R VDD sg13_hv_pmos w=10u l=0.4u ng=1 m=1
XRTRL VOLP VT VSS R_TR
* OP1: n-MOS input, + input VOHP on the mirror's diode side, output VCH (dominant pole)
M1T O1T VBN VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 m=1
M11 O1D VOHP O1T VSS sg13_hv_nmos w=20u l=2u ng=2 m=1
M12 VCH VOHR O1T VSS sg13_hv_nmos w=20u l=2u ng=2 m=1
M13 O1D O1D VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
M14 VCH O1D VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
MC1 VDD VCH VDD VDD sg13_hv_pmos w=20u l=5u ng=2 m=1
* OP2: p-MOS input, + input VOLP on the mirror's diode side, output VCL (dominant pole)
M2T O2T VBP VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
M21 O2D VOLP O2T VDD sg13_hv_pmos w=20u l=2u ng=2 m=1
M22 VCL VOLR O2T VDD sg13_hv_pmos w=20u l=2u ng=2 m=1
M23 O2D O2D VSS VSS sg13_hv_nmos w=8u l=4u ng=1 m=1
M24 VCL O2D VSS VSS sg13_hv_nmos w=8u l=4u ng=1 m=1
MC2 VSS VCL VSS VSS sg13_hv_nmos w=20u l=5u ng=2 m=1
* VCLP: copy of I_S/10 into the M6 diode
M8M VCLP VCL VSS VSS sg13_hv_nmos w=8u l=1u ng=2 m=1
M6D VCLP VCLP VDD VDD sg13_hv_pmos w=8u l=1u ng=2 m=1
.ENDS BIASREP
