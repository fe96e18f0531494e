"""PECLRX benches: resolution at 1.2 Gb/s PRBS7, hysteresis, toggle frequency, duty cycle,
delay, supply and standby currents, the single-ended reference.

    python -m swpecl.blocks.peclrx_bench [--source extracted|schematic|FILE.spice] [--pvt]
                                         [--out FILE.json]

Conditions: a Cond is a MOS corner (the same section of cornerMOShv/cornerMOSlv; the
resistors at res_typ for tt, res_wcs for ss, res_bcs for ff), a temperature and VDDH;
VDD (the 1.2 V side) follows VDDH: 1.08 V with 3.0 V, 1.20 V with 3.3 V, 1.32 V with 3.6 V.
Stimulus: ideal sources on INP/INN with linear 0-100 % edges of EDGE; the common mode is
given below VDDH (100K: VCM_100K); a differential input vd means INP - INN = +-vd (each
pin swings vd p-p). The 100K swing is VOH = VDDH - 0.955 V, VOL = VDDH - 1.705 V.
Y drives LOAD. Thresholds: Y at VDD/2.

Each deck runs once: its result is cached under build/peclrx/cache by a hash of the deck,
the netlist and the code that reads the waveform, so a stopped run resumes.
"""
from __future__ import annotations

import argparse
import hashlib
import inspect
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from swpecl import BUILD, ROOT, sim
from swpecl.signoff.common import jobs
from swpecl.util import die, write_atomic

