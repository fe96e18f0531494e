"""reports/pm_cells.md is made from the measured files, and is current: a changed figure shows,
a missing one is an error naming the command that measures it."""
from __future__ import annotations

import json
import shutil

import pytest

from swpecl.signoff import pm_report as P

CELL = "HEADER_LV_X2"


def tt_key(data: dict) -> str:
    return next(k for k, v in data.items() if v["mos"] == "tt" and v["temp"] == 25)


@pytest.fixture
def reports(tmp_path, monkeypatch):
    """A copy of the bench figures the report reads, to damage."""
    for d in set(P.BENCH.values()):
        shutil.copytree(P.REPORTS / d, tmp_path / d)
    monkeypatch.setattr(P, "REPORTS", tmp_path)
    return tmp_path


def row_of(text: str, cell: str) -> list[str]:
    return next(r for r in text.splitlines() if r.startswith(f"| {cell} |")).split(" | ")


def test_every_pm_cell_has_a_row_and_the_committed_report_is_current():
    text = P.report()
    for cell in P.pm_cells():
        assert f"| {cell} |" in text
    assert "sg13g2_dfrbp_1" in text and "not in the" not in text
    assert P.OUT.read_text() == text, "reports/pm_cells.md is stale: run python -m swpecl.signoff.pm_report"


def test_ron_is_read_from_the_bench():
    data = json.loads((P.REPORTS / "switches" / f"{CELL}.json").read_text())
    assert row_of(P.report(), CELL)[4] == f"{data[tt_key(data)]['ron']:.0f}"


def test_a_changed_ron_shows_in_the_report(reports):
    path = reports / "switches" / f"{CELL}.json"
    data = json.loads(path.read_text())
    data[tt_key(data)]["ron"] *= 2
    path.write_text(json.dumps(data))
    text = P.report()
    assert row_of(text, CELL)[4] == f"{data[tt_key(data)]['ron']:.0f}"
    assert text != P.OUT.read_text()


def test_a_bench_without_its_tt_entry_is_an_error(reports, capsys):
    path = reports / "retention" / "RDFFR_X1.json"
    data = json.loads(path.read_text())
    path.write_text(json.dumps({k: v for k, v in data.items() if k != "tt 1.20 V 25 C"}))
    with pytest.raises(SystemExit) as e:
        P.report()
    assert e.value.code == 2
    assert "no tt 25 C entry" in capsys.readouterr().err
