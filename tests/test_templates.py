# -----------------------------------------------------------------------------
# test_templates.py        Simple reStructuredText tables
# -----------------------------------------------------------------------------

import pytest

from gaitrip.templates import simple_table


def test_columns_take_their_widest_cell():
    text = simple_table(("Corner", "Q"), [("tt", 15.3), ("slow", "13.9")])
    assert text.splitlines() == ["======  ====", "Corner  Q", "======  ====", "tt      15.3", "slow    13.9",
                                 "======  ===="]


@pytest.mark.parametrize("head, rows", [(("Corner", "Q"), [("", 1.0)]), (("", "Q"), [("tt", 1.0)])])
def test_empty_first_cell_fails(head, rows):
    with pytest.raises(ValueError, match="empty first cell"):
        simple_table(head, rows)
