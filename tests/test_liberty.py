"""huvox.liberty: the writer's tables refuse grids that do not fit, indices that do not rise and
values that are not finite; what it writes reads back; garbled text fails to read."""
import math

import pytest

from huvox import liberty
from huvox.liberty import Group, LibertyError


def test_table_round_trip():
    group = Group("library", ["t"], [("time_unit", '"1ns"'), ("capacitive_load_unit", ["1", "pf"])])
    cell = Group("cell", ["c"], [("area", "1.5")])
    cell.groups.append(liberty.table("cell_rise", "tmpl", [0.1, 0.2], [0.01, 0.02, 0.03], [[1, 2, 3], [4, 5, 6]]))
    group.groups.append(cell)
    back = liberty.read(liberty.write(group))
    index_1, index_2, values = liberty.grid(back.find("cell", "c").find("cell_rise"))
    assert list(index_1) == [0.1, 0.2] and list(index_2) == [0.01, 0.02, 0.03]
    assert values[1, 0] == 4 and values[0, 2] == 3  # rows are index_1, columns index_2
    assert back.get("capacitive_load_unit") == ["1", "pf"]
    assert back.find("cell", "c").get("area") == "1.5"


def test_grid_that_does_not_fit_fails():
    with pytest.raises(LibertyError):
        liberty.table("cell_rise", "t", [0.1, 0.2], [0.01, 0.02], [[1, 2, 3], [4, 5, 6]])
    with pytest.raises(LibertyError):
        liberty.table("cell_rise", "t", [0.1, 0.2], [0.01, 0.02], [[1, 2]])


def test_index_that_does_not_rise_fails():
    with pytest.raises(LibertyError):
        liberty.table("cell_rise", "t", [0.2, 0.1], [0.01], [[1], [2]])
    with pytest.raises(LibertyError):
        liberty.table("cell_rise", "t", [0.1, 0.1], [0.01], [[1], [2]])


def test_values_that_are_not_finite_fail():
    with pytest.raises(LibertyError):
        liberty.table("cell_rise", "t", [0.1], [0.01], [[math.nan]])
    with pytest.raises(LibertyError):
        liberty.number(math.inf)


def test_garbled_text_fails():
    for text in ("library (x) { a : 1; ", "library (x) { a : 1 }", "library (x) { cell (c) }", "library (x) { ; }",
                 'library (x) { a : "open ; }'):
        with pytest.raises(LibertyError):
            liberty.read(text)


def test_grid_of_a_short_table_fails():
    group = Group("cell_rise", ["t"], [("index_1", ['"0.1, 0.2"']), ("index_2", ['"0.1"']), ("values", ['"1"'])])
    with pytest.raises(LibertyError):
        liberty.grid(group)