CELL = "PECLRX"
OUT = BUILD / "peclrx"
CACHE = OUT / "cache"
RESULTS = ROOT / "reports" / "peclrx"   # results of the extracted and schematic runs (committed)
LOAD = 20e-15                   # F on Y
EDGE = 250e-12                  # s, 0-100 % of every input edge
RATE = 1.2e9                    # b/s: the paper's link rate
VOH, VOL = 0.955, 1.705         # 100K levels, V below VDDH
VCM_100K = (VOH + VOL) / 2      # 1.33 V below VDDH
CM_RANGE = (2.0, 0.5)           # V below VDDH: the ends of the 100K receivers' range
VD_SPEC = 0.150                 # V: the paper's smallest differential swing
VD_100K = VOL - VOH             # 0.75 V: a 100K driver's differential amplitude
DCE_MAX = 10.0                  # % : duty-cycle error limit (|duty - 50 %|)
SWING = 0.9                     # a toggling Y reaches 90 % / 10 % of VDD every cycle
VDD_OF = {3.0: 1.08, 3.3: 1.20, 3.6: 1.32}
RES = {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs"}
PREAMBLE = [1, 0] * 4
TMAX = 9.7e-12                  # s, largest transient step
# batch ngspice re-runs the last analysis after .endc (and may abort it): quit first
END = "quit\n.endc\n.end\n"
TAIL = 3e-9                       # s simulated after the last bit, for it to come out


@dataclass(frozen=True)
class Cond:
    corner: str = "tt"
    temp: float = 25
    vddh: float = 3.3

    @property
    def vdd(self) -> float:
        return VDD_OF[self.vddh]

    @property
    def name(self) -> str:
        return f"{self.corner}_{self.temp:g}C_{self.vddh:.1f}V".replace(".", "p").replace("-", "m")


TT = Cond()
# the table: tt/ss/ff x 3.0/3.6 V x -40/25/125 C, and the nominal point
PVT = [TT] + [Cond(c, t, v) for c in ("tt", "ss", "ff") for v in (3.0, 3.6) for t in (-40, 25, 125)]


def prbs7(n: int = 127) -> list[int]:
    """x^7 + x^6 + 1, seed all ones: every 7-bit word but 0000000 once."""
    s, out = 0x7F, []
    for _ in range(n):
        out.append(s & 1)
        s = ((s << 1) | (((s >> 6) ^ (s >> 5)) & 1)) & 0x7F
    return out


def pwl(bits: list[int], ui: float, lo: float, hi: float, t0: float) -> str:
    """Linear edges of EDGE centred on each bit boundary after t0."""
    pts, prev = [(0.0, hi if bits[0] else lo)], bits[0]
    for i, b in enumerate(bits[1:], 1):
        if b != prev:
            t = t0 + i * ui
            pts += [(t - EDGE / 2, hi if prev else lo), (t + EDGE / 2, hi if b else lo)]
            prev = b
    return " ".join(f"{t:.5e} {v:.5f}" for t, v in pts)


# --- decks ------------------------------------------------------------------------------
def head(cond: Cond, source: str, what: str, en: float | None = None, se: float = 0.0,
         ac: str = "") -> str:
    """Models, supplies, control pins and the DUT; inputs on nodes inp/inn, output y.
    ac: "EN" or "SE" puts a 1 V AC source on that pin."""
    path, sub = sim.netlist(CELL, source)
    en = cond.vdd if en is None else en
    conn = {"INP": "inp", "INN": "inn", "EN": "en", "SE": "se", "Y": "y",
            "VDDH": "vddh", "VDD": "vdd", "VSS": "vss"}
    # the layout names its internal nets (text on their tracks) and kpex makes them ports:
    # they come out as nodes n_<net>
    conn |= {p: f"n_{p.lower()}" for q in sim.ports(path, sub) for p in q.split("|") if p not in conn}
    return (f"* {CELL} ({source}) {what}\n"
            f"* mos_{cond.corner}, {RES[cond.corner]}, {cond.temp} C, VDDH {cond.vddh} V, VDD {cond.vdd} V\n"
            f".temp {cond.temp}\n{sim.models(cond.corner)}.lib cornerRES.lib {RES[cond.corner]}\n"
            f".include {path.resolve()}\n"
            f"Vvddh vddh 0 {cond.vddh}\nVvdd vdd 0 {cond.vdd}\nVvss vss 0 0\n"
            f"Ven en 0 {en}{' AC 1' * (ac == 'EN')}\nVse se 0 {se * cond.vdd}{' AC 1' * (ac == 'SE')}\n"
            + sim.instance("dut", path, sub, conn) + f"\nCload y 0 {LOAD}\n")


def diff_inputs(cond: Cond, vcm_below: float, wave: str) -> str:
    """INP/INN around VDDH - vcm_below from a differential source node vid (INP - INN)."""
    vcm = cond.vddh - vcm_below
    return (f"Vvid vid 0 {wave}\nEinp inp 0 vol='{vcm}+v(vid)/2'\nEinn inn 0 vol='{vcm}-v(vid)/2'\n")


# --- running ----------------------------------------------------------------------------
def _key(*parts: str) -> str:
    return hashlib.sha256("\0".join(parts).encode()).hexdigest()[:24]


def run(deck: str, source: str, read: Callable[[np.ndarray], dict] | None = None,
        fresh: bool = False) -> dict:
    """Measurements of a deck (its `meas` lines), plus read(waveform) when the deck writes
    one with `wrdata @DAT@ ...`; cached by deck, netlist and the code of read."""
    path, _ = sim.netlist(CELL, source)
    code = inspect.getsource(read) if read else ""
    # the netlist less its comments: kpex dates its header, and a new date is no new circuit
    text = "\n".join(ln for ln in path.read_text().splitlines() if not ln.startswith("*"))
    k = _key(deck, text, code)
    tag = f"prx_{k}"
    with sim.exclusive(tag):
        return _run(deck, tag, CACHE / f"{k}.json", read, fresh)


def _run(deck: str, tag: str, f: Path, read: Callable[[np.ndarray], dict] | None, fresh: bool) -> dict:
    if f.exists() and not fresh:
        return json.loads(f.read_text())
    for attempt in range(3):
        # ngspice 45 can stall ("timestep too small") on a breakpoint that falls on the
        # step grid; a largest step off that grid avoids it
        text = deck.replace("@DAT@", f"{tag}.dat").replace("@TMAX@", f"{TMAX * 0.97 ** attempt:.4g}")
        vals: dict = dict(sim.run(text, tag, timeout=3600))
        if "_aborted" not in vals:
            break
    if read is not None and "_aborted" not in vals:
        dat = sim.SIM / "runs" / f"{tag}.dat"
        if dat.exists():
            vals.update(read(np.loadtxt(dat)))
            dat.unlink()
        else:
            vals["_aborted"] = 1.0
    if "_aborted" not in vals:          # a cut-short run is tried again next time
        write_atomic(f, json.dumps(vals, sort_keys=True))
    return vals


def crossings(t: np.ndarray, v: np.ndarray, th: float) -> tuple[np.ndarray, np.ndarray]:
    """Times where v crosses th (linear interpolation), and True for a rising crossing."""
    s = v > th
    i = np.nonzero(s[1:] != s[:-1])[0]
    tc = t[i] + (th - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])
    return tc, s[i + 1]


