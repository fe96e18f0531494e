"""BIASREP layout: the bias generator of the PECL transmitter (cdl/BIASREP.cdl) with its
references (PECLREF, flattened in) and the two R_TR replica terminations.

    python -m swpecl.blocks.signoff BIASREP   (build/gds/BIASREP.gds, top cell BIASREP, signed off)

Placed and routed by PECLTX's placer (swpecl.blocks.pecltx.place): ringed tiles in two rows
round a channel of Metal3 tracks. R_TR is drawn by its own generator (swpecl.blocks.r_tr)
inside a tie ring; the bandgap's pnpMPA are the kit PCell. The PECLREF nets are named
xref_<net> on their tracks, so the extracted netlist keeps them as ports.
"""
from __future__ import annotations

import gdsfactory as gf

from swpecl import ROOT
from swpecl.blocks.pecltx import devices, place

CDL = ROOT / "cdl" / "BIASREP.cdl"
# DC currents (mA) the metal is sized for (see PECLTX_MA): the replica is PECLTX's /10,
# the V_T buffer sinks both R_TR currents (0.57 + 2.1 mA), the rest is bias at 0.1 mA.
BIASREP_MA = {"VDD": 8.0, "VSS": 6.0, "VT": 2.7, "VOHP": 2.1, "T7R": 1.6, "@MTS": 2.7,
              "@MR7T": 1.6, "@MR7A": 1.6, "@MR9A": 1.5, "@MR9B": 1.5, "@MR4A": 1.0, "@MR4B": 1.0}


@gf.cell
def biasrep() -> gf.Component:
    ports, devs = devices(CDL, "BIASREP")
    return place("BIASREP", ports, devs, BIASREP_MA,
                 right_pins=("VCH", "VCL", "VCLP", "VBN", "VBP", "VCMR"))

