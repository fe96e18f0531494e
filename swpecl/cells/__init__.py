"""The cell list: each name, its generator and the facts its views need.

A cell's files follow its name: cdl/<CELL>.cdl, build/gds/<CELL>.gds,
build/pex/<CELL>.spice; its layout source is the generator named here.
"""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Cell:
    name: str
    family: str                  # module in swpecl.cells holding the generator
    make: str                    # generator function
    params: dict = field(default_factory=dict, hash=False)
    lef_class: str = "CORE"
    inputs: tuple[str, ...] = ()
    outputs: dict[str, str] = field(default_factory=dict, hash=False)   # pin -> function
    kit_equivalent: str = ""     # the sg13g2_stdcell cell it is compared with
    description: str = ""
    supplies: tuple[str, ...] = ()   # power and ground pins, when not the row's four
    # the supply pair the signal pins are related to (Liberty related_*_pin, power_down_function)
    domain: tuple[str, str] = ("VDD", "VSS")
    # Liberty attributes beyond the measured ones, kept as written (power-management hook):
    # {"cell": {attr: value}, "pg_pin": {pin: {...}}, "pin": {pin: {...}}}
    liberty: dict = field(default_factory=dict, hash=False)
    # a flip-flop's pins and state names (swpecl.char.seq); empty for combinational cells
    seq: dict = field(default_factory=dict, hash=False)

    def build(self):
        import importlib
        mod = importlib.import_module(f"swpecl.cells.{self.family}")
        return getattr(mod, self.make)(**self.params)

    @property
    def power(self) -> tuple[str, ...]:
        """Supply pins; TAP is the body tie itself, so its rings are its rails."""
        if self.supplies:
            return self.supplies
        return ("VDD", "VSS") if self.lef_class == "CORE WELLTAP" else ("VDD", "VSS", "VPB", "VNB")

    @property
    def related_pins(self) -> dict[str, str]:
        return {"related_power_pin": self.domain[0], "related_ground_pin": self.domain[1]}

    @property
    def power_down(self) -> str:
        """Liberty power_down_function of an output: off when its domain's supply is down."""
        return f"!{self.domain[0]} + {self.domain[1]}"

    @property
    def is_logic(self) -> bool:
        return bool(self.outputs)


def _inv(n: int) -> Cell:
    return Cell(f"INV_X{n}", "inverters", "inv_chain", {"stages": (n,)}, inputs=("A",),
                outputs={"Y": "!A"}, kit_equivalent=f"sg13g2_inv_{n}", description="Inverter")


def _buf(n: int, first: int) -> Cell:
    return Cell(f"BUF_X{n}", "inverters", "inv_chain", {"stages": (first, n)}, inputs=("A",),
                outputs={"Y": "A"}, kit_equivalent=f"sg13g2_buf_{n}", description="Buffer")


def _fill(n: int) -> Cell:
    return Cell(f"FILL{n}", "fillers", "filler", {"sites": n}, lef_class="CORE SPACER",
                description=f"Filler, {n} site{'s' if n > 1 else ''}, tie rings only")


CELLS: dict[str, Cell] = {c.name: c for c in [
    _inv(1), _inv(2), _inv(4),
    _buf(2, 1), _buf(4, 2),
    Cell("TIEHI", "ties", "tie_pair", {"out": "HI"}, lef_class="CORE TIEHIGH",
         outputs={"HI": "1"}, kit_equivalent="sg13g2_tiehi", description="Tie-high"),
    Cell("TIELO", "ties", "tie_pair", {"out": "LO"}, lef_class="CORE TIELOW",
         outputs={"LO": "0"}, kit_equivalent="sg13g2_tielo", description="Tie-low"),
    Cell("TAP", "fillers", "filler", {"sites": 2, "tap": True}, lef_class="CORE WELLTAP",
         description="Well tap: ties the rows' VPB to VDD and VNB to VSS"),
    Cell("DECAP", "ties", "tie_pair", {"out": "", "nf": 4}, lef_class="CORE SPACER",
         description="Decoupling capacitor, cross-coupled so no gate sits on a rail"),
    _fill(1), _fill(2), _fill(4), _fill(8),
]}


def get(name: str) -> Cell:
    if name not in CELLS:
        from swpecl.util import die
        die(f"unknown cell {name!r}; known cells: {', '.join(CELLS)}")
    return CELLS[name]


def select(names: str | None) -> list[Cell]:
    """Cells named in a comma/space list (CELLS=... on the make line), or all."""
    if not names:
        return list(CELLS.values())
    return [get(n) for n in names.replace(",", " ").split()]