def edge_delays(t, vin, vout, th_out) -> tuple[np.ndarray, np.ndarray]:
    """Delay of each input zero crossing to the next Y crossing the same way (and its sense)."""
    ti, ri = crossings(t, vin, 0.0)
    to, ro = crossings(t, vout, th_out)
    d, sense = [], []
    for tt, r in zip(ti, ri):
        k = np.nonzero((to > tt) & (ro == r))[0]
        if len(k):
            d.append(to[k[0]] - tt)
            sense.append(r)
    return np.array(d), np.array(sense, dtype=bool)


# --- benches ----------------------------------------------------------------------------
def prbs(cond: Cond, vd: float, vcm_below: float = VCM_100K, source: str = "extracted",
         rate: float = RATE) -> dict:
    """PRBS7 at rate (after a 1010 preamble), INP - INN = +-vd: Y sampled at every bit centre
    plus the median delay; errors = bits read wrong. Also delay spread and supply currents."""
    bits = PREAMBLE + prbs7()
    ui, t0 = 1 / rate, 2e-9
    t_end = t0 + len(bits) * ui + TAIL
    deck = (head(cond, source, f"PRBS7 {rate / 1e9:g} Gb/s, vd {vd * 1e3:.1f} mV, VCM VDDH-{vcm_below}")
            + diff_inputs(cond, vcm_below, f"PWL({pwl(bits, ui, -vd, vd, t0)})")
            + ".option method=gear\n.control\n"
            + f"tran 5p {t_end:.4e} 0 @TMAX@\n"
            + f"meas tran i_vddh avg i(vvddh) from={t0 + len(PREAMBLE) * ui:.4e} to={t_end - TAIL:.4e}\n"
            + f"meas tran i_vdd avg i(vvdd) from={t0 + len(PREAMBLE) * ui:.4e} to={t_end - TAIL:.4e}\n"
            + "wrdata @DAT@ v(vid) v(y)\n" + END)
    vdd = cond.vdd

    def read(a: np.ndarray) -> dict:
        t, vin, y = a[:, 0], a[:, 1], a[:, 3]
        d, _ = edge_delays(t, vin, y, vdd / 2)
        if len(d) < 3:
            return {"errors": len(bits), "bits": len(bits)}
        lat = float(np.median(d))
        errors = 0
        for i, b in enumerate(bits):
            ts = t0 + (i + 0.5) * ui + lat
            if ts <= t[-1]:
                errors += int((np.interp(ts, t, y) > vdd / 2) != bool(b))
            else:
                errors += 1     # a bit that never came out
        return {"errors": errors, "bits": len(bits), "delay": lat,
                "delay_min": float(d.min()), "delay_max": float(d.max())}

    return run(deck, source, read)


