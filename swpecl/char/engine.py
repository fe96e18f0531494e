"""Table points as ngspice decks: one deck a (arc, input slew, load), one a leakage state.

Waveform (stated in every Liberty header): the input is a linear ramp whose 20-80 % time is the
table's slew (0-100 % = slew / 0.6); delay is 50 % in to 50 % out; transition is 20-80 %.
Input capacitance is the charge the input takes while it ramps (0-100 %) over VDD: the charge
the driving stage sees while it switches, Miller charge included as far as the output moves
within the ramp.
Internal energy of an edge is the mean of the charge the power pins deliver and the charge the
ground pins take over that edge, times VDD, less the 1/2 C V^2 that OpenSTA adds per
transition as switching power. Rise and fall then split the cell's own energy evenly, as the
kit's Liberty does, and their sum is the energy the supply really delivers per cycle.

Every result is cached under build/char/cache by the SHA-256 of its deck and the netlist the
deck includes, so a run resumes where it stopped and a changed netlist is measured anew.
"""
from __future__ import annotations

import hashlib
import itertools
import json
import re
from dataclasses import dataclass
from pathlib import Path

from swpecl import BUILD, sim
from swpecl.cells import Cell
from swpecl.char import logic
from swpecl.char.corners import Corner
from swpecl.util import write_atomic

CACHE = BUILD / "char" / "cache"
SLEW_FRACTION = 0.6            # 20-80 % of a linear 0-100 % ramp
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)   # ns, the kit's index_1
LOADS_X1 = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)     # pF, the kit's inv_1 index_2
T0 = 0.05                      # ns before the first edge
SETTLE = (0.5, 40.0)           # ns + ns/pF per unit drive: time for an output to settle
TMAX = 0.002                   # ns, largest time step: 20-80 % of a 1 fF output is ~10 ps,
                               # and a 2 ps step keeps it within 1 % of a 20x finer one


def drive(cell: Cell) -> int:
    if cell.drive:
        return cell.drive
    m = re.search(r"_X(\d+)$", cell.name)
    return int(m.group(1)) if m else 1


def loads(cell: Cell) -> tuple[float, ...]:
    """Load index sized for the cell's drive: the kit's X1 index times the drive."""
    return tuple(round(c * drive(cell), 6) for c in LOADS_X1)


@dataclass(frozen=True)
class Arc:
    pin: str
    out: str
    positive: bool                       # positive_unate
    side: tuple[tuple[str, int], ...]    # other inputs, held


def arcs(cell: Cell) -> list[Arc]:
    """Every input-to-output arc of a combinational cell, each at the first side-input state
    (in binary order) where the input toggles the output."""
    out = []
    for o, func in cell.outputs.items():
        for pin in cell.inputs:
            if pin not in logic.names(func):
                continue
            others = [p for p in cell.inputs if p != pin]
            for vals in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, vals))
                lo, hi = (logic.evaluate(func, side | {pin: v}) for v in (0, 1))
                if lo != hi:
                    out.append(Arc(pin, o, hi == 1, tuple(side.items())))
                    break
    return out


def states(cell: Cell) -> list[tuple[tuple[str, int], ...]]:
    """Every input state, as ((pin, value), ...) so that it can key a result."""
    return [tuple(zip(cell.inputs, v)) for v in itertools.product((0, 1), repeat=len(cell.inputs))]


def when(cell: Cell, state: tuple[tuple[str, int], ...]) -> str:
    """Liberty `when` of an input state, outputs included as the kit writes them (A&!Y)."""
    state = dict(state)
    terms = [(p if v else f"!{p}") for p, v in state.items()]
    for o, func in cell.outputs.items():
        terms.append(o if logic.evaluate(func, state) else f"!{o}")
    return "&".join(terms)


# --- decks -------------------------------------------------------------------------------
def swing(cell: Cell, corner: Corner, pin: str) -> float:
    """Volts a signal pin swings: its related power pin's (the cell's Liberty hook, else its
    domain), so a level shifter's input and output edges are timed at their own 50 %."""
    related = cell.liberty.get("pin", {}).get(pin, {}).get("related_power_pin", cell.domain[0])
    return corner.supplies[related]


def _supplies(cell: Cell, corner: Corner) -> str:
    return "".join(f"V{p} {p.lower()} 0 {corner.supplies[p]}\n" for p in cell.power)


def deck_head(cell: Cell, corner: Corner, source: str, what: str) -> tuple[str, Path]:
    path, sub = sim.netlist(cell.name, source)
    head = (f"* {cell.name} ({source}) {what}\n"
            f"* {corner.name}: mos_{corner.mos}, {corner.temp} C, VDD {corner.vdd} V\n"
            f".temp {corner.temp}\n{sim.models(corner.mos)}.include {path}\n"
            + _supplies(cell, corner))
    return head, path


def dut_line(cell: Cell, corner: Corner, source: str, conn: dict[str, str]) -> str:
    path, sub = sim.netlist(cell.name, source)
    nodes = {p: p.lower() for p in cell.power} | conn
    return sim.instance("dut", path, sub, nodes) + "\n"


