"""Sequential arcs of an edge-triggered flip-flop: clock-to-Q, clear-to-Q, setup, hold, recovery,
removal and minimum pulse width, and the Liberty cell group that holds them.

A flop's spec (Cell.seq) names its pins: {"clock": "CLK", "data": "D", "clear": "RESET_B",
"clear_active": 0, "state": ("IQ", "IQN"), "hold": {pin: value}} (hold: further inputs kept
at a value during characterization, e.g. SAVE/RESTORE of a retention flop). A latch names
"enable" in place of "clock": its arcs are enable-to-Q, D-to-Q while open, setup and hold
(recovery and removal of its clear) to the closing (falling) enable, and the enable's high
pulse width.

A retention cell adds "retention": {"save": pin, "restore": pin, "state": ("IQ2", "IQN2"),
"pin": "BQ", "power": "VDDAO"}: a second latch group models the balloon (enable SAVE, data_in
Q), an internal pin (pin, related to power) shows its state, and the ff (latch) group's clear
and preset take the restore from that pin, as Yosys PR 5496's tests/liberty/retention.lib
models a balloon cell (OpenSTA reads only pins in a sequential group's expressions, so the
internal pin stands where that test names the state); SAVE and RESTORE get a minimum pulse
width (the shortest pulse that writes the balloon over its opposite value, or restores it over
the opposite state), and Q a RESTORE arc: preset where the balloon holds 1, clear where 0.

Every constraint is a bisection on the offset between the constrained pin's 50 % and the
clock's 50 % (resolution RES), each trial one cached ngspice deck, so a run resumes:
- setup / recovery: the latest arrival for which Q still switches at the clock edge with a
  clock-to-Q delay at most PUSHOUT times the delay with a long setup;
- hold: the earliest change after the clock for which Q still takes the value D had at the
  edge, with at most PUSHOUT times its delay, and keeps it;
- removal: the earliest release after the clock for which Q keeps its cleared value, never
  moving more than GLITCH x VDD;
- minimum pulse width: the shortest clock (or clear) pulse that still sets the flop.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from swpecl.cells import Cell
from swpecl.char import engine
from swpecl.char.corners import Corner
from swpecl.char.liberty import Group, index, table_values
from swpecl.signoff.common import jobs

CONSTRAINT_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)    # ns, the kit's CONSTRAINT_4x4 index
D_SLEW = 0.0966                                      # ns, data edge of the delay benches
D_RAMP = D_SLEW / 0.6
PUSHOUT, GLITCH, RES = 1.10, 0.10, 0.002             # 10 % push-out, 10 % glitch, 2 ps
T_CLK = 1.5                                          # ns, clock edge (50 %) before its ramp
CONSTRAINT_TMAX = 0.02                               # ns: 2 ps on a setup time against a 5 ps step
LEAK_END = 10000.0                                   # ns: slow internal nodes settle in ~5 us
SET_UP = (1.0, 1.6)    # ns, a clock pulse that sets the state: 0.7 ns after the clear's release,
                       # 0.6 ns wide (a retention flop at ss 125 C needs more than 0.3 ns of each)


@dataclass(frozen=True)
class Edge:
    t: float        # ns, 50 % crossing
    level: int      # value after the edge
    slew: float     # ns, 20-80 %


def pwl(v: float, start: int, edges: list[Edge]) -> str:
    """A PWL source text from a start level and edges at their 50 % times (linear ramps)."""
    pts, level = [(0.0, start * v)], start
    for e in sorted(edges, key=lambda e: e.t):
        ramp = e.slew / engine.SLEW_FRACTION
        pts += [(e.t - ramp / 2, level * v), (e.t + ramp / 2, e.level * v)]
        level = e.level
    return " ".join(f"{t:.6g}n {x:.6g}" for t, x in pts)


class Flop:
    """One flip-flop or latch at one corner, from one netlist source: its benches."""

    def __init__(self, cell: Cell, corner: Corner, source: str = "extracted"):
        self.cell, self.corner, self.source = cell, corner, source
        s = cell.seq
        self.latch = "enable" in s          # a latch: "enable" in place of "clock"
        self.clk, self.d, self.clr = s.get("clock") or s["enable"], s["data"], s.get("clear")
        self.clr_on = s.get("clear_active", 0)
        self.held = dict(s.get("hold", {}))
        self.q = {o: f == s["state"][0] for o, f in cell.outputs.items()}   # True: Q, False: QN
        self.v = corner.vdd

    def deck(self, waves: dict[str, tuple[int, list[Edge]]], loads: dict[str, float],
             t_end: float, meas: str, what: str, tmax: float | None = None,
             attempt: int = 0) -> tuple[str, object]:
        """A transient of the flop under waves; tmax bounds the step (ns, default
        CONSTRAINT_TMAX), 3 % less on each further attempt (see engine.point_deck)."""
        tmax = (tmax or CONSTRAINT_TMAX) * 0.97 ** attempt
        waves = self._init(waves)
        head, path = engine.deck_head(self.cell, self.corner, self.source, what)
        src = "".join(f"V{p} {p.lower()} 0 PWL({pwl(self.v, st, ed)})\n" for p, (st, ed) in waves.items())
        src += "".join(f"V{p} {p.lower()} 0 {self.v * val}\n" for p, val in self.held.items()
                       if p not in waves)
        conn = {p: p.lower() for p in list(self.cell.inputs) + list(self.cell.outputs)}
        caps = "".join(f"C{o} {o.lower()} 0 {c}p\n" for o, c in loads.items())
        deck = (head + src + engine.dut_line(self.cell, self.corner, self.source, conn) + caps
                + ".option method=gear\n.control\n"
                + f"tran {tmax / 2:.6g}n {t_end:.6g}n 0 {tmax:.6g}n\n" + meas + ".endc\n.end\n")
        return deck, path

    def _run(self, need: tuple[str, ...], *deck_args) -> dict[str, float]:
        """Measurements of the deck self.deck(*deck_args), tried with up to three step sizes."""
        for attempt in range(3):
            deck, path = self.deck(*deck_args, attempt=attempt)
            try:
                return engine.run(deck, path, need)
            except engine.MeasureError:
                if attempt == 2:
                    raise

    def _init(self, waves: dict[str, tuple[int, list[Edge]]]) -> dict[str, tuple[int, list[Edge]]]:
        """Without a clear, a cell powers up in either state: a clock (enable) pulse at
        0.1-0.35 ns, while D is still at its start value, sets a known one first."""
        start, edges = waves[self.clk]
        if self.clr or (self.latch and start) or min(e.t for e in edges) < 0.6:
            return waves
        pulse = [Edge(0.1, 1 - start, D_SLEW), Edge(0.35, start, D_SLEW)]
        return waves | {self.clk: (start, pulse + edges)}

    def _reset_waves(self, release: float) -> dict[str, tuple[int, list[Edge]]]:
        """Clear held active from t=0, released at release (fast edge), when there is a clear."""
        if not self.clr:
            return {}
        return {self.clr: (self.clr_on, [Edge(release, 1 - self.clr_on, D_SLEW)])}

    # --- clock to Q: Q rises at the first clock edge, falls at the second -------------------
    def clk_to_q(self, out: str, slew: float, load: float) -> dict[str, float]:
        window, r = 1.0 + engine.SETTLE[1] * load, slew / engine.SLEW_FRACTION
        t1 = T_CLK + r                      # rising clock edges at t1 and t2 (50 %)
        t_fall = t1 + r + window
        t2 = t_fall + r + window
        t_end = t2 + r / 2 + window
        waves = {self.clk: (0, [Edge(t1, 1, slew), Edge(t_fall, 0, slew), Edge(t2, 1, slew)]),
                 self.d: (0, [Edge(0.5, 1, D_SLEW), Edge(t_fall + r / 2 + window / 2, 0, D_SLEW)])}
        waves |= self._reset_waves(0.3)
        h, lo, hi = self.v / 2, 0.2 * self.v, 0.8 * self.v
        first, second = ("rise", "fall") if self.q[out] else ("fall", "rise")
        o, td = out.lower(), f"td={t1 - r / 2}n"
        # the clock crosses 50 % at t1 and t2 by construction; count Q edges from the first
        meas = (f"meas tran d_first trig at={t1}n targ v({o}) val={h} {td} {first}=1\n"
                f"meas tran d_second trig at={t2}n targ v({o}) val={h} td={t2 - r / 2}n {second}=1\n"
                f"meas tran t_rise trig v({o}) val={lo} {td} rise=1 targ v({o}) val={hi} {td} rise=1\n"
                f"meas tran t_fall trig v({o}) val={hi} {td} fall=1 targ v({o}) val={lo} {td} fall=1\n"
                f"meas tran q_clk integ i(v{self.clk.lower()}) from={t1 - r / 2}n to={t1 + r / 2}n\n"
                f"meas tran q_d integ i(v{self.d.lower()}) from={0.5 - D_RAMP / 2}n to={0.5 + D_RAMP / 2}n\n"
                + engine.energy_meas(self.cell, "first", t1 - r / 2, t_fall - r / 2)
                + engine.energy_meas(self.cell, "second", t2 - r / 2, t_end))
        m = self._run(("d_first", "d_second", "t_rise", "t_fall"), waves, {out: load}, t_end,
                      meas, f"{self.clk}->{out}, slew {slew} ns, load {load} pF", min(r / 50, engine.TMAX))
        e = {tag: engine.internal_energy(self.cell, self.corner, m, tag, load)
             for tag in ("first", "second")}
        rise_tag, fall_tag = ("first", "second") if self.q[out] else ("second", "first")
        return {"cell_rise": m[f"d_{rise_tag}"] * 1e9, "cell_fall": m[f"d_{fall_tag}"] * 1e9,
                "rise_transition": m["t_rise"] * 1e9, "fall_transition": m["t_fall"] * 1e9,
                "rise_power": e[rise_tag], "fall_power": e[fall_tag],
                "clock_capacitance": -m["q_clk"] / self.v * 1e12,
                "data_capacitance": -m["q_d"] / self.v * 1e12}

    # --- clear to Q: capture 1, then assert the clear ----------------------------------------
    def clear_to_q(self, out: str, slew: float, load: float) -> dict[str, float]:
        window = 1.0 + engine.SETTLE[1] * load
        t_clr = T_CLK + window + slew / engine.SLEW_FRACTION     # Q has settled under its load
        waves = {self.clk: (0, [Edge(T_CLK, 1, D_SLEW), Edge(T_CLK + 0.5, 0, D_SLEW)]),
                 self.d: (0, [Edge(0.5, 1, D_SLEW)]),
                 self.clr: (1 - self.clr_on, [Edge(t_clr, self.clr_on, slew)])}
        o, h = out.lower(), self.v / 2
        edge = "fall" if self.q[out] else "rise"
        clr_edge = "rise" if self.clr_on else "fall"
        meas = (f"meas tran d trig v({self.clr.lower()}) val={h} {clr_edge}=1 targ v({o}) val={h} {edge}=1\n"
                f"meas tran t trig v({o}) val={(0.8 if edge == 'fall' else 0.2) * self.v} {edge}=1 "
                f"targ v({o}) val={(0.2 if edge == 'fall' else 0.8) * self.v} {edge}=1\n"
                f"meas tran q_clr integ i(v{self.clr.lower()}) from={t_clr - slew / 1.2}n "
                f"to={t_clr + slew / 1.2}n\n")
        m = self._run(("d", "t"), waves, {out: load}, t_clr + window, meas,
                      f"{self.clr}->{out}, slew {slew} ns, load {load} pF",
                      min(slew / engine.SLEW_FRACTION / 50, engine.TMAX))
        kind = "fall" if edge == "fall" else "rise"
        return {f"cell_{kind}": m["d"] * 1e9, f"{kind}_transition": m["t"] * 1e9,
                "clear_capacitance": abs(m["q_clr"]) / self.v * 1e12}

    # --- retention: SAVE copies the state into the balloon, RESTORE copies it back ------------
    def _stored(self, balloon: int, q: int, t0: float,
                settle: float = 0.4) -> tuple[dict[str, tuple[int, list[Edge]]], float]:
        """Waves from t0 (ns) that leave the balloon holding `balloon` and the flop `q`: capture
        balloon, a long SAVE once Q has had `settle` ns (the balloon is written from Q, so Q's
        load sets it), capture q; D turns to q just after the first capture, so the second has
        a long setup at every corner. Returns the waves and the time they are done."""
        save = self.cell.seq["retention"]["save"]
        ts = t0 + 1.1 + settle
        waves = {self.clk: (0, [Edge(t0 + 0.5, 1, D_SLEW), Edge(t0 + 1.1, 0, D_SLEW),
                                Edge(ts + 1.0, 1, D_SLEW), Edge(ts + 1.6, 0, D_SLEW)]),
                 self.d: (balloon, [Edge(t0 + 1.4, q, D_SLEW)] if q != balloon else []),
                 save: (0, [Edge(ts, 1, D_SLEW), Edge(ts + 0.6, 0, D_SLEW)])}
        return waves, ts + 2.0

    @staticmethod
    def _merge(*waves: dict[str, tuple[int, list[Edge]]]) -> dict[str, tuple[int, list[Edge]]]:
        """Waves of consecutive steps as one: each pin starts as in the first step that has it."""
        out: dict[str, tuple[int, list[Edge]]] = {}
        for w in waves:
            for pin, (start, edges) in w.items():
                s0, e0 = out.get(pin, (start, []))
                level = e0[-1].level if e0 else s0
                if start != level and not edges:
                    raise ValueError(f"{pin} starts a step at {start} after ending the last at {level}")
                out[pin] = (s0, e0 + ([Edge(edges[0].t - 0.05, start, D_SLEW)] if start != level else [])
                            + edges)
        return out

    def restore_to_q(self, out: str, slew: float, load: float) -> dict[str, float]:
        """RESTORE (at slew) to Q, both edges: Q rises from a balloon holding 1 over a flop
        holding 0, and falls from a balloon holding 0 over a flop holding 1; RESTORE's and
        SAVE's input charge."""
        rise = self._restore_edge(out, slew, load, 1 if self.q[out] else 0)
        fall = self._restore_edge(out, slew, load, 0 if self.q[out] else 1)
        return {"cell_rise": rise["d"], "rise_transition": rise["t"],
                "cell_fall": fall["d"], "fall_transition": fall["t"],
                "restore_capacitance": rise["c_rs"], "save_capacitance": rise["c_sv"]}

    def _restore_edge(self, out: str, slew: float, load: float, balloon: int) -> dict[str, float]:
        """One RESTORE edge (one deck): the balloon holds `balloon`, the flop the opposite."""
        rs, save = self.cell.seq["retention"]["restore"], self.cell.seq["retention"]["save"]
        window, r = 1.0 + engine.SETTLE[1] * load, slew / engine.SLEW_FRACTION
        settle = window - 0.6               # Q settles under its load before SAVE and RESTORE
        stored, ready = self._stored(balloon, 1 - balloon, 0.3, settle)
        t1 = ready + settle + r
        t_sv = 0.3 + 1.1 + settle           # SAVE's rising edge (_stored)
        waves = self._merge(self._reset_waves(0.3), stored)
        waves[rs] = (0, [Edge(t1, 1, slew), Edge(t1 + r + window / 2, 0, slew)])
        o, h, lo, hi = out.lower(), self.v / 2, 0.2 * self.v, 0.8 * self.v
        edge = "rise" if balloon == self.q[out] else "fall"
        a, b = (lo, hi) if edge == "rise" else (hi, lo)
        meas = (f"meas tran d trig at={t1}n targ v({o}) val={h} td={t1 - r / 2}n {edge}=1\n"
                f"meas tran t trig v({o}) val={a} td={t1 - r / 2}n {edge}=1 "
                f"targ v({o}) val={b} td={t1 - r / 2}n {edge}=1\n"
                f"meas tran q_rs integ i(v{rs.lower()}) from={t1 - r / 2}n to={t1 + r / 2}n\n"
                f"meas tran q_sv integ i(v{save.lower()}) from={t_sv - D_RAMP / 2}n to={t_sv + D_RAMP / 2}n\n")
        m = self._run(("d", "t"), waves, {out: load}, t1 + r / 2 + window, meas,
                      f"{rs}->{out} {edge}, slew {slew} ns, load {load} pF", min(r / 50, engine.TMAX))
        return {"d": m["d"] * 1e9, "t": m["t"] * 1e9, "c_rs": -m["q_rs"] / self.v * 1e12,
                "c_sv": -m["q_sv"] / self.v * 1e12}

    def retention_pulse(self, pin: str, slew: float) -> float:
        """Shortest high pulse (50 % to 50 %) of SAVE that still writes the balloon over its
        opposite value, or of RESTORE that still restores it over the opposite state: the
        larger over both values."""
        ret = self.cell.seq["retention"]
        q = self._q_out().lower()
        r = slew / engine.SLEW_FRACTION

        def ok(level: int, w: float) -> bool:
            if w < r:       # full-swing pulses only
                return False
            if pin == ret["save"]:      # balloon !level, flop level; pulse; flop !level; restore
                setup, tp = self._stored(1 - level, level, 0.3)
                tc = tp + r
                after = {self.clk: (0, [Edge(tc + w + 1.0, 1, D_SLEW), Edge(tc + w + 1.6, 0, D_SLEW)]),
                         self.d: (level, [Edge(tp - 0.2, 1 - level, D_SLEW)]),
                         ret["restore"]: (0, [Edge(tc + w + 2.0, 1, D_SLEW), Edge(tc + w + 2.6, 0, D_SLEW)])}
                waves = self._merge(self._reset_waves(0.3), setup, after)
                waves[pin] = (0, waves[pin][1] + [Edge(tc, 1, slew), Edge(tc + w, 0, slew)])
                end = tc + w + 4.0
            else:                       # balloon level, flop !level; pulse
                setup, tp = self._stored(level, 1 - level, 0.3)
                tc = tp + r
                waves = self._merge(self._reset_waves(0.3), setup)
                waves[pin] = (0, [Edge(tc, 1, slew), Edge(tc + w, 0, slew)])
                end = tc + w + 2.5
            m = self._run(("qend",), waves, {}, end, f"meas tran qend find v({q}) at={end - 0.01}n\n",
                          f"{pin} pulse {w:.4f} ns, slew {slew}, value {level}")
            return abs(m["qend"] - level * self.v) < GLITCH * self.v
        return max(self._bisect(lambda w, lv=lv: ok(lv, w), 0.0, r + 3.0) for lv in (0, 1))

    # --- constraints ------------------------------------------------------------------------
    def _q_out(self) -> str:
        return next(o for o, pos in self.q.items() if pos)

    def _capture(self, pin: str, level: int, tau: float, pin_slew: float, clk_slew: float,
                 early: bool) -> dict[str, float]:
        """Q (from the opposite value) at a clock edge while pin moves to level tau before
        (early) or after the clock's 50 %. Returns the clock-to-Q delay (or none) and Q's
        largest move towards the new value."""
        q = self._q_out().lower()
        # the clock edge: after the set-up pulse (ends 1.6 ns) and the earliest pin edge
        t_clk = 3.5 + 2 * max(pin_slew, clk_slew) / engine.SLEW_FRACTION
        t_pin = t_clk - tau if early else t_clk + tau
        start_q = 1 - level if pin == self.d else 0
        waves = {self.clk: (0, [Edge(t_clk, 1, clk_slew)])}
        if pin == self.d:
            # Q starts at the opposite value: reset, then a clock pulse sets it (1.0-1.6 ns)
            waves[self.clk] = (0, [Edge(1.0, 1, D_SLEW), Edge(1.6, 0, D_SLEW), Edge(t_clk, 1, clk_slew)])
            waves[self.d] = (1 - level, [Edge(t_pin, level, pin_slew)])
            waves |= self._reset_waves(0.5)
        else:   # recovery / removal: clear released around the edge, D = 1
            waves[self.d] = (1, [])
            waves[pin] = (self.clr_on, [Edge(t_pin, 1 - self.clr_on, pin_slew)])
        h = self.v / 2
        towards = "rise" if (level if pin == self.d else 1) else "fall"
        end = t_clk + 2.5 + 2 * max(pin_slew, clk_slew) / engine.SLEW_FRACTION
        meas = (f"meas tran d trig at={t_clk}n targ v({q}) val={h} td={t_clk}n {towards}=1\n"
                f"meas tran qmax max v({q}) from={t_clk}n to={end}n\n"
                f"meas tran qmin min v({q}) from={t_clk}n to={end}n\n")
        m = self._run(("qmax", "qmin"), waves, {}, end, meas,
                      f"{pin} {'early' if early else 'late'} {tau:.4f} ns, {pin_slew}/{clk_slew} ns")
        move = m["qmax"] - start_q * self.v if towards == "rise" else start_q * self.v - m["qmin"]
        return {"d": m.get("d", float("inf")) * 1e9, "move": move}

    def _bisect(self, ok, lo: float, hi: float) -> float:
        """Smallest tau in [lo, hi] with ok(tau) (ok(hi) true, ok monotonic), to RES."""
        if not ok(hi):
            raise engine.MeasureError(f"{self.cell.name}: constraint does not pass even at {hi} ns")
        while hi - lo > RES:
            mid = (lo + hi) / 2
            lo, hi = (lo, mid) if ok(mid) else (mid, hi)
        return hi

    def setup(self, pin: str, level: int, pin_slew: float, clk_slew: float) -> float:
        """Setup (data pin) or recovery (clear pin): latest arrival before the clock."""
        far = 1.0 + max(pin_slew, clk_slew) / engine.SLEW_FRACTION     # settled long before
        ref = self._capture(pin, level, far, pin_slew, clk_slew, True)["d"]
        return self._bisect(lambda t: self._capture(pin, level, t, pin_slew, clk_slew, True)["d"]
                            <= PUSHOUT * ref, -far, far)

    def _hold_capture(self, level: int, tau: float, d_slew: float, clk_slew: float) -> dict[str, float]:
        """Q holds level; D goes to the opposite value well before the clock edge and back to
        level tau after it. Returns the clock-to-Q delay towards the opposite value and Q at
        the end."""
        q = self._q_out().lower()
        t_clk = 3.5 + 2 * max(d_slew, clk_slew) / engine.SLEW_FRACTION
        end = t_clk + 2.5 + 2 * max(d_slew, clk_slew) / engine.SLEW_FRACTION
        waves = {self.clk: (0, [Edge(1.0, 1, D_SLEW), Edge(1.6, 0, D_SLEW), Edge(t_clk, 1, clk_slew)]),
                 self.d: (level, [Edge(1.9, 1 - level, D_SLEW), Edge(t_clk + tau, level, d_slew)])}
        waves |= self._reset_waves(0.5)
        towards = "fall" if level else "rise"
        meas = (f"meas tran d trig at={t_clk}n targ v({q}) val={self.v / 2} td={t_clk}n {towards}=1\n"
                f"meas tran qend find v({q}) at={end - 0.01}n\n")
        m = self._run(("qend",), waves, {}, end, meas,
                      f"D back {tau:.4f} ns after the clock, {d_slew}/{clk_slew} ns")
        return {"d": m.get("d", float("inf")) * 1e9, "end": m["qend"]}

    def hold(self, pin: str, level: int, pin_slew: float, clk_slew: float) -> float:
        """Hold (data pin): earliest change after the clock for which Q still takes the old
        value with at most PUSHOUT times its delay and keeps it. Removal (clear pin): earliest
        release after the clock for which Q keeps its cleared value."""
        far = 1.0 + max(pin_slew, clk_slew) / engine.SLEW_FRACTION
        if pin == self.d:
            ref = self._hold_capture(level, far, pin_slew, clk_slew)["d"]

            def ok(t: float) -> bool:
                r = self._hold_capture(level, t, pin_slew, clk_slew)
                return r["d"] <= PUSHOUT * ref and abs(r["end"] - (1 - level) * self.v) < GLITCH * self.v
            return self._bisect(ok, -far, far)
        return self._bisect(lambda t: self._capture(pin, level, t, pin_slew, clk_slew, False)["move"]
                            <= GLITCH * self.v, -far, far)

    def _close(self, level: int, tau: float, d_slew: float, g_slew: float, early: bool) -> dict[str, float]:
        """A transparent latch closing (enable falls) while D moves to level tau before (early)
        or after the enable's 50 %: Q at the end, and Q's largest move towards level."""
        q = self._q_out().lower()
        t_g = 3.5 + 2 * max(d_slew, g_slew) / engine.SLEW_FRACTION
        t_d = t_g - tau if early else t_g + tau
        end = t_g + 2.5 + 2 * max(d_slew, g_slew) / engine.SLEW_FRACTION
        waves = {self.clk: (1, [Edge(t_g, 0, g_slew)]), self.d: (1 - level, [Edge(t_d, level, d_slew)])}
        waves |= self._reset_waves(0.3)
        meas = (f"meas tran qend find v({q}) at={end - 0.01}n\n"
                f"meas tran qmax max v({q}) from={t_g}n to={end}n\n"
                f"meas tran qmin min v({q}) from={t_g}n to={end}n\n")
        m = self._run(("qend", "qmax", "qmin"), waves, {}, end, meas,
                      f"D {'early' if early else 'late'} {tau:.4f} ns at the closing edge, {d_slew}/{g_slew} ns")
        move = m["qmax"] if level else self.v - m["qmin"]
        return {"end": m["qend"], "move": move}

    def latch_setup(self, level: int, d_slew: float, g_slew: float) -> float:
        """Latest D arrival before the enable closes for which Q ends at the new value."""
        far = 1.0 + max(d_slew, g_slew) / engine.SLEW_FRACTION
        return self._bisect(lambda t: abs(self._close(level, t, d_slew, g_slew, True)["end"]
                                          - level * self.v) < GLITCH * self.v, -far, far)

    def latch_hold(self, level: int, d_slew: float, g_slew: float) -> float:
        """Earliest D change after the enable closes for which Q keeps its value."""
        far = 1.0 + max(d_slew, g_slew) / engine.SLEW_FRACTION
        return self._bisect(lambda t: self._close(level, t, d_slew, g_slew, False)["move"]
                            <= GLITCH * self.v, -far, far)

    def _close_clear(self, tau: float, c_slew: float, g_slew: float, early: bool) -> dict[str, float]:
        """A transparent latch with D = 1 and its clear held from the start: the clear released
        tau before (early) or after the enable closes. Q at the end, and Q's largest rise."""
        q = self._q_out().lower()
        t_g = 3.5 + 2 * max(c_slew, g_slew) / engine.SLEW_FRACTION
        t_c = t_g - tau if early else t_g + tau
        end = t_g + 2.5 + 2 * max(c_slew, g_slew) / engine.SLEW_FRACTION
        waves = {self.clk: (1, [Edge(t_g, 0, g_slew)]), self.d: (1, []),
                 self.clr: (self.clr_on, [Edge(t_c, 1 - self.clr_on, c_slew)])}
        meas = (f"meas tran qend find v({q}) at={end - 0.01}n\n"
                f"meas tran qmax max v({q}) from={min(t_g, t_c) - 0.5}n to={end}n\n")
        side = "before" if early else "after"
        m = self._run(("qend", "qmax"), waves, {}, end, meas,
                      f"clear released {side} closing by {tau:.4f} ns, {c_slew}/{g_slew} ns")
        return {"end": m["qend"], "move": m["qmax"]}

    def latch_recovery(self, pin: str, level: int, c_slew: float, g_slew: float) -> float:
        """Latest clear release before the enable closes for which the latch still takes D."""
        far = 1.0 + max(c_slew, g_slew) / engine.SLEW_FRACTION
        return self._bisect(lambda t: abs(self._close_clear(t, c_slew, g_slew, True)["end"] - self.v)
                            < GLITCH * self.v, -far, far)

    def latch_removal(self, pin: str, level: int, c_slew: float, g_slew: float) -> float:
        """Earliest clear release after the enable closes for which Q stays cleared."""
        far = 1.0 + max(c_slew, g_slew) / engine.SLEW_FRACTION
        return self._bisect(lambda t: self._close_clear(t, c_slew, g_slew, False)["move"]
                            <= GLITCH * self.v, -far, far)

    def min_pulse(self, pin: str, high: bool, slew: float) -> float:
        """Shortest pulse (50 % to 50 %) of the clock (high or low) or of the clear that still
        sets the flop."""
        q = self._q_out().lower()
        r = slew / engine.SLEW_FRACTION
        tc = T_CLK + r

        def ok(w: float) -> bool:
            if w < r:       # full-swing pulses only: no pulse is shorter than its ramp
                return False
            if pin == self.clk and high:      # D = 1, Q = 0: a high pulse must capture
                waves = {self.clk: (0, [Edge(tc, 1, slew), Edge(tc + w, 0, slew)]),
                         self.d: (0, [Edge(0.5, 1, D_SLEW)])} | self._reset_waves(0.3)
                want = 1
            elif pin == self.clk:             # clock high, D to 1, low pulse, then the edge
                waves = {self.clk: (1, [Edge(tc, 0, slew), Edge(tc + w, 1, slew)]),
                         self.d: (0, [Edge(tc - r / 2 - 0.1, 1, D_SLEW)])} | self._reset_waves(0.3)
                want = 1
            else:                             # Q = 1 (set up, then settled), a clear pulse must clear it
                t_p = SET_UP[1] + 1.5 + r
                waves = {self.clk: (0, [Edge(SET_UP[0], 1, D_SLEW), Edge(SET_UP[1], 0, D_SLEW)]),
                         self.d: (1, []),
                         pin: (1 - self.clr_on, [Edge(t_p, self.clr_on, slew),
                                                 Edge(t_p + w, 1 - self.clr_on, slew)])}
                want = 0
            end = (tc if pin == self.clk else t_p) + w + 2.5 + r
            m = self._run(("qend",), waves, {}, end, f"meas tran qend find v({q}) at={end - 0.01}n\n",
                          f"{pin} {'high' if high else 'low'} pulse {w:.4f} ns, slew {slew}")
            return abs(m["qend"] - want * self.v) < GLITCH * self.v
        return self._bisect(ok, 0.0, r + 3.0)

    def leakage(self, d: int, state: int) -> float:
        """pW with the clock low, clear off, D = d and the flop holding state. A transient sets
        the state and runs to LEAK_END with a free step: some internal nodes of a flop hold
        their level only through leakage and take microseconds to settle."""
        q = self._q_out()
        waves = {self.clk: (0, [Edge(SET_UP[0], 1, D_SLEW), Edge(SET_UP[1], 0, D_SLEW)]),
                 self.d: (state, [Edge(SET_UP[1] + 0.3, d, D_SLEW)] if d != state else [])}
        waves |= self._reset_waves(0.3)
        pw = engine.powered(self.cell, self.corner)
        at = (0.5 * LEAK_END, 0.9 * LEAK_END)
        meas = "".join(f"meas tran i_{p.lower()} avg i(v{p.lower()}) from={at[0]}n to={at[1]}n\n" for p in pw)
        meas += f"meas tran qend find v({q.lower()}) at={at[1]}n\n"
        deck, path = self.deck(waves, {}, LEAK_END, meas, f"leakage D={d} state={state}")
        # tstep sets ngspice's largest step (tstop/50 at most): 10 ns, edges cut it at breakpoints
        deck = re.sub(r"^tran .*$", f"tran 10n {LEAK_END}n", deck, flags=re.M)
        m = engine.run(deck, path, tuple(f"i_{p.lower()}" for p in pw) + ("qend",))
        if abs(m["qend"] - state * self.v) > GLITCH * self.v:
            raise engine.MeasureError(f"{self.cell.name}: leakage bench did not hold state {state}")
        return engine.leakage_power(self.cell, self.corner, m)