def clock(cond: Cond, freq: float, vd: float = VD_SPEC, vcm_below: float = VCM_100K,
          source: str = "extracted", single_ended: bool = False, cycles: int = 12) -> dict:
    """A clock (1010...) at freq: duty cycle of Y over the last half of the cycles, its
    lowest high and highest low level, delays. single_ended: SE = 1, INP swings the 100K
    levels and INN is left to the internal reference."""
    period, t0 = 1 / freq, 2e-9
    bits = [1, 0] * cycles
    t_end = t0 + len(bits) * period / 2
    if single_ended:
        wave = pwl(bits, period / 2, cond.vddh - VOL, cond.vddh - VOH, t0)
        stim = (f"Vinp inp 0 PWL({wave})\n"
                f"Vvid vid 0 PWL({pwl(bits, period / 2, -1, 1, t0)})\n")  # edge times only
        what = "single-ended 100K levels on INP, INN open"
    else:
        stim = diff_inputs(cond, vcm_below, f"PWL({pwl(bits, period / 2, -vd, vd, t0)})")
        what = f"vd {vd * 1e3:.1f} mV, VCM VDDH-{vcm_below}"
    deck = (head(cond, source, f"clock {freq / 1e6:g} MHz, {what}", se=1.0 if single_ended else 0.0)
            + stim + ".option method=gear\n.control\n"
            + f"tran 5p {t_end:.4e} 0 @TMAX@\nwrdata @DAT@ v(vid) v(y)\n" + END)
    vdd = cond.vdd

    def read(a: np.ndarray) -> dict:
        t, vin, y = a[:, 0], a[:, 1], a[:, 3]
        late = t >= t0 + cycles / 2 * period
        tc, rc = crossings(t[late], y[late], vdd / 2)
        ups, downs = tc[rc], tc[~rc]
        out = {"y_max_low": float("nan"), "y_min_high": float("nan")}
        if len(ups) < 2 or len(downs) < 2:
            return out | {"toggles": 0}
        highs = [dn - up for up in ups for dn in downs[downs > up][:1]]
        per = float(np.mean(np.diff(ups)))
        duty = float(np.mean(highs)) / per * 100
        # levels: the peak of every high pulse and the dip of every low one, edge to edge
        yl, tl = y[late], t[late]
        his = [yl[(tl >= u) & (tl <= dn)].max() for u in ups for dn in downs[downs > u][:1]]
        lows = [yl[(tl >= dn) & (tl <= u)].min() for dn in downs for u in ups[ups > dn][:1]]
        if len(ups) < cycles // 2 - 1:           # a pulse that never crossed VDD/2
            his.append(0.0)
        d, sense = edge_delays(t, vin, y, vdd / 2)
        r20, r80 = crossings(t[late], y[late], 0.2 * vdd), crossings(t[late], y[late], 0.8 * vdd)
        slope = {}
        for edge, up in (("y_rise", True), ("y_fall", False)):
            a0 = r20[0][r20[1] == up] if up else r80[0][r80[1] == up]
            a1 = r80[0][r80[1] == up] if up else r20[0][r20[1] == up]
            tr = [b - a for a in a0 for b in a1[a1 > a][:1]]
            slope[edge] = float(np.median(tr)) if tr else float("nan")
        return slope | {"toggles": len(ups), "period": per, "duty": duty, "dce": abs(duty - 50),
                "y_min_high": float(min(his)), "y_max_low": float(max(lows)),
                "delay_rise": float(np.median(d[sense])) if sense.any() else float("nan"),
                "delay_fall": float(np.median(d[~sense])) if (~sense).any() else float("nan")}

    return run(deck, source, read)


def toggles(m: dict, vdd: float) -> bool:
    """Y toggles: full swing every late cycle and duty-cycle error within DCE_MAX."""
    return (m.get("toggles", 0) >= 2 and m.get("y_min_high", 0) >= SWING * vdd
            and m.get("y_max_low", vdd) <= (1 - SWING) * vdd and m.get("dce", 100) <= DCE_MAX)


def hysteresis(cond: Cond, source: str = "extracted", vcm_below: float = VCM_100K,
               span: float = 0.3, ramp: float = 4e-6) -> dict:
    """INP - INN ramped -span..+span..-span over 2 x ramp: the input where Y rises (v_up)
    and falls (v_down); hysteresis = v_up - v_down, offset = their mean."""
    deck = (head(cond, source, f"hysteresis ramp +-{span} V in {ramp * 1e6:g} us")
            + diff_inputs(cond, vcm_below, f"PWL(0 {-span} {ramp} {span} {2 * ramp} {-span})")
            + ".control\n" + f"tran 2n {2 * ramp}\n"
            + f"meas tran v_up find v(vid) when v(y)={cond.vdd / 2} rise=1\n"
            + f"meas tran v_down find v(vid) when v(y)={cond.vdd / 2} fall=1\n" + END)
    m = run(deck, source)
    if "v_up" in m and "v_down" in m:
        m["hysteresis"] = m["v_up"] - m["v_down"]
        m["offset"] = (m["v_up"] + m["v_down"]) / 2
    return m


