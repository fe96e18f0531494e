"""Liberty function strings are read with Liberty's precedence (the lint and the arcs rest on it)."""
import pytest

from swpecl.char.logic import evaluate


@pytest.mark.parametrize("func,values,want", [
    ("A&!ISO", {"A": 0, "ISO": 1}, 0),     # negation binds tighter than and
    ("A&!ISO", {"A": 1, "ISO": 0}, 1),
    ("!A&B|C", {"A": 0, "B": 1, "C": 0}, 1),
    ("!(A&B)", {"A": 1, "B": 1}, 0),
    ("A B", {"A": 1, "B": 0}, 0),          # juxtaposition is and
    ("A'", {"A": 0}, 1),
    ("A^B&C", {"A": 1, "B": 1, "C": 1}, 0),  # xor binds tighter than and
    ("(A+B)*C", {"A": 0, "B": 1, "C": 1}, 1),
])
def test_precedence(func, values, want):
    assert evaluate(func, values) == want


@pytest.mark.parametrize("func", ["A&", "(A|B", "A#B"])
def test_unreadable_function_is_refused(func):
    with pytest.raises(ValueError):
        evaluate(func, {"A": 1, "B": 0})
