# ---------------------------------------------------------------------------
# rows.py: table rows where linear interpolation needs them
# ---------------------------------------------------------------------------

import numpy


class PlacementError(ValueError):
    pass


def shared(voltage_lists):
    """Voltages that every list holds."""
    found = set(numpy.round(voltage_lists[0], 6))
    for voltages in voltage_lists[1:]:
        found &= set(numpy.round(voltages, 6))
    return numpy.array(sorted(found))


def place(samples, pinned=(), fast=False):
    """Row voltages, furthest reach first, from the voltages that every column samples.

    samples holds (voltages, values, tolerance) of each column. Each row is the last shared
    voltage that the line from the previous row still fits, within tolerance at every sample of
    every column between them. The ends and the pinned voltages are always rows. Voltages are
    matched to 1e-6, so another axis must come in units that keep its points that far apart.
    With fast, each reach is found by doubling and then halving, which is much quicker on long
    flat runs but may stop short where a longer line would fit again.
    """
    candidates = shared([voltages for voltages, _, _ in samples])
    positions = [numpy.searchsorted(numpy.round(voltages, 6), candidates) for voltages, _, _ in samples]
    fixed = {0, len(candidates) - 1}
    for volts in pinned:
        found = numpy.nonzero(numpy.isclose(candidates, volts, rtol=0, atol=1e-9))[0]
        if len(found) != 1:
            raise PlacementError(f"pinned row {volts:g} V is not a sample of every column")
        fixed.add(int(found[0]))

    def fits(start, end):
        for (voltages, values, tolerance), position in zip(samples, positions):
            first, last = position[start], position[end]
            if last - first < 2:
                continue
            inner = slice(first + 1, last)
            slope = (values[last] - values[first]) / (voltages[last] - voltages[first])
            line = values[first] + slope * (voltages[inner] - voltages[first])
            if numpy.any(abs(line - values[inner]) > tolerance[inner]):
                return False
        return True

    fixed = sorted(fixed)
    rows = [fixed[0]]
    for end in fixed[1:]:
        start = rows[-1]
        while start < end:
            reach = _reach_fast(fits, start, end) if fast else _reach(fits, start, end)
            rows.append(reach)
            start = reach
    return candidates[rows]


def _reach(fits, start, end):
    reach = start + 1
    while reach < end and fits(start, reach + 1):
        reach += 1
    return reach


def _reach_fast(fits, start, end):
    good, step = start + 1, 1
    while good + step <= end and fits(start, good + step):
        good += step
        step *= 2
    bad = min(good + step, end + 1)
    while bad - good > 1:
        middle = (good + bad) // 2
        if fits(start, middle):
            good = middle
        else:
            bad = middle
    return good
