# ---------------------------------------------------------------------------
# test_bench.py: signoff bench errors, rows and reference
# ---------------------------------------------------------------------------

import math

import numpy
import pytest

from abrix import bench, iv, kit
from abrix.bench import BenchError

HEADER = "corner,voltage,pulldown\n"
VOLTAGES = numpy.array([0.0, 1.0, 2.2, 3.3])
WRITTEN = (VOLTAGES, {"typ": numpy.array([0.0, 1.1e-2, 2.3e-2, 3.1e-2]),
                      "min": numpy.array([0.0, 0.9e-2, 1.8e-2, 2.4e-2])})


# ---------------------------------------------------------------------------
# Worst error
# ---------------------------------------------------------------------------

def test_worst_point_first():
    assert bench.error_pct([1.10, 1.01, 0.98], [1.0, 1.0, 1.0]) == pytest.approx(10.0, rel=1e-9)


def test_worst_point_last():
    assert bench.error_pct([0.98, 1.01, 1.10], [1.0, 1.0, 1.0]) == pytest.approx(10.0, rel=1e-9)


def test_error_relative_to_direct():
    # 0.5 mA off 2 mA is 25 %, the 0.5 mA off 20 mA only 2.5 %
    assert bench.error_pct([-2.5e-3, 20.5e-3], [-2.0e-3, 20.0e-3]) == pytest.approx(25.0, rel=1e-9)


@pytest.mark.parametrize("table, direct", [
    ([1.0, 2.0], [1.0, 2.0, 3.0]),
    ([], []),
    ([1.0, math.nan], [1.0, 2.0]),
    ([1.0, 2.0], [math.nan, 2.0]),
    ([1.0, math.inf], [1.0, 2.0]),
    ([1.0, 2.0], [1.0, 0.0]),
])
def test_unusable_values_raise(table, direct):
    with pytest.raises(BenchError):
        bench.error_pct(table, direct)


# ---------------------------------------------------------------------------
# Bench rows
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [("tt", [1.0, 2.2, 3.3]), ("ss", [1.0, 2.0, 3.0]), ("ff", [2.0, 3.7, 5.5])])
def test_bench_voltages_near_thirds(name, expected):
    at = bench.bench_voltages(kit.corner(name), iv.table_voltages())

    numpy.testing.assert_allclose(at, expected, rtol=0, atol=1e-9)


def test_table_at_in_asked_order():
    numpy.testing.assert_array_equal(bench.table_at(WRITTEN, "min", [2.2, 1.0]), [1.8e-2, 0.9e-2])


def test_table_at_rounded_voltage():
    numpy.testing.assert_array_equal(bench.table_at(WRITTEN, "typ", [3.3 + 1e-7]), [3.1e-2])


@pytest.mark.parametrize("volts", [[1.05], [1.0, 4.0], [-0.1]])
def test_table_at_missing_row_raises(volts):
    with pytest.raises(BenchError, match="no row"):
        bench.table_at(WRITTEN, "typ", volts)


# ---------------------------------------------------------------------------
# Recorded reference
# ---------------------------------------------------------------------------

def test_reference_read(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text("# pulldown reference\n" + HEADER + "tt,1,1.5e-2\ntt,2.2,2.5e-2\nss,1,1.1e-2\n")
    found = bench.read_reference(path)

    assert sorted(found) == ["ss", "tt"]
    numpy.testing.assert_array_equal(found["tt"], [[1.0, 1.5e-2], [2.2, 2.5e-2]])


@pytest.mark.parametrize("text", [
    "tt,1,1.5e-2\n",
    "corner,volts,pulldown\ntt,1,1.5e-2\n",
    HEADER + "tt,1,fast\n",
    HEADER + "tt,one,1.5e-2\n",
    HEADER + "tt,1\n",
    "",
])
def test_garbled_reference_raises(tmp_path, text):
    path = tmp_path / "reference.csv"
    path.write_text(text)

    with pytest.raises(BenchError):
        bench.read_reference(path)


def test_reference_without_rows_raises(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text("# pulldown reference\n" + HEADER)

    with pytest.raises(BenchError):
        bench.read_reference(path)


def test_missing_reference_raises(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        bench.read_reference(tmp_path / "absent.csv")


def test_recorded_reference_has_each_corner():
    if not bench.REFERENCE.exists():
        pytest.skip(f"{bench.REFERENCE.name} is written by 'abrix bench record-ref', which has not been run")
    found = bench.read_reference()

    assert sorted(found) == ["ff", "ss", "tt"]
    for name, rows in found.items():
        # iv_bench looks each recorded voltage up in the written table
        numpy.testing.assert_allclose(rows[:, 0], bench.bench_voltages(kit.corner(name), iv.table_voltages()),
                                      rtol=0, atol=1e-6)
        assert numpy.all(numpy.isfinite(rows[:, 1]))
