* FOOTER_LV_X4: coarse-grain footer, 12 sg13_lv_nmos switch fingers (3 a unit of drive: the
* on-resistance of the header of the same drive or less) from the row's Metal1 VSS (the virtual
* ground) to VSSAO (true ground, a Metal2 pin). SLEEP = 1: off.
* The switch gate G is !SLEEP from an inverter on VDD/VSSAO; ACK is G through another, so ACK
* follows SLEEP only after G has moved (chain it to the next footer's SLEEP).
* Hand-written schematic netlist (swpecl). Bodies tied in the cell: substrate ring to VSSAO,
* NWell ring to VDD, so neither is a pin.
.SUBCKT FOOTER_LV_X4 SLEEP ACK VDD VSS VSSAO
*.PININFO SLEEP:I ACK:O VDD:P VSS:G VSSAO:G
MN0 G SLEEP VSSAO VSSAO sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP0 G SLEEP VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MSW VSS G VSSAO VSSAO sg13_lv_nmos w=5.76u l=0.13u ng=12 m=1
MN1 ACK G VSSAO VSSAO sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP1 ACK G VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
.ENDS FOOTER_LV_X4
