"""Mixer model fit"""

import math

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import brentq

TRIM_UNITS = 63
SOURCE_OHM = 100.0
COUPLING_F = 5e-12
LOAD_F = 1.02e-12
POINTS = 4096


class FitError(ValueError):
    """A model parameter cannot be fitted from the block records."""


def trapezoid_lo(phase, amplitude, edge_fraction):
    """Differential LO of the bench, 2*amplitude peak, at phase in LO periods."""
    phase = np.mod(np.asarray(phase, dtype=float), 1.0)
    half_edge = 0.5 * edge_fraction
    corners = [0.0, half_edge, 0.5 - half_edge, 0.5 + half_edge, 1.0 - half_edge, 1.0]
    levels = [0.0, 1.0, 1.0, -1.0, -1.0, 0.0]
    return 2.0 * amplitude * np.interp(phase, corners, levels)


def switching(v_lo, width):
    """Share of the pair current that the quad steers, a square-law pair limited at +-1."""
    u = np.clip(np.asarray(v_lo, dtype=float) / width, -1.0, 1.0)
    return u * np.sqrt(2.0 - u * u)


def lo_fundamental(width, amplitude, edge_fraction):
    """Fundamental amplitude of the switching function over one LO period."""
    if not (width > 0.0 and amplitude > 0.0 and 0.0 < edge_fraction < 0.5):
        raise FitError(f"bad LO width {width:g}, amplitude {amplitude:g} or edge {edge_fraction:g}")
    phase = np.linspace(0.0, 1.0, POINTS + 1)
    steered = switching(trapezoid_lo(phase, amplitude, edge_fraction), width)
    phasor = 2.0 * trapezoid(steered * np.exp(-2j * np.pi * phase), phase)
    return float(abs(phasor))


def pair_fundamental(drive, cubic):
    """Fundamental of tanh(x + cubic*x^3) for x = drive*cos(theta)."""
    theta = np.linspace(0.0, 2.0 * np.pi, POINTS + 1)
    x = drive * np.cos(theta)
    current = np.tanh(x + cubic * x ** 3)
    return float(trapezoid(current * np.cos(theta), theta) / np.pi)


def if_response(f_if, rl, c_total):
    """Magnitude of the IF pole at f_if."""
    return 1.0 / math.hypot(1.0, 2.0 * math.pi * f_if * rl * c_total)


def fit_load(change, tau, step_current):
    """Load resistance of one side and the IF node's own capacitance from the IF step.

    The step pulls step_current out of ifp and pushes it into ifn, so
    ifp - ifn moves by -2*I*RL.
    """
    if step_current == 0.0:
        raise FitError("IF step current is zero")
    rl = -change / (2.0 * step_current)
    if not rl > 0.0:
        raise FitError(f"IF step gives a load of {rl:g} ohm")
    cif = tau / rl - LOAD_F
    if cif < -0.05 * LOAD_F:
        raise FitError(f"IF time constant {tau:g} s is below that of the external load alone")
    return rl, max(cif, 0.0)


def fit_trim(readings):
    """Offset and unit step from readings {code: vdiff} at least at both ends of the scale."""
    codes = np.array(sorted(readings), dtype=float)
    if codes.size < 2 or codes[0] == codes[-1]:
        raise FitError("trim fit needs two different codes")
    values = np.array([readings[int(code)] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise FitError("trim readings are not finite")
    design = np.column_stack([np.ones_like(codes), 2.0 * codes - TRIM_UNITS])
    (vos, iurl), *_ = np.linalg.lstsq(design, values, rcond=None)
    if iurl == 0.0:
        raise FitError("trim step is zero")
    return float(vos), float(iurl)


def fit_tail(core_current, rl, iurl):
    """Tail current, the core's supply current plus the DAC current that joins it."""
    tail = core_current + TRIM_UNITS * abs(iurl) / rl
    if not (core_current > 0.0 and tail > 0.0):
        raise FitError(f"core supply current {core_current:g} A is not positive")
    return tail


def fit_input(pin_ratio, f_rf):
    """Differential input resistance that gives the RF pins their share of the source."""
    if not 0.0 < pin_ratio < 1.0:
        raise FitError(f"pin to source amplitude ratio {pin_ratio:g} is outside (0, 1)")
    reactance = 2.0 / (2.0 * math.pi * f_rf * COUPLING_F)

    def excess(rin):
        return rin / math.hypot(rin + SOURCE_OHM, reactance) - pin_ratio

    return brentq(excess, 1e-3, 1e6)


def fit_width(ratio, amplitude, low_amplitude, edge_fraction):
    """LO switching width from the gain at a low LO amplitude against the full one."""
    lowest = low_amplitude / amplitude
    if not lowest < ratio < 1.0:
        raise FitError(f"low-LO gain ratio {ratio:g} is outside ({lowest:g}, 1)")

    def excess(width):
        return (lo_fundamental(width, low_amplitude, edge_fraction)
                / lo_fundamental(width, amplitude, edge_fraction) - ratio)

    low, high = 1e-4, 10.0
    if excess(low) * excess(high) > 0.0:
        raise FitError(f"no LO width between {low:g} and {high:g} V gives ratio {ratio:g}")
    return brentq(excess, low, high, xtol=1e-7)


def fit_cubic(ratio, drive_low, drive_high, low=-0.3, high=3.0):
    """Cubic term b from the gain at a high drive against a low one."""
    if not 0.0 < drive_low < drive_high:
        raise FitError(f"drives {drive_low:g} and {drive_high:g} are not increasing")
    if not ratio > 0.0:
        raise FitError(f"compression ratio {ratio:g} is not positive")

    def excess(cubic):
        return (pair_fundamental(drive_high, cubic) / drive_high
                / (pair_fundamental(drive_low, cubic) / drive_low) - ratio)

    if excess(low) * excess(high) > 0.0:
        raise FitError(f"no cubic term between {low:g} and {high:g} gives ratio {ratio:g}")
    return brentq(excess, low, high, xtol=1e-7)


def fit_held_gm(current, pins):
    """Pair transconductance from its differential current into the held quad."""
    if not (current > 0.0 and pins > 0.0):
        raise FitError(f"held quad current {current:g} A or RF pin amplitude {pins:g} V is not positive")
    return current / pins


def small_signal_gain(parameters, f_if, amplitude, edge_fraction):
    """IF over RF pin amplitude for a small tone, from the model's equations."""
    conversion = 0.5 * lo_fundamental(parameters["vw"], amplitude, edge_fraction)
    response = if_response(f_if, parameters["rl"], parameters["cif"] + LOAD_F)
    return parameters["gm"] * parameters["rl"] * response * conversion


def model_card(name, parameters):
    """ngspice .model line for the compiled huamix module."""
    order = ["gm", "itail", "b", "rin", "vw", "rl", "cif", "vos", "iurl", "iq"]
    missing = [key for key in order if key not in parameters]
    if missing:
        raise FitError(f"model parameters missing: {', '.join(missing)}")
    values = " ".join(f"{key}={parameters[key]!r}" for key in order)
    return f".model {name} huamix {values}"
