"""The compaction table's binding-rule column: the most frequent rules first, ties by name."""
import pytest

from altrow.cli import binding_counts


@pytest.mark.parametrize("order", [1, -1])
def test_binding_counts_rank_by_count_then_name(order):
    path = ["cell side", "li.3", "m1.2", "li.3", "poly.4", "licon.11", "m1.2", "li.3", "column order", "poly.4"]
    assert binding_counts(path[::order]) == "li.3 (3), m1.2 (2), poly.4 (2)"
    assert binding_counts(["licon.11", "li.3"][::order]) == "li.3 (1), licon.11 (1)"


def test_binding_counts_of_a_path_with_no_rule():
    assert binding_counts(["cell side", "column order"]) == "-"
    assert binding_counts([]) == "-"
