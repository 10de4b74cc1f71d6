# ---------------------------------------------------------------------------
# pair_tables.py: stage records as the sweep writes them, from known values
# ---------------------------------------------------------------------------

import math

import numpy

from abrix import flow, pincap, zfit


def currents(series, common, frequency):
    """ngspice's i(vac) and i(vdc) for 1 V of AC on pad P of a pair with known elements.

    series is None or (kind, R, value) and common (R, C), each an effective parallel pair.
    """
    frequency = numpy.asarray(frequency, float)
    omega = 2 * math.pi * frequency
    y_common = 1 / common[0] + 1j * omega * common[1]
    y_series = numpy.zeros_like(omega, dtype=complex)
    if series is not None:
        kind, resistance, value = series
        y_series = y_series + 1 / resistance
        if kind == "L":
            y_series += 1 / (1j * omega * value)
        elif kind == "C":
            y_series += 1j * omega * value
    i_diff = y_series
    i_pad_p = y_common + y_series
    return -i_pad_p, i_diff


def sweep(operating):
    return operating / zfit.SPAN * 10 ** (numpy.arange(2 * zfit.PER_DECADE + 1) / zfit.PER_DECADE)


def write_pair(stem, c_comp, temp, frequency=50e6, resistance=1e5, termination=100.0, spread=0.06):
    """NAME.zfit.json and NAME.zfit.csv of a pad pair across a resistor, its receiver states
    spread about c_comp in C."""
    frequencies = sweep(frequency)
    i_ac, i_dc = currents(("R", termination, 0.0), (resistance, c_comp), frequencies)
    found = zfit.fit_sweep(frequencies, i_ac, i_dc, frequency)
    states = {"low": {"r": resistance, "c": c_comp * (1 - spread / 2)}, "high": {"r": resistance, "c": c_comp * (1 + spread / 2)}}
    record = {"c_comp": float(found.common[2]), "r_comm": float(found.common[1]), "frequency": frequency, "temp": temp,
              "series": zfit.element_record(found.series), "measured_states": list(zfit.STATES), "states": states}
    flow._write_json(stem.with_suffix(".zfit.json"), record)
    flow.write_zfit_sweep(stem.with_suffix(".zfit.csv"), found)
    return found


def write_networks(build):
    """Fits of the synthetic networks, from their own elements."""
    folder = flow.zfit_folder(build)
    folder.mkdir(parents=True, exist_ok=True)
    for network in zfit.NETWORKS:
        frequencies = sweep(zfit.SYNTHETIC_FREQUENCY)
        series = None if network.series is None else (network.series[1], network.series[0], network.series[2])
        found = zfit.fit_sweep(frequencies, *currents(series, network.common, frequencies), zfit.SYNTHETIC_FREQUENCY)
        errors, rule = zfit.recovered(network, found)
        flow._write_json(folder / f"{network.name}.zfit.json", {
            "frequency": zfit.SYNTHETIC_FREQUENCY, "series": zfit.element_record(found.series),
            "common": zfit.element_record(found.common), "err_pct": errors, "sign_rule_ok": rule})
        flow.write_zfit_sweep(folder / f"{network.name}.zfit.csv", found)


def pin_capacitances(scale=1.0):
    """{pin: (rise, fall)} in farads, every value its own: OE_N and SLOW differ by more than the
    split, the others by less."""
    spreads = {"OE_N": 0.08, "OUT": 0.02, "DM[2]": 0.01, "DM[1]": -0.03, "DM[0]": 0.049, "SLOW": -0.07}
    return {pin: (scale * (9 + number) * 1e-15 * (1 + spread), scale * (9 + number) * 1e-15)
            for number, (pin, spread) in enumerate(spreads.items())}


def write_pincap(build, corner, scale=1.0, cell="sky130_fd_io__top_gpiov2"):
    """The pin capacitance stage's record of a corner, unstamped."""
    stem = flow.pincap_stem(build, cell, corner)
    stem.parent.mkdir(parents=True, exist_ok=True)
    pins = {pin: {"rise": rise, "fall": fall, "swing": corner.vccd, "related_power_pin": "VCCD"}
            for pin, (rise, fall) in pin_capacitances(scale).items()}
    flow._write_json(stem.with_suffix(".pincap.json"), {"corner": corner.name, "configuration": pincap.CONFIGURATION.name,
                                                        "kit_header": "", "pins": pins, "check": None})
    return stem


def stamp(build, configurations, corners, cell="sky130_fd_io__top_gpiov2"):
    """The prepared netlist, and each stage's stamp naming it, as a sweep of every stage leaves them."""
    from abrix import netlist

    if not flow.netlist_path(build, cell).exists():
        netlist.write(cell, build / "netlist")
    for corner in corners:
        for configuration in configurations:
            stem = flow.tables_folder(build, corner.name, cell) / configuration.name
            for stage in ("iv", "vt", "ac") + (("arcs",) if configuration.mode.output else ()):
                flow.stamp_stage(stem, stage, build, cell)
        if any(configuration.mode.output for configuration in configurations):
            flow.stamp_stage(flow.pincap_stem(build, cell, corner), "pincap", build, cell)
        for vtrip in {configuration.vtrip for configuration in configurations}:
            flow.stamp_stage(flow.vin_stem(build, corner, cell, vtrip), "vin", build, cell)
