* PECLRX: 100K PECL receiver, complementary-differential input stage (Boni, JSSC 2001, Fig. 11)
* Hand-written schematic netlist (swpecl); sizing and reasoning in doc/peclrx_design.md.
* 3.3 V core (VDDH) on sg13_hv devices; EN, SE and Y are 1.2 V (VDD) logic pins.
* EN = 0: every bias current off, Y = 0.  SE = 1: INN is driven by the internal VDDH-1.3 V
* reference (leave INN open).  Y = 1 when INP > INN.
* Bodies: hv PMOS in the VDDH NWell, the input pair M1D/M2D in an NWell of its own tied to
* its source (tD), lv PMOS in a VDD NWell, every NMOS and resistor on the substrate (VSS).
.SUBCKT PECLRX INP INN EN SE Y VDDH VDD VSS
*.PININFO INP:I INN:I EN:I SE:I Y:O VDDH:P VDD:P VSS:G
* --- n-MOS input transconductance amplifier: drives the pull-up M7 ---
MM1U au INP tu VSS sg13_hv_nmos w=24u l=0.45u ng=6 m=1
MM2U bu INN tu VSS sg13_hv_nmos w=24u l=0.45u ng=6 m=1
MM3U bu bu VDDH VDDH sg13_hv_pmos w=9u l=0.4u ng=6 m=1
MM4U au au VDDH VDDH sg13_hv_pmos w=9u l=0.4u ng=6 m=1
MM5U au bu VDDH VDDH sg13_hv_pmos w=12u l=0.4u ng=8 m=1
MM6U bu au VDDH VDDH sg13_hv_pmos w=12u l=0.4u ng=8 m=1
MMTU tu nbias VSS VSS sg13_hv_nmos w=32u l=0.5u ng=8 m=1
* --- p-MOS input transconductance amplifier: drives the pull-down M8 ---
MM1D ad INP td td sg13_hv_pmos w=60u l=0.4u ng=12 m=1
MM2D bd INN td td sg13_hv_pmos w=60u l=0.4u ng=12 m=1
MM3D bd bd VSS VSS sg13_hv_nmos w=6u l=0.45u ng=6 m=1
MM4D ad ad VSS VSS sg13_hv_nmos w=6u l=0.45u ng=6 m=1
MM5D ad bd VSS VSS sg13_hv_nmos w=8u l=0.45u ng=8 m=1
MM6D bd ad VSS VSS sg13_hv_nmos w=8u l=0.45u ng=8 m=1
MMTD td pbias VDDH VDDH sg13_hv_pmos w=80u l=0.5u ng=16 m=1
* --- output inverter M7/M8 (1:1 mirrors of M4U/M4D) ---
MM7 x au VDDH VDDH sg13_hv_pmos w=9u l=0.4u ng=6 m=1
MM8 x ad VSS VSS sg13_hv_nmos w=6u l=0.45u ng=6 m=1
* --- bias: Ib = (VDDH - Vgs)/RB into MB1, mirrored 1:8 to both tails ---
RRB VDDH nr VSS rppd w=0.5u l=23u m=1
MMBS nr en_h nbias VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MMB1 nbias nbias VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 m=1
MMB2 pbias nbias VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 m=1
MMB3 pbias pbias VDDH VDDH sg13_hv_pmos w=10u l=0.5u ng=2 m=1
* --- standby: bias gates to their off rail, mirror gates off, x low ---
MMBD nbias enb_h VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MMBU pbias en_h VDDH VDDH sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
MMSA au en_h VDDH VDDH sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
MMSB ad enb_h VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MMSX x enb_h VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* --- single-ended mode: VDDH-1.3 V reference onto INN ---
RR1 VDDH vref VSS rhigh w=0.5u l=4.8u m=1
RR2 vref nref VSS rhigh w=0.5u l=6.9u m=1
MMR1 nref en_h nrs VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MMR2 nrs se_h VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MMRC VSS vref VSS VSS sg13_hv_nmos w=10u l=5u ng=2 m=1
MMGN INN se_h vref VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MMGP INN seb_h vref VDDH sg13_hv_pmos w=4u l=0.4u ng=1 m=1
* --- EN and SE level shifters, 1.2 V to 3.3 V ---
MMEIN enb_l EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MMEIP enb_l EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MMEN1 enb_h EN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MMEN2 en_h enb_l VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MMEP1 enb_h en_h VDDH VDDH sg13_hv_pmos w=0.5u l=1u ng=1 m=1
MMEP2 en_h enb_h VDDH VDDH sg13_hv_pmos w=0.5u l=1u ng=1 m=1
MMSIN seb_l SE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MMSIP seb_l SE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MMSN1 seb_h SE VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MMSN2 se_h seb_l VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MMSP1 seb_h se_h VDDH VDDH sg13_hv_pmos w=0.5u l=1u ng=1 m=1
MMSP2 se_h seb_h VDDH VDDH sg13_hv_pmos w=0.5u l=1u ng=1 m=1
* --- 3.3 V inverters, the level-down (both edges on hv NMOS gated by 3.3 V: the pull-up
* MDU passes VDD in full) and the 1.2 V output buffer ---
MMH1N z x VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MMH1P z x VDDH VDDH sg13_hv_pmos w=4u l=0.4u ng=2 m=1
MMH2N zb z VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1
MMH2P zb z VDDH VDDH sg13_hv_pmos w=6u l=0.4u ng=2 m=1
MMDN xl z VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1
MMDU VDD zb xl VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1
MMYAN xlb xl VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MMYAP xlb xl VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
MMYN Y xlb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
MMYP Y xlb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 m=1
.ENDS PECLRX