def _map(fn, items, label: str):
    """fn over items on JOBS threads (each an ngspice process at a time), one progress line."""
    items = list(items)
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        out = list(pool.map(lambda a: fn(*a), items))
    print(f"  {label}: {len(items)} {'point' if len(items) == 1 else 'points'} done", flush=True)
    return out


def _square(vals: list[float]) -> list[list[float]]:
    n = round(len(vals) ** 0.5)
    return [vals[k * n:(k + 1) * n] for k in range(n)]


def _table(g: Group, kind: str, tmpl: str, i1, i2, rows) -> None:
    t = g.add(kind, tmpl)
    t.attrs += [("index_1", index(i1))] + ([("index_2", index(i2))] if i2 else [])
    t.attrs.append(("values", table_values(rows)))


def cell_group(f: Flop, g: Group, slews=engine.SLEWS, loads=None, cslews=CONSTRAINT_SLEWS) -> Group:
    """Add a flop's pins, arcs, ff group and leakage to a cell group holding its pg_pins
    (smaller tables by slews, loads and cslews, for a quick check)."""
    cell = f.cell
    loads = loads or engine.loads(cell)
    d_tmpl, e_tmpl, c_tmpl = (f"delay_7x7_x{engine.drive(cell)}", f"energy_7x7_x{engine.drive(cell)}",
                              "constraint_4x4")
    related = cell.related_pins
    states = [(d, s) for d in (0, 1) for s in (0, 1)]
    leaks = _map(f.leakage, states, f"{cell.name} leakage")
    g.set("cell_leakage_power", sum(leaks) / len(leaks))
    qn = next((o for o, pos in f.q.items() if not pos), None)
    for (d, s), v in zip(states, leaks):
        w = [f"!{f.clk}", f.d if d else f"!{f.d}"]
        w += [f.clr if not f.clr_on else f"!{f.clr}"] if f.clr else []
        w += [pin if val else f"!{pin}" for pin, val in f.held.items()]
        w += [f"{f._q_out()}" if s else f"!{f._q_out()}"] + ([f"!{qn}" if s else qn] if qn else [])
        g.add("leakage_power", value=v, when="&".join(w))
    if f.latch:
        ff = g.add("latch", *cell.seq["state"], enable=f.clk, data_in=f.d)
    else:
        ff = g.add("ff", *cell.seq["state"], clocked_on=f.clk, next_state=f.d)
    ret = cell.seq.get("retention")
    clear = [f.clr if f.clr_on else f"!{f.clr}"] if f.clr else []
    if ret:     # the balloon's restore presets or clears the state (Yosys PR 5496's model)
        b = ret["pin"]
        clear.append(f"({ret['restore']} * !{b})")
        ff.set("preset", f"({ret['restore']} * {b})")
        ff.set("clear_preset_var1", "L").set("clear_preset_var2", "H")
    if clear:
        ff.set("clear", " + ".join(clear))
    if ret:     # the balloon, and the internal pin that shows it: OpenSTA takes only pins in
        # a sequential group's expressions, Yosys pins and state names alike
        g.add("latch", *ret["state"], enable=ret["save"], data_in=f._q_out())
        g.add("pin", ret["pin"], direction="internal", function=ret["state"][0],
              related_power_pin=ret["power"], related_ground_pin="VSS")
    # clock pin
    ck = g.add("pin", f.clk, direction="input", clock=True, **related)
    mpw = ck.add("timing", related_pin=f.clk, timing_type="min_pulse_width")
    _table(mpw, "rise_constraint", "mpw_4", cslews, None,
           [_map(f.min_pulse, [(f.clk, True, s) for s in cslews], f"{cell.name} {f.clk} high pulse")])
    if not f.latch:     # a latch's low enable pulse sets nothing
        _table(mpw, "fall_constraint", "mpw_4", cslews, None,
               [_map(f.min_pulse, [(f.clk, False, s) for s in cslews], f"{cell.name} {f.clk} low pulse")])
    # data pin: setup and hold, rise (D rising) and fall constraints, 4 x 4
    dp = g.add("pin", f.d, direction="input", **related)
    grid = [(i, j) for i in cslews for j in cslews]
    checks = ((("setup_falling", f.latch_setup), ("hold_falling", f.latch_hold)) if f.latch else
              (("setup_rising", lambda *a: f.setup(f.d, *a)), ("hold_rising", lambda *a: f.hold(f.d, *a))))
    for kind, fn in checks:
        t = dp.add("timing", related_pin=f.clk, timing_type=kind)
        for name, level in (("rise_constraint", 1), ("fall_constraint", 0)):
            vals = _map(fn, [(level, a, b) for a, b in grid], f"{cell.name} {kind} {name}")
            _table(t, name, c_tmpl, cslews, cslews, _square(vals))
    if f.clr:
        cp = g.add("pin", f.clr, direction="input", **related)
        release = "rise_constraint" if not f.clr_on else "fall_constraint"
        for kind, fn in ((("recovery_falling", f.latch_recovery), ("removal_falling", f.latch_removal))
                         if f.latch else (("recovery_rising", f.setup), ("removal_rising", f.hold))):
            t = cp.add("timing", related_pin=f.clk, timing_type=kind)
            vals = _map(fn, [(f.clr, 1, a, b) for a, b in grid], f"{cell.name} {kind}")
            _table(t, release, c_tmpl, cslews, cslews, _square(vals))
        t = cp.add("timing", related_pin=f.clr, timing_type="min_pulse_width")
        _table(t, "fall_constraint" if not f.clr_on else "rise_constraint", "mpw_4", cslews, None,
               [_map(f.min_pulse, [(f.clr, False, s) for s in cslews], f"{cell.name} {f.clr} pulse")])
    held = {pin: g.add("pin", pin, direction="input", **related) for pin in cell.seq.get("hold", {})}
    if ret:     # SAVE and RESTORE: the shortest pulse that writes (restores) over the opposite value
        for pin in (ret["save"], ret["restore"]):
            t = held[pin].add("timing", related_pin=pin, timing_type="min_pulse_width")
            _table(t, "rise_constraint", "mpw_4", cslews, None,
                   [_map(f.retention_pulse, [(pin, s_) for s_ in cslews], f"{cell.name} {pin} pulse")])
    # outputs
    clk_caps, d_caps, clr_caps, rs_caps, sv_caps = [], [], [], [], []
    for out, func in cell.outputs.items():
        po = g.add("pin", out, direction="output", function=func, **related)
        po.set("power_down_function", cell.power_down)
        po.set("max_capacitance", loads[-1]).set("min_capacitance", loads[0])
        pts = _map(f.clk_to_q, [(out, s, c) for s in slews for c in loads], f"{cell.name} {f.clk}->{out}")
        clk_caps += [p["clock_capacitance"] for p in pts]
        d_caps += [p["data_capacitance"] for p in pts]
        rows = lambda k: [[pts[i * len(loads) + j][k] for j in range(len(loads))]  # noqa: E731
                          for i in range(len(slews))]
        t = po.add("timing", related_pin=f.clk, timing_type="rising_edge", timing_sense="non_unate")
        for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            _table(t, k, d_tmpl, slews, loads, rows(k))
        ip = po.add("internal_power", related_pin=f.clk)
        for k in ("rise_power", "fall_power"):
            _table(ip, k, e_tmpl, slews, loads, rows(k))
        if f.latch:         # transparent: D to Q with the enable held open
            off = ((f.clr, 1 - f.clr_on),) if f.clr else ()     # its clear held off, not floating
            arc = engine.Arc(f.d, out, f.q[out], ((f.clk, 1),) + off + tuple(f.held.items()))
            dpts = _map(lambda s_, c_: engine.point(cell, arc, f.corner, s_, c_, f.source),
                        [(s_, c_) for s_ in slews for c_ in loads], f"{cell.name} {f.d}->{out}")
            t = po.add("timing", related_pin=f.d,
                       timing_sense="positive_unate" if f.q[out] else "negative_unate")
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                _table(t, k, d_tmpl, slews, loads,
                       [[dpts[i * len(loads) + j][k] for j in range(len(loads))] for i in range(len(slews))])
        if f.clr:
            cpts = _map(f.clear_to_q, [(out, s, c) for s in slews for c in loads],
                        f"{cell.name} {f.clr}->{out}")
            clr_caps += [p["clear_capacitance"] for p in cpts]
            edge = "fall" if f.q[out] else "rise"
            t = po.add("timing", related_pin=f.clr, timing_type="clear" if f.q[out] else "preset",
                       timing_sense="positive_unate" if (not f.clr_on) == f.q[out] else "negative_unate")
            for k in (f"cell_{edge}", f"{edge}_transition"):
                _table(t, k, d_tmpl, slews, loads,
                       [[cpts[i * len(loads) + j][k] for j in range(len(loads))] for i in range(len(slews))])
        if ret:     # RESTORE to Q: a preset where the balloon holds 1, a clear where it holds 0
            rpts = _map(f.restore_to_q, [(out, s_, c_) for s_ in slews for c_ in loads],
                        f"{cell.name} {ret['restore']}->{out}")
            rs_caps += [p["restore_capacitance"] for p in rpts]
            sv_caps += [p["save_capacitance"] for p in rpts]
            for kind, edge in (("preset", "rise"), ("clear", "fall")):
                t = po.add("timing", related_pin=ret["restore"], timing_type=kind,
                           timing_sense="positive_unate" if edge == "rise" else "negative_unate")
                for k in (f"cell_{edge}", f"{edge}_transition"):
                    _table(t, k, d_tmpl, slews, loads, [[rpts[i * len(loads) + j][k] for j in range(len(loads))]
                                                        for i in range(len(slews))])
    if ret:
        held[ret["restore"]].set("capacitance", sum(rs_caps) / len(rs_caps))
        held[ret["save"]].set("capacitance", sum(sv_caps) / len(sv_caps))
    for pin, caps in ((ck, clk_caps), (dp, d_caps)) + (((cp, clr_caps),) if f.clr else ()):
        pin.set("capacitance", sum(caps) / len(caps))
    return g
