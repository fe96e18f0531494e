# PECL transmitter for SG13G2: design notes (issue 5, schematic phase)

Re-design of the 0.35 um PECL 100K transmitter of Boni (JSSC 2001, Sections II-A to II-C,
Fig. 5, 6, 8) for IHP SG13G2 with `sg13_hv_nmos` / `sg13_hv_pmos` only, VDD = 3.0-3.6 V,
junction -40 to 125 C. Results: `reports/pecltx.md`, `reports/pecltx_mc.md`; benches:
`swpecl/blocks/pecltx_bench.py`. Every number below that is not arithmetic was measured by
those benches (the device table at the end by `python -m swpecl.blocks.pecltx_bench devices`).

## Blocks and their netlists

| block | CDL | pins | what |
|---|---|---|---|
| PECLTX | `cdl/PECLTX.cdl` | INP INN ENPUL ENCL VCH VCL VCLP VBN VBP VCMR OUTP OUTN VDD VSS | Fig. 5 + Fig. 6: input buffers, M1/M2 with resistive load, M3A/B, M4A/B, I3, I4 steering, BP/BN pulsers (ENPUL), M5, M5D, M6, M8, correction loop (RC1/RC2, OP3, ENCL) |
| BIASREP | `cdl/BIASREP.cdl` | VDD VSS VCH VCL VCLP VBN VBP VCMR | Fig. 8: the 10x scaled replica, OP1 (VCH), OP2 (VCL), M6 decoupling, the V_T buffer, the bias lines VBN/VBP, and the reference generator PECLREF |
| PECLREF | subcircuit in `cdl/BIASREP.cdl` | VDD VSS VOHR VCMR VOLR VTR NB | the on-chip references (the paper's bandgap): a choice to keep it inside BIASREP, which is its only user, so it needs no LEF of its own |
| R_TR | `cdl/R_TR.cdl` | A B VSS | one 500 ohm rppd, one contact per terminal; BIASREP uses two (XRTRH, XRTRL) |
| TERM50 | `cdl/TERM50.cdl` | P VT VSS | on-chip 50 ohm to VDD-2 V: 12 rppd fingers in parallel |

INP/INN are complementary 3.3 V CMOS data (0/VDD); ENPUL and ENCL are 3.3 V CMOS enables
(active high). A 1.2 V core needs a level shifter in front (not part of this block).
Resistors are written as the kit's LVS reader takes them: `R<name> n1 n2 <sub> rppd w= l=`.

## Currents (100K mid-band levels, 50 ohm to VDD-2 V)

- Low level: VOL = VDD-1.715 V (mid-band of VDD-1.810 ... VDD-1.620), the load current is
  I_OL = (2 - 1.715) V / 50 ohm = **5.7 mA**.
- High level: VOH = VDD-0.9525 V (mid-band of VDD-1.025 ... VDD-0.880),
  I_OH = (2 - 0.9525) V / 50 ohm = **20.95 mA**.
- Dynamic biasing (Fig. 5): I3 always, I4 only in the high state. For the same M4 current in
  both states, I3 - I_OL = I3 + I4 - I_OH, so **I4 = I_OH - I_OL = 15.25 mA**.
- I3 = I_OL + I_M4. The paper's ~9 mA for M4 gives **I3 = 14.75 mA** (5.7 + 9.05 mA):
  M4 carries 9.05 mA in both states, so its output resistance, and the level's sensitivity
  to it, is the same in both states (what series termination needs).
- Replica (Fig. 8, 10x scaled): I3/10 = 1.475 mA, I4/10 = 1.525 mA, R_TR = 500 ohm, 0.57 and
  2.095 mA into V_T.
- Differential stage: I1 = 2 mA (M10) plus I_S from M8, set by OP2 through VCL; load
  RL = 190 ohm. The followers pass the swing about 1:1, so (I1 + I_S) RL = 0.76 V = VOH - VOL
  and I_S is about 2 mA at tt (OP2 moves it to whatever the corner needs). M5 carries I1 only (M6
  feeds I_S into the head node H, Section II-B).
- Followers M3A/B: 2 mA each. Total from VDD at tt 3.3 V: see `reports/pecltx.md` (the
  output stage alone takes 2 x 14.75 + 15.25 = 44.75 mA, more than the paper's 35 mA in total:
  the issue's I4 and the paper's I3 fix it).

## Eq. 2 and 3 with SG13G2 numbers

Eq. 2 (rising edge, M4 off): dV/dt <= I_BIAS / C_L. Here the output is pulled up by I3 + I4 =
30 mA while the 50 ohm load takes (V - V_T)/50: the edge is an RC step towards V_T + 50 ohm x
30 mA = V_T + 1.5 V with tau = 50 ohm x 10 pF = 0.5 ns. From VOL (V_T + 0.285 V) the 20 % and
80 % points (V_T + 0.438 V, V_T + 0.895 V) are tau ln(1.062/0.605) = **281 ps** apart without
the package and without the pulsers; more I3 + I4 shortens it only logarithmically, so the
paper's currents are kept and BP adds charge at the edge. Measured with the package (tt,
3.3 V, 1.2 Gb/s, `reports/pecltx.md`): 405 ps without BP/BN, 179 ps with them.

