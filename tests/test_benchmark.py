# ---------------------------------------------------------------------------
# test_benchmark.py: accounting parse and figures of the benchmark
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "benchmark.py"


@pytest.fixture(scope="module")
def benchmark():
    spec = importlib.util.spec_from_file_location("benchmark", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---------------------------------------------------------------------------
# accounting lines
# ---------------------------------------------------------------------------

GOOD_LOG = """> rusage time
Total analysis time (seconds) = 0
> tran 2e-11 2e-08 0 2e-11
No. of Data Rows : 1016
> rusage time
Total analysis time (seconds) = 37.9772
"""

SESSION_LOG = """> rusage time
Total analysis time (seconds) = 12.5
> tran 2e-11 2e-08 0 2e-11
> rusage time
Total analysis time (seconds) = 1.25e+01
Total analysis time (seconds) = 41.0
"""


def test_good_line(benchmark):
    assert benchmark.analysis_times("Total analysis time (seconds) = 37.9772 ") == [37.9772]
    assert benchmark.analysis_time(GOOD_LOG) == pytest.approx(37.9772, abs=1e-12)


def test_difference_of_a_session(benchmark):
    log = "\n".join(SESSION_LOG.split("\n")[:5])
    assert benchmark.analysis_time(log) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(benchmark.BenchmarkError, match="3"):
        benchmark.analysis_time(SESSION_LOG)


@pytest.mark.parametrize("line", ["Total analysis time (seconds) = 3x.97",
                                  "Total analysis time (seconds) =",
                                  "Total analysis time = 37.9772"])
def test_garbled_line(benchmark, line):
    with pytest.raises(benchmark.BenchmarkError, match="unparsed"):
        benchmark.analysis_time(GOOD_LOG.replace("Total analysis time (seconds) = 37.9772", line))


def test_no_line(benchmark):
    with pytest.raises(benchmark.BenchmarkError, match="no 'Total analysis time'"):
        benchmark.analysis_time("> tran 2e-11 2e-08 0 2e-11\nNo. of Data Rows : 1016\n")


def test_backwards(benchmark):
    log = "Total analysis time (seconds) = 5\nTotal analysis time (seconds) = 4\n"
    with pytest.raises(benchmark.BenchmarkError, match="went back"):
        benchmark.analysis_time(log)


def test_data_rows(benchmark):
    assert benchmark.data_rows(GOOD_LOG) == 1016
    with pytest.raises(benchmark.BenchmarkError):
        benchmark.data_rows(GOOD_LOG + "No. of Data Rows : 1016\n")
    with pytest.raises(benchmark.BenchmarkError):
        benchmark.data_rows("No. of Data Rows : many\n")


def test_accounting_brackets_the_analysis(benchmark):
    control = ["alter rload 25", "tran 2e-11 2e-08 0 2e-11"]
    assert benchmark.accounted(control) == ["alter rload 25", "rusage time", "tran 2e-11 2e-08 0 2e-11", "rusage time"]
    with pytest.raises(benchmark.BenchmarkError):
        benchmark.accounted(["alter rload 25"])


# ---------------------------------------------------------------------------
# figures against a hand calculation
# ---------------------------------------------------------------------------
# One process a point takes 400 s of wall time, the sessions 320 s, on N = 2 cores.
# The sessions' summed analysis time is 560 s over 16 jobs.
#   ratio              400 / 320                = 1.25
#   overhead           320 * 2 / 560 - 1        = 0.142857 -> 14.2857 %
#   overhead a job     (320 * 2 - 560) / 16     = 5.0 s
#   efficiency         560 / (320 * 2)          = 0.875

def test_ratio(benchmark):
    assert benchmark.ratio(400.0, 320.0) == pytest.approx(1.25, rel=1e-9)


def test_overhead(benchmark):
    assert benchmark.overhead_percent(320.0, 2, 560.0) == pytest.approx(14.2857, abs=1e-3)
    assert benchmark.overhead_per_job(320.0, 2, 560.0, 16) == pytest.approx(5.0, rel=1e-9)


def test_efficiency(benchmark):
    assert benchmark.efficiency(560.0, 320.0, 2) == pytest.approx(0.875, rel=1e-9)


def test_waveform_difference(benchmark):
    import numpy

    grid = numpy.linspace(0.0, 2e-9, 5)
    times = numpy.array([0.0, 1e-9, 2e-9])
    # at 1 ns: 1.0 V against 0.5 V
    assert benchmark.difference(times, numpy.array([0.0, 1.0, 1.0]), times, numpy.array([0.0, 0.5, 1.0]), grid) \
        == pytest.approx(0.5, abs=1e-12)
    with pytest.raises(benchmark.BenchmarkError, match="covers"):
        benchmark.difference(times[:2], numpy.zeros(2), times, numpy.zeros(3), grid)
