# ---------------------------------------------------------------------------
# test_rows.py: rows placed by furthest reach, linear and fast search
# ---------------------------------------------------------------------------

import numpy
import pytest

from abrix import rows


def knee(axis):
    return numpy.exp(axis / 0.3)


@pytest.mark.parametrize("fast", [False, True])
def test_every_sample_within_tolerance_between_rows(fast):
    axis = numpy.round(numpy.linspace(-1.0, 1.0, 201), 6)
    values = knee(axis)
    tolerance = 1e-3 * values
    placed = rows.place([(axis, values, tolerance)], fast=fast)
    formed = numpy.interp(axis, placed, knee(placed))
    assert numpy.all(abs(formed - values) <= tolerance)
    assert placed[0] == -1.0 and placed[-1] == 1.0


def test_fast_search_on_a_long_flat_run_takes_its_ends():
    axis = numpy.round(numpy.linspace(0.0, 100.0, 10001), 6)
    values = numpy.where(axis < 1.0, axis, 1.0)
    placed = rows.place([(axis, values, numpy.full(len(axis), 1e-6))], fast=True)
    assert list(placed) == [0.0, 1.0, 100.0]


@pytest.mark.parametrize("order", [0, 1])
def test_two_columns_the_tighter_sets_the_rows_in_either_order(order):
    axis = numpy.round(numpy.linspace(0.0, 1.0, 101), 6)
    straight = (axis, 2 * axis, numpy.full(101, 1e-3))
    bent = (axis, axis ** 2, numpy.full(101, 1e-3))
    pair = [straight, bent][::1 if order == 0 else -1]
    both = rows.place(pair, fast=True)
    alone = rows.place([straight], fast=True)
    assert list(alone) == [0.0, 1.0]
    assert len(both) > 2
    numpy.testing.assert_array_less(abs(numpy.interp(axis, both, both ** 2) - axis ** 2), 1e-3 + 1e-12)


def test_fast_search_never_leaves_a_sample_outside():
    # a bump that a longer line would pass over again after it
    axis = numpy.round(numpy.linspace(0.0, 10.0, 1001), 6)
    values = numpy.where(abs(axis - 3.0) < 0.05, 1.0, 0.0)
    tolerance = numpy.full(len(axis), 1e-3)
    placed = rows.place([(axis, values, tolerance)], fast=True)
    assert numpy.all(abs(numpy.interp(axis, placed, numpy.interp(placed, axis, values)) - values) <= tolerance)