Eq. 3 (falling edge): dV/dt <= (K'p W / (2 alpha L) (V_SGmax - Vt)^2 - I_BIAS) / C_L. Measured
K'p = 49 uA/V^2 and Vt = 0.635 V (tt, 25 C, L = 0.4 um, table below); alpha about 1.3 (the
slope factor; M4's body is tied to its source, so the back-gate term of alpha is gone);
V_SGmax = VOH - (VOL - V_SG4) = 2.35 - (1.585 - 0.92) = 1.69 V at 3.3 V. With W = 2000 um:
49e-6 x 5000 / 2.6 x (1.69 - 0.635)^2 = **105 mA** against I_BIAS = 14.75 mA, i.e. about
9 V/ns on 10 pF: Eq. 3 is not what sizes M4 here.

What sizes M4 is DC headroom, specific to SG13G2's thick-oxide devices: the gate of M4 (node
SA) sits at VOL - V_SG4 and M11 (the follower's current sink) needs about 0.2 V there. At the
worst case of the issue (VDD = 3.0 V, VOL at the band's low edge, VDD - 1.81 V = 1.19 V) this
means V_SG4 <= 1.0 V at 9 mA, also at ss and -40 C. The table gives |VGS| = 0.922 V (tt),
0.997 V (ss), 0.956 V (-40 C) at 4.5 uA/um (L = 0.4 um): **W(M4) = 9.05 mA / 4.5 uA/um = 2000 um**
(20 fingers of 10 um, m = 10; replica 200 um). A first cut with 400 um (22.5 uA/um, |VGS|
about 1.35 V) could not reach VOL at 3.0 V (measured: the replica's OP2 ran into its rail).
M4's body is tied to OUTP/OUTN (an NWell of its own): no body effect, 0.35 V less |VGS| at
VSB = 1 V (table).

## Device sizes and why

All L are the DRC minimum (HV NMOS 0.45 um, HV PMOS 0.40 um) unless a reason below says
otherwise. "x10": m = 10 copies of the BIASREP replica device, so the replica sets 10x its
current through VCH, VCL, VCLP, VBN, VBP (same finger width and length: ratios exact by
construction).

### PECLTX

| devices | size | reason |
|---|---|---|
| MI1-3, MJ1-3 (input buffers) | 1/2, 3/6, 10/20 um (N/P) | taper of ~3 driving NP3/NN3: gates of M2 (M1) and M7A (M7B), about 0.2 pF |
| M1, M2 | 4 um x10, L 0.45 | full-swing switches (gate at 0 or VDD): only on-resistance matters, 40 um keeps the tail node within 0.1 V of the low drain |
| RLA, RLB | rppd w 1 um, l 7.04 um x10 in parallel (190 ohm) | swing 0.76 V at I1 + I_S = 4 mA; 1.9 kohm unit = the replica's load |
| M5 | 40 um x10, L 0.4 | variable resistor for V_OH: I1 = 2 mA at about 0.5 V drop with VCH inside OP1's output range (1.0-1.5 V below VDD over PVT) |
| M5D | 40 um x20, L 0.4 | the correction loop's head device: twice M5 so that OP3 can lift H above the replica's value at ss, 3.0 V |
| M6 | 8 um (2 fingers) x10, L 1 | copy of I_S into H (so that I_S bypasses M5), gate VCLP from the replica's M6D |
| M8 | 8 um (2 fingers) x10, L 1 | tail-current generator I_S, gate VCL (OP2) |
| M10 | 32 um (8 x 4 um) x10, L 0.5 | I1 = 2 mA from VBN: 6.25 uA/um, |VGS| 0.85 V, saturated at 0.2 V |
| M3A, M3B | 8 um x10, L 0.45 | source followers (2 mA): buffer the RL node, shift it down by about 1.1 V (body effect included) |
| M11A, M11B | 32 um (8 x 4 um) x10, L 0.5 | follower sinks (2 mA) from VBN; low overdrive so that SA may go down to 0.2 V |
| M4A, M4B | 200 um (20 x 10 um) x10, L 0.4, body = output | p-MOS output followers, see Eq. 3 above |
| M9A, M9B | 236 um (59 x 4 um) x10, L 0.5 | I3 = 14.75 mA from VBP (4 um fingers at 25 uA, as the bias diode's) |
| M7T | 244 um (61 x 4 um) x10, L 0.5 | I4 = 15.25 mA |
| M7A, M7B | 10 um x10, L 0.4 | steer I4 to the output that is high (gates NP3/NN3 at 0/VDD); one tail instead of two switched sources, so I4 is never off and no bias line is switched |
| MBPA/MBPB | 80 um, L 0.4 | BP: pull-up pulse on the rising edge |
| MBNA/MBNB | 60 um, L 0.45 | BN: pull-down pulse on the falling edge. Both sized at the slow corner (ss, 3.0 V, 125 C, 40 bits of PRBS7): with 40 / 20 um the falls there took 700-780 ps and the 2 Gb/s eye lost its edges; with 80 / 60 um rise 372 ps, fall 334 ps at 1.2 Gb/s; at ff, 3.6 V, -40 C the levels and the eye did not change |
| pulser logic | NAND3/NOR3 + 2 inverters, 3-inverter delay line | Fig. 6 as gates: pulse = 3 inverter delays after the data edge, so slower silicon gives longer, weaker pulses (the paper's self-compensation), ENPUL gates both |
| RC1, RC2 | rppd w 0.5 um, l 19.2 um (10 kohm) | common-mode sense: 20 kohm across the outputs, 0.1 % of the 50 ohm loads |
| M31-M34, M3T, M3S (OP3) | pair 20 um L 2, loads 8 um L 4, tail 4 um L 0.5 | n-MOS input (V_CM = VDD-1.33 V), offset about 1 mV sigma; M3S switches the tail with ENCL |
| MC3 | PMOS cap, 4 x (20 um x 5 um) | OP3's dominant pole (phase margin > 40 deg at every corner) |
| MTGN/MTGP, MPU5, MPU5D | 2/4 um | ENCL = 1: M5's gate to VDD, OP3 drives M5D; ENCL = 0: M5D off, M5's gate to VCH |
| MCBP, MCBN | MOS caps, 4 x (20 um x 5 um) each | VBP/VBN decoupling against the kick of the I4 steering |

### BIASREP (Fig. 8) and PECLREF

| devices | size | reason |
|---|---|---|
| replica (MR1-MR11, RRLA/B, MR7A/B/T) | PECLTX's devices with m = 1 | 10x scaled copy: one half-circuit held high (M2R off, I3/10 + I4/10 through MR7A), one held low (M1R on, I3/10 only), each into one R_TR to V_T |
| OP1 (M11-M14, M1T) | pair 20 um L 2, loads 8 um L 4 | n-MOS input (V_OH_REF = VDD-0.95 V), output VCH (gate of M5R and, x10, M5); loop gain 18-49 dB over PVT (lowest at ss, 3.0 V, 125 C, where M5 is nearly fully on) |
| MC1 | PMOS cap 20 um x 5 um on VCH | the paper's compensation around M5 reduced to a dominant pole at VCH (with M5's gate load); phase margin 75-97 deg |
| OP2 (M21-M24, M2T) | pair 20 um L 2, loads 8 um L 4 | p-MOS input (V_OL_REF down to 1.2 V at VDD = 3.0 V), output VCL |
| MC2 | NMOS cap on VCL | OP2's dominant pole |
| M8M, M6D | as MR8, MR6 | VCLP: I_S/10 copied into M6's diode, the decoupling of Section II-B |
| MT0-MT4, MTS, MTC | pair 20 um L 2, sink 40 um | V_T buffer: R_TR's return. Sinks the replica's 2.7 mA at VDD-2 V |
| MB0, MBPD, MB1, MBND | 4 fingers of 4 um | VBP and VBN diodes at 100 uA (25 uA a finger), the unit every source copies |
| MPA, MPB, MPC, MPD, MOT | 16 um, L 4 | bandgap mirror; L 4 um for mirror accuracy (with the amplifier sizes below, the mismatch-only sigma of V_T in 24 seeds fell from 48 to 21 mV). MPA is 2.5 % wider than MPB: below the diodes' turn-on both nodes sit on R2 alone and the amplifier would have no error to act on; the 2.5 % makes VA > VB there and drives the loop into its operating point (without it a supply step at ss, -40 C stuck at VA = 0.42 V) |
| Q1, QB0-QB7 | pnpMPA, 1 : 8 | Delta VBE = VT ln 8 = 54 mV |
| RR1, RA0-4, RB0-4 | rppd w 1 um: R1 about 6.1 kohm, R2 = 5 x 9 kohm | Banba current I = VBE/R2 + Delta VBE/R1; R1 trimmed for the flattest V_T over -40 to 125 C (l = 23.5 um) |
| MO1-MO4, MX | pair 40 um L 2, loads 20 um L 4 | error amplifier (p-MOS input at 0.8 V) and common-source MX into the diode MPD; offset kept below 1 mV sigma |
| MOC | NMOS cap, 6 x (20 um x 10 um) | dominant pole of the bandgap loop (phase margin 65-72 deg) |
| MS1-MS3 | 0.5/20, 10/1, 0.5/2 um | start-up: MS3 pulls PG down until VA reaches a diode drop |
| MND, MNS | 50 um / 90 um, L 8 | the string current: 1.8 x MPC's. L 8 um: the string's bottom (V_T, 1.0-1.6 V) and the diode (0.8 V) see different VDS; with L 2 V_T moved 42 mV from 3.0 to 3.6 V, with L 8 about 8 mV |
| RS1-RS4 | rppd w 1 um, l 37.62 / 14.89 / 14.89 / 11.06 um | string from VDD: taps at VDD-0.9525, -1.334, -1.715, -2.0 V. The same rppd as R1/R2, so the drop is a resistor ratio times the bandgap voltage (res corner cancels) |

## R_TR and TERM50: rppd, not rsil

- Corners: the kit's sheet resistance is rppd 234 / 260 / 286 ohm/sq (res_bcs / typ / wcs,
  +-10 %), rsil 6.02 / 7.0 / 7.98 (+-14 %); measured on a w = 1 um, l = 10 um instance (ends
  included, table below): rppd -9.7 / +9.7 %, rsil -12.4 / +12.4 %.
- Temperature: rppd moves +2.5 % (10 um body) from -40 to 125 C, rsil +65 % (its TC1 is
  3100 ppm/K against rppd's 170 ppm/K). A replica of an external 50 ohm resistor must not
  move with temperature, so rsil is out for both cells.
- Area: 500 ohm in rsil is 71 squares; in rppd 1.9 squares.
- R_TR: w = 0.5 um (one contact per terminal), l = 0.71 um: 501 ohm at res_typ 25 C. Being
  short, 28 % of it is the contact resistance (TC1 -950 ppm/K), hence its slight fall with
  temperature (506 to 495 ohm). Its corner spread (465 to 537 ohm) and its mismatch (small
  area) are what the paper's correction loop is for: that is the error seen at ss/ff with
  the loop off in `reports/pecltx.md`.
- TERM50: 12 fingers w = 5 um, l = 11.3 um in parallel, 50.0 ohm at res_typ 25 C; 21 mA of a
  high level is 0.35 mA per um of width. Over res_bcs/typ/wcs and -40 to 125 C: 44.8 to
  55.9 ohm (-10.4 % to +11.8 %), table below and in `reports/pecltx.md`.

## Layout of R_TR and TERM50 (generators `swpecl/blocks/r_tr.py`, `swpecl/blocks/term50.py`)

- Both from the kit's rppd PCell (`ihp.cells.rppd`): body, GatPoly heads, pSD, SalBlock and
  EXTBlock as the PCell draws them; the head contact (the PCell draws one bar as wide as the
  head) redrawn as 0.16 um squares at the kit's pitch, as many as fit; a 1 x 1 um p+ tie
  (2 x 2 contacts) 1 um to the left carries the resistors' bulk net to the pin VSS; Metal1 pins.
- R_TR: 3.93 x 2.93 um; exactly one square contact on each terminal (w = 0.5 um holds one).
- TERM50: the 12 fingers side by side, 1 um apart, 14 contacts a head; P and VT on 4 um Metal1
  buses across the heads; 74.4 x 21.0 um. 21 mA over the 4 um bus is 5 mA per um of Metal1:
  the kit decks do not check electromigration, and the route from these pins to a pad must be
  sized for it at the pad level.
- Each generator writes a damaged twin (the contacts of one head removed: for R_TR its only
  contact on terminal A) that stays DRC clean and must fail LVS; `tests/test_pecltx.py`
  checks both.

## Layout of PECLTX and BIASREP (generators `swpecl/blocks/pecltx.py`, `swpecl/blocks/biasrep.py`)

- One placer for both (`swpecl.blocks.pecltx.place`), PECLRX's scheme (its tie ring,
  resistor tile and column grid are imported from `swpecl/blocks/peclrx.py`): every device,
  or every part of a wide one, is a tile inside its own tie ring (ptap for NMOS, resistors and
  R_TR, ntap in an NWell for PMOS), so LU.a/LU.b hold inside each tile; ThickGateOx covers
  every HV tile edge to edge; tiles of different NWell nets (VDD, OUTP, OUTN for M4A/M4B
  whose bodies are their sources) are 2 um apart. Two rows round a channel of Metal3 tracks,
  one a net; each terminal reaches its track by Metal2 columns on the tile's own grid (bottom
  row x = k um, top row x = k + 0.5 um), so no two columns meet. The hand CDL is the one
  source of devices and sizes; the layout matches it by construction and the kit LVS checks it.
- Wide devices: a row of fingers is the kit's nf = 1 HV PCell placed one finger pitch apart
  (0.16 + 2 x 0.11 + L), each PCell's source/drain column drawn on its neighbour's, so one
  Activ runs under the whole row (shared diffusion); source strap below, drain strap above,
  poly bar joining the gates below the Activ with the gate contact at its left end (PECLRX's
  row). Rows stack to at most 34 um inside one ring (every Activ within 20 um of the tie,
  LU.a/LU.b), at most 32 fingers a row; a device with more fingers becomes several tiles
  side by side (M9A, M9B, M7T: 590/610 fingers of 4 um; M4A/M4B: 200 of 10 um). The CDL's
  m and ng both count fingers; the kit LVS adds the parallel fingers up.
- MS1 (L = 20 um, beyond the PCell's 10 um) is the 10 um PCell stretched at the middle of
  its gate. The bandgap's pnpMPA are the kit PCell (emitter 1 x 2 um: a = 2 um2, p = 6 um),
  base tied to the collector ring in Metal1. R_TR is drawn by its own generator
  (`swpecl.blocks.r_tr.build`, one contact a terminal) inside a tie ring. rppd longer than
  10 um stand across the row (R_TR's drawing, several copies side by side); shorter ones lie
  along it, m copies stacked 1 um apart. A net joining two resistors and nothing else is not
  named (a named net is a port of the extracted circuit, and LVS then cannot join the series
  pair as it does in the schematic).
- Order: the CMOS logic first, as two tiles of its own (next item); then the other devices up
  to 30 um long, NMOS and resistors in the bottom row, PMOS in the top one, the rows kept
  within 10 um of each other, in an order that starts from the CDL and moves each device to
  where the sum of its signal nets' spans is least (two passes; the nets that come from a
  logic tile count from the row's start); then the wide devices, each into the shorter row.
  A first cut in plain CDL order left the pulser delay line and the NAND outputs on tracks
  hundreds of um long (their 1-2 um inverters then drove 60-100 fF of wire) and the
  extracted pulsers misfired.
- Logic tiles: the 66 CMOS logic devices (1-20 um: input buffers, delay lines, NAND3/NOR3 and
  their inverters) are drawn apart, OUTP's side (MI, MDP, MBPA1-8, MBNA1-8, MENP) at the
  bottom row's start, OUTN's side (MJ, MDN, MBPB1-8, MBNB1-8) at the top row's. Each is the
  same placer run on those devices alone: two rows round a channel of 0.3 um tracks between
  4 um VDD/VSS tracks (the current rule for the logic's 4 mA: its gates draw 2.7 mA mean at
  2 Gb/s, tt, schematic), with the N and P device of a gate moving together and the nets
  that leave the tile drawn towards their exit. Those nets run on their tracks to feed
  columns beside the tile's rows (INP, INN, ENPUL on the left, under their pins; NP3, NN3,
  BPAG ... BNBG, ENPULB and 17 columns a supply on the right), where the block's Metal2
  columns land on them by Via2. A logic column is then 10-25 um long and crosses only the
  logic's own tracks; in the first layout every one crossed the 200 um channel with its
  VDD (60 um), VSS (35 um), OUTP/OUTN (21 um) and T7 (15 um) tracks.
- Current rule: **1 mA per um of width on Metal1, Metal2 and Metal3** (a design rule chosen
  here; the kit decks do not check electromigration and the kit's process specification was
  not machine-readable on this machine, so the figure is stated, not looked up). Applied to:
  the Metal3 tracks (OUTP, OUTN 21 um for 21 mA; T7 15.3 um; VDD 60 um and VSS 35 um for the
  measured 58 mA supply, split into strips of at most 20 um because Slt.c asks for slots in
  Metal wider than 30 um); the Metal2 columns (0.24 um, so a terminal carrying I mA gets
  ceil(I / 0.24) columns, the tile widened and its finger groups spread until they fit:
  M7A/M7B and M7T at least 64 columns each for 15.3 mA, M9A/M9B 62, M4A/M4B 38, over all
  their tiles; finger groups are spread only as far as leaves 0.7 um of field between their
  Activs); the
  Metal1 straps of OUTP, OUTN, T7, VDD, VSS 0.6 um (each strap carries the current of the
  fingers between two neighbouring columns, at most a few fingers). Each column has one
  Via1 on every strap it crosses and up to 8 Via2 in each track strip. The currents are
  tables in the generators (`PECLTX_MA`, `BIASREP_MA`): a net's name, or "@" and the device's
  CDL name (`@M7T`); the CDL reader keeps those names, and the placer stops with one line on
  a key that names no net or device (`tests/test_pecltx.py` checks both, and the column
  counts above). The first layouts read the devices without their leading M, so no "@M" key
  matched and every wide device got one column a tile (M7T 4 for 15.3 mA, M7A/M7B 1).
- Extracted against schematic (`reports/pecltx.md`): the DC levels agree to 0.1 mV (kpex
  2.5D adds capacitance, not wire resistance, and the devices are the CDL's). The dynamics
  follow the logic's wire. In the first layout (logic in the main rows) every logic column
  crossed the wide tracks: P2 185 fF, N2 170 fF, BPA1 103 fF, DP1 62 fF, YP 100 fF, NP1
  51 fF of wire at tt; the delay line's YP followed 2 of 8 data edges, INP to NP3 took 929 ps
  (352 ps schematic), and with BP/BN the outputs missed 16 (1.2 Gb/s) and 42 (2 Gb/s) of
  64 crossings. With the logic tiles: P2 36 fF, N2 31 fF, BPA1 17 fF, DP1 9 fF, YP 22 fF,
  NP1 9 fF; NP3/NN3 85/92 fF (they run to M1/M2 and M7A/M7B) and BPAG ... BNBG 32-54 fF
  (to the 60-80 um pulser switches) stay. With BP/BN at tt, 3.3 V: 0 missed crossings at
  both rates, rise / fall 288 / 231 ps mean, 325 / 259 ps worst at 1.2 Gb/s (schematic
  179 / 179 ps), delay 862 ps (621 ps), eye 1430 mV / 709 ps (1518 mV / 828 ps). The logic
  sizes are the schematic's: the edges are inside the paper's 400 ps, and what remains
  (the pulse now starts 185 ps after SA moves instead of 120 ps) is the 1-6 um gates
  driving 10-35 fF of wire and their own diffusion. (These figures are from the layouts
  that gave each wide device one column a tile; the next item is the current layout.)
- With the current rule applied to the columns (PECLTX 874 -> 1106.5 um wide, 286.22 um
  high; BIASREP 864.5 x 122.46 um as before) the columns that cross the 60 um VDD and 35 um
  VSS tracks add wire: OUTP/OUTN 860/857 -> 3386/3335 fF, T7 448 -> 3246 fF, H 209 -> 591 fF.
  M1/M2 (43 um with their 17 + 17 columns) and M7A/M7B (137 um with 64 + 64) are now longer
  than the 30 um of the small devices, so they are placed by row length, no longer beside
  their neighbours in the CDL: M1/M2 land in the top row, away from RLA/RLB and M10/M8 in
  the bottom one, and DA/DB grow from 31 to 444/373 fF, T from 74 to 688 fF, NP3/NN3 from
  85/92 to 188/180 fF (the logic tiles' nets are unchanged). At tt, 3.3 V, with BP/BN: 0
  missed crossings at both rates, rise / fall 263 / 223 ps mean, 298 / 249 ps worst at
  1.2 Gb/s, delay 924 ps, eye 1435 mV / 779 ps. Without BP/BN still 0 missed crossings, but
  the 1.2 Gb/s eye drops from 992 to 656 mV and the 2 Gb/s eye from 274 mV / 364 ps to
  116 mV / 189 ps (no falling edge completes its 20-80 % within a bit). The DC levels do
  not move (kpex adds no wire resistance); wake-up at tt takes 1502 ns (1453 ns before).
- Results (kit DRC `--no_density`, kit LVS, kpex 2.5D): `python -m swpecl.blocks.signoff
  BIASREP PECLTX`, verdicts in `build/signoff/{drc,lvs,pex}/<BLOCK>.json`; sizes in the LEFs
  and datasheets.

## Bench conventions

- DC: operating point from the bandgap's operating state (`.nodeset`); whether the circuit
  gets there from 0 V is the start-up bench (supply step of 10 ns and ramp of 100 us).
- `.options rshunt=1e12` in every system deck: without it the HV PSP models of the idle pulser
  stacks return NaN in the first Newton step at -40 C (3.6 pA per node, no effect on levels).
- Monte Carlo: the kit's `_stat` global parameters with the `_mismatch` device files, 200
  seeds, loop off and on with the same seed.

## Measured SG13G2 device numbers

<!-- devices:begin -->
Measured by `python -m swpecl.blocks.pecltx_bench devices` (ngspice 45, W = 10 um, one finger). Vth: linear extrapolation at the peak gm, |VDS| = 50 mV; K' = peak gm L / (W |VDS|); VSB = 1 V for the body effect. VGS, gm/ID and V_A = ID/gds (|VDS| 1.0 to 1.2 V) at the design's current densities.

| corner | NMOS L=0.45 Vth / K' | VSB=1 V | PMOS L=0.40 Vth / K' | VSB=1 V | n source L=0.5, 6.25 uA/um: VGS / gm/ID / V_A | n follower L=0.45, 25 uA/um | p source L=0.5, 6.25 uA/um | p output L=0.4, 4.5 uA/um |
|---|---|---|---|---|---|---|---|---|
| mos_ff 25 C | 0.621 V / 202 uA/V2 | 0.811 V | 0.575 V / 53 uA/V2 | 0.918 V | 0.784 V / 8.6 / 5.7 V | 0.954 V / 4.9 / 7.7 V | 0.986 V / 4.5 / 30.2 V | 0.847 V / 5.9 / 19.6 V |
| mos_ss 25 C | 0.762 V / 185 uA/V2 | 0.954 V | 0.696 V / 46 uA/V2 | 1.059 V | 0.918 V / 8.1 / 5.9 V | 1.115 V / 4.6 / 8.1 V | 1.128 V / 4.3 / 29.8 V | 0.997 V / 5.6 / 20.0 V |
| mos_tt -40 C | 0.739 V / 268 uA/V2 | 0.923 V | 0.695 V / 58 uA/V2 | 1.034 V | 0.866 V / 9.4 / 5.2 V | 1.024 V / 5.4 / 7.3 V | 1.078 V / 4.9 / 30.6 V | 0.956 V / 6.3 / 19.1 V |
| mos_tt 125 C | 0.613 V / 123 uA/V2 | 0.820 V | 0.522 V / 38 uA/V2 | 0.899 V | 0.822 V / 6.8 / 7.0 V | 1.055 V / 3.8 / 8.6 V | 1.009 V / 3.8 / 28.4 V | 0.854 V / 5.0 / 20.8 V |
| mos_tt 25 C | 0.692 V / 193 uA/V2 | 0.882 V | 0.635 V / 49 uA/V2 | 0.988 V | 0.852 V / 8.3 / 5.8 V | 1.035 V / 4.7 / 7.9 V | 1.057 V / 4.4 / 30.0 V | 0.922 V / 5.8 / 19.8 V |

| res corner | temp | rppd ohm per drawn square | rppd w=1u l=10u ohm | rsil ohm per drawn square | rsil w=1u l=10u ohm | R_TR ohm | TERM50 ohm |
|---|---|---|---|---|---|---|---|
| res_bcs | -40 C | 229.0 | 2364.6 | 4.684 | 53.98 | 470.5 | 44.78 |
| res_bcs | 125 C | 236.0 | 2423.2 | 7.712 | 88.88 | 458.3 | 45.92 |
| res_bcs | 25 C | 231.1 | 2381.6 | 5.865 | 67.60 | 464.9 | 45.12 |
| res_typ | -40 C | 254.5 | 2619.0 | 5.447 | 61.61 | 506.2 | 49.62 |
| res_typ | 125 C | 262.2 | 2685.4 | 8.967 | 101.44 | 495.2 | 50.91 |
| res_typ | 25 C | 256.8 | 2638.5 | 6.820 | 77.15 | 500.9 | 50.00 |
| res_wcs | -40 C | 279.9 | 2873.5 | 6.209 | 69.23 | 542.0 | 54.46 |
| res_wcs | 125 C | 288.4 | 2947.5 | 10.223 | 113.99 | 532.0 | 55.89 |
| res_wcs | 25 C | 282.5 | 2895.3 | 7.775 | 86.70 | 537.0 | 54.89 |
<!-- devices:end -->
