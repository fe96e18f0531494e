"""SPICE benches of the support cells, for our netlists and the kit's alike.

Conditions (every figure these benches make): tt (mos_tt), 25 C, VDD = 1.2 V.
Input: a linear ramp, 0-100 % in SLEW_0_100 (so 20-80 % is 0.6 of it); delays 50 % to 50 %;
transitions 20-80 %. Loads: a fixed capacitor, or FO4 (the cell drives four copies of
itself and is driven by a fifth, so its input edge is a real one).
"""
from __future__ import annotations

from dataclasses import dataclass

from swpecl import sim

VDD = 1.2
TEMP = 25
SLEW_0_100 = 50e-12
FIXED_LOAD = 10e-15
T_RISE, T_FALL, T_END = 0.2e-9, 1.2e-9, 2.4e-9

# every name a pin may carry in our cells or the kit's, to its bench node
NODES = {"VDD": "vdd", "VSS": "vss", "VPB": "vdd", "VNB": "vss", "A": "in", "Y": "out",
         "X": "out", "HI": "out", "LO": "out", "L_HI": "out", "L_LO": "out"}


@dataclass(frozen=True)
class Dut:
    name: str               # subcircuit name: INV_X1 or sg13g2_inv_1
    source: str             # schematic, extracted or kit
    inverting: bool = True

    def x(self, inst: str, **nodes: str) -> str:
        path, sub = sim.netlist(self.name, self.source)
        return sim.instance(inst, path, sub, {**NODES, **nodes})

    def include(self) -> str:
        return f".include {sim.netlist(self.name, self.source)[0]}"


def _head(title: str) -> str:
    return (f"* {title}\n* tt, {TEMP} C, VDD {VDD} V\n.temp {TEMP}\n{sim.models('tt')}"
            f"Vdd vdd 0 {VDD} AC 1\nVss vss 0 0\n")


def _ramp(node: str) -> str:
    r, f = T_RISE, T_FALL
    return (f"Va {node} 0 DC 0 PWL(0 0 {r} 0 {r + SLEW_0_100} {VDD} {f} {VDD} "
            f"{f + SLEW_0_100} 0)\n")


def _edges(inp: str, out: str, inverting: bool) -> str:
    h, lo, hi = VDD / 2, 0.2 * VDD, 0.8 * VDD
    o_up, o_dn = ("fall", "rise") if inverting else ("rise", "fall")
    return "\n".join([
        f"meas tran t_in_rise_out trig v({inp}) val={h} rise=1 targ v({out}) val={h} {o_up}=1",
        f"meas tran t_in_fall_out trig v({inp}) val={h} fall=1 targ v({out}) val={h} {o_dn}=1",
        f"meas tran tr_out trig v({out}) val={lo} rise=1 targ v({out}) val={hi} rise=1",
        f"meas tran tf_out trig v({out}) val={hi} fall=1 targ v({out}) val={lo} fall=1",
        f"meas tran v_out_in_hi find v({out}) at={T_FALL - 0.1e-9}",
        f"meas tran v_out_in_lo find v({out}) at={T_END - 0.1e-9}",
    ])


def delay(dut: Dut, load: str = "fixed") -> dict[str, float]:
    """Delays, transitions, output levels, input charge and leakage of a one-input cell."""
    if load == "fixed":
        body = _ramp("in") + dut.x("dut", A="in", Y="out", X="out") + f"\nCl out 0 {FIXED_LOAD}\n"
        inp = "in"
    elif load == "fo4":
        body = (_ramp("src") + dut.x("drv", A="src", Y="in", X="in") + "\n"
                + dut.x("dut", A="in", Y="out", X="out") + "\n"
                + "\n".join(dut.x(f"ld{i}", A="out", Y=f"n{i}", X=f"n{i}") for i in range(4)) + "\n")
        inp = "in"
    else:
        raise ValueError(f"load {load!r}: use fixed or fo4")
    deck = (_head(f"{dut.name} ({dut.source}) delay, load {load}") + dut.include() + "\n" + body
            + ".control\n"
            + f"tran 0.5p {T_END}\n" + _edges(inp, "out", dut.inverting) + "\n"
            + f"meas tran q_in integ i(va) from={T_RISE - 50e-12} to={T_FALL - 50e-12}\n"
            + f"dc Va 0 {VDD} {VDD}\n"
            + "meas dc i_leak_in_lo find i(vdd) at=0\n"
            + f"meas dc i_leak_in_hi find i(vdd) at={VDD}\n"
            + ".endc\n.end\n")
    return sim.run(deck, f"{dut.name}_{dut.source}_{load}")


def tie(dut: Dut) -> dict[str, float]:
    """Output level after a supply ramp 0 -> VDD in 1 ns, and leakage."""
    deck = (f"* {dut.name} ({dut.source}) power-up\n* tt, {TEMP} C, VDD {VDD} V\n.temp {TEMP}\n"
            + sim.models("tt") + dut.include() + "\n"
            + f"Vdd vdd 0 PWL(0 0 1n {VDD})\nVss vss 0 0\n"
            + dut.x("dut") + "\nCl out 0 1f\n.control\ntran 1p 5n\n"
            + "meas tran v_out find v(out) at=4.9n\n"
            + "meas tran i_leak find i(vdd) at=4.9n\n.endc\n.end\n")
    return sim.run(deck, f"{dut.name}_{dut.source}_tie")


def decap(dut: Dut) -> dict[str, float]:
    """Small-signal capacitance VDD-VSS at 1 MHz, and leakage."""
    deck = (_head(f"{dut.name} ({dut.source}) capacitance") + dut.include() + "\n"
            + dut.x("dut") + "\n.control\nop\nlet i_leak = i(vdd)\nprint i_leak\n"
            + "ac lin 1 1e6 1e6\nlet c_vdd = abs(imag(i(vdd)))/(2*pi*1e6)\n"
            + "print c_vdd\n.endc\n.end\n")
    return sim.run(deck, f"{dut.name}_{dut.source}_decap")
