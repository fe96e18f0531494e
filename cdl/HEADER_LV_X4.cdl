* HEADER_LV_X4: coarse-grain header, 16 sg13_lv_pmos switch fingers (4 a unit of drive) from
* VDDAO (always-on, Metal3) to the row's Metal1 VDD (the virtual supply). SLEEP = 1: off.
* The switch gate G is SLEEP through two inverters on VDDAO; ACK is G through two more, so ACK
* follows SLEEP only after G has moved (chain it to the next header's SLEEP).
* Hand-written schematic netlist (swpecl). Bodies tied in the cell: NWell ring to VDDAO,
* substrate ring to VSS, so neither is a pin.
.SUBCKT HEADER_LV_X4 SLEEP ACK VDDAO VDD VSS
*.PININFO SLEEP:I ACK:O VDDAO:P VDD:P VSS:G
MN0 sb SLEEP VSS VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP0 sb SLEEP VDDAO VDDAO sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN1 G sb VSS VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP1 G sb VDDAO VDDAO sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MSW VDD G VDDAO VDDAO sg13_lv_pmos w=12.80u l=0.13u ng=16 m=1
MN2 gb G VSS VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP2 gb G VDDAO VDDAO sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN3 ACK gb VSS VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
MP3 ACK gb VDDAO VDDAO sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
.ENDS HEADER_LV_X4
