"""The side-by-side with the kit's cells: figures read from Liberty tables by interpolation, with a
missing cell, a garbled table and a table with an unexpected index each failing."""
import pytest

from altrow import AltrowError
from altrow.characterise.sidebyside import figures, middle_point
from conftest import CASES

CASE = CASES / "liberty" / "sidebyside_inv.lib"


def test_figures_at_the_middle_point_by_hand():
    slew, load = middle_point(CASE)
    assert (slew, load) == (0.2, 0.008)
    got = figures(CASE, "altr_t_inv", slew, load)
    # bilinear at the middle of a 2 by 2 table: the mean of its four values
    assert got["A to Y delay, rising (ns)"] == pytest.approx(0.25)
    assert got["A to Y delay, falling (ns)"] == pytest.approx(0.09)
    assert got["A to Y transition, rising (ns)"] == pytest.approx(0.08)
    assert got["A to Y transition, falling (ns)"] == pytest.approx(0.05)
    assert got["A capacitance (pF)"] == 0.0021 and got["area (um2)"] == 3.7536 and got["leakage (nW)"] == 0.25
    # a quarter of the way along each index: rise and fall not swapped, x and y not swapped
    q = figures(CASE, "altr_t_inv", 0.15, 0.008)
    assert q["A to Y delay, rising (ns)"] == pytest.approx(0.20)
    q = figures(CASE, "altr_t_inv", 0.2, 0.006)
    assert q["A to Y delay, rising (ns)"] == pytest.approx(0.225)


def test_a_missing_cell_fails():
    with pytest.raises(AltrowError, match="no cell altr_t_nand"):
        figures(CASE, "altr_t_nand", 0.2, 0.008)


def _variant(tmp_path, old, new):
    path = tmp_path / "variant.lib"
    text = CASE.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def test_a_garbled_table_fails(tmp_path):
    path = _variant(tmp_path, 'values ("0.10, 0.20", "0.30, 0.40");', 'values ("0.10, 0.20", "0.30");')
    with pytest.raises(AltrowError, match="values for an index"):
        figures(path, "altr_t_inv", 0.2, 0.008)
    path = _variant(tmp_path, 'values ("0.10, 0.20", "0.30, 0.40");', 'values ("0.10, 0.20", "0.30, x");')
    with pytest.raises(AltrowError, match="unreadable number"):
        figures(path, "altr_t_inv", 0.2, 0.008)


def test_a_table_with_an_unexpected_index_fails(tmp_path):
    path = _variant(tmp_path, 'index_1 ("0.1, 0.3");\n          index_2 ("0.004, 0.012");\n          values ("0.10',
                    'index_1 ("0.3, 0.1");\n          index_2 ("0.004, 0.012");\n          values ("0.10')
    with pytest.raises(AltrowError, match="does not rise"):
        figures(path, "altr_t_inv", 0.2, 0.008)
    # a point just past an index is not extrapolated
    with pytest.raises(AltrowError, match="outside its index_2"):
        figures(CASE, "altr_t_inv", 0.2, 0.012 + 0.0005)
    with pytest.raises(AltrowError, match="outside its index_1"):
        figures(CASE, "altr_t_inv", 0.3 + 0.001, 0.008)


def test_a_time_unit_it_does_not_read_fails(tmp_path):
    path = _variant(tmp_path, 'time_unit : "1ns";', 'time_unit : "1us";')
    with pytest.raises(AltrowError, match="time_unit"):
        figures(path, "altr_t_inv", 0.2, 0.008)