def energy_meas(cell: Cell, tag: str, t_from: float, t_to: float) -> str:
    return "".join(f"meas tran q_{p.lower()}_{tag} integ i(v{p.lower()}) from={t_from}n to={t_to}n\n"
                   for p in cell.power)


def point_deck(cell: Cell, arc: Arc, corner: Corner, slew: float, load: float,
               source: str = "extracted", attempt: int = 0, stretch: int = 1) -> tuple[str, Path]:
    """Input rises then falls; both output edges measured in one transient. A further attempt
    shrinks the largest step by 3 %: when the ramp's end falls on a whole number of steps,
    ngspice 45 can be left a ~1e-24 s step before that breakpoint and stop ("timestep too
    small"), and a step off that grid avoids it. stretch lengthens each edge's window."""
    v, vo, ramp = swing(cell, corner, arc.pin), swing(cell, corner, arc.out), slew / SLEW_FRACTION
    window = (SETTLE[0] + SETTLE[1] * load / drive(cell)) * stretch
    t1 = T0 + ramp + window
    t_end = t1 + ramp + window
    head, path = deck_head(cell, corner, source, f"arc {arc.pin}->{arc.out}, slew {slew} ns, load {load} pF")
    side = "".join(f"V{p} {p.lower()} 0 {swing(cell, corner, p) if val else 0}\n" for p, val in arc.side)
    conn = {p: p.lower() for p in cell.inputs} | {arc.pin: "in"} | {o: o.lower() for o in cell.outputs}
    conn[arc.out] = "out"
    h, ho, lo, hi = v / 2, vo / 2, 0.2 * vo, 0.8 * vo
    out_on_rise = "rise" if arc.positive else "fall"
    out_on_fall = "fall" if arc.positive else "rise"
    deck = (head + side
            + f"Vin in 0 PWL(0 0 {T0}n 0 {T0 + ramp}n {v} {t1}n {v} {t1 + ramp}n 0)\n"
            + dut_line(cell, corner, source, conn) + f"Cload out 0 {load}p\n"
            # Gear: within 0.5 % of trapezoidal at a 20x finer step, and it stalls less
            # often where a slow ramp ends on a loaded output
            + ".option method=gear\n.control\n"
            + f"tran {min(ramp, 0.2) / 50}n {t_end}n 0 {min(ramp / 50, TMAX) * 0.97 ** attempt:.6g}n\n"
            + f"meas tran d_inrise trig v(in) val={h} rise=1 targ v(out) val={ho} {out_on_rise}=1\n"
            + f"meas tran d_infall trig v(in) val={h} fall=1 targ v(out) val={ho} {out_on_fall}=1\n"
            + f"meas tran t_rise trig v(out) val={lo} rise=1 targ v(out) val={hi} rise=1\n"
            + f"meas tran t_fall trig v(out) val={hi} fall=1 targ v(out) val={lo} fall=1\n"
            + f"meas tran q_in_inrise integ i(vin) from={T0}n to={T0 + ramp}n\n"
            + f"meas tran q_in_infall integ i(vin) from={t1}n to={t1 + ramp}n\n"
            + energy_meas(cell, "inrise", 0, t1) + energy_meas(cell, "infall", t1, t_end)
            + f"meas tran v_in_hi find v(out) at={t1}n\n"
            + f"meas tran v_in_lo find v(out) at={t_end - 0.001}n\n"
            + ".endc\n.end\n")
    return deck, path


def leakage_deck(cell: Cell, corner: Corner, state: tuple[tuple[str, int], ...],
                 source: str = "extracted") -> tuple[str, Path]:
    state = dict(state)
    head, path = deck_head(cell, corner, source, f"leakage {state or 'static'}")
    ins = "".join(f"V{p} {p.lower()} 0 {swing(cell, corner, p) if val else 0}\n" for p, val in state.items())
    conn = {p: p.lower() for p in list(cell.inputs) + list(cell.outputs)}
    deck = (head + ins + dut_line(cell, corner, source, conn) + ".control\nop\n"
            + "".join(f"let i_{p.lower()} = i(v{p.lower()})\nprint i_{p.lower()}\n"
                      for p in powered(cell, corner))
            + ".endc\n.end\n")
    return deck, path


# --- running -----------------------------------------------------------------------------
def key(deck: str, netlist: Path) -> str:
    return hashlib.sha256((deck + netlist.read_text()).encode()).hexdigest()[:24]


class MeasureError(RuntimeError):
    """ngspice ran but did not make every measurement a deck needs."""


def run(deck: str, netlist: Path, need: tuple[str, ...] = (), fresh: bool = False) -> dict[str, float]:
    """Measurements of a deck, from the cache (unless fresh) or from ngspice; every name in
    need must be there. A failed deck is cached as failed too, so a resumed run skips it."""
    k = key(deck, netlist)
    f = CACHE / f"{k}.json"
    if f.exists() and not fresh:
        vals = json.loads(f.read_text())
    else:
        vals = sim.run(deck, f"char_{k}", timeout=3600)   # a flop deck can take minutes on a loaded host
        missing = [n for n in need if n not in vals] + ["a full run (aborted)"] * ("_aborted" in vals)
        if missing:
            vals = {"_failed": f"ngspice measured no {', '.join(missing)} in "
                               f"{sim.SIM / 'runs' / ('char_' + k + '.cir')} (see its .log)"}
        write_atomic(f, json.dumps(vals, sort_keys=True))
    if "_failed" in vals:
        raise MeasureError(vals["_failed"])
    return vals


