"""The gate-matrix generator: stages chain into rows, wide cells get ribs, bad specs are named.
(That the drawn cells are right is for the kit decks: every cell's DRC, LVS and project deck.)"""
import pytest

from swpecl import matrix as M
from tech import row as T


def test_chain_shares_a_rail_diffusion_and_breaks_elsewhere():
    n, p = M.chain(M.inv("A", "B"), M.inv("B", "C"))
    assert n == ("B", "A", "VSS", "B", "C") and p == ("B", "A", "VDD", "B", "C")
    n, p = M.chain(M.inv("A", "B"), M.inv("X", "Y", vp="VDDAO"))
    assert None in n and n.index(None) == p.index(None)      # VDD and VDDAO differ: a break


def test_wide_cells_get_ribs_no_farther_apart_than_the_pitch():
    stages = [M.inv(f"a{k}", f"a{k + 1}") for k in range(30)]
    n, p = M.chain(*stages)
    spec = M.ribbed(M.Spec(n=n, p=p, pins=("a0", "a30")), "test")
    xs = [0.0] + [(i + 2) * T.SITE_W for i, t in enumerate(spec.n) if t == M.RIB] + [spec.width]
    assert len(xs) > 2
    assert max(b - a for a, b in zip(xs, xs[1:])) <= T.RIB_PITCH + 1e-9
    narrow = M.ribbed(M.Spec(*M.chain(M.inv("A", "Y")), pins=("A", "Y")), "test")
    assert M.RIB not in narrow.n


@pytest.mark.parametrize("spec,words", [
    (M.Spec(n=("VSS", "A", "Y"), p=("VDD", "A")), "equally long"),
    (M.Spec(n=("VSS", "A", None), p=("VDD", "A", "Y")), "no diffusion beside it"),
    (M.Spec(n=("VSS", "B", "Y"), p=("VDD", "A", "Y"), pins=("A", "Y")), "single terminal"),
    (M.Spec(n=("VDD", "A", "Y"), p=("VDD", "A", "Y"), pins=("A", "Y")), "other rail"),
])
def test_a_bad_spec_is_refused_with_its_reason(spec, words):
    with pytest.raises(ValueError, match=words):
        M.plan(spec, "BAD")


def test_a_pin_without_a_free_column_is_named():
    # three odd columns (the middle one A's gate) for four pins
    spec = M.Spec(n=("VSS", "A", "Z"), p=("VDD", "A", "Z"), pins=("A", "Z", "Q", "R"))
    with pytest.raises(ValueError, match="pin"):
        M.plan(spec, "BAD")


def test_router_joins_every_terminal_and_shares_no_node():
    n, p = M.chain(M.inv("A", "B"), M.nand2("B", "C", "D", "x"), M.inv("D", "Y"))
    pl = M.plan(M.Spec(n=n, p=p, pins=("A", "C", "Y")), "T")
    routes = M.route(pl.grid, pl.terms, "T")
    used: dict = {}
    for net, rt in routes.items():
        for node in rt.nodes:
            assert used.setdefault(node, net) == net, f"{node} shared by {net} and {used[node]}"
        tree = {node for e in rt.edges for node in e}
        for term in pl.terms[net]:
            assert term & (tree | rt.nodes), f"{net}: a terminal left out"
