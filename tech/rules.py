"""Kit design rules the generators design to (um), named as in the SG13G2 rule manual.

Values from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json;
the kit deck, not this file, signs off. Only rules a generator needs are listed.
"""
NW_E = 0.24      # NWell enclosure of an N+Activ tie
NW_F = 0.24      # NWell space to a P+Activ substrate tie
NW_C = 0.31      # NWell enclosure of P+Activ
ACT_B = 0.21     # Activ space
GAT_A = 0.13     # GatPoly width (LV)
GAT_C = 0.18     # GatPoly end cap over Activ
GAT_D = 0.07     # GatPoly space to Activ
PSD_C = 0.18     # pSD enclosure of P+Activ in NWell
PSD_C1 = 0.03    # pSD enclosure of P+Activ in PWell
PSD_D = 0.18     # pSD space to N+Activ in PWell
PSD_D1 = 0.03    # pSD space to N+Activ in NWell
PSD_I = 0.30     # pSD enclosure of a PFET gate
PSD_J = 0.30     # pSD space to an NFET gate
CNT_A = 0.16     # Cont size
CNT_B = 0.18     # Cont space
CNT_C = 0.07     # Activ enclosure of Cont
CNT_D = 0.07     # GatPoly enclosure of Cont
CNT_E = 0.14     # Cont on GatPoly space to Activ
M1_A = 0.16      # Metal1 width
M1_B = 0.18      # Metal1 space
M1_C1 = 0.05     # Metal1 end-cap enclosure of Cont
M1_D = 0.09      # Metal1 area (um2)
V1_A = 0.19      # Via1 size
V1_C = 0.01      # Metal1 enclosure of Via1
V1_C1 = 0.05     # Metal1 endcap enclosure of Via1 (M2.c1 the same for Metal2)
M2_A = 0.20
M2_B = 0.21      # Metal2 space
M2_D = 0.144    # Metal2 area (um2)
V2_A = 0.19
M3_A = 0.20
TGO_B = 0.27     # ThickGateOx space to Activ outside it (and TGO.a, its extension over Activ)
TGO_C = 0.34     # ThickGateOx extension over a gate (GatPoly over Activ)
TGO_E = 0.86     # ThickGateOx space (HV rows that share a rail: 0.43 each side of it)