POINT_MEASURES = ("d_inrise", "d_infall", "t_rise", "t_fall", "q_in_inrise", "q_in_infall",
                  "v_in_hi", "v_in_lo")
SETTLED = 0.01                 # output within 1 % of its rail at the end of each edge's window
STRETCH = 4                    # an unsettled point is measured again with windows this much longer


def point(cell: Cell, arc: Arc, corner: Corner, slew: float, load: float,
          source: str = "extracted", fresh: bool = False) -> dict[str, float]:
    """One table point in Liberty units (ns, pF, pJ): delays and transitions by output edge,
    internal energy by output edge, input capacitance by input edge. An output that has not
    settled at the end of its window is measured again with windows STRETCH times as long."""
    v, vo = swing(cell, corner, arc.pin), swing(cell, corner, arc.out)
    for stretch in (1, STRETCH, STRETCH ** 2):
        try:
            m = _point_run(cell, arc, corner, slew, load, source, fresh, stretch)
        except MeasureError:
            if stretch == STRETCH ** 2:
                raise
            continue                     # an edge may not have ended within its window
        ends = (("v_in_hi", vo * arc.positive), ("v_in_lo", vo * (not arc.positive)))
        late = [(name, want) for name, want in ends if abs(m[name] - want) > SETTLED * vo]
        if not late:
            break
    else:
        name, want = late[0]
        raise MeasureError(f"{cell.name} {arc.pin}->{arc.out} at {slew} ns, {load} pF: output "
                           f"{m[name]:.3f} V at the end of its window, not {want:.2f} V; "
                           "lengthen SETTLE in swpecl/char/engine.py")
    e = {tag: internal_energy(cell, corner, m, tag, load, vo) for tag in ("inrise", "infall")}
    out_rise_tag = "inrise" if arc.positive else "infall"
    out_fall_tag = "infall" if arc.positive else "inrise"
    return {
        "cell_rise": m["d_inrise" if arc.positive else "d_infall"] * 1e9,
        "cell_fall": m["d_infall" if arc.positive else "d_inrise"] * 1e9,
        "rise_transition": m["t_rise"] * 1e9,
        "fall_transition": m["t_fall"] * 1e9,
        "rise_power": e[out_rise_tag],
        "fall_power": e[out_fall_tag],
        "rise_capacitance": -m["q_in_inrise"] / v * 1e12,
        "fall_capacitance": m["q_in_infall"] / v * 1e12,
    }


def _point_run(cell: Cell, arc: Arc, corner: Corner, slew: float, load: float, source: str,
               fresh: bool, stretch: int) -> dict[str, float]:
    """The point's measurements; up to two further attempts with a shorter largest step."""
    for attempt in range(2):
        try:
            return run(*point_deck(cell, arc, corner, slew, load, source, attempt, stretch),
                       POINT_MEASURES, fresh)
        except MeasureError:
            pass
    return run(*point_deck(cell, arc, corner, slew, load, source, 2, stretch), POINT_MEASURES, fresh)


def internal_energy(cell: Cell, corner: Corner, m: dict[str, float], tag: str, load: float,
                    v_out: float | None = None) -> float:
    """pJ of an edge from energy_meas charges: the mean of the energy the power pins deliver
    (charge times each one's voltage; i < 0 leaves a source) and of the charge out through the
    grounds times the supplies' charge-weighted voltage (VDD where all are at VDD), less
    1/2 C V^2 of the load at the output's swing v_out (default VDD)."""
    vo = corner.vdd if v_out is None else v_out
    qp = {p: -m[f"q_{p.lower()}_{tag}"] for p in powered(cell, corner)}
    qg = sum(m[f"q_{p.lower()}_{tag}"] for p in cell.power if corner.supplies[p] <= 0)
    e = sum(q * corner.supplies[p] for p, q in qp.items())
    vbar = e / sum(qp.values()) if abs(sum(qp.values())) > 1e-18 else vo
    return (e + qg * vbar) / 2 * 1e12 - load * vo * vo / 2


def powered(cell: Cell, corner: Corner) -> list[str]:
    return [p for p in cell.power if corner.supplies[p] > 0]


def leakage_power(cell: Cell, corner: Corner, m: dict[str, float]) -> float:
    """pW: every power supply's measured current i_<pin> times its voltage."""
    return -sum(corner.supplies[p] * m[f"i_{p.lower()}"] for p in powered(cell, corner)) * 1e12


def leakage(cell: Cell, corner: Corner, state: tuple[tuple[str, int], ...],
            source: str = "extracted") -> float:
    """Leakage power in pW of a combinational cell in an input state (operating point)."""
    deck, path = leakage_deck(cell, corner, state, source)
    m = run(deck, path, tuple(f"i_{p.lower()}" for p in powered(cell, corner)))
    return leakage_power(cell, corner, m)
