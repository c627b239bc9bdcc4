# ----------------------------------------------------------------------------
# test_tester.py    Known answers for the tester procedure's own logic
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from bobsled import tester
from bobsled.tester import ProcedureError


def test_first_low_of_an_ascending_staircase():
    levels = [0.100, 0.105, 0.110, 0.115]
    assert tester.first_low(levels, [1, 1, 0, 0]) == 0.110
    assert tester.first_low(levels, [1, 0, 1, 0]) == 0.105


def test_staircase_that_never_flips_fails():
    with pytest.raises(ProcedureError, match="never reads 0"):
        tester.first_low([0.1, 0.2], [1, 1])
    with pytest.raises(ProcedureError, match="already"):
        tester.first_low([0.1, 0.2], [0, 0])


def test_undecided_output_fails():
    time = np.linspace(0, 100e-9, 1001)
    vectors = {"time": time, "v(xb.cmp_out)": np.full_like(time, 0.6)}
    with pytest.raises(ProcedureError, match="undecided"):
        tester.decisions(vectors, [1], 1.2)


def test_decisions_read_each_strobe():
    time = np.linspace(0, 100e-9, 10001)
    level = np.where(time < tester.edge_time(2), 1.2, 0.0)
    vectors = {"time": time, "v(xb.cmp_out)": level}
    assert tester.decisions(vectors, [0, 1, 2, 3], 1.2) == [1, 1, 0, 0]


def test_staircase_changes_after_each_read():
    points = tester.staircase([0.1, 0.2, 0.3], 5)
    assert [level for _, level in points] == [0.1, 0.2, 0.3]
    assert points[1][0] > tester.edge_time(5) + tester.READ_DELAY
    assert points[1][0] < tester.edge_time(6) + tester.STROBE_DELAY
    assert points[2][0] - points[1][0] == pytest.approx(tester.PERIOD)


def test_pwl_steps_hold_then_move():
    text = tester.pwl([(0.0, 0), (10e-9, 1), (20e-9, 0)], 1.2)
    values = [float(word) for word in text.split()]
    pairs = list(zip(values[0::2], values[1::2]))
    assert pairs[0] == (0.0, 0.0)
    assert pairs[1] == (10e-9, 0.0)
    assert pairs[2][1] == pytest.approx(1.2)
    assert pairs[3] == (20e-9, pytest.approx(1.2))
    assert pairs[4][1] == 0.0
