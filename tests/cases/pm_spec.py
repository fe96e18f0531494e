"""A power-management spec laid on INV_X1, to test the Liberty hook and lint before the
power-management cells exist: the attributes are the ones a retention cell carries."""
from dataclasses import replace

from swpecl.cells import CELLS

RETENTION_INV = replace(CELLS["INV_X1"], liberty={
    "cell": {"retention_cell": "swpecl_ret"},
    "pin": {"A": {"retention_pin": ("save", 0)}, "Y": {"power_down_function": "!VDD + VSS"}},
    "pg_pin": {"VDD": {"pg_type": "primary_power"}},
})
