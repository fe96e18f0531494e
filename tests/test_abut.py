"""The abutment rows put every ordered pair of cells side by side in all four
R0/MY combinations (and in R0 and MX rows)."""
from itertools import product

from swpecl.cells import CELLS
from swpecl.signoff.abut import euler_sequence, mirrored_y


def missing_pairs(seq, names):
    return set(product(names, names)) - set(zip(seq, seq[1:]))


def missing_orientations(seq):
    want = set(product([False, True], repeat=2))
    return [i for i in range(len(seq) - 1)
            if {(mirrored_y(r, i), mirrored_y(r, i + 1)) for r in range(4)} != want]


def test_every_ordered_pair_abuts():
    names = list(CELLS)
    seq = euler_sequence(names)
    assert len(seq) == len(names) ** 2 + 1
    assert missing_pairs(seq, names) == set()


def test_a_sequence_short_of_one_pair_is_caught():
    names = list(CELLS)
    assert len(missing_pairs(euler_sequence(names)[:-1], names)) == 1


def test_every_pair_meets_in_all_four_orientations():
    assert missing_orientations(euler_sequence(list(CELLS))) == []


def test_rows_without_mirroring_are_caught(monkeypatch):
    import sys
    monkeypatch.setattr(sys.modules[__name__], "mirrored_y", lambda r, i: r == 1)
    assert missing_orientations(euler_sequence(list(CELLS)))
