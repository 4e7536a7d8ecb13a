import math

import pytest

from oxdroop.liberty import writer
from oxdroop.liberty.writer import LibertyError


def test_area_is_the_lef_size():
    assert writer.lef_area("sky130_fd_sc_hd__clkbuf_8") == pytest.approx(5.06 * 2.72)


def test_a_cell_missing_from_the_lef_fails():
    with pytest.raises(LibertyError, match="no SIZE"):
        writer.lef_area("sky130_fd_sc_hd__nokit_1")


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_a_value_that_is_no_number_is_never_written(value):
    with pytest.raises(LibertyError):
        writer.number(value)


def test_ecsm_times_must_follow_the_edge():
    fractions = [0.1, 0.5, 0.9]
    assert writer.ecsm_lines(fractions, [[0.1, 0.2, 0.3]], 0, True)
    assert writer.ecsm_lines(fractions, [[0.3, 0.2, 0.1]], 0, False)
    with pytest.raises(LibertyError, match="rise"):
        writer.ecsm_lines(fractions, [[0.1, 0.3, 0.2]], 0, True)
    with pytest.raises(LibertyError, match="fall"):
        writer.ecsm_lines(fractions, [[0.1, 0.2, 0.3]], 0, False)
    with pytest.raises(LibertyError, match="missing"):
        writer.ecsm_lines(fractions, [None], 0, True)


def test_tables_are_written_row_by_row():
    import numpy
    lines = writer.table_lines("cell_rise", "t", [0.01, 0.1], [0.001, 0.01], numpy.array([[1.0, 2.0], [3.0, 4.0]]), 0)
    text = "\n".join(lines)
    assert 'index_1 ("0.01, 0.1")' in text and 'index_2 ("0.001, 0.01")' in text
    assert '"1, 2"' in text and '"3, 4"' in text and text.index('"1, 2"') < text.index('"3, 4"')
