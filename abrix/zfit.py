# ---------------------------------------------------------------------------
# zfit.py: pad admittance and C_comp
# ---------------------------------------------------------------------------

import math

from .jobs import Job


def c_comp_job(configuration, corner, netlist, frequency=None):
    """AC run of the disabled pad, biased at mid-rail."""
    frequency = frequency or configuration.frequency
    values = {"oe_n": corner.vccd, "out": 0.0, "v_bias": corner.vddio / 2, "frequency": frequency}
    return Job("ac_pad", corner, configuration, netlist, values, ("frequency", "i(vpad)"),
               f"ac_{configuration.name}_{corner.name}")


def pad_current(result):
    """Current into the pad for 1 V of AC; ngspice's i(vpad) flows into the source's positive node."""
    return -complex(result.vectors["i(vpad)"][0])


def parallel_elements(current, volts, frequency):
    """Effective parallel R and C of an admittance I / V."""
    admittance = current / volts
    if admittance.real == 0 and admittance.imag == 0:
        raise ValueError("zero admittance has no parallel elements")
    resistance = math.inf if admittance.real == 0 else 1.0 / admittance.real
    capacitance = admittance.imag / (2 * math.pi * frequency)
    return resistance, capacitance


def c_comp(result):
    if not result.ok:
        raise ValueError(f"AC run failed: {result.error}")
    frequency = float(result.vectors["frequency"][0].real)
    resistance, capacitance = parallel_elements(pad_current(result), 1.0, frequency)
    if capacitance <= 0:
        raise ValueError(f"disabled pad reads {capacitance:.4g} F at {frequency:g} Hz, which is no capacitance")
    return capacitance, resistance


# ---------------------------------------------------------------------------
# true-differential currents
# ---------------------------------------------------------------------------

REACTANCE_FLOOR = 1e-4


def pair_currents(i_ac, i_dc):
    """I_Diff and I_Comm, taken into the pads, from the two sources' ngspice currents.

    I_Diff leaves pad N into V_DC, which ngspice reports as i(V_DC); pad P takes -i(V_AC).
    """
    i_diff = complex(i_dc)
    return i_diff, -complex(i_ac) - i_diff


def series_element(i_diff, volts, frequency):
    """The series element by the sign of Im(I_Diff): ("R", R), ("L", R, L) or ("C", R, C)."""
    resistance = volts / i_diff.real if i_diff.real else math.inf
    if abs(i_diff.imag) < REACTANCE_FLOOR * abs(i_diff.real):
        return ("R", resistance)
    reactance = volts / i_diff.imag
    omega = 2 * math.pi * frequency
    if i_diff.imag < 0:
        return ("L", resistance, -reactance / omega)
    return ("C", resistance, 1.0 / (omega * reactance))