def static(cond: Cond, source: str = "extracted", en: int = 1, se: int = 0,
           vd: float = VD_100K) -> dict:
    """Operating point: supply currents (A, positive into the block), Y and the reference."""
    inputs = (diff_inputs(cond, VCM_100K, f"DC {vd}") if not se else
              f"Vinp inp 0 DC {cond.vddh - VOH}\nVvid vid 0 DC 0\n")
    deck = (head(cond, source, f"static EN={en} SE={se}", en=en * cond.vdd, se=se) + inputs
            + ".control\nop\nlet i_vddh = -i(vvddh)\nlet i_vdd = -i(vvdd)\nlet v_y = v(y)\n"
            + "let v_inn = v(inn)\nprint i_vddh i_vdd v_y v_inn\n" + END)
    return run(deck, source)


def pin_cap(cond: Cond, source: str = "extracted", freq: float = 100e6) -> dict:
    """Small-signal input capacitance (F) of each input at freq, EN = 1, SE = 0, INP at VOH and
    INN at VOL: the imaginary part of the pin current for 1 V AC."""
    out = {}
    for pin in ("INP", "INN", "EN", "SE"):
        srcs = (f"Vinp inp 0 DC {cond.vddh - VOH}{' AC 1' * (pin == 'INP')}\n"
                f"Vinn inn 0 DC {cond.vddh - VOL}{' AC 1' * (pin == 'INN')}\n")
        deck = (head(cond, source, f"input capacitance of {pin} at {freq / 1e6:g} MHz", ac=pin)
                + srcs + ".control\n" + f"ac lin 1 {freq} {freq}\n"
                + f"let c_pin = abs(imag(i(v{pin.lower()})))/(2*pi*{freq})\nprint c_pin\n" + END)
        out[pin] = run(deck, source).get("c_pin", float("nan"))
    return out


# --- searches ---------------------------------------------------------------------------
def resolution(cond: Cond, vcm_below: float, source: str = "extracted",
               hi: float = 0.4, step: float = 0.01) -> dict:
    """Smallest vd (to step) for which PRBS7 at RATE reads with no error, and the run at
    VD_SPEC. Bisection from VD_SPEC: down to 0 when it passes, up to hi when it fails."""
    at_spec = prbs(cond, VD_SPEC, vcm_below, source)
    if at_spec.get("errors", 1):
        if prbs(cond, hi, vcm_below, source).get("errors", 1):
            return {"vd_min": float("inf"), "spec": at_spec}
        lo, hi = VD_SPEC, hi
    else:
        lo, hi = 0.0, VD_SPEC
    while hi - lo > step * 1.01:
        mid = round((lo + hi) / 2 / 0.001) * 0.001
        if prbs(cond, mid, vcm_below, source).get("errors", 1):
            lo = mid
        else:
            hi = mid
    return {"vd_min": hi, "spec": at_spec}


def cm_limit(cond: Cond, source: str = "extracted", high: bool = True, step: float = 0.05) -> float:
    """The common-mode end (V below VDDH, to step) up to which VD_SPEC at RATE still reads
    without error: high = towards VDDH (from the 100K level to 0.3 V below VDDH), else towards
    VSS (to 2.6 V below VDDH)."""
    def ok(cm: float) -> bool:
        return not prbs(cond, VD_SPEC, round(cm, 3), source).get("errors", 1)
    good, bad = VCM_100K, (0.3 if high else 2.6)
    if not ok(good):
        return float("nan")
    if ok(bad):
        return bad
    while abs(good - bad) > step * 1.01:
        mid = round((good + bad) / 2, 3)
        good, bad = (mid, bad) if ok(mid) else (good, mid)
    return good


def max_toggle(cond: Cond, source: str = "extracted", single_ended: bool = False,
               lo: float = 100e6, start: float = 300e6, ratio: float = 1.2, hi: float = 4e9,
               rel: float = 0.05) -> float:
    """Highest clock frequency up to which Y toggles (toggles()) with the 100K swing at every
    frequency, to rel: a scan up from start in steps of ratio to the first failure, then a
    bisection in the last step. (The duty-cycle error is not monotonic in frequency: a
    bisection over the whole range can land on a passing island above a failing band.)"""
    def ok(f: float) -> bool:
        return toggles(clock(cond, f, VD_100K, source=source, single_ended=single_ended), cond.vdd)
    if not ok(lo):
        return 0.0
    good, f = lo, start
    while f <= hi and ok(f):
        good, f = f, float(f"{f * ratio:.3g}")
    if f > hi:
        return good
    bad = f
    while bad / good > 1 + rel:
        mid = float(f"{math.sqrt(good * bad):.3g}")
        good, bad = (mid, bad) if ok(mid) else (good, mid)
    return good


