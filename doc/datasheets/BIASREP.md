# BIASREP: bias generator of the PECL transmitter (SG13G2, 3.3 V)

PECLTX bias generator (Boni Fig. 8): 10x scaled replica into two R_TR, OP1/OP2, on-chip bandgap references.

Block 864.5 x 122.5 um (LEF `lib/lef/BIASREP.lef`, CLASS BLOCK; GDS `build/gds/BIASREP.gds`; schematic `cdl/BIASREP.cdl` with PECLREF and two `cdl/R_TR.cdl`; Verilog `lib/verilog/BIASREP.v`). No digital pin: no Liberty.

## Pins

| pin | direction | use | what |
|---|---|---|---|
| VCH | OUTPUT | ANALOG | V_OH control to PECLTX |
| VCL | OUTPUT | ANALOG | tail-current control to PECLTX |
| VCLP | OUTPUT | ANALOG | M6 bias to PECLTX |
| VBN | OUTPUT | ANALOG | n-MOS bias line |
| VBP | OUTPUT | ANALOG | p-MOS bias line |
| VCMR | OUTPUT | ANALOG | V_CM_REF = VDD-1.33 V |
| VDD | INOUT | POWER | 3.3 V supply (3.0-3.6 V) |
| VSS | INOUT | GROUND | ground |

## References and replica (extracted BIASREP + PECLTX, INP high; values VDD - V)

| corner | loop | V_OH_REF | V_OL_REF | V_T | replica VOH | supply current of both blocks mA |
|---|---|---|---|---|---|---|
| mos_tt res_typ hbt_typ 3.0 V 25 C | off | 0.952 | 1.714 | 1.999 | 0.952 | 55.6 |
| mos_tt res_typ hbt_typ 3.6 V 25 C | off | 0.956 | 1.721 | 2.007 | 0.953 | 57.7 |
| mos_ss res_wcs hbt_wcs 3.0 V 25 C | off | 0.950 | 1.710 | 1.994 | 0.982 | 50.0 |
| mos_ss res_wcs hbt_wcs 3.6 V 25 C | off | 0.954 | 1.718 | 2.003 | 0.978 | 51.6 |
| mos_tt res_typ hbt_typ 3.0 V 25 C | on | 0.952 | 1.714 | 1.999 | 0.951 | 55.6 |
| mos_tt res_typ hbt_typ 3.6 V 25 C | on | 0.956 | 1.721 | 2.007 | 0.954 | 57.7 |
| mos_ss res_wcs hbt_wcs 3.0 V 25 C | on | 0.950 | 1.710 | 1.994 | 0.966 | 50.0 |
| mos_ss res_wcs hbt_wcs 3.6 V 25 C | on | 0.954 | 1.718 | 2.003 | 0.965 | 51.6 |

Loop stability and start-up (schematic): `reports/pecltx.md`.