# --- one condition ----------------------------------------------------------------------
# every figure of a condition, by name; QUICK are those make test needs
ITEMS: dict[str, Callable[[Cond, str], object]] = {
    "prbs_spec": lambda c, s: prbs(c, VD_SPEC, VCM_100K, s),
    "clock_spec": lambda c, s: clock(c, RATE / 2, VD_SPEC, VCM_100K, s),
    "hysteresis": lambda c, s: hysteresis(c, s),
    **{f"resolution_{cm:.2f}": (lambda cm: lambda c, s: resolution(c, cm, s))(cm)
       for cm in (CM_RANGE[0], VCM_100K, CM_RANGE[1])},
    "cm_high": lambda c, s: cm_limit(c, s, high=True),
    "cm_low": lambda c, s: cm_limit(c, s, high=False),
    "toggle_diff": lambda c, s: max_toggle(c, s),
    "toggle_se": lambda c, s: max_toggle(c, s, single_ended=True),
    "clock_100k": lambda c, s: clock(c, 100e6, VD_100K, VCM_100K, s),
    "clock_se": lambda c, s: clock(c, RATE / 2, source=s, single_ended=True),
    "prbs_100k": lambda c, s: prbs(c, VD_100K, VCM_100K, s),
    "static_on": lambda c, s: static(c, s),
    "static_off": lambda c, s: static(c, s, en=0),
    "static_se": lambda c, s: static(c, s, se=1),
    "pin_cap": lambda c, s: pin_cap(c, s),
}
QUICK = ("prbs_spec", "clock_spec", "hysteresis")


def measure_all(conds: list[Cond], source: str, full: bool = True,
                save: Path | None = None) -> dict[str, dict]:
    """Every item of every condition on JOBS threads (each bench an ngspice process; the
    searches run their steps in turn), one progress line an item; with save, the results so
    far are written there after every item, so a stopped run leaves what it finished."""
    names = list(ITEMS) if full else list(QUICK)
    work = [(c, n) for c in conds for n in names]
    out = {c.name: {"cond": asdict(c) | {"vdd": c.vdd, "name": c.name}, "source": source}
           for c in conds}
    start = time.time()
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        futs = {pool.submit(ITEMS[n], c, source): (c, n) for c, n in work}
        for i, fut in enumerate(as_completed(futs), 1):
            c, n = futs[fut]
            out[c.name][n] = fut.result()
            if save:
                write_atomic(save, json.dumps(out, indent=1, sort_keys=True))
            print(f"  [{i}/{len(work)}] {CELL} {c.name} {n} ({source})  {time.time() - start:.0f} s",
                  flush=True)
    return out


def measure(cond: Cond, source: str = "extracted", full: bool = True) -> dict:
    return measure_all([cond], source, full)[cond.name]


def results_path(source: str, pvt: bool, quick: bool = False) -> Path:
    """reports/peclrx/results_<source>[_pvt].json for a full run of the block (committed: the
    report, datasheet and Liberty are made from it); a quick run or another netlist's under
    build/peclrx."""
    if source in ("extracted", "schematic") and not quick:
        return RESULTS / f"results_{source}{'_pvt' if pvt else ''}.json"
    tag = source if source in ("extracted", "schematic") else Path(source).stem
    return OUT / f"results_{tag}{'_pvt' if pvt else ''}{'_quick' if quick else ''}.json"


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m swpecl.blocks.peclrx_bench")
    ap.add_argument("--source", default="extracted")
    ap.add_argument("--pvt", action="store_true", help="every condition of PVT (else tt 25 C 3.3 V)")
    ap.add_argument("--quick", action="store_true", help="only the make-test figures")
    ap.add_argument("--out", type=Path)
    a = ap.parse_args(argv)
    try:
        sim.netlist(CELL, a.source)
    except (FileNotFoundError, ValueError) as e:
        die(f"{e}")
    conds = PVT if a.pvt else [TT]
    out = a.out or results_path(a.source, a.pvt, a.quick)
    res = measure_all(conds, a.source, full=not a.quick, save=out)
    write_atomic(out, json.dumps(res, indent=1, sort_keys=True))
    print(f"  results {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
